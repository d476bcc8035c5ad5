"""logic bench: the code logic's RTL (rtl/capcode.sv) in Icarus, the self-checking bench and the reset test.

Compiles benches/logic_tb.sv and benches/logic_reset_tb.sv with rtl/capcode.sv (iverilog -g2012, the
table rtl/capcode_table.svh found through -I rtl), runs each with the vvp beside that iverilog in the
bench's folder and prints:
    mismatches = K         samples of the self-checking bench's 384 (the 256 {band, trim} codes and the
                           128 {pd, ofs} codes) where n, p or d failed a check (row logic_bench)
    unknown_bits = K       bits of n, p and d that were X or Z at any sample of the reset test (row
                           logic_reset)
    reset_wrong_bits = K   known bits of n, p and d that differ from the reset state's word once settled
No corner bears on it (Icarus has no process, supply or temperature).

The folder is $SIGNOFF_DIR under signoff, or --dir FOLDER when run by hand; it is never the source tree.
Every line that vvp prints must be one the benches write (MISMATCH, SAMPLE, the figures) or Icarus's
own `$finish called` line; anything else, a compile message, a missing or repeated figure, a count of
MISMATCH lines that disagrees with `mismatches`, `codes` other than 256 or `mode_codes` other than 128
stops the bench with exit 1 and the reason on stderr.  Standard library only.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DUT = RTL / "capcode.sv"
BENCH_TB = ROOT / "benches" / "logic_tb.sv"
RESET_TB = ROOT / "benches" / "logic_reset_tb.sv"
CODES = 256        # every {band[1:0], trim[5:0]}
MODE_CODES = 128   # every {pd, ofs[5:0]}
SAMPLES = CODES + MODE_CODES   # the self-checking bench's samples, each checking n, p and d
OUTPUT_BITS = 16   # n[8:0], p, d[5:0]

_FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
_FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
_MISMATCH = re.compile(r"^MISMATCH band [01]{2} \(\d+ kHz\) t -?\d+ pd [01] ofs -?\d+: .*$")
_SAMPLE = re.compile(r"^SAMPLE time \d+ ns n [01xzXZ]{9} p [01xzXZ] d [01xzXZ]{6}$")


class BenchError(RuntimeError):
    """A tool that is missing or failed, or a log that lacks or garbles a line the bench needs."""


def figures(text, names, allowed):
    """The figures `name = integer` of a vvp log, each of names exactly once.  Lines matching one of the
    allowed patterns are passed over; any other line raises BenchError.  Returns (figures, passed lines)."""
    found, passed = {}, []
    for line in text.splitlines():
        line = line.rstrip()
        match = _FIGURE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"`{match[1]}` printed twice")
            found[match[1]] = int(match[2])
        elif _FINISH.match(line) or any(p.match(line) for p in allowed):
            passed.append(line)
        else:
            raise BenchError(f"unparsed line in the log: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no line `{missing[0]} = K` in the log")
    return found, passed


def parse_bench(text):
    """mismatches from the self-checking bench's log; codes must be 256, mode_codes 128, and each failed
    sample must have printed its MISMATCH line."""
    found, passed = figures(text, ("mismatches", "codes", "mode_codes"), (_MISMATCH,))
    if found["codes"] != CODES:
        raise BenchError(f"codes = {found['codes']}: the bench must check all {CODES} band and trim codes")
    if found["mode_codes"] != MODE_CODES:
        raise BenchError(f"mode_codes = {found['mode_codes']}: the bench must check all {MODE_CODES} pd and "
                         "ofs codes")
    lines = sum(1 for line in passed if line.startswith("MISMATCH"))
    if lines != found["mismatches"]:
        raise BenchError(f"mismatches = {found['mismatches']} but {lines} MISMATCH lines in the log")
    if found["mismatches"] > SAMPLES:
        raise BenchError(f"mismatches = {found['mismatches']} exceeds the {SAMPLES} samples")
    return found["mismatches"]


def parse_reset(text):
    """(unknown_bits, reset_wrong_bits) from the reset test's log; n, p and d have 16 bits together, and
    the log holds at least one sample."""
    found, passed = figures(text, ("unknown_bits", "reset_wrong_bits"), (_SAMPLE,))
    if not any(line.startswith("SAMPLE") for line in passed):
        raise BenchError("the reset test printed no SAMPLE line")
    for name in ("unknown_bits", "reset_wrong_bits"):
        if found[name] > OUTPUT_BITS:
            raise BenchError(f"{name} = {found[name]} exceeds the {OUTPUT_BITS} bits of n, p and d")
    return found["unknown_bits"], found["reset_wrong_bits"]


def tools():
    """iverilog from PATH and the vvp beside it (a vvp of another Icarus version cannot run its output)."""
    compiler = shutil.which("iverilog")
    if not compiler:
        raise BenchError("iverilog is not on PATH (Icarus Verilog is needed)")
    runtime = Path(compiler).parent / "vvp"
    if not os.access(runtime, os.X_OK):
        raise BenchError(f"no vvp beside {compiler}")
    return compiler, str(runtime)


def simulate(top, bench, folder):
    """Compile bench with the code logic (top module top), run it in folder, return vvp's output."""
    for source in (bench, DUT, RTL / "capcode_table.svh"):
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    compiler, runtime = tools()
    image = folder / f"{top}.vvp"
    compiled = subprocess.run([compiler, "-g2012", "-I", str(RTL), "-s", top, "-o", str(image),
                               str(bench), str(DUT)], cwd=folder, capture_output=True, text=True)
    message = (compiled.stdout + compiled.stderr).strip()
    (folder / f"{top}.compile.log").write_text(message + "\n")
    if compiled.returncode != 0 or message:
        raise BenchError(f"iverilog on {bench.name} (exit {compiled.returncode}): {message[:500]}")
    done = subprocess.run([runtime, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"vvp on {image.name} (exit {done.returncode}): {done.stderr.strip()[:500]}")
    return done.stdout


def folder_of(option):
    """The bench's folder: --dir, else $SIGNOFF_DIR; created if needed; never inside the source tree
    (under the project's root only build/ is allowed)."""
    name = option or os.environ.get("SIGNOFF_DIR")
    if not name:
        raise BenchError("SIGNOFF_DIR is not set and no --dir was given")
    folder = Path(name).resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and not (folder == ROOT / "build" or ROOT / "build" in folder.parents):
        raise BenchError(f"{folder} lies in the source tree; use a folder under build/ or outside the project")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def measure(folder):
    mismatches = parse_bench(simulate("logic_tb", BENCH_TB, folder))
    unknown, wrong = parse_reset(simulate("logic_reset_tb", RESET_TB, folder))
    return [("mismatches", mismatches), ("unknown_bits", unknown), ("reset_wrong_bits", wrong)]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Run the code logic's Icarus benches and print their figures.")
    ap.add_argument("--dir", help="work folder when run by hand (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    try:
        for name, value in measure(folder_of(args.dir)):
            print(f"{name} = {value}")
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
