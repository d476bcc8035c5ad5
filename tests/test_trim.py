"""Tests of the trim procedure (python/maulden_trim).

Run: cd /work/main && PYTHONPATH=python python3 -m pytest -q tests/test_trim.py

Good measurement files are synthesised here (tests/trim_synth.py) and written to pytest's tmp_path; the
hand-written bad files are in tests/cases/trim/.
"""

from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
REPO = HERE.parent
PYDIR = REPO / "python"
CASES = HERE / "cases" / "trim"
if str(PYDIR) not in sys.path:
    sys.path.insert(0, str(PYDIR))
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import trim_synth  # noqa: E402
from maulden_trim import (  # noqa: E402
    FC_TARGET_HZ,
    TrimError,
    read_gains,
    round_half_away,
    trim_code,
    trim_from_gains,
)

F1 = 1000.0
F2 = 78000.0


def write_csv(path: Path, rows, header: bool = True) -> Path:
    lines = ["frequency,gain_dB"] if header else []
    lines += [f"{f!r},{g!r}" for f, g in rows]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return path


def butterworth_rows(fc_hz: float, offset_db: float = 0.0, f1: float = F1, f2: float = F2):
    return [
        (f1, trim_synth.butterworth_gain_db(f1, fc_hz) + offset_db),
        (f2, trim_synth.butterworth_gain_db(f2, fc_hz) + offset_db),
    ]


# ---------------------------------------------------------------------------------------------------------
# 1. Ideal sixth-order Butterworth with a known fc = 52 kHz * 2^(k/64): the procedure returns exactly k.
#    A factor of 2 in fc moves t by 64, a flipped sign gives -k, log10 or ln in place of log2 scales t by
#    0.30 or 0.69; the t_exact tolerance (1e-6) and the fc tolerance (1e-9) catch each of them.
# ---------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("k", [-20, -7, 0, 5, 19])
def test_ideal_butterworth_gives_k(tmp_path, k):
    fc_true = FC_TARGET_HZ * 2.0 ** (k / 64)
    rows = butterworth_rows(fc_true)
    t, fc, t_exact = trim_from_gains(rows[0][1], rows[1][1])
    assert t == k
    assert abs(t_exact - k) < 1e-6
    assert fc == pytest.approx(fc_true, rel=1e-9)
    assert trim_code(write_csv(tmp_path / f"bw_{k}.csv", rows)) == k


@pytest.mark.parametrize("k", [-20, 5])
def test_uses_gain_difference_not_absolute_gain(tmp_path, k):
    # The whole response shifted by +0.25 dB and by -0.25 dB (reference still inside +-0.3 dB): same k.
    fc_true = FC_TARGET_HZ * 2.0 ** (k / 64)
    for off in (0.25, -0.25):
        rows = butterworth_rows(fc_true, offset_db=off)
        assert trim_code(write_csv(tmp_path / f"off_{k}_{off}.csv", rows)) == k


def test_tone_frequencies_within_one_percent(tmp_path):
    # Tones at 1.009 kHz and 78.7 kHz (both inside 1%): identified, and the formula uses the written 78.7 kHz.
    k = 11
    fc_true = FC_TARGET_HZ * 2.0 ** (k / 64)
    rows = butterworth_rows(fc_true, f1=1009.0, f2=78700.0)
    g = read_gains(write_csv(tmp_path / "near.csv", rows))
    assert (g.ref_hz, g.tone_hz) == (1009.0, 78700.0)
    t, fc, t_exact = trim_from_gains(g.ref_db, g.tone_db, g.tone_hz)
    assert t == k and abs(t_exact - k) < 1e-6


@pytest.mark.parametrize(
    "x, expected",
    [(2.5, 3), (-2.5, -3), (0.5, 1), (-0.5, -1), (1.5, 2), (2.4999999, 2), (-2.4999999, -2),
     (0.49999999999999994, 0), (23.5, 24), (-23.5, -24), (0.0, 0), (-0.2, 0)],
)
def test_round_half_away_from_zero(x, expected):
    assert round_half_away(x) == expected


@pytest.mark.parametrize("x, expected", [(2.5, 3), (-2.5, -3), (23.5, 24), (-23.5, -24), (0.5, 1)])
def test_trim_rounds_halves_away_from_zero(monkeypatch, x, expected):
    # The procedure itself (not only the helper) rounds halves away from zero. _log2_fc is replaced so that
    # t_exact is exactly x: log2(52 kHz) + x/64 and the subtraction back are exact in binary floating point
    # for these x (multiples of 1/128 added to a number in [8, 16)).
    import maulden_trim.trim as trim_mod

    monkeypatch.setattr(trim_mod, "_log2_fc", lambda d, f: math.log2(FC_TARGET_HZ) + x / 64)
    t, _, t_exact = trim_from_gains(0.0, -20.0)
    assert t_exact == x
    assert t == expected


def test_range_edges():
    # Unrounded t just inside -24..+24 is accepted and rounded; just outside is rejected, never clamped.
    for k_exact, expected in ((23.9, 24), (-23.9, -24)):
        rows = butterworth_rows(FC_TARGET_HZ * 2.0 ** (k_exact / 64))
        t, _, t_exact = trim_from_gains(rows[0][1], rows[1][1])
        assert t == expected and abs(t_exact - k_exact) < 1e-6
    for k_exact in (24.1, -24.1, 64.0, -71.0):
        rows = butterworth_rows(FC_TARGET_HZ * 2.0 ** (k_exact / 64))
        with pytest.raises(TrimError, match="outside the trim range"):
            trim_from_gains(rows[0][1], rows[1][1])


# ---------------------------------------------------------------------------------------------------------
# 2. Three unity-gain Sallen-Key stages with a one-pole op-amp (A0 = 1e4, A0*wp = 2*pi*GBW), RC factor T.
#
# Expectations below were computed first with trim_synth.SallenKeyFilter (this file's helper, node
# equations) and this package, then typed in:
#   t_exact from the gains at 1 kHz and 78 kHz; trimmed error = (true half-power frequency with all
#   capacitors scaled by 2^(t/64)) / 52 kHz - 1.
#
#   GBW    T     untrimmed true fc   t_exact    t     trimmed error
#   4 MHz  0.77  67376 Hz            +23.10     23    +1.08%   (above 1.0%: known miss, see below)
#   4 MHz  0.80  64859 Hz            +19.54     20    +0.50%
#   4 MHz  1.00  51922 Hz             -0.97     -1    +0.93%
#   4 MHz  1.27  40902 Hz            -22.86    -23    +0.86%
#   4 MHz  1.30  39960 Hz            -25.00     rejected (unrounded t below -24)
#   8 MHz  0.77  67479 Hz            +23.63     24    +0.09%
#   8 MHz  0.80  64951 Hz            +20.08     20    +0.60%
#   8 MHz  1.00  51970 Hz             -0.48      0    -0.06%
#   8 MHz  1.27  40926 Hz            -22.46    -22    -0.13%
#   8 MHz  1.30  39982 Hz            -24.61     rejected (unrounded t below -24)
#
# T = 1.30 is rejected at every GBW: even an ideal response gives 64*log2(1/1.30) = -24.22, outside the
# table's -24..+24 (which spans T = 2^(+-24/64) = 0.771..1.297). With GBW 4 MHz the estimate reads fc about
# 0.9% low (the op-amp lifts the stages' Q, which raises the true half-power frequency more than the 78 kHz
# gain shows), so every trimmed part lands high by 0.5..1.1%.
# ---------------------------------------------------------------------------------------------------------
SK_CASES = [
    # (gbw_hz, T, expected code or None for rejected, expected t_exact)
    (4e6, 0.77, 23, 23.10),
    (4e6, 0.80, 20, 19.54),
    (4e6, 1.00, -1, -0.97),
    (4e6, 1.27, -23, -22.86),
    (4e6, 1.30, None, -25.00),
    (8e6, 0.77, 24, 23.63),
    (8e6, 0.80, 20, 20.08),
    (8e6, 1.00, 0, -0.48),
    (8e6, 1.27, -22, -22.46),
    (8e6, 1.30, None, -24.61),
]

KNOWN_MISS_T077_4MHZ = (
    "known miss: GBW 4 MHz, T = 0.77 trims to +1.08% (limit of this test 1.0%); the two-tone Butterworth "
    "estimate reads fc 0.9% low with a 4 MHz one-pole op-amp and the code table has no per-band residue "
    "correction in this test; the design review's 1.0% claim covers T = 0.80..1.27 only"
)


def _sk_params():
    for gbw, T, code, t_exact in SK_CASES:
        marks = []
        if gbw == 4e6 and T == 0.77:
            marks.append(pytest.mark.xfail(strict=False, reason=KNOWN_MISS_T077_4MHZ))
        yield pytest.param(gbw, T, code, t_exact, marks=marks, id=f"gbw{gbw / 1e6:g}MHz-T{T:.2f}")


@pytest.mark.parametrize("gbw, T, code, t_exact_expected", list(_sk_params()))
def test_sallen_key_one_pole_opamp(tmp_path, gbw, T, code, t_exact_expected):
    filt = trim_synth.SallenKeyFilter(gbw_hz=gbw, a0=1e4)
    fc_untrimmed = filt.minus_3db_hz(rc_factor=T)
    assert fc_untrimmed == pytest.approx(FC_TARGET_HZ / T, rel=0.02)  # T really is the RC factor
    rows = [(F1, filt.gain_db(F1, rc_factor=T)), (F2, filt.gain_db(F2, rc_factor=T))]
    path = write_csv(tmp_path / "sk.csv", rows)

    # The unrounded code the procedure sees (computed from the formula here, so that a rejected file still
    # shows where it lies).
    d_db = rows[1][1] - rows[0][1]
    t_exact_formula = 64 * math.log2(F2 * (10 ** (-d_db / 10) - 1) ** (-1 / 12) / FC_TARGET_HZ)
    assert t_exact_formula == pytest.approx(t_exact_expected, abs=0.01)

    if code is None:
        assert not (-24 <= t_exact_formula <= 24)
        with pytest.raises(TrimError, match="outside the trim range"):
            trim_code(path)
        return

    t = trim_code(path)
    assert t == code
    t_api, _, t_exact = trim_from_gains(rows[0][1], rows[1][1])
    assert t_api == code and t_exact == pytest.approx(t_exact_formula, abs=1e-9)
    fc_trimmed = filt.minus_3db_hz(rc_factor=T, cap_scale=2.0 ** (t / 64))
    err = fc_trimmed / FC_TARGET_HZ - 1.0
    assert abs(err) <= 0.010, f"trimmed fc {fc_trimmed:.1f} Hz, error {100 * err:+.3f}%"


def test_sallen_key_model_is_not_an_ideal_follower():
    # The finite-GBW op-amp must show in the synthetic response: at 78 kHz, GBW 4 MHz and an ideal op-amp
    # differ by more than 0.2 dB (computed: -8.72 dB against -8.23 dB at T = 0.77).
    slow = trim_synth.SallenKeyFilter(gbw_hz=4e6).gain_db(F2, rc_factor=0.77)
    ideal = trim_synth.SallenKeyFilter(gbw_hz=1e15, a0=1e12).gain_db(F2, rc_factor=0.77)
    assert abs(slow - ideal) > 0.2


# ---------------------------------------------------------------------------------------------------------
# 3. Tones in swapped order: same code (unequal values in both orders).
# ---------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("k", [-13, 9])
def test_swapped_tone_order(tmp_path, k):
    rows = butterworth_rows(FC_TARGET_HZ * 2.0 ** (k / 64), offset_db=0.1)
    a = trim_code(write_csv(tmp_path / "in_order.csv", rows))
    b = trim_code(write_csv(tmp_path / "swapped.csv", rows[::-1]))
    c = trim_code(write_csv(tmp_path / "no_header_swapped.csv", rows[::-1], header=False))
    assert a == b == c == k


# ---------------------------------------------------------------------------------------------------------
# 4. Bad files: each fails with its own message.
# ---------------------------------------------------------------------------------------------------------
BAD_FILES = {
    "garbled.csv": "cannot parse line 3",
    "missing_tone.csv": "missing tone",
    "doubled_tone.csv": "doubled tone",
    "nan_value.csv": "not a finite number",
    "inf_value.csv": "not a finite number",
    "reference_6db_off.csv": "outside the +-0.3 dB window",
    "above_reference.csv": "is not below the 1 kHz reference",
    "unknown_tone.csv": "unknown tone",
    "empty.csv": "no measurement rows",
    "out_of_range.csv": "outside the trim range",
}
DISTINCT = set(BAD_FILES.values()) | {"cannot read", "cannot parse"}


def _assert_only(message: str, expected: str) -> None:
    assert expected in message, message
    for other in DISTINCT:
        if other not in expected and expected not in other:
            assert other not in message, f"{message!r} also matches {other!r}"


@pytest.mark.parametrize("name, expected", sorted(BAD_FILES.items()))
def test_bad_file_rejected(name, expected):
    path = CASES / name
    assert path.is_file(), f"test input {path} is missing"
    with pytest.raises(TrimError) as exc:
        trim_code(path)
    _assert_only(str(exc.value), expected)


def test_unreadable_file(tmp_path):
    with pytest.raises(TrimError) as exc:
        trim_code(tmp_path / "does_not_exist.csv")
    _assert_only(str(exc.value), "cannot read")
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"\xff\xfe\x00\x81garbage\x00")
    with pytest.raises(TrimError) as exc:
        trim_code(binary)
    _assert_only(str(exc.value), "cannot read")


@pytest.mark.parametrize(
    "text",
    [
        "frequency,gain_dB\n1000,-0.003,1\n78000,-21.7\n",  # three fields
        "frequency;gain_dB\n1000;-0.003\n78000;-21.7\n",  # wrong separator
        "frequency,gain_dB\n1000,-0.003 dB\n78000,-21.7\n",  # unit in the value
        "frequency,gain_dB\n1000,\n78000,-21.7\n",  # empty field
        "1000,-0.003\nfrequency,gain_dB\n78000,-21.7\n",  # header not first
        "frequency,gain_dB\n1_000,-0.003\n78000,-21.7\n",  # Python-only number syntax
        "frequency,gain_dB\n0x3e8,-0.003\n78000,-21.7\n",  # hex
    ],
    ids=["three_fields", "semicolons", "unit", "empty_field", "header_late", "underscore", "hex"],
)
def test_garbled_variants(tmp_path, text):
    path = tmp_path / "g.csv"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(TrimError) as exc:
        trim_code(path)
    _assert_only(str(exc.value), "cannot parse")


def test_unknown_tone_just_outside_one_percent(tmp_path):
    rows = [(1011.0, 0.0), (78000.0, -21.0)]
    with pytest.raises(TrimError) as exc:
        trim_code(write_csv(tmp_path / "u.csv", rows))
    _assert_only(str(exc.value), "unknown tone")


def test_header_only_is_empty(tmp_path):
    path = tmp_path / "h.csv"
    path.write_text("frequency,gain_dB\n\n", encoding="utf-8")
    with pytest.raises(TrimError) as exc:
        trim_code(path)
    _assert_only(str(exc.value), "no measurement rows")


@pytest.mark.parametrize(
    "g1, g78, expected",
    [
        (float("nan"), -20.0, "not a finite number"),
        (0.0, float("-inf"), "not a finite number"),
        (0.31, -20.0, "outside the +-0.3 dB window"),
        (-0.31, -20.0, "outside the +-0.3 dB window"),
        (0.0, 0.0, "is not below the 1 kHz reference"),
        (0.0, -1e-300, "outside the trim range"),  # a tone barely below the reference: fc far above
        (0.0, -4000.0, "outside the trim range"),  # far below: no overflow, no clamp
    ],
)
def test_bad_gains_api(g1, g78, expected):
    with pytest.raises(TrimError) as exc:
        trim_from_gains(g1, g78)
    _assert_only(str(exc.value), expected)


def test_reference_window_edges_accepted():
    # +-0.3 dB itself is inside the window; the code does not depend on the reference's level.
    fc = FC_TARGET_HZ * 2.0 ** (3 / 64)
    for off in (0.3, -0.3):
        g1 = off
        g78 = trim_synth.butterworth_gain_db(F2, fc) - trim_synth.butterworth_gain_db(F1, fc) + off
        assert trim_from_gains(g1, g78)[0] == 3


# ---------------------------------------------------------------------------------------------------------
# 5. Command line.
# ---------------------------------------------------------------------------------------------------------
def run_cli(*args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env["PYTHONPATH"] = str(PYDIR)
    return subprocess.run(
        [sys.executable, "-m", "maulden_trim", *args],
        capture_output=True, text=True, env=env, cwd=str(REPO), timeout=60,
    )


def test_cli_good_file(tmp_path):
    path = write_csv(tmp_path / "good.csv", butterworth_rows(FC_TARGET_HZ * 2.0 ** (-7 / 64)))
    r = run_cli(str(path))
    assert r.returncode == 0, r.stderr
    assert r.stdout == "t = -7\n"
    assert r.stderr == ""
    rv = run_cli(str(path), "--verbose")
    assert rv.returncode == 0
    assert rv.stdout == "t = -7\n"
    assert "fc = " in rv.stderr and "t_exact = -7.0000" in rv.stderr


@pytest.mark.parametrize("name, expected", sorted(BAD_FILES.items()))
def test_cli_bad_file(name, expected):
    r = run_cli(str(CASES / name))
    assert r.returncode == 2
    assert r.stdout == ""
    assert expected in r.stderr
    assert name in r.stderr


def test_cli_missing_file(tmp_path):
    r = run_cli(str(tmp_path / "nothing.csv"))
    assert r.returncode == 2 and r.stdout == "" and "cannot read" in r.stderr
