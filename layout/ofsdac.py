#!/usr/bin/env python3
"""Draws Maulden's offset DAC (cells/ofsdac.spice) and writes build/layout/ofsdac.gds, top cell ofsdac.

Run from anywhere: python3 layout/ofsdac.py (or $PYTHON_EXE).  The kit's PCells (SG13_dev: nmosHV,
pmosHV, ptap1, ntap1, via_stack), created one at a time, and this script's own rectangles (Maulden
architecture, "The peripheral blocks drawn, revision 6").  Every size comes from the cell file: the unit
finger (MD's w/ng and l, which every sink and MR must share), each array group's finger count (its ng)
and drain net, and the small devices' w, l and ng.

Floorplan (y up), inside one substrate guard ring (ptap) with a middle bar:
- The unit array, below: every 3 x 18 um finger of MD (30), MR (32) and MN5..MN0 (32+16+8+4+2+1) in one
  grid of NCOL columns and as many rows (an odd number of each), a common centroid: the slots pair off
  by point reflection through the array's centre, each group takes whole pairs (MN0, the one odd group,
  the centre slot), and the pairs are dealt to the groups in proportion to their sizes (a group of n
  pairs takes every 1/n of the deal) from the centre outward, so every group has its centroid on the
  array's centre (MR and MN5, the two 32-unit halves whose balance is code 0, share it) and spreads over
  the same range of distances from it.  A dummy finger at each end of every row and a dummy row at the
  top and the bottom, all the unit's geometry, gate, drain and source on vbd (shorted: LVS drops them).
  Rows in pairs: two rows face each other across a shared gate zone (the poly bar that joins their
  gates, all on vbd, and its Metal1 rail), and across a shared tie zone (a ptap rail on vss, which takes
  the sources): every part of every finger lies within 3.5 um of a substrate tie.  MD's drains reach the vbd rail
  on Metal1; the other drains (pr, s0..s5) each reach a Metal2 line of their own over their row, a slot
  a net; Metal3 trunks (pr, s0..s5, vbd) run up over the array to the strip above.
- The strip, above the middle bar: NMOS S0..S5, MNI, MSd, then in an NWell (ntap bar under it, vdd)
  MPI, MC and the matched pair MPR/MP32 as A B B A (single fingers, MPR = A) with a dummy at each end.
  Each sink's trunk lands on its switch's source; Metal4 tracks over the strip carry io, d5, d5b, vbd
  and pr; d0..d4, pd and vbp are labelled on their devices' gate straps.
Layers: Metal1 device straps and rails, Metal2 the array's drain lines and the strip's drain bars,
Metal3 trunks and drops, Metal4 the strip's tracks.
"""
import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
# The kit's PCell library writes its preprocessed modules to the temporary folder under fixed names and
# removes them after import: each run gets a folder of its own (layout/biquad.py, the same trap).
_TMP = tempfile.mkdtemp(prefix="maulden-pcell-")
atexit.register(shutil.rmtree, _TMP, True)
tempfile.tempdir = _TMP
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

NAME = "ofsdac"
OUT = ROOT / "build/layout" / f"{NAME}.gds"
NCOL = 5             # active columns of the unit array (odd); the rows follow from the finger count


# ------------------------------------------------------------------------------------------------
# The sizes, read from the cell file
def spice_lines(path, subckt):
    """The lines of one .subckt (continuations joined, comment lines left out)."""
    text = (ROOT / path).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt {subckt}\b(.*?)^\.ends", text, re.M | re.S)
    return [line.strip() for line in body.group(0).splitlines() if line.strip() and not line.startswith("*")]


def um(value):
    """A SPICE size such as 96u or 0.45u, in um."""
    m = re.fullmatch(r"([\d.]+)u", value)
    if not m:
        sys.exit(f"cells/ofsdac.spice: size {value} is not in um")
    return float(m.group(1))


LINES = spice_lines("cells/ofsdac.spice", NAME)
PORTS = LINES[0].split()[2:]
DEV = {}             # name (without X) -> dict(d, g, s, b, kind, w, l, ng)
for line in LINES[1:]:
    words = line.split()
    if words[0].startswith("X"):
        p = dict(re.findall(r"(\w+)=(\S+)", line))
        DEV[words[0][1:]] = dict(d=words[1], g=words[2], s=words[3], b=words[4],
                                 kind="p" if "pmos" in words[5] else "n", w=um(p["w"]), l=um(p["l"]), ng=int(p["ng"]))

UW, UL = DEV["MD"]["w"] / DEV["MD"]["ng"], DEV["MD"]["l"]       # the unit finger (3 x 18 um)
VBD = DEV["MD"]["d"]
if DEV["MD"]["g"] != VBD:
    sys.exit("MD is not a diode (gate on its drain): not drawn")
# the array: MD, MR and the binary sinks MN*, every finger the unit on vbd with its source on vss
GROUPS = {n: dv for n, dv in DEV.items() if n == "MD" or n == "MR" or re.fullmatch(r"MN\d", n)}
for n, dv in GROUPS.items():
    if (dv["kind"], dv["g"], dv["s"], dv["b"]) != ("n", VBD, "vss", "vss") or \
            abs(dv["w"] / dv["ng"] - UW) > 1e-9 or dv["l"] != UL:
        sys.exit(f"{n} is not made of the unit finger ({UW} x {UL} um) on vbd with its source on vss: not drawn")
LINE_NETS = ["pr"] + [f"s{k}" for k in range(5, -1, -1)]   # the Metal2 line slots, bottom to top of a row
if sorted(dv["d"] for n, dv in GROUPS.items() if n != "MD") != sorted(LINE_NETS):
    sys.exit(f"the array's drains {[dv['d'] for dv in GROUPS.values()]} are not MD on vbd and pr, s0..s5 once each")

# ------------------------------------------------------------------------------------------------
# Layout helpers (as layout/biquad.py)
LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell(NAME)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0)}
LI = {name: LY.layer(*ld) for name, ld in LAYERS.items()}


def q(v):
    """um to database units on the kit's 5 nm grid."""
    return int(round(v / 0.005)) * 5


def rect(layer, x1, y1, x2, y2):
    TOP.shapes(LI[layer]).insert(db.Box(q(min(x1, x2)), q(min(y1, y2)), q(max(x1, x2)), q(max(y1, y2))))


_PCELLS = {}


def pcell(name, **p):
    """One kit PCell variant, created once (one at a time) and checked to hold shapes."""
    key = (name, tuple(sorted(p.items())))
    if key not in _PCELLS:
        cell = LY.create_cell(name, "SG13_dev", p)
        if cell is None or cell.bbox().empty():
            sys.exit(f"PCell {name} {p} came out empty: a bad parameter")
        _PCELLS[key] = cell
    return _PCELLS[key]


def place(cell, x, y, rot=0):
    TOP.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, False, q(x), q(y))))


def shapes_of(cell, layer):
    return sorted((p.bbox().to_dtype(LY.dbu) for p in db.Region(cell.begin_shapes_rec(LI[layer])).merged().each()),
                  key=lambda b: (b.left, b.bottom))


STACK = ["Metal1", "Metal2", "Metal3", "Metal4"]


def via(x, y, bottom, top):
    """A kit via stack; the metals it passes get pads of the least area (0.52 x 0.29 um)."""
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        rect(layer, x - 0.26, y - 0.145, x + 0.26, y + 0.145)


def label(layer, x, y, text):
    """A port: text on the layer's label purpose and a small pin shape, in the top cell."""
    n, _ = LAYERS[layer]
    TOP.shapes(LY.layer(n, 25)).insert(db.Text(text, db.Trans(q(x), q(y))))
    TOP.shapes(LY.layer(n, 2)).insert(db.Box(q(x - 0.05), q(y - 0.05), q(x + 0.05), q(y + 0.05)))


def ptap_bar(x1, y1, x2, y2):
    """A substrate tie bar (kit ptap1) over the rectangle; long side along x or y."""
    w, l = x2 - x1, y2 - y1
    if w >= l:
        place(pcell("ptap1", w=f"{l:.3f}u", l=f"{w:.3f}u"), x1, y2, 3)   # turned: its l runs along x
    else:
        place(pcell("ptap1", w=f"{w:.3f}u", l=f"{l:.3f}u"), x1, y1)


def guard_ring(x1, y1, x2, y2, w=0.8):
    """A substrate guard ring (vss): four ptap1 bars, Metal1 closed over the corners."""
    ptap_bar(x1, y1, x2, y1 + w)
    ptap_bar(x1, y2 - w, x2, y2)
    ptap_bar(x1, y1 + w + 0.4, x1 + w, y2 - w - 0.4)
    ptap_bar(x2 - w, y1 + w + 0.4, x2, y2 - w - 0.4)
    for (xa, xb) in ((x1, x1 + w), (x2 - w, x2)):
        rect("Metal1", xa + 0.15, y1 + 0.15, xb - 0.15, y2 - 0.15)
    for (ya, yb) in ((y1, y1 + w), (y2 - w, y2)):
        rect("Metal1", x1 + 0.15, ya + 0.15, x2 - 0.15, yb - 0.15)


def mline(layer, x, y1, y2, w=0.3):
    """A vertical line, at least 0.5 um long (the least area of Metal3, M3.d: 0.144 um2)."""
    ya, yb = min(y1, y2) - 0.15, max(y1, y2) + 0.15
    if yb - ya < 0.5:
        ya, yb = (ya + yb) / 2 - 0.25, (ya + yb) / 2 + 0.25
    rect(layer, x - w / 2, ya, x + w / 2, yb)


M3_LINES = []        # (x, y1, y2, net) of every Metal3 vertical, checked for clashes at the end


def trunk(x, y1, y2, net):
    mline("Metal3", x, y1, y2)
    M3_LINES.append((x, min(y1, y2), max(y1, y2), net))


# ------------------------------------------------------------------------------------------------
# The common-centroid plan of the unit array
def array_plan():
    """{(row, col): group} over the active grid (rows 0..R-1, cols 0..NCOL-1; None: a dummy slot),
    the grid's rows R, and the deal order, nearest the centre first."""
    counts = {n: dv["ng"] for n, dv in GROUPS.items()}
    total = sum(counts.values())
    rows = math.ceil(total / NCOL)
    rows += 1 - rows % 2                                  # odd: the grid has a centre slot
    slots = rows * NCOL
    odd = [n for n, c in counts.items() if c % 2]
    if len(odd) > 1 or (slots - total) % 2 != (0 if odd else 1):
        sys.exit(f"groups {counts}: more than one odd group, no common centroid on a {rows} x {NCOL} grid")
    rc, cc = rows // 2, NCOL // 2
    pitch_y = UW + GZ                                   # the mean row pitch (gate and tie zones alternate, one height)
    half = list(range(slots // 2))                        # row-major: slot i pairs with slots - 1 - i
    where = lambda i: divmod(i, NCOL)

    def dist(i):
        r, c = where(i)
        dx, dy = (c - cc) * PX, (r - rc) * pitch_y
        return (round(dx * dx + dy * dy, 6), round(math.atan2(dy, dx), 6), i)

    order = sorted(half, key=dist)
    plan = {where(slots // 2): odd[0] if odd else None}
    spare = (slots - total) // 2
    names = sorted(counts, key=lambda n: (-counts[n], n))
    deal = sorted(((j + 0.5) / (counts[n] // 2), names.index(n), n) for n in names for j in range(counts[n] // 2))
    taken = order[:len(order) - spare]
    for i, (_, _, n) in zip(taken, deal):
        plan[where(i)] = n
        plan[where(slots - 1 - i)] = n
    for i in order[len(order) - spare:]:
        plan[where(i)] = plan[where(slots - 1 - i)] = None
    return plan, rows


# ------------------------------------------------------------------------------------------------
# The unit array
FING = None          # the unit finger's PCell, made in main
PX = 19.0            # column pitch: the finger's Activ (18.68 um) and 0.32 um of field
GZ = TZ = 1.26      # gate zone (poly bar 0.45-0.81 um off either row) and tie zone (ptap rail 0.36 um, its pSD
                     # 0.42 um off the gates: pSD.j1); one row pitch, so the rows that pair off by reflection
                     # lie at equal distances from the centre
BAR = (GZ / 2 - 0.18, GZ / 2 + 0.18)                 # the poly bar's span off the Activ
SLOT_Y = {net: 0.24 + 0.42 * i for i, net in enumerate(LINE_NETS)}   # Metal2 line of each net, over the Activ


def draw_array(plan, rows, x0, y0, trunks):
    """The array with its dummies, its left Activ edge at x0 and its bottom row's Activ at y0.
    trunks: {net: x} of the Metal3 trunks.  Returns (x right edge, y top edge of the top row's Activ,
    the rails: [(y, net)], the fingers drawn per group, the rows' y and the drain lines' y per net)."""
    act = shapes_of(FING, "Activ")[-1]
    aw, fw = act.width(), act.height()
    gate = shapes_of(FING, "GatPoly")[0]
    m1 = shapes_of(FING, "Metal1")                          # the source (left) and drain (right) columns
    xs_src, xs_drn = (m1[0].left + m1[0].right) / 2, (m1[1].left + m1[1].right) / 2
    ncols, nrows = NCOL + 2, rows + 2                       # with the end dummies and the dummy rows
    up = lambda k: k % 2 == 1                               # row k's gate zone above it (else below)
    ys = [y0]
    for k in range(nrows - 1):
        ys.append(ys[-1] + fw + (GZ if up(k) else TZ))
    if up(nrows - 1) or not up(nrows - 2):
        sys.exit("the row count does not end on a shared gate zone")
    x_end = x0 + (ncols - 1) * PX + aw
    rails, drawn, line_ys = [], {}, {}

    def finger(j, k):
        """The group of the finger in column j of row k (None: a dummy) and its drain's net."""
        group = plan.get((k - 1, j - 1)) if 0 < k < nrows - 1 and 0 < j < ncols - 1 else None
        return group, GROUPS[group]["d"] if group else VBD

    for k in range(nrows):
        y = ys[k]
        for j in range(ncols):
            x = x0 + j * PX
            place(FING, x, y)
            group, net = finger(j, k)
            drawn.setdefault(group, []).append((j, k))
            gside = (y + fw, y + fw + GZ / 2) if up(k) else (y, y - GZ / 2)   # Activ edge, rail centre
            tside = (y, y - TZ / 2) if up(k) else (y + fw, y + fw + TZ / 2)
            # the gate to its zone's poly bar
            rect("GatPoly", x + gate.left, gside[0], x + gate.right, gside[0] + (BAR[1] if up(k) else -BAR[1]))
            xc = x + (gate.left + gate.right) / 2
            rect("Cont", xc - 0.08, gside[1] - 0.08, xc + 0.08, gside[1] + 0.08)
            if group is None:
                # a dummy: source and drain to the vbd rail (gate, drain and source on one net)
                for xs in (xs_src, xs_drn):
                    rect("Metal1", x + xs - 0.08, gside[0], x + xs + 0.08, gside[1])
                continue
            rect("Metal1", x + xs_src - 0.08, tside[0], x + xs_src + 0.08, tside[1])     # source to the tie rail
            if net == VBD:
                rect("Metal1", x + xs_drn - 0.08, gside[0], x + xs_drn + 0.08, gside[1])   # MD: drain on the rail
            else:
                yl = y + SLOT_Y[net]
                rect("Metal1", x + xs_drn - 0.13, yl - 0.17, x + xs_drn + 0.13, yl + 0.17)
                rect("Via1", x + xs_drn - 0.095, yl - 0.095, x + xs_drn + 0.095, yl + 0.095)
        # this row's drain lines (Metal2), from its fingers to the net's trunk
        if 0 < k < nrows - 1:
            for net in LINE_NETS:
                xd = [x0 + j * PX + xs_drn for j in range(1, ncols - 1) if finger(j, k)[1] == net]
                if xd:
                    xt = trunks[net]
                    yl = y + SLOT_Y[net]
                    rect("Metal2", min(xd + [xt]) - 0.3, yl - 0.1, max(xd + [xt]) + 0.3, yl + 0.1)
                    rect("Via2", xt - 0.095, yl - 0.095, xt + 0.095, yl + 0.095)
                    line_ys.setdefault(net, []).append(yl)
        # the gate zone above a row that faces up (shared with the row above), or below row 0
        if up(k) or k == 0:
            ye = y + fw if up(k) else y
            s = 1 if up(k) else -1
            rect("GatPoly", x0 + gate.left, ye + s * BAR[0], x0 + (ncols - 1) * PX + gate.right, ye + s * BAR[1])
            yr = ye + s * GZ / 2
            rect("Metal1", x0, yr - 0.13, x_end, yr + 0.13)
            rails.append((yr, VBD))
        # the tie zone above a row that faces down (shared with the row above it)
        if not up(k) and k < nrows - 1:
            yt = y + fw + TZ / 2
            ptap_bar(x0, yt - 0.18, x_end, yt + 0.18)
            rails.append((yt, "vss"))
    rect("ThickGateOx", x0 - 0.27, y0 - 0.9, x_end + 0.27, ys[-1] + fw + 0.52)
    return x_end, ys[-1] + fw, rails, drawn, ys, line_ys


# ------------------------------------------------------------------------------------------------
# The strip's devices: kit PCell, gate strap above (poly bar 0.30-0.66 um off the Activ, a contact on
# each finger, Metal1), sources to a Metal1 bar 0.35-0.65 um below the Activ, drains on Via1 pads and a
# Metal2 bar across the Activ's middle.  A device sits in a slot; its drops take lanes 1.2 um apart.
class Mos:
    def __init__(self, dev, x0, yb, finger=False):
        w, ng = (dev["w"] / dev["ng"], 1) if finger else (dev["w"], dev["ng"])
        self.cell = pcell("pmosHV" if dev["kind"] == "p" else "nmosHV", w=f"{w:g}u", l=f"{dev['l']:g}u", ng=ng)
        act = shapes_of(self.cell, "Activ")[-1]
        self.x0, self.aw, self.top = x0, act.width(), yb + act.height()
        ax = x0 + 0.5
        place(self.cell, ax, yb)
        strips = [(ax + b.left, ax + b.right) for b in shapes_of(self.cell, "Metal1")]
        gates = [(ax + b.left, ax + b.right) for b in shapes_of(self.cell, "GatPoly")]
        self.gy = self.top + 0.48
        for (x1, x2) in gates:
            rect("GatPoly", x1, self.top, x2, self.top + 0.66)
            xc = (x1 + x2) / 2
            rect("Cont", xc - 0.08, self.gy - 0.08, xc + 0.08, self.gy + 0.08)
        rect("GatPoly", gates[0][0], self.top + 0.30, gates[-1][1], self.top + 0.66)
        self.gbar = [gates[0][0], gates[-1][1]]
        self.sy = yb - 0.5
        src, drn = strips[0::2], strips[1::2]
        for (x1, x2) in src:
            rect("Metal1", x1, yb, x2, yb - 0.65)
        self.sbar = [src[0][0], src[-1][1]]
        self.dy = q(yb + act.height() / 2) * 0.001
        for (x1, x2) in drn:
            xc = q((x1 + x2) / 2) * 0.001
            rect("Metal1", xc - 0.16, self.dy - 0.16, xc + 0.16, self.dy + 0.16)
            rect("Via1", xc - 0.095, self.dy - 0.095, xc + 0.095, self.dy + 0.095)
        self.drn = drn
        self.dbar = [(drn[0][0] + drn[0][1]) / 2 - 0.16, (drn[-1][0] + drn[-1][1]) / 2 + 0.16]

    def lane(self, i):
        return self.x0 + 0.6 + 1.2 * i

    def straps(self, gx=None, dx=None, sx=None):
        """The three straps, each stretched to its lane (x) where it has one."""
        g = self.gbar + ([gx - 0.2, gx + 0.2] if gx is not None else [])
        rect("Metal1", min(g), self.gy - 0.13, max(g), self.gy + 0.13)
        s = self.sbar + ([sx - 0.2, sx + 0.2] if sx is not None else [])
        rect("Metal1", min(s), self.sy - 0.15, max(s), self.sy + 0.15)
        d = self.dbar + ([dx - 0.2, dx + 0.2] if dx is not None else [])
        lo, hi = min(d), max(d)
        if hi - lo < 0.5:
            hi = lo + 0.5
        rect("Metal2", lo, self.dy - 0.15, hi, self.dy + 0.15)


def slot_width(dev, finger=False):
    w, ng = (dev["w"] / dev["ng"], 1) if finger else (dev["w"], dev["ng"])
    cell = pcell("pmosHV" if dev["kind"] == "p" else "nmosHV", w=f"{w:g}u", l=f"{dev['l']:g}u", ng=ng)
    aw = shapes_of(cell, "Activ")[-1].width()
    return max(3.6, math.ceil((aw + 1.1) / 1.2) * 1.2)


TRACKS = ["io", "d5", "d5b", VBD, "pr"]      # Metal4 tracks over the strip, bottom to top


def strip_plan(x):
    """Slot x of every strip device from x: switches S0..S5, MNI, MSd, a gap, then the NWell's MPI, MC
    and the pair (dummy, A B B A, dummy)."""
    inv_n = next(n for n, dv in DEV.items() if dv["kind"] == "n" and dv["g"] == "d5" and dv["s"] == "vss")
    inv_p = next(n for n, dv in DEV.items() if dv["kind"] == "p" and dv["g"] == "d5")
    pull = next(n for n, dv in DEV.items() if dv["g"] == "pd")
    ref = next(n for n, dv in DEV.items() if dv["g"] == "vbp")
    diode = next(n for n, dv in DEV.items() if dv["kind"] == "p" and dv["g"] == dv["d"] == "pr")
    mirror = next(n for n, dv in DEV.items() if dv["kind"] == "p" and dv["g"] == "pr" and dv["d"] == "io")
    if (DEV[diode]["w"], DEV[diode]["l"], DEV[diode]["ng"]) != (DEV[mirror]["w"], DEV[mirror]["l"], DEV[mirror]["ng"]) \
            or DEV[diode]["ng"] != 2:
        sys.exit(f"{diode} and {mirror} are not a pair of two fingers each: the A B B A row is drawn for that")
    switches = [f"S{k}" for k in range(6)]
    nmos = switches + [inv_n, pull]
    slots = {}
    for n in nmos:
        slots[n] = x
        x += slot_width(DEV[n])
    x_well = x + 1.8
    x = x_well + 0.9
    for n in (inv_p, ref):
        slots[n] = x
        x += slot_width(DEV[n])
    fw = slot_width(DEV[diode], finger=True)
    pair = ["dummyL", diode + "a", mirror + "a", mirror + "b", diode + "b", "dummyR"]
    for n in pair:
        slots[n] = x
        x += fw
    return slots, nmos, (inv_n, inv_p, pull, ref, diode, mirror), pair, (x_well, x + 0.9)


def main():
    global FING
    FING = pcell("nmosHV", w=f"{UW:g}u", l=f"{UL:g}u", ng=1)
    plan, rows = array_plan()
    ring_w = 0.8
    X0 = ring_w + 0.6                    # the array's left Activ edge, 0.6 um inside the ring's Activ
    Y0 = ring_w + 0.35 + 0.9             # row 0's Activ bottom: its own gate zone and the TGO cover below
    # the strip's slots, its switches over the array's second column
    slots, nmos, (inv_n, inv_p, pull, ref, diode, mirror), pair, (xw1, xw2) = strip_plan(X0 + PX + 1.2)
    lanes = {n: [slots[n] + 0.6 + 1.2 * i for i in range(4)] for n in slots}
    trunks = {f"s{k}": lanes[f"S{k}"][0] for k in range(6)}
    trunks[VBD] = lanes[pull][1]
    trunks["pr"] = lanes[diode + "a"][3]
    x_end, y_top, rails, drawn, ys, line_ys = draw_array(plan, rows, X0, Y0, trunks)
    # the middle bar and the strip
    y_m = y_top + 0.9
    yb = y_m + ring_w + 3.1                       # the strip's Activ bottoms
    devs = {}
    for n in nmos + [inv_p, ref]:
        devs[n] = Mos(DEV[n], slots[n], yb)
    for n in pair:
        base = diode if n.startswith(diode) or n.startswith("dummy") else mirror
        devs[n] = Mos(DEV[base], slots[n], yb, finger=True)
    y_dev_top = max(m.top for m in devs.values())
    y_tr = {net: yb + 1.9 + 0.9 * i for i, net in enumerate(TRACKS)}
    used = {net: [] for net in TRACKS}

    def drop(x, y, net, start):
        """From a strap at (x, y) on start (Metal1 or Metal2) up or down to net's track."""
        via(x, y, start, "Metal3")
        trunk(x, y, y_tr[net], net)
        via(x, y_tr[net], "Metal3", "Metal4")
        used[net].append(x)

    # switches: source on the trunk from the array (lane 0), drain to io (lane 1), gate d_k labelled
    # on its strap, S5's gate (d5b) to its track (lane 2)
    for k in range(6):
        m, ln, dv = devs[f"S{k}"], lanes[f"S{k}"], DEV[f"S{k}"]
        m.straps(gx=ln[2], dx=ln[1], sx=ln[0])
        via(ln[0], m.sy, "Metal1", "Metal3")
        drop(ln[1], m.dy, dv["d"], "Metal2")
        if dv["g"] in PORTS:
            label("Metal1", ln[2], m.gy, dv["g"])
        else:
            drop(ln[2], m.gy, dv["g"], "Metal1")
    # vss sources of the inverter's NMOS and the power-down pull: down to the middle bar
    for n in (inv_n, pull):
        m, ln = devs[n], lanes[n]
        m.straps(gx=ln[2], dx=ln[1], sx=ln[0])
        rect("Metal1", ln[0] - 0.2, y_m + ring_w - 0.15, ln[0] + 0.2, m.sy)
    drop(lanes[inv_n][1], devs[inv_n].dy, DEV[inv_n]["d"], "Metal2")
    drop(lanes[inv_n][2], devs[inv_n].gy, DEV[inv_n]["g"], "Metal1")
    label("Metal1", lanes[pull][2], devs[pull].gy, DEV[pull]["g"])
    # the pull's drain (vbd): on the vbd trunk, which passes up to the vbd track
    via(lanes[pull][1], devs[pull].dy, "Metal2", "Metal3")
    # PMOS: sources on the vdd bar, which joins the ntap bar below
    for n in (inv_p, ref):
        m, ln = devs[n], lanes[n]
        m.straps(gx=ln[2], dx=ln[1])
    drop(lanes[inv_p][1], devs[inv_p].dy, DEV[inv_p]["d"], "Metal2")
    drop(lanes[inv_p][2], devs[inv_p].gy, DEV[inv_p]["g"], "Metal1")
    drop(lanes[ref][1], devs[ref].dy, DEV[ref]["d"], "Metal2")
    label("Metal1", lanes[ref][2], devs[ref].gy, DEV[ref]["g"])
    # the pair: A B B A, gates joined on one strap (pr); A's drains on pr (the trunk passes the first
    # A's drain and the gate strap), B's on io; the dummies' gate, drain and source on vdd
    gate_x = []
    for n in pair:
        m, ln = devs[n], lanes[n]
        if n.startswith("dummy"):
            m.straps()
            for (x1, x2) in m.drn:
                rect("Metal1", x1, m.dy, x2, m.sy)
            xl = m.x0 + 0.2
            rect("Metal1", xl - 0.15, m.sy - 0.15, xl + 0.15, m.gy + 0.13)
            rect("Metal1", xl - 0.15, m.gy - 0.13, m.gbar[1], m.gy + 0.13)
            continue
        m.straps(dx=ln[3])
        gate_x += m.gbar
        if n == diode + "a":
            via(ln[3], m.dy, "Metal2", "Metal3")
            via(ln[3], m.gy, "Metal1", "Metal3")
        else:
            drop(ln[3], m.dy, DEV[diode if n.startswith(diode) else mirror]["d"], "Metal2")
    ym = devs[pair[1]].gy
    rect("Metal1", min(gate_x), ym - 0.13, max(gate_x), ym + 0.13)
    # vdd: the PMOS sources' bar and the ntap bar under them, in one NWell
    x_p1 = slots[inv_p] + 0.5
    x_p2 = slots[pair[-1]] + 0.5 + devs[pair[-1]].aw
    rect("Metal1", x_p1, yb - 1.05 - 0.5, x_p2, yb - 0.35)
    place(pcell("ntap1", w="1u", l=f"{round(x_p2 - x_p1, 2):.2f}u"), x_p1, yb - 1.05, 3)
    rect("NWell", xw1, yb - 2.05 - 0.34, xw2, y_dev_top + 0.9)
    label("Metal1", (x_p1 + x_p2) / 2, yb - 1.3, "vdd")
    rect("ThickGateOx", slots[nmos[0]] + 0.2, yb - 0.75, x_p2 + 0.65, y_dev_top + 0.66)

    # trunks from the array: s0..s5 to the switches' sources, vbd and pr up to their tracks
    y_low = {net: min(line_ys[net]) for net in LINE_NETS}
    for k in range(6):
        trunk(trunks[f"s{k}"], y_low[f"s{k}"], devs[f"S{k}"].sy, f"s{k}")
    trunk(trunks["pr"], y_low["pr"], y_tr["pr"], "pr")
    via(trunks["pr"], y_tr["pr"], "Metal3", "Metal4")
    used["pr"].append(trunks["pr"])
    vbd_rails = [y for (y, net) in rails if net == VBD]
    trunk(trunks[VBD], min(vbd_rails), y_tr[VBD], VBD)
    via(trunks[VBD], y_tr[VBD], "Metal3", "Metal4")
    used[VBD].append(trunks[VBD])
    for y in vbd_rails:
        via(trunks[VBD], y, "Metal1", "Metal3")
    # the tracks
    for net, xs in used.items():
        if xs:
            rect("Metal4", min(xs) - 0.3, y_tr[net] - 0.2, max(xs) + 0.3, y_tr[net] + 0.2)
    label("Metal4", min(used["io"]), y_tr["io"], "io")
    label("Metal4", min(used["d5"]), y_tr["d5"], "d5")

    # the guard ring round all, the middle bar between the array and the strip, the array's vss rails
    # out to the ring on Metal1
    xr1, xr2 = 0.0, x_end + 0.6 + ring_w
    yr1, yr2 = Y0 - 0.9 - 0.35 - ring_w, y_dev_top + 0.9 + 0.7 + ring_w
    guard_ring(xr1, yr1, xr2, yr2, ring_w)
    ptap_bar(xr1 + ring_w + 0.4, y_m, xr2 - ring_w - 0.4, y_m + ring_w)
    rect("Metal1", xr1 + 0.15, y_m + 0.15, xr2 - 0.15, y_m + ring_w - 0.15)
    for (y, net) in rails:
        if net == "vss":
            rect("Metal1", xr1 + 0.15, y - 0.14, xr2 - 0.15, y + 0.14)
    label("Metal1", xr1 + 0.4, (yr1 + yr2) / 2, "vss")

    # checks: Metal3 verticals of different nets apart where their spans meet
    bad = [(a, b) for i, a in enumerate(M3_LINES) for b in M3_LINES[i + 1:]
           if a[3] != b[3] and abs(a[0] - b[0]) < 0.6 and a[1] < b[2] + 0.5 and b[1] < a[2] + 0.5]
    if bad:
        sys.exit(f"Metal3 verticals clash: {bad[:4]}")
    # the plan: each group's fingers, centroid and rms distance from the array's centre (um)
    cx, cy = X0 + (NCOL + 1) / 2 * PX, (ys[1] + ys[rows]) / 2
    letter = {n: ("D" if n == "MD" else "R" if n == "MR" else n[-1]) for n in GROUPS}
    for k in range(rows, 0, -1):
        print("row", f"{k:2d}", " ".join(letter[plan[(k - 1, j)]] if plan.get((k - 1, j)) else "." for j in range(NCOL)))
    for n in sorted(GROUPS, key=lambda n: (-GROUPS[n]["ng"], n)):
        pts = [(X0 + j * PX, ys[k]) for (j, k) in drawn[n]]
        if len(pts) != GROUPS[n]["ng"]:
            sys.exit(f"{n}: {len(pts)} fingers drawn, {GROUPS[n]['ng']} in the cell")
        dx = sum(p[0] for p in pts) / len(pts) - cx
        dy = sum(p[1] for p in pts) / len(pts) - cy
        rms = math.sqrt(sum((p[0] - cx) ** 2 + (p[1] - cy) ** 2 for p in pts) / len(pts))
        print(f"group {n:>3} ({len(pts):2d} fingers, drain {GROUPS[n]['d']:>3}): centroid {dx:+.3f}, {dy:+.3f} um from the centre, rms distance {rms:.1f} um")
    print(f"dummy fingers: {len(drawn[None])}")
    bbox = TOP.dbbox()
    print(f"block: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2 (MIM 0 um2)")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LY.write(str(OUT))
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
