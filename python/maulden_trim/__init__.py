"""Maulden trim procedure: the 27 C frequency trim code t from two tester tones, and the offset code ofs from
two DC readings of out - in.

See maulden_trim.trim (frequency) and maulden_trim.dc (offset) for the procedure;
`python3 -m maulden_trim TONES.csv [--dc DC.csv]` is the command line.
"""

from .dc import (
    OFS_MAX,
    OFS_MIN,
    STEP_MAX_MV,
    STEP_MIN_MV,
    DcReadings,
    OffsetTrimError,
    offset_code,
    offset_code_details,
    offset_from_readings,
    read_dc,
)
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
    "OFS_MAX",
    "OFS_MIN",
    "STEP_MAX_MV",
    "STEP_MIN_MV",
    "DcReadings",
    "OffsetTrimError",
    "offset_code",
    "offset_code_details",
    "offset_from_readings",
    "read_dc",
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
