#!/usr/bin/env python3
# EXTBlock over the rppd units

import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main():
    parser = argparse.ArgumentParser(description="Copy the pSD of each rppd body onto EXTBlock, which Magic does not write")
    parser.add_argument("source", help="GDS from Magic")
    parser.add_argument("target", help="GDS to write")
    arguments = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(arguments.source)
    except RuntimeError as error:
        sys.exit(f"error: {arguments.source}: {error}")
    polyres, psd, extblock = (layout.layer(*pair) for pair in (POLYRES, PSD, EXTBLOCK))

    # cover the pSD that meets each resistor body, and no other
    resistors = [cell for cell in layout.each_cell() if not cell.shapes(polyres).is_empty()]
    if not resistors:
        sys.exit(f"error: {arguments.source}: no cell holds a poly resistor")
    for cell in resistors:
        cover = db.Region(cell.shapes(psd)).merged().interacting(db.Region(cell.shapes(polyres)))
        if cover.is_empty():
            sys.exit(f"error: {arguments.source}: resistor cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(cover)
        print(f"extblock: {cell.name}")

    layout.write(arguments.target)
    print(f"extblock: wrote {arguments.target}")


if __name__ == "__main__":
    main()
