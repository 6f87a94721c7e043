#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if pdk_root and os.path.isfile(path) else None


def main():
    parser = argparse.ArgumentParser(description="PNG picture of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"plot: no such file: {args.gds}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    try:
        index = view.load_layout(args.gds, True)
    except RuntimeError as error:
        print(f"plot: cannot read {args.gds}: {error}", file=sys.stderr)
        return 2
    layout = view.cellview(index).layout()

    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            print(f"plot: {args.gds} has no cell named {args.cell}", file=sys.stderr)
            return 2
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            print(f"plot: {args.gds} has {len(tops)} top cells, name one with --cell", file=sys.stderr)
            return 2
        cell = tops[0]
    if cell.bbox().empty():
        print(f"plot: cell {cell.name} is empty", file=sys.stderr)
        return 2
    view.cellview(index).cell = cell

    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        print("plot: kit layer properties not found, using default colours", file=sys.stderr)

    # white page, every level drawn
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    height = min(2 * args.width, max(1, round(args.width * box.height() / max(box.width(), 1e-3))))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px) of cell {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
