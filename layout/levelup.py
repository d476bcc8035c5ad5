#!/usr/bin/env python3
"""Draws Maulden's level shifter (cells/levelup.spice, the five-port leaf i o vddd vdd vss) and writes
build/layout/levelup.gds, top cell levelup.

Run from anywhere: python3 layout/levelup.py  (or $PYTHON_EXE).  The kit's PCells (SG13_dev: nmos and pmos
for the thin-oxide input inverter, nmosHV and pmosHV for the rest, ptap1, ntap1, via_stack), created one at
a time, and this script's own rectangles (Maulden architecture, "The peripheral blocks drawn, revision 6").
Every size comes from the cell's device lines; the nets each terminal reaches come from them too, so the
script draws the cell's wiring, not a copy of it.  The floorplan (COLUMNS) is this script's.

Floorplan (y up), inside one substrate guard ring (ptap1, vss): an NMOS row below, a PMOS row above, a
channel of Metal3 tracks between them (one a net, two nets sharing a level where their spans do not meet).
Columns, left to right, each an NMOS under a PMOS:
    MNI/MPI | gap | dummies | MN1/MP1 | MN2/MP2 | dummies | MNK/MCB | MNO/MPO
The thin-oxide input inverter (MNI, MPI) stands at the left, its PMOS in an NWell of its own on vddd; the
gap keeps that well and its tie apart from the vdd well (NW.b1, NBL.c, NBL.d) and holds the edge of the
ThickGateOx that covers all the thick-oxide devices.  The vdd well holds every hv PMOS (MP1, MP2, MCB, MPO
and the dummies), its tie bar (ntap1) along its top.  Matching: MN1 and MN2 side by side in one
orientation (drain the middle strip of two fingers), MP1 and MP2 likewise (drain the same strip), each
input NMOS under the latch PMOS of its own side (MN1/MP1 on xb, MN2/MP2 on x), so that the two sides see the
same wiring; a one-finger dummy of the matched device at each end of both pairs (gate, drain and source
on the row's supply: vss for the NMOS, vdd for the PMOS).
Wiring: sources on Metal1 straight to the ring (NMOS) or to the well's tie bar (PMOS); each gate a poly bar
with a contact a finger and a Metal1 strap on the channel's side; drains a Metal2 bar across the middle of
the active area; a Metal2 lane in the column from each strap to its net's Metal3 track (the N and P drains
of a column on one net share a lane).  Ports: i and o on Metal3 (i's track reaches the block's left edge,
o's its right edge), vss on the ring, vdd and vddd each on the Metal1 strap from the first PMOS source on
it to its well's tie bar, all in the top cell.
"""
import atexit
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
# The kit's PCell library writes preprocessed modules to the temporary folder under fixed names: a folder
# of this run's own (two drawings at once, such as planted faults' builds, would remove each other's files)
_TMP = tempfile.mkdtemp(prefix="maulden-pcell-")
atexit.register(shutil.rmtree, _TMP, True)
tempfile.tempdir = _TMP
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

NAME = "levelup"
CELL_FILE = "cells/levelup.spice"
OUT = ROOT / "build/layout" / f"{NAME}.gds"
PORTS = ["i", "o", "vddd", "vdd", "vss"]
# the floorplan: (NMOS, PMOS) of each column; "dummy:DEV" is a one-finger copy of DEV's finger
COLUMNS = [("MNI", "MPI"), ("dummy:MN1", "dummy:MP1"), ("MN1", "MP1"), ("MN2", "MP2"), ("dummy:MN2", "dummy:MP2"),
           ("MNK", "MCB"), ("MNO", "MPO")]


# ------------------------------------------------------------------------------------------------
# The sizes and nets, read from the cell file
def spice_lines(path, subckt):
    """The lines of one .subckt (continuations joined, comment lines and $ comments left out)."""
    text = (ROOT / path).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt {subckt}\b(.*?)^\.ends", text, re.M | re.S)
    if body is None:
        sys.exit(f"{path} has no .subckt {subckt}")
    lines = [line.split("$")[0].strip() for line in body.group(0).splitlines()]
    return [line for line in lines if line and not line.startswith("*") and not line.startswith(".ends")]


def um(value):
    """A size as typed (4.0u, 0.45u) in um."""
    m = re.fullmatch(r"([\d.]+)u", value)
    if m is None:
        sys.exit(f"{CELL_FILE}: size {value!r} is not a plain number of um")
    return float(m.group(1))


def devices():
    """{name: {d, g, s, b, kind n/p, hv, w, l, ng}} from the cell's XM lines (name without the X)."""
    lines = spice_lines(CELL_FILE, NAME)
    if lines[0].split()[2:] != PORTS:
        sys.exit(f"{CELL_FILE}: ports {lines[0].split()[2:]}, the drawing labels {PORTS}")
    found = {}
    for line in lines[1:]:
        words = line.split()
        model = words[5] if len(words) > 5 else ""
        if not (words[0].startswith("XM") and re.fullmatch(r"sg13_(lv|hv)_(n|p)mos", model)):
            sys.exit(f"{CELL_FILE}: {line!r} is not a kit MOS line, which is all this drawing draws")
        p = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[6:])))
        found[words[0][1:]] = dict(d=words[1], g=words[2], s=words[3], b=words[4], kind=model[8], hv=model[5:7] == "hv",
                                   w=um(p["w"]), l=um(p["l"]), ng=int(p.get("ng", "1")))
    return found


DEV = devices()
RAIL = {"n": "vss"}          # the NMOS row's supply; the PMOS row's is each device's body (vdd or vddd)
drawn = sorted(name for col in COLUMNS for name in col if not name.startswith("dummy"))
if drawn != sorted(DEV):
    sys.exit(f"{CELL_FILE} holds {sorted(DEV)}, the floorplan places {drawn}")
for name, dev in DEV.items():
    rail = RAIL.get(dev["kind"], dev["b"])
    if dev["s"] != rail or (dev["kind"] == "n" and dev["b"] != "vss") or dev["b"] not in ("vss", "vdd", "vddd"):
        sys.exit(f"{name}: source {dev['s']}, body {dev['b']}: this drawing ties sources to the row's supply")
    if dev["g"] == rail:
        sys.exit(f"{name}: gate on its supply {rail}: not drawn here")

# ------------------------------------------------------------------------------------------------
# Layout helpers
LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell(NAME)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "MIM": (36, 0)}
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


STACK = ["Metal1", "Metal2", "Metal3"]


def via(x, y, bottom, top):
    """A kit via stack; a thin metal it passes gets a pad of the least area (0.52 x 0.29 um)."""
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
    """The substrate guard ring (vss): four ptap1 bars, Metal1 closed over the corners."""
    x1, y1, x2, y2 = (round(v, 2) for v in (x1, y1, x2, y2))
    ptap_bar(x1, y1, x2, y1 + w)
    ptap_bar(x1, y2 - w, x2, y2)
    ptap_bar(x1, y1 + w + 0.4, x1 + w, y2 - w - 0.4)
    ptap_bar(x2 - w, y1 + w + 0.4, x2, y2 - w - 0.4)
    for (xa, xb) in ((x1, x1 + w), (x2 - w, x2)):
        rect("Metal1", xa + 0.15, y1 + 0.15, xb - 0.15, y2 - 0.15)
    for (ya, yb) in ((y1, y1 + w), (y2 - w, y2)):
        rect("Metal1", x1 + 0.15, ya + 0.15, x2 - 0.15, yb - 0.15)


# ------------------------------------------------------------------------------------------------
# Rows, channel and ring heights (um)
RING = 0.8                   # guard ring bar width
LANE = 0.6                   # Metal2 lane pitch in a column
GAP = 0.8                    # active-to-active space between columns
# Wells of two nets: 2.0 um of PWell between them (NW.b1: 1.8 um; NBL.d: 2.2 um from the other well's tie
# bar's nBuLay, which lies 0.26 um inside its well), each tie bar's nBuLay 3.2 um from the other's (NBL.c).
# The kit's deck, as run here, joins every net through the transistors' active areas (its N+ and P+
# regions are not cut at the gates), so it judges none of these rules of different nets: this script
# keeps them itself.
WELL_SPACE = 2.0
WELL_MARGIN = {True: 0.7, False: 0.5}   # NWell beyond a PMOS's active: thick oxide (NW.c1 0.62), thin (0.31)
NBL = 0.24                   # the kit's ntap1 draws nBuLay 0.24 um round its active
TRACK = 0.5                  # Metal3 track pitch


def finger(dev):
    return dev["w"] / dev["ng"]


FW_N = max(finger(d) for d in DEV.values() if d["kind"] == "n")   # tallest finger of each row
FW_P = max(finger(d) for d in DEV.values() if d["kind"] == "p")
Y_NTOP = RING + 0.9 + FW_N                 # NMOS active tops (gates toward the channel, sources below)


def device(name):
    """A floorplan entry's sizes and nets (a dummy: one finger of its device) and its kit PCell: nmos or
    pmos for sg13_lv, nmosHV or pmosHV for sg13_hv."""
    dev = dict(DEV[name.split(":")[-1]])
    if name.startswith("dummy:"):
        dev.update(w=finger(dev), ng=1)
    kit = {("n", True): "nmosHV", ("p", True): "pmosHV", ("n", False): "nmos", ("p", False): "pmos"}[(dev["kind"], dev["hv"])]
    return dev, pcell(kit, w=f"{dev['w']}u", l=f"{dev['l']}u", ng=dev["ng"])


class Mos:
    """One device of the floorplan: a kit PCell with its active's left edge at x; its gate strap on the
    channel's side, its sources (and a drain on the row's supply) on a Metal1 bar on the far side, its
    drains on a Metal2 bar across the middle of the active."""

    def __init__(self, name, x, y_ref):
        dev, self.cell = device(name)
        self.name, self.dev, self.dummy, self.kind = name, dev, name.startswith("dummy:"), dev["kind"]
        act = shapes_of(self.cell, "Activ")[0]
        self.fw, self.aw = act.height(), act.width()
        self.toward = +1 if self.kind == "n" else -1                       # the channel: above NMOS, below PMOS
        self.x = x
        self.ay = y_ref - self.fw if self.kind == "n" else y_ref
        place(self.cell, x, self.ay)
        self.strips = [(x + b.left, x + b.right) for b in shapes_of(self.cell, "Metal1")]
        self.gates = [(x + b.left, x + b.right) for b in shapes_of(self.cell, "GatPoly")]
        if len(self.strips) != dev["ng"] + 1:
            sys.exit(f"{name}: the PCell drew {len(self.strips)} contact strips for {dev['ng']} fingers")
        top, bot = self.ay + self.fw, self.ay
        self.near, self.far = (top, bot) if self.toward > 0 else (bot, top)
        self.gy = self.near + self.toward * 0.48                          # gate strap's middle
        self.sy = self.far - self.toward * 0.5                            # source bar's middle
        self.dy = q((top + bot) / 2) * 0.001                              # drain bar's middle, on the grid
        self.rail = RAIL.get(self.kind, dev["b"])

    def lanes_wanted(self):
        """(terminal, net) pairs that need a lane: gate and drain unless on the row's supply (dummies none)."""
        if self.dummy:
            return []
        return [(t, self.dev[t]) for t in ("d", "g") if self.dev[t] != self.rail]

    def draw(self, lanes):
        """lanes: {terminal: x of its lane}.  Returns {terminal: (x, y) where its lane starts}."""
        s = self.toward
        # gate: poly bar 0.30-0.66 um off the active, a contact on each finger, Metal1 strap
        # (a finger narrower than a contact and its poly enclosure, 0.30 um, gets a pad that wide)
        g1, g2 = self.near + s * 0.30, self.near + s * 0.66
        pads = []
        for (x1, x2) in self.gates:
            rect("GatPoly", x1, self.near, x2, g2)
            xc = q((x1 + x2) / 2) * 0.001
            rect("Cont", xc - 0.08, self.gy - 0.08, xc + 0.08, self.gy + 0.08)
            pads.append((min(x1, xc - 0.15), max(x2, xc + 0.15)))
        rect("GatPoly", pads[0][0], g1, pads[-1][1], g2)
        gx1, gx2 = pads[0][0], pads[-1][1]
        if "g" in lanes:
            gx1, gx2 = min(gx1, lanes["g"] - 0.2), max(gx2, lanes["g"] + 0.2)
        # which strips are drains: the odd ones (between two sources) with an even number of fingers; with
        # one finger the strip nearer the drain's lane
        if self.dev["ng"] % 2 == 0 or "d" not in lanes:
            drains = list(range(1, len(self.strips), 2))
        else:
            near = min(range(len(self.strips)), key=lambda k: abs(sum(self.strips[k]) / 2 - lanes["d"]))
            drains = list(range(near % 2, len(self.strips), 2))
        on_rail = [k for k in range(len(self.strips)) if k not in drains or self.dummy or self.dev["d"] == self.rail]
        if self.dummy:
            # a shorted dummy: the gate strap also reaches its first strip, which rises to it
            x1, x2 = self.strips[0]
            rect("Metal1", x1, self.near, x2, self.gy + s * 0.13)
            gx1 = min(gx1, x1)
        rect("Metal1", gx1, self.gy - 0.13, gx2, self.gy + 0.13)
        # strips on the supply: Metal1 down (NMOS) or up (PMOS) to a bar 0.35-0.65 um beyond the far edge
        for k in on_rail:
            x1, x2 = self.strips[k]
            rect("Metal1", x1, self.far, x2, self.far - s * 0.65)
        self.rail_x = (self.strips[on_rail[0]][0], self.strips[on_rail[-1]][1])
        rect("Metal1", self.rail_x[0], self.sy - 0.15, self.rail_x[1], self.sy + 0.15)
        start = {}
        if "g" in lanes:
            via(lanes["g"], self.gy, "Metal1", "Metal2")
            start["g"] = (lanes["g"], self.gy)
        if "d" in lanes:
            xs = []
            for k in drains:
                xc = q(sum(self.strips[k]) / 2) * 0.001
                rect("Metal1", xc - 0.16, self.dy - 0.16, xc + 0.16, self.dy + 0.16)
                rect("Via1", xc - 0.095, self.dy - 0.095, xc + 0.095, self.dy + 0.095)
                xs.append(xc)
            rect("Metal2", min(xs + [lanes["d"]]) - 0.2, self.dy - 0.15, max(xs + [lanes["d"]]) + 0.2, self.dy + 0.15)
            start["d"] = (lanes["d"], self.dy)
        return start


def column_nets(n, p):
    """The nets that a column's lanes carry, in lane order: each device's drain, then its gate, unless on
    its row's supply; a net that both devices reach (their drains, or their gates) takes one lane."""
    nets = []
    for name in (n, p):
        if not name.startswith("dummy"):
            dev = DEV[name]
            nets += [dev[t] for t in ("d", "g") if dev[t] != RAIL.get(dev["kind"], dev["b"]) and dev[t] not in nets]
    return nets


LABELS = []           # the supplies labelled so far


def main():
    # ---- columns: x of each (a well gap where the PMOS body changes) and their lanes
    x = RING + 0.8
    plan = []                 # (x, nmos name, pmos name)
    lanes, tracks = {}, {}    # (column x, net) -> lane x; net -> its lanes' x
    prev = None               # the previous column's PMOS: (body, active's right edge, thick oxide)
    for (n, p) in COLUMNS:
        pdev, pcellv = device(p)
        if prev is not None and pdev["b"] != prev[0]:
            x = prev[1] + WELL_MARGIN[prev[2]] + WELL_SPACE + WELL_MARGIN[pdev["hv"]]
        plan.append((x, n, p))
        prev = (pdev["b"], x + shapes_of(pcellv, "Activ")[0].width(), pdev["hv"])
        nets = column_nets(n, p)
        for k, net in enumerate(nets):
            lanes[(x, net)] = x + 0.15 + LANE * k
            tracks.setdefault(net, []).append(lanes[(x, net)])
        widths = [shapes_of(device(name)[1], "Activ")[0].width() for name in (n, p)]
        x += max(widths + [0.3 + LANE * (len(nets) - 1)]) + GAP

    # the channel: each net's track level, the lowest free one (ports first)
    x_left, x_right = 0.0, x - GAP + 1.0 + RING
    span = {net: [min(xs), max(xs) + max(0.0, 0.3 - (max(xs) - min(xs)))] for net, xs in tracks.items()}   # M3.d
    span["i"][0] = x_left + 0.1            # the input's track reaches the block's left edge, the output's its right
    span["o"][1] = x_right - 0.1
    level = {}
    for net in sorted(span, key=lambda n: (n not in PORTS, span[n][0])):
        k = 0
        while any(level[m] == k and span[m][0] < span[net][1] + 1.0 and span[net][0] < span[m][1] + 1.0 for m in level):
            k += 1
        level[net] = k
    levels = max(level.values()) + 1
    y_track0 = Y_NTOP + 0.48 + 0.35
    Y_PBOT = y_track0 + TRACK * (levels - 1) + 0.35 + 0.48
    Y_PTOP = Y_PBOT + FW_P
    Y_NTAP = Y_PTOP + 0.95                        # the wells' tie bars (ntap1, 1 um), 0.3 um off the thick oxide
    Y_RTOP = Y_NTAP + 1.0 + 0.8 + RING            # top of the guard ring: 0.56 um off the ties' nBuLay (NBL.f)
    ty = {net: y_track0 + TRACK * level[net] for net in level}

    # ---- devices and their lanes
    mos = {}
    starts = {}                  # net -> [(x, y) lane starts]
    for (xc, n, p) in plan:
        for name, yref in ((n, Y_NTOP), (p, Y_PBOT)):
            m = Mos(name, xc, yref)
            mos[name if not name.startswith("dummy") else f"{name}@{xc:.2f}"] = m
            mine = {t: lanes[(xc, net)] for t, net in m.lanes_wanted()}
            for t, (lx, ly) in m.draw(mine).items():
                starts.setdefault(m.dev[t], []).append((lx, ly))
    # one Metal2 lane a net in each column, from its straps through its track; a via at the track
    for net, points in starts.items():
        by_x = {}
        for (lx, ly) in points:
            by_x.setdefault(round(lx, 3), []).append(ly)
        for lx, ys in by_x.items():
            y1, y2 = min(ys + [ty[net]]), max(ys + [ty[net]])
            rect("Metal2", lx - 0.15, y1 - 0.1, lx + 0.15, y2 + 0.1)    # as wide as the vias' pads: no notch
            via(lx, ty[net], "Metal2", "Metal3")
    for net, (x1, x2) in span.items():
        rect("Metal3", x1 - 0.3, ty[net] - 0.1, x2 + 0.3, ty[net] + 0.1)

    # ---- sources to their supplies: NMOS down to the ring, PMOS up to their well's tie bar
    # (each PMOS supply's port on the strap of its row's first device on it)
    for m in mos.values():
        x1, x2 = m.rail_x
        if m.kind == "n":
            rect("Metal1", x1, RING - 0.3, x2, m.sy)
        else:
            rect("Metal1", x1, m.sy, x2, Y_NTAP + 0.5)
            if m.rail not in LABELS:
                LABELS.append(m.rail)
                label("Metal1", (x1 + x2) / 2, (m.sy + Y_NTAP) / 2, m.rail)

    # ---- wells (one a body net), their tie bars, the thick oxide over every hv device, the ring
    wells = {}
    for m in mos.values():
        if m.kind == "p":
            margin = WELL_MARGIN[m.dev["hv"]]
            a, b = wells.get(m.dev["b"], (1e9, -1e9))
            wells[m.dev["b"]] = (min(a, m.x - margin), max(b, m.x + m.aw + margin))
    # each well's tie bar along its top, 0.5 um in from its ends, or farther in where the previous well's
    # tie bar's nBuLay needs its 3.2 um (NBL.c)
    prev_nbl = -1e9
    for net, (a, b) in sorted(wells.items(), key=lambda item: item[1]):
        rect("NWell", a, Y_PBOT - 0.7, b, Y_NTAP + 1.0 + 0.5)
        t1, t2 = max(a + 0.5, q(prev_nbl + 3.2 + NBL + 0.0049) * 0.001), b - 0.5
        if t2 - t1 < 0.8:
            sys.exit(f"the {net} well leaves its tie bar {t2 - t1:.2f} um: widen WELL_SPACE")
        place(pcell("ntap1", w="1u", l=f"{t2 - t1:.2f}u"), t1, Y_NTAP + 1.0, 3)
        rect("Metal1", t1 + 0.1, Y_NTAP + 0.15, t2 - 0.1, Y_NTAP + 0.85)
        prev_nbl = t2 + NBL
    hv = [m for m in mos.values() if m.dev["hv"]]
    lv = [m for m in mos.values() if not m.dev["hv"]]
    tgo_x1 = min(m.x for m in hv) - 0.7
    if lv and tgo_x1 < max(m.x + m.aw for m in lv) + 0.5:
        sys.exit("the thick oxide would reach the thin-oxide inverter: widen WELL_SPACE")
    rect("ThickGateOx", tgo_x1, Y_NTOP - FW_N - 0.6, max(m.x + m.aw for m in hv) + 0.7, Y_PTOP + 0.65)
    guard_ring(x_left, 0.0, x_right, Y_RTOP, RING)
    label("Metal1", x_left + RING / 2, RING / 2, "vss")
    label("Metal3", span["i"][0], ty["i"], "i")
    label("Metal3", span["o"][1], ty["o"], "o")

    mim = db.Region(TOP.begin_shapes_rec(LI["MIM"])).merged().area() * LY.dbu ** 2
    print(f"MIM block total: {mim:.1f} um2")
    bbox = TOP.dbbox()
    print(f"block: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LY.write(str(OUT))
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
