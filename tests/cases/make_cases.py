#!/usr/bin/env python3
"""Measurement test cases"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))

from code_bits import ORDER  # noqa: E402
LOW, HIGH = 0.3, 1.3
LSB = (HIGH - LOW) / 256


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} rows")


def linearity_rows():
    # tap 100 sits 0.3 LSB high, so DNL is +0.3 and -0.3 either side of it
    # the output, with a gain of 0.99, bows by 0.4 of its own LSB at mid-scale
    rows = []
    for code in range(256):
        tap = LOW + code * LSB + (0.3 * LSB if code == 100 else 0)
        bow = 0.4 * 0.99 * LSB * (1 - ((code - 127.5) / 127.5) ** 2) / (1 - (0.5 / 127.5) ** 2)
        out = LOW + 0.002 + code * LSB * 0.99 + bow
        rows.append((code, tap, out))
    return rows


def main():
    # linearity tables
    rows = linearity_rows()
    write("linearity_known.txt", ["code", "vtap", "vout"], rows)
    write("linearity_reversed.txt", ["code", "vtap", "vout"], rows[::-1])
    write("linearity_short.txt", ["code", "vtap", "vout"], rows[:255])
    falling = [(code, HIGH - code * LSB, HIGH - code * LSB) for code in range(256)]
    write("linearity_falling.txt", ["code", "vtap", "vout"], falling)

    # a DC sweep as the linearity bench writes it: the codes in the bench's order at whole sweep values,
    # each with the code that the deck records, and transitions between them far off the line, so that
    # a sweep read at the half steps or by its sweep value gives a wrong answer
    sweep = []
    for step, code in enumerate(ORDER):
        _, tap, out = rows[code]
        sweep.append((step, code, tap, out))
        if step < 255:
            sweep.append((step + 0.5, (code + ORDER[step + 1]) / 2, tap + 20 * LSB, out - 20 * LSB))
    header = ["v-sweep", "code", "vtap", "vout"]
    write("sweep_known.txt", header, sweep)
    write("sweep_missing_code.txt", header, [row for row in sweep if row[1] != 77])
    write("sweep_fractional_code.txt", header, [(row[0], row[1] + 0.4 if row[1] == 77 else row[1], *row[2:])
                                                for row in sweep])

    # settling: 1 V exponential steps with a 100 ns time constant, up at 1 us, down at 5 us
    tau, rows = 100e-9, []
    for step in range(4501):
        time = step * 2e-9
        if time < 1e-6:
            level = 0.3
        elif time < 5e-6:
            level = 1.3 - 1.0 * math.exp(-(time - 1e-6) / tau)
        else:
            level = 0.3 + 1.0 * math.exp(-(time - 5e-6) / tau)
        rows.append((time, level))
    write("settle_exponential.txt", ["time", "vout"], rows)

    # slewing: 2 V/us up from 1 us, 1 V/us down from 5 us, 1 V swing
    rows = []
    for step in range(901):
        time = step * 10e-9
        up = min(max((time - 1e-6) * 2e6, 0), 1)
        down = min(max((time - 5e-6) * 1e6, 0), 1)
        rows.append((time, 0.3 + up - down))
    write("settle_ramps.txt", ["time", "vout"], rows)

    # reference pin current: 7 uA steady, +0.2 mA triangle of 10 ns from 1 us (1 pC),
    # -0.3 mA triangle of 10 ns from 3 us (-1.5 pC)
    rows = []
    for step in range(4001):
        time = step * 1e-9
        current = 7e-6
        if 1e-6 <= time <= 1.01e-6:
            current += 0.2e-3 * (1 - abs(time - 1.005e-6) / 5e-9)
        if 3e-6 <= time <= 3.01e-6:
            current -= 0.3e-3 * (1 - abs(time - 3.005e-6) / 5e-9)
        rows.append((time, current))
    write("pin_pulses.txt", ["time", "irefh"], rows)

    # function samples: code 64 reads 0.3 LSB high, code 192 reads 0.7 LSB low
    rows = []
    for step in range(201):
        time = step * 10e-9
        level = LOW + 64 * LSB + 0.3 * LSB if time < 1e-6 else LOW + 192 * LSB - 0.7 * LSB
        rows.append((time, level))
    write("function_two_codes.txt", ["time", "vout"], rows)

    # broken inputs
    write("linearity_garbled.txt", ["code", "vtap", "vout"], [(0, LOW, LOW)])
    with open(HERE / "linearity_garbled.txt", "a") as file:
        file.write("1 0.3039 abc\n")
    write("settle_time_backwards.txt", ["time", "vout"], [(0, LOW), (2e-9, LOW), (1e-9, LOW)])


if __name__ == "__main__":
    main()
