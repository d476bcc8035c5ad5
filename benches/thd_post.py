"""THD of the thd bench's settled output records (product measurement code).

Reads thd_b0.txt .. thd_b3.txt, written by benches/thd.sp in SIGNOFF_DIR: two columns, time and
v(out), on a uniform grid over a whole number of periods of the 2 kHz tone.  For each record it takes
the discrete Fourier transform at exact multiples of 2 kHz (harmonics 2..9), and prints
    thd_dbc = 20 log10( sqrt(sum of harmonic amplitudes^2) / fundamental amplitude )
once per band (each is judged), and thd_worst_dbc.  A missing, short or garbled record fails.
"""
import math
import os
import sys
from pathlib import Path

F0 = 2e3           # Hz, the test tone
HARMONICS = range(2, 10)
BANDS = 4


class RecordError(ValueError):
    pass


def read_record(path):
    times, values = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            t, v = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise RecordError(f"{path}: line {number} is not 'time value': {line[:60]!r}") from None
        if not (math.isfinite(t) and math.isfinite(v)):
            raise RecordError(f"{path}: line {number} holds a value that is not finite")
        times.append(t)
        values.append(v)
    return times, values


def whole_periods(times, values, f0=F0):
    """The samples of the last whole number of periods (at least two) on a uniform grid."""
    if len(times) < 16:
        raise RecordError("record too short")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs((b - a) - step) > 1e-3 * step for a, b in zip(times, times[1:])):
        raise RecordError("record is not on a uniform time grid")
    per_period = 1.0 / (f0 * step)
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise RecordError(f"a period of {1e3 / f0:g} ms is not a whole number of {step:g} s steps")
    per_period = int(round(per_period))
    periods = len(values) // per_period
    if periods < 2:
        raise RecordError("record holds less than two periods")
    return values[len(values) - periods * per_period:], periods


def amplitude(samples, cycles):
    """Amplitude of the component that makes `cycles` whole cycles over the record."""
    n = len(samples)
    re = sum(x * math.cos(2 * math.pi * cycles * k / n) for k, x in enumerate(samples))
    im = sum(x * math.sin(2 * math.pi * cycles * k / n) for k, x in enumerate(samples))
    return 2.0 * math.hypot(re, im) / n


def thd_dbc(times, values, f0=F0):
    samples, periods = whole_periods(times, values, f0)
    fundamental = amplitude(samples, periods)
    if fundamental <= 0:
        raise RecordError("no fundamental")
    harmonic_power = sum(amplitude(samples, h * periods) ** 2 for h in HARMONICS)
    return 10.0 * math.log10(max(harmonic_power, 1e-30) / fundamental ** 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = -math.inf
    try:
        for band in range(BANDS):
            value = thd_dbc(*read_record(folder / f"thd_b{band}.txt"))
            print(f"thd_dbc = {value:.3f}")
            worst = max(worst, value)
    except RecordError as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    print(f"thd_worst_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
