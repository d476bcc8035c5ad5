"""headroom bench: THD at the cascade's inner peak, the middle stage's output (row headroom_thd).

In the order 0.518 -> 1.932 -> 0.707 (Maulden architecture, "Block diagram", revision 4; design review
E7, F1) the Q = 1.932 stage's output, node s2 of the top, peaks above the input near 0.84 fc (about
1.17x), so a 1.0 Vpp tone about 1.0 V swings it about 0.39-1.61 V, beyond the filter's input range.  The
filter takes the harmonics off its own output, so the row reads them where they are made: at s2, the
Q = 1.932 stage's op-amp output.

For each case, at the corner (the row runs it at 3.0 V):
  1. an AC sweep of the whole IP finds the frequency where |v(s2) / v(in)| peaks (fpk, where its slope
     first falls through zero) and that gain;
  2. a transient with a 1.0 Vpp sine at fpk about 1.0 V, behind the bench's 1 kohm, settles for
     SETTLE_US * 22 kHz / fband, then writes four whole periods of v(s2) on a uniform grid of
     STEPS_PER_PERIOD points; benches/thd_post.py takes their THD (harmonics 2..9).
Settling and grid shown (tt, 3.0 V, the tree of commit 39657df: one record from the tone's start, THD of
4 periods from each whole period on): 22 kHz case (14.13 kHz) -68.35 dBc from 212 us, -69.435 from
283 us, -69.794 from 354 us, -69.836 from 425 and from 495 us; 52 kHz case (42.87 kHz) -64.404 dBc from
117 us, -64.415 from 140 us, -64.413 from 187 and from 210 us.  So SETTLE_US = 425 (180 us at 52 kHz);
200 points a period read 0.008 dB from 400 in both cases (-69.828 against -69.836, -64.421 against
-64.413 dBc; design review H3: no more points and no longer settled window than the bench shows it needs).
Cases: the 22 kHz band at t = +24 (N = 392, where the drawn stage's Q is highest) and the 52 kHz band at
t = 0.  Prints per case fpk_<k>k_hz, peak_<k>k (the gain), s2_lo_<k>k_v and s2_hi_<k>k_v (the node's
swing over the record) and thd_<k>k_dbc, then thd_dbc, the worst of the two.
"""
import thd_post
from mauldenbench import BenchError, deck, env, main, need, run

CASES = ((0, 24, 22), (3, 0, 52))      # band code, trim code, band in kHz
SETTLE_US = 425.0                       # at 22 kHz (scaled by 22 / band): the settling shown above
STEPS_PER_PERIOD = 200
PERIODS = 4
NODE = "xdut.s2"                        # the middle stage's output (cells/maulden.spice)


def ac_body(k):
    return "\n".join([".control",
                      "ac dec 400 5k 200k",
                      f"let h = mag(v({NODE})/v(in))",
                      f"meas ac peak_{k}k max h",
                      "let dh = deriv(h)",
                      f"meas ac fpk_{k}k when dh=0 fall=1",
                      f"print peak_{k}k fpk_{k}k",
                      ".endc"])


def tran_body(k, f, settle):
    step = 1.0 / (f * STEPS_PER_PERIOD)
    stop = settle + PERIODS / f
    return "\n".join([".control",
                      f"tran {step:.6e} {stop:.6e} {settle:.6e} {step:.6e}",
                      f"linearize v({NODE})",
                      f"let vs2 = v({NODE})",
                      f"meas tran s2_lo_{k}k min vs2",
                      f"meas tran s2_hi_{k}k max vs2",
                      f"print s2_lo_{k}k s2_hi_{k}k",
                      f"wrdata headroom_{k}k.txt vs2",
                      ".endc"])


def measure():
    folder = env("SIGNOFF_DIR")
    figures, worst = [], None
    for band, t, k in CASES:
        found = run(f"peak_{k}k", deck(ac_body(k), band=band, t=t))
        peak, fpk = need(found, f"peak_{k}k", f"fpk_{k}k")
        if not 1.0 < peak < 2.0 or not 0.5e3 * k < fpk < 1.2e3 * k:
            raise BenchError(f"{k} kHz band: the middle stage peaks {peak:.3f}x at {fpk:.0f} Hz, not an inner peak near 0.84 fc")
        f = round(fpk, -1)                                      # a 10 Hz grid: the tone's frequency as printed
        settle = SETTLE_US * 1e-6 * 22.0 / k
        found = run(f"tone_{k}k", deck(tran_body(k, f, settle), band=band, t=t,
                                       source=f"dc 1.0 sin(1.0 0.5 {f:g})"))
        lo, hi = need(found, f"s2_lo_{k}k", f"s2_hi_{k}k")
        try:
            thd = thd_post.thd_dbc(*thd_post.read_record(f"{folder}/headroom_{k}k.txt"), f0=f)
        except thd_post.RecordError as error:
            raise BenchError(f"{k} kHz band: {error}") from error
        figures += [(f"fpk_{k}k_hz", f), (f"peak_{k}k", peak), (f"s2_lo_{k}k_v", lo), (f"s2_hi_{k}k_v", hi),
                    (f"thd_{k}k_dbc", thd)]
        worst = thd if worst is None else max(worst, thd)
    figures.append(("thd_dbc", worst))
    return figures


if __name__ == "__main__":
    main(measure)
