"""Render a drawn cell to a PNG for the datasheet (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/CELL_layout.png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    args = parser.parse_args()

    gds = args.gds or os.path.join("build", "layout", args.cell + ".gds")
    out = args.out or os.path.join("doc", args.cell + "_layout.png")
    layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    layout = view.cellview(0).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{gds} has no cell {args.cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    # Stipples cost most of the file size and hide the lower layers, so every layer is drawn
    # hollow.
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        props.dither_pattern = 1
        props.width = 1
        view.set_layer_properties(iterator, props)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(out, args.width, height)
    print(f"{out}: {args.width} x {height} px, {os.path.getsize(out)} bytes")


if __name__ == "__main__":
    main()
