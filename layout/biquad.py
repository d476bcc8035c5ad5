#!/usr/bin/env python3
"""Draws one of Maulden's three biquads (cells/STAGE.spice) and writes build/layout/STAGE.gds.

Run from anywhere: python3 layout/biquad.py STAGE  (STAGE: biquad_q052, biquad_q193 or biquad_q071; or
$PYTHON_EXE).  The kit's PCells (SG13_dev: cmim, rppd, nmosHV, pmosHV, ptap1, ntap1, via_stack), created
one at a time, and this script's own rectangles, placed and wired for these blocks alone (Maulden
architecture, "Layout (second step): biquad_q193" and "Layout, revision 5: the whole filter drawn").

One floorplan for the three stages; what differs between them is data.  Every size comes from where the
stage's schematic takes it: the unit plates, the fixed units and the resistor segments from
cells/gen_biquads.py (values()), the switch widths from the rule in cells/capbank_d.spice's Xs lines
(which must equal capbank's, cells/capbank.spice) with the stage's own xn (its XC1 and XC2 lines), the
switch cell's devices from capbank_sw, the op-amp's from cells/opamp.spice, and the op-amp's nets and the
offset trim's resistor (where the stage has one) from the stage's XOA and XRo lines.  A re-fit of the
ratio, a new switch rule or a re-sized op-amp redraws the block.

Floorplan (y up), by stage (FLOORPLAN): the resistor chain and the Miller capacitor below the strip's
left part, and the C2 array and its group buses at the bottom right ("right", the Q = 1.932 stage) or,
mirrored, below the resistor chain and the Miller capacitor within the C1 array's width ("under", the
Q = 0.518 and 0.707 stages); the strip (C1 switches | op-amp | C2 switches, each in a substrate guard
ring, PMOS row over a channel of tracks over the NMOS row); the C1 group buses; the C1 array on top.
The op-amp's slice: in the PMOS row its input pair (A B B A, dummy fingers at the ends, in a well of
its own) and M5 and M7; in the NMOS row its mirror (M3 M4 M3 M4, dummies at the ends), M6 and the
four power-down pulls MPt, MPd, MPx, MPo (gates on pd, the block's port: Maulden architecture,
"Modes"), whose drains reach tail, d1, x and oa.  In a stage with the offset trim's resistor Ro (the
Q = 0.707 stage), Ro lies below the op-amp's slice beside the nulling resistor, from out to the
op-amp's inverting input, whose own track (inn, the block's port) holds only the op-amp's gate and Ro.
The always-selected units (gen_biquads FIXED: f1 in C1 and f2 in C2, up to 32 each) sit in fixed
columns on either side of each array's centre column (two, or four past 16 units), with dummy units in
their free slots; their plates reach a tenth bus beyond the group buses, which a hot line joins to a
(C1) or b (C2) in the strip.
Bank wiring in proportion to N (design review H2): a shield on the bank's common node (com: out for C1,
vss for C2) on each side of every group bus, so that a selected bus sees the same load whatever its
neighbours carry; each group's bus is drawn to a length in proportion to its units, its landings one
a column (eight units), so that its strap, leads and bus add capacitance in proportion to its units.
Layers by use: Metal1/Metal2 device straps, Metal3 vertical drops and the buses with their shields,
Metal4 horizontal tracks and the bus channels' verticals, Metal5 the banks' bottom plates (com) and the
strip's code, pd, vbp and vdd tracks, TopMetal1 the top plates (groups), TopMetal2 the few longer group
leads of the centre columns.  The hot nodes a and b are kept off the code lines, pd, cb, vbp and vdd
(each selected group's gates sit at VDD: the stage's supply rejection) by shields on out, the op-amp's
output (for b it follows b; for a it adds to C1): a Metal2 plane under the a and b tracks, out tracks
(Metal4 and Metal5) between them and the Metal5 band, Metal4 covers over the drops from the PMOS row,
Metal2 strips under them, and Metal5 bridges of a and b over the few code, pd and cb drops that must
cross them.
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
sys.path.insert(0, str(ROOT / "cells"))
import gen_biquads  # noqa: E402  (the stage's values: plates, segments)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
# The kit's PCell library writes its preprocessed modules to the temporary folder under fixed names and
# removes them after import: two drawings at once (the planted faults' builds run side by side) removed
# each other's file and one stopped (FileNotFoundError).  Each run gets a folder of its own.
_TMP = tempfile.mkdtemp(prefix="maulden-pcell-")
atexit.register(shutil.rmtree, _TMP, True)
tempfile.tempdir = _TMP
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

STAGES = [spec[0] for spec in gen_biquads.STAGES]
if len(sys.argv) != 2 or sys.argv[1] not in STAGES:
    sys.exit(f"usage: layout/biquad.py STAGE, STAGE one of {', '.join(STAGES)}")
NAME = sys.argv[1]
OUT = ROOT / "build/layout" / f"{NAME}.gds"

# ------------------------------------------------------------------------------------------------
# The sizes, read from the schematic's sources
V = gen_biquads.values(NAME)
S1, S2 = V["s1"], V["s2"]                      # unit sides (um), C1 and C2
NSEG, LSEG = V["n1"] + V["n2"], round(V["Lseg"], 2)   # rppd segments of R1 and R2, one length (as typed)


def spice_lines(path, subckt):
    """The lines of one .subckt (continuations joined, comment lines left out)."""
    text = (ROOT / path).read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt {subckt}\b(.*?)^\.ends", text, re.M | re.S)
    return [line.strip() for line in body.group(0).splitlines() if line.strip() and not line.startswith("*")]


def group_units():
    """Units of each group g0..g8 of capbank_d (its Xg lines: a unit, or a capbank_d_gN of N units)."""
    found = [re.search(r"capbank_d_(unit|g(\d+))\b", line) for line in spice_lines("cells/capbank_d.spice", "capbank_d")
             if line.startswith("Xg")]
    return [1 if m.group(1) == "unit" else int(m.group(2)) for m in found]


GROUPS = group_units()                         # units of c0..c8


def params(words):
    """key=value pairs of a SPICE line (a value in braces may hold spaces)."""
    text = words if isinstance(words, str) else " ".join(words)
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", text))


def ev(expr, scope):
    """A SPICE expression of the cells' sizes, evaluated with their names (a number's suffix u: 1e-6)."""
    expr = re.sub(r"(\d+(?:\.\d*)?)u\b", r"(\1e-6)", expr.strip("{}"))
    return eval(expr, {"max": max, "min": min, "ceil": math.ceil}, dict(scope))


def bank_overrides(inst):
    """The sizing that the drawn stage's schematic gives its bank instance inst (XC1 or XC2 of
    cells/biquad_q193.spice) beyond the unit's side (for example the C2 bank's xn), evaluated."""
    line = next(l for l in spice_lines(f"cells/{NAME}.spice", NAME) if l.split()[0] == inst)
    return {k: ev(v, {}) for k, v in params(line).items() if k not in ("cw", "cl")}


def switch_widths(cw, over=None):
    """Selecting NMOS width (m) of each group, and its width by the kw rule (wr, which sizes the PMOS):
    the Xs lines of capbank_d, which must equal capbank's, with the bank instance's own sizing (over)."""
    drawn = [line for line in spice_lines("cells/capbank_d.spice", "capbank_d") if line.startswith("Xs")]
    schem = [line for line in spice_lines("cells/capbank.spice", "capbank") if line.startswith("Xs")]
    head = spice_lines("cells/capbank_d.spice", "capbank_d")[0]
    if [params(line) for line in drawn] != [params(line) for line in schem] or \
            params(head) != params(spice_lines("cells/capbank.spice", "capbank")[0]):
        sys.exit("capbank_d's switch rule (cells/capbank_d.spice, Xs lines) differs from capbank's: not drawn")
    scope = {k: ev(v, {}) for k, v in params(head).items()}
    scope.update(over or {})
    scope.update(cw=cw * 1e-6, cl=cw * 1e-6)
    cu_line = next(line for line in spice_lines("cells/capbank_d.spice", "capbank_d") if line.startswith(".param cu"))
    scope["cu"] = ev(cu_line.split("=", 1)[1].strip(), scope)
    widths = [(ev(params(line)["wn"], scope), ev(params(line)["wr"], scope)) for line in drawn]
    return widths, scope


def switch_cell_devices(wn, scope, wr=None):
    """capbank_sw's devices as (name, d, g, s, kind, w um, l um, ng, body), its .param lines
    evaluated, and its ports."""
    lines = spice_lines("cells/capbank.spice", "capbank_sw")
    local = dict(scope)
    local.update({k: ev(v, scope) for k, v in params(lines[0].split()[1:]).items()})
    local["wn"] = wn
    local["wr"] = wn if wr is None else wr
    devices = []
    for line in lines[1:]:
        if line.startswith(".param"):
            key, expr = line[len(".param"):].split("=", 1)
            local[key.strip()] = ev(expr.strip(), local)
        elif line.startswith("XM"):
            words = line.split()
            p = params(words[6:])
            devices.append((words[0], *words[1:4], "p" if "pmos" in words[5] else "n",
                            round(ev(p["w"], local) * 1e6, 3), round(ev(p["l"], local) * 1e6, 3), int(round(ev(p["ng"], local))),
                            words[4]))
    return devices, lines[0].split()[2:8]


def stage_instance(prefix):
    """The stage schematic's instance line whose name is prefix (XOA, XRo), split into words; None if absent."""
    for line in spice_lines(f"cells/{NAME}.spice", NAME):
        if line.split()[0] == prefix:
            return line.split()
    return None


def opamp_nets():
    """{op-amp port: stage net} from the stage's XOA line and the op-amp's .subckt line."""
    ports = spice_lines("cells/opamp.spice", "opamp")[0].split()[2:]
    words = stage_instance("XOA")
    if words is None or words[len(ports) + 1] != "opamp":
        sys.exit(f"cells/{NAME}.spice has no XOA line with the op-amp's {len(ports)} ports")
    return dict(zip(ports, words[1:len(ports) + 1]))


def opamp_devices():
    """cells/opamp.spice: {name: (d, g, s, kind, w, l, ng)}, Cc (w, l) and Rz (w, l) in um."""
    found, caps, res = {}, {}, {}
    for line in spice_lines("cells/opamp.spice", "opamp")[1:]:
        words = line.split()
        p = params(words)
        um = {k: round(ev(v, {}) * 1e6, 3) for k, v in p.items() if k in ("w", "l")}
        if words[0].startswith("XM"):
            found[words[0][2:]] = (*words[1:4], "p" if "pmos" in words[5] else "n", um["w"], um["l"], int(p["ng"]), words[4])
        elif "cap_cmim" in line:
            caps = um
        elif "rppd" in line:
            res = um
    return found, caps, res


# ------------------------------------------------------------------------------------------------
# Layout helpers
LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell(NAME)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
          "MIM": (36, 0), "Vmim": (129, 0)}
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


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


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


W3, W4 = 0.3, 0.4     # Metal3 drop and Metal4 track widths


def drop(x, y1, y2, start, end="Metal4", w=W3):
    """A Metal3 vertical from a strap at (x, y1) (start: Metal1 or Metal2) to a track at y2 (end: Metal4
    or Metal5)."""
    if start != "Metal3":
        via(x, y1, start, "Metal3")
    rect("Metal3", x - w / 2, min(y1, y2) - 0.15, x + w / 2, max(y1, y2) + 0.15)
    if end in ("Metal4", "Metal5"):
        via(x, y2, "Metal3", end)


def hline(layer, x1, x2, y, w):
    rect(layer, min(x1, x2), y - w / 2, max(x1, x2), y + w / 2)


MIM_AREA = {"C1 bank": 0.0, "C2 bank": 0.0, "Miller capacitor": 0.0, "C1 edge strips": 0.0, "C2 dummy units": 0.0,
            "C1 fixed units": 0.0, "C2 fixed units": 0.0, "C1 fixed-column dummies": 0.0, "C2 fixed-column dummies": 0.0}


STRIP_W = 1.14       # C1's narrow edge strips: width (um)


def strip_gap(toff):
    """C1's edge strips' gap to the array (um): 1.6, or more where the unit's top plate (TopMetal1) comes
    nearer its MIM's edge than 0.43 um (toff, which the kit's cmim sets by the unit's side): the
    strips' TopMetal1 ring (1.64 um wide, on the strip's middle) keeps TopMetal1's least space (TM1.b,
    1.64 um) from the outer units' plates."""
    return max(1.6, math.ceil((1.64 + 0.82 - STRIP_W / 2 - toff) / 0.05 - 1e-9) * 0.05)


def unit_pitch(side, top_width, step):
    """The array pitch of units of this side (um): the MIM's least space (0.6 um) or the top plates'
    (TopMetal1 1.64 um), whichever is larger, plus a margin, on a grid of step."""
    return math.ceil((max(side + 0.6, top_width + 1.64) + step) / step) * step


def top_plate(side):
    """The kit cmim PCell's TopMetal1 for a unit of this side: (offset from the MIM's edge, width) um."""
    t = shapes_of(pcell("cmim", w=f"{side}u", l=f"{side}u"), "TopMetal1")[0]
    return t.left, t.width()


def cmim(w, l, x, y, account):
    """A cap_cmim with its MIM's lower left corner at (x, y)."""
    place(pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    MIM_AREA[account] += w * l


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
# Channel tracks of the strip, bottom to top; loc1..loc4 are each cell's own nets (loc4 only the
# op-amp's inverting input, in a stage where it is a net of its own: inn, the offset trim's node)
# a and b (the hot nodes) get an empty track on each side and the narrowest line: their capacitance is
# fixed capacitance on the stage's a and b, which moves Q with the code (design review C4).  oa below
# and out above them are shields (both run the length of a and b); the codes, pd (the op-amp's
# power-down, a static VDD-level line like the codes: Maulden architecture, "Modes"), vbp (which follows
# VDD) and vdd lie above out on Metal5 (UPPER), so that a Metal4 cover on out can pass between them and
# a drop of a or b from the PMOS row
TRACKS = ["vss", "loc1", "loc2", "loc3", "loc4", "oa", "", "a", "", "b", "", "out", ""] + [f"c{k}" for k in range(9)] + ["pd", "vbp", "vdd"]
UPPER = {f"c{k}" for k in range(9)} | {"pd", "vbp", "vdd"}
STATIC = r"c\d|pd"   # the static VDD-level lines: the codes and pd
HOT_W = 0.2          # a, b and the static lines' tracks: Metal4 and Metal5 least width
QUIET_W = 0.2        # drops of a, b and the static lines: Metal3 least width
PITCH_T = 0.9
USED = {}            # (track, owner) -> x of its drops


class Channel:
    """The strip's Metal4 tracks: one y for each net, a cell's own nets on loc1..loc3."""

    def __init__(self, y0):
        self.y = {name: y0 + i * PITCH_T for i, name in enumerate(TRACKS) if name}
        self.top = y0 + (len(TRACKS) - 1) * PITCH_T

    def at(self, owner, local):
        return Tracks(self, owner, local)


class Tracks(dict):
    """{net: track y} as one cell sees the channel; local maps its own nets onto loc1..loc3."""

    def __init__(self, channel, owner, local):
        super().__init__(channel.y)
        self.update({net: channel.y[track] for net, track in local.items()})
        self.owner, self.local = owner, local


M3_LINES = []        # (x, y1, y2, owner:net) of every Metal3 vertical, checked for clashes at the end
COVERS = []          # (x, top of its Metal2 strip) of every a, b or group plate drop from above


def track_layer(track):
    return "Metal5" if track in UPPER else "Metal4"


def drop_to(tracks, x, y, net, start):
    """A drop from (x, y) to the track of net, recorded for its track's extent."""
    yt = tracks[net]
    key = tracks.local.get(net, net)
    drop(x, y, yt, start, end=track_layer(key), w=QUIET_W if net in ("a", "b") or re.fullmatch(STATIC, net) else W3)
    if net in ("a", "b", "top") and y > yt:
        # its Metal2 strip (see draw_tracks) stops 0.25 um short of the drop's strap, or for a group
        # plate's drop from a PMOS device, below the device (clear of its drain bar)
        top = y - (0.145 if start == "Metal1" else 0.15) - 0.25
        COVERS.append((x, min(top, Y_PBOT - 0.3) if net == "top" and start != "Metal3" else top))
    USED.setdefault((key, tracks.owner if net in tracks.local else None), []).append(x)
    M3_LINES.append((x, min(y, yt), max(y, yt), f"{tracks.owner}:{net}"))


def crossings(channel):
    """x of every drop of a code, pd, cb, vbp or vdd line that crosses the a or b track."""
    found = set()
    for (x, y1, y2, who) in M3_LINES:
        if re.fullmatch(STATIC + r"|cb|vbp|vdd", who.split(":")[-1]):
            for track in ("a", "b"):
                xs = USED[(track, None)]
                if y1 < channel.y[track] < y2 and min(xs) - 0.3 <= x <= max(xs) + 0.3:
                    found.add(round(x, 3))
    groups = []
    for x in sorted(found):
        if groups and x - groups[-1][-1] < 2.0:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def draw_tracks(channel):
    # the shields' extent: a's and b's, and every drop that gets a cover or strip on out
    hot = USED[("a", None)] + USED[("b", None)] + [x for (x, _) in COVERS]
    # two drops of one net that end on one track 0.6 um apart (a code's drops from both rows): their
    # Metal4 pads joined
    ends = sorted((y2 if abs(y2 - channel.y.get(who.split(":")[-1], -1)) < 0.01 else y1, x, who.split(":")[-1])
                  for (x, y1, y2, who) in M3_LINES if who.split(":")[-1] in channel.y)
    for (ya, xa, na), (yb, xb, nb) in zip(ends, ends[1:]):
        if na == nb and abs(ya - yb) < 0.01 and xb - xa < 1.0:
            rect("Metal4", xa - 0.26, ya - 0.145, xb + 0.26, ya + 0.145)
    gaps = crossings(channel)
    for (track, owner), xs in USED.items():
        if track in ("oa", "out"):
            xs = xs + [min(hot), max(hot)]
        x1, x2, y = min(xs) - 0.3, max(xs) + 0.3, channel.y[track]
        if track in ("a", "b"):
            # a and b pass each crossing of a code, pd, cb, vbp or vdd drop on a Metal5 bridge, over a
            # Metal4 cover on out that lies between the bridge and that drop
            for g in gaps:
                if x1 < g[0] - 0.75 and g[-1] + 0.75 < x2:
                    hline("Metal4", x1, g[0] - 0.55, y, HOT_W)
                    for xv in (g[0] - 0.75, g[-1] + 0.75):
                        via(xv, y, "Metal4", "Metal5")
                    hline("Metal5", g[0] - 0.75 - 0.1, g[-1] + 0.75 + 0.1, y, HOT_W)
                    x1 = g[-1] + 0.55
                elif x1 <= g[-1] + 0.75 and g[0] - 0.75 <= x2:
                    sys.exit(f"a code, pd, cb, vbp or vdd drop at x {g[0]:.2f} crosses the end of track {track}")
            hline("Metal4", x1, x2, y, HOT_W)
        else:
            w = HOT_W if re.fullmatch(STATIC, track) else W4
            if (x2 - x1) * w < 0.16:
                # a narrow track of one drop (pd's, which only the op-amp's pulls use): the least area
                # of Metal4 and Metal5 (M4.d, M5.d: 0.144 um2)
                x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
            hline(track_layer(track), x1, x2, y, w)
    for g in gaps:
        for x in g:
            rect("Metal4", x - 0.3, channel.y["oa"] + 0.45, x + 0.3, channel.y["out"])
    # out under and over the hot lanes: a Metal2 plane from the oa track to the out track (between a
    # and b and the substrate) and a Metal5 line over the out track (between the bridges and the
    # Metal5 band), both joined to the out track where no drop passes
    x1, x2 = min(hot) - 0.3, max(hot) + 0.3
    rect("Metal2", x1, channel.y["oa"] - 0.3, x2, channel.y["out"] + 0.3)
    # in the switch slices the plane reaches down to the NMOS row's gate straps (under the NMOS hot
    # drops), and a Metal2 strip runs up under each a, b or plate drop from the PMOS row toward its
    # strap (over the well's edge)
    for name, (r1, r2) in REGIONS.items():
        if name != "op-amp":
            rect("Metal2", max(x1, r1), Y_NTOP + 0.9, min(x2, r2), channel.y["out"] + 0.3)
    for (x, ytop) in COVERS:
        rect("Metal2", x - 0.4, channel.y["out"], x + 0.4, ytop)
    hline("Metal5", x1, x2, channel.y["out"], W4)
    y = channel.y["out"]
    free = [x for x in (x1 + 0.05 * i for i in range(int((x2 - x1) / 0.05))) if all(
        abs(x - xl) >= 0.7 or not (y1 - 0.6 < y < y2 + 0.6) for (xl, y1, y2, who) in M3_LINES)]
    picks = []
    for x in free:
        if not picks or x - picks[-1] > 40.0:
            picks.append(x)
    if len(picks) < 2:
        sys.exit("no free place to join the out plane and line to the out track")
    for x in picks:
        via(x, y, "Metal2", "Metal4")
        via(x, y, "Metal4", "Metal5")
    # a Metal4 cover on out over each a, b or group plate drop from the PMOS row, from the out track
    # through the Metal5 band (codes, pd, vbp, vdd) to the channel's top: the drop crosses none of those
    # lines (a selected group's plate is on hot)
    for (x, y) in COVERS:
        rect("Metal4", x - 0.3, channel.y["out"] - 0.2, x + 0.3, channel.top + 0.5)


# ------------------------------------------------------------------------------------------------
# Transistors: each kit PCell gets three straps: the gate (poly bar, contacts, Metal1) on the side of
# the channel, the drains (Metal2 across the inner strips, on Via1 pads), the sources (Metal1 bar on the
# far side).  A Metal3 drop from each strap reaches its Metal4 track.  A device sits in a slot (a whole
# number of 1.2 um); its three drops take the slot's lanes, 1.2 um apart, which for the NMOS row lie
# at 0.6 um and for the PMOS row at 0 um of that grid: drops from the two rows never share a lane.
class Mos:
    def __init__(self, kind, w, l, ng, x0, yref, toward, shift=0.0, flip=False):
        """kind n or p; the slot starts at x0, the Activ 0.5 um (+ shift) in; toward = +1: the channel
        is above (Activ top at yref), -1: below (Activ bottom at yref).  flip: the drains are the even
        strips (the first at the Activ's left end), the sources the odd ones."""
        self.cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
        act = shapes_of(self.cell, "Activ")[0]
        self.fw = act.height()
        self.x0, self.toward, self.kind, self.flip = x0, toward, kind, flip
        ax, ay = x0 + 0.5 + shift, (yref - self.fw if toward > 0 else yref)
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
        # sources: the even strips (odd if flip), to a Metal1 bar 0.35-0.65 um beyond the far edge
        self.sy = far - s * 0.5
        src = self.strips[1::2] if flip else self.strips[0::2]
        for (x1, x2) in src:
            rect("Metal1", x1, far, x2, far - s * 0.65)
        self.sbar = [src[0][0], src[-1][1]]
        # drains: the odd strips (even if flip), Via1 pads and a Metal2 bar across the middle of the Activ
        self.dy = q((top + bot) / 2) * 0.001     # on the 5 nm grid: an Activ of odd height has its middle off it
        drn = self.strips[0::2] if flip else self.strips[1::2]
        for (x1, x2) in drn:
            xc = q((x1 + x2) / 2) * 0.001
            rect("Metal1", xc - 0.16, self.dy - 0.16, xc + 0.16, self.dy + 0.16)
            rect("Via1", xc - 0.095, self.dy - 0.095, xc + 0.095, self.dy + 0.095)
        self.dbar = [(drn[0][0] + drn[0][1]) / 2 - 0.145, (drn[-1][0] + drn[-1][1]) / 2 + 0.145]

    def lane(self, i):
        return self.x0 + (0.6 if self.kind == "n" else 1.2) + 1.2 * i

    def straps(self, order):
        """The three straps' bars, stretched over the slot's lanes so that each drop lands on its own."""
        gx, dx, sx = (self.lane(order.index(key)) for key in "gds")
        rect("Metal1", min(self.gbar[0], gx - 0.2), self.gy - 0.13, max(self.gbar[1], gx + 0.2), self.gy + 0.13)
        rect("Metal1", min(self.sbar[0], sx - 0.2), self.sy - 0.15, max(self.sbar[1], sx + 0.2), self.sy + 0.15)
        lo, hi = min(self.dbar[0], dx - 0.2), max(self.dbar[1], dx + 0.2)
        if hi - lo < 0.5:           # the least area: a flipped device's bar grows away from its gate
            lo, hi = (hi - 0.5, hi) if self.flip else (lo, lo + 0.5)
        rect("Metal2", lo, self.dy - 0.15, hi, self.dy + 0.15)

    def wire(self, tracks, d, g, s, order="gds", skip=""):
        """Drops from the straps to the nets' tracks; order: which strap takes lanes 0, 1, 2 (g gate,
        d drains, s sources); skip: straps joined otherwise, with no drop of their own."""
        self.straps(order)
        self.gx = self.lane(order.index("g"))
        for key, y, start, net in (("g", self.gy, "Metal1", g), ("d", self.dy, "Metal2", d), ("s", self.sy, "Metal1", s)):
            if key not in skip:
                drop_to(tracks, self.lane(order.index(key)), y, net, start)

    def dummy(self, tracks, net):
        """A dummy: gate, drains and sources on one net (a shorted device, which LVS drops)."""
        self.straps("gds")
        for (x1, x2) in self.strips[1::2]:
            rect("Metal1", x1, self.ay if self.toward > 0 else self.ay + self.fw, x2, self.sy)
        xl = self.x0 - 0.15
        rect("Metal1", xl, min(self.gy, self.sy) - 0.15, xl + 0.3, max(self.gy, self.sy) + 0.15)
        rect("Metal1", xl, self.gy - 0.13, self.gbar[1], self.gy + 0.13)
        rect("Metal1", xl, self.sy - 0.15, self.sbar[1], self.sy + 0.15)
        drop_to(tracks, self.lane(2), self.sy, net, "Metal1")


def slot_width(kind, w, l, ng, shift=0.0):
    cell = pcell("pmosHV" if kind == "p" else "nmosHV", w=f"{w}u", l=f"{l}u", ng=ng)
    aw = shapes_of(cell, "Activ")[0].width()
    return max(3.6, math.ceil((aw + 1.1 + shift) / 1.2) * 1.2)


# ------------------------------------------------------------------------------------------------
# The strip: rows and channel heights
# the tallest finger of either row: the op-amp's (cells/opamp.spice; the switch cells' stay at or below 4 um)
FW_MAX = max(4.0, max(dev[4] / dev[6] for dev in opamp_devices()[0].values()))
YS = 0.0                          # strip base (bottom of the guard rings)
Y_NTOP = YS + 0.8 + 0.6 + 0.65 + FW_MAX      # NMOS Activ tops
CH = Channel(Y_NTOP + 1.8)
Y_PBOT = CH.top + 1.8                        # PMOS Activ bottoms
Y_NTAP = Y_PBOT + FW_MAX + 0.65 + 0.9        # the NWell tie bar (1 um)
Y_RTOP = Y_NTAP + 1.0 + 1.6 + 0.8            # top of the guard rings
NW_Y1 = Y_PBOT - 0.7       # the NWell 0.7 um below the PMOS Activ (NW.c1: 0.62): a and b drop past it

REGIONS = {}
REGION_FW = {}       # slice -> its tallest PMOS finger, where less than FW_MAX
Y_TAP = {}           # slice -> y of its NWell tie bar


def region(name, x1, x2, wells=None):
    """A guard-ringed slice of the strip: substrate ring; NWells over the PMOS row, each with its tie
    bar (ntap1) on top, as close over the slice's tallest PMOS finger as the op-amp's (a switch slice's
    well ends low: the group lines that leave the strip upward pass little well).  wells: [(x from,
    x to, net)]; the default one well on vdd, its tie bar's Metal1 reaching the slice's first edge
    lane."""
    guard_ring(x1, YS, x2, Y_RTOP)
    y_tap = Y_TAP[name] = Y_PBOT + REGION_FW.get(name, FW_MAX) + 0.65 + 0.9
    bars = {}
    for (xa, xb, net) in wells or [(x1 + 2.0, x2 - 2.0, "vdd")]:
        rect("NWell", xa, NW_Y1, xb, y_tap + 1.0 + 0.8)
        place(pcell("ntap1", w="1u", l=f"{round(xb - xa - 1.0, 2):.2f}u"), xa + 0.5, y_tap + 1.0, 3)
        bars[net] = (xa + 0.6, xb - 0.6)
    if wells is None:
        bars["vdd"] = (x1 + 1.3, x2 - 2.6)
    for net, (xa, xb) in bars.items():
        rect("Metal1", xa, y_tap + 0.15, xb, y_tap + 0.85)
    REGIONS[name] = (x1, x2)
    return bars


def row_cover(name, x1, x2):
    """ThickGateOx over both rows of a slice (every device here is sg13_hv)."""
    rect("ThickGateOx", x1, Y_NTOP - FW_MAX - 0.9, x2, Y_NTOP + 1.0)
    rect("ThickGateOx", x1, Y_PBOT - 1.0, x2, Y_PBOT + REGION_FW.get(name, FW_MAX) + 1.2)


def edge_lanes(x1):
    """The four free lanes at a slice's left (inside its ring): ties and lines that pass the rows."""
    return [x1 + 1.6 + 0.6 * k for k in range(4)]


def ties(name, x, channel_tracks, vdd=True):
    """vdd from the NWell tie bar and vss from the ring's lower bar, down and up to their tracks."""
    if vdd:
        drop_to(channel_tracks, x, Y_TAP[name] + 0.5, "vdd", "Metal1")
    drop_to(channel_tracks, x + 0.6, YS + 0.4, "vss", "Metal1")


# ------------------------------------------------------------------------------------------------
# Switch cells (capbank_sw) for one bank: returns {group: (x of its line to the bus)}
def switch_cells(bank, x, cw, com, hot, upward, reverse=False):
    """reverse: the groups' cells from the largest group's to the 1-unit group's (left to right)."""
    widths, scope = switch_widths(cw, bank_overrides("X" + bank.rstrip("_")))
    lines = {}
    fw_p = 0.0
    for k in (reversed(range(len(widths))) if reverse else range(len(widths))):
        wn, wr = widths[k]
        found, ports = switch_cell_devices(wn, scope, wr)
        # capbank_sw as it stands: its NMOS in the lower row, its PMOS over them, in its own order; the
        # net of the group's plates (top) on loc2, its inner nets (cb, ...) on loc1 and loc3
        inner = sorted({n for dev in found for n in dev[1:4]} - set(ports))
        if len(inner) > 2 or ports != ["hot", "top", "com", "c", "vdd", "vss"]:
            sys.exit(f"capbank_sw has ports {ports} and inner nets {inner}: the strip draws hot top com c vdd vss and two inner nets")
        if any(dev[8] != ("vdd" if dev[4] == "p" else "vss") for dev in found):
            sys.exit("capbank_sw has a body off vdd (PMOS) or vss (NMOS): its well plan is not drawn here")
        owner = f"{bank}{k}"
        tracks = CH.at(owner, {"top": "loc2", **dict(zip(inner, ("loc1", "loc3")))})
        nets = {"hot": hot, "com": com, "c": f"c{k}", "top": "top", "vdd": "vdd", "vss": "vss", **{n: n for n in inner}}
        xn = xp = x
        prev = {}            # row -> (its last device, that device's gate net, its gate drop left out)
        cb_gate = None       # the PMOS selecting gate on an inner net: joined to that net's PMOS drain
        # the selecting gates (a pin on hot) first, both rows from the cell's left edge, their hot
        # drops in the first lanes (0.6 um apart, the rest of the cell's drops 1.2 um or more away
        # wherever their spans meet): the least coupling from hot to the cell's other nets
        found.sort(key=lambda dev: "hot" not in dev[1:4])
        for kind_row in ("n", "p"):
            row = [dev for dev in found if dev[4] == kind_row]
            for i, (name, d, g, s, kind, w, l, ng, body) in enumerate(row):
                after = row[i + 1][2] if i + 1 < len(row) else None
                # a selecting gate (drain on hot): its Activ moved right so that the hot drop's lane
                # (lane 0) lies left of the gate's poly and strap, and with an odd ng its drains are
                # the even strips, the first next to that lane: the hot drop and drain bar cross no
                # gate (on c or cb) where the device has one finger
                shift = 0.6 if d == "hot" else 0.0
                m = Mos(kind, w, l, ng, xn if kind == "n" else xp, Y_NTOP if kind == "n" else Y_PBOT, +1 if kind == "n" else -1,
                        shift=shift, flip=(d == "hot" and ng % 2 == 1))
                if kind == "p":
                    fw_p = max(fw_p, m.fw)
                order = ("dsg" if d == "hot" else "sdg") if "hot" in (d, s) else "gds"
                # gates on one net next to each other in a row share one drop (their straps joined
                # on Metal1), the next device's where the first is a selecting gate (its gate's drop
                # then runs 1.8 um from the PMOS selecting gate's drop on top, not 0.6 um); the
                # PMOS selecting gate (on cb) reaches cb's PMOS drain by a Metal2 jumper: fewer
                # drops of c and cb cross the hot track (hot = a or b)
                skip = ""
                last = prev.get(kind)
                joined = last is not None and last[1] == g and g not in ("hot", "top")
                if joined and not last[2]:
                    skip = "g"
                if d == "hot" and (after == g or (kind == "p" and g in inner)):
                    skip = "g"
                m.wire(tracks, nets[d], nets[g], nets[s], order, skip)
                if joined:
                    rect("Metal1", last[0].gx - 0.2, m.gy - 0.13, m.gx + 0.2, m.gy + 0.13)
                if kind == "p" and d == "hot" and g in inner:
                    cb_gate = (m, g)
                elif kind == "p" and cb_gate and d == cb_gate[1]:
                    # Metal2 from the selecting gate's strap, below it toward the channel, to this
                    # drain's drop
                    gm = cb_gate[0]
                    yj = gm.gy - 0.62
                    dx = m.lane(order.index("d"))
                    via(gm.gx, gm.gy, "Metal1", "Metal2")
                    rect("Metal2", gm.gx - 0.15, yj - 0.15, gm.gx + 0.15, gm.gy + 0.15)
                    rect("Metal2", gm.gx - 0.15, yj - 0.15, dx + 0.15, yj + 0.15)
                    via(dx, yj, "Metal2", "Metal3")
                    cb_gate = None
                prev[kind] = (m, g, skip == "g")
                if kind == "n":
                    xn += slot_width(kind, w, l, ng, shift)
                else:
                    xp += slot_width(kind, w, l, ng, shift)
        xe = max(xn, xp)
        # an out line (Metal3) between a code drop from the NMOS row and a plate drop (top) from the
        # PMOS row where nothing else lies between them: a selected group's plate is on hot
        own = [(xl_, y1, y2, who.split(":")[-1]) for (xl_, y1, y2, who) in M3_LINES if who.split(":")[0] == owner]
        for (xc, c1, c2, net) in own:
            if net != f"c{k}" or c1 > CH.y["loc2"]:
                continue
            for (xt, t1, t2, net2) in own:
                if net2 == "top" and 1.7 < xc - xt < 3.1 and t2 > CH.y["out"] and not any(
                        xt < xo < xc and o1 < CH.y["out"] < o2 for (xo, o1, o2, _) in own):
                    xs = round(min((xt + xc) / 2, xt + 0.9) / 0.05) * 0.05
                    ys1, ys2 = CH.y["loc2"] + 0.45, min(c2, t2) - 0.45
                    rect("Metal3", xs - 0.15, ys1, xs + 0.15, ys2)
                    via(xs, CH.y["out"], "Metal3", "Metal4")
                    M3_LINES.append((xs, ys1, ys2, f"{owner}:out"))
                    USED[("out", None)].append(xs)
        # the group's line to its bus: a free lane at the cell's right end, through the PMOS row (C1,
        # upward) or the NMOS row (C2, downward)
        xl = xe + 0.6
        yend = Y_RTOP + 0.6 if upward else YS - 0.6
        drop_to(tracks, xl, yend, "top", "Metal3")
        if upward:
            # through the PMOS row the line runs over a wider Metal2 strip on com (out), which keeps
            # the well (vdd) off the group's plates
            rect("Metal2", xe - 0.3, Y_PBOT - 1.8, xe + 1.75, yend - 0.4)
        lines[k] = xl
        x = xe + 1.2
    REGION_FW[f"{bank[:2]} switches"] = fw_p
    return lines, x


# ------------------------------------------------------------------------------------------------
# The op-amp (cells/opamp.spice), in its own guard ring
def opamp(x):
    devs, cc, rz = opamp_devices()
    if devs["1"][7] != devs["2"][7] or any(dev[7] != ("vdd" if dev[3] == "p" else "vss")
                                           for name, dev in devs.items() if name not in ("1", "2")):
        sys.exit("the op-amp's bodies differ from the drawn wells (pair: one well of its own; other PMOS: vdd)")
    net = {"tail": "tail", "d1": "d1", "x": "x", **opamp_nets()}
    own = {"tail": "loc1", "d1": "loc2", "x": "loc3"}
    if net["inn"] != "out":
        own[net["inn"]] = "loc4"       # the inverting input on a net of its own (the offset trim's inn)
    if net["inp"] != "b" or net["out"] != "oa" or net["inn"] not in ("out", "inn") or \
            any(net[p] != p for p in ("vbp", "pd", "vdd", "vss")):
        sys.exit(f"the op-amp's nets {net} (cells/{NAME}.spice, XOA) are not the follower this strip draws")
    tracks = CH.at("opamp", own)

    def merged(*names):
        """Parallel devices of the schematic drawn as one (LVS adds parallel widths)."""
        d, g, s, kind, w, l, ng, b = devs[names[0]]
        return d, g, s, kind, sum(devs[n][4] for n in names), l, sum(devs[n][6] for n in names), b

    def half(name):
        d, g, s, kind, w, l, ng, b = devs[name]
        return d, g, s, kind, w / 2, l, ng // 2, b

    def finger(name):
        d, g, s, kind, w, l, ng, b = devs[name]
        return d, g, s, kind, w / ng, l, 1, b

    # PMOS row.  Input pair common-centroid A B B A (A = M1 on inn, B = M2 on inp): a gradient across
    # the row moves both devices alike, so it adds no offset; a dummy finger at each end gives the
    # outer fingers the same neighbours as the inner ones.
    # The pair's NWell is its own, on its body net (opamp.spice: tail), apart from the vdd well of M5
    # and M7 by a spacer slot whose lanes carry the two wells' ties.
    prow = [("dummy", finger("1")), ("A", half("1")), ("B", half("2")), ("B", half("2")), ("A", half("1")),
            ("dummy", finger("1")), ("spacer", None), ("M5", merged("5a", "5b")), ("M7", merged("7a", "7b", "7c", "7d"))]
    pair_body = devs["1"][7]
    # NMOS row.  Mirror interdigitated M3 M4 M3 M4 (halves of one finger each), dummies at the ends,
    # so both mirror halves see the same surroundings and the same mean position; then M6; then the
    # power-down pulls (gate pd, source vss: MPt, MPd, MPx, MPo, drains on tail, d1, x and the output
    # oa), in the NMOS row's free length under M5 and M7 (the PMOS row sets the slice's width), tail's
    # first and oa's last: the tail and d1 tracks, which would end at the mirror, grow the least.  Their
    # gates are joined on Metal1 and taken up to the pd track (Metal5, with the codes) by one drop,
    # which b passes on a bridge like a code drop.
    pulls = {dev[0]: name for name, dev in devs.items() if dev[1] == "pd"}
    if sorted(pulls) != sorted(["tail", "d1", "x", "out"]) or any(devs[n][2] != "vss" for n in pulls.values()):
        sys.exit(f"the op-amp's power-down devices {pulls} are not four pulls from tail, d1, x and out to vss")
    nrow = [("dummy", finger("3")), ("M3", half("3")), ("M4", half("4")), ("M3", half("3")), ("M4", half("4")),
            ("dummy", finger("3")), ("M6", devs["6"])] + [("M" + pulls[d], devs[pulls[d]]) for d in ("tail", "d1", "x", "out")]
    # every device of the schematic drawn: the pair and the mirror in halves, M5 and M7 merged
    drawn = {"1", "2", "3", "4", "5a", "5b", "6", "7a", "7b", "7c", "7d"} | set(pulls.values())
    if drawn != set(devs):
        sys.exit(f"the op-amp's devices {sorted(set(devs) - drawn)} (cells/opamp.spice) are not drawn here")
    ends, spacer = [], None
    for row, yref, toward in ((prow, Y_PBOT, -1), (nrow, Y_NTOP, +1)):
        xx = x
        gate_pd = None               # the last power-down pull drawn: the next one's gate joins its strap
        for name, dev in row:
            if name == "spacer":
                spacer = (xx, xx + 4.8)              # wide enough for NBL.c between the two wells' ties
                xx += 4.8
                continue
            d, g, s, kind, w, l, ng, b = dev
            m = Mos(kind, w, l, ng, xx, yref, toward)
            if name == "dummy":
                m.dummy(tracks, net[pair_body] if kind == "p" else "vss")
            elif g == "pd" and gate_pd is not None:
                m.wire(tracks, net[d], net[g], net[s], skip="g")
                rect("Metal1", gate_pd.gx - 0.2, m.gy - 0.13, m.gx + 0.2, m.gy + 0.13)
            else:
                m.wire(tracks, net[d], net[g], net[s])
            if g == "pd":
                gate_pd = m
            xx += slot_width(kind, w, l, ng)
        ends.append(xx)
    return max(ends), cc, rz, tracks, spacer, net[pair_body]


# ------------------------------------------------------------------------------------------------
# Column plan of both banks (49 columns of 8 units; column 0 holds the four smallest groups' units)
NCOL, NROW = 49, 8
MIXED = ["g0", "g1", "g1", "g2", "g2", "g2", "g2", "g8"]      # column 0, from the row next to the strip


def column_plan():
    """The group of each column.  The centre column is the 137 group's 17th; pairs of columns at equal
    distance from the centre carry one group each, so every binary group's centroid sits on the
    centre column; the pairs of the 16, 32, 64, 128 and 137 groups alternate (interleaved) along the
    row, so a gradient of second order also falls alike on them.  Column 0 holds the 1, 2 and 4
    groups and the 137 group's 137th unit, column 48 the 8 group: the small groups take the only
    place left off-centre (their share of the total is 2%)."""
    plan = [None] * NCOL
    c = NCOL // 2
    plan[c], plan[0], plan[NCOL - 1] = 8, "mix", 3
    pairs = {4: 1, 5: 2, 6: 4, 7: 8, 8: 8}
    order = sorted(((j + 0.5) / n, -k, k) for k, n in pairs.items() for j in range(n))
    for d, (_, _, k) in enumerate(order, 1):
        plan[c - d] = plan[c + d] = k
    counts = [sum(NROW for p in plan if p == k) + MIXED.count(f"g{k}") for k in range(9)]
    if counts != GROUPS or None in plan:
        sys.exit(f"the column plan holds {counts} units in the groups, capbank_d {GROUPS}: not drawn")
    return plan


PLAN = column_plan()
# Where each stage's C2 array lies (Maulden architecture, "Layout, revision 5"): "right", below the strip
# right of the Miller capacitor, its buses under the strip (the Q = 1.932 stage's small C2 array, whose
# bounding box its C1 array sets); "under", below the resistor chain and the Miller capacitor, within the
# C1 array's width (a stage whose C2 array is near as wide as its C1 array): the array mirrored (its
# column plan reversed: the mixed column, the small groups', at the right end) and the C2 slice's cells
# from the largest group's to the 1-unit group's, so that each group's bus is as long as in "right"
# (within 2 um; the fixed units' shorter); its switch lines run down past the resistor chain and the Miller capacitor (about 56 um more
# of Metal4 on each selected group, the same for every group)
FLOORPLAN = {"biquad_q052": "under", "biquad_q193": "right", "biquad_q071": "under"}
HOT = 9              # the always-selected units' "group": their plates on hot, their bus the tenth
FIXED_MAX = {"C1": 32, "C2": 32}  # the counts this floorplan draws (two or four fixed columns of NROW units)


def bank_plan(f):
    """The columns of one bank with f always-selected units (Maulden architecture, "Fixed units"): none
    added for f = 0; otherwise two columns, one on each side of the centre column, so that every
    switched group keeps its centroid on the centre column.  A fixed column is a list, row by row, of
    HOT (a fixed unit) or None (a dummy unit, its plate on com): floor(f/2) fixed units in the left
    column and the rest in the right one, each run centred on the array's middle rows (the left run
    rounds down and the right up, so two odd runs of equal length centre each other in y); the slots
    left over hold dummy units, which keep the array whole (every unit the same neighbours).  The fixed
    units' centroid is on the array's centre for even f and 1/f of a pitch beside it in x for odd f
    (and within half a pitch in y where the runs differ), printed with the groups'."""
    if f == 0:
        return list(PLAN)
    pairs = -(-f // (2 * NROW))            # fixed columns on each side: one, or two past 2 NROW units
    counts = [f // (2 * pairs) + (1 if k < f % (2 * pairs) else 0) for k in range(2 * pairs)]
    cols = []
    for k, c in enumerate(counts):
        lo = (NROW - c) // 2 if k % 2 == 0 else (NROW - c + 1) // 2
        cols.append([HOT if lo <= r < lo + c else None for r in range(NROW)])
    c = NCOL // 2
    left, right = cols[0::2], cols[1::2]   # left columns outward from the centre, right ones likewise
    return PLAN[:c] + left[::-1] + [PLAN[c]] + right + PLAN[c + 1:]


def unit_group(p, r):
    """The group of row r of a column: a switched group (0..8), HOT, or None (a dummy unit)."""
    if p == "mix":
        return int(MIXED[r][1:])
    return p[r] if isinstance(p, list) else p


def centroids(plan, pitch):
    """Each group's centroid (um) from the array's centre, x and y (the fixed units as HOT)."""
    units = {}
    for i, p in enumerate(plan):
        for r in range(NROW):
            k = unit_group(p, r)
            if k is not None:
                units.setdefault(k, []).append((i * pitch, r * pitch))
    cx, cy = (len(plan) - 1) * pitch / 2, (NROW - 1) * pitch / 2
    return {k: (sum(u[0] for u in v) / len(v) - cx, sum(u[1] for u in v) / len(v) - cy, len(v)) for k, v in units.items()}


M4_LINES = []        # (x, y1, y2, what): Metal4 verticals of the bus channels


def m4_vertical(x, y1, y2, what, via_at=()):
    rect("Metal4", x - 0.2, min(y1, y2) - 0.15, x + 0.2, max(y1, y2) + 0.15)
    for y in via_at:
        via(x, y, "Metal3", "Metal4")
    M4_LINES.append((x, min(y1, y2), max(y1, y2), what))


def bank(tag, side, pitch, x0, y0, toward, plan, dummy_units):
    """One bank's unit array (plan: its columns, bank_plan).  toward = -1: the strip is below (C1; rows
    go up from y0), +1: above (C2; rows go down from y0).  Returns {group: [x of its landing]} (the
    fixed units' as HOT), y of the landings, plane box."""
    cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
    t = shapes_of(cell, "TopMetal1")[0]
    toff, tw = t.left, t.width()
    gap = strip_gap(toff)
    up = -toward                           # +1: rows go up

    def unit_y(r):                         # MIM lower edge of row r
        return y0 + r * pitch if up > 0 else y0 - r * pitch

    ncol = len(plan)
    for i, p in enumerate(plan):
        for r in range(NROW):
            k = unit_group(p, r)
            what = "bank" if k not in (HOT, None) else "fixed units" if k == HOT else "fixed-column dummies"
            cmim(side, side, x0 + i * pitch, unit_y(r), f"{tag} {what}")
    # plates of one group joined along the column on TopMetal1
    def join(i, r1, r2):
        ya, yb = unit_y(min(r1, r2, key=lambda r: unit_y(r))), unit_y(max(r1, r2, key=lambda r: unit_y(r)))
        rect("TopMetal1", x0 + i * pitch + toff, ya + toff, x0 + i * pitch + toff + tw, yb + toff + tw)

    land = {}
    edge = unit_y(0) + (0 if up > 0 else side)         # row 0's MIM edge toward the strip
    ring = pitch if dummy_units else gap + STRIP_W     # the dummies' depth beyond the array
    y_land = edge - up * (ring + 0.6 + 1.0 + 2.0)      # TopMetal2 to TopMetal1 landing, beyond the plane
    y_m4 = y_land - up * 2.2                           # TopMetal1 down to Metal4 beside it

    def lead(x, r, k, jog_to=None):
        """TopVia2 on row r's plate at x, TopMetal2 (a jog to jog_to first) to the landing."""
        yc = unit_y(r) + side / 2
        via(x, yc, "TopMetal1", "TopMetal2")
        xt = x if jog_to is None else jog_to
        if jog_to is not None:
            rect("TopMetal2", min(x, xt) - 1.0, yc - 1.0, max(x, xt) + 1.0, yc + 1.0)
        rect("TopMetal2", xt - 1.0, min(yc, y_land) - 1.0, xt + 1.0, max(yc, y_land) + 1.0)
        via(xt, y_land, "TopMetal1", "TopMetal2")
        rect("TopMetal1", xt - 0.95, min(y_land, y_m4) - 0.95, xt + 0.95, max(y_land, y_m4) + 0.82)
        via(xt, y_m4, "Metal4", "TopMetal1")
        land.setdefault(k, []).append(xt)

    fixed_columns = []
    for i, p in enumerate(plan):
        xc = x0 + i * pitch + side / 2
        if isinstance(p, list):
            # a fixed column: its run of fixed units joined and led to the hot bus like a group's
            # column; its dummy units (None) are joined after the edge dummies are drawn (below), in
            # runs from the array's ends, each run tied to the edge dummies' ring on its side (com)
            rows = [r for r in range(NROW) if p[r] == HOT]
            if rows:
                join(i, rows[0], rows[-1])
                lead(xc, rows[0], HOT)
            fixed_columns.append((i, rows))
        elif p != "mix":
            join(i, 0, NROW - 1)
            lead(xc, 0, p)
        else:
            lead(xc, 0, 0)
            join(i, 1, 2)
            join(i, 3, 6)
            # beside the array on the mixed column's side (the first column's left, or the last's right)
            xl, out = mixed_leads(plan, x0, pitch, side, ring)
            lead(xc, 1, 1, xl)
            lead(xc, 3, 2, xl + out * 4.2)
            lead(xc, 7, 8, xl + out * 8.4)
    # edge dummies
    xa, xb = x0, x0 + (ncol - 1) * pitch + side
    ya, yb = min(unit_y(0), unit_y(NROW - 1)), max(unit_y(0), unit_y(NROW - 1)) + side
    if dummy_units:
        # full units at the array's pitch all round, their plates joined into one ring on TopMetal1
        # and tied to the bottom plate (com) at the corners: shorted, they only keep the outer units'
        # surroundings like the inner ones'
        spots = [(x0 + i * pitch, y) for i in range(-1, ncol + 1) for y in (ya - pitch, yb - side + pitch)]
        spots += [(x, ya + r * pitch) for r in range(NROW) for x in (x0 - pitch, xb - side + pitch)]
        for (x, y) in spots:
            cmim(side, side, x, y, f"{tag} dummy units")
        lo, hi = x0 - pitch + toff, xb + pitch - side + toff + tw
        for y in (ya - pitch + toff, yb + pitch - side + toff):
            rect("TopMetal1", lo, y, hi, y + tw)
        for x in (x0 - pitch + toff, xb + pitch - side + toff):
            rect("TopMetal1", x, ya - pitch + toff, x + tw, yb + pitch - side + toff + tw)
        ring_y = (ya - pitch + toff + tw / 2, yb + pitch - side + toff + tw / 2)     # TopMetal1 ring, low and high side
        box = (x0 - pitch - 2.4, ya - pitch - 0.6, xb + pitch + 2.4, yb + pitch + 0.6)
        yl, yh = ya - pitch + toff + tw / 2, yb + pitch - side + toff + tw / 2
        tie_at = [(lo - 1.6, yl), (hi + 1.6, yh)]
        rect("TopMetal1", lo - 2.42, yl - 0.82, lo + 1.0, yl + 0.82)
        rect("TopMetal1", hi - 1.0, yh - 0.82, hi + 2.42, yh + 0.82)
    else:
        # narrow MIM strips (the least MIM that gives the outer units a MIM neighbour: rule MIM.gR's
        # budget, design review D3), their top plates on one TopMetal1 ring tied to com at two corners
        g, ws = gap, STRIP_W
        cmim(xb - xa, ws, xa, ya - g - ws, f"{tag} edge strips")
        cmim(xb - xa, ws, xa, yb + g, f"{tag} edge strips")
        cmim(ws, yb - ya, xa - g - ws, ya, f"{tag} edge strips")
        cmim(ws, yb - ya, xb + g, ya, f"{tag} edge strips")
        c = ws / 2
        ring_y = (ya - g - c, yb + g + c)
        lo, hi = xa - g - c - 0.82, xb + g + c + 0.82
        for y in (ya - g - c, yb + g + c):
            rect("TopMetal1", lo, y - 0.82, hi, y + 0.82)
        for x in (xa - g - c, xb + g + c):
            rect("TopMetal1", x - 0.82, ya - g - c - 0.82, x + 0.82, yb + g + c + 0.82)
        box = (xa - g - ws - 0.6 - 2.5, ya - g - ws - 0.6, xb + g + ws + 0.6 + 2.5, yb + g + ws + 0.6)
        tie_at = [(xa - g - c - 2.5, yb + g + c), (xb + g + c + 2.5, yb + g + c)]
        rect("TopMetal1", tie_at[0][0] - 0.82, yb + g + c - 0.82, lo + 1.0, yb + g + c + 0.82)
        rect("TopMetal1", hi - 1.0, yb + g + c - 0.82, tie_at[1][0] + 0.82, yb + g + c + 0.82)
    # the fixed columns' dummy units: each run from an end row, its plates joined on TopMetal1 and
    # carried over the gap onto the ring's TopMetal1 on that side (shorted, like the ring's dummies)
    for i, rows in fixed_columns:
        runs = [(0, rows[0] - 1), (rows[-1] + 1, NROW - 1)] if rows else [(0, NROW - 1)]
        for (r1, r2) in runs:
            if r1 > r2:
                continue
            join(i, r1, r2)
            for r in {r1, r2} & {0, NROW - 1}:
                yp = unit_y(r) + toff + tw / 2
                yr = ring_y[0] if yp < (ya + yb) / 2 else ring_y[1]
                rect("TopMetal1", x0 + i * pitch + toff, min(yp, yr), x0 + i * pitch + toff + tw, max(yp, yr))
    for (x, y) in tie_at:
        via(x, y, "Metal5", "TopMetal1")
    rect("Metal5", *box)
    return land, y_m4, box


BUS_PITCH = 2.4      # group buses' pitch (um): a bus (0.5 um), a com shield (0.3 um) halfway, spaces 0.8 um


def bus_ys(y_near, away, fixed=False):
    """Bus of each group: the 1-unit group's next to the strip, the 137 group's farthest (the groups
    with most columns then cross the fewest switch lines); the fixed units' bus (HOT), where there is
    one, beyond the 137 group's: only the two fixed columns' landings reach it from the array, and
    only the hot line from the strip.  Buses lie BUS_PITCH apart, a com shield halfway between
    neighbours and one beyond each end bus (bus_channel)."""
    return {k: y_near + away * BUS_PITCH * k for k in range(HOT + 1 if fixed else HOT)}


def landings(plan, x, pitch, side, ring):
    """(x, group) of the array's landings when its first column is at x: a column's at its middle, the
    mixed column's 1, 2 and 137 groups' beside the array, a fixed column's (if it holds any fixed
    unit) on HOT."""
    cols = []
    for i, p in enumerate(plan):
        if isinstance(p, list):
            if HOT in p:
                cols.append((x + i * pitch + side / 2, HOT))
        elif p != "mix":
            cols.append((x + i * pitch + side / 2, p))
    xl, out = mixed_leads(plan, x, pitch, side, ring)
    return cols + [(x + plan.index("mix") * pitch + side / 2, 0)] + [(xl + out * 4.2 * j, k) for j, k in enumerate((1, 2, 8))]


def mixed_leads(plan, x, pitch, side, ring):
    """The mixed column's first jogged lead (x) beside the array, and the side it lies on (-1: left of the
    first column, where the column plan puts the mixed column; +1: right of the last, in a mirrored
    array, FLOORPLAN)."""
    if plan.index("mix") == 0:
        return x - ring - 3.0, -1
    return x + (len(plan) - 1) * pitch + side + ring + 3.0, +1


def clear_x0(x0, pitch, side, ring, lines, ys, plan, across=()):
    """The array's first x from x0 whose landings' Metal4 verticals keep clear of the switch lines'
    (and the hot line's) where their spans meet (a column's runs from the far side to its bus, a
    switch line's from the strip to its own: they meet when the switch line's bus lies beyond the
    column's), and of the verticals in across, which run past every bus (the C1 plane's drop to out)."""
    far = lambda k, kk: abs(ys[kk] - ys[0]) > abs(ys[k] - ys[0])
    for step in range(400):
        x = x0 + 0.05 * step
        lands = landings(plan, x, pitch, side, ring)
        if all(abs(a - lines[kk]) >= 0.8 for a, k in lands for kk in lines if far(k, kk)) and \
                all(abs(a - e) >= 0.8 for a, _ in lands for e in across):
            return x
    sys.exit("no place for the array clear of the switch lines")


def bus_channel(lands, y_m4, lines, y_line_end, ys, what, x_com):
    """Group buses (Metal3, one per group, and the fixed units' on hot) between an array's landings and
    its switch lines (and hot line); each landing and switch line reaches its bus on a Metal4
    vertical.  A shield on com (Metal3) lies between each two neighbouring buses and beyond the end
    ones (design review H2): a bus's neighbours are shields, whatever the code, so a selected group's
    bus sees the same load whether its neighbours are selected or parked; every shield runs the
    channel's length and reaches com's Metal4 vertical at x_com.  Returns the shields' y, where the
    com vertical gets its vias."""
    spans = [lands.get(k, []) + [lines[k]] for k in lines]
    x1, x2 = min([x_com] + [min(xs) for xs in spans]) - 0.3, max([x_com] + [max(xs) for xs in spans]) + 0.3
    step = BUS_PITCH / 2
    shields = sorted({round(y + d, 3) for y in ys.values() for d in (-step, step)})
    for y in shields:
        hline("Metal3", x1, x2, y, 0.3)
    for k in sorted(lines):
        y = ys[k]
        xs = lands.get(k, []) + [lines[k]]
        tag = "hot" if k == HOT else f"g{k}"
        hline("Metal3", min(xs) - 0.3, max(xs) + 0.3, y, 0.5)
        for x in lands.get(k, []):
            near = 0 < abs(x - lines[k]) < 0.8
            m4_vertical(x, y_m4, y, f"{what} column:{tag}", via_at=() if near else (y,))
            if near:
                # a landing beside its own group's switch line (one from each side of the bus): one
                # Metal4 piece at the bus, so no notch under Metal4's least space (M4.b) between them,
                # on the switch line's via alone (two would overlap or crowd: V3.a, V3.b)
                rect("Metal4", min(x, lines[k]) - 0.2, y - 0.15, max(x, lines[k]) + 0.2, y + 0.15)
        m4_vertical(lines[k], y_line_end, y, f"{what} switch:{tag}", via_at=(y_line_end, y))
    return shields


# ------------------------------------------------------------------------------------------------
# Resistor chain: R1 and R2 as NSEG equal rppd segments, one length, one orientation (along x), in
# series as a serpentine, with a dummy segment at each end (both its ends on vss, the guard ring): the
# outer active segments see the same neighbours as the inner ones, so R2/R1 = n2/n1 holds.
def resistors(x_right, y_top):
    """The chain's right ends at x_right, its top segment's top at y_top.  Returns the taps' points."""
    seg = pcell("rppd", w="0.5u", l=f"{LSEG:.2f}u", b=0)
    pitch = 2.0
    n = NSEG + 2
    ys = [y_top - 0.5 - pitch * (n - 1 - j) for j in range(n)]   # body bottoms, j = 0 the lower dummy
    xl = x_right - LSEG
    for y in ys:
        place(seg, x_right, y, 1)               # turned: the body runs from x_right - LSEG to x_right

    ends = shapes_of(seg, "Metal1")                 # the contact pads, PCell's bottom end first
    lo, hi = min(ends, key=lambda e: e.bottom), max(ends, key=lambda e: e.bottom)

    def pad(j, right):
        """Centre of a segment's end pad (turned by 90 degrees: PCell (x, y) -> (x_right - y, y_j + x))."""
        e = lo if right else hi
        return x_right - (e.bottom + e.top) / 2, ys[j] + (e.left + e.right) / 2

    def join(j1, j2, right):
        (x, y1), (_, y2) = pad(j1, right), pad(j2, right)
        rect("Metal1", x - 0.18, y1 - 0.23, x + 0.18, y2 + 0.23)

    # active segments 1..NSEG: in at segment 1's right end; pairs joined at alternate ends
    for j in range(1, NSEG):
        join(j, j + 1, right=(j % 2 == 0))
    taps = {"in": pad(1, True), "a": pad(V["n1"], True), "b": pad(NSEG, True)}
    assert V["n1"] % 2 == 0 and NSEG % 2 == 0, "the taps sit at the right ends"
    # ring round the chain; the dummies' ends onto it
    rx1, rx2 = xl - 0.43 - 3.0, x_right + 0.43 + 6.4
    ry1, ry2 = ys[0] - 2.5, ys[-1] + 0.5 + 2.5
    guard_ring(rx1, ry1, rx2, ry2)
    for j in (0, n - 1):
        (xa, y), (xb, _) = pad(j, False), pad(j, True)
        rect("Metal1", rx1 + 0.4, y - 0.23, xa + 0.215, y + 0.23)
        rect("Metal1", xb - 0.215, y - 0.23, rx2 - 0.4, y + 0.23)
    return taps, (rx1, ry1, rx2, ry2)


def offset_resistor(words, lanes=None, tracks=None, y_high=None):
    """The offset trim's resistor Ro (the stage's XRo line: rppd from out to the op-amp's inverting input,
    Maulden architecture, "Modes"; design review H4), standing (its body along y) below the op-amp's
    slice, under the slice's right lanes 2 and 3, below the nulling resistor's row (its lowest layer at
    y_high), over the Miller capacitor: its upper end climbs lane 2, its lower end, by a Metal1 jog,
    lane 3, to the tracks of its two nets.  Its inverting-input end also takes the port label (inn).
    With no lanes given, only its PCell's height (um), which the floorplan leaves free for it."""
    nets, p = words[1:3], params(words)
    if words[3] != "vss" or words[4] != "rppd" or set(nets) != {"out", "inn"}:
        sys.exit(f"cells/{NAME}.spice's XRo {words[1:5]} is not an rppd from out to inn with its body on vss")
    w, l = (round(ev(p[k], {}) * 1e6, 3) for k in ("w", "l"))
    cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    ends = shapes_of(cell, "Metal1")
    lo, hi = min(ends, key=lambda e: e.bottom), max(ends, key=lambda e: e.bottom)
    if not (abs(lo.center().x - hi.center().x) < 1e-6):
        sys.exit("the rppd PCell's two ends are not above one another")
    box = cell.dbbox()
    if lanes is None:
        return box.height()
    x = lanes[2] - lo.center().x                   # the PCell's origin: its ends' centres on lane 2
    y = y_high - 0.5 - box.top                     # its outermost layer 0.5 um below the nulling resistor's
    place(cell, x, y)
    (xu, yu), (xl, yl) = (lanes[2], y + hi.center().y), (lanes[2], y + lo.center().y)
    rect("Metal1", lanes[3] - 0.2, yl - 0.2, xl + 0.2, yl + 0.2)
    upper, lower = nets[1], nets[0]                # out is the first node: the lower end
    drop_to(tracks, lanes[2], yu, upper, "Metal1")
    drop_to(tracks, lanes[3], yl, lower, "Metal1")
    label("Metal1", xu, yu, "inn")


def check_lines(lines, layer, pitch):
    """Verticals of one layer from different nets must keep their space where their spans meet."""
    bad = []
    for i, (x1, a1, b1, w1) in enumerate(lines):
        for (x2, a2, b2, w2) in lines[i + 1:]:
            if abs(x1 - x2) < pitch and a1 < b2 + 0.5 and a2 < b1 + 0.5 and w1.split(":")[-1] != w2.split(":")[-1]:
                bad.append(f"{w1} at x {x1:.2f} and {w2} at x {x2:.2f}")
    if bad:
        sys.exit(f"{layer} verticals clash: " + "; ".join(bad[:8]))


def main():
    # the strip: C1 switches | op-amp | C2 switches, each slice in its own guard ring
    x = 0.0
    c1_x1 = x
    c1_lines, x = switch_cells("C1_", x + 7.2, S1, "out", "a", upward=True)
    c1_x2 = math.ceil((x + 2.4) / 1.2) * 1.2
    region("C1 switches", c1_x1, c1_x2)
    op_x1 = c1_x2 + 1.2
    op_end, cc, rz, op_tracks, spacer, body = opamp(op_x1 + 7.2)
    op_x2 = math.ceil((op_end + 7.2) / 1.2) * 1.2
    region("op-amp", op_x1, op_x2, wells=[(op_x1 + 2.0, spacer[0] + 0.6, body), (spacer[1] - 0.6, op_x2 - 2.0, "vdd")])
    # the two wells' ties, down the spacer's lanes (the PMOS row's parity: no NMOS drop shares them)
    for net, lane in ((body, spacer[0] + 1.2), ("vdd", spacer[0] + 3.6)):
        xa, xb = (spacer[0] - 0.5, lane + 0.3) if net == body else (lane - 0.3, spacer[1] + 0.5)
        rect("Metal1", xa, Y_NTAP + 0.15, xb, Y_NTAP + 0.85)
        drop_to(op_tracks, lane, Y_NTAP + 0.5, net, "Metal1")
    c2_x1 = op_x2 + 1.2
    under = FLOORPLAN[NAME] == "under"
    c2_lines, x = switch_cells("C2_", c2_x1 + 7.2, S2, "vss", "b", upward=False, reverse=under)
    c2_x2 = math.ceil((x + 2.4) / 1.2) * 1.2
    region("C2 switches", c2_x1, c2_x2)
    for name, (x1, x2) in REGIONS.items():
        row_cover(name, x1 + 6.4, x2 - 1.6)
    # ties of each slice (edge lanes 0, 1) and the lanes that leave the strip
    lanes = {name: edge_lanes(x1) for name, (x1, x2) in REGIONS.items()}
    for name, (x1, x2) in REGIONS.items():
        ties(name, lanes[name][0], CH.at(name, {}), vdd=(name != "op-amp"))
    gtracks = CH.at("strip", {})
    # right-edge lanes of the op-amp slice: x (to Rz) and oa (to Cc)
    op_right = [op_x2 - 1.6 - 0.6 * k for k in range(4)]

    # resistor chain below the C1 switches, its taps at the op-amp slice's left lanes
    taps, rbox = resistors(op_x1 + 1.6 - 2.0, YS - 6.0)
    # a and b climb lanes 0 and 3, the vss tie's lane 1 between them (a shield: little a-to-b coupling)
    for net, lane in (("a", lanes["op-amp"][0]), ("b", lanes["op-amp"][3])):
        x, y = taps[net]
        rect("Metal1", x - 0.215, y - 0.23, lane + 0.2, y + 0.23)
        drop_to(gtracks, lane, y, net, "Metal1")
    label("Metal1", *taps["in"], "in")
    # Miller capacitor and nulling resistor below the op-amp slice; the offset trim's resistor, where the
    # stage has one, stands between them (the capacitor then lower by what it needs)
    rz_y = YS - 4.5
    ro = stage_instance("XRo")
    ro_h = offset_resistor(ro) if ro is not None else 0.0
    ccx, ccy = op_x2 - 8.0 - cc["w"], min(YS - 10.0, rz_y - 0.2 - 0.5 - ro_h - 0.3) - cc["l"]
    cmim(cc["w"], cc["l"], ccx, ccy, "Miller capacitor")
    rz_right = op_right[1] - 1.5
    if rz:
        rzc = pcell("rppd", w=f"{rz['w']}u", l=f"{rz['l']}u", b=0)
        place(rzc, rz_right, rz_y, 1)
        span = rz["l"]
    else:
        # cells/opamp.spice without a nulling resistor (the Miller capacitor straight on x): drawn as
        # the cell says, a Metal1 bar where Rz would lie
        span = 10.0
        rect("Metal1", rz_right - span - 0.43, rz_y + 0.02, rz_right, rz_y + 0.48)
    # Rz's right end: x; its left end: xc, the Miller capacitor's top plate (TopMetal1)
    rect("Metal1", rz_right, rz_y + 0.02, op_right[0] + 0.2, rz_y + 0.48)
    drop_to(op_tracks, op_right[0], rz_y + 0.25, "x", "Metal1")
    xl = rz_right - span - 0.43
    via(xl + 0.215, rz_y + 0.25, "Metal1", "TopMetal1")
    rect("TopMetal1", xl + 0.215 - 0.82, ccy + cc["l"] - 2.0, xl + 0.215 + 0.82, rz_y + 0.25 + 0.82)
    # its bottom plate (Metal5): oa, by a tab to the slice's right lane
    rect("Metal5", ccx + cc["w"], ccy + cc["l"] - 3.0, op_right[1] + 0.5, ccy + cc["l"])
    via(op_right[1], ccy + cc["l"] - 1.5, "Metal3", "Metal5")
    drop_to(op_tracks, op_right[1], ccy + cc["l"] - 1.5, "oa", "Metal3")
    ro = stage_instance("XRo")
    if ro is not None:
        offset_resistor(ro, op_right, op_tracks, rz_y - 0.2)

    # the always-selected units (cells/gen_biquads.py, FIXED): two fixed columns in each bank that has
    # any, their plates on the bank's hot bus, which a hot line joins to hot in the strip: a Metal3
    # drop at the switch slice's left (clear of its edge lanes and first cell), from the a track up
    # through the PMOS row (as a group line, with its Metal2 strip and Metal4 cover on out) for C1,
    # from the b track down through the NMOS row for C2
    f1, f2 = V["f1"], V["f2"]
    if not (0 <= f1 <= FIXED_MAX["C1"] and 0 <= f2 <= FIXED_MAX["C2"]):
        sys.exit(f"fixed units ({f1}, {f2}): this floorplan draws 0..{FIXED_MAX['C1']} in C1 and 0..{FIXED_MAX['C2']} in C2")
    plan1, plan2 = bank_plan(f1), bank_plan(f2)
    if under:
        plan2 = plan2[::-1]            # mirrored: the mixed column (the small groups) at the right end
    if f1:
        c1_lines[HOT] = c1_x1 + 4.6
        drop_to(gtracks, c1_lines[HOT], Y_RTOP + 0.6, "a", "Metal3")
    if f2:
        c2_lines[HOT] = c2_x1 + 4.6
        drop_to(gtracks, c2_lines[HOT], YS - 0.6, "b", "Metal3")

    # C1 bank above the strip, its buses between
    y_bus1 = Y_RTOP + 2.0 + BUS_PITCH / 2
    toff1, tw1 = top_plate(S1)
    p1, gap1 = unit_pitch(S1, tw1, 0.1), strip_gap(toff1)
    x_mid = (c1_x1 + c2_x2) / 2
    ys1 = bus_ys(y_bus1, +1, fixed=bool(f1))
    x0 = clear_x0(x_mid - (len(plan1) * p1) / 2, p1, S1, gap1 + STRIP_W, c1_lines, ys1, plan1,
                  across=(lanes["C1 switches"][2],))
    y_land_gap = gap1 + STRIP_W + 0.6 + 1.0 + 2.0 + 2.2
    y0 = y_bus1 + BUS_PITCH * (len(ys1) - 1) + BUS_PITCH / 2 + 2.0 + y_land_gap
    land1, y_m41, box1 = bank("C1", S1, p1, x0, y0, -1, plan1, dummy_units=False)
    # com of C1 (out): the plane down to the out track, through the bus shields
    x_out = lanes["C1 switches"][2]
    shields1 = bus_channel(land1, y_m41, c1_lines, Y_RTOP + 0.6, ys1, "C1", x_out)
    via(x_out, box1[1] + 0.5, "Metal4", "Metal5")
    m4_vertical(x_out, box1[1] + 0.5, Y_RTOP + 0.6, "C1 com:out", via_at=(Y_RTOP + 0.6, *shields1))
    drop_to(gtracks, x_out, Y_RTOP + 0.6, "out", "Metal3")

    # C2 bank below the strip: right of the Miller capacitor, its buses under the strip, or (FLOORPLAN
    # "under") below the resistor chain and the Miller capacitor, its switch lines down past them
    y_bus2 = (min(rbox[1], ccy) if under else YS) - 2.0 - BUS_PITCH / 2
    p2 = unit_pitch(S2, top_plate(S2)[1], 0.05)
    ys2 = bus_ys(y_bus2, -1, fixed=bool(f2))
    x_vss = lanes["C2 switches"][3]
    if under:
        # mirrored, its mixed column's landing (the 1-unit group's) from 4 um left of that group's line,
        # at the C2 slice's right end: the small groups' buses as short as beside the array's first
        # column, the 8-unit group's column at the array's left end
        x_from = c2_lines[0] - 4.0 - ((len(plan2) - 1) * p2 + S2 / 2)
    else:
        # its first column right of the op-amp slice's right lanes (the oa, x and Ro drops): the array's
        # leftmost landings (the mixed column's jogged leads, a pitch and 11.4 um left of it) and the
        # buses' and shields' ends 0.6 um or more right of the slice's edge
        x_from = max(ccx + cc["w"] + 25.0, op_x2 + p2 + 12.3, (c2_x1 + c2_x2) / 2 - len(plan2) * p2 / 2)
    x0_2 = clear_x0(x_from, p2, S2, p2, c2_lines, ys2, plan2, across=(x_vss,))
    y0_2 = y_bus2 - BUS_PITCH * (len(ys2) - 1) - BUS_PITCH / 2 - 2.0 - (p2 + 0.6 + 1.0 + 2.0 + 2.2) - S2
    land2, y_m42, box2 = bank("C2", S2, p2, x0_2, y0_2, +1, plan2, dummy_units=True)
    # com of C2 (vss): the plane up to the C2 slice's ring, through the bus shields
    shields2 = bus_channel(land2, y_m42, c2_lines, YS - 0.6, ys2, "C2", x_vss)
    rect("Metal5", min(x_vss - 0.5, box2[0]), box2[3] - 1.4, max(x_vss + 0.5, box2[0] + 1.0), box2[3])
    via(x_vss, box2[3] - 0.7, "Metal4", "Metal5")
    m4_vertical(x_vss, box2[3] - 0.7, YS + 0.4, "C2 com:vss", via_at=shields2)
    via(x_vss, YS + 0.4, "Metal1", "Metal4")

    check_lines(M3_LINES, "Metal3", 0.59)
    check_lines(M4_LINES, "Metal4", 0.75)
    draw_tracks(CH)
    # ports on the tracks, at each track's left end (the strip's left; vbp's and pd's in the op-amp's slice)
    for net in ["out", "oa", "pd", "vbp", "vdd", "vss"] + [f"c{k}" for k in range(9)]:
        xs = USED[(net, None)]
        label(track_layer(net), min(xs), CH.y[net], net)

    # the switched groups' centroids (C1's; C2's too where its plan differs: the end columns' small
    # groups sit a pitch farther out beside two fixed columns, or it is mirrored), then each bank's fixed units'
    cents = {tag: centroids(plan, 1.0) for tag, plan in (("C1", plan1), ("C2", plan2))}
    for tag in ("C1", "C2") if len(plan1) != len(plan2) or under else ("C1",):
        for name, (dx, dy, count) in sorted(cents[tag].items()):
            if name != HOT:
                lead = "group" if tag == "C1" else "C2 group"
                print(f"{lead} {name:>3} ({count:3d} units): centroid {dx:+.3f}, {dy:+.3f} unit pitches from the centre")
    for tag in ("C1", "C2"):
        if HOT in cents[tag]:
            dx, dy, count = cents[tag][HOT]
            print(f"fixed {tag} ({count:3d} units): centroid {dx:+.3f}, {dy:+.3f} unit pitches from the centre")
        else:
            print(f"fixed {tag} (  0 units)")
    # the block's MIM, measured on what was drawn: each cap_cmim's plate by its use, and the whole MIM
    # layer (36/0) of the block, merged, which must equal their sum (the IP's MIM: layout/plot_layout.py)
    total = sum(MIM_AREA.values())
    for k, v in MIM_AREA.items():
        print(f"MIM {k}: {v:.1f} um2")
    layer = db.Region(TOP.begin_shapes_rec(LI["MIM"])).merged().area() * LY.dbu ** 2
    if abs(layer - total) > 1e-6 * total:
        sys.exit(f"the MIM layer holds {layer:.1f} um2, the drawn capacitors {total:.1f} um2")
    print(f"MIM block total: {total:.1f} um2 (the MIM layer, 36/0, merged: {layer:.1f} um2)")
    bbox = TOP.dbbox()
    print(f"block: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.area():.0f} um2")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    LY.write(str(OUT))
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
