"""Tests of the bias block's bench and drawing.

- benches/bias_tail.sp holds a copy of the op-amp's tail device XM5a (cells/opamp.spice); the copy's
  model, sizes and nets (gate on vbp, source and well on vdd) must stay equal to that line's, so that the
  row tail_current follows the op-amp as it is.
- layout/bias.py writes build/layout/bias.gds with the top cell bias, the cell's five ports labelled on
  metal in it, and one cap_cmim of the size of cells/bias.spice's XCd.
"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]


def device_lines(path, name):
    """The device lines (continuations joined) of a file whose first word is name."""
    text = (ROOT / path).read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines() if line.split()[:1] == [name]]


def sizes(words):
    return dict(re.findall(r"(\w+)=(\S+)", " ".join(words)))


def test_tail_copy_equals_opamp_xm5a():
    [m5] = device_lines("cells/opamp.spice", "XM5a")
    [copy] = device_lines("benches/bias_tail.sp", "XMt")
    # model and sizes as the op-amp's line
    assert copy[5] == m5[5] == "sg13_hv_pmos"
    assert sizes(copy[6:]) == sizes(m5[6:])
    # gate on vbp, source and well on vdd, in both
    assert m5[2:5] == ["vbp", "vdd", "vdd"]
    assert copy[2:5] == ["vbp", "vdd", "vdd"]


def test_layout_ports_and_mim():
    run = subprocess.run([sys.executable, str(ROOT / "layout/bias.py")], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    ly = kdb.Layout()
    ly.read(str(ROOT / "build/layout/bias.gds"))
    [top] = ly.top_cells()
    assert top.name == "bias"
    labels = {s.text.string for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    ports = (ROOT / "cells/bias.spice").read_text().split(".subckt bias", 1)[1].splitlines()[0].split()
    assert labels == set(ports) == {"ibias", "vbp", "pd", "vdd", "vss"}
    mim = kdb.Region(top.begin_shapes_rec(ly.layer(36, 0))).merged()
    [xcd] = device_lines("cells/bias.spice", "XCd")
    w, l = (float(sizes(xcd)[k].rstrip("u")) for k in ("w", "l"))
    assert abs(mim.area() * ly.dbu ** 2 - w * l) < 1e-6
    assert f"MIM block total: {w * l:.1f} um2" in run.stdout
