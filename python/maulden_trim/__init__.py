"""Maulden trim procedure: the 27 C frequency trim code from two tester tones.

See maulden_trim.trim for the procedure; `python3 -m maulden_trim FILE.csv` is the command line.
"""

from .trim import (
    F_REF_HZ,
    F_TONE_HZ,
    FC_TARGET_HZ,
    T_MAX,
    T_MIN,
    TrimError,
    fc_from_gains,
    Gains,
    read_gains,
    round_half_away,
    trim_code,
    trim_code_details,
    trim_from_gains,
)

__all__ = [
    "F_REF_HZ",
    "F_TONE_HZ",
    "FC_TARGET_HZ",
    "T_MAX",
    "T_MIN",
    "TrimError",
    "fc_from_gains",
    "Gains",
    "read_gains",
    "round_half_away",
    "trim_code",
    "trim_code_details",
    "trim_from_gains",
]
