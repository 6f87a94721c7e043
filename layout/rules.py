#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
CIRCLE_POINTS = 256

# rule, layer, wider than, run above, minimum space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", (layer, 0), 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", (layer, 0), 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell named {top_name}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise LayoutError(f"{path} holds no cells")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise LayoutError(f"{path} has several top cells ({names}), name one")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


class Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def to_dbu(self, value):
        return int(round(value / self.dbu))

    def place(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"


def tie_reach(flat, ties):
    radius = flat.to_dbu(TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    return ties.minkowski_sum(circle).merged()


def check_latchup(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    pwell = db.Region(flat.top.bbox()) - flat.region(NWELL) - flat.region(PWELL_BLOCK)

    # N+ and substrate ties as the kit derives them
    nplus = (activ - (psd + flat.region(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    # The circle is inscribed, so the reach falls short of 20 um by at most 2 nm and a marginal
    # case fails rather than passes.
    beyond = nplus - tie_reach(flat, ties)

    violations = []
    for area in nplus.each():
        outside = beyond & db.Region(area)
        if outside.is_empty():
            continue
        box = outside.bbox()
        violations.append(
            f"LU.b    {flat.place(box)} um  N+ area has {box.width() * flat.dbu:.3f} x "
            f"{box.height() * flat.dbu:.3f} um farther than {TIE_REACH:g} um from a substrate tie")
    return violations


def check_wide_spacing(flat):
    violations = []
    for rule, name, layer, width, run, space in WIDE_RULES:
        metal = flat.region(layer)
        if metal.is_empty():
            continue

        base = metal - flat.region(IND) if layer == TOPMETAL2 else metal
        half = flat.to_dbu(width / 2)
        wide_edges = base.sized(-half).sized(half).edges()

        # A two-layer check of metal against its own wide part misses the gap between two wide
        # lines (each shields the other), so take every close pair and keep those beside a wide edge.
        pairs = metal.space_check(flat.to_dbu(space), False, db.Metrics.Projection, None,
                                  flat.to_dbu(run) + 1, None)
        for pair in pairs.each():
            beside = max(
                (db.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
            if beside * flat.dbu <= run:
                continue
            violations.append(
                f"{rule:<7} {flat.place(pair.bbox())} um  space {pair.distance() * flat.dbu:.3f} um "
                f"over {beside * flat.dbu:.3f} um beside {name} wider than {width:g} um "
                f"(minimum {space:g} um)")
    return violations


def main():
    parser = argparse.ArgumentParser(
        description="LU.b and wide-metal spacing of a GDS, printed as sign-off figures")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    flat = Flat(layout, top)
    latchup = check_latchup(flat)
    spacing = check_wide_spacing(flat)
    for line in latchup + spacing:
        print(line)

    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    print(f"rule_violations = {len(latchup) + len(spacing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
