"""Tests of the cap_cmim reader (cells/cap_cmim.py), by which the model bench takes the op-amp's Miller
capacitor from cells/opamp.spice (design review E3): a known line gives its capacitance, and a missing or
garbled line fails.  Inputs: tests/cases/cap_cmim/ (README.md there).
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cap_cmim"
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))
import cap_cmim  # noqa: E402

KNOWN_F = 1.5e-15 * 40 * 25 + 40e-18 * 2 * (40 + 25)    # 40 x 25 um: 1.5000 pF of plate, 5.2 fF of edge


def test_known_line_gives_its_size_and_capacitance():
    assert cap_cmim.read(CASES / "good.spice", "opamp", "XCc") == (40.0, 25.0)   # w first, not swapped
    assert cap_cmim.miller_cc(CASES / "good.spice") == pytest.approx(KNOWN_F, rel=1e-12)
    assert KNOWN_F == pytest.approx(1.5052e-12, rel=1e-12)


def test_continuation_line_and_sizes_in_metres():
    assert cap_cmim.read(CASES / "continued.spice", "opamp", "XCc") == pytest.approx((40.0, 25.0), rel=1e-12)
    assert cap_cmim.miller_cc(CASES / "continued.spice") == pytest.approx(KNOWN_F, rel=1e-12)


def test_capacitance_counts_plate_and_edge():
    assert cap_cmim.farad(10, 10) == pytest.approx(150e-15 + 1.6e-15, rel=1e-12)
    assert cap_cmim.farad(20, 10) == pytest.approx(cap_cmim.farad(10, 20), rel=1e-12)


@pytest.mark.parametrize("case", ["missing", "garbled_size", "twice", "other_kind", "unclosed", "no_such_file"])
def test_missing_or_garbled_line_fails(case):
    with pytest.raises(cap_cmim.CmimError):
        cap_cmim.miller_cc(CASES / f"{case}.spice")


def test_model_bench_reads_the_opamp_and_fails_as_a_bench():
    import model
    from mauldenbench import BenchError
    w, l = cap_cmim.read(ROOT / "cells" / "opamp.spice", "opamp", "XCc")
    assert model.miller_cc() == pytest.approx(cap_cmim.farad(w, l), rel=1e-12)
    with pytest.raises(BenchError):
        model.miller_cc(CASES / "missing.spice")
