#!/usr/bin/env python3
# pulvid string gradient INL

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNITS = 256
GRADIENT_PER_UM = 1e-5
HEADER = ["unit", "x_um", "y_um"]


class PlacementError(Exception):
    pass


def read_placement(path):
    """Unit centres (x, y) in um, indexed by unit number."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise PlacementError(f"{path}: empty")

    # check the header
    number, words = lines[0]
    if words != HEADER:
        raise PlacementError(f"{path}, line {number}: header is '{' '.join(words)}', expected '{' '.join(HEADER)}'")

    # read one unit a line
    sites = {}
    for number, words in lines[1:]:
        if len(words) != 3:
            raise PlacementError(f"{path}, line {number}: {len(words)} fields, expected 3")
        try:
            unit = int(words[0])
            x, y = float(words[1]), float(words[2])
        except ValueError:
            raise PlacementError(f"{path}, line {number}: cannot read '{' '.join(words)}'") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise PlacementError(f"{path}, line {number}: position is not finite")
        if not 0 <= unit < UNITS:
            raise PlacementError(f"{path}, line {number}: unit {unit} is outside 0 to {UNITS - 1}")
        if unit in sites:
            raise PlacementError(f"{path}, line {number}: unit {unit} is repeated")
        sites[unit] = (x, y)

    # require every unit
    missing = [unit for unit in range(UNITS) if unit not in sites]
    if missing:
        shown = ", ".join(str(unit) for unit in missing[:8]) + (", ..." if len(missing) > 8 else "")
        raise PlacementError(f"{path}: {len(missing)} of {UNITS} units missing ({shown})")
    return [sites[unit] for unit in range(UNITS)]


def gradient_inl(positions, gradient=GRADIENT_PER_UM):
    """INL in LSB at every tap, endpoint fit, for units whose resistance follows a linear gradient in position."""
    if len(positions) < 2:
        raise PlacementError("fewer than two units")
    # centre on the mean position, which moves only the gain
    centre = sum(positions) / len(positions)
    resistances = [1 + gradient * (position - centre) for position in positions]
    if min(resistances) <= 0:
        raise PlacementError("gradient gives a unit of no resistance")

    # sum the taps and fit the line through both ends
    taps = [0.0]
    for resistance in resistances:
        taps.append(taps[-1] + resistance)
    lsb = taps[-1] / len(positions)
    return [(tap - index * lsb) / lsb for index, tap in enumerate(taps)]


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def serpentine(sites):
    """The same sites in plain serpentine order, rows by y from the bottom, the first row run left to right."""
    # group sites into rows to the nearest nanometre
    rows = {}
    for x, y in sites:
        rows.setdefault(round(y, 3), []).append((x, y))
    order = []
    for index, y in enumerate(sorted(rows)):
        row = sorted(rows[y])
        order.extend(row if index % 2 == 0 else row[::-1])
    return order


def figures(sites):
    placed_x = gradient_inl([x for x, _ in sites])
    placed_y = gradient_inl([y for _, y in sites])
    plain = serpentine(sites)
    plain_x = gradient_inl([x for x, _ in plain])
    plain_y = gradient_inl([y for _, y in plain])
    return {
        "placed_x_inl_lsb": abs(worst(placed_x)),
        "placed_y_inl_lsb": abs(worst(placed_y)),
        "serpentine_x_inl_lsb": abs(worst(plain_x)),
        "serpentine_y_inl_lsb": abs(worst(plain_y)),
    }


def main():
    parser = argparse.ArgumentParser(description="Worst INL of the string under a 1 %/mm sheet-resistance gradient")
    parser.add_argument("placement", nargs="?", default=str(ROOT / "build/layout/pulvid_core_units.txt"))
    arguments = parser.parse_args()

    try:
        sites = read_placement(arguments.placement)
        print(f"gradient_inl: {len(sites)} units from {arguments.placement}", file=sys.stderr)
        results = figures(sites)
    except PlacementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
