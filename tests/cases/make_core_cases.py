#!/usr/bin/env python3
"""Core bench test cases"""

from pathlib import Path

HERE = Path(__file__).parent
LOW, HIGH = 0.3, 1.3
LSB = (HIGH - LOW) / 255


def write(name, rows, header="v-sweep code vtap"):
    lines = [header] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} rows")


def main():
    # tap 100 sits 0.3 LSB high, so the steps either side are 1.3 and 0.7 LSB
    rows = [(code, code, LOW + code * LSB + (0.3 * LSB if code == 100 else 0)) for code in range(256)]
    write("core_known.txt", rows)
    write("core_reversed.txt", rows[::-1])

    # broken tables
    write("core_missing.txt", rows[:77] + rows[78:])
    write("core_repeated.txt", rows[:78] + [rows[12]] + rows[79:])
    write("core_falling.txt", [(code, code, HIGH - code * LSB) for code in range(256)])
    write("core_no_vtap.txt", [(code, code, tap) for _, code, tap in rows], header="v-sweep code vout")
    garbled = [f"{sweep} {code} {tap:.9g}" for sweep, code, tap in rows]
    garbled[40] = "40 40 0.45I"
    (HERE / "core_garbled.txt").write_text("\n".join(["v-sweep code vtap"] + garbled) + "\n")
    print("wrote core_garbled.txt")


if __name__ == "__main__":
    main()
