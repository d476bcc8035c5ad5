"""Maulden corner crossings: run each block's shortest bench at the crossings, write doc/crossings.md.

Run once, outside CI, from the repository root: `make crossings` (or python3 crossings/run.py).  The
crossings are the corners of crossings/maulden_crossings.toml (Maulden specification, The check: slow
and cold; fast and hot at low supply; passives against transistors).  Each corner gets one
`signoff sim` run of its benches (--out build/crossings-runs/CORNER), whose command, output, exit code
and run time are kept beside it (CORNER.cmd, .out, .rc, .seconds).  Then the report is written:

- a figure held by a row of the specification is shown with signoff's own status of that row at that
  corner (spec/table.md of the run); this script does not judge such rows;
- a figure that no row holds (level shifter, capacitor bank, block budgets) is held here to its limit
  in Maulden architecture ("Blocks", "Budgets") or to its bench's stated criterion, each named below;
- a run that failed, a figure not printed, or a row not measured is a miss, never a pass.
It exits 1 when the report lists any miss or failure (the report is written all the same).

    python3 crossings/run.py                  run every corner, then write the report
    python3 crossings/run.py --corner NAME    run these corners only (commas), then write the report
    python3 crossings/run.py --report         write the report from the runs already in the folder
    -j N                                      cores for each signoff sim (default 3)
"""
import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "crossings/maulden_crossings.toml"
OUT = Path("build/crossings-runs")
DOC = Path("doc/crossings.md")

# (corner, benches, extra signoff sim arguments, what it crosses)
SHORT = ["pm", "supply", "levelup", "capbank", "startup", "thd"]
# the op-amp's range bench is one short deck: at every crossing at 3.0 V (its row runs at 3.0 V, so a
# 3.6 V crossing would repeat the 3.0 V one)
RANGE = ["opamp_range"]
# the whole IP where the switches are worst and where the transistors are fast and hot (design review E5);
# --samples 0: the fc_27c_mismatch row's samples are the sign-off run's
WHOLE = ["fc", "stopband"]
# the modes (Maulden architecture, "Modes"): the offset DAC's every-code bench at every crossing, the
# power-down bench (current and wake-up, whole IP) at the three crossings of the main list; --samples 0:
# the DAC's mismatch row is the sign-off run's
MODES = ["pd", "ofsdac"]
CORNERS = [
    ("x_ss_m40_3v0", SHORT + RANGE + MODES, ["--samples", "0"],
     "slow and cold: ss, -40 C, 3.0 V, vddd 1.08 V, typical R and C"),
    ("x_ff_125_3v0", SHORT + RANGE + WHOLE + MODES, ["--samples", "0"],
     "fast and hot at low supply: ff, 125 C, 3.0 V, vddd 1.08 V, typical R and C; fc: trim at 27 C, fc at 27, "
     "-40 and 125 C"),
    ("x_ss_125_3v0", ["levelup", "capbank"] + RANGE + WHOLE + ["headroom"] + MODES, ["--samples", "0"],
     "slow and hot at low supply, the switches' worst corner (Maulden architecture, capbank): ss, 125 C, 3.0 V, "
     "vddd 1.08 V, typical R and C; fc: trim at 27 C, fc at 27, -40 and 125 C"),
] + [
    (f"x_{p}_{t}_{v}", ["levelup", "capbank", "ofsdac"] + (RANGE if v == "3v0" else []), ["--samples", "0"],
     f"mos_{p}: {p}, {'-40' if t == 'm40' else t} C, {v[0]}.{v[2]} V, vddd {'1.08' if v == '3v0' else '1.32'} V, "
     "typical R and C")
    for p in ("sf", "fs") for t in ("m40", "125") for v in ("3v0", "3v6")
] + [
    ("x_ff_125_3v6_rcwcs", ["fc"], ["--samples", "0"],
     "passives against transistors: ff, 125 C, 3.6 V, vddd 1.32 V, R and C wcs; trim at 27 C, fc at 27, -40 and 125 C"),
    ("x_ss_m40_3v0_rcbcs", ["fc"], ["--samples", "0"],
     "passives against transistors: ss, -40 C, 3.0 V, vddd 1.08 V, R and C bcs; trim at 27 C, fc at 27, -40 and 125 C"),
] + [
    # the level shifter's own worst case, which no corner above holds (design review K9): slow NMOS with
    # fast PMOS, the host's core supply at its least (1.08 V, the input NMOS's gate drive) against VDD at
    # its greatest (3.6 V, the latch PMOS that the input NMOS must overcome), cold and hot
    (f"x_sf_{t}_3v6_vddd1v08", ["levelup"], ["--samples", "0"],
     f"the level shifter's worst case: sf, {'-40' if t == 'm40' else t} C, 3.6 V, vddd 1.08 V, typical R and C")
    for t in ("m40", "125")
]

ARCH = "Maulden architecture"
# Figures that no row of the specification holds: (bench, figure, "max"|"min", limit, unit, source).
# "max" holds every printed value at or below the limit, "min" at or above it.
BUDGETS = [
    ("pm", "pm_deg", "min", 60, "deg", f"{ARCH}, Blocks, opamp: PM >= 60 deg inside its biquad at the least and greatest code"),
    ("supply", "idd_ua", "max", 275, "uA", f"{ARCH}, Budgets, Supply current: op-amps <= 240 uA (Blocks, opamp: <= 80 uA "
     "at the worst corner), bias <= 30 uA, level shifters and leakage <= 5 uA"),
    ("levelup", "powerup_mv", "max", 300, "mV", "levelup bench's criterion: o below 0.3 V while vddd is absent (R5)"),
    ("levelup", "powerup_end_mv", "max", 300, "mV", "levelup bench's criterion: o settled to 0 at 100 us, vddd absent (R5)"),
    ("levelup", "vddd_on_mv", "max", 300, "mV", "levelup bench's criterion: o stays 0 as vddd arrives with i = 0 (R5)"),
    ("levelup", "o_high_mv", "max", 300, "mV", "this report's criterion for switching: o within 0.3 V of vdd with i = 1 "
     "(no limit in the architecture)"),
    ("levelup", "delay_ns", "max", math.inf, "ns", "switching: both edges measured (no delay limit in the architecture; "
     "the code pins are static)"),
    ("levelup", "static_na", "max", 556, "nA", f"{ARCH}, Budgets, Supply current: level shifters and leakage <= 5 uA, "
     "5 uA / 9 shifters"),
    ("levelup", "static_pu_na", "max", 556, "nA", f"{ARCH}, Budgets, Supply current: the same share, vddd absent"),
    ("capbank", "b2_rc_n392_top_ns", "max", 25, "ns", f"{ARCH}, Blocks, capbank (revision 4): each group's R*C <= 25 ns "
     "at its worst corner; here the capacitance-weighted mean at N = 392 of the smallest bank (C2 of the Q = 1.932 "
     "stage), hot at 1.65 V, the top of the signal range 0.35-1.65 V"),
    ("capbank", "b1_rc_n392_top_ns", "max", 25, "ns", f"{ARCH}, Blocks, capbank (revision 4): the same, C1-type bank, "
     "hot at 1.65 V"),
    ("capbank", "b2_rc_n392_ns", "max", 25, "ns", f"{ARCH}, Blocks, capbank (revision 4): the same, smallest bank, hot at "
     "1.0 V"),
    ("capbank", "b1_rc_n392_ns", "max", 25, "ns", f"{ARCH}, Blocks, capbank (revision 4): the same, C1-type bank, hot at "
     "1.0 V"),
    ("capbank", "b2_fixed_n99_pct", "max", 0.5, "%", f"{ARCH}, Blocks, capbank: fixed capacitance on hot <= 0.5% of C2 at "
     "N = 99"),
    ("opamp_range", "a0_1v00_db", "min", 70, "dB", f"{ARCH}, Blocks, opamp: DC gain >= 70 dB (its budget, stated at the "
     "worst corner); here open loop, as a loaded follower at 1.0 V, the stages' operating point, at 3.0 V"),
]
# Figures printed beside the judged ones: (label, [figure names]); a figure that a row holds is judged by
# signoff in that row's line.
RECORD = {
    "pm": [("ph0 (near 0: negative feedback)", ["ph0"])],
    "pd": [("host_ua (the host's 10 uA, unmoved), vddd_ua, out_pd_mv (the output held low)",
            ["host_ua", "vddd_ua", "out_pd_mv"])],
    "ofsdac": [("max_step_mv, mean_step_mv", ["max_step_mv", "mean_step_mv"])],
    "supply": [("iddd_ua (vddd, reported apart)", ["iddd_ua"])],
    "levelup": [("delay_rise_ns, delay_fall_ns", ["delay_rise_ns", "delay_fall_ns"]),
                ("static_vddd_na", ["static_vddd_na"])],
    "capbank": [("b2_cu_ff, b2_ratio_n99, b2_ratio_n392", ["b2_cu_ff", "b2_ratio_n99", "b2_ratio_n392"]),
                ("b1_cu_ff, b1_ratio_n99, b1_ratio_n392, b1_fixed_n99_pct",
                 ["b1_cu_ff", "b1_ratio_n99", "b1_ratio_n392", "b1_fixed_n99_pct"])],
    "startup": [("settle_us: VDD first, VDDD first, VDDD absent until 150 us", ["settle_us"])],
    "thd": [("thd_dbc, bands 22, 32, 42, 52 kHz", ["thd_dbc"])],
    "opamp_range": [("a0_range_db (least of the two ends)", ["a0_range_db"]),
                    ("a0_0v35_db, a0_1v65_db (open-loop DC gain at the ends of the range)", ["a0_0v35_db", "a0_1v65_db"]),
                    ("err_0v35_mv, err_1v00_mv, err_1v65_mv (the follower's DC error)",
                     ["err_0v35_mv", "err_1v00_mv", "err_1v65_mv"])],
    "stopband": [("atten_db", ["atten_db"]), ("trim_t", ["trim_t"])],
    "headroom": [("thd_dbc (worst of the two cases, at the middle stage's output)", ["thd_dbc"]),
                 ("thd_22k_dbc, thd_52k_dbc", ["thd_22k_dbc", "thd_52k_dbc"]),
                 ("s2_lo_22k_v, s2_hi_22k_v, s2_lo_52k_v, s2_hi_52k_v (the node's swing)",
                  ["s2_lo_22k_v", "s2_hi_22k_v", "s2_lo_52k_v", "s2_hi_52k_v"]),
                 ("peak_22k, peak_52k (gain to the middle stage's output)", ["peak_22k", "peak_52k"]),
                 ("fpk_22k_hz, fpk_52k_hz", ["fpk_22k_hz", "fpk_52k_hz"])],
    "fc": [("trim_t", ["trim_t"]),
           ("err_22k/32k/42k/52k_pct", ["err_22k_pct", "err_32k_pct", "err_42k_pct", "err_52k_pct"]),
           ("err_pct (largest absolute error)", ["err_pct"])],
}
# Rows of the specification (signoff's status) that each bench's figures meet.
ROWS = {
    "pm": ["phase_margin"], "supply": ["supply_current"], "startup": ["startup"], "thd": ["thd"],
    "fc": ["fc_27c_tt", "fc_27c", "fc_temp"], "stopband": ["stopband"], "headroom": ["headroom_thd"],
    "opamp_range": ["opamp_range_gain"],
    "pd": ["pd_current", "pd_wake", "pd_wake_code", "pd_wake_dc"], "ofsdac": ["ofs_monotonic"],
}
ROW_FIGURES = {"pm_deg", "idd_ua", "settle_us", "thd_dbc", "err_pct", "atten_db", "a0_range_db",
               "pd_ua", "wake_us", "wrong_bits", "dc_mv", "min_step_mv"}   # the figures those rows hold
PROJECT_ROWS = {"headroom_thd", "opamp_range_gain", "pd_current", "pd_wake", "pd_wake_code", "pd_wake_dc",
                "ofs_monotonic"}   # the project's own rows, in signoff/maulden.toml
ROW_LIMITS = {  # the specification's words, for the report's limit column (values from the locked file)
    "phase_margin": "at least 55 deg (specification: every corner)",
    "supply_current": "at most 400 uA (specification: at 3.3 V and 27 C, typical; signoff sim --corner applies it here)",
    "startup": "at most 200 us (specification: every corner)",
    "thd": "at most -60 dBc (specification: every corner, at 3.0 V)",
    "fc_27c_tt": "at most 3% at 27 C (specification: typical corner alone; applied here by --corner)",
    "fc_27c": "at most 3% at 27 C (specification: every corner)",
    "fc_temp": "at most 8% at -40 C and 125 C (specification: every corner)",
    "stopband": "at least 50 dB, 156 kHz to 2 MHz, 52 kHz code (specification: every corner)",
    "headroom_thd": "at most -60 dBc at 3.0 V (project row: the thd row's limit at the middle stage's output)",
    "opamp_range_gain": "at least 60 dB at 3.0 V (project row: follower gain error 1/A at most 0.1%)",
    "pd_current": "at most 1 uA (project row: the current at the IP's vdd pin in power-down)",
    "pd_wake": "at most 200 us (project row: wake-up to 10 mV of the final output)",
    "pd_wake_code": "0 wrong bits (project row: the level-shifted lines after wake-up)",
    "pd_wake_dc": "at most 15 mV (project row: |out - in| after wake-up)",
    "ofs_monotonic": "at least 0.25 mV (project row: the offset DAC's least step, monotonic)",
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def sh(args):
    return " ".join(args)


def run_corner(corner, benches, extra, jobs):
    """One signoff sim of this corner's benches; its command, output, exit code and time beside it."""
    OUT.mkdir(parents=True, exist_ok=True)
    args = ["signoff", "sim", CONFIG, *benches, "--corner", corner, *extra, "-j", str(jobs),
            "--out", str(OUT / corner)]
    (OUT / f"{corner}.cmd").write_text(sh(args) + "\n")
    for suffix in ("rc", "seconds"):
        (OUT / f"{corner}.{suffix}").unlink(missing_ok=True)
    print(f"crossings: {sh(args)}", flush=True)
    start = time.time()
    with open(OUT / f"{corner}.out", "w") as log:
        done = subprocess.run(args, stdout=log, stderr=subprocess.STDOUT)
    (OUT / f"{corner}.rc").write_text(f"{done.returncode}\n")
    (OUT / f"{corner}.seconds").write_text(f"{time.time() - start:.0f}\n")
    print(f"crossings: {corner} exit {done.returncode}", flush=True)


def read(path):
    try:
        return Path(path).read_text()
    except OSError:
        return None


def log_values(folder):
    """Every 'name = number' line of a run folder's logs (run.log, post.log, command.log), in order, as
    name -> [values]."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        text = read(folder / name)
        for line in (text or "").splitlines():
            match = VALUE.match(line)
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
    return found


def runs_of(corner, bench):
    """The run folders of one bench at one corner: {label: folder}, label '' or e.g. 'temp 125'."""
    base = OUT / corner / "spec" / bench
    if not base.is_dir():
        return {}
    out = {}
    for folder in sorted(base.iterdir()):
        if folder.is_dir() and folder.name.startswith(corner):
            label = folder.name[len(corner):].strip("_").replace("_", " ")
            out[label] = folder
    return out


def row_status(corner):
    """signoff's table of the corner's run: row about -> (worst, unit, where, status)."""
    text = read(OUT / corner / "spec" / "table.md")
    rows = {}
    for line in (text or "").splitlines()[2:]:
        # a cell may hold an escaped bar (\|, as in "|out - in|"): split on the bars that are not escaped
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8:
            rows[cells[0]] = (cells[2], cells[3], cells[4], cells[7])
    return rows, text is not None


def row_about():
    """The rows' about text by name (signoff's table names rows by it): the locked rows and the project's."""
    about = {}
    for path in ("signoff/maulden.limits.toml", "signoff/maulden.toml"):
        name = None
        for line in (read(path) or "").splitlines():
            if line.strip().startswith("["):
                name = None
            elif m := re.match(r'^name\s*=\s*"([^"]+)"', line):
                name = m[1]
            elif (m := re.match(r'^about\s*=\s*"([^"]+)"', line)) and name:
                about[name] = m[1]
    return about


def fmt(values):
    if not values:
        return "none"
    shown = [f"{v:.4g}" for v in values]
    if len(set(shown)) == 1:
        return shown[0]
    return ", ".join(shown)


def judge(values, kind, limit):
    """pass or miss for one budget figure; no value or a value that is not a number is a miss."""
    if not values or not all(math.isfinite(v) for v in values):
        return "miss (no value)"
    worst = max(values) if kind == "max" else min(values)
    ok = worst <= limit if kind == "max" else worst >= limit
    return "pass" if ok else "miss"


def source_line():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff", "rtl", "synth"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return f"commit {head}" + (" with local changes in cells/, benches/, signoff/, rtl/ or synth/ (git status)" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return None


def report(source):
    about = row_about()
    lines = [
        "# Maulden corner crossings",
        "",
        "Generated by crossings/run.py (`make crossings`); do not edit by hand.  Each block's shortest bench, run once",
        "outside CI at the crossings that the specification's ranges allow (Maulden specification, The check: slow and",
        "cold; fast and hot at low supply; passives against transistors), by `signoff sim` on the configuration",
        f"{CONFIG}, which includes signoff/maulden.toml and adds these corners.  Netlists: those of the sign-off",
        "configuration (each corner's section quotes what signoff sim reported: the blocks simulated as schematics;",
        "a listed block with a layout is simulated extracted).  Simulated: "
        f"{source}.  Run folders are under {OUT}/ of that tree.",
        "",
        "A figure that a row of the specification holds is shown with signoff's status of that row at that corner",
        "(the run's spec/table.md).  A figure that no row holds is held to the limit named beside it (Maulden",
        "architecture, Blocks and Budgets, or the bench's own criterion).  A run that failed or printed no value is",
        "a miss.",
        "",
        "x_ss_m40_3v0 differs from the sign-off corner ss_cold only in its passives (typical here, wcs there), and",
        "x_ff_125_3v0 from ff_hot in its supply (3.0 V here) and passives (typical here, bcs there).  The whole IP's",
        "fc and stopband benches run at x_ss_125_3v0, the switches' worst corner, and at x_ff_125_3v0, and the",
        "headroom bench (row headroom_thd, THD at the middle stage's output) at x_ss_125_3v0 (design review E5).  The",
        "capacitor switches' R*C is held to plan revision 4's 25 ns, with hot at 1.0 V and at 1.65 V, the top of the",
        "signal range 0.35-1.65 V (Maulden architecture, Blocks, capbank); the op-amp range bench (row",
        "opamp_range_gain) runs at every crossing at 3.0 V (its row's supply).  Not run here: the gain, noise, offset (with the offset trim), ofs,",
        "psrr, shape, stageq and model benches; fc at x_ss_m40_3v0 and at the mos_sf and mos_fs crossings; stopband",
        "there and at the two crossings of passives against transistors; and mismatch samples (--samples 0).",
        "",
        "## Corners",
        "",
        "| Corner | Crossing | Benches | Command | Exit | Run time |",
        "|---|---|---|---|---|---|",
    ]
    misses = []
    for corner, benches, _, what in CORNERS:
        cmd = (read(OUT / f"{corner}.cmd") or "").strip()
        rc = (read(OUT / f"{corner}.rc") or "").strip()
        sec = (read(OUT / f"{corner}.seconds") or "").strip()
        lines.append(f"| {corner} | {what} | {', '.join(benches)} | `{cmd or 'not run'}` | {rc or 'none'} | "
                     f"{(sec + ' s') if sec else 'none'} |")
        if not cmd:
            misses.append(f"{corner}: not run")
        elif rc == "":
            misses.append(f"{corner}: no exit code (the run did not finish)")
    head, lines = lines, []
    for corner, benches, _, what in CORNERS:
        if not (OUT / f"{corner}.cmd").exists():
            continue
        rows, have_table = row_status(corner)
        lines += ["", f"## {corner}", "", f"{what}.  Command: `{(read(OUT / f'{corner}.cmd') or '').strip()}`.", ""]
        netlists = [line for line in (read(OUT / f"{corner}.out") or "").splitlines() if line.startswith("Not a sign-off")]
        lines += [f"signoff sim: {netlists[-1].split(';')[0]}." if netlists else "signoff sim printed no netlist line.", ""]
        failed = [line for line in (read(OUT / f"{corner}.out") or "").splitlines()
                  if re.search(r"exited with|runs failed|failed|not measured|timed out|error", line, re.I)
                  and not line.startswith("Not a sign-off")]
        lines += ["| Bench | Run | Figure | Value | Limit | Source of the limit | Result |", "|---|---|---|---|---|---|---|"]
        for bench in benches:
            runs = runs_of(corner, bench)
            if not runs:
                lines.append(f"| {bench} | | | none | | | miss (no run folder) |")
                misses.append(f"{corner} {bench}: no run folder")
                continue
            for label, folder in runs.items():
                found = log_values(folder)
                where = f"{label or 'corner'} ({folder.relative_to(OUT)})"
                for b, fig, kind, limit, unit, src in BUDGETS:
                    if b != bench:
                        continue
                    values = found.get(fig, [])
                    verdict = judge(values, kind, limit)
                    bound = ("measured" if math.isinf(limit) else f"{'<=' if kind == 'max' else '>='} {limit:g} {unit}")
                    lines.append(f"| {bench} | {where} | {fig} | {fmt(values)} | {bound} | {src} | {verdict} |")
                    if verdict != "pass":
                        misses.append(f"{corner} {bench}{' ' + label if label else ''}: {fig} = {fmt(values)} {unit} "
                                      f"against {bound} ({src.split(':')[0]})")
                for label_, names in RECORD.get(bench, []):
                    values = [v for name in names for v in found.get(name, [])]
                    held = ", ".join(ROWS.get(bench, []))
                    judged = f"rows {held}, below" if held and names[0] in ROW_FIGURES else "printed for the record"
                    absent = [name for name in names if not found.get(name)]
                    lines.append(f"| {bench} | {where} | {label_} | {fmt(values)} | | {judged} | "
                                 f"{'miss (not printed: ' + ', '.join(absent) + ')' if absent else ''} |")
                    if absent:
                        misses.append(f"{corner} {bench}{' ' + label if label else ''}: no {', '.join(absent)} printed")
            for row in ROWS.get(bench, []):
                key = about.get(row, row)
                if not have_table:
                    status = ("", "", "", "no spec/table.md: not judged")
                else:
                    status = rows.get(key, ("", "", "", "row not in the run's table"))
                worst, unit, at, verdict = status
                lines.append(f"| {bench} | row {row} | worst of the row | {worst} {unit} {('at ' + at) if at else ''} | "
                             f"{ROW_LIMITS[row]} | {'signoff/maulden.toml, the project' + chr(39) + 's row' if row in PROJECT_ROWS else 'Maulden specification, Limits'} "
                             f"(signoff's status) | {verdict} |")
                if not verdict.startswith("met") and not verdict.startswith("pass"):
                    misses.append(f"{corner} row {row}: {worst} {unit} {at}: {verdict}")
        if failed:
            lines += ["", "signoff sim reported:", ""] + [f"    {line}" for line in failed]
            misses += [f"{corner}: {line}" for line in failed]
    summary = ["", "## Summary", "", "| Corner | Result |", "|---|---|"]
    for corner, *_ in CORNERS:
        count = sum(m.startswith(corner + " ") or m.startswith(corner + ":") for m in misses)
        summary.append(f"| {corner} | {'every figure within its limit' if not count else f'{count} listed under Misses and failures'} |")
    lines = head + summary + lines
    lines += ["", "## Misses and failures", ""]
    lines += [f"- {m}" for m in misses] or ["- none"]
    DOC.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {DOC} ({len(misses)} misses or failures)")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="run only these corners (commas)")
    parser.add_argument("--report", action="store_true", help="only write the report from the runs in the folder")
    parser.add_argument("-j", type=int, default=3, help="cores for each signoff sim (at most 3)")
    parser.add_argument("--source", help="what the runs simulated, when this is not a git work tree")
    args = parser.parse_args()
    if not 1 <= args.j <= 3:
        parser.error("-j takes 1 to 3 cores")
    if not args.report:
        wanted = args.corner.split(",") if args.corner else [c for c, *_ in CORNERS]
        unknown = [c for c in wanted if c not in [c for c, *_ in CORNERS]]
        if unknown:
            parser.error(f"no crossing named {', '.join(unknown)}")
        for corner, benches, extra, _ in CORNERS:
            if corner in wanted:
                run_corner(corner, benches, extra, args.j)
    source = args.source or source_line()
    if not source:
        parser.error("not a git work tree: say what was simulated with --source")
    misses = report(source)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
