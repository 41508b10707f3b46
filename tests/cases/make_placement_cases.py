#!/usr/bin/env python3
"""String placement test cases"""

from pathlib import Path

HERE = Path(__file__).parent
UNITS = 256
SIDE = 16
PITCH_X, PITCH_Y = 10.0, 20.0


def write(name, rows, header="unit x_um y_um"):
    lines = [header] + [f"{unit} {x:.4f} {y:.4f}" for unit, (x, y) in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} units")


def site(row, column):
    return (5 + PITCH_X * column, 10 + PITCH_Y * row)


def numbered(sites):
    return list(enumerate(sites))


def serpentine_sites():
    sites = []
    for row in range(SIDE):
        columns = range(SIDE) if row % 2 == 0 else reversed(range(SIDE))
        sites.extend(site(row, column) for column in columns)
    return sites


def main():
    # one straight row along x at a 10 um pitch, left to right and right to left
    line = [(5 + 10.0 * unit, 0.0) for unit in range(UNITS)]
    write("units_line.txt", numbered(line))
    write("units_line_reversed.txt", numbered(line[::-1]))

    # plain serpentine of 16 rows
    write("units_serpentine.txt", numbered(serpentine_sites()))

    # rows taken in mirrored pairs about the middle: 0, 15, 1, 14, ...
    order = [row for pair in range(SIDE // 2) for row in (pair, SIDE - 1 - pair)]
    sites = []
    for index, row in enumerate(order):
        columns = range(SIDE) if index % 2 == 0 else reversed(range(SIDE))
        sites.extend(site(row, column) for column in columns)
    write("units_rows_mirrored.txt", numbered(sites))

    # each unit followed by its mirror through the array centre
    lower = serpentine_sites()[:UNITS // 2]
    sites = []
    for row_site in lower:
        sites.append(row_site)
        sites.append(site(SIDE - 1 - (row_site[1] - 10) / PITCH_Y, SIDE - 1 - (row_site[0] - 5) / PITCH_X))
    write("units_centroid.txt", numbered(sites))

    # three groups at x = 1000, 0, 1000 um: the INL rises by 0.25 LSB, then falls to -0.39 LSB
    groups = [(50, 1000.0), (128, 0.0), (78, 1000.0)]
    xs = [x for count, x in groups for _ in range(count)]
    write("units_lobes.txt", numbered([(x, 2.0 * unit) for unit, x in enumerate(xs)]))
    write("units_lobes_mirrored.txt", numbered([(x, 2.0 * unit) for unit, x in enumerate(xs[::-1])]))

    # broken tables
    rows = numbered(serpentine_sites())
    write("units_header.txt", rows, header="unit x y")
    write("units_missing.txt", rows[:200] + rows[201:])
    write("units_repeated.txt", rows[:200] + [(17, rows[200][1])] + rows[201:])
    write("units_out_of_range.txt", rows[:255] + [(256, rows[255][1])])
    garbled = [f"{unit} {x:.4f} {y:.4f}" for unit, (x, y) in rows]
    garbled[100] = "100 45.0000 13O.0000"
    (HERE / "units_garbled.txt").write_text("\n".join(["unit x_um y_um"] + garbled) + "\n")
    print("wrote units_garbled.txt")
    garbled[100] = "100 505.0000"
    (HERE / "units_short_line.txt").write_text("\n".join(["unit x_um y_um"] + garbled) + "\n")
    print("wrote units_short_line.txt")


if __name__ == "__main__":
    main()
