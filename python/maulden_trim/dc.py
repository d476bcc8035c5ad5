"""Trim procedure, DC step: the 27 C offset code ofs from two tester readings of out - in.

The offset trim (Maulden architecture, Modes, Offset trim) has pins ofs[5:0], two's complement, codes
-32..+31. Its DAC moves the output by ofs x step, with step > 0 by design (a positive code raises the output).

At 27 C, 3.3 V and the input at 1.0 V the tester reads r = out - in (mV) at two offset codes: 0 and one end of
the range, e = -32 or e = +31 (the file says which). It reads the difference, not the output alone, so that its
own DC error cancels. With r(ofs) = r_0 + ofs x step:

    step       = (r_e - r_0) / (e - 0)          mV per code
    ofs_exact  = -r_0 / step
    ofs        = round(ofs_exact), halves rounded away from zero (round_half_away, as for t)

so that the trimmed offset r_0 + ofs x step is at most step/2 in magnitude.

The step must lie in 0.5..0.9 mV per code, ends included: the step's window, 0.5 to 0.9 mV at 27 C at every
process corner (Maulden architecture, Modes, Offset trim; row ofs_step in Maulden design review, F3). A step
outside it, or of the wrong sign (zero or negative), is a broken DAC (or a swapped end in the file), and no
code is given.
The code must lie in -32..+31 after rounding: an offset the range can't reach gives no code. Nothing is
clamped.

A file is rejected with an OffsetTrimError (a TrimError), and no code is given, when it can't be read or a line
can't be parsed, it has no rows, a reading is missing, doubled or not a finite number, a row is at a code
other than 0, -32 or +31, it holds both ends or no end, or the step or the code fails the checks above.

Input: a CSV of `ofs_code,out_minus_in_mV` rows, the code a plain integer, the reading in mV; one header line
`ofs_code,out_minus_in_mV` (any case) is allowed as the first non-blank line; blank lines are ignored. Rows are
identified by code, never by order.
"""

from __future__ import annotations

import math
import re
from typing import NamedTuple

from .trim import TrimError, _parse_number, csv_rows, round_half_away

OFS_MIN = -32  # ofs[5:0], two's complement
OFS_MAX = 31
OFS_ENDS = (OFS_MIN, OFS_MAX)  # the second reading is at one of these, never both
STEP_MIN_MV = 0.5  # the step's window (row ofs_step): 0.5 to 0.9 mV per code at 27 C
STEP_MAX_MV = 0.9

_HEADER = "ofs_code,out_minus_in_mV"
_INTEGER = re.compile(r"[+-]?\d+")


class OffsetTrimError(TrimError):
    """A DC file or a pair of readings that gives no offset code. The message says why."""


class DcReadings(NamedTuple):
    """The two readings of out - in (mV): at code 0, and at end_code (-32 or +31)."""

    zero_mv: float
    end_code: int
    end_mv: float


def _parse_code(field: str, lineno: int, line: str) -> int:
    s = field.strip()
    if _INTEGER.fullmatch(s):
        return int(s)
    raise OffsetTrimError(
        f"cannot parse line {lineno}: {line.rstrip()!r} (field {s!r} is not an integer offset code)"
    )


def read_dc(path) -> DcReadings:
    """Read an `ofs_code,out_minus_in_mV` CSV and return its two readings. Raises OffsetTrimError on any fault."""
    rows: dict[int, tuple[float, int]] = {}
    for lineno, line, fields in csv_rows(path, _HEADER, "DC file", OffsetTrimError):
        code = _parse_code(fields[0], lineno, line)
        try:
            reading = _parse_number(fields[1], lineno, line)
        except TrimError as e:
            raise OffsetTrimError(str(e)) from None
        if not math.isfinite(reading):
            raise OffsetTrimError(
                f"line {lineno}: the reading {fields[1].strip()!r} at offset code {code} is not a finite number"
            )
        if code != 0 and code not in OFS_ENDS:
            raise OffsetTrimError(
                f"line {lineno}: unexpected offset code {code} (readings are taken at 0 and at "
                f"{OFS_MIN} or +{OFS_MAX} only)"
            )
        if code in rows:
            raise OffsetTrimError(
                f"doubled reading: offset code {code} appears on lines {rows[code][1]} and {lineno}"
            )
        rows[code] = (reading, lineno)

    if not rows:
        raise OffsetTrimError("no DC readings: the file has no rows")
    if 0 not in rows:
        raise OffsetTrimError("missing reading at offset code 0")
    ends = [c for c in OFS_ENDS if c in rows]
    if len(ends) == 2:
        raise OffsetTrimError(
            f"both ends read (offset codes {OFS_MIN} on line {rows[OFS_MIN][1]} and +{OFS_MAX} on line "
            f"{rows[OFS_MAX][1]}): the procedure takes one end only"
        )
    if not ends:
        raise OffsetTrimError(f"no end reading: no row at offset code {OFS_MIN} or +{OFS_MAX}")
    end = ends[0]
    return DcReadings(rows[0][0], end, rows[end][0])


def _check_finite(**values: float) -> None:
    for name, v in values.items():
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise OffsetTrimError(f"{name} = {v!r} is not a finite number")


def offset_from_readings(zero_mv: float, end_code: int, end_mv: float) -> tuple[int, float, float]:
    """Offset code from out - in at code 0 (zero_mv) and at end_code (-32 or +31, end_mv), both in mV.

    Returns (ofs, step_mv, ofs_exact): the rounded code (halves away from zero), the step in mV per code and the
    unrounded code -zero_mv / step. Raises OffsetTrimError when a reading is not finite, end_code is not an end,
    the step is not positive or lies outside 0.5..0.9 mV, or the rounded code lies outside -32..+31.
    """
    _check_finite(zero_mv=zero_mv, end_mv=end_mv)
    if isinstance(end_code, bool) or not isinstance(end_code, int) or end_code not in OFS_ENDS:
        raise OffsetTrimError(f"end code {end_code!r} is not an end of the range ({OFS_MIN} or +{OFS_MAX})")
    step = (end_mv - zero_mv) / (end_code - 0) + 0.0  # + 0.0: a zero step prints as 0, not -0
    if not step > 0.0:
        raise OffsetTrimError(
            f"step {step:.4g} mV per code has the wrong sign (readings {zero_mv:g} mV at code 0 and "
            f"{end_mv:g} mV at code {end_code:+d}): a positive code must raise the output"
        )
    if not (STEP_MIN_MV <= step <= STEP_MAX_MV):
        raise OffsetTrimError(
            f"step {step:.4g} mV per code is outside the step window {STEP_MIN_MV:g}..{STEP_MAX_MV:g} mV "
            f"(readings {zero_mv:g} mV at code 0 and {end_mv:g} mV at code {end_code:+d}): a broken DAC"
        )
    ofs_exact = -zero_mv / step
    if not math.isfinite(ofs_exact) or not (OFS_MIN <= round_half_away(ofs_exact) <= OFS_MAX):
        raise OffsetTrimError(
            f"offset code {ofs_exact:.3f} (offset {zero_mv:g} mV, step {step:.4g} mV) is outside the offset "
            f"range {OFS_MIN}..+{OFS_MAX}; no code is given"
        )
    return round_half_away(ofs_exact), step, ofs_exact


def offset_code_details(path) -> tuple[int, float, float, float]:
    """(ofs, step_mv, offset_mv, ofs_exact) for a DC file; offset_mv is out - in at code 0.

    OffsetTrimError messages start with the file's name.
    """
    try:
        r = read_dc(path)
        code, step_mv, code_exact = offset_from_readings(r.zero_mv, r.end_code, r.end_mv)
    except TrimError as e:
        raise OffsetTrimError(f"{path}: {e}") from None
    return code, step_mv, r.zero_mv, code_exact


def offset_code(path) -> int:
    """The offset code ofs for a DC file. Raises OffsetTrimError when the file gives none."""
    return offset_code_details(path)[0]
