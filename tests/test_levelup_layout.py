"""Tests of layout/levelup.py: the drawing follows cells/levelup.spice, and refuses a cell it does not draw.

Each test copies the script and the cell file (edited or not) into pytest's tmp folder, where the script
finds its project from its own path, runs it there as a subprocess and reads the GDS it writes.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]


def draw(tmp_path, edit=None):
    for folder in ("layout", "cells"):
        (tmp_path / folder).mkdir(parents=True)
    shutil.copy(ROOT / "layout/levelup.py", tmp_path / "layout")
    text = (ROOT / "cells/levelup.spice").read_text()
    (tmp_path / "cells/levelup.spice").write_text(edit(text) if edit else text)
    return subprocess.run([sys.executable, str(tmp_path / "layout/levelup.py")], capture_output=True, text=True,
                          timeout=600)


def size(run):
    m = re.search(r"block: ([\d.]+) x ([\d.]+) um", run.stdout)
    assert m, run.stdout + run.stderr
    return float(m.group(1)), float(m.group(2))


def drawn(tmp_path):
    """The unedited cell drawn in tmp_path: (its layout, its top cell)."""
    run = draw(tmp_path)
    assert run.returncode == 0, run.stderr
    ly = db.Layout()
    ly.read(str(tmp_path / "build/layout/levelup.gds"))
    return ly, ly.top_cell()


def test_draws_the_cell_with_its_ports(tmp_path):
    ly, top = drawn(tmp_path)
    assert top.name == "levelup"
    texts = {s.text.string for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    assert texts == {"i", "o", "vddd", "vdd", "vss"}


def test_sizes_come_from_the_cell_file(tmp_path):
    # MN1 and MN2 at 8 um in two fingers: 4 um fingers, 1 um taller than the NMOS row's tallest (MNO, 3 um)
    base = size(draw(tmp_path / "a"))
    wide = size(draw(tmp_path / "b", lambda t: re.sub(r"(XMN[12] .* w=)4\.0u", r"\g<1>8.0u", t)))
    assert abs(wide[1] - base[1] - 1.0) < 1e-6
    assert wide[0] == base[0]


def test_refuses_a_device_it_does_not_place(tmp_path):
    run = draw(tmp_path, lambda t: t.replace(".ends levelup", "XMN9 x i vss vss sg13_hv_nmos w=1u l=0.45u ng=1\n.ends levelup"))
    assert run.returncode != 0
    assert "the floorplan places" in run.stderr


def test_the_two_wells_keep_their_different_net_spacing(tmp_path):
    # The kit's deck, as the sign-off's drc runs it, does not judge the rules between wells of different
    # nets (signoff/pending, kit_drc_diff_net_wells); this measures them on the drawn shifter, whose two
    # NWells are the vddd well of the input inverter and the vdd well of the latch and output:
    # NW.b1, 1.8 um between the wells; NBL.c, 3.2 um between their tie bars' nBuLay.
    ly, top = drawn(tmp_path)
    dbu = ly.dbu

    def pieces(layer, datatype):
        region = db.Region(top.begin_shapes_rec(ly.layer(layer, datatype))).merged()
        return [db.Region(p) for p in region.each()]

    wells = pieces(31, 0)
    assert len(wells) == 2, "the shifter holds exactly two NWells, vddd's and vdd's"
    assert wells[0].separation_check(wells[1], int(1.8 / dbu)).is_empty(), "NW.b1: wells under 1.8 um apart"
    buried = pieces(32, 0)
    assert len(buried) >= 2
    for i, a in enumerate(buried):
        for b in buried[i + 1:]:
            assert a.separation_check(b, int(3.2 / dbu)).is_empty(), "NBL.c: tie bars' nBuLay under 3.2 um apart"
