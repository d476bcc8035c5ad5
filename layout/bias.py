#!/usr/bin/env python3
"""Draws Maulden's bias block (cells/bias.spice) and writes build/layout/bias.gds, top cell bias.

Run from anywhere: python3 layout/bias.py (or $PYTHON_EXE).  The kit's PCells (SG13_dev: nmosHV, pmosHV,
cmim, ptap1, ntap1, via_stack), created one at a time, and this script's own rectangles, placed and wired
for this block alone (Maulden architecture, "The peripheral blocks drawn, revision 6").  Every size and
every device's nets come from cells/bias.spice; what is this script's own is where each device lies.

Floorplan (y up): one strip in a substrate guard ring (ptap), an NMOS row at the bottom, a channel of
horizontal Metal4 tracks (one a net of the cell), a PMOS row on top in an NWell on vdd with its tie bar
(ntap) above it; the vbp decoupling cap_cmim to the right of the ring.
Matching: the input diode XMN1 (A) and the mirror XMN2 (B), split into halves of one finger each, in the
order D A B B A D: both have their centroid in the middle of the row, so a gradient along it moves them
alike; the dummy fingers D (gate, drain and source on vss) give the outer fingers the same neighbours as
the inner ones.  The PMOS diode XMP1, likewise in halves, as D P P D (dummies on vdd).  The small
devices (the pd inverter, the pass switch, the pulls) follow the matched groups in each row.
The decoupling capacitor's top plate (PLUS, TopMetal1) reaches the vbp track and its bottom plate (MINUS,
Metal5) the vdd track, as the cell's XCd line orders its nets.
Layers by use: Metal1 gate and source straps, Metal2 drain straps, Metal3 vertical drops from the straps
to the tracks, Metal4 the tracks, Metal5 and TopMetal1 the capacitor's plates.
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
# the kit's PCell library writes fixed-name modules to the temporary folder: a folder of this run's own
_TMP = tempfile.mkdtemp(prefix="maulden-pcell-")
atexit.register(shutil.rmtree, _TMP, True)
tempfile.tempdir = _TMP
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

NAME = "bias"
OUT = ROOT / "build/layout" / f"{NAME}.gds"


# ------------------------------------------------------------------------------------------------
# The cell: its ports and devices, read from cells/bias.spice
def spice_lines(path, subckt):
    """The lines of one .subckt (continuations joined, comment lines left out)."""
    text = (ROOT / path).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt {subckt}\b(.*?)^\.ends", text, re.M | re.S)
    return [line.strip() for line in body.group(0).splitlines() if line.strip() and not line.startswith("*")]


def um(value):
    """A size as typed in the cell (10u, 0.45u) in um."""
    m = re.fullmatch(r"([0-9.]+)u", value)
    if not m:
        sys.exit(f"cells/bias.spice: size {value} is not in um")
    return float(m.group(1))


LINES = spice_lines("cells/bias.spice", NAME)
PORTS = LINES[0].split()[2:]
DEVS, CAPS = {}, {}
for line in LINES[1:]:
    if line.startswith(".ends"):
        continue
    words = line.split()
    p = dict(re.findall(r"(\w+)=(\S+)", line))
    if words[0].startswith("XM") and words[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
        DEVS[words[0]] = dict(d=words[1], g=words[2], s=words[3], b=words[4], kind=words[5][8],
                              w=um(p["w"]), l=um(p["l"]), ng=int(p["ng"]))
    elif words[0].startswith("XC") and words[3] == "cap_cmim":
        CAPS[words[0]] = dict(top=words[1], bottom=words[2], w=um(p["w"]), l=um(p["l"]))
    else:
        sys.exit(f"cells/bias.spice: {line!r} is not a device this script draws")
if any(dev["b"] != ("vdd" if dev["kind"] == "p" else "vss") for dev in DEVS.values()):
    sys.exit("cells/bias.spice has a body off vdd (PMOS) or vss (NMOS): the drawn wells are vss and vdd")
for pair in (("XMN1", "XMN2"), ("XMP1",)):
    if any(n not in DEVS or DEVS[n]["ng"] % 2 for n in pair) or len({(DEVS[n]["w"], DEVS[n]["l"], DEVS[n]["ng"]) for n in pair}) != 1:
        sys.exit(f"cells/bias.spice: {pair} are not devices of one size with an even finger count")
if list(CAPS) != ["XCd"]:
    sys.exit("cells/bias.spice has no single decoupling capacitor XCd")

# ------------------------------------------------------------------------------------------------
# Layout helpers
LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell(NAME)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0), "MIM": (36, 0)}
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


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(x, y, bottom, top):
    """A kit via stack; the thin metals it passes get pads of the least area (0.52 x 0.29 um)."""
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if layer in ("Metal2", "Metal3", "Metal4"):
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
# The strip's heights: the tallest finger of either row sets both rows
FW = max(dev["w"] / dev["ng"] for dev in DEVS.values())
YS = 0.0                                     # bottom of the guard ring
Y_NTOP = YS + 0.8 + 0.6 + 0.65 + FW          # NMOS Activ tops (the channel above them)
TRACKS = ["vss", "ibias", "vbn", "pdb", "pd", "vbp", "vdd"]   # bottom to top, 0.9 um apart
if set(TRACKS) != {n for dev in DEVS.values() for n in (dev["d"], dev["g"], dev["s"])} | set(PORTS):
    sys.exit(f"cells/bias.spice's nets differ from the channel's tracks {TRACKS}")
PITCH_T, W3, W4 = 0.9, 0.3, 0.4              # track pitch, Metal3 drop and Metal4 track widths
Y_CH = Y_NTOP + 1.8
TRACK_Y = {net: Y_CH + i * PITCH_T for i, net in enumerate(TRACKS)}
Y_PBOT = Y_CH + (len(TRACKS) - 1) * PITCH_T + 1.8     # PMOS Activ bottoms
Y_TAP = Y_PBOT + FW + 0.65 + 0.9                       # the NWell tie bar (1 um)
Y_RTOP = Y_TAP + 1.0 + 1.6 + 0.8                       # top of the guard ring
USED = {}                                    # net -> x of the drops on its track
M3_LINES = []                                # (x, y1, y2, net) of every Metal3 drop


def drop(x, y, net, start):
    """A Metal3 vertical from a strap at (x, y) (start: the strap's layer) to the track of net."""
    yt = TRACK_Y[net]
    via(x, y, start, "Metal3")
    rect("Metal3", x - W3 / 2, min(y, yt) - 0.15, x + W3 / 2, max(y, yt) + 0.15)
    via(x, yt, "Metal3", "Metal4")
    USED.setdefault(net, []).append(x)
    M3_LINES.append((x, min(y, yt), max(y, yt), net))


# ------------------------------------------------------------------------------------------------
# Transistors: each kit PCell gets three straps: the gate (poly bar, contacts, Metal1) on the channel's
# side, the drains (Metal2 across the inner strips, on Via1 pads), the sources (Metal1 bar on the far
# side).  A device sits in a slot (a whole number of 1.2 um); its three drops take the slot's lanes,
# 1.2 um apart, which for the NMOS row lie at 0.6 um and for the PMOS row at 0 um of that grid: drops
# from the two rows never share a lane.
class Mos:
    def __init__(self, kind, w, l, ng, x0, yref, toward):
        """kind n or p; the slot starts at x0, the Activ 0.5 um in; toward = +1: the channel is above
        (Activ top at yref), -1: below (Activ bottom at yref)."""
        self.cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
        act = shapes_of(self.cell, "Activ")[0]
        self.fw, self.aw = act.height(), act.width()
        self.x0, self.toward, self.kind = x0, toward, kind
        ax, ay = x0 + 0.5, (yref - self.fw if toward > 0 else yref)
        place(self.cell, ax, ay)
        self.ay = ay
        top, bot = ay + self.fw, ay
        self.strips = [(ax + b.left, ax + b.right) for b in shapes_of(self.cell, "Metal1")]
        gates = [(ax + b.left, ax + b.right) for b in shapes_of(self.cell, "GatPoly")]
        near, far = (top, bot) if toward > 0 else (bot, top)
        s = toward
        # gate strap: poly bar 0.30-0.66 um off the Activ, a contact on each finger, Metal1 bar
        g1, g2 = near + s * 0.30, near + s * 0.66
        self.gy = (g1 + g2) / 2
        for (x1, x2) in gates:
            rect("GatPoly", x1, near, x2, g2)
            xc = (x1 + x2) / 2
            rect("Cont", xc - 0.08, self.gy - 0.08, xc + 0.08, self.gy + 0.08)
        rect("GatPoly", gates[0][0], g1, gates[-1][1], g2)
        self.gbar = [gates[0][0], gates[-1][1]]
        # sources: the even strips, to a Metal1 bar 0.35-0.65 um beyond the far edge
        self.sy = far - s * 0.5
        src = self.strips[0::2]
        for (x1, x2) in src:
            rect("Metal1", x1, far, x2, far - s * 0.65)
        self.sbar = [src[0][0], src[-1][1]]
        # drains: the odd strips, Via1 pads and a Metal2 bar across the middle of the Activ
        self.dy = q((top + bot) / 2) * 0.001
        drn = self.strips[1::2]
        for (x1, x2) in drn:
            xc = q((x1 + x2) / 2) * 0.001
            rect("Metal1", xc - 0.16, self.dy - 0.16, xc + 0.16, self.dy + 0.16)
            rect("Via1", xc - 0.095, self.dy - 0.095, xc + 0.095, self.dy + 0.095)
        self.dbar = [(drn[0][0] + drn[0][1]) / 2 - 0.145, (drn[-1][0] + drn[-1][1]) / 2 + 0.145]

    def lane(self, i):
        return self.x0 + (0.6 if self.kind == "n" else 1.2) + 1.2 * i

    def straps(self):
        """The three straps' bars, stretched over the slot's lanes: gate lane 0, drains 1, sources 2."""
        gx, dx, sx = (self.lane(i) for i in range(3))
        rect("Metal1", min(self.gbar[0], gx - 0.2), self.gy - 0.13, max(self.gbar[1], gx + 0.2), self.gy + 0.13)
        rect("Metal1", min(self.sbar[0], sx - 0.2), self.sy - 0.15, max(self.sbar[1], sx + 0.2), self.sy + 0.15)
        lo, hi = min(self.dbar[0], dx - 0.2), max(self.dbar[1], dx + 0.2)
        if hi - lo < 0.5:           # Metal2's least area
            lo, hi = lo, lo + 0.5
        rect("Metal2", lo, self.dy - 0.15, hi, self.dy + 0.15)

    def wire(self, d, g, s):
        """Drops from the gate, drain and source straps to their nets' tracks."""
        self.straps()
        drop(self.lane(0), self.gy, g, "Metal1")
        drop(self.lane(1), self.dy, d, "Metal2")
        drop(self.lane(2), self.sy, s, "Metal1")

    def dummy(self, net):
        """A dummy: gate, drains and sources on one net (a shorted device, which LVS drops)."""
        self.straps()
        for (x1, x2) in self.strips[1::2]:
            rect("Metal1", x1, self.ay if self.toward > 0 else self.ay + self.fw, x2, self.sy)
        xl = self.x0 - 0.15
        rect("Metal1", xl, min(self.gy, self.sy) - 0.15, xl + 0.3, max(self.gy, self.sy) + 0.15)
        rect("Metal1", xl, self.gy - 0.13, self.gbar[1], self.gy + 0.13)
        rect("Metal1", xl, self.sy - 0.15, self.sbar[1], self.sy + 0.15)
        drop(self.lane(2), self.sy, net, "Metal1")


def slot_width(kind, w, l, ng):
    cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
    aw = shapes_of(cell, "Activ")[0].width()
    return max(3.6, -(-round((aw + 1.1) * 1000) // 1200) * 1.2)


def half(name):
    """Half of a device's fingers (the matched groups are drawn in two halves)."""
    dev = dict(DEVS[name])
    dev.update(w=dev["w"] / 2, ng=dev["ng"] // 2)
    return dev


def finger(name):
    """One finger of a device, for its dummies."""
    dev = dict(DEVS[name])
    dev.update(w=dev["w"] / dev["ng"], ng=1)
    return dev


def rows():
    """The NMOS and PMOS rows, left to right, as (role, device); role "dummy" or the device's name."""
    nrow = [("dummy", finger("XMN1")), ("XMN1", half("XMN1")), ("XMN2", half("XMN2")), ("XMN2", half("XMN2")),
            ("XMN1", half("XMN1")), ("dummy", finger("XMN1"))]
    prow = [("dummy", finger("XMP1")), ("XMP1", half("XMP1")), ("XMP1", half("XMP1")), ("dummy", finger("XMP1"))]
    for name, dev in DEVS.items():
        if name not in ("XMN1", "XMN2", "XMP1"):
            (nrow if dev["kind"] == "n" else prow).append((name, dev))
    return nrow, prow


MIM_AREA = {}


def decap(x_ring, y_ring):
    """The decoupling capacitor right of the ring: its top plate (TopMetal1) to its first net's track,
    its bottom plate (Metal5) to its second net's, each by a via stack at the track's right end: the top
    plate's nearer the ring, then a TopMetal1 strip over to the plate; the bottom plate's farther, then a
    Metal5 tab to the plate."""
    cap = CAPS["XCd"]
    cell = pcell("cmim", w=f"{cap['w']}u", l=f"{cap['l']}u")
    m5 = shapes_of(cell, "Metal5")[0]
    x_top, x_bottom = x_ring + 1.5, x_ring + 4.0
    x_m5 = x_bottom + 2.0                       # the bottom plate's left edge
    cx, cy = x_m5 - m5.left, y_ring - m5.bottom
    place(cell, cx, cy)
    MIM_AREA["vbp decoupling"] = cap["w"] * cap["l"]
    top, bottom = cap["top"], cap["bottom"]     # PLUS (vbp) and MINUS (vdd), as XCd orders them
    yt, yb = TRACK_Y[top], TRACK_Y[bottom]
    via(x_top, yt, "Metal4", "TopMetal1")
    rect("TopMetal1", x_top - 0.82, yt - 0.82, cx + 3.0, yt + 0.82)
    via(x_bottom, yb, "Metal4", "Metal5")
    rect("Metal5", x_bottom - 0.5, yb - 0.5, x_m5 + 1.0, yb + 0.5)
    USED[top].append(x_top)
    USED[bottom].append(x_bottom)


def main():
    nrow, prow = rows()
    x1 = 0.0                                    # the ring's left edge
    x_dev = x1 + 4.8                            # the first slot (edge lanes for the ties before it)
    ends = []
    for row, yref, toward in ((nrow, Y_NTOP, +1), (prow, Y_PBOT, -1)):
        x = x_dev
        for role, dev in row:
            m = Mos(dev["kind"], dev["w"], dev["l"], dev["ng"], x, yref, toward)
            if role == "dummy":
                m.dummy("vdd" if dev["kind"] == "p" else "vss")
            else:
                m.wire(dev["d"], dev["g"], dev["s"])
            x += slot_width(dev["kind"], dev["w"], dev["l"], dev["ng"])
        ends.append(x)
    x2 = -(-round((max(ends) + 2.4) * 1000) // 1200) * 1.2   # the ring's right edge
    guard_ring(x1, YS, x2, Y_RTOP)
    # the PMOS row's NWell (vdd), its tie bar (ntap1) on top, and ThickGateOx over both rows (sg13_hv)
    xa, xb = x1 + 2.0, x2 - 2.0
    rect("NWell", xa, Y_PBOT - 0.7, xb, Y_TAP + 1.0 + 0.8)
    place(pcell("ntap1", w="1u", l=f"{round(xb - xa - 1.0, 2):.2f}u"), xa + 0.5, Y_TAP + 1.0, 3)
    rect("Metal1", x1 + 1.3, Y_TAP + 0.15, xb - 0.6, Y_TAP + 0.85)
    rect("ThickGateOx", x_dev - 0.8, Y_NTOP - FW - 0.9, ends[0] + 0.4, Y_NTOP + 1.0)
    rect("ThickGateOx", x_dev - 0.8, Y_PBOT - 1.0, ends[1] + 0.4, Y_PBOT + FW + 1.2)
    # ties: vdd from the tie bar and vss from the ring's lower bar, down and up to their tracks
    drop(x1 + 1.6, Y_TAP + 0.5, "vdd", "Metal1")
    drop(x1 + 2.2, YS + 0.4, "vss", "Metal1")
    decap(x2, YS)
    # Metal3 drops of different nets keep their space where their spans meet
    bad = [f"{a[3]} at x {a[0]:.2f} and {b[3]} at x {b[0]:.2f}" for i, a in enumerate(M3_LINES) for b in M3_LINES[i + 1:]
           if abs(a[0] - b[0]) < 0.59 and a[1] < b[2] + 0.5 and b[1] < a[2] + 0.5 and a[3] != b[3]]
    if bad:
        sys.exit("Metal3 drops clash: " + "; ".join(bad[:8]))
    # the tracks, each from its first drop to its last; ports labelled at each port track's left end
    for net, xs in USED.items():
        rect("Metal4", min(xs) - 0.3, TRACK_Y[net] - W4 / 2, max(xs) + 0.3, TRACK_Y[net] + W4 / 2)
        if net in PORTS:
            label("Metal4", min(xs), TRACK_Y[net], net)
    missing = set(PORTS) - set(USED)
    if missing:
        sys.exit(f"ports {sorted(missing)} have no track")
    # the block's MIM, measured on what was drawn
    total = sum(MIM_AREA.values())
    layer = db.Region(TOP.begin_shapes_rec(LI["MIM"])).merged().area() * LY.dbu ** 2
    if abs(layer - total) > 1e-6 * total:
        sys.exit(f"the MIM layer holds {layer:.1f} um2, the drawn capacitor {total:.1f} um2")
    for k, v in MIM_AREA.items():
        print(f"MIM {k}: {v:.1f} um2")
    print(f"MIM block total: {total:.1f} um2 (the MIM layer, 36/0, merged: {layer:.1f} um2)")
    bbox = TOP.dbbox()
    print(f"block: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.area():.0f} um2")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LY.write(str(OUT))
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
