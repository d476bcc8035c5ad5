"""Tests of layout/rules.py, the project's own measure of LU.b and the wide-line spacings.

Each test draws its own small layout with klayout.db (layer numbers as in layout/rules.py, from the kit's
layers_def.drc), runs the script as a subprocess and checks its counts, worst figures and places.
"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TM2 = (134, 0)
RULES = ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "M1.f", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]
LINE = re.compile(r"rule (\S+) violations = (\d+) worst = "
                  r"(?:(inf|\d+\.\d{3}) um(?: \(no substrate tie\))? at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\)|none \(.+\))$")


def draw(tmp_path, boxes, name="t.gds"):
    """boxes: (layer, x1, y1, x2, y2) in um, drawn in this order into one top cell TOP."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    for layer, *xy in boxes:
        top.shapes(ly.layer(*layer)).insert(kdb.DBox(*xy))
    path = tmp_path / name
    ly.write(str(path))
    return path


def run(path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *args], capture_output=True, text=True,
                          timeout=300)


def check(path, *args):
    """Run the script on a layout it must measure; every line parsed: {rule: (count, worst, x, y)}."""
    p = run(path, *args)
    lines = p.stdout.strip().splitlines()
    assert len(lines) == len(RULES) + 1, p.stdout + p.stderr
    res = {}
    for line in lines[:-1]:
        m = LINE.match(line)
        assert m, f"unparsed line: {line}"
        worst = None if m[3] is None else float(m[3])
        res[m[1]] = (int(m[2]), worst, None if m[4] is None else (float(m[4]), float(m[5])))
    assert list(res) == RULES
    total = sum(r[0] for r in res.values())
    assert lines[-1] == f"rules violations = {total}"
    assert p.returncode == (1 if total else 0), p.stderr
    return res


def clean_but(res, *rules):
    return all(res[r][0] == 0 for r in RULES if r not in rules)


def pair(layer, w1, space, w2, run1=5.0, run2=None, y=0.0):
    """Two horizontal lines: the first w1 wide from x 0 to run1, the second w2 wide above it, `space` apart."""
    run2 = run1 if run2 is None else run2
    return [(layer, 0, y, run1, y + w1), (layer, 0, y + w1 + space, run2, y + w1 + space + w2)]


# ---- wide-line spacings: each bound just inside and just outside --------------------------------------

@pytest.mark.parametrize("space, count", [(0.22, 0), (0.219, 1)])
def test_m1e_space(tmp_path, space, count):
    res = check(draw(tmp_path, pair(METAL[1], 0.31, space, 0.31)))
    assert res["M1.e"][0] == count and res["M1.e"][1] == pytest.approx(space, abs=1e-6)
    assert res["M1.e"][2] == pytest.approx((2.5, 0.31 + space / 2), abs=2e-3)
    assert clean_but(res, "M1.e")


@pytest.mark.parametrize("width, count", [(0.30, 0), (0.31, 1)])
def test_m1e_width(tmp_path, width, count):
    res = check(draw(tmp_path, pair(METAL[1], width, 0.2, 0.2)))  # a wide line beside a narrow one
    assert res["M1.e"][0] == count
    if count:
        assert res["M1.e"][1] == pytest.approx(0.2, abs=1e-6)
    else:
        assert res["M1.e"][1] is None  # no wide line: nothing measured


@pytest.mark.parametrize("run, count", [(1.0, 0), (1.01, 1)])
def test_m1e_run(tmp_path, run, count):
    res = check(draw(tmp_path, pair(METAL[1], 0.31, 0.2, 0.2, run1=5.0, run2=run)))
    assert res["M1.e"][0] == count


@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, count", [(0.40, 0.24, 0), (0.40, 0.239, 1), (0.39, 0.23, 0), (0.40, 0.23, 1)])
def test_mne_space_and_width(tmp_path, n, width, space, count):
    res = check(draw(tmp_path, pair(METAL[n], width, space, width)))
    assert res[f"M{n}.e"][0] == count
    assert res[f"M{n}.e"][1] == (None if width == 0.39 else pytest.approx(space, abs=1e-6))
    assert clean_but(res, f"M{n}.e")  # each layer apart: nothing found on the others


@pytest.mark.parametrize("n", [2, 5])
@pytest.mark.parametrize("run, count", [(1.0, 0), (1.01, 1)])
def test_mne_run(tmp_path, n, run, count):
    res = check(draw(tmp_path, pair(METAL[n], 0.40, 0.23, 0.2, run1=5.0, run2=run)))
    assert res[f"M{n}.e"][0] == count


@pytest.mark.parametrize("n", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width, space, run, count", [
    (10.01, 0.6, 12.0, 0), (10.01, 0.59, 12.0, 1),   # space
    (10.0, 0.5, 12.0, 0), (10.01, 0.5, 12.0, 1),     # width
    (10.01, 0.5, 10.0, 0), (10.01, 0.5, 10.01, 1)])  # run (the second line's length)
def test_wide_long(tmp_path, n, width, space, run, count):
    res = check(draw(tmp_path, pair(METAL[n], width, space, 1.0, run1=30.0, run2=run)))
    assert res[f"M{n}.f"][0] == count
    measured = width > 10 and run > 10  # otherwise no space beside a wide line over a long run
    assert res[f"M{n}.f"][1] == (pytest.approx(space, abs=1e-6) if measured else None)
    assert clean_but(res, f"M{n}.f")  # the same spaces are legal under M1.e / Mn.e


@pytest.mark.parametrize("width, space, run, count", [
    (5.01, 5.0, 60.0, 0), (5.01, 4.99, 60.0, 1),
    (5.0, 4.0, 60.0, 0), (5.01, 4.0, 60.0, 1),
    (5.01, 4.0, 50.0, 0), (5.01, 4.0, 50.01, 1)])
def test_tm2(tmp_path, width, space, run, count):
    res = check(draw(tmp_path, pair(TM2, width, space, 2.0, run1=70.0, run2=run)))
    assert res["TM2.bR"][0] == count
    measured = width > 5 and run > 50
    assert res["TM2.bR"][1] == (pytest.approx(space, abs=1e-6) if measured else None)
    assert clean_but(res, "TM2.bR")


@pytest.mark.parametrize("name, layer, width, space, run", [
    ("M1.f", METAL[1], 10.01, 0.59, 12.0), ("M3.f", METAL[3], 10.01, 0.59, 12.0), ("TM2.bR", TM2, 5.01, 4.99, 60.0)])
def test_two_wide_lines(tmp_path, name, layer, width, space, run):
    """Both lines wide: the space between them is judged as beside a narrow one."""
    res = check(draw(tmp_path, pair(layer, width, space, width, run1=run)))
    assert res[name][:2] == (1, pytest.approx(space, abs=1e-6)) and clean_but(res, name)


@pytest.mark.parametrize("order", ["small first", "large first"])
@pytest.mark.parametrize("small_below", [True, False])
def test_two_spaces_both_orders(tmp_path, order, small_below):
    """Three wide Metal1 lines, gaps 0.20 and 0.21: the worst is the 0.20 gap and its place, however drawn."""
    gaps = [0.20, 0.21] if small_below else [0.21, 0.20]
    y1 = 0.31 + gaps[0]
    y2 = y1 + 0.31 + gaps[1]
    lines = [(METAL[1], 0, 0, 5, 0.31), (METAL[1], 0, y1, 5, y1 + 0.31), (METAL[1], 0, y2, 5, y2 + 0.31)]
    if order == "large first":
        lines.reverse()
    res = check(draw(tmp_path, lines))
    small_y = 0.31 + 0.10 if small_below else y1 + 0.31 + 0.10
    assert res["M1.e"][:2] == (2, pytest.approx(0.20, abs=1e-6))
    assert res["M1.e"][2] == pytest.approx((2.5, small_y), abs=2e-3)


# ---- LU.b ---------------------------------------------------------------------------------------------------

TIE = [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1)]  # a substrate tie: Activ in pSD, outside NWell


@pytest.mark.parametrize("far, count", [(19.9, 0), (20.1, 1)])
def test_lub_bound(tmp_path, far, count):
    """An N+ strip from 4 um to `far` um beyond the tie's edge: the far end is the worst, not the near one."""
    res = check(draw(tmp_path, TIE + [(ACTIV, 5, 0, 1 + far, 1)]))
    assert res["LU.b"][0] == count
    assert res["LU.b"][1] == pytest.approx(far, abs=2e-3)
    assert res["LU.b"][2] == pytest.approx((1 + far, 0.5), abs=5e-3)
    assert clean_but(res, "LU.b")


@pytest.mark.parametrize("gap, count", [(10.0, 0), (30.0, 1)])
def test_lub_factor(tmp_path, gap, count):
    """A small N+ area whose far edge is 10 or 30 um from the tie (a factor-of-2 slip in the radius fails one)."""
    res = check(draw(tmp_path, TIE + [(ACTIV, gap - 0.5, 0, 1 + gap, 1)]))
    assert res["LU.b"][0] == count and res["LU.b"][1] == pytest.approx(gap, abs=2e-3)


@pytest.mark.parametrize("d, count", [(14.0, 0), (14.3, 1)])
def test_lub_diagonal(tmp_path, d, count):
    """N+ diagonal from the tie: Euclidean distance, 19.799 and 20.223 um."""
    res = check(draw(tmp_path, TIE + [(ACTIV, 1 + d - 0.5, 1 + d - 0.5, 1 + d, 1 + d)]))
    assert res["LU.b"][0] == count
    assert res["LU.b"][1] == pytest.approx(d * 2 ** 0.5, abs=3e-3)


@pytest.mark.parametrize("h, count", [(19.9, 0), (20.1, 1)])
def test_lub_inside_ring(tmp_path, h, count):
    """N+ at the centre of a square tie ring (a polygon with a hole) whose inner edges are h um from the centre."""
    r = round(h * 1000)
    ring = kdb.Region(kdb.Box(0, 0, 60000, 60000)) - kdb.Region(kdb.Box(30000 - r, 30000 - r, 30000 + r, 30000 + r))
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    top.shapes(ly.layer(*ACTIV)).insert(ring)
    top.shapes(ly.layer(*PSD)).insert(ring)
    top.shapes(ly.layer(*ACTIV)).insert(kdb.DBox(29, 29, 31, 31))
    ly.write(str(tmp_path / "ring.gds"))
    res = check(tmp_path / "ring.gds")
    assert res["LU.b"][0] == count
    assert res["LU.b"][1] == pytest.approx(h, abs=2e-3) and res["LU.b"][2] == pytest.approx((30, 30), abs=5e-3)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lub_both_orders(tmp_path, order):
    """Two N+ areas 25 and 30 um from the tie: worst 30 at the far one's end, whichever is drawn first."""
    areas = [(ACTIV, 25, 0, 26, 1), (ACTIV, 0, 30, 1, 31)]
    if order == "far first":
        areas.reverse()
    res = check(draw(tmp_path, TIE + areas))
    assert res["LU.b"][:2] == (2, pytest.approx(30.0, abs=2e-3))
    assert res["LU.b"][2] == pytest.approx((0.5, 31.0), abs=5e-3)  # on the far area's far edge


def test_lub_wells(tmp_path):
    """N+ inside NWell is not judged; P+ inside NWell is no tie; pSD over N+ makes it P+ (not judged)."""
    far_nplus_in_nwell = [(ACTIV, 50, 0, 51, 1), (NWELL, 49, -1, 52, 2)]
    res = check(draw(tmp_path, TIE + far_nplus_in_nwell + [(ACTIV, 60, 0, 61, 1), (PSD, 59.9, -0.1, 61.1, 1.1)]))
    assert res["LU.b"][:2] == (0, None)
    lone = [(ACTIV, 0, 0, 1, 1), (ACTIV, 3, 0, 4, 1), (PSD, 2.9, -0.1, 4.1, 1.1), (NWELL, 2, -1, 5, 2)]
    res = check(draw(tmp_path, lone, "lone.gds"))
    assert res["LU.b"][0] == 1 and res["LU.b"][1] == float("inf")


def test_clean_layout(tmp_path):
    boxes = TIE + [(ACTIV, 5, 0, 10, 1)] + pair(METAL[1], 0.31, 0.22, 0.31, y=5) + pair(METAL[3], 0.4, 0.24, 0.4, y=10)
    res = check(draw(tmp_path, boxes))
    assert clean_but(res)
    assert res["LU.b"][1] == pytest.approx(9.0, abs=2e-3)


def test_cell_option(tmp_path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("TOP"), ly.create_cell("SUB")
    for y in (0, 10):
        for layer, *xy in pair(METAL[1], 0.31, 0.2 if y else 0.25, 0.31, y=y):
            (sub if y else top).shapes(ly.layer(*layer)).insert(kdb.DBox(*xy))
    top.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans(100, 0)))
    path = tmp_path / "two.gds"
    ly.write(str(path))
    assert check(path)["M1.e"][:2] == (1, pytest.approx(0.2, abs=1e-6))   # the top cell, through its instance
    res = check(path, "--cell", "SUB")
    assert res["M1.e"][:2] == (1, pytest.approx(0.2, abs=1e-6)) and res["M1.e"][2][0] == pytest.approx(2.5)


# ---- a check that cannot run fails ------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    p = run(tmp_path / "nothing.gds")
    assert p.returncode == 2 and "no such file" in p.stderr and "violations" not in p.stdout


def test_garbage_gds(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    p = run(path)
    assert p.returncode == 2 and "cannot read" in p.stderr and "violations" not in p.stdout


def test_empty_top_cell(tmp_path):
    ly = kdb.Layout()
    ly.create_cell("TOP")
    path = tmp_path / "empty.gds"
    ly.write(str(path))
    p = run(path)
    assert p.returncode == 2 and "empty" in p.stderr and "violations" not in p.stdout


def test_no_such_cell(tmp_path):
    p = run(draw(tmp_path, TIE), "--cell", "NOCELL")
    assert p.returncode == 2 and "no cell NOCELL" in p.stderr and "violations" not in p.stdout
