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

CIRCLE_POINTS = 256

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rules.deck")
FIELDS = {"reach": 3, "wide": 7}


class DeckError(Exception):
    pass


class Deck:
    def __init__(self):
        self.reach = None
        self.wide = []


def length(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(text)
    return value


def gds_layer(text):
    layer, slash, datatype = text.partition("/")
    if not slash or not layer.isdigit() or not datatype.isdigit():
        raise ValueError(text)
    return int(layer), int(datatype)


def field(where, label, text, parse):
    try:
        return parse(text)
    except ValueError:
        expected = "layer/datatype" if parse is gds_layer else "a positive length in um"
        raise DeckError(f"{where}: {label} is {text}, not {expected}")


def read_deck(path=DECK):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read deck {path}: {error}")

    deck = Deck()
    names = set()
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path} line {number}"
        kind = fields[0]
        if kind not in FIELDS:
            raise DeckError(f"{where}: unknown rule kind {kind}")
        if len(fields) != FIELDS[kind]:
            raise DeckError(f"{where}: a {kind} rule has {FIELDS[kind]} fields, this line {len(fields)}")
        name = fields[1]
        if name in names:
            raise DeckError(f"{where}: rule {name} given twice")
        names.add(name)

        if kind == "reach":
            if deck.reach:
                raise DeckError(f"{where}: a second reach rule, {name} after {deck.reach[0]}")
            deck.reach = (name, field(where, "reach", fields[2], length))
        else:
            layer = field(where, "gds layer", fields[3], gds_layer)
            width, run, space = (field(where, label, text, length)
                                 for label, text in zip(("width", "run", "space"), fields[4:]))
            deck.wide.append((name, fields[2], layer, width, run, space))

    if deck.reach is None:
        raise DeckError(f"{path}: no reach rule")
    if not deck.wide:
        raise DeckError(f"{path}: no wide rule")
    return deck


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

    def place(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"


def tie_reach(flat, ties, reach):
    radius = flat.to_dbu(reach)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    return ties.minkowski_sum(circle).merged()


def check_latchup(flat, deck=None):
    rule, reach = (deck or read_deck()).reach
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    pwell = db.Region(flat.top.bbox()) - flat.region(NWELL) - flat.region(PWELL_BLOCK)

    # N+ and substrate ties as the kit derives them
    nplus = (activ - (psd + flat.region(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    # Every part of an N+ area must be in reach, which is stricter than the kit's deck (it passes
    # an area with any part in reach). The circle is inscribed, so the reach falls short of 20 um
    # by at most 2 nm and a marginal case fails rather than passes.
    beyond = nplus - tie_reach(flat, ties, reach)

    violations = []
    for area in nplus.interacting(beyond).each():
        box = (beyond & db.Region(area)).bbox()
        centre = box.center()
        violations.append(
            f"{rule:<7} {flat.place(centre.x, centre.y)} um  N+ area has {box.width() * flat.dbu:.3f} x "
            f"{box.height() * flat.dbu:.3f} um farther than {reach:g} um from a substrate tie")
    return violations


def collinear_spans(edges):
    lines = {}
    for edge in edges.each():
        if edge.y1 == edge.y2:
            lines.setdefault(("y", edge.y1), []).append(sorted((edge.x1, edge.x2)))
        elif edge.x1 == edge.x2:
            lines.setdefault(("x", edge.x1), []).append(sorted((edge.y1, edge.y2)))
    return lines


def spans_on(edge, lines):
    if edge.y1 == edge.y2:
        key, low, high = ("y", edge.y1), min(edge.x1, edge.x2), max(edge.x1, edge.x2)
    else:
        key, low, high = ("x", edge.x1), min(edge.y1, edge.y2), max(edge.y1, edge.y2)
    return [(max(low, start), min(high, end)) for start, end in lines.get(key, ())
            if min(high, end) > max(low, start)]


def merged(spans):
    result = []
    for start, end in sorted(spans):
        if result and start <= result[-1][1]:
            result[-1][1] = max(result[-1][1], end)
        else:
            result.append([start, end])
    return result


def wide_runs(pair, lines, edges, longer_than):
    """Centre and length of every stretch of the gap over which one wide edge faces it for more
    than longer_than."""
    first, second = pair.first, pair.second
    horizontal = first.y1 == first.y2 and second.y1 == second.y2
    vertical = first.x1 == first.x2 and second.x1 == second.x2
    if horizontal or vertical:
        spans = [span for edge in (first, second) for span in spans_on(edge, lines)
                 if span[1] - span[0] > longer_than]
        if horizontal:
            middle = (first.y1 + second.y1) / 2
            return [((start + end) / 2, middle, end - start) for start, end in merged(spans)]
        middle = (first.x1 + second.x1) / 2
        return [(middle, (start + end) / 2, end - start) for start, end in merged(spans)]

    parts = [part for edge in (first, second) for part in (db.Edges(edge) & edges).each()]
    longest = max(parts, key=lambda part: part.length(), default=None)
    if longest is None or longest.length() <= longer_than:
        return []
    centre = longest.bbox().center()
    return [(centre.x, centre.y, longest.length())]


def check_wide_spacing(flat, deck=None):
    violations = []
    for rule, name, layer, width, run, space in (deck or read_deck()).wide:
        metal = flat.region(layer)
        if metal.is_empty():
            continue

        base = metal - flat.region(IND) if layer == TOPMETAL2 else metal
        half = flat.to_dbu(width / 2)
        wide_edges = base.sized(-half).sized(half).edges()
        wide_lines = collinear_spans(wide_edges)

        # A two-layer check of metal against its own wide part misses the gap between two wide
        # lines (each shields the other), so take every close pair and keep those beside a wide edge.
        # A wide line that is interrupted along the gap (a slotted rail) faces it in separate
        # stretches, and each stretch must have the run on its own.
        pairs = metal.space_check(flat.to_dbu(space), False, db.Metrics.Projection, None,
                                  flat.to_dbu(run) + 1, None)
        for pair in pairs.each():
            for x, y, length in wide_runs(pair, wide_lines, wide_edges, flat.to_dbu(run)):
                violations.append(
                    f"{rule:<7} {flat.place(x, y)} um  space {pair.distance() * flat.dbu:.3f} um "
                    f"over {length * flat.dbu:.3f} um beside {name} wider than {width:g} um "
                    f"(minimum {space:g} um)")
    return violations


def main():
    parser = argparse.ArgumentParser(
        description="LU.b and wide-metal spacing of a GDS, printed as sign-off figures")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    parser.add_argument("--deck", default=DECK, help="rule deck (default: layout/rules.deck)")
    args = parser.parse_args()

    try:
        deck = read_deck(args.deck)
        layout, top = load(args.gds, args.top)
    except (DeckError, LayoutError) as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    flat = Flat(layout, top)
    latchup = check_latchup(flat, deck)
    spacing = check_wide_spacing(flat, deck)
    for line in latchup + spacing:
        print(line)

    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    print(f"rule_violations = {len(latchup) + len(spacing)}")
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
