"""Draws the macro from the GDS of `make layout` into a PNG for the docs."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_png.py")
    parser.add_argument("--gds", default="build/layout/pirl.gds")
    parser.add_argument("--cell", default="pirl")
    parser.add_argument("--out", default="doc/figures/macro_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    path = Path(args.gds)
    if not path.is_file():
        print(f"error: {path}: no such file")
        return 1
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"error: {path} holds no cell {args.cell}")
        return 1

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(args.cell)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        print(f"error: {properties}: no such file")
        return 1
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    bounds = cell.dbbox()
    height = max(200, int(args.width * bounds.height() / bounds.width()) + 40)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}, {args.cell} {bounds.width():.2f} x {bounds.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
