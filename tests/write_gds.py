#!/usr/bin/env python3
# Rectangle list to GDS

import sys
from pathlib import Path

import klayout.db as db


def read_case(path):
    """The cell name and rectangles (layer, datatype, x1, y1, x2, y2 in um) of a case file."""
    cell_name, boxes = None, []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "cell" and len(words) == 2 and cell_name is None:
            cell_name = words[1]
            continue
        if len(words) != 6:
            raise ValueError(f"{path}, line {number}: expected layer datatype x1 y1 x2 y2")
        boxes.append((int(words[0]), int(words[1]), *(float(word) for word in words[2:])))
    if cell_name is None:
        raise ValueError(f"{path}: no cell line")
    return cell_name, boxes


def write_gds(case, target):
    cell_name, boxes = read_case(case)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(target))
    return cell_name


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: write_gds.py CASE.txt TARGET.gds")
    print(write_gds(sys.argv[1], sys.argv[2]))
