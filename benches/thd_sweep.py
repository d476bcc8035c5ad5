"""thd_sweep bench: THD of the whole IP's output against frequency (design review H7; no row).

The 52 kHz band at t = 0 (untrimmed), a 1.0 Vpp sine about 1.0 V behind the bench's 1 kohm, at each
frequency of FREQS_HZ, at the corner (make thd-sweep runs it at tt, ss_cold and ff_hot, and at ss_cold
with 125 C, each at 3.0 V).  For each frequency one transient: the tone starts at its zero crossing
from the operating point, settles for SETTLE_US (the slowest poles of the 52 kHz band, the Q = 1.932
stage's, decay with 2 Q / w0 = 11.8 us: 250 us is 21 of them), then PERIODS whole periods of v(out) are
written on a uniform grid of STEPS_PER_PERIOD points a period (the step held at that grid), and
benches/thd_post.py's discrete Fourier transform at exact harmonics gives
  thd_dbc       harmonics 2..9 against the fundamental, over every recorded period;
  h2_dbc, h3_dbc the second and third harmonics alone;
  thd_late_dbc  the same THD over the last half of the periods alone: it equals thd_dbc when the start
                has died away (the settling that the record shows).
Prints thd_<f>_dbc (f in Hz, . as p: thd_41500_dbc) and the others likewise, and writes each frequency's
row to thd_sweep_rows.csv in the bench's folder (corner, temperature, supply, band, code, frequency,
figures) for doc/thd_curve.py.
"""
import csv
import math
import os

import thd_post
from mauldenbench import BenchError, deck, env, main, run

FREQS_HZ = (2e3, 10e3, 20e3, 30e3, 41.5e3)
BAND, TRIM, BAND_KHZ = 3, 0, 52
SETTLE_US = 250.0
PERIODS = 4
STEPS_PER_PERIOD = 400
COLUMNS = ["corner", "temp_c", "vdd_v", "band_khz", "trim_t", "freq_hz",
           "thd_dbc", "h2_dbc", "h3_dbc", "thd_late_dbc"]


def tran_body(f):
    step = 1.0 / (f * STEPS_PER_PERIOD)
    settle = SETTLE_US * 1e-6
    stop = settle + PERIODS / f
    return "\n".join([".control",
                      f"tran {step:.9e} {stop:.9e} {settle:.9e} {step:.9e}",
                      "linearize v(out)",
                      "let vo = v(out)",
                      f"wrdata thd_{label(f)}.txt vo",
                      ".endc"])


def label(f):
    return f"{f:g}".replace(".", "p")


def harmonics(samples, periods):
    """(fundamental, [amplitude of harmonics 2..9]) of a record of whole periods."""
    fundamental = thd_post.amplitude(samples, periods)
    if fundamental <= 0:
        raise BenchError("no fundamental")
    return fundamental, [thd_post.amplitude(samples, h * periods) for h in thd_post.HARMONICS]


def dbc(amplitudes, fundamental):
    return 10.0 * math.log10(max(sum(a * a for a in amplitudes), 1e-30) / fundamental ** 2)


def figures_of(times, values, f):
    """thd_dbc, h2_dbc, h3_dbc and thd_late_dbc of a record on a uniform grid (thd_post's rules)."""
    try:
        samples, periods = thd_post.whole_periods(times, values, f)
    except thd_post.RecordError as error:
        raise BenchError(f"{f:g} Hz: {error}") from error
    if periods < 4 or periods % 2:
        raise BenchError(f"{f:g} Hz: the record holds {periods} periods; the late half needs an even number, 4 or more")
    fundamental, amps = harmonics(samples, periods)
    half = len(samples) // 2
    late_fundamental, late_amps = harmonics(samples[half:], periods // 2)
    return {"thd_dbc": dbc(amps, fundamental), "h2_dbc": dbc(amps[:1], fundamental),
            "h3_dbc": dbc(amps[1:2], fundamental), "thd_late_dbc": dbc(late_amps, late_fundamental)}


def measure():
    folder = env("SIGNOFF_DIR")
    corner, temp, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VDD"))
    rows, figures = [], []
    for f in FREQS_HZ:
        run(f"tone_{label(f)}", deck(tran_body(f), band=BAND, t=TRIM, source=f"dc 1.0 sin(1.0 0.5 {f:g})"))
        try:
            record = thd_post.read_record(os.path.join(folder, f"thd_{label(f)}.txt"))
        except thd_post.RecordError as error:
            raise BenchError(str(error)) from error
        found = figures_of(*record, f)
        figures += [(name.replace("_dbc", f"_{label(f)}_dbc"), value) for name, value in found.items()]
        rows.append([corner, f"{temp:g}", f"{vdd:g}", BAND_KHZ, TRIM, f"{f:g}"] + [f"{found[k]:.2f}" for k in COLUMNS[6:]])
    with open(os.path.join(folder, "thd_sweep_rows.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return figures


if __name__ == "__main__":
    main(measure)
