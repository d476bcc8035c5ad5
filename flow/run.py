#!/usr/bin/env python3
"""capcode through the kit's stock OpenROAD flow (Maulden architecture, "Logic (third step): capcode", Flow).

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/capcode/config.mk` with every output under
build/flow/ (or $SIGNOFF_DIR/flow/ when signoff runs it), then times the routed layout (6_final.odb) in
one OpenROAD session: parasitics extracted with the platform's rules, the committed SDC (virtual host
clock, pin budgets, 5% derate), every corner of the flow's CORNERS (slow and fast) loaded. Prints

    setup_slack_ns = X     worst setup slack over the corners (rows flow_setup)
    hold_slack_ns = X      worst hold slack over the corners (flow_hold)
    violations = K         route_drc + final_drc + antenna + max_slew + max_cap + max_fanout (flow_violations)

and the parts of each beside them: route_drc is the detailed router's last count (its report and its
metric must agree), final_drc the router's checker run again on the final layout with its fill cells,
antenna OpenROAD's check_antennas, max_slew, max_cap and max_fanout OpenSTA's counts against the
Liberty and SDC limits with both corners loaded.  A failure of the flow, a missing report or metric,
an unparsed number, an unconstrained output or input, or a corner not timed ends the script non-zero.

    python3 flow/run.py              the whole flow, then the figures (NUM_CORES from the environment,
                                     2 if unset)
    python3 flow/run.py --no-make    the figures again from the last run, without running the flow
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "capcode" / "config.mk"
TAG = "capcode_sta:"
NO_PATH = 1e20          # OpenSTA gives 1e30 where no path is constrained
NEEDED_CORNERS = ("slow", "fast")
PARTS = ("route_drc", "final_drc", "antenna", "max_slew", "max_cap", "max_fanout")
COUNTS = PARTS[1:]             # the counts that the timing session prints


class FlowError(Exception):
    pass


# One OpenROAD session on the routed layout; its lines for run.py start with TAG.
STA_TCL = r"""
# Final timing and rule counts of capcode's routed layout; written and run by flow/run.py.
proc out {args} { puts "capcode_sta: [join $args]" }
read_db $::env(CAPCODE_ODB)
# the router's checker and the antenna check on the final layout (fill cells in place), before
# extraction: run after extract_parasitics, the checker reports thousands of false shorts.
# The checker's markers go to category DRC.
drt::check_drc -output_file $::env(CAPCODE_DRC)
set n none
foreach cat [[ord::get_db_block] getMarkerCategories] {
  if {[$cat getName] eq "DRC"} { set n [$cat getMarkerCount] }
}
out final_drc $n
check_antennas
out antenna [ant::antenna_violation_count]
set corners $::env(CAPCODE_CORNERS)
define_corners {*}$corners
foreach c $corners {
  foreach lib $::env(CAPCODE_LIB_$c) { read_liberty -corner $c $lib }
}
read_sdc $::env(CAPCODE_SDC)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CAPCODE_RCX)
write_spef $::env(CAPCODE_SPEF)
read_spef $::env(CAPCODE_SPEF)
out check_setup [check_setup -verbose]
out corners {*}$corners
set ins {}
foreach p [all_inputs] { lappend ins [get_full_name $p] }
set outs {}
foreach p [all_outputs] { lappend outs [get_full_name $p] }
out inputs {*}$ins
out outputs {*}$outs
foreach c $corners {
  foreach {kind mm} {setup max hold min} {
    out worst $kind $c [sta::worst_slack -corner $c -$mm]
    foreach p [all_outputs] {
      set ends [find_timing_paths -to $p -corner $c -path_delay $mm]
      if {[llength $ends] == 0} {
        out end $kind $c [get_full_name $p] none
      } else {
        out end $kind $c [get_full_name $p] [sta::time_sta_ui [sta::PathEnd_slack [lindex $ends 0]]]
      }
    }
    foreach p [all_inputs] {
      out from $kind $c [get_full_name $p] [llength [find_timing_paths -from $p -corner $c -path_delay $mm]]
    }
  }
}
# report_check_types first: this OpenROAD crashes in the fanout count when it comes alone
report_check_types -max_slew -max_capacitance -max_fanout -violators
out max_slew [sta::max_slew_violation_count]
out max_cap [sta::max_capacitance_violation_count]
out max_fanout [sta::max_fanout_violation_count]
out done
"""


def number(text, what):
    """A finite float; 'none', inf, nan or OpenSTA's 1e30 for 'no path' fail."""
    try:
        x = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number")
    if not math.isfinite(x) or abs(x) >= NO_PATH:
        raise FlowError(f"{what}: {text} (no constrained path)")
    return x


def count(text, what):
    if not re.fullmatch(r"\d+", text or ""):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def parse_sta(text):
    """Worst setup and hold slack (ns) of every corner, and the rule counts, from the session's lines."""
    lines = [l[len(TAG):].split() for l in text.splitlines() if l.startswith(TAG)]
    if not lines or lines[-1] != ["done"]:
        raise FlowError("the timing session did not finish (no 'done' line)")
    single, worst, ends, froms = {}, {}, {}, {}
    for f in lines[:-1]:
        key = f[0] if f else ""
        if key in ("check_setup", "corners", "inputs", "outputs") + COUNTS:
            if key in single:
                raise FlowError(f"timing session: '{key}' given twice")
            single[key] = f[1:]
        elif key == "worst" and len(f) == 4 and f[1] in ("setup", "hold"):
            worst[(f[1], f[2])] = number(f[3], f"worst {f[1]} slack at corner {f[2]}")
        elif key == "end" and len(f) == 5 and f[1] in ("setup", "hold"):
            ends[(f[1], f[2], f[3])] = f[4]
        elif key == "from" and len(f) == 5 and f[1] in ("setup", "hold"):
            froms[(f[1], f[2], f[3])] = count(f[4], f"paths from {f[3]}")
        else:
            raise FlowError(f"timing session: unparsed line '{' '.join(f)}'")
    for key in ("check_setup", "corners", "inputs", "outputs") + COUNTS:
        if key not in single:
            raise FlowError(f"timing session: no '{key}' line")
    if single["check_setup"] != ["1"]:
        raise FlowError("check_setup found unconstrained endpoints, missing delays or loops")
    corners = single["corners"]
    for c in NEEDED_CORNERS:
        if c not in corners:
            raise FlowError(f"corner {c} was not loaded (corners: {' '.join(corners) or 'none'})")
    if not single["inputs"] or not single["outputs"]:
        raise FlowError("the design has no inputs or no outputs")
    result = {}
    for kind in ("setup", "hold"):
        for c in corners:
            if (kind, c) not in worst:
                raise FlowError(f"no worst {kind} slack at corner {c}")
            slacks = [worst[(kind, c)]]
            for p in single["outputs"]:
                if (kind, c, p) not in ends:
                    raise FlowError(f"output {p}: no {kind} line at corner {c}")
                slacks.append(number(ends[(kind, c, p)], f"output {p}, {kind} at corner {c}"))
            for p in single["inputs"]:
                if froms.get((kind, c, p), 0) < 1:
                    raise FlowError(f"input {p}: no constrained {kind} path at corner {c}")
            result[f"{kind}_{c}"] = min(slacks)
    for key in COUNTS:
        if len(single[key]) != 1:
            raise FlowError(f"timing session: '{key}' needs one count")
        result[key] = count(single[key][0], key)
    result["corners"] = corners
    return result


def drc_entries(report_text, what):
    """Entries of a DRC report written by OpenROAD's detailed router or its checker."""
    if report_text is None:
        raise FlowError(f"the {what} report is missing")
    return len(re.findall(r"^\s*violation type:", report_text, re.M))


def check_final_drc(report_text, count):
    """The checker's markers on the final layout must be the entries of its report."""
    listed = drc_entries(report_text, "final layout's DRC")
    if listed != count:
        raise FlowError(f"final DRC: the report lists {listed}, the checker counted {count}")
    return count


def parse_route_drc(report_text, metrics_text):
    """Detailed-route DRC count: the report's entries, which must equal the router's own metric."""
    in_report = drc_entries(report_text, "detailed router's DRC")
    if metrics_text is None:
        raise FlowError("the detailed router's metrics are missing")
    try:
        metric = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics hold no detailedroute__route__drc_errors")
    if not isinstance(metric, int) or metric < 0:
        raise FlowError(f"detailedroute__route__drc_errors: '{metric}' is not a count")
    if metric != in_report:
        raise FlowError(f"route DRC: the report lists {in_report}, the metric says {metric}")
    return metric


def figures(sta, route_drc):
    """The printed lines: the three figures first, then their parts."""
    corners = sta["corners"]
    setup = min(sta[f"setup_{c}"] for c in corners)
    hold = min(sta[f"hold_{c}"] for c in corners)
    parts = dict(route_drc=route_drc, **{k: sta[k] for k in COUNTS})
    out = [f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}",
           f"violations = {sum(parts.values())}"]
    out += [f"{k}_slack_{c}_ns = {sta[f'{k}_{c}']:.4f}" for k in ("setup", "hold") for c in corners]
    out += [f"{k} = {parts[k]}" for k in PARTS]
    return out


def read(path):
    return path.read_text() if path.is_file() else None


def flow_vars(make, names):
    """Values of the flow's own variables for this design (its print- target)."""
    res = subprocess.run(make + ["-s"] + [f"print-{n}" for n in names], capture_output=True, text=True)
    got = dict(re.findall(r"^(\w+): ?(.*)$", res.stdout, re.M))
    missing = [n for n in names if not got.get(n, "").strip()]
    if res.returncode or missing:
        raise FlowError(f"the flow's variables {missing or names} could not be read:\n{res.stderr[-2000:]}")
    return {n: got[n].strip() for n in names}


def main(argv):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock OpenROAD flow")
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = (Path(signoff_dir) / "flow") if signoff_dir else ROOT / "build" / "flow"
    work = work.resolve()
    if Path(flow_home).resolve() in work.parents:
        raise FlowError(f"{work} lies inside the flow's own tree")
    cores = os.environ.get("NUM_CORES", "2")
    count(cores, "NUM_CORES")
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "FLOW_VARIANT=base", f"NUM_CORES={cores}"]
    work.mkdir(parents=True, exist_ok=True)
    v = flow_vars(make, ["CORNERS", "SDC_FILE", "RCX_RULES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                         "OPENROAD_EXE"])
    corners = v["CORNERS"].split()
    libs = flow_vars(make, [f"{c.upper()}_LIB_FILES" for c in corners])
    results, reports, logs = Path(v["RESULTS_DIR"]), Path(v["REPORTS_DIR"]), Path(v["LOG_DIR"])

    if "--no-make" not in argv:
        for d in (results, reports, logs, work / "objects"):       # no stale report is ever read
            shutil.rmtree(d, ignore_errors=True)
        with open(work / "flow.log", "w") as log:
            rc = subprocess.run(make, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
        if rc:
            tail = (work / "flow.log").read_text().splitlines()[-30:]
            raise FlowError(f"the stock flow failed (exit {rc}); {work / 'flow.log'}:\n" + "\n".join(tail))

    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"{odb} is missing")
    for name in ("final_drc.rpt", "final_sta.spef", "final_sta.log"):
        (work / name).unlink(missing_ok=True)
    tcl = work / "final_sta.tcl"
    tcl.write_text(STA_TCL)
    env = dict(os.environ, CAPCODE_ODB=str(odb), CAPCODE_SDC=v["SDC_FILE"], CAPCODE_RCX=v["RCX_RULES"],
               CAPCODE_SPEF=str(work / "final_sta.spef"), CAPCODE_DRC=str(work / "final_drc.rpt"),
               CAPCODE_CORNERS=" ".join(corners),
               **{f"CAPCODE_LIB_{c}": libs[f"{c.upper()}_LIB_FILES"] for c in corners})
    res = subprocess.run([v["OPENROAD_EXE"], "-exit", "-no_init", "-threads", cores, str(tcl)],
                         cwd=work, env=env, capture_output=True, text=True)
    (work / "final_sta.log").write_text(res.stdout + res.stderr)
    if res.returncode:
        raise FlowError(f"the timing session failed (exit {res.returncode}); see {work / 'final_sta.log'}")
    sta = parse_sta(res.stdout)
    check_final_drc(read(work / "final_drc.rpt"), sta["final_drc"])
    route_drc = parse_route_drc(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.json"))
    print("\n".join(figures(sta, route_drc)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as e:
        print(f"flow/run.py: {e}", file=sys.stderr)
        sys.exit(1)
