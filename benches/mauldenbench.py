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


def alter_pins(band, t):
    """Control lines that move the pins' sources to another code (alter: the circuit is not re-read,
    and the AC analysis that follows finds its own operating point)."""
    vddd = float(env("SIGNOFF_VDDD"))
    names = ["vband1", "vband0", "vtrim5", "vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"]
    return "\n".join(f"alter {name} dc = {vddd * bit:g}" for name, bit in zip(names, pin_levels(band, t).values()))


def deck(body, band, t, temp=None, source="dc 1.0 ac 1"):
    """The whole IP in benches/fixture_ip.spice, with the input source and the pins set."""
    lines = [f"* Maulden whole-IP bench at {env('SIGNOFF_CORNER')}",
             f".include {env('SIGNOFF_HEADER')}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")   # the last .temp holds: this run's own temperature
    lines += [f".include {env('SIGNOFF_NETLIST')}",
              ".param vdd_ac=0 " + " ".join(f"{name}={bit}" for name, bit in pin_levels(band, t).items()),
              f".include {ROOT / 'benches' / 'fixture_ip.spice'}",
              f"Vin src 0 {source}",
              body, ".end", ""]
    return "\n".join(lines)


def values(text):
    """Every `name = number` line of a log, in order, as (name, float)."""
    found = []
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found.append((match[1], float(match[2])))
    return found


def run(name, text, folder=None):
    """Write the deck, run ngspice on it in the bench's folder and return the log's values as a dict
    (a name printed twice keeps its last value).  Errors in the log or a non-zero exit raise."""
    folder = Path(folder or env("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(text)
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
    """The production trim at 27 C: band 52 kHz, t = 0, gains at 1 kHz and 78 kHz into a CSV
    (trim_tones.csv in the bench's folder), then the trim procedure (python/maulden_trim) gives the
    code t, which is returned."""
    folder = Path(folder or env("SIGNOFF_DIR"))
    body = "\n".join([".control",
                      "ac lin 1 1k 1k", "let tone_1k_db = db(v(out))", "print tone_1k_db",
                      "ac lin 1 78k 78k", "let tone_78k_db = db(v(out))", "print tone_78k_db",
                      ".endc"])
    found = run("trim27", deck(body, band=3, t=0, temp=27), folder)
    g1k, g78k = need(found, "tone_1k_db", "tone_78k_db")
    csv = folder / "trim_tones.csv"
    csv.write_text(f"frequency,gain_dB\n1000,{g1k:.6f}\n78000,{g78k:.6f}\n")
    done = subprocess.run([sys.executable, "-m", "maulden_trim", str(csv)], capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT / "python")})
    match = re.fullmatch(r"t = (-?\d+)\s*", done.stdout)
    if done.returncode != 0 or not match:
        raise BenchError(f"trim procedure refused {csv.name}: {done.stderr.strip() or done.stdout.strip()}")
    return int(match[1])


def run_trimmed(name, body, band):
    """The production trim at 27 C, then a deck at the row's temperature (SIGNOFF_TEMP) with band code
    band and the trim's t; its control body is body(t).  Returns (t, the values the run printed)."""
    t = trim()
    return t, run(name, deck(body(t), band=band, t=t, temp=float(env("SIGNOFF_TEMP"))))


def main(measure):
    """Run a bench's measure(), print its figures, exit 1 with the reason if it could not run."""
    try:
        for name, value in measure():
            print(f"{name} = {value:.6g}")
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
