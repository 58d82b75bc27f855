#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py    Renders the drawn column to a PNG
# ==============================================================================
# Run with the Python that has KLayout's module ($PYTHON_EXE on this machine):
#   $PYTHON_EXE scripts/plot_layout.py build/layout/column.gds doc/column_layout.png

import argparse
import os

import klayout.lay as lay

# Layers shown, as GDS layer/datatype, bottom first. Implants and cut layers
# are left out so that the routing stays readable at this size.
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "95/20"}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--height", type=int, default=2000, help="image height in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.select_cell_path([view.cellview(index).layout().cell(args.cell).cell_index()], index)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    for node in view.each_layer():
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
    view.max_hier()

    box = view.cellview(index).layout().cell(args.cell).dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    width = int(args.height * box.width() / box.height())
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
