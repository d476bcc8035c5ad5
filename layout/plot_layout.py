#!/usr/bin/env python3
"""Draws doc/biquad_q193_layout.png from build/layout/biquad_q193.gds (make layout first) and prints
the block's area and MIM area (um2).

Usage: python3 layout/plot_layout.py [GDS] [PNG]
KLayout's LayoutView renders headless here; the image is kept small (under 300 KiB) for the docs.
Exit 1 when the GDS is missing, holds no biquad_q193, or the image comes out too large.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELL = "biquad_q193"
MIM = (36, 0)
MAX_BYTES = 300 * 1024


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout" / f"{CELL}.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / f"{CELL}_layout.png"
    if not gds.is_file():
        print(f"no layout {gds}: run make layout", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(CELL):
        print(f"{gds} holds no cell {CELL}", file=sys.stderr)
        return 1
    top = layout.cell(CELL)
    box = top.dbbox()
    mim = db.Region(top.begin_shapes_rec(layout.layer(*MIM))).merged().area() * layout.dbu ** 2
    print(f"block area = {box.area():.0f} um2 ({box.width():.1f} x {box.height():.1f} um)")
    print(f"MIM area = {mim:.0f} um2")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    # the layers that show the plan: wells, diffusion, poly, metals, MIM and the top metals
    shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.zoom_box(box.enlarged(5, 5))
    width = 1400
    height = int(width * box.height() / box.width()) + 1
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    print(f"wrote {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png} ({size // 1024} KiB)")
    if size > MAX_BYTES:
        print(f"{png} is {size // 1024} KiB, over {MAX_BYTES // 1024}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
