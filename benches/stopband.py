"""stopband bench: attenuation of the whole IP at the 52 kHz code after the production trim.

Trim at 27 C (mauldenbench.trim), then at the corner's temperature an AC sweep of band 11 with that t,
156 kHz to 2 MHz.  atten_db = gain at 1 kHz - the largest gain in that range: the op-amps' feedthrough
(their output impedance against the banks) is in the transistors and so in the figure.
"""
from mauldenbench import main, need, run_trimmed

BODY = """.control
ac dec 100 1k 2meg
let g = db(v(out))
meas ac g1k find g at=1k
meas ac gmax max g from=156k to=2meg
let atten_db = g1k - gmax
print g1k atten_db
.endc"""


def measure():
    t, found = run_trimmed("stopband", lambda t: BODY, band=3)
    (atten,) = need(found, "atten_db")
    return [("trim_t", t), ("atten_db", atten)]


if __name__ == "__main__":
    main(measure)
