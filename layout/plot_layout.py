#!/usr/bin/env python3
"""The drawn blocks' pictures, the IP's MIM and its core area, from the GDS that the layout scripts write
(make layout: layout/biquad.py STAGE, layout/bias.py, layout/ofsdac.py, layout/levelup.py).

Usage: python3 layout/plot_layout.py [--mim | --core] [BLOCK ...]
For each block (default: every drawn block, the three stages and the bias block, the offset DAC and the
level shifter) it reads build/layout/BLOCK.gds and prints the block's bounding box and area and its MIM area
(the MIM layer, 36/0, merged: every cap_cmim the block holds: banks, fixed units, dummies, edge strips and
the Miller capacitor in a stage, the vbp decoupling in the bias block), and writes doc/BLOCK_layout.png
(KLayout's LayoutView renders headless here; each image under 150 KiB).  With every block it then prints:
- the IP's MIM, the sum over the drawn blocks as the top instantiates them (the offset DAC, the level
  shifters and the code logic hold none), against the kit's recommended chip-wide maximum (rule MIM.gR,
  174,800 um2; the plan's budget is 80% of it, Maulden architecture, "Budgets");
- the core's area: each drawn block's bounding box times the number of its instances in the top
  (cells/maulden.spice: sixteen level shifters), plus the code logic's estimate, the cell area of its
  synthesis (build/capcode/capcode_stat.txt, make capcode) over the core utilisation its flow is set to
  (flow/capcode/config.mk, CORE_UTILIZATION), before the top's own wiring.
--mim: the figures only, no pictures, and the core without the code logic (make layout, which runs before
the logic is built).  --core: the figures only, the core with the code logic's estimate, and as
`name = number` lines for the sign-off run's area bench (core_area_mm2, mim_um2, mim_pct_gr).
Exit 1 when a GDS, the synthesis report (with --core) or the flow's utilisation is missing or unreadable, a
GDS holds no cell of its block's name, or an image comes out too large.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
STAGES = ["biquad_q052", "biquad_q193", "biquad_q071"]
BLOCKS = STAGES + ["bias", "ofsdac", "levelup"]
MIM = (36, 0)
MIM_GR = 174800.0          # um2: the kit's recommended chip-wide MIM maximum (rule MIM.gR)
MAX_BYTES = 150 * 1024


def instances(block):
    """How many times the top (cells/maulden.spice) instantiates block."""
    text = (ROOT / "cells/maulden.spice").read_text().replace("\n+", " ")
    count = sum(1 for line in text.splitlines()
                if line[:1] in "Xx" and line.split()[-1] == block)
    if count == 0:
        sys.exit(f"cells/maulden.spice holds no instance of {block}")
    return count


def logic_estimate_um2():
    """The code logic's area: its synthesised cell area over its flow's core utilisation."""
    stat = ROOT / "build/capcode/capcode_stat.txt"
    config = ROOT / "flow/capcode/config.mk"
    try:
        cells = float(re.search(r"Chip area for module '\\capcode': ([0-9.]+)", stat.read_text())[1])
        util = float(re.search(r"^export CORE_UTILIZATION\s*=\s*([0-9.]+)", config.read_text(), re.M)[1])
    except (OSError, TypeError) as error:
        sys.exit(f"no logic estimate: {error} (run make capcode)")
    return cells, util, cells / (util / 100.0)


def picture(gds, cell, png, box):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    # the layers that show the plan: wells, diffusion, poly, metals, MIM and the top metals
    shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.zoom_box(box.enlarged(5, 5))
    width = 1200
    height = int(width * box.height() / box.width()) + 1
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    print(f"wrote {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png} ({size // 1024} KiB)")
    if size > MAX_BYTES:
        print(f"{png} is {size // 1024} KiB, over {MAX_BYTES // 1024}", file=sys.stderr)
        return False
    return True


def main(argv):
    core = "--core" in argv
    figures_only = "--mim" in argv or core
    blocks = [a for a in argv[1:] if not a.startswith("--")] or BLOCKS
    ok, mim_total, area_total = True, 0.0, 0.0
    for block in blocks:
        gds = ROOT / "build/layout" / f"{block}.gds"
        if not gds.is_file():
            print(f"no layout {gds}: run make layout", file=sys.stderr)
            return 1
        layout = db.Layout()
        layout.read(str(gds))
        if not layout.has_cell(block):
            print(f"{gds} holds no cell {block}", file=sys.stderr)
            return 1
        top = layout.cell(block)
        box = top.dbbox()
        mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().area() * layout.dbu ** 2
        count = instances(block)
        mim_total += count * mim
        area_total += count * box.area()
        print(f"{block}: block {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2; MIM {mim:.0f} um2"
              + (f"; {count} in the top" if count > 1 else ""))
        if not figures_only:
            ok = picture(gds, block, ROOT / "doc" / f"{block}_layout.png", box) and ok
    if sorted(blocks) == sorted(BLOCKS):
        print(f"MIM of the IP: {mim_total:.0f} um2 from the drawn blocks' GDS, {100 * mim_total / MIM_GR:.1f}% of "
              f"MIM.gR ({MIM_GR:.0f} um2)")
        print(f"the drawn blocks as the top holds them: {area_total:.0f} um2")
        if core:
            cells, util, logic = logic_estimate_um2()
            core_um2 = area_total + logic
            print(f"core of the IP: the drawn blocks {area_total:.0f} um2 + the code logic {logic:.0f} um2 (estimate: "
                  f"{cells:.0f} um2 of cells at {util:g}% utilisation) = {core_um2 / 1e6:.4f} mm2")
            print(f"core_area_mm2 = {core_um2 / 1e6:.6f}")
            print(f"mim_um2 = {mim_total:.1f}")
            print(f"mim_pct_gr = {100 * mim_total / MIM_GR:.4f}")
    elif core:
        print("--core needs every drawn block", file=sys.stderr)
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
