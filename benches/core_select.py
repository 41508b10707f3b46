#!/usr/bin/env python3
"""One-hot row and column selects of the core bench"""

import argparse
import sys

ROWS = 16
COLUMNS = 16
CODES = ROWS * COLUMNS

# Code n is read at sweep value n. Between two codes the new select rises over RISE and the old one
# falls over FALL, so at every sweep value at least one row and one column switch are fully on.
RISE = (0.2, 0.4)
FALL = (0.6, 0.8)


def row_of(code):
    return code // COLUMNS


def column_line_of(code):
    """Column line that tap code reaches; odd rows run right to left."""
    row, column = divmod(code, COLUMNS)
    return column if row % 2 == 0 else COLUMNS - 1 - column


def runs(codes):
    """Runs of consecutive codes, as (first, last) pairs."""
    found = []
    for code in sorted(codes):
        if found and code == found[-1][1] + 1:
            found[-1] = (found[-1][0], code)
        else:
            found.append((code, code))
    return found


def points(codes):
    """Sweep and level pairs of one select line that is on at the given codes."""
    pairs = []
    for first, last in runs(codes):
        if first == 0:
            pairs.append((-1.0, 1))
        else:
            pairs += [(first - 1 + RISE[0], 0), (first - 1 + RISE[1], 1)]
        if last == CODES - 1:
            pairs.append((float(CODES), 1))
        else:
            pairs += [(last + FALL[0], 1), (last + FALL[1], 0)]
    if pairs[0][0] > -1.0:
        pairs.insert(0, (-1.0, 0))
    if pairs[-1][0] < CODES:
        pairs.append((float(CODES), 0))
    return pairs


def level(pairs, sweep):
    """The pwl() value of a table at one sweep value."""
    if sweep <= pairs[0][0]:
        return pairs[0][1]
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= sweep <= x1:
            return y0 + (y1 - y0) * (sweep - x0) / (x1 - x0)
    return pairs[-1][1]


def tables():
    """{name: pairs} for every ROW and COL line."""
    found = {}
    for row in range(ROWS):
        found[f"row{row}"] = points([code for code in range(CODES) if row_of(code) == row])
    for line in range(COLUMNS):
        found[f"col{line}"] = points([code for code in range(CODES) if column_line_of(code) == line])
    return found


def deck_lines(sweep="code", high="{vdd}"):
    lines = ["* one-hot selects at AVDD level, typed out by benches/core_select.py"]
    for name, pairs in tables().items():
        table = ", ".join(f"{x:g}, {y}" for x, y in pairs)
        lines.append(f"B{name.upper()} {name}_src 0 V = {high} * pwl(v({sweep}), {table})")
    for name in tables():
        lines.append(f"B{name.upper()}B {name}b_src 0 V = {high} - v({name}_src)")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="code", help="node whose voltage is the sweep variable")
    parser.add_argument("--high", default="{vdd}", help="level of a select that is on")
    arguments = parser.parse_args()
    lines = deck_lines(arguments.sweep, arguments.high)
    print("\n".join(lines))
    print(f"core_select: {len(lines) - 1} sources", file=sys.stderr)


if __name__ == "__main__":
    main()
