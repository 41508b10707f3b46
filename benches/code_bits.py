#!/usr/bin/env python3
"""Code bits of the converter as functions of a DC sweep"""

import argparse
import sys

BITS = 8
CODES = 1 << BITS
FOLD_BIT = 4

# Sweep point n reads the code ORDER[n]. Where a bit changes between two points, its falling line does
# so over FALL and its rising line over RISE, so both lines are low in between and the decoder holds the
# old and the new select on together, which keeps TAP on a path through the matrix.
FALL = (0.2, 0.4)
RISE = (0.6, 0.8)


def gray(index):
    return index ^ (index >> 1)


def sweep_order():
    """Every code once, each step flipping exactly one bit, and the fold bit D4 only once.

    A change of D4 turns every column line on while both of its lines are low, and with two rows that
    shorts 32 taps together, where the sweep fell back to gmin stepping. Several bits changing at once
    do the same on a smaller scale. So the rows (D7..D5) walk a Gray sequence out and back, D4 changes
    once at the turn, and the columns (D3..D0) walk a Gray sequence forwards and backwards in turn.
    """
    groups = [gray(index) for index in range(8)]
    columns = [gray(index) for index in range(16)]
    codes = []
    for turn, high in enumerate(groups + groups[::-1]):
        fold = 0 if turn < len(groups) else 1
        for low in (columns if turn % 2 == 0 else columns[::-1]):
            codes.append((high << 5) | (fold << FOLD_BIT) | low)
    return codes


ORDER = sweep_order()


def bit(code, index):
    return (code >> index) & 1


def points(index, inverse=False):
    """Sweep and level pairs of one line: D of bit index, or DB where inverse is set."""
    def level(step):
        return bit(ORDER[step], index) ^ int(inverse)

    pairs = [(-1.0, level(0))]
    for step in range(CODES - 1):
        now, after = level(step), level(step + 1)
        if now == after:
            continue
        edge = FALL if now else RISE
        pairs += [(step + edge[0], now), (step + edge[1], after)]
    pairs.append((float(CODES), level(CODES - 1)))
    return pairs


def level_at(pairs, sweep):
    """The pwl() value of a table at one sweep value."""
    if sweep <= pairs[0][0]:
        return pairs[0][1]
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= sweep <= x1:
            return y0 + (y1 - y0) * (sweep - x0) / (x1 - x0)
    return pairs[-1][1]


def tables():
    """{name: pairs} for D0..D7 and DB0..DB7."""
    found = {}
    for index in range(BITS):
        found[f"d{index}"] = points(index)
        found[f"db{index}"] = points(index, inverse=True)
    return found


def deck_lines(sweep="code", high="{vdd}"):
    lines = ["* code bits at AVDD level and the code each sweep point reads, typed out by benches/code_bits.py"]
    for name, pairs in tables().items():
        table = ", ".join(f"{x:g}, {y}" for x, y in pairs)
        lines.append(f"B{name.upper()} {name}_src 0 V = {high} * pwl(v({sweep}), {table})")
    table = ", ".join(f"{step}, {code}" for step, code in enumerate(ORDER))
    lines.append(f"BREAD read 0 V = pwl(v({sweep}), {table})")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="code", help="node whose voltage is the sweep variable")
    parser.add_argument("--high", default="{vdd}", help="level of a line that is high")
    arguments = parser.parse_args()
    lines = deck_lines(arguments.sweep, arguments.high)
    print("\n".join(lines))
    print(f"code_bits: {len(lines) - 1} sources", file=sys.stderr)


if __name__ == "__main__":
    main()
