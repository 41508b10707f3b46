#!/usr/bin/env python3
"""pulvid decoder checks"""

import argparse
import os
import sys
from pathlib import Path

from measure import MeasureError, read_table, read_waveform

BITS = 8
LINES = 16
CODES = 256
GROUPS = ("row", "col")

# gap bench schedule
RELEASE = 200e-9
FIRST_STEP = 300e-9
STEP = 100e-9
EDGE = 1e-9
SKEW = 4e-9
HELD_CODE = 255
ALIGNED_STEPS = [0, 255, 127, 128, 127, 15, 16, 15, 0, 240, 0]
SKEWED_STEPS = [255, 0, 240, 0, 15, 16, 15, 127, 128, 127]


def selects(code):
    """Row and column line of a code; odd rows run right to left."""
    row, column = divmod(code, LINES)
    return row, column if row % 2 == 0 else LINES - 1 - column


def bit(code, number):
    return (code >> number) & 1


def outputs():
    return [f"{name}{suffix}{line}" for name in GROUPS for suffix in ("", "b") for line in range(LINES)]


def expected(code):
    """Wanted level (1 high, 0 low) of every decoder output at a code."""
    row, column = selects(code)
    levels = {}
    for name, chosen in zip(GROUPS, (row, column)):
        for line in range(LINES):
            levels[f"{name}{line}"] = int(line == chosen)
            levels[f"{name}b{line}"] = int(line != chosen)
    return levels


def wrong_outputs(levels, supply, code):
    """Outputs of one code that sit off their wanted rail by more than 10 % of the supply."""
    return [name for name, want in expected(code).items()
            if (levels[name] < 0.9 * supply if want else levels[name] > 0.1 * supply)]


# one-hot check at DC

def decode_errors(table):
    """Number of codes whose outputs are not exactly that code's one-hot pattern."""
    sweep = table["v-sweep"]
    seen = {}
    for index, value in enumerate(sweep):
        code = round(value)
        if abs(value - code) > 1e-6:
            continue
        if not 0 <= code < CODES:
            raise MeasureError(f"sweep value {value:g} is not a code")
        if code in seen:
            raise MeasureError(f"code {code} appears twice in the sweep")
        seen[code] = index
    if len(seen) != CODES:
        missing = sorted(set(range(CODES)) - set(seen))
        raise MeasureError(f"the sweep lacks {len(missing)} codes, the first {missing[0]}")
    errors = 0
    for code, index in sorted(seen.items()):
        levels = {name: table[name][index] for name in outputs()}
        if wrong_outputs(levels, table["avdd"][index], code):
            errors += 1
    return errors


def post_onehot(folder):
    table = read_table(folder / "decode.txt", ["v-sweep", "avdd", *outputs()])
    print(f"decode_errors = {decode_errors(table)}")


# break-before-make gap

def spans(time, value, level, above):
    """Intervals where a waveform lies above (or below) a level, crossings interpolated."""
    found, start = [], None
    inside = [(sample > level) == above for sample in value]
    if inside[0]:
        start = time[0]
    for index in range(1, len(time)):
        if inside[index] == inside[index - 1]:
            continue
        before, after = value[index - 1], value[index]
        moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
        if inside[index]:
            start = moment
        else:
            found.append((start, moment))
    if inside[-1]:
        found.append((start, time[-1]))
    return found


def merged(intervals):
    result = []
    for start, end in sorted(intervals):
        if result and start <= result[-1][1]:
            result[-1] = (result[-1][0], max(result[-1][1], end))
        else:
            result.append((start, end))
    return result


def closed_spans(time, gate, gate_bar, supply):
    """Intervals where a switch conducts: gate above 10 % or gate_bar below 90 % of the supply."""
    return merged(spans(time, gate, 0.1 * supply, True) + spans(time, gate_bar, 0.9 * supply, False))


def least_gap(time, lines):
    """Least time from one line opening to another line closing, negative where two overlap.

    lines maps a line to its closed intervals. Intervals already closed at the start of the run are
    not counted as closing.
    """
    least = None
    for line, intervals in lines.items():
        for start, _ in intervals:
            if start <= time[0]:
                continue
            for other, others in lines.items():
                if other == line:
                    continue
                for other_start, other_end in others:
                    if other_start <= start:
                        gap = start - other_end
                        least = gap if least is None else min(least, gap)
    return least


def parse_steps(text):
    try:
        steps = [(float(instant), int(code)) for instant, code in (pair.split(":") for pair in text.split(","))]
    except ValueError:
        raise MeasureError(f"steps {text!r} are not instant:code pairs") from None
    if any(later <= earlier for (earlier, _), (later, _) in zip(steps, steps[1:])):
        raise MeasureError("step instants must rise")
    if any(not 0 <= code < CODES for _, code in steps):
        raise MeasureError("a step code lies outside 0 to 255")
    return steps


def crossings(time, value, level, start, stop, rising=None):
    """Instants inside [start, stop) where a waveform crosses a level, optionally in one direction."""
    found = []
    for index in range(1, len(time)):
        if not start <= time[index] < stop:
            continue
        before, after = value[index - 1], value[index]
        if (before < level) == (after < level):
            continue
        if rising is not None and (after > before) != rising:
            continue
        found.append(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))
    return found


def last_index_before(time, instant):
    return max(number for number, moment in enumerate(time) if moment < instant)


def step_delays(table, steps):
    """Delay of each step from its last pin edge to its new row and column lines at 90 % of AVDD."""
    time = table["time"]
    supply, logic = table["avdd"], table["dvdd"]
    pins = [(f"in{number}", logic) for number in range(BITS)] + [("en", supply)]
    delays = []
    for number, (instant, code) in enumerate(steps):
        stop = steps[number + 1][0] if number + 1 < len(steps) else time[-1] + 1
        end = last_index_before(time, stop)
        levels = {name: table[name][end] for name in outputs()}
        wrong = wrong_outputs(levels, supply[end], code)
        if wrong:
            raise MeasureError(f"step to code {code} at {instant:g} s ends with {', '.join(wrong[:4])} wrong")
        if number == 0:
            continue
        edges = [moment for name, rail in pins
                 for moment in crossings(time, table[name], 0.5 * rail[end], instant, stop)]
        if not edges:
            raise MeasureError(f"no pin moves in the step to code {code} at {instant:g} s")
        row, column = selects(code)
        rises = [moment for name in (f"row{row}", f"col{column}")
                 for moment in crossings(time, table[name], 0.9 * supply[end], instant, stop, rising=True)[-1:]]
        if rises:
            delays.append(max(rises) - max(edges))
    return delays


def post_gap(folder, steps):
    table = read_waveform(folder / "decode_gap.txt", ["avdd", "dvdd", "en", *(f"in{n}" for n in range(BITS)), *outputs()])
    time, supply = table["time"], sum(table["avdd"]) / len(table["avdd"])
    if not time[0] <= steps[0][0] <= steps[-1][0] < time[-1]:
        raise MeasureError("the steps lie outside the run")
    delays = step_delays(table, steps)
    gaps = {}
    for name in GROUPS:
        lines = {line: closed_spans(time, table[f"{name}{line}"], table[f"{name}b{line}"], supply) for line in range(LINES)}
        gaps[name] = least_gap(time, lines)
        if gaps[name] is None:
            raise MeasureError(f"no {name} select closed during the run")
    if not delays:
        raise MeasureError("no step raised a select")
    print(f"gap_row_ns = {gaps['row'] * 1e9:.6g}")
    print(f"gap_col_ns = {gaps['col'] * 1e9:.6g}")
    print(f"gap_ns = {min(gaps.values()) * 1e9:.6g}")
    print(f"decode_delay_ns = {max(delays) * 1e9:.6g}")


# bench sources

def continued(head, items, separator, per_line):
    """A SPICE line and its continuation lines, per_line items to a line."""
    chunks = [separator.join(items[index:index + per_line]) for index in range(0, len(items), per_line)]
    ending = separator.rstrip()
    return [head + chunks[0] + (ending if len(chunks) > 1 else "")] + \
        [f"+ {chunk}{ending if number < len(chunks) - 1 else ''}" for number, chunk in enumerate(chunks[1:], start=1)]


def sweep_sources():
    """B-sources holding the code bits at AVDD level, code n at sweep value n."""
    lines = ["* code bits at whole sweep values, typed out by benches/decode_check.py sweep"]
    for number in range(BITS):
        points = {0: bit(0, number), CODES - 1: bit(CODES - 1, number)}
        for code in range(1, CODES):
            if bit(code, number) != bit(code - 1, number):
                points.update({code - 1: bit(code - 1, number), code: bit(code, number)})
        points = sorted(points.items())
        items = [f"{code}, {level}" for code, level in points]
        lines += continued(f"BD{number} d{number}_src 0 V = {{vdd}} * pwl(v(code), ", items, ", ", 16)
        lines[-1] += ")"
        lines.append(f"BDB{number} db{number}_src 0 V = {{vdd}} - v(d{number}_src)")
    return lines


def schedule():
    """Code steps of the gap bench: instant, code and the edge delay of each bit.

    The first pass moves every bit at once. The second skews the bits, lowest first and highest
    first in turn, so that each pair of steps is taken once in each order.
    """
    rising = [number * SKEW for number in range(BITS)]
    falling = [(BITS - 1 - number) * SKEW for number in range(BITS)]
    passes = [(code, [0] * BITS) for code in ALIGNED_STEPS]
    passes += [(code, rising if number % 2 == 0 else falling) for number, code in enumerate(SKEWED_STEPS)]
    steps = [(FIRST_STEP + number * STEP, code, delays) for number, (code, delays) in enumerate(passes)]
    return steps, FIRST_STEP + len(steps) * STEP


def steps_text():
    steps, _ = schedule()
    return ",".join([f"0:0", f"{RELEASE:g}:{HELD_CODE}"] + [f"{instant:g}:{code}" for instant, code, _ in steps])


def pin_sources():
    """PWL sources of the code pins for the gap bench."""
    steps, stop = schedule()
    lines = ["* code pins at DVDD level, typed out by benches/decode_check.py pins"]
    for number in range(BITS):
        level = bit(HELD_CODE, number)
        points = [(0.0, level)]
        for instant, code, delays in steps:
            if bit(code, number) != level:
                start = instant + delays[number]
                points += [(start, level), (start + EDGE, bit(code, number))]
                level = bit(code, number)
        items = [f"{moment * 1e9:g}n {'{dvdd}' if high else '0'}" for moment, high in points]
        lines += continued(f"VD{number} d{number}_src 0 PWL(", items, " ", 8)
        lines[-1] += ")"
    lines.append(f"* last step at {steps[-1][0] * 1e9:g} ns, run to {stop * 1e9:g} ns")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=["onehot", "gap", "sweep", "pins", "steps"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--steps", help="instant:code pairs of the gap bench, comma separated")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    try:
        if arguments.task == "onehot":
            post_onehot(folder)
        elif arguments.task == "gap":
            if arguments.steps is None:
                raise MeasureError("missing --steps")
            post_gap(folder, parse_steps(arguments.steps))
        elif arguments.task == "sweep":
            print("\n".join(sweep_sources()))
        elif arguments.task == "pins":
            print("\n".join(pin_sources()))
        else:
            print(steps_text())
    except MeasureError as error:
        print(f"error: decode {arguments.task}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
