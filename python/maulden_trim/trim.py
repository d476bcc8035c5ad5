"""Trim procedure: the 27 C frequency trim code t from two tester tones.

At 27 C, 3.3 V, band 52 kHz and trim t = 0 the tester measures the filter's gain at 1 kHz (the reference)
and at 78 kHz (1.5 x 52 kHz, above every untrimmed -3 dB frequency). With the sixth-order Butterworth
magnitude |H|^2 = 1 / (1 + (f/fc)^12), the gain at f2 = 78 kHz over the reference, dB < 0, gives

    fc = f2 * (10^(-dB/10) - 1)^(-1/12)

and the code is

    t_exact = 64 * log2(fc / 52 kHz),   t = round(t_exact), halves rounded away from zero.

A higher fc asks for more capacitance, so t > 0 when fc > 52 kHz; the part's band counts then use
N = round(Nb(band) * 2^(t/64)).

Measured data are never clamped: a file is rejected with a TrimError, and no code is given, when it can't be
read or a line can't be parsed, a tone is missing or doubled, a row has an unknown frequency, a value is not a
finite number, the 1 kHz gain is outside +-0.3 dB, the 78 kHz gain is not below the reference, or t_exact lies
outside -24..+24 (the range the code table covers).

Input: a CSV of `frequency,gain_dB` rows, frequencies in Hz, gains in dB; one header line `frequency,gain_dB`
is allowed as the first non-blank line; blank lines are ignored. Tones are identified by frequency (1 kHz and
78 kHz, each within 1% relative), never by row order. The formula uses the 78 kHz tone's frequency as written
in the file.
"""

from __future__ import annotations

import math
import re
from typing import NamedTuple

F_REF_HZ = 1000.0  # reference tone
F_TONE_HZ = 78000.0  # second tone, 1.5 x 52 kHz
FC_TARGET_HZ = 52000.0  # the 52 kHz band's -3 dB frequency
TONE_REL_TOL = 0.01  # a row belongs to a tone when |f - f_tone| <= 1% of f_tone
REF_WINDOW_DB = 0.3  # the 1 kHz gain must lie within +-0.3 dB
ORDER = 6  # Butterworth order: |H|^2 = 1 / (1 + (f/fc)^(2*ORDER))
STEPS_PER_OCTAVE = 64  # T = 2^(t/64): one code step is 1.09% of RC
T_MIN = -24  # the code table covers t = -24..+24
T_MAX = 24

# A plain decimal number (optional sign, digits, point, exponent); nan/inf words are parsed so that they can be
# rejected as non-finite with their own message. Anything else (underscores, hex, units, text) is garbled.
_NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?")
_NONFINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


class TrimError(Exception):
    """A measurement file or a pair of gains that gives no trim code. The message says why."""


class Gains(NamedTuple):
    """The two tones read from a file: frequencies in Hz as written, gains in dB."""

    ref_hz: float
    ref_db: float
    tone_hz: float
    tone_db: float


def round_half_away(x: float) -> int:
    """Round to the nearest integer, halves away from zero (2.5 -> 3, -2.5 -> -3).

    Python's round() rounds halves to even; this one does not. The fraction abs(x) - floor(abs(x)) is exact
    in binary floating point, so no value just below a half is pushed over it.
    """
    if not math.isfinite(x):
        raise TrimError(f"cannot round {x!r}: not a finite number")
    a = abs(x)
    n = math.floor(a)
    if a - n >= 0.5:
        n += 1
    return int(n) if x >= 0 else -int(n)


def _log10_pow10_minus_1(x: float) -> float:
    """log10(10^x - 1) for x > 0, without overflow for large x or loss of precision for small x."""
    if x < 30.0:
        return math.log10(math.expm1(x * math.log(10.0)))
    return x + math.log1p(-(10.0 ** -x)) / math.log(10.0)


def fc_from_gains(ref_db: float, tone_db: float, tone_hz: float = F_TONE_HZ) -> float:
    """-3 dB frequency of a sixth-order Butterworth response from the gain at tone_hz over the reference.

    No checks beyond what the formula needs (finite values, the tone below the reference); trim_from_gains
    applies the procedure's limits. Returns math.inf if fc is beyond the float range.
    """
    _check_finite(ref_db=ref_db, tone_db=tone_db, tone_hz=tone_hz)
    delta = tone_db - ref_db
    if not delta < 0.0:
        raise TrimError(
            f"the {tone_hz:g} Hz gain ({tone_db:g} dB) is not below the 1 kHz reference ({ref_db:g} dB)"
        )
    log2_fc = _log2_fc(delta, tone_hz)
    return 2.0 ** log2_fc if log2_fc < 1000.0 else math.inf


def _log2_fc(delta_db: float, tone_hz: float) -> float:
    # fc = f2 * (10^(-dB/10) - 1)^(-1/12), taken in logs so that no reading overflows.
    log10_term = _log10_pow10_minus_1(-delta_db / 10.0)
    return math.log2(tone_hz) - log10_term * math.log2(10.0) / (2 * ORDER)


def _check_finite(**values: float) -> None:
    for name, v in values.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise TrimError(f"{name} = {v!r} is not a finite number")


def trim_from_gains(g1k_db: float, g78k_db: float, tone_hz: float = F_TONE_HZ) -> tuple[int, float, float]:
    """Trim code from the gains at 1 kHz and at the 78 kHz tone (dB).

    Returns (t, fc_hz, t_exact): the rounded code (halves away from zero), the Butterworth-estimated -3 dB
    frequency at t = 0, and the unrounded code 64*log2(fc/52 kHz). Raises TrimError when a value is not
    finite, the reference is outside +-0.3 dB, the tone is not below the reference, or t_exact lies outside
    -24..+24. Nothing is clamped.
    """
    _check_finite(g1k_db=g1k_db, g78k_db=g78k_db, tone_hz=tone_hz)
    if abs(g1k_db) > REF_WINDOW_DB:
        raise TrimError(
            f"the 1 kHz reference gain {g1k_db:g} dB is outside the +-{REF_WINDOW_DB:g} dB window"
        )
    delta = g78k_db - g1k_db
    if not delta < 0.0:
        raise TrimError(
            f"the {tone_hz:g} Hz gain ({g78k_db:g} dB) is not below the 1 kHz reference ({g1k_db:g} dB)"
        )
    log2_fc = _log2_fc(delta, tone_hz)
    t_exact = STEPS_PER_OCTAVE * (log2_fc - math.log2(FC_TARGET_HZ))
    fc_hz = 2.0 ** log2_fc if log2_fc < 1000.0 else math.inf
    if not (T_MIN <= t_exact <= T_MAX):
        raise TrimError(
            f"unrounded trim code {t_exact:.3f} (fc = {fc_hz:.6g} Hz) is outside the trim range "
            f"{T_MIN}..+{T_MAX}; no code is given"
        )
    return round_half_away(t_exact), fc_hz, t_exact


def _parse_number(field: str, lineno: int, line: str) -> float:
    s = field.strip()
    if _NUMBER.fullmatch(s) or _NONFINITE.fullmatch(s):
        return float(s)
    raise TrimError(f"cannot parse line {lineno}: {line.rstrip()!r} (field {s!r} is not a number)")


def _tone_of(freq: float) -> float | None:
    for nominal in (F_REF_HZ, F_TONE_HZ):
        if abs(freq - nominal) <= TONE_REL_TOL * nominal:
            return nominal
    return None


def csv_rows(path, header: str, what: str, error=None):
    """The data lines of a two-column tester CSV: (lineno, line, fields) for each non-blank line, the
    header `header` (one line, any case, as the first non-blank line) left out.  A file that can't be
    read, or a line that is not two comma-separated fields, raises error (TrimError unless given), its
    message naming `what` (the kind of file) and the header's columns."""
    error = error or TrimError
    try:
        with open(path, "r", encoding="utf-8-sig", newline=None) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise error(f"cannot read the {what}: {e}") from None
    found = []
    header_allowed = True
    for lineno, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if header_allowed and stripped.replace(" ", "").lower() == header.lower():
            header_allowed = False
            continue
        header_allowed = False
        fields = stripped.split(",")
        if len(fields) != 2:
            raise error(f"cannot parse line {lineno}: {line.rstrip()!r} (expected two fields, {header})")
        found.append((lineno, line, fields))
    return found


def read_gains(path) -> Gains:
    """Read a `frequency,gain_dB` CSV and return the 1 kHz and 78 kHz rows. Raises TrimError on any fault."""
    rows: dict[float, tuple[float, float, int]] = {}
    seen_data = False
    for lineno, line, fields in csv_rows(path, "frequency,gain_dB", "measurement file"):
        freq = _parse_number(fields[0], lineno, line)
        gain = _parse_number(fields[1], lineno, line)
        seen_data = True
        for name, field, v in (("frequency", fields[0], freq), ("gain", fields[1], gain)):
            if not math.isfinite(v):
                raise TrimError(f"line {lineno}: {name} {field.strip()!r} is not a finite number")
        tone = _tone_of(freq)
        if tone is None:
            raise TrimError(
                f"line {lineno}: unknown tone {freq:g} Hz (expected {F_REF_HZ:g} Hz and {F_TONE_HZ:g} Hz, "
                f"within {TONE_REL_TOL:.0%})"
            )
        if tone in rows:
            raise TrimError(
                f"doubled tone: {tone:g} Hz appears on lines {rows[tone][2]} and {lineno}"
            )
        rows[tone] = (freq, gain, lineno)

    if not seen_data:
        raise TrimError("no measurement rows: the file is empty")
    for tone in (F_REF_HZ, F_TONE_HZ):
        if tone not in rows:
            raise TrimError(f"missing tone: no row at {tone:g} Hz (within {TONE_REL_TOL:.0%})")
    ref_hz, ref_db, _ = rows[F_REF_HZ]
    tone_hz, tone_db, _ = rows[F_TONE_HZ]
    return Gains(ref_hz, ref_db, tone_hz, tone_db)


def trim_code_details(path) -> tuple[int, float, float, Gains]:
    """(t, fc_hz, t_exact, gains) for a measurement file; TrimError messages start with the file's name."""
    try:
        g = read_gains(path)
        t, fc_hz, t_exact = trim_from_gains(g.ref_db, g.tone_db, g.tone_hz)
    except TrimError as e:
        raise TrimError(f"{path}: {e}") from None
    return t, fc_hz, t_exact, g


def trim_code(path) -> int:
    """The trim code t for a measurement file. Raises TrimError when the file gives none."""
    return trim_code_details(path)[0]
