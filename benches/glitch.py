#!/usr/bin/env python3
"""pulvid code-step glitch"""

import argparse
import os
import sys
from pathlib import Path

from measure import CODES, MeasureError, read_waveform, value_at, window

ROW = 16
# The bench runs the 15 row boundaries in three parts of five, one run each, so that no run is long. Each part
# starts below its first boundary, closes the switch at 3 us and steps every 0.8 us from 3.6 us: up across a
# boundary, back down, and on to the code below the next boundary.
PARTS = 3
START = 3.6e-6
SPACING = 0.8e-6
# VOUT is read this long after the switch opens and before it starts to close, clear of the gate edges
SETTLED = 5e-9
MARGIN = 2e-9
# A step must end within this of its code's ideal level, LSB: well beyond the converter's own error
OFF_CODE = 4


def parse_schedule(text):
    """instant:code pairs from 0 s on, instants rising, codes in range."""
    try:
        schedule = [(float(instant), int(code)) for instant, code in (pair.split(":") for pair in text.split(","))]
    except ValueError:
        raise MeasureError(f"schedule {text!r} is not instant:code pairs") from None
    if schedule[0][0] != 0:
        raise MeasureError("the schedule must start at 0 s")
    if any(later <= earlier for (earlier, _), (later, _) in zip(schedule, schedule[1:])):
        raise MeasureError("the schedule's instants must rise")
    if any(not 0 <= code < CODES for _, code in schedule):
        raise MeasureError(f"a code of the schedule lies outside 0 to {CODES - 1}")
    return schedule


def part_boundaries(part):
    """The row boundaries (the code above each) that a part of the bench crosses."""
    if not 1 <= part <= PARTS:
        raise MeasureError(f"part {part} is not one of 1 to {PARTS}")
    size = (CODES // ROW - 1) // PARTS
    return [ROW * index for index in range(size * (part - 1) + 1, size * part + 1)]


def part_schedule(part):
    """instant:code pairs of one part: each boundary up and back down, then on to below the next."""
    boundaries = part_boundaries(part)
    codes = []
    for index, boundary in enumerate(boundaries):
        codes += [boundary, boundary - 1] + ([boundaries[index + 1] - 1] if index + 1 < len(boundaries) else [])
    return ",".join([f"0:{boundaries[0] - 1}"] + [f"{START + SPACING * index:.6g}:{code}" for index, code in enumerate(codes)])


def part_end(part):
    """End of a part's run: one spacing after its last step."""
    return START + SPACING * (3 * len(part_boundaries(part)) - 1)


def boundary_steps(schedule, end, boundaries=range(ROW, CODES, ROW)):
    """(start, stop, before, after) of each single-code step across a row boundary, to the next step or the end;
    every boundary listed must be crossed both ways."""
    steps = []
    for index in range(1, len(schedule)):
        before = schedule[index - 1][1]
        start, after = schedule[index]
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else end
        if abs(after - before) == 1 and max(before, after) % ROW == 0:
            steps.append((start, stop, before, after))
    wanted = {(boundary - 1, boundary) for boundary in boundaries}
    wanted |= {(after, before) for before, after in wanted}
    missing = sorted(wanted - {(before, after) for _, _, before, after in steps})
    if missing:
        raise MeasureError("no step " + ", ".join(f"{before} to {after}" for before, after in missing))
    return steps


def positive_area(t0, s0, t1, s1):
    """Area of the positive part of a straight segment."""
    if s0 >= 0 and s1 >= 0:
        return (t1 - t0) * (s0 + s1) / 2
    if s0 <= 0 and s1 <= 0:
        return 0.0
    high, low = max(s0, s1), min(s0, s1)
    return (t1 - t0) * high * high / (2 * (high - low))


# The glitch impulse is the area between VOUT and its level at the step, taken only where VOUT lies on the
# wrong side of that level, from the step to the next one.
def wrong_way(time, value, start, stop, direction):
    """Largest excursion against the step's direction from the level at start, V, and its area, V s."""
    base = value_at(time, value, start)
    points = [(start, 0.0)] + [(moment, -direction * (level - base)) for moment, level in window(time, value, start, stop)
                               if moment > start]
    peak = max(0.0, max(against for _, against in points))
    area = sum(positive_area(t0, s0, t1, s1) for (t0, s0), (t1, s1) in zip(points, points[1:]))
    return peak, area


def crossing(points, level, falling):
    """First instant at which the samples cross level in the given sense, interpolated."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > level >= v1) if falling else (v0 < level <= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return None


def hold_window(time, gate, gate_bar, start, stop, high):
    """Instants at which the switch has opened after start and starts to close again, and the last sample
    at least MARGIN before that. The switch is open once its NMOS gate is below a tenth of the high level,
    and starts to close as soon as that gate rises above it or the PMOS gate falls below nine tenths."""
    points = window(time, gate, start, stop)
    opened = crossing(points, 0.1 * high, True)
    if opened is None:
        raise MeasureError(f"the switch does not open after the step at {start * 1e6:.4g} us")
    later = [point for point in points if point[0] >= opened]
    later_bar = [point for point in window(time, gate_bar, start, stop) if point[0] >= opened]
    edges = [edge for edge in (crossing(later, 0.1 * high, False), crossing(later_bar, 0.9 * high, True))
             if edge is not None]
    if not edges:
        raise MeasureError(f"the switch does not close again after the step at {start * 1e6:.4g} us")
    closed = min(edges)
    return opened, closed, max([opened] + [moment for moment, _ in later if moment <= closed - MARGIN])


def step_figures(time, vout, gate, gate_bar, step, high, lsb):
    """Glitch, impulse, hold, injection, droop and step size of one step."""
    start, stop, before, after = step
    direction = 1 if after > before else -1
    peak, area = wrong_way(time, vout, start, stop, direction)
    opened, closed, last = hold_window(time, gate, gate_bar, start, stop, high)
    base = value_at(time, vout, start)
    # The droop ends on a sample rather than at the edge, since the solver may step over the closing edges.
    held_from = min(opened + SETTLED, last)
    held = value_at(time, vout, held_from)
    return {
        "glitch_lsb": peak / lsb,
        "impulse_nvs": area * 1e9,
        "hold_ns": (closed - start) * 1e9,
        "injection_lsb": (held - base) / lsb,
        "droop_lsb": (value_at(time, vout, last) - held) / lsb,
        "step_lsb": direction * (value_at(time, vout, stop) - base) / lsb,
    }


def worst(figures, name, key=abs):
    return max((entry[name] for entry in figures), key=key)


def post_glitch(folder, schedule, low, high, boundaries=range(ROW, CODES, ROW)):
    table = read_waveform(folder / "glitch.txt", ["vout", "xdut.tg_h", "xdut.tgb_h"])
    time, vout, gate, gate_bar = table["time"], table["vout"], table["xdut.tg_h"], table["xdut.tgb_h"]
    lsb = (high - low) / CODES
    steps = boundary_steps(parse_schedule(schedule), time[-1], boundaries)
    figures = []
    for step in steps:
        entry = step_figures(time, vout, gate, gate_bar, step, max(gate), lsb)
        # A step that never completes would show no glitch at all.
        if abs(entry["step_lsb"] - 1) > 0.5:
            raise MeasureError(f"VOUT moved {entry['step_lsb']:.3g} LSB on {step[2]} to {step[3]}, not one code")
        # nor would a run of other codes than the schedule's
        off = (value_at(time, vout, step[1]) - low) / lsb - step[3]
        if abs(off) > OFF_CODE:
            raise MeasureError(f"VOUT ends {off:.3g} LSB away from code {step[3]} after the step at {step[0] * 1e6:.4g} us")
        print(f"step {step[2]} to {step[3]} at {step[0] * 1e6:.4g} us: against {entry['glitch_lsb']:.4f} LSB, "
              f"impulse {entry['impulse_nvs']:.4f} nV s, hold {entry['hold_ns']:.1f} ns, "
              f"injection {entry['injection_lsb']:.4f} LSB, droop {entry['droop_lsb']:.4f} LSB")
        figures.append({**entry, "rising": step[3] > step[2]})
    rising = [entry for entry in figures if entry["rising"]]
    falling = [entry for entry in figures if not entry["rising"]]
    print(f"glitch_lsb = {worst(figures, 'glitch_lsb'):.6g}")
    print(f"glitch_rise_lsb = {worst(rising, 'glitch_lsb'):.6g}")
    print(f"glitch_fall_lsb = {worst(falling, 'glitch_lsb'):.6g}")
    print(f"impulse_nvs = {worst(figures, 'impulse_nvs'):.6g}")
    print(f"hold_min_ns = {min(entry['hold_ns'] for entry in figures):.6g}")
    print(f"hold_max_ns = {max(entry['hold_ns'] for entry in figures):.6g}")
    print(f"injection_lsb = {abs(worst(figures, 'injection_lsb')):.6g}")
    print(f"droop_lsb = {abs(worst(figures, 'droop_lsb')):.6g}")
    print(f"step_error_lsb = {abs(worst(figures, 'step_lsb', key=lambda size: abs(size - 1)) - 1):.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    which = parser.add_mutually_exclusive_group(required=True)
    which.add_argument("--schedule", help="instant:code pairs of a bench that crosses every boundary, comma separated")
    which.add_argument("--part", help=f"part 1 to {PARTS} of benches/glitch.sp (its five boundaries)")
    parser.add_argument("--boundaries", help="with --schedule, the boundaries (the code above each) that it crosses, "
                        "comma separated; every one of the 15 if not given")
    parser.add_argument("--low", type=float, default=0.3, help="VREFL, V")
    parser.add_argument("--high", type=float, default=1.3, help="VREFH, V")
    arguments = parser.parse_args()
    try:
        if arguments.part is None:
            boundaries = range(ROW, CODES, ROW)
            if arguments.boundaries is not None:
                try:
                    boundaries = [int(code) for code in arguments.boundaries.split(",")]
                except ValueError:
                    raise MeasureError(f"boundaries {arguments.boundaries!r} are not codes") from None
                if any(code % ROW or not 0 < code < CODES for code in boundaries):
                    raise MeasureError(f"boundaries {arguments.boundaries!r} are not row boundaries")
            post_glitch(Path(arguments.folder), arguments.schedule, arguments.low, arguments.high, boundaries)
        else:
            if arguments.boundaries is not None:
                raise MeasureError("--boundaries goes with --schedule; a part knows its own boundaries")
            # signoff hands a row's value on as a number, which --at may turn into 2.0
            try:
                part = float(arguments.part)
            except ValueError:
                raise MeasureError(f"part {arguments.part!r} is not a number") from None
            if not part.is_integer():
                raise MeasureError(f"part {arguments.part!r} is not a whole number")
            part = int(part)
            post_glitch(Path(arguments.folder), part_schedule(part), arguments.low, arguments.high, part_boundaries(part))
    except MeasureError as error:
        print(f"error: glitch: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
