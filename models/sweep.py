#!/usr/bin/env python3
"""The long temperature sweeps on the Verilog-A model (make model-sweep): -40..125 C in 5 C steps, every
band, with each corner's parameters as the model bench fitted them (benches/model.py writes
model_params.spice into its run folder).

    python3 models/sweep.py RUNS [--csv doc/model_sweep.csv] [--png doc/model_fc_temp.png]

RUNS holds one model-bench run folder a corner (make model-sweep runs `signoff sim ... model --corner C
--out RUNS/C`); each corner's model_params.spice is found under it.  For each corner the model is
trimmed once on the tester, at 27 C and 3.3 V with the pins at 1.2 V (design review E2), by the trim
procedure on its own two tones (python/maulden_trim), then each band is swept at every temperature at
the corner's supplies (signoff/maulden.limits.toml), pd and ofs at 0 (the filter on, no offset code);
the -3 dB frequency's error against the band's nominal is written to the
CSV (corner,band_khz,temp_c,trim_t,fc_hz,err_pct) and drawn in the PNG.  Beside it, the model's stopband
at the 52 kHz code at each corner's own temperature and supplies (doc/model_stopband.csv), to set beside the
transistors' stopband row in the datasheet (design review D8).  Figures come from the model.
A missing parameter file, a failed run or a missing value stops it with exit 1.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from mauldenbench import (TESTER_TEMP, TESTER_VDD, TESTER_VDDD, BenchError,  # noqa: E402  the tester's
                          trim_code)  # conditions and the trim procedure on two tones, as the benches run it
VA = ROOT / "models" / "maulden.va"
LIMITS = ROOT / "signoff" / "maulden.limits.toml"
BANDS_KHZ = {0: 22, 1: 32, 2: 42, 3: 52}
TEMPS = list(range(-40, 126, 5))
PINS = ["band1", "band0", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
MODE_PINS = ["pd", "ofs5", "ofs4", "ofs3", "ofs2", "ofs1", "ofs0"]   # held at 0: filter on, offset code 0
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class SweepError(RuntimeError):
    pass


def bits(band, t):
    word = ((band & 3) << 6) | (t & 0x3F)
    return [(word >> k) & 1 for k in range(7, -1, -1)]


def vth_of(params_text):
    match = re.search(r"\bvth=([-+0-9.eE]+)", params_text)
    if not match:
        raise SweepError("no vth in the parameter file")
    return float(match[1])


def corners(path=LIMITS):
    """The specification's corners: {name: (temp C, vdd V, vddd V)}, in the limits file's order."""
    try:
        data = tomllib.loads(Path(path).read_text())
        return {c["name"]: (float(c["temp"]), float(c["vdd"]), float(c["params"]["vddd"])) for c in data["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"{path}: the corners (name, temp, vdd, params.vddd) cannot be read: {error!r}") from error


def deck(osdi, params, vdd, body):
    lines = ["* Maulden model: temperature sweep", f".include {params}", "Vin src 0 dc 1.0 ac 1", "Rs src in 1k",
             "Cload out 0 1p", f"Vdd vdd 0 dc {vdd:g}"]
    lines += [f"v{pin} {pin} 0 dc 0" for pin in PINS + MODE_PINS]
    lines += ["NIP in out " + " ".join(PINS + MODE_PINS) + " vdd 0 maulden_ip", ".control", f"pre_osdi {osdi}", body,
              ".endc", ".end", ""]
    return "\n".join(lines)


def set_pins(band, t, high):
    return [f"alter v{pin} dc = {high * b:g}" for pin, b in zip(PINS, bits(band, t))]


def ngspice(path, text):
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error|failed", log, re.I | re.M):
        raise SweepError(f"ngspice failed on {path}")
    found = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def trim(work, osdi, params):
    """The trim on the tester: 27 C, 3.3 V, the pins at 1.2 V (mauldenbench.trim's conditions)."""
    body = "\n".join(set_pins(3, 0, TESTER_VDDD) + [f"set temp = {TESTER_TEMP:g}", "ac lin 1 1k 1k",
                                                   "let g1k = db(v(out))", "print g1k", "ac lin 1 78k 78k",
                                                   "let g78k = db(v(out))", "print g78k"])
    found = ngspice(work / "trim.sp", deck(osdi, params, TESTER_VDD, body))
    if "g1k" not in found or "g78k" not in found:
        raise SweepError("the model's trim tones were not printed")
    try:
        return trim_code(work / "trim_tones.csv", found["g1k"], found["g78k"])
    except BenchError as error:
        raise SweepError(str(error)) from error


def sweep(work, osdi, params, vdd, vddd, t):
    """Each band with trim t at every temperature of TEMPS, at the corner's supplies."""
    lines = []
    for band, khz in BANDS_KHZ.items():
        lines += set_pins(band, t, vddd)
        for j, temp in enumerate(TEMPS):
            lines += [f"set temp = {temp}", "ac dec 200 500 300k", "let g = db(v(out))", "meas ac g1 find g at=1k",
                      "let gr = g - g1", f"meas ac fc_{band}_{j} when gr=-3 fall=1", f"print fc_{band}_{j}"]
    found = ngspice(work / "sweep.sp", deck(osdi, params, vdd, "\n".join(lines)))
    rows = []
    for band, khz in BANDS_KHZ.items():
        for j, temp in enumerate(TEMPS):
            name = f"fc_{band}_{j}"
            if name not in found:
                raise SweepError(f"no value for {name}")
            rows.append((khz, temp, found[name], 100 * (found[name] / (khz * 1e3) - 1)))
    return rows


def stopband(work, osdi, params, vdd, vddd, t, temp):
    """The model's stopband at the 52 kHz code: gain at 1 kHz less the largest gain from 156 kHz to
    2 MHz (the stopband bench's figure, on the model), at temp and the corner's supplies."""
    body = "\n".join(set_pins(3, t, vddd) + [f"set temp = {temp:g}", "ac dec 100 1k 2meg", "let g = db(v(out))",
                                            "meas ac g1k find g at=1k", "meas ac gmax max g from=156k to=2meg",
                                            "let atten_db = g1k - gmax", "print atten_db"])
    found = ngspice(work / "stopband.sp", deck(osdi, params, vdd, body))
    if "atten_db" not in found:
        raise SweepError("no value for the model's stopband")
    return found["atten_db"]


def plot(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {22: "C0", 32: "C1", 42: "C2", 52: "C3"}
    for corner in dict.fromkeys(r[0] for r in table):
        for khz in BANDS_KHZ.values():
            pts = [(r[2], r[5]) for r in table if r[0] == corner and r[1] == khz]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], styles[corner], color=colours[khz],
                    label=f"{khz} kHz" if corner == "tt" else None)
    for y in (-8, 8):
        ax.axhline(y, color="k", lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("fc error after the 27 C, 3.3 V trim (%)")
    ax.set_title("Model: fc against temperature (solid tt, dashed ss, dotted ff parameters)", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, ncol=4, loc="lower center")
    fig.tight_layout()
    fig.savefig(png)


def write_csv(path, what, header, rows):
    with open(path, "w") as f:
        f.write(f"# Generated by `make model-sweep` (models/sweep.py): {what}; figures from the Verilog-A model\n")
        f.write(header + "\n" + "".join(row + "\n" for row in rows))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", help="folder with one model-bench run folder a corner (RUNS/<corner>)")
    ap.add_argument("--csv", default=str(ROOT / "doc" / "model_sweep.csv"))
    ap.add_argument("--png", default=str(ROOT / "doc" / "model_fc_temp.png"))
    ap.add_argument("--stopband", default=str(ROOT / "doc" / "model_stopband.csv"))
    args = ap.parse_args(argv)
    runs = Path(args.runs).resolve()
    work = runs / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    try:
        osdi = work / "maulden.osdi"
        done = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
        if done.returncode != 0 or not osdi.exists():
            raise SweepError(f"openvaf failed: {done.stderr.strip()[-300:]}")
        table, bands = [], []
        for corner, (ctemp, vdd, vddd) in corners().items():
            found = sorted((runs / corner).rglob("model_params.spice"))
            if len(found) != 1:
                raise SweepError(f"expected one model_params.spice under {runs / corner}, found {len(found)}")
            params = found[0]
            if abs(2 * vth_of(params.read_text()) - vddd) > 1e-9:
                raise SweepError(f"{params}: its pins' threshold is not half of {corner}'s vddd {vddd:g} V")
            cwork = work / corner
            cwork.mkdir(exist_ok=True)
            t = trim(cwork, osdi, params)
            for khz, temp, fc, err in sweep(cwork, osdi, params, vdd, vddd, t):
                table.append((corner, khz, temp, t, fc, err))
            bands.append((corner, ctemp, t, stopband(cwork, osdi, params, vdd, vddd, t, ctemp)))
            worst = max(abs(r[5]) for r in table if r[0] == corner)
            print(f"{corner}: trim t = {t:+d}, worst |fc error| -40..125 C over the four bands = {worst:.2f}%")
    except SweepError as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        return 1
    write_csv(args.csv, "from the model bench's parameters at each corner", "corner,band_khz,temp_c,trim_t,fc_hz,err_pct",
              [f"{r[0]},{r[1]},{r[2]},{r[3]},{r[4]:.1f},{r[5]:.3f}" for r in table])
    write_csv(args.stopband, "the model's stopband at the 52 kHz code after its trim at 27 C and 3.3 V, at "
              "each corner's temperature and supplies", "corner,temp_c,trim_t,atten_db", [f"{r[0]},{r[1]:g},{r[2]},{r[3]:.2f}" for r in bands])
    plot(table, args.png)
    print(f"wrote {args.csv}, {args.stopband} and {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
