#!/usr/bin/env python3
"""Differential linearity of the core bench"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

CODES = 256


class DnlError(Exception):
    pass


def read_taps(path):
    """Tap voltage by code from a wrdata table with columns code and vtap."""
    path = Path(path)
    if not path.is_file():
        raise DnlError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DnlError(f"{path}: empty")

    # find the columns
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    for name in ("code", "vtap"):
        if name not in header:
            raise DnlError(f"{path}: no column {name}")
    code_column, tap_column = header.index("code"), header.index("vtap")

    # one tap voltage a code
    taps = {}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise DnlError(f"{path}, line {number}: {len(words)} fields, header has {len(header)}")
        try:
            code, tap = float(words[code_column]), float(words[tap_column])
        except ValueError:
            raise DnlError(f"{path}, line {number}: cannot read '{' '.join(words)}'") from None
        if not (math.isfinite(code) and math.isfinite(tap)):
            raise DnlError(f"{path}, line {number}: value is not finite")
        if code != round(code) or not 0 <= code < CODES:
            raise DnlError(f"{path}, line {number}: code {code:g} is not one of 0 to {CODES - 1}")
        if int(code) in taps:
            raise DnlError(f"{path}, line {number}: code {int(code)} is repeated")
        taps[int(code)] = tap
    missing = [code for code in range(CODES) if code not in taps]
    if missing:
        raise DnlError(f"{path}: {len(missing)} of {CODES} codes missing, the first {missing[0]}")
    return [taps[code] for code in range(CODES)]


def worst_dnl(taps):
    """Largest |DNL| in LSB, the LSB fitted through both ends."""
    if len(taps) != CODES:
        raise DnlError(f"{len(taps)} taps, expected {CODES}")
    lsb = (taps[-1] - taps[0]) / (CODES - 1)
    if lsb <= 0:
        raise DnlError("the taps do not rise from code 0 to code 255")
    return max(abs((upper - lower) / lsb - 1) for lower, upper in zip(taps, taps[1:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: core.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    table = arguments.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "core.txt"
    try:
        taps = read_taps(table)
        print(f"core_dnl: {len(taps)} codes from {table}", file=sys.stderr)
        dnl = worst_dnl(taps)
    except DnlError as error:
        print(f"error: core_dnl: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"dnl_lsb = {dnl:.6g}")


if __name__ == "__main__":
    main()
