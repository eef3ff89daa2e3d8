"""Draws the drawn core (cp, lf and vco side by side, vctrl of the pump facing the filter) from build/layout into a PNG for the docs."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 5.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_png.py")
    parser.add_argument("--gds", default="build/layout")
    parser.add_argument("--out", default="doc/figures/core_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0
    for name in ("cp", "lf", "vco"):
        path = Path(args.gds) / f"{name}.gds"
        if not path.is_file():
            print(f"error: {path}: no such file")
            return 1
        block = db.Layout()
        block.read(str(path))
        source = block.cell(name)
        if source is None:
            print(f"error: {path} holds no cell {name}")
            return 1
        target = core.create_cell(name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(core)
    view.cellview(index).cell = view.cellview(index).layout().cell("core")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    bounds = top.dbbox()
    height = max(200, int(args.width * bounds.height() / bounds.width()) + 40)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}, core {bounds.width():.1f} x {bounds.height():.1f} um with {GAP_UM} um gaps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
