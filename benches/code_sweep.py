#!/usr/bin/env python3
"""Code sweep for the DC benches"""

import argparse

BITS = 8


def gray(index):
    return index ^ (index >> 1)


def points(bit):
    """Sweep and level pairs of one bit; code gray(n) is held at n and the one changing bit ramps up to n + 1."""
    pairs = [(0, (gray(0) >> bit) & 1)]
    for index in range(1, 1 << BITS):
        before, after = (gray(index - 1) >> bit) & 1, (gray(index) >> bit) & 1
        if before != after:
            pairs.append((index - 1, before))
            pairs.append((index, after))
    pairs.append(((1 << BITS) - 1, (gray((1 << BITS) - 1) >> bit) & 1))
    return [pair for number, pair in enumerate(pairs) if number == 0 or pair[0] != pairs[number - 1][0]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", default="code", help="node whose voltage is the sweep variable")
    parser.add_argument("--level", default="{vdd}", help="high level of a bit")
    parser.add_argument("--prefix", default="d", help="bit source names, prefix + bit + _src")
    arguments = parser.parse_args()
    print(f"* code sweep in Gray order, one bit ramped at a time, typed out by benches/code_sweep.py")
    for bit in range(BITS):
        table = ", ".join(f"{sweep}, {level}" for sweep, level in points(bit))
        print(f"B{arguments.prefix.upper()}{bit} {arguments.prefix}{bit}_src 0 V = {arguments.level} * pwl(v({arguments.sweep}), {table})")
    for bit in range(BITS):
        print(f"B{arguments.prefix.upper()}B{bit} {arguments.prefix}b{bit}_src 0 V = {arguments.level} - v({arguments.prefix}{bit}_src)")


if __name__ == "__main__":
    main()
