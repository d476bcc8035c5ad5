"""Tests of the trim procedure's DC step (python/maulden_trim/dc.py): the offset code ofs.

Run: cd /work/main && PYTHONPATH=python python3 -m pytest -q tests/test_trim_dc.py

Good DC files (`ofs_code,out_minus_in_mV`) are synthesised here from a known offset and step and written to
pytest's tmp_path; the hand-written bad files are in tests/cases/trim_dc/ (see its README.md).
"""

from __future__ import annotations

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
PYDIR = REPO / "python"
CASES = HERE / "cases" / "trim_dc"
if str(PYDIR) not in sys.path:
    sys.path.insert(0, str(PYDIR))
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import trim_synth  # noqa: E402
from maulden_trim import (  # noqa: E402
    FC_TARGET_HZ,
    OFS_MAX,
    OFS_MIN,
    STEP_MAX_MV,
    STEP_MIN_MV,
    OffsetTrimError,
    TrimError,
    offset_code,
    offset_code_details,
    offset_from_readings,
    read_dc,
)

HEADER = "ofs_code,out_minus_in_mV"


def write_dc(path: Path, rows, header: str | None = HEADER) -> Path:
    lines = [header] if header is not None else []
    lines += [f"{c},{r!r}" for c, r in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def dc_rows(zero_mv: float, end: int, step_mv: float):
    """The tester's two readings for a part with out - in = zero_mv + ofs * step_mv."""
    return [(0, zero_mv), (end, zero_mv + end * step_mv)]


def test_constants():
    assert (OFS_MIN, OFS_MAX, STEP_MIN_MV, STEP_MAX_MV) == (-32, 31, 0.5, 0.9)


# ---------------------------------------------------------------------------------------------------------
# 1. A known pair: out - in = +7.3 mV at code 0 and +7.3 - 32 x 0.7 = -15.1 mV at code -32. The step is 0.7 mV
#    per code and ofs_exact = -7.3 / 0.7 = -10.43, so ofs = -10. A swapped sign gives +10; a factor of 2 in the
#    step gives -5 or -21 (and a step outside the window); the other end (+31) gives a negative step.
# ---------------------------------------------------------------------------------------------------------
def test_known_pair(tmp_path):
    path = write_dc(tmp_path / "known.csv", [(0, 7.3), (-32, -15.1)])
    r = read_dc(path)
    assert (r.zero_mv, r.end_code, r.end_mv) == (7.3, -32, -15.1)
    code, step, offset, code_exact = offset_code_details(path)
    assert code == -10
    assert abs(step - 0.7) < 1e-12
    assert offset == 7.3
    assert abs(code_exact - (-7.3 / 0.7)) < 1e-9 and abs(code_exact + 10.428571) < 1e-6
    assert offset_code(path) == -10
    # The trimmed part: out - in = 7.3 - 10 x 0.7 = +0.3 mV, within half a step.
    assert abs(offset + code * step - 0.3) < 1e-9


# Expected codes typed in from -offset / step, rounded by hand:
#   +7.3 / 0.7 = 10.43; -9.1 / 0.6 = -15.17; 12.0 / 0.55 = 21.82; -25.0 / 0.85 = -29.41; 0.2 / 0.8 = 0.25;
#   -0.3 / 0.5 = -0.6; 20.0 / 0.9 = 22.22; -14.0 / 0.5 = -28.0
KNOWN = [
    # (offset at code 0 in mV, end code, step in mV per code, expected ofs)
    (7.3, -32, 0.7, -10),
    (7.3, 31, 0.7, -10),
    (-9.1, -32, 0.6, 15),
    (-9.1, 31, 0.6, 15),
    (12.0, 31, 0.55, -22),
    (-25.0, -32, 0.85, 29),
    (0.2, 31, 0.8, 0),
    (-0.3, -32, 0.5, 1),
    (20.0, -32, 0.9, -22),
    (-14.0, 31, 0.5, 28),
]


@pytest.mark.parametrize("zero_mv, end, step, expected", KNOWN)
def test_known_offsets_each_end(tmp_path, zero_mv, end, step, expected):
    path = write_dc(tmp_path / "dc.csv", dc_rows(zero_mv, end, step))
    code, step_got, offset, code_exact = offset_code_details(path)
    assert code == expected
    assert abs(step_got - step) < 1e-12
    assert offset == zero_mv
    assert abs(code_exact - (-zero_mv / step)) < 1e-9
    # A positive offset asks for a negative code and the reverse.
    assert code == 0 or (code > 0) == (zero_mv < 0)
    assert abs(zero_mv + code * step_got) <= step_got / 2 + 1e-12


# ---------------------------------------------------------------------------------------------------------
# 2. Halves round away from zero (Python's round() would give 2 for 2.5). The readings are binary-exact, so
#    the step and ofs_exact are exactly the values below. The range holds the rounded code: -31.5 -> -32 and
#    30.5 -> 31 are accepted, 31.5 -> 32 and -32.5 -> -33 are rejected.
# ---------------------------------------------------------------------------------------------------------
HALVES = [
    # (offset mV, end, step mV, exact code, expected ofs)
    (-1.25, -32, 0.5, 2.5, 3),
    (1.25, 31, 0.5, -2.5, -3),
    (-1.875, 31, 0.75, 2.5, 3),
    (1.875, -32, 0.75, -2.5, -3),
    (-0.25, 31, 0.5, 0.5, 1),
    (0.25, -32, 0.5, -0.5, -1),
    (15.75, 31, 0.5, -31.5, -32),
    (-15.25, -32, 0.5, 30.5, 31),
    (-23.625, 31, 0.75, 31.5, None),
    (16.25, -32, 0.5, -32.5, None),
]


@pytest.mark.parametrize("zero_mv, end, step, exact, expected", HALVES)
def test_halves_away_from_zero(tmp_path, zero_mv, end, step, exact, expected):
    path = write_dc(tmp_path / "half.csv", dc_rows(zero_mv, end, step))
    if expected is None:
        with pytest.raises(OffsetTrimError) as exc:
            offset_code(path)
        _assert_only(str(exc.value), "outside the offset range")
        return
    code, step_got, _, code_exact = offset_code_details(path)
    assert step_got == step and code_exact == exact
    assert code == expected


def test_near_halves_round_to_nearest():
    assert offset_from_readings(-1.2499, -32, -1.2499 - 16.0)[0] == 2
    assert offset_from_readings(1.2499, 31, 1.2499 + 15.5)[0] == -2
    assert offset_from_readings(-15.7, 31, -15.7 + 15.5)[0] == 31  # 31.4
    assert offset_from_readings(16.2, -32, 16.2 - 16.0)[0] == -32  # -32.4


def test_step_window_edges():
    # 0.5 and 0.9 mV per code are inside the window; just beyond is a broken DAC, never clamped.
    assert offset_from_readings(0.0, -32, -16.0)[1] == 0.5
    assert offset_from_readings(0.0, -32, -28.8)[1] == 0.9
    assert offset_from_readings(3.0, 31, 3.0 + 31 * 0.9)[0] == -3  # 3.0 / 0.9 = 3.33
    for end, step in ((-32, 0.4999), (31, 0.4999), (-32, 0.9001), (31, 0.9001), (31, 1.8), (31, 0.25)):
        with pytest.raises(OffsetTrimError) as exc:
            offset_from_readings(1.0, end, 1.0 + end * step)
        _assert_only(str(exc.value), "outside the step window")


def test_residual_within_half_step_seeded():
    # 400 parts, fixed seed: offset and step drawn, ofs checked against a search over every code for the one
    # that leaves the smallest |out - in| (a different way to the same answer), and the residual <= step/2.
    rng = random.Random(20240611)
    for i in range(400):
        step = rng.uniform(STEP_MIN_MV, STEP_MAX_MV)
        zero_mv = rng.uniform(-31.0, 30.0) * step
        end = OFS_MIN if i % 2 else OFS_MAX
        code, step_got, _ = offset_from_readings(zero_mv, end, zero_mv + end * step)
        assert abs(step_got - step) < 1e-12
        best = min(range(OFS_MIN, OFS_MAX + 1), key=lambda c: abs(zero_mv + c * step))
        assert code == best, (zero_mv, step, end)
        assert abs(zero_mv + code * step) <= step / 2 + 1e-12


# ---------------------------------------------------------------------------------------------------------
# 3. Rows identified by code, never by order.
# ---------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("zero_mv, end, step, expected", [(7.3, -32, 0.7, -10), (-9.1, 31, 0.6, 15)])
def test_both_orders(tmp_path, zero_mv, end, step, expected):
    rows = dc_rows(zero_mv, end, step)
    a = offset_code(write_dc(tmp_path / "in_order.csv", rows))
    b = offset_code(write_dc(tmp_path / "swapped.csv", rows[::-1]))
    c = offset_code(write_dc(tmp_path / "no_header_swapped.csv", rows[::-1], header=None))
    d = offset_code(write_dc(tmp_path / "upper_header.csv", rows[::-1], header=HEADER.upper()))
    assert a == b == c == d == expected
    assert read_dc(tmp_path / "swapped.csv") == read_dc(tmp_path / "in_order.csv")


def test_blank_lines_spaces_and_signs(tmp_path):
    # Header in another case, spaces around fields, blank lines, a written + sign and an exponent.
    # Step (9.1 + 12.6) / 31 = 0.7 mV, ofs_exact = 12.6 / 0.7 = 18.
    path = tmp_path / "loose.csv"
    path.write_text("\n\n Ofs_Code , Out_Minus_In_mV \n\n+31 , 9.1e0\n\n  0,  -12.6 \n\n", encoding="utf-8")
    r = read_dc(path)
    assert (r.zero_mv, r.end_code, r.end_mv) == (-12.6, 31, 9.1)
    assert offset_code(path) == 18


def test_bom_is_accepted(tmp_path):
    path = tmp_path / "bom.csv"
    path.write_bytes(("\ufeff" + HEADER + "\n0,7.3\n-32,-15.1\n").encode("utf-8"))
    assert offset_code(path) == -10


# ---------------------------------------------------------------------------------------------------------
# 4. Bad files: each fails with its own message, and no code.
# ---------------------------------------------------------------------------------------------------------
BAD_FILES = {
    "garbled.csv": "cannot parse line 3",
    "code_not_integer.csv": "cannot parse line 2",
    "empty.csv": "no DC readings",
    "header_only.csv": "no DC readings",
    "missing_zero.csv": "missing reading at offset code 0",
    "no_end.csv": "no end reading",
    "doubled_zero.csv": "doubled reading",
    "doubled_end.csv": "doubled reading",
    "nan_reading.csv": "not a finite number",
    "inf_reading.csv": "not a finite number",
    "unknown_code.csv": "unexpected offset code",
    "both_ends.csv": "both ends read",
    "zero_step.csv": "has the wrong sign",
    "negative_step.csv": "has the wrong sign",
    "swapped_end.csv": "has the wrong sign",
    "step_too_small.csv": "outside the step window",
    "step_too_large.csv": "outside the step window",
    "code_out_of_range.csv": "outside the offset range",
}
DISTINCT = set(BAD_FILES.values()) | {"cannot read", "cannot parse"}


def _assert_only(message: str, expected: str) -> None:
    assert expected in message, message
    for other in DISTINCT:
        if other not in expected and expected not in other:
            assert other not in message, f"{message!r} also matches {other!r}"


def test_every_case_file_is_listed():
    on_disk = {p.name for p in CASES.glob("*.csv")}
    assert on_disk == set(BAD_FILES), on_disk ^ set(BAD_FILES)
    readme = (CASES / "README.md").read_text(encoding="utf-8")
    for name, expected in BAD_FILES.items():
        assert f"| {name} |" in readme and expected in readme, name


@pytest.mark.parametrize("name, expected", sorted(BAD_FILES.items()))
def test_bad_file_rejected(name, expected):
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    with pytest.raises(OffsetTrimError) as exc:
        offset_code_details(path)
    assert isinstance(exc.value, TrimError)
    assert str(exc.value).startswith(f"{path}: ")
    _assert_only(str(exc.value), expected)


def test_bad_file_details():
    # The messages carry the numbers a tester needs: lines, codes, the step.
    def msg(name):
        with pytest.raises(OffsetTrimError) as exc:
            offset_code(CASES / name)
        return str(exc.value)

    assert "is not an integer offset code" in msg("code_not_integer.csv")
    assert "lines 2 and 4" in msg("doubled_zero.csv")
    assert "offset code 31 appears on lines 3 and 4" in msg("doubled_end.csv")
    assert "line 3: unexpected offset code 16" in msg("unknown_code.csv")
    assert "step -0.7 mV" in msg("negative_step.csv")
    assert "step 0 mV" in msg("zero_step.csv")
    assert "step 0.3 mV" in msg("step_too_small.csv")
    assert "step 1.4 mV" in msg("step_too_large.csv")
    assert "offset code -57.143" in msg("code_out_of_range.csv")
    assert "line 2" in msg("nan_reading.csv") and "line 3" in msg("inf_reading.csv")


def test_unreadable_file(tmp_path):
    with pytest.raises(OffsetTrimError) as exc:
        offset_code(tmp_path / "does_not_exist.csv")
    _assert_only(str(exc.value), "cannot read")
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe\x00\x81garbage\x00")
    with pytest.raises(OffsetTrimError) as exc:
        offset_code(binary)
    _assert_only(str(exc.value), "cannot read")


@pytest.mark.parametrize(
    "text",
    [
        "ofs_code,out_minus_in_mV\n0,7.3,1\n-32,-15.1\n",  # three fields
        "ofs_code;out_minus_in_mV\n0;7.3\n-32;-15.1\n",  # wrong separator
        "ofs_code,out_minus_in_mV\n0,7.3 mV\n-32,-15.1\n",  # unit in the value
        "ofs_code,out_minus_in_mV\n0,\n-32,-15.1\n",  # empty field
        "ofs_code,out_minus_in_mV\n,7.3\n-32,-15.1\n",  # empty code
        "0,7.3\nofs_code,out_minus_in_mV\n-32,-15.1\n",  # header not first
        "ofs_code,out_minus_in_mV\n0,7.3\n-0x20,-15.1\n",  # hex code
        "ofs_code,out_minus_in_mV\n0,7.3\n-32,-1_5.1\n",  # Python-only number syntax
        "ofs_code,out_minus_in_mV\n0,7.3\n-32.0,-15.1\n",  # code not an integer
        "ofs_code,out_minus_in_mV\n0,7.3\nnan,-15.1\n",  # code nan
        "frequency,gain_dB\n1000,-0.003\n78000,-21.7\n",  # a tone file given as the DC file
    ],
    ids=["three_fields", "semicolons", "unit", "empty_field", "empty_code", "header_late", "hex",
         "underscore", "code_float", "code_nan", "tone_file"],
)
def test_garbled_variants(tmp_path, text):
    path = tmp_path / "g.csv"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(OffsetTrimError) as exc:
        offset_code(path)
    _assert_only(str(exc.value), "cannot parse")


@pytest.mark.parametrize(
    "zero_mv, end, end_mv, expected",
    [
        (float("nan"), -32, -15.1, "not a finite number"),
        (7.3, 31, float("inf"), "not a finite number"),
        (7.3, 0, 7.3, "is not an end of the range"),
        (7.3, 16, 18.5, "is not an end of the range"),
        (7.3, 32, 29.7, "is not an end of the range"),
        (7.3, -31, -14.4, "is not an end of the range"),
        (7.3, True, 8.0, "is not an end of the range"),
        (7.3, -32.0, -15.1, "is not an end of the range"),
        (7.3, -32, 7.3, "has the wrong sign"),
        (7.3, 31, -14.4, "has the wrong sign"),  # the -32 answer read as +31: swapped end
        (7.3, -32, 29.7, "has the wrong sign"),
        (7.3, -32, 7.3 - 32 * 1.4, "outside the step window"),  # twice the step
        (7.3, -32, 7.3 - 32 * 0.35, "outside the step window"),  # half the step
        (-1e6, 31, -1e6 + 31 * 0.5, "outside the offset range"),  # a probe off: ofs_exact 2e6
        (30.0, 31, 30.0 + 31 * 0.7, "outside the offset range"),
    ],
)
def test_bad_readings_api(zero_mv, end, end_mv, expected):
    with pytest.raises(OffsetTrimError) as exc:
        offset_from_readings(zero_mv, end, end_mv)
    assert expected in str(exc.value), str(exc.value)
    for other in DISTINCT | {"is not an end of the range"}:
        if other != expected and other not in expected:
            assert other not in str(exc.value)


# ---------------------------------------------------------------------------------------------------------
# 5. Command line: python3 -m maulden_trim TONES.csv [--dc DC.csv] [--verbose].
# ---------------------------------------------------------------------------------------------------------
def run_cli(*args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env["PYTHONPATH"] = str(PYDIR)
    return subprocess.run(
        [sys.executable, "-m", "maulden_trim", *args],
        capture_output=True, text=True, env=env, cwd=str(REPO), timeout=60,
    )


def tones_file(path: Path, k: int) -> Path:
    fc = FC_TARGET_HZ * 2.0 ** (k / 64)
    rows = [(f, trim_synth.butterworth_gain_db(f, fc)) for f in (1000.0, 78000.0)]
    path.write_text("frequency,gain_dB\n" + "".join(f"{f!r},{g!r}\n" for f, g in rows), encoding="utf-8")
    return path


def test_cli_without_dc_unchanged(tmp_path):
    r = run_cli(str(tones_file(tmp_path / "tones.csv", -7)))
    assert r.returncode == 0, r.stderr
    assert r.stdout == "t = -7\n" and r.stderr == ""


@pytest.mark.parametrize("zero_mv, end, step, expected", [(7.3, -32, 0.7, -10), (-9.1, 31, 0.6, 15)])
def test_cli_with_dc(tmp_path, zero_mv, end, step, expected):
    tones = tones_file(tmp_path / "tones.csv", -7)
    dc = write_dc(tmp_path / "dc.csv", dc_rows(zero_mv, end, step))
    r = run_cli(str(tones), "--dc", str(dc))
    assert r.returncode == 0, r.stderr
    assert r.stdout == f"t = -7\nofs = {expected}\n"
    assert r.stderr == ""
    # Option before the positional file: same answer.
    r2 = run_cli("--dc", str(dc), str(tones))
    assert r2.returncode == 0 and r2.stdout == r.stdout


def test_cli_verbose_with_dc(tmp_path):
    tones = tones_file(tmp_path / "tones.csv", 5)
    dc = write_dc(tmp_path / "dc.csv", [(-32, -15.1), (0, 7.3)])
    r = run_cli(str(tones), "--dc", str(dc), "--verbose")
    assert r.returncode == 0, r.stderr
    assert r.stdout == "t = 5\nofs = -10\n"
    assert "t_exact = +5.0000" in r.stderr
    assert "out - in at code 0 = 7.3 mV" in r.stderr
    assert "step = 0.7000 mV per code" in r.stderr and "ofs_exact = -10.4286" in r.stderr


@pytest.mark.parametrize("name, expected", sorted(BAD_FILES.items()))
def test_cli_bad_dc_file(tmp_path, name, expected):
    tones = tones_file(tmp_path / "tones.csv", -7)
    r = run_cli(str(tones), "--dc", str(CASES / name))
    assert r.returncode == 2
    assert r.stdout == ""  # neither t nor ofs
    assert expected in r.stderr and name in r.stderr


def test_cli_bad_tones_good_dc(tmp_path):
    dc = write_dc(tmp_path / "dc.csv", dc_rows(7.3, -32, 0.7))
    r = run_cli(str(HERE / "cases" / "trim" / "missing_tone.csv"), "--dc", str(dc))
    assert r.returncode == 2
    assert r.stdout == ""
    assert "missing tone" in r.stderr and "missing_tone.csv" in r.stderr
    assert "dc.csv" not in r.stderr


def test_cli_both_bad_reports_both(tmp_path):
    r = run_cli(str(HERE / "cases" / "trim" / "garbled.csv"), "--dc", str(CASES / "both_ends.csv"))
    assert r.returncode == 2
    assert r.stdout == ""
    assert "garbled.csv" in r.stderr and "both_ends.csv" in r.stderr
    assert r.stderr.count("maulden_trim: error:") == 2


def test_cli_missing_dc_file(tmp_path):
    tones = tones_file(tmp_path / "tones.csv", 0)
    r = run_cli(str(tones), "--dc", str(tmp_path / "nothing.csv"))
    assert r.returncode == 2 and r.stdout == "" and "cannot read" in r.stderr


def test_cli_dc_option_needs_a_file(tmp_path):
    tones = tones_file(tmp_path / "tones.csv", 0)
    r = run_cli(str(tones), "--dc")
    assert r.returncode == 2 and r.stdout == ""
