"""Tests of the drawn offset DAC: layout/ofsdac.py and the bench of its configuration.

- benches/ofsdac_drawn.sp (signoff/ofsdac.toml) must hold benches/ofsdac.sp's netlist and control block
  line for line: the two configurations' rows ofs_monotonic are one measure.
- The script, run as the project runs it, must write build/layout/ofsdac.gds with the top cell ofsdac and a
  label for every port of cells/ofsdac.spice, and print every array group with its centroid on the array's
  centre and as many fingers as the cell gives it.
"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]


def body(path):
    """A deck's lines less its title, comments and .include lines."""
    lines = (ROOT / path).read_text().splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*") and not line.lower().startswith(".include")]


def test_drawn_bench_is_the_whole_ip_bench():
    assert body("benches/ofsdac_drawn.sp") == body("benches/ofsdac.sp")


def test_drawn_bench_includes_only_the_neighbours():
    text = (ROOT / "benches/ofsdac_drawn.sp").read_text()
    included = re.findall(r"(?m)^\.include \$ROOT/cells/(\w+)\.spice$", text)
    assert "ofsdac" not in included          # the configuration's cell comes extracted, never from here
    assert {"bias", "biquad_q071"} <= set(included)


def test_layout_script():
    done = subprocess.run([sys.executable, str(ROOT / "layout/ofsdac.py")], capture_output=True, text=True,
                          timeout=600, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    cell = (ROOT / "cells/ofsdac.spice").read_text()
    ports = re.search(r"(?m)^\.subckt ofsdac (.*)$", cell).group(1).split()
    counts = {name: int(ng) for name, ng in re.findall(r"(?m)^X(MD|MR|MN\d) .* ng=(\d+)", cell)}
    found = {}
    for name, n, dx, dy in re.findall(r"group +(\w+) \( *(\d+) fingers.*centroid ([-+]\d+\.\d+), ([-+]\d+\.\d+) um", done.stdout):
        found[name] = int(n)
        assert abs(float(dx)) < 1e-3 and abs(float(dy)) < 1e-3, f"{name}'s centroid is off the centre"
    assert found == counts
    ly = kdb.Layout()
    ly.read(str(ROOT / "build/layout/ofsdac.gds"))
    top = ly.top_cell()
    assert top.name == "ofsdac"
    texts = set()
    for li in ly.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert set(ports) <= texts
