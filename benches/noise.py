"""noise bench: output noise of the whole IP, 10 Hz to 1 MHz, 52 kHz code after the production trim.

Trim at 27 C (mauldenbench.trim), then .noise at the row's temperature (SIGNOFF_TEMP, 125 C) of band 11
with that t.  out_uvrms = the integrated output noise from ngspice's noise analysis (onoise_total),
which covers the resistors' thermal noise and the transistors' thermal and flicker noise.
"""
from mauldenbench import main, need, run_trimmed

BODY = """.control
noise v(out) Vin dec 50 10 1meg
setplot noise2
let out_uvrms = 1e6*onoise_total
print out_uvrms
.endc"""


def measure():
    t, found = run_trimmed("noise", lambda t: BODY, band=3)
    (noise,) = need(found, "out_uvrms")
    return [("trim_t", t), ("out_uvrms", noise)]


if __name__ == "__main__":
    main(measure)
