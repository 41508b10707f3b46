#!/usr/bin/env python3
"""Decoder check test cases"""

import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parents[1] / "benches"))

import decode_check  # noqa: E402

AVDD, DVDD = 3.3, 1.2
HIGH, LOW = 3.28, 0.01
NS = 1e-9


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} rows")


# one-hot tables at DC

def levels(code):
    return {name: HIGH if want else LOW for name, want in decode_check.expected(code).items()}


def dc_rows(change=lambda code, outputs: None, sweep=range(256)):
    rows = []
    for code in sweep:
        outputs = levels(code)
        change(code, outputs)
        rows.append([code, AVDD] + [outputs[name] for name in decode_check.outputs()])
    return rows


def swap_rows_8_9(code, outputs):
    for suffix in ("", "b"):
        outputs[f"row{suffix}8"], outputs[f"row{suffix}9"] = outputs[f"row{suffix}9"], outputs[f"row{suffix}8"]


def off_rail(code, outputs):
    # a mid-level output and two 15 % off their rails are errors, two 5 % off their rails are not
    changes = {77: ("colb5", 1.65), 10: ("row0", 0.85 * AVDD), 40: ("row1", 0.15 * AVDD),
               20: ("row1", 0.95 * AVDD), 30: ("col3", 0.05 * AVDD)}
    if code in changes:
        name, level = changes[code]
        outputs[name] = level


def dc_cases():
    header = ["v-sweep", "v(avdd)"] + [f"v({name})" for name in decode_check.outputs()]
    write("decode_known.txt", header, dc_rows())
    write("decode_rows_8_9_swapped.txt", header, dc_rows(swap_rows_8_9))
    write("decode_off_rail.txt", header, dc_rows(off_rail))
    write("decode_missing_code.txt", header, dc_rows(sweep=[code for code in range(256) if code != 77]))
    garbled = dc_rows()
    garbled[100][5] = "n/a"
    lines = [" ".join(header)] + [" ".join(str(value) for value in row) for row in garbled]
    (HERE / "decode_garbled.txt").write_text("\n".join(lines) + "\n")
    print("wrote decode_garbled.txt")


# gap waveforms

class Wave:
    """Piecewise-linear waveform built from level changes with 1 ns edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def move(self, start, level):
        self.points += [(start, self.points[-1][1]), (start + NS, level)]

    def at(self, moment):
        points = self.points
        if moment <= points[0][0]:
            return points[0][1]
        for (before, low), (after, high) in zip(points, points[1:]):
            if before <= moment <= after:
                return low if after == before else low + (high - low) * (moment - before) / (after - before)
        return points[-1][1]


def close(waves, name, line, moment):
    # gate_bar crosses 90 % exactly at the instant, gate rises 0.5 ns after
    waves[f"{name}b{line}"].move(moment - 0.1 * NS, 0.0)
    waves[f"{name}{line}"].move(moment + 0.5 * NS, AVDD)


def open_(waves, name, line, moment):
    # gate_bar is back above 90 % 1.1 ns before the instant, gate falls through 10 % at it
    waves[f"{name}b{line}"].move(moment - 2 * NS, AVDD)
    waves[f"{name}{line}"].move(moment - 0.9 * NS, 0.0)


def gap_waves(row_gaps, column_gaps, pin_lag=2 * NS):
    """Codes 0, 17, 0 at 0, 100 and 200 ns. Each step opens the old row and column 10 ns after its
    first pin edge and closes the new ones the given gaps later; the second pin edge lags the first.
    """
    waves = {"avdd": Wave(AVDD), "dvdd": Wave(DVDD), "en": Wave(AVDD)}
    waves.update({f"in{number}": Wave(0.0) for number in range(8)})
    waves.update({name: Wave(AVDD if want else 0.0) for name, want in decode_check.expected(0).items()})
    code = 0
    for step, (instant, new, row_gap, column_gap) in enumerate(zip((100 * NS, 200 * NS), (17, 0), row_gaps, column_gaps)):
        waves["in0"].move(instant, DVDD if new & 1 else 0.0)
        waves["in4"].move(instant + pin_lag, DVDD if new & 16 else 0.0)
        for name, old_line, new_line, gap in zip(("row", "col"), decode_check.selects(code), decode_check.selects(new),
                                                 (row_gap, column_gap)):
            opened = instant + 10 * NS
            open_(waves, name, old_line, opened)
            close(waves, name, new_line, opened + gap * NS)
        code = new
    return waves


def write_waves(name, waves, stop=300 * NS):
    moments = {step * 5 * NS for step in range(int(stop / (5 * NS)) + 1)}
    for wave in waves.values():
        moments.update(moment for moment, _ in wave.points if moment <= stop)
    columns = ["avdd", "dvdd", "en", *(f"in{number}" for number in range(8)), *decode_check.outputs()]
    rows = [[moment] + [waves[column].at(moment) for column in columns] for moment in sorted(moments)]
    write(name, ["time"] + [f"v({column})" for column in columns], rows)


def gap_cases():
    write_waves("gap_known.txt", gap_waves((3, 5), (6, 4)))
    write_waves("gap_reversed.txt", gap_waves((5, 3), (4, 6)))
    write_waves("gap_overlap.txt", gap_waves((3, -2), (6, 4)))


def main():
    dc_cases()
    gap_cases()


if __name__ == "__main__":
    main()
