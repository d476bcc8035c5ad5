"""Tests of flow/run.py's reading of the timing session and the router's DRC report.

Run: cd /work/main && python3 -m pytest -q tests/test_flow.py

The session's lines and the router's files are synthesised here with known answers; the flow itself is
not run (python3 flow/run.py does that).
"""

from __future__ import annotations

import importlib.util
import json
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
# loaded under a name of its own: other folders hold a run.py too
_spec = importlib.util.spec_from_file_location("flow_run", REPO / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow_run)
FlowError, figures = flow_run.FlowError, flow_run.figures
parse_route_drc, parse_sta = flow_run.parse_route_drc, flow_run.parse_sta

# a few of capcode's pins as OpenSTA names them: bus bits and the one-bit pins pd and p
INPUTS = ["band[0]", "band[1]", "trim[0]", "pd", "ofs[5]"]
OUTPUTS = ["n[0]", "n[1]", "p", "d[5]"]


def session(slack, corners=("slow", "fast"), counts=None, check_setup="1", drop=(), replace=None,
            extra=(), done=True):
    """Lines as the OpenROAD session prints them.  slack[(kind, corner)] = (worst, [one per output])."""
    counts = counts or {"max_slew": 0, "max_cap": 0, "max_fanout": 0, "antenna": 0, "final_drc": 0}
    t = flow_run.TAG
    lines = [f"{t} check_setup {check_setup}", f"{t} corners {' '.join(corners)}",
             f"{t} inputs {' '.join(INPUTS)}", f"{t} outputs {' '.join(OUTPUTS)}"]
    for c in corners:
        for kind in ("setup", "hold"):
            worst, ends = slack[(kind, c)]
            lines.append(f"{t} worst {kind} {c} {worst}")
            lines += [f"{t} end {kind} {c} {p} {s}" for p, s in zip(OUTPUTS, ends)]
            lines += [f"{t} from {kind} {c} {p} 1" for p in INPUTS]
    lines += [f"{t} {k} {v}" for k, v in counts.items()]
    lines += [f"{t} {x}" for x in extra]
    if done:
        lines.append(f"{t} done")
    lines = [l for l in lines if not any(l.startswith(f"{t} {d}") for d in drop)]
    if replace:
        lines = [replace.get(l, l) for l in lines]
    # OpenROAD's own lines sit between, and are not read
    return "OpenROAD 26Q2\n[INFO RCX-0443] 395 nets finished\n" + "\n".join(lines) + "\n"


# setup is worst at slow on n[1]; hold is worst at fast on n[0]; worst_slack agrees with the ends
# (one slack for each of OUTPUTS, in its order)
GOOD = {("setup", "slow"): (5.2053, [5.3, 5.2053, 7.4, 7.35]),
        ("hold", "slow"): (0.5959, [0.5959, 0.7, 0.8, 0.82]),
        ("setup", "fast"): (6.8997, [6.8997, 7.1, 8.2, 8.25]),
        ("hold", "fast"): (0.2398, [0.2398, 0.31, 0.35, 0.36])}


def test_known_answer():
    text = session(GOOD, counts={"max_slew": 2, "max_cap": 1, "max_fanout": 0, "antenna": 4, "final_drc": 5})
    lines = figures(parse_sta(text), route_drc=3)
    assert lines[:3] == ["setup_slack_ns = 5.2053", "hold_slack_ns = 0.2398", "violations = 15"]
    assert "setup_slack_fast_ns = 6.8997" in lines and "hold_slack_slow_ns = 0.5959" in lines
    assert lines[-6:] == ["route_drc = 3", "final_drc = 5", "antenna = 4", "max_slew = 2", "max_cap = 1",
                          "max_fanout = 0"]


def test_negative_slack_keeps_its_sign():
    bad = dict(GOOD)
    bad[("setup", "slow")] = (-0.75, [-0.75, 1.0, 2.0, 2.0])
    assert figures(parse_sta(session(bad)), 0)[0] == "setup_slack_ns = -0.7500"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_both_orders(order, worse):
    other = "fast" if worse == "slow" else "slow"
    s = {("setup", worse): (1.25, [1.25, 3.0, 3.5, 3.5]), ("setup", other): (2.5, [2.5, 4.0, 4.5, 4.5]),
         ("hold", worse): (0.125, [0.5, 0.125, 0.6, 0.6]), ("hold", other): (0.375, [0.375, 0.9, 1.0, 1.0])}
    lines = figures(parse_sta(session(s, corners=order)), 0)
    assert lines[:2] == ["setup_slack_ns = 1.2500", "hold_slack_ns = 0.1250"]


def test_an_endpoint_worse_than_worst_slack_is_taken():
    s = dict(GOOD)
    s[("hold", "fast")] = (0.2398, [0.2398, 0.05, 0.35, 0.36])
    assert figures(parse_sta(session(s)), 0)[1] == "hold_slack_ns = 0.0500"
    # the same on a one-bit output (p) and a pass-through bus bit (d[5])
    s[("hold", "fast")] = (0.2398, [0.2398, 0.31, 0.04, 0.36])
    assert figures(parse_sta(session(s)), 0)[1] == "hold_slack_ns = 0.0400"
    s[("setup", "slow")] = (5.2053, [5.3, 5.2053, 7.4, 3.5])
    assert figures(parse_sta(session(s)), 0)[0] == "setup_slack_ns = 3.5000"


@pytest.mark.parametrize("case", [
    dict(done=False),                                                     # session cut short
    dict(corners=("slow",)),                                              # fast corner not timed
    dict(corners=("fast",)),                                              # slow corner not timed
    dict(check_setup="0"),                                                # unconstrained endpoints
    dict(drop=["end hold fast n[1]"]),                                    # an output's line missing
    dict(drop=["end setup slow p "]),                                     # the one-bit output's line
    dict(drop=["end hold slow d[5]"]),
    dict(drop=["worst setup slow"]),                                      # a corner's worst missing
    dict(drop=["antenna"]),                                               # a count missing
    dict(drop=["from setup fast band[1]"]),                               # an input with no path
    dict(drop=["from hold fast pd "]),                                    # the one-bit input with no path
    dict(drop=["from setup slow ofs[5]"]),
    dict(extra=["garbage here"]),                                         # unparsed line
    dict(extra=["max_cap 0"]),                                            # a count given twice
])
def test_incomplete_session_fails(case):
    with pytest.raises(FlowError):
        parse_sta(session(GOOD, **case))


@pytest.mark.parametrize("old,new", [
    ("end setup slow n[0] 5.3", "end setup slow n[0] none"),             # no constrained path
    ("end setup slow n[0] 5.3", "end setup slow n[0] 5.3x"),             # garbled number
    ("end hold fast n[1] 0.31", "end hold fast n[1] nan"),
    ("worst setup fast 6.8997", "worst setup fast 1.0000000433293989e+39"),  # OpenSTA's 'no path'
    ("worst hold slow 0.5959", "worst hold slow inf"),
    ("max_slew 0", "max_slew 1.5"),                                      # a count that is no count
    ("antenna 0", "antenna -1"),
    ("final_drc 0", "final_drc none"),                                   # the checker left no DRC category
    ("from hold slow trim[0] 1", "from hold slow trim[0] 0"),
    ("from setup fast pd 1", "from setup fast pd 0"),
    ("end hold fast p 0.35", "end hold fast p none"),
    ("end setup slow d[5] 7.35", "end setup slow d[5] inf"),
])
def test_garbled_or_unconstrained_value_fails(old, new):
    t = flow_run.TAG
    with pytest.raises(FlowError):
        parse_sta(session(GOOD, replace={f"{t} {old}": f"{t} {new}"}))


DRC_REPORT = """violation type: Short
    srcs: net12 net40
    bbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2
violation type: Metal Spacing
    srcs: net7 PIN/A
    bbox = ( 61.0, 18.4 ) - ( 61.2, 18.6 ) on Layer Metal3
"""


def metrics(n):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 196,
                       "detailedroute__route__drc_errors": n})


def test_final_drc_report_and_count():
    assert flow_run.check_final_drc(DRC_REPORT, 2) == 2
    assert flow_run.check_final_drc("", 0) == 0
    for report, n in ((None, 0), (DRC_REPORT, 0), ("", 1)):
        with pytest.raises(FlowError):
            flow_run.check_final_drc(report, n)


def test_route_drc_known_counts():
    assert parse_route_drc(DRC_REPORT, metrics(2)) == 2
    assert parse_route_drc("", metrics(0)) == 0


@pytest.mark.parametrize("report,metric", [
    (None, metrics(0)),                                  # report missing
    ("", None),                                          # metrics missing
    (DRC_REPORT, metrics(0)),                            # report and metric disagree
    ("", metrics(2)),
    ("", json.dumps({"detailedroute__route__drc_errors__iter:0": 5})),   # final metric missing
    ("", '{"detailedroute__route__drc_errors": "0"'),    # garbled JSON
    ("", json.dumps({"detailedroute__route__drc_errors": "0"})),         # not a count
    ("", json.dumps({"detailedroute__route__drc_errors": -1})),
])
def test_route_drc_missing_or_garbled_fails(report, metric):
    with pytest.raises(FlowError):
        parse_route_drc(report, metric)
