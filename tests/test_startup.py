"""Tests of the startup bench's own code (benches/startup.py): the case decks it writes from
benches/startup_case.sp, and the worst of the three cases.

Known answers: each case's .csparam line (supply ramp starts, the later one, the end of the run), the
header and netlist included ahead of the deck, $ROOT made the project's root; the worst of unequal
values in either order and of either sign; a deck with no or two .csparam lines, or a case outside its
run, must fail.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mauldenbench  # noqa: E402
import startup  # noqa: E402


def csparams(text):
    lines = [line for line in text.splitlines() if line.lower().startswith(".csparam")]
    assert len(lines) == 1
    return dict(word.split("=") for word in lines[0].split()[1:])


def test_the_committed_deck_runs_case_1_by_hand():
    """The deck's own .csparam line is the first case, so a run by hand is a real case."""
    values = csparams(startup.DECK.read_text())
    assert values == {"case_tvdd": "0", "case_tvddd": "50u", "case_tlast": "50u", "case_tend": "400u"}
    assert startup.CASES[0] == ("vdd_first", 0.0, 50e-6, 400e-6)


@pytest.mark.parametrize("case", startup.CASES)
def test_each_case_deck_sets_its_timing(case):
    name, tvdd, tvddd, tend = case
    text = startup.case_deck(startup.DECK.read_text(), tvdd, tvddd, tend, "/h/header.spice", "/n/cells.spice")
    values = {key: float(value) for key, value in csparams(text).items()}
    assert values == {"case_tvdd": tvdd, "case_tvddd": tvddd, "case_tlast": max(tvdd, tvddd), "case_tend": tend}
    lines = text.splitlines()
    assert lines[0] == startup.DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert "$ROOT" not in text and f".include {ROOT}/benches/fixture_ip.spice" in text
    assert lines[-1] == ".end"


def test_the_three_orders_of_design_review_r5():
    by_name = {name: (tvdd, tvddd, tend) for name, tvdd, tvddd, tend in startup.CASES}
    assert by_name == {"vdd_first": (0.0, 50e-6, 400e-6), "vddd_first": (50e-6, 0.0, 400e-6),
                       "vddd_late": (0.0, 150e-6, 500e-6)}


def test_every_case_is_timed_from_its_last_supply():
    """The deck measures settling from case_tlast and reads the end at case_tend, never a fixed time."""
    deck = startup.DECK.read_text()
    assert "tlast - case_tlast" in deck
    control = deck[deck.lower().index(".control"):]
    assert not re.search(r"at=\d", control)


@pytest.mark.parametrize("count", [0, 2])
def test_a_deck_without_one_csparam_line_fails(count):
    text = "title\n" + ".csparam case_tvdd=0 case_tvddd=0 case_tlast=0 case_tend=1u\n" * count + ".control\n.endc\n"
    with pytest.raises(mauldenbench.BenchError):
        startup.case_deck(text, 0.0, 50e-6, 400e-6, "h", "n")


@pytest.mark.parametrize("tvdd, tvddd, tend", [(0.0, 500e-6, 400e-6), (-1e-6, 0.0, 400e-6)])
def test_a_case_outside_its_run_fails(tvdd, tvddd, tend):
    with pytest.raises(mauldenbench.BenchError):
        startup.case_deck(startup.DECK.read_text(), tvdd, tvddd, tend, "h", "n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_the_cases_whatever_the_order(order):
    cases = [("a", {"wrong_bits": 0, "dc_err_mv": 0.2}), ("b", {"wrong_bits": 3, "dc_err_mv": -1.5}),
             ("c", {"wrong_bits": 1, "dc_err_mv": 0.9})][::order]
    assert startup.worst(dict(cases)) == (3, 1.5)


def test_worst_of_no_case_fails():
    with pytest.raises(mauldenbench.BenchError):
        startup.worst({})


def test_figures_printed_to_ten_digits(monkeypatch, capsys):
    """Two cases that differ in the sixth digit stay two values for the row, as the deck printed them."""
    monkeypatch.setattr(startup, "measure", lambda: [("settle_us", 115.3676), ("settle_us", 115.3677)])
    startup.main()
    assert capsys.readouterr().out.splitlines() == ["settle_us = 115.3676", "settle_us = 115.3677"]


def test_a_failed_case_exits_non_zero(monkeypatch, capsys):
    def broken():
        raise mauldenbench.BenchError("vddd_late: ngspice failed")
    monkeypatch.setattr(startup, "measure", broken)
    with pytest.raises(SystemExit) as stop:
        startup.main()
    assert stop.value.code == 1 and "vddd_late" in capsys.readouterr().err


def fake_case(values):
    def run_case(case):
        found = values[case[0]]
        if isinstance(found, Exception):
            raise found
        return dict(zip(startup.FIGURES, found))
    return run_case


def test_measure_prints_each_case_in_order_then_the_worst(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(startup, "run_case", fake_case({
        "vdd_first": (115.0, 416, 416, 0, -0.15), "vddd_first": (89.7, 416, 416, 0, -0.2),
        "vddd_late": (120.0, 416, 400, 1, 0.1)}))
    figures = startup.measure()
    assert [value for name, value in figures if name == "settle_us"] == [115.0, 89.7, 120.0]
    assert dict(figures)["settle_vddd_late_us"] == 120.0
    assert figures[-2:] == [("code_wrong_bits", 1), ("dc_mv", 0.2)]


def test_measure_fails_if_any_case_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(startup, "run_case", fake_case({
        "vdd_first": (115.0, 416, 416, 0, -0.15), "vddd_first": mauldenbench.BenchError("no finite value for settle_us"),
        "vddd_late": (120.0, 416, 416, 0, 0.1)}))
    with pytest.raises(mauldenbench.BenchError, match="vddd_first"):
        startup.measure()
