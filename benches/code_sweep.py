#!/usr/bin/env python3
"""Select lines of the tap matrix for a DC sweep of every code"""

import argparse

ROWS = 16
COLUMNS = 16
CODES = ROWS * COLUMNS


def selects(code):
    """Row and column line of a code; odd rows run right to left."""
    row, column = divmod(code, COLUMNS)
    return row, column if row % 2 == 0 else COLUMNS - 1 - column


def tables():
    """Sweep and level pairs of every row and column line.

    Code n is held at sweep value n. Neighbouring codes differ in one row or one column line, and the
    new line rises over the first half of the step before the old one falls over the second, so TAP
    never floats and moves by one LSB without a jump.
    """
    rows = {row: [(0, int(row == 0))] for row in range(ROWS)}
    columns = {line: [(0, int(line == 0))] for line in range(COLUMNS)}
    for code in range(1, CODES):
        (old_row, old_line), (new_row, new_line) = selects(code - 1), selects(code)
        group, old, new = (rows, old_row, new_row) if old_row != new_row else (columns, old_line, new_line)
        group[new] += [(code - 1, 0), (code - 0.5, 1)]
        group[old] += [(code - 0.5, 1), (code, 0)]
    for group in (rows, columns):
        for pairs in group.values():
            pairs.append((CODES - 1, pairs[-1][1]))
    return rows, columns


def merged(pairs):
    return [pair for number, pair in enumerate(pairs) if number == 0 or pair[0] != pairs[number - 1][0]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="code", help="node whose voltage is the sweep value")
    parser.add_argument("--level", default="{vdd}", help="high level of a select line")
    arguments = parser.parse_args()
    rows, columns = tables()
    print("* select lines swept through every code, typed out by benches/code_sweep.py")
    for name, group in (("row", rows), ("col", columns)):
        for line, pairs in group.items():
            points = ", ".join(f"{sweep:g}, {level}" for sweep, level in merged(pairs))
            print(f"B{name.upper()}{line} {name}{line}_src 0 V = {arguments.level} * pwl(v({arguments.sweep}), {points})")
            print(f"B{name.upper()}B{line} {name}b{line}_src 0 V = {arguments.level} - v({name}{line}_src)")


if __name__ == "__main__":
    main()
