#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_plot.py                   drawn blocks side by side as a PNG
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 20.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("blocks", nargs="+", help="GDS files of the drawn blocks")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"core_plot: no layer properties at {layers}")

    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0.0

    # one row, bottoms aligned, in the order given
    for path in args.blocks:
        if not os.path.isfile(path):
            sys.exit(f"core_plot: missing {path}")
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        target = core.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        label = db.DText(source.name, db.DTrans(x, -10.0))
        label.size = 6.0
        top.shapes(core.layer(235, 4)).insert(label)
        x += box.width() + GAP

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    handle = view.show_layout(core, False)
    view.active_cellview_index = handle
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    bbox = top.dbbox()
    height = max(200, int(args.width * (bbox.height() + 16.0) / bbox.width()))
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
