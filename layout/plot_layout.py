#!/usr/bin/env python3
"""The drawn stages' pictures and the IP's MIM, from the GDS that layout/biquad.py writes (make layout).

Usage: python3 layout/plot_layout.py [--mim] [STAGE ...]
For each stage (default: the three, biquad_q052 biquad_q193 biquad_q071) it reads build/layout/STAGE.gds and
prints the block's bounding box and area and its MIM area (the MIM layer, 36/0, merged: every cap_cmim the
block holds, banks, fixed units, dummies, edge strips and the Miller capacitor), and writes
doc/STAGE_layout.png (KLayout's LayoutView renders headless here; each image under 150 KiB).  With the three
stages it then prints the IP's MIM: the three blocks' plus the bias block's decoupling capacitor
(cells/bias.spice, its cap_cmim's w and l: that block is not drawn yet), against the kit's recommended
chip-wide maximum (rule MIM.gR, 174,800 um2; the plan's budget is 80% of it, Maulden architecture,
"Budgets").  No other block of the IP holds MIM (the level shifters, the offset DAC and the code logic
have none).  --mim: the figures only, no pictures.
Exit 1 when a GDS is missing or holds no cell of its stage's name, or an image comes out too large.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
STAGES = ["biquad_q052", "biquad_q193", "biquad_q071"]
MIM = (36, 0)
MIM_GR = 174800.0          # um2: the kit's recommended chip-wide MIM maximum (rule MIM.gR)
MAX_BYTES = 150 * 1024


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


def bias_decoupling_um2():
    """The bias block's decoupling cap_cmim (cells/bias.spice): w * l in um2."""
    for line in (ROOT / "cells/bias.spice").read_text().splitlines():
        if "cap_cmim" in line and not line.startswith("*"):
            size = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line))
            return float(size["w"]) * float(size["l"])
    sys.exit("cells/bias.spice holds no cap_cmim line with w and l in um")


def main(argv):
    figures_only = "--mim" in argv
    stages = [a for a in argv[1:] if a != "--mim"] or STAGES
    ok, mim_total = True, 0.0
    for stage in stages:
        gds = ROOT / "build/layout" / f"{stage}.gds"
        if not gds.is_file():
            print(f"no layout {gds}: run make layout", file=sys.stderr)
            return 1
        layout = db.Layout()
        layout.read(str(gds))
        if not layout.has_cell(stage):
            print(f"{gds} holds no cell {stage}", file=sys.stderr)
            return 1
        top = layout.cell(stage)
        box = top.dbbox()
        mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().area() * layout.dbu ** 2
        mim_total += mim
        print(f"{stage}: block {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2; MIM {mim:.0f} um2")
        if not figures_only:
            ok = picture(gds, stage, ROOT / "doc" / f"{stage}_layout.png", box) and ok
    if sorted(stages) == sorted(STAGES):
        bias = bias_decoupling_um2()
        ip = mim_total + bias
        print(f"MIM of the IP: the three stages {mim_total:.0f} um2 (their GDS) + the bias decoupling {bias:.0f} um2 "
              f"(cells/bias.spice) = {ip:.0f} um2, {100 * ip / MIM_GR:.1f}% of MIM.gR ({MIM_GR:.0f} um2)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
