#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots (make datasheet).  doc/datasheet.md is generated: edit this
script, not the file.

    python3 doc/datasheet.py --run "LABEL" [--values CSV] [--drawn DIR] [--response DIR] [--noise DIR]
                             [--layout TXT] [--logic TXT]

Inputs (each must be there; a missing or unread input stops it with exit 1):
  --values    spec/values.csv of a sign-off run of the whole IP (signoff run signoff/maulden.toml)
  --drawn     the folder that holds each drawn block's run, BLOCK/spec/values.csv (signoff run
              signoff/biquad_q052.toml, biquad_q193.toml, biquad_q071.toml, bias.toml, ofsdac.toml,
              levelup.toml)
  --noise     that run's noise bench folders (spec/noise), each holding noise_parts.raw (.noise at 125 C)
  --response  a run of the response bench at tt (signoff sim ... response --corner tt)
  --layout    the folder of the layout printouts (mim.txt: each drawn block's box and MIM, and the IP's MIM)
  --logic     the code logic's synthesis report (build/capcode/capcode_stat.txt)
  --flow      that run's flow bench folder (spec/flow), holding the stock flow's 6_report.json
  --run       the words that name the run (command, date and source), printed beside every figure
and the model sweep's doc/model_sweep.csv and doc/model_stopband.csv (make model-sweep), and the THD sweep's
doc/thd_sweep.csv (make thd-sweep).
Writes doc/datasheet.md, doc/response_tt.png and doc/noise_125c.png.
"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from noise import read_raw  # noqa: E402  (the noise bench's reader of ngspice's binary raw files)

LIMITS = ROOT / "signoff" / "maulden.limits.toml"
STAGES = ("biquad_q052", "biquad_q193", "biquad_q071")     # the drawn stages, in the cascade's order
DRAWN = STAGES + ("bias", "ofsdac", "levelup")              # every drawn block, each with its own configuration
CONFIG = ROOT / "signoff" / "maulden.toml"
DOC = ROOT / "doc"

EXT = "transistors; every analog block drawn and extracted (Magic, C only), the code logic as synthesised kit cells"
# where each row's figure comes from (Maulden architecture, "Benches and rows")
SOURCE = {
    "fc_27c_tt": EXT, "fc_27c": EXT, "fc_temp": EXT, "fc_27c_mismatch": EXT + ", 8 fixed-seed mismatch samples",
    "gain_1k": EXT, "stopband": EXT, "noise": EXT + " (.noise)", "thd": EXT, "supply_current": EXT,
    "startup": EXT, "offset": EXT + ", 30 fixed-seed mismatch samples", "psrr": EXT,
    "phase_margin": EXT + ": each stage's op-amp in its stage",
    "phase_margin_q052": "transistors, extracted: the stage's op-amp in its place, from 1 kohm into the Q = 1.932 stage",
    "phase_margin_q193": "transistors, extracted: the stage's op-amp in its place in the cascade",
    "phase_margin_q071": "transistors, extracted: the stage's op-amp in its place, into 1 pF, the offset DAC on inn",
    "model_fc": "Verilog-A model against transistors (" + EXT + ")",
    "logic_bench": "RTL in Icarus", "logic_reset": "RTL in Icarus",
    "flow_setup": "routed logic, OpenROAD (kit's stock flow), slow and fast Liberty",
    "flow_hold": "routed logic, OpenROAD (kit's stock flow), slow and fast Liberty",
    "flow_violations": "routed logic, OpenROAD (kit's stock flow)",
    "shape_dev": EXT, "startup_code": EXT, "startup_dc": EXT, "headroom_thd": EXT + ": the middle stage's output",
    "stage_f0_spread": EXT + " (filter core, stageq bench)",
    "opamp_range_gain": "transistors, schematic: the op-amp alone as a follower",
    "levelup_powerup": "transistors, extracted: one level shifter", "levelup_vddd_on": "transistors, extracted: one level shifter",
    "levelup_delay": "transistors, extracted: one level shifter",
    "pd_current": EXT + ": the current at the IP's vdd pin (the bench's 10 uA from a source of its own)",
    "pd_wake": EXT, "pd_wake_code": EXT, "pd_wake_dc": EXT,
    "ofs_step": EXT + ", through the pins ofs[5:0]", "ofs_range": EXT + ", through the pins ofs[5:0]",
    "ofs_monotonic": "transistors, extracted: the offset DAC in the Q = 0.707 stage with the bias block, every code",
    "ofs_monotonic_mismatch": "transistors, extracted: the offset DAC in the Q = 0.707 stage, every code, 30 fixed-seed mismatch samples",
    "ofs_resid_27c": EXT + ", 30 fixed-seed mismatch samples, each trimmed by the trim procedure's DC step",
    "ofs_resid_cold": EXT + ", the same 30 samples trimmed at 27 C, read at -40 C",
    "ofs_resid_hot": EXT + ", the same 30 samples trimmed at 27 C, read at 125 C",
    "core_area": "the drawn blocks' GDS (bounding boxes, sixteen level shifters) and the code logic's synthesis",
    "mim_budget": "the drawn blocks' GDS (every cap_cmim)",
}
# the rows of the peripheral blocks' own configurations (kind analog), each on the block alone
DRAWN_SOURCE = {
    "bias": "transistors, extracted: the bias block alone, a copy of the op-amp's tail unit on vbp",
    "ofsdac": "transistors: the offset DAC extracted, the bias block and the Q = 0.707 stage schematic, every code",
    "levelup": "transistors, extracted: one level shifter alone",
}
PINS = [("in", "input", "signal input, about 1.0 V common mode, from a 1 kohm source"),
        ("out", "output", "filtered output into the ADC's sampling load (1 pF on the bench)"),
        ("ibias", "input", "10 uA bias current from the bench, into the NMOS diode"),
        ("band1, band0", "input", "band code at VDDD levels: 00 22 kHz, 01 32 kHz, 10 42 kHz, 11 52 kHz"),
        ("trim5..trim0", "input", "frequency trim t at VDDD levels, two's complement, -24..+24 (beyond: saturated)"),
        ("pd", "input", "power-down at VDDD levels, 1 = off: bias cut, op-amps off, out held low (0 with VDDD absent)"),
        ("ofs5..ofs0", "input", "offset trim at VDDD levels, two's complement, -32..+31: out moves by ofs steps of "
                                "about 0.7 mV (0 with VDDD absent)"),
        ("vdd", "supply", "analog supply, 3.0 to 3.6 V"),
        ("vddd", "supply", "the host's core supply (1.2 V nominal), feeds only the code logic"),
        ("vss", "supply", "ground")]


class SheetError(RuntimeError):
    pass


def read_values(path):
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error}") from error
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise SheetError(f"{path}: not a values.csv of a sign-off run")
    found = {}
    for r in rows:
        try:
            value = float(r["value"])
        except ValueError as error:
            raise SheetError(f"{path}: unreadable value {r['value']!r} of row {r['row']}") from error
        found.setdefault(r["row"], []).append((r["where"], value))
    return found


def spec_rows(path):
    return tomllib.loads(Path(path).read_text())["spec"]


def fmt(x):
    if x is None:
        return "-"
    if x == 0:
        return "0"
    return f"{x:.4g}" if abs(x) >= 1e-3 else f"{x:.3e}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f"at least {fmt(lo)}" if lo is not None else f"at most {fmt(hi)}"


def meets(spec, value):
    lo, hi = spec.get("min"), spec.get("max")
    ok = True
    if lo is not None:
        ok = ok and value >= lo
    if hi is not None:
        ok = ok and value <= hi
        if lo is None and value < 0 and spec.get("unit") in ("%",):
            ok = False
    return ok


def corner_of(where):
    """The corner of a values.csv 'where' ("ss_cold temp=125", "tt, 3sigma of 30 samples", ...)."""
    return re.split(r"[\s,]", where.strip())[0]


def table_rows(specs, values, pending, source=None):
    out = []
    for spec in specs:
        name = spec["name"]
        got = values.get(name, [])
        if not got:
            out.append(f"| {spec.get('about', name)} ({name}) | {limit_text(spec)} | - | - | - | {spec.get('unit', '')} "
                       f"| - | {source or SOURCE.get(name, '')} | not measured in this run |")
            continue
        vals = [v for _, v in got]
        tt = [v for w, v in got if corner_of(w) == "tt"]
        typ = fmt(tt[0]) if len(tt) == 1 else (f"{fmt(min(tt))}..{fmt(max(tt))}" if tt else "-")
        corners = sorted({corner_of(w) for w, _ in got})
        ok = all(meets(spec, v) for v in vals)
        status = "met" if ok else "missed"
        if spec.get("stretch"):
            status += " (stretch, gates nothing)"
        if not ok and any(p.split(":")[-1] == name for p in pending):
            status += ", listed in signoff/pending"
        out.append(f"| {spec.get('about', name)} ({name}) | {limit_text(spec)} | {fmt(min(vals))} | {typ} | "
                   f"{fmt(max(vals))} | {spec.get('unit', '')} | {', '.join(corners)} | {source or SOURCE.get(name, '')} | {status} |")
    return out


def axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6.4, 3.8), dpi=100)


def finish(fig, ax, xlabel, ylabel, title, png):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def plot_response(folder, png):
    fig, ax = axes()
    for khz in (22, 32, 42, 52):
        files = sorted(Path(folder).rglob(f"response_{khz}k.txt"))
        if len(files) != 1:
            raise SheetError(f"expected one response_{khz}k.txt under {folder}, found {len(files)}")
        pts = [tuple(map(float, line.split()[:2])) for line in files[0].read_text().splitlines() if line.strip()]
        if len(pts) < 10:
            raise SheetError(f"{files[0]}: too few points")
        ax.semilogx([p[0] for p in pts], [p[1] for p in pts], label=f"{khz} kHz")
    ax.axhline(-3, color="k", lw=0.6)
    ax.axhline(-50, color="k", lw=0.6, ls="--")
    ax.axvline(156e3, color="k", lw=0.6, ls="--")
    ax.set_ylim(-120, 5)
    finish(fig, ax, "frequency (Hz)", "gain (dB)",
           "Whole IP after the 27 C trim, tt, 27 C (transistors, the three stages extracted)", png)


def plot_noise(folder, png):
    raws = sorted(Path(folder).rglob("noise_parts.raw"))
    if not raws:
        raise SheetError(f"no noise_parts.raw under {folder}")
    fig, ax = axes()
    for raw in raws:
        names, cols = read_raw(raw)
        if "frequency" not in names or "onoise_spectrum" not in names:
            raise SheetError(f"{raw}: no frequency or onoise_spectrum")
        f, d = cols[names.index("frequency")], cols[names.index("onoise_spectrum")]
        ax.loglog(f, [x * 1e9 for x in d], label=re.sub(r"_temp_(-?[0-9.]+?)(\.0)?$", r", \1 C", raw.parent.name))
    finish(fig, ax, "frequency (Hz)", "output noise (nV/sqrt(Hz))",
           "Output noise density, 52 kHz code after the trim, 125 C (.noise, transistors)", png)


def layout_lines(folder):
    """Each drawn block's box and MIM line and the IP's MIM line, as layout/plot_layout.py printed them
    (mim.txt, make layout)."""
    text = (Path(folder) / "mim.txt").read_text()
    found = []
    for pattern in [rf"^{b}: block .*" for b in DRAWN] + [r"^MIM of the IP: .*"]:
        match = re.search(pattern, text, re.M)
        if not match:
            raise SheetError(f"{folder}/mim.txt: no line like {pattern!r}")
        found.append(match[0])
    return found


def logic_area(path):
    match = re.search(r"Chip area for module '\\capcode': ([0-9.]+)", Path(path).read_text())
    if not match:
        raise SheetError(f"{path}: no chip area")
    return float(match[1])


def flow_area(folder):
    """The routed logic's die area and cell count from the stock flow's final report (6_report.json)."""
    import json
    found = sorted(Path(folder).rglob("6_report.json"))
    if len(found) != 1:
        raise SheetError(f"expected one 6_report.json under {folder}, found {len(found)}")
    data = json.loads(found[0].read_text())
    try:
        return data["finish__design__die__area"], data["finish__design__instance__count__stdcell"]
    except KeyError as error:
        raise SheetError(f"{found[0]}: no {error}") from error


def sweep_summary():
    rows = list(csv.DictReader(line for line in (DOC / "model_sweep.csv").read_text().splitlines()
                               if not line.startswith("#")))
    if not rows:
        raise SheetError("doc/model_sweep.csv holds no rows")
    out = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        mine = [r for r in rows if r["corner"] == corner]
        if not mine:
            raise SheetError(f"doc/model_sweep.csv has no corner {corner}")
        worst = max(mine, key=lambda r: abs(float(r["err_pct"])))
        out.append(f"| {corner} parameters | {mine[0]['trim_t']} | {float(worst['err_pct']):+.2f}% "
                   f"({worst['band_khz']} kHz, {worst['temp_c']} C) |")
    stop = list(csv.DictReader(line for line in (DOC / "model_stopband.csv").read_text().splitlines()
                               if not line.startswith("#")))
    return out, stop


def thd_sweep_lines():
    """The THD-against-frequency section from doc/thd_sweep.csv (make thd-sweep): its run, the plot and a
    table of THD (dBc) by frequency, one column a condition, in the file's order."""
    text = (DOC / "thd_sweep.csv").read_text().splitlines()
    run = [line[len("# Run: "):] for line in text if line.startswith("# Run: ")]
    rows = list(csv.DictReader(line for line in text if not line.startswith("#")))
    if len(run) != 1 or not rows:
        raise SheetError("doc/thd_sweep.csv names no run or holds no rows")
    conditions = list(dict.fromkeys((r["corner"], r["temp_c"]) for r in rows))
    freqs = list(dict.fromkeys(r["freq_hz"] for r in rows))
    thd = {(r["corner"], r["temp_c"], r["freq_hz"]): r["thd_dbc"] for r in rows}
    if len(thd) != len(conditions) * len(freqs) or len(rows) != len(thd):
        raise SheetError("doc/thd_sweep.csv does not hold each condition at each frequency once")
    return [
        "## THD against frequency",
        "![THD against frequency](thd_sweep.png)",
        "",
        "From `make thd-sweep` (benches/thd_sweep.py, doc/thd_sweep.csv), run: " + run[0] + ".  The whole IP,",
        "transistors, 52 kHz band at t = 0 (untrimmed), a 1.0 Vpp tone about 1.0 V from 1 kohm, 3.0 V; THD of the",
        "output, harmonics 2 to 9, from whole periods after the start has died away (design review H7).  The",
        "thd row (2 kHz, every band) is in the table above; this curve is no row.",
        "",
        "| Frequency (kHz) | " + " | ".join(f"{c}, {float(t):g} C" for c, t in conditions) + " |",
        "|---" * (len(conditions) + 1) + "|",
    ] + [f"| {float(f) / 1e3:g} | " + " | ".join(f"{float(thd[(c, t, f)]):.1f}" for c, t in conditions) + " |"
         for f in freqs] + [""]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    ap.add_argument("--run", required=True, help="the words naming the sign-off run (command, date, source)")
    ap.add_argument("--values", default=str(ROOT / "build/signoff/maulden/spec/values.csv"))
    ap.add_argument("--drawn", default=str(ROOT / "build/signoff"))
    ap.add_argument("--noise", default=str(ROOT / "build/signoff/maulden/spec/noise"))
    ap.add_argument("--response", default=str(ROOT / "build/datasheet/response"))
    ap.add_argument("--layout", default=str(ROOT / "build/layout"))
    ap.add_argument("--logic", default=str(ROOT / "build/capcode/capcode_stat.txt"))
    ap.add_argument("--flow", default=str(ROOT / "build/signoff/maulden/spec/flow"))
    args = ap.parse_args(argv)
    try:
        values = read_values(args.values)
        drawn = {s: read_values(Path(args.drawn) / s / "spec" / "values.csv") for s in DRAWN}
        pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
                   if line.strip() and not line.startswith("#")]
        specs = spec_rows(LIMITS)
        own = [s for s in tomllib.loads(CONFIG.read_text()).get("spec", [])]
        drawn_specs = {s: tomllib.loads((ROOT / "signoff" / f"{s}.limits.toml").read_text()).get("spec", []) +
                       tomllib.loads((ROOT / "signoff" / f"{s}.toml").read_text()).get("spec", []) for s in DRAWN}
        corners = tomllib.loads(LIMITS.read_text())["corner"]
        plot_response(args.response, DOC / "response_tt.png")
        plot_noise(args.noise, DOC / "noise_125c.png")
        areas = layout_lines(args.layout)
        logic = logic_area(args.logic)
        die, cells = flow_area(args.flow)
        sweep_rows, stop = sweep_summary()
        thd_lines = thd_sweep_lines()
        rows = table_rows(specs, values, pending) + table_rows(own, values, pending) + sum(
            (table_rows(drawn_specs[s], drawn[s], pending, DRAWN_SOURCE.get(s)) for s in DRAWN), [])
    except (SheetError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    stop_text = ", ".join(f"{r['corner']} {float(r['atten_db']):.1f} dB" for r in stop)
    transistor_stop = values.get("stopband", [])
    lines = [
        "# Maulden datasheet",
        "",
        "Generated by `make datasheet` (doc/datasheet.py) from a sign-off run and the model sweep; edit the",
        "generator, not this file.",
        "",
        f"Run: {args.run}.",
        "",
        "## What it is",
        "Maulden is a trimmed, band-selectable sixth-order Butterworth anti-aliasing low-pass filter for IHP",
        "SG13G2 (22, 32, 42 or 52 kHz), ahead of the ADC of an industrial vibration-monitoring chip: three",
        "unity-gain Sallen-Key biquads in the order Q = 0.518, 1.932, 0.707 (the peaking stage in the middle,",
        "whose largest noise source the last stage then filters), each around a two-stage Miller op-amp in",
        "sg13_hv MOS, with rppd resistors and switched cap_cmim banks.  One code word sets all six",
        "capacitor banks in the same proportion, so every stage keeps its Q at every band and trim code; one",
        "trim at 27 C (two tester tones, python/maulden_trim) holds the -3 dB frequency over -40 to 125 C.",
        "",
        "## Pins",
        "| Pin | Kind | Function |",
        "|---|---|---|",
    ] + [f"| {p} | {k} | {d} |" for p, k, d in PINS] + [
        "",
        "## Conditions",
        "Bias 10 uA from the bench; source 1 kohm; load 1 pF.  The corners (signoff/maulden.limits.toml):",
        "",
        "| Corner | Process | VDD (V) | VDDD (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ] + [f"| {c['name']} | {c['process']} | {c['vdd']} | {c.get('params', {}).get('vddd', '-')} | {c['temp']} |"
         for c in corners] + [
        "",
        "Rows with their own temperature or supply (the specification's) are run at that temperature or",
        "supply at each corner: fc_27c at 27 C, fc_temp at -40 and 125 C, noise at 125 C, THD, headroom_thd",
        "and opamp_range_gain at 3.0 V.  Every trimmed bench trims at the tester's 27 C and 3.3 V first.",
        "",
        "## Performance",
        f"Every row of the specification, the project's own rows and each drawn block's own rows.  Min",
        "and max are over every corner and condition run; typ is the tt corner.  Figures from the run named",
        "above.",
        "",
        "| Row | Limit | Min | Typ (tt) | Max | Unit | Corners | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ] + rows + [
        "",
        "## Modes",
        "- Power-down (pd = 1): the bias block keeps its input diode taking the host's 10 uA (ibias does not",
        "  move), cuts the NMOS mirror gates from it and pulls vbp to VDD, so every current source is off; every",
        "  op-amp's inner nodes and its output go to vss, so the output pin is held low (not high-impedance),",
        "  through a minimum hv NMOS.  Rows pd_current (the current at the IP's vdd pin, the bench's 10 uA",
        "  fed from a source of its own) and pd_wake (from pd falling to the output within 10 mV of its final",
        "  value, 22 kHz band, from the held-low output), with the level-shifted lines and |out - in| checked",
        "  after wake-up (pd_wake_code, pd_wake_dc).",
        "- Offset trim (ofs[5:0]): a current DAC (cells/ofsdac.spice) into the Q = 0.707 stage's inverting",
        "  input, closed through 2.0 kohm of rppd from the stage's output, so the correction is a current times",
        "  a resistor and drifts with the bias current and rppd's 170 ppm/K only.  The trim procedure's DC step",
        "  (python/maulden_trim, `--dc`) reads out - in at codes 0 and -32 at 27 C and 3.3 V and gives the code",
        "  ofs = round(-r0 / step).  Rows ofs_step, ofs_range, ofs_monotonic and the residual after the trim",
        "  (ofs_resid_27c, ofs_resid_cold, ofs_resid_hot) in the table above.",
        "",
        "## Frequency response (tt)",
        "![response](response_tt.png)",
        "",
        "From the response bench (benches/response.py) at tt, 27 C, after the production trim: transistors,",
        "the three stages extracted.  Dashed: the stopband's 50 dB from 156 kHz.",
        "",
        "## fc against temperature (model)",
        "![fc against temperature](model_fc_temp.png)",
        "",
        "From `make model-sweep` (models/sweep.py, doc/model_sweep.csv): the Verilog-A model",
        "(models/maulden.va) with each corner's parameters from the model bench, trimmed once at 27 C by",
        "the trim procedure on its own two tones, -40 to 125 C in 5 C steps, every band.  The model holds",
        "the resistors' R(T) and the op-amp's and capacitors' values measured at the corner's temperature;",
        "the capacitors' own temperature coefficient (3.6 ppm/K in the kit's model) is left out.",
        "",
        "| Parameters | Trim t | Worst fc error, -40..125 C, four bands |",
        "|---|---|---|",
    ] + sweep_rows + [
        "",
        f"Model stopband at the 52 kHz code (doc/model_stopband.csv, at each corner's temperature): {stop_text};",
        "transistors (row stopband): " + ", ".join(f"{w} {v:.1f} dB" for w, v in transistor_stop) + ".",
        "",
    ] + thd_lines + [
        "## Output noise at 125 C",
        "![noise](noise_125c.png)",
        "",
        "From the noise bench's .noise at 125 C (noise_parts.raw of the run named above, 10 points a decade),",
        "transistors, the three stages extracted.",
        "",
        "## Layout, area and MIM",
        "![Q = 0.518 stage](biquad_q052_layout.png) ![Q = 1.932 stage](biquad_q193_layout.png)"
        " ![Q = 0.707 stage](biquad_q071_layout.png)",
        "",
        "![bias block](bias_layout.png) ![offset DAC](ofsdac_layout.png) ![level shifter](levelup_layout.png)",
        "",
        "Every analog block is drawn (layout/biquad.py STAGE for the three stages; layout/bias.py,",
        "layout/ofsdac.py and layout/levelup.py; pictures by layout/plot_layout.py), each MIM figure the",
        "cap_cmim devices of its GDS (a stage's banks, fixed units, dummies and Miller capacitor; the bias",
        "block's vbp decoupling).  As layout/plot_layout.py prints them (make layout):",
        "",
    ] + [f"- {a}" for a in areas] + [
        f"- code logic (capcode): {logic:.1f} um2 of kit standard cells as the project's synthesis maps it",
        f"  (Yosys, the netlist the benches simulate); routed by the kit's stock flow (flow bench, the run",
        f"  named above): {cells} standard-cell instances (the flow's own count), die {die:.0f} um2.",
        "",
        "The IP's MIM line is what the integrator budgets against the kit's recommended chip-wide maximum",
        "(MIM.gR, 174,800 um2; row mim_budget).  The core's area, row core_area in the table above, sums the",
        "drawn blocks as the top holds them (sixteen level shifters) and the code logic's synthesised cells",
        "over its flow's utilisation, before the top's own wiring.",
        "",
    ]
    (DOC / "datasheet.md").write_text("\n".join(lines))
    print("wrote doc/datasheet.md, doc/response_tt.png, doc/noise_125c.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
