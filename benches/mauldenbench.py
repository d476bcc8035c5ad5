"""Shared fixture of Maulden's command benches (product measurement code).

A command bench runs once for each corner and sample with the environment of the sign-off run:
SIGNOFF_HEADER (models, corner temperature, seed, vdd and vddd), SIGNOFF_NETLIST (the listed leaf
cells), SIGNOFF_DIR (its own folder), SIGNOFF_TEMP, SIGNOFF_VDD and SIGNOFF_VDDD.  This module writes
the whole-IP deck around cells/maulden.spice, runs ngspice in SIGNOFF_DIR and reads back the lines
`name = number` it prints.  Anything that goes wrong raises BenchError, and the bench exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BANDS_HZ = {0: 22e3, 1: 32e3, 2: 42e3, 3: 52e3}   # band[1:0] -> nominal -3 dB frequency
TRIM_MIN, TRIM_MAX = -32, 31                      # the pins' two's complement range

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|failed!", re.I)


class BenchError(RuntimeError):
    """A simulation that failed, or printed no value where one was needed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through the sign-off configuration")
    return value


def trim_bits(t):
    """The six trim pins, trim5..trim0, of a two's complement code t (-32..31)."""
    if not isinstance(t, int) or not TRIM_MIN <= t <= TRIM_MAX:
        raise BenchError(f"trim code {t!r} is outside {TRIM_MIN}..{TRIM_MAX}")
    word = t & 0x3F
    return [(word >> bit) & 1 for bit in range(5, -1, -1)]


PINS = ["pb1", "pb0", "pt5", "pt4", "pt3", "pt2", "pt1", "pt0"]   # band[1:0], trim[5:0] in benches/fixture_ip.spice


def pin_levels(band, t):
    """The fixture's pin parameters (0 or 1) for band code band (0..3) and trim code t."""
    if band not in BANDS_HZ:
        raise BenchError(f"band code {band!r} is not 0..3")
    return dict(zip(PINS, [(band >> 1) & 1, band & 1] + trim_bits(t)))


MODE_PINS = ["ppd", "po5", "po4", "po3", "po2", "po1", "po0"]   # pd, ofs[5:0] in benches/fixture_ip.spice


def mode_levels(pd=0, ofs=0):
    """The fixture's mode pin parameters (0 or 1): pd (1 = power-down) and the offset code ofs (-32..31,
    two's complement, the same range and encoding as the trim pins)."""
    if pd not in (0, 1):
        raise BenchError(f"pd {pd!r} is not 0 or 1")
    return dict(zip(MODE_PINS, [pd] + trim_bits(ofs)))


TESTER_VDD, TESTER_VDDD, TESTER_TEMP = 3.3, 1.2, 27.0   # the production trim's conditions (Maulden
                                                        # architecture, "Trim procedure"; design review E2)
_SUPPLY = re.compile(r"^\s*\.param\s+(vdd|vddd)\s*=\s*\S+\s*$", re.I)


def header(supply=None, folder=None):
    """The corner's header (SIGNOFF_HEADER: models, seed, temperature, vdd and vddd).  With supply =
    (vdd, vddd) a copy is written into the run folder with those two supplies instead of the corner's
    (the process, resistor and capacitor corners stay: the same part, on the tester).  Returns its path;
    a header without exactly one .param line for each supply raises BenchError."""
    path = env("SIGNOFF_HEADER")
    if supply is None:
        return path
    lines = Path(path).read_text().splitlines()
    found = [_SUPPLY.match(line)[1].lower() for line in lines if _SUPPLY.match(line)]
    if sorted(found) != ["vdd", "vddd"]:
        raise BenchError(f"{path}: expected one .param line each for vdd and vddd, found {found}")
    values = dict(zip(("vdd", "vddd"), supply))
    out = [f".param {_SUPPLY.match(line)[1].lower()}={values[_SUPPLY.match(line)[1].lower()]:g}"
           if _SUPPLY.match(line) else line for line in lines]
    copy = Path(folder or env("SIGNOFF_DIR")) / f"header_{supply[0]:g}v.spice"
    copy.write_text("\n".join(out) + "\n")
    return str(copy)


def alter_pins(band, t, vddd=None):
    """Control lines that move the pins' sources to another code (alter: the circuit is not re-read,
    and the AC analysis that follows finds its own operating point); vddd is the pins' high level
    (the corner's unless given)."""
    vddd = float(env("SIGNOFF_VDDD")) if vddd is None else vddd
    names = ["vband1", "vband0", "vtrim5", "vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
    return "\n".join(f"alter {name} dc = {vddd * bit:g}" for name, bit in zip(names, pin_levels(band, t).values()))


def deck(body, band, t, temp=None, source="dc 1.0 ac 1", supply=None, folder=None, pd=0, ofs=0):
    """The whole IP in benches/fixture_ip.spice, with the input source and the pins set (the modes at
    pd and ofs, 0 unless given); supply = (vdd, vddd) runs it at those supplies instead of the corner's
    (see header)."""
    lines = [f"* Maulden whole-IP bench at {env('SIGNOFF_CORNER')}" +
             (f", supplies {supply[0]:g} V and {supply[1]:g} V" if supply else ""),
             f".include {header(supply, folder)}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")   # the last .temp holds: this run's own temperature
    lines += [f".include {env('SIGNOFF_NETLIST')}",
              ".param vdd_ac=0 " + " ".join(f"{name}={bit}" for name, bit in
                                            {**pin_levels(band, t), **mode_levels(pd, ofs)}.items()),
              f".include {ROOT / 'benches' / 'fixture_ip.spice'}",
              f"Vin src 0 {source}",
              body, ".end", ""]
    return "\n".join(lines)


_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.I)


def included_files(path):
    """path and every file it .includes, depth first, each once.  An include is found beside the
    including file, then from the project's root; $ROOT stands for the project's root.  A file that
    can't be found raises BenchError."""
    found, todo = [], [Path(path)]
    while todo:
        current = todo.pop(0)
        if current in found:
            continue
        try:
            text = current.read_text()
        except OSError as error:
            raise BenchError(f"cannot read {current}: {error}") from error
        found.append(current)
        for line in text.splitlines():
            match = _INCLUDE.match(line)
            if not match:
                continue
            name = match[1].strip("'\"").replace("$ROOT", str(ROOT))
            target = Path(name) if Path(name).is_absolute() else current.parent / name
            if not target.exists() and not Path(name).is_absolute():
                target = ROOT / name
            todo.append(target.resolve())
    return found


def joined_lines(text):
    """The lines of a SPICE text with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckts(text):
    """Every .subckt of a SPICE text: name -> (ports, elements), where each element is
    (name, nets, kind) in lower case: for an X line the nets before its subcircuit's name and kind that
    name; for a primitive (R, C, M, ...) its first two or four nodes and kind its letter."""
    found, current = {}, None
    for line in joined_lines(text):
        words = [w for w in line.lower().split() if "=" not in w]
        if words[0] == ".subckt":
            current = words[1]
            found.setdefault(current, [])
            found[current].append((words[2:], []))
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("."):
            name = words[0]
            if name[0] == "x":
                nets, kind = words[1:-1], words[-1]
            elif name[0] == "m":
                nets, kind = words[1:5], "m"
            else:
                nets, kind = words[1:3], name[0]
            found[current][-1][1].append((name, nets, kind))
    return found


def definitions(path):
    """Every subcircuit defined in path and the files it includes: name -> [(file, ports, elements)].
    A name defined more than once raises BenchError: ngspice would quietly keep one of them, and a
    drawn block's extracted netlist could be replaced by its schematic (design review D2)."""
    found = {}
    for file in included_files(path):
        for name, defs in subckts(file.read_text()).items():
            for ports, elements in defs:
                found.setdefault(name, []).append((file, ports, elements))
    twice = {name: [str(d[0]) for d in defs] for name, defs in found.items() if len(defs) > 1}
    if twice:
        raise BenchError("subcircuits defined more than once: " +
                         "; ".join(f"{name} in {', '.join(files)}" for name, files in sorted(twice.items())))
    return found


def values(text):
    """Every `name = number` line of a log, in order, as (name, float)."""
    found = []
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found.append((match[1], float(match[2])))
    return found


def run(name, text, folder=None):
    """Write the deck, refuse it if it defines a subcircuit twice, run ngspice on it in the bench's
    folder and return the log's values as a dict (a name printed twice keeps its last value).  Errors
    in the log or a non-zero exit raise."""
    folder = Path(folder or env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(text)
    definitions(path)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {bad[:3]}")
    return dict(values(log))


def need(found, *names):
    """The named values, each a finite number, or BenchError."""
    out = []
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"no finite value for {name}")
        out.append(value)
    return out


def trim(folder=None):
    """The production trim on the tester, at 27 C, 3.3 V and 1.2 V whatever the corner's supplies (the
    part's process, resistor and capacitor corners stay): band 52 kHz, t = 0, gains at 1 kHz and 78 kHz
    into a CSV (trim_tones.csv in the bench's folder), then the trim procedure (python/maulden_trim)
    gives the code t, which is returned."""
    folder = Path(folder or env("SIGNOFF_DIR"))
    # one AC analysis (one operating point) gives both tones: a linear sweep from 1 kHz in steps of
    # 77 kHz holds 1 kHz and 78 kHz as its first two points (ngspice may drop a last point that rounding
    # puts past the sweep's end, so the sweep runs on to 155 kHz); two analyses each found the same
    # operating point again
    body = "\n".join([".control",
                      "ac lin 3 1k 155k",
                      "let tone_db = db(v(out))", "let tone_hz = real(frequency)",
                      "let tone_1k_db = tone_db[0]", "let tone_78k_db = tone_db[1]",
                      "let tone_1k_hz = tone_hz[0]", "let tone_78k_hz = tone_hz[1]",
                      "print tone_1k_db tone_78k_db tone_1k_hz tone_78k_hz",
                      ".endc"])
    found = run("trim27", deck(body, band=3, t=0, temp=TESTER_TEMP, supply=(TESTER_VDD, TESTER_VDDD), folder=folder),
                folder)
    g1k, g78k, f1, f2 = need(found, "tone_1k_db", "tone_78k_db", "tone_1k_hz", "tone_78k_hz")
    if abs(f1 - 1e3) > 1e-6 or abs(f2 - 78e3) > 1e-6:
        raise BenchError(f"the tester's tones ran at {f1:g} and {f2:g} Hz, not 1 kHz and 78 kHz")
    return trim_code(folder / "trim_tones.csv", g1k, g78k)


def trim_code(csv, g1k, g78k):
    """The trim procedure (python/maulden_trim) on the gains at 1 kHz and 78 kHz (dB), written to the
    CSV file csv as a tester would: returns the code t, or raises BenchError if it refuses them."""
    csv = Path(csv)
    csv.write_text(f"frequency,gain_dB\n1000,{g1k:.6f}\n78000,{g78k:.6f}\n")
    done = subprocess.run([sys.executable, "-m", "maulden_trim", str(csv)], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "python")})
    match = re.fullmatch(r"t = (-?\d+)\s*", done.stdout)
    if done.returncode != 0 or not match:
        raise BenchError(f"trim procedure refused {csv.name}: {done.stderr.strip() or done.stdout.strip()}")
    return int(match[1])


def run_trimmed(name, body, band):
    """The production trim (27 C, 3.3 V: trim), then a deck at the row's temperature (SIGNOFF_TEMP) and
    the corner's supplies with band code band and the trim's t; its control body is body(t).  Returns
    (t, the values the run printed)."""
    t = trim()
    return t, run(name, deck(body(t), band=band, t=t, temp=float(env("SIGNOFF_TEMP"))))


def main(measure, digits=6):
    """Run a bench's measure(), print its figures to `digits` significant digits, exit 1 with the reason
    if it could not run."""
    try:
        for name, value in measure():
            print(f"{name} = {value:.{digits}g}")
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
