#!/usr/bin/env python3
# pulvid latch-up and wide-metal spacing check

import argparse
import bisect
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

LUB_LIMIT_UM = 20.0

# wide-line spacing rules by layer: name, width and run (both exceeded), space
WIDE_RULES = [("metal1", (8, 0), [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)])]
WIDE_RULES += [(f"metal{number}", layer, [(f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.60)])
               for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))]
WIDE_RULES += [("topmetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)])]

# Spacings are searched out to twice the largest rule of the layer, and a wider gap is no figure.
SEARCH_FACTOR = 2.0

# LU.b distances are bracketed with a square, then with 16 and 256 sides on the parts still in doubt.
# Each bound is widened by a couple of dbu, since the polygon corners are rounded to the grid.
GAUGE_SIDES = (4, 16, 256)
SLACK = 2


class CheckError(Exception):
    pass


def progress(text):
    print(f"rule_check: {text}", file=sys.stderr)


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def gauge(sides, radius):
    """A regular polygon around the circle of the given radius, a plain square for four sides."""
    corner = radius / math.cos(math.pi / sides)
    angles = [(2 * step + 1) * math.pi / sides for step in range(sides)]
    return db.Polygon([db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))) for angle in angles])


def grown(ties, sides, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(gauge(sides, radius))


def farthest(area, ties):
    """The largest distance from a point of the area to its nearest tie, in dbu, and where it lies."""
    candidates, near = area, ties
    box = (area + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + SLACK
    for sides in GAUGE_SIDES:
        cosine = math.cos(math.pi / sides)
        low = max(0, math.floor(low * cosine) - SLACK)
        high = math.ceil(high) + SLACK

        # bisect the polygon radius that first covers every candidate
        while high - low > 1:
            middle = (low + high) // 2
            if (candidates - grown(near, sides, middle)).is_empty():
                high = middle
            else:
                low = middle
        # widen to Euclidean bounds, since the polygon holds the circle and lies within radius / cosine
        high = high / cosine

        # drop the parts nearer than the bound, and the ties too far to matter
        candidates = candidates - grown(near, sides, max(0, math.floor(low * cosine) - SLACK))
        reach = gauge(4, math.ceil(high) + SLACK)
        near = near.interacting(candidates.minkowski_sum(reach))
    where = (candidates - grown(near, GAUGE_SIDES[-1], low)).bbox().center()
    return round((low + high) / 2), where


def latchup(layout, cell):
    """LU.b: the farthest any part of N+Activ in PWell lies from a substrate tie, in dbu.

    The kit's deck flags only an N+ area that no grown tie touches at all. This measures
    every part of every area, as the rule is written, so it can fail where the deck passes.
    """
    def layer(number):
        return region(layout, cell, number)

    # derive wells, N+Activ and ties as the kit's deck does
    chip = db.Region(cell.bbox())
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - layer(PWELL_BLOCK) - layer(NWELL) - digisub_gap
    activ = layer(ACTIV)
    psd = layer(PSD)
    nplus = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    result = {"nplus": nplus.count(), "ties": ties.count()}
    if nplus.is_empty() or ties.is_empty():
        return result

    result["worst"], result["where"] = farthest(nplus, ties)
    return result


def line_of(edge):
    """The line an edge lies on, as a reduced direction and offset, and the edge's span along it."""
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    ends = sorted((edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy))
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x), ends


class Lines:
    """Edges filed by the line they lie on, to find quickly how far another edge runs along them."""

    def __init__(self, edges):
        self.spans = {}
        for edge in edges.each():
            key, ends = line_of(edge)
            self.spans.setdefault(key, []).append(ends)
        for spans in self.spans.values():
            spans.sort()

    def shared(self, edge):
        key, (start, end) = line_of(edge)
        spans = self.spans.get(key, [])
        first = max(bisect.bisect_left(spans, [start]) - 1, 0)
        overlap = 0
        for low, high in spans[first:]:
            if low >= end:
                break
            overlap += max(0, min(high, end) - max(low, start))
        return overlap / math.hypot(key[0], key[1])


def wide_spacing(metal, wide, window, run):
    """Facing pairs beside a wide part over a run above the given one, as distances in dbu."""
    if wide.is_empty():
        return []
    boundary = Lines((wide.edges() & metal.edges()).merged())

    # check only the metal within reach of a wide part, which still holds every shield
    nearby = metal.interacting(wide.sized(window))

    # Pairs come from a space check of the whole layer, kept where they run along a wide edge.
    # A separation check of the layer against its own wide part would miss two wide lines
    # facing each other, because each wide edge shields the metal edge it lies on.
    pairs = nearby.space_check(window, False, db.Region.Projection, None, run + 1, None)
    found = []
    for pair in pairs.interacting(wide).each():
        if max(boundary.shared(pair.first), boundary.shared(pair.second)) > run:
            found.append(pair.distance())
    return found


def metal_figures(layout, cell, name, layer, rules, dbu):
    """Wide parts of the first rule, and every pair as (margin, distance, rule, space) in dbu."""
    def units(value):
        return round(value / dbu)

    metal = region(layout, cell, layer)
    if metal.is_empty():
        return None
    shaped = metal - region(layout, cell, IND) if name == "topmetal2" else metal
    window = units(SEARCH_FACTOR * max(space for *_, space in rules))

    figures = []
    for rule, width, run, space in rules:
        # open the layer by half the width to keep the wide parts
        wide = shaped.sized(-units(width / 2)).sized(units(width / 2)) & metal
        pairs = wide_spacing(metal, wide, window, units(run))
        figures.append((wide.count(), [(distance - units(space), distance, rule, units(space)) for distance in pairs]))
    lines, pairs = figures[0][0], len(figures[0][1])
    return lines, pairs, [pair for _, found in figures for pair in found]


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a drawn GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args()
    broken = []

    try:
        progress(f"reading {arguments.gds}")
        layout, cell = load(arguments.gds, arguments.cell)
        dbu = layout.dbu

        # measure LU.b
        progress("measuring LU.b")
        lub = latchup(layout, cell)
        print(f"lub_nplus_areas = {lub['nplus']}")
        print(f"lub_ties = {lub['ties']}")
        if "worst" in lub:
            worst = lub["worst"] * dbu
            report("lub_worst_um", worst)
            report("lub_margin_um", LUB_LIMIT_UM - worst)
            report("lub_worst_x_um", lub["where"].x * dbu)
            report("lub_worst_y_um", lub["where"].y * dbu)
            if worst > LUB_LIMIT_UM:
                broken.append(f"LU.b: N+Activ lies {worst:.3f} um from a substrate tie, above {LUB_LIMIT_UM} um")
        elif lub["nplus"]:
            broken.append("LU.b: N+Activ in PWell but no substrate tie")

        # measure the wide-line spacing of each metal
        margins = []
        for name, layer, rules in WIDE_RULES:
            progress(f"measuring wide-line spacing on {name}")
            found = metal_figures(layout, cell, name, layer, rules, dbu)
            if found is None:
                continue
            lines, pairs, figures = found
            print(f"{name}_wide_lines = {lines}")
            print(f"{name}_wide_pairs = {pairs}")
            if not figures:
                continue
            margin, distance, rule, space = min(figures)
            report(f"{name}_wide_space_um", distance * dbu)
            report(f"{name}_wide_rule_um", space * dbu)
            report(f"{name}_wide_margin_um", margin * dbu)
            margins.append(margin * dbu)
            if margin < 0:
                broken.append(f"{rule}: {distance * dbu:.3f} um beside a wide {name} line, rule {space * dbu:.3f} um")
        if margins:
            report("wide_space_margin_um", min(margins))
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)

    for text in broken:
        print(f"broken: {text}", file=sys.stderr)
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
