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
    parser.add_argument("--labels", action="store_true", help="draw the port labels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        print(f"plot: no such file: {args.gds}", file=sys.stderr)
        return 2

    view = lay.LayoutView(args.labels)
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

    # only the top cell's port labels, not the device cells' own
    if args.labels:
        for child in cell.each_child_cell():
            for layer in layout.layer_indexes():
                shapes = layout.cell(child).shapes(layer)
                texts = [shape for shape in shapes.each(db.Shapes.STexts)]
                for shape in texts:
                    shapes.erase(shape)

    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    else:
        print("plot: kit layer properties not found, using default colours", file=sys.stderr)

    # white page, every level drawn
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if args.labels else "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-font-size", "1")
    view.max_hier()

    box = cell.dbbox()
    margin = 0.12 if args.labels else 0.02
    view.zoom_box(box.enlarged(db.DVector(box.width() * margin, box.height() * margin)))
    height = min(2 * args.width, max(1, round(args.width * box.height() / max(box.width(), 1e-3))))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px) of cell {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
