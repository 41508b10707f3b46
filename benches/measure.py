#!/usr/bin/env python3
"""pulvid bench measurements"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from core_dnl import DnlError, worst_dnl

CODES = 256

# A waveform that ends off its code never reached it, so its settling or wake-up time is given as
# one second, longer than every time limit of the macro.
NEVER_S = 1.0


class MeasureError(Exception):
    pass


# tables

def read_table(path, columns):
    """Rows of a whitespace table with a header line naming at least the given columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    # ngspice's wrdata names a node voltage v(node)
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(words)} fields, header has {len(header)}")
        for name in columns:
            try:
                value = float(words[header.index(name)])
            except ValueError:
                raise MeasureError(f"{path}, line {number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: {name} is {value}")
            table[name].append(value)
    if not table[columns[0]]:
        raise MeasureError(f"{path}: no data rows")
    return table


def read_waveform(path, columns):
    """A transient table; time must rise."""
    table = read_table(path, ["time", *columns])
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return table


# static linearity

def linearity(codes, tap, out):
    """Worst |DNL| at the string tap and worst |INL| at the output, endpoint fit, in LSB."""
    if sorted(codes) != [float(code) for code in range(CODES)] or len(codes) != CODES:
        raise MeasureError(f"linearity needs each of the {CODES} codes exactly once")
    order = sorted(range(CODES), key=lambda index: codes[index])
    tap = [tap[index] for index in order]
    out = [out[index] for index in order]

    out_lsb = (out[-1] - out[0]) / (CODES - 1)
    if out_lsb <= 0:
        raise MeasureError("the transfer does not rise from code 0 to code 255")
    try:
        dnl = worst_dnl(tap)
    except DnlError as error:
        raise MeasureError(str(error)) from None
    inl = [(out[code] - out[0] - code * out_lsb) / out_lsb for code in range(CODES)]
    return dnl, max(map(abs, inl))


def plateau_codes(sweep, read, *columns):
    """Codes read where the sweep sits on a whole number; the half steps between are transitions.
    The code of each such point is the deck's own record of it, which must be a whole number."""
    picked = [index for index, value in enumerate(sweep) if abs(value - round(value)) < 1e-6]
    codes = []
    for index in picked:
        if abs(read[index] - round(read[index])) > 1e-6:
            raise MeasureError(f"sweep point {sweep[index]:g} reads code {read[index]:g}, not a whole code")
        codes.append(float(round(read[index])))
    return (codes, *([column[index] for index in picked] for column in columns))


# transient figures

def value_at(time, value, instant):
    """Linear interpolation of a waveform at one instant inside it."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= instant:
            span = time[index] - time[index - 1]
            share = 0 if span == 0 else (instant - time[index - 1]) / span
            return value[index - 1] + share * (value[index] - value[index - 1])
    return value[-1]


def window(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return [(moment, level) for moment, level in zip(time, value) if start <= moment <= stop]


def settle_time(time, value, start, stop, band):
    """Time from start until the waveform last enters, for good, the band around its level at stop."""
    points = window(time, value, start, stop)
    final = points[-1][1]
    last_out = None
    for (previous, level_before), (moment, level) in zip(points, points[1:]):
        if abs(level - final) > band:
            last_out = moment
        elif abs(level_before - final) > band:
            # enters between samples: interpolate the crossing
            edge = final + math.copysign(band, level_before - final)
            share = (edge - level_before) / (level - level_before)
            last_out = previous + share * (moment - previous)
    return 0.0 if last_out is None else last_out - start


def slew_rate(time, value, start, stop):
    """20 to 80 % slew of the step inside the window, V/s, signed by its direction."""
    points = window(time, value, start, stop)
    first, final = points[0][1], points[-1][1]
    step = final - first
    if step == 0:
        raise MeasureError("no step in the window")

    def crossing(share):
        level = first + share * step
        for (previous, before), (moment, after) in zip(points, points[1:]):
            if (before - level) * (after - level) <= 0 and before != after:
                return previous + (level - before) / (after - before) * (moment - previous)
        raise MeasureError(f"the step never crosses {share:.0%}")

    low, high = crossing(0.2), crossing(0.8)
    if high <= low:
        raise MeasureError("the 80 % crossing comes before the 20 % one")
    return 0.6 * step / (high - low)


def excursion(time, value, start, stop):
    """How far the waveform passes its final level in the direction of the step, V; 0 where it never does."""
    points = window(time, value, start, stop)
    first, final = points[0][1], points[-1][1]
    if final == first:
        raise MeasureError("no step in the window")
    direction = 1 if final > first else -1
    return max(0.0, max(direction * (level - final) for _, level in points))


def step_charge(time, current, start, stop, before):
    """Charge and signed peak of a current step against its mean over the time `before` ahead of it."""
    ahead = window(time, current, start - before, start)
    span = ahead[-1][0] - ahead[0][0]
    if span <= 0:
        raise MeasureError("no time ahead of the step for the baseline")
    baseline = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(ahead, ahead[1:])) / span
    points = [(moment, level - baseline) for moment, level in window(time, current, start, stop)]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
    peak = max((level for _, level in points), key=abs)
    return charge, peak


def worst_while_high(time, value, flag, threshold, target):
    """Largest |value - target| at the samples where flag is above threshold, and how long it is."""
    high = [index for index, level in enumerate(flag) if level > threshold]
    if not high:
        raise MeasureError("the flag never rises")
    duration = sum(time[index] - time[index - 1] for index in high if index > 0 and flag[index - 1] > threshold)
    return max(abs(value[index] - target) for index in high), duration


def falling_trip(supply, good, error):
    """Supply of the last point of a falling sweep with the good flag still high, and the error there."""
    if any(later >= earlier for earlier, later in zip(supply, supply[1:])):
        raise MeasureError("the supply does not fall through the sweep")
    if good[0] <= supply[0] / 2:
        raise MeasureError("BGOOD is low at the top of the sweep")
    last = next((index - 1 for index, level in enumerate(good) if level <= supply[index] / 2), None)
    if last is None:
        raise MeasureError("BGOOD never falls in the sweep")
    return supply[last], error[last]


def ramp_figures(supply, good, value, band):
    """Supply where the good flag first rises, the worst |value - settled| from there on, and the
    lowest supply above which value stays within band of settled, the value at the top of the sweep."""
    if any(later <= earlier for earlier, later in zip(supply, supply[1:])):
        raise MeasureError("the supply does not rise through the sweep")
    trip = next((index for index, level in enumerate(good) if level > supply[index] / 2), None)
    if trip is None:
        raise MeasureError("BGOOD never rises in the sweep")
    settled = value[-1]
    worst = max(abs(level - settled) for level in value[trip:])
    outside = [index for index, level in enumerate(value) if abs(level - settled) > band]
    headroom = supply[outside[-1] + 1] if outside else supply[0]
    return supply[trip], worst, headroom


def worst_code_error(time, value, samples, low, high):
    """Largest |error| in LSB at (instant, code) samples against low + code (high - low) / 256."""
    if not samples:
        raise MeasureError("no codes to check")
    lsb = (high - low) / CODES
    worst = None
    for instant, code in samples:
        ideal = low + code * lsb
        error = abs(value_at(time, value, instant) - ideal) / lsb
        worst = error if worst is None else max(worst, error)
    return worst


# bench post-processing

def post_linearity(folder, name):
    table = read_table(folder / name, ["v-sweep", "code", "vtap", "vout"])
    codes, tap, out = plateau_codes(table["v-sweep"], table["code"], table["vtap"], table["vout"])
    dnl, inl = linearity(codes, tap, out)
    print(f"dnl_lsb = {dnl:.6g}")
    print(f"inl_lsb = {inl:.6g}")


def reached(time, value, start, stop, target, lsb, tolerance):
    """Settling time inside the window, or NEVER_S where the end lies off the target."""
    final = value_at(time, value, stop)
    if abs(final - target) > tolerance * lsb:
        print(f"note: the run ends {(final - target) / lsb:+.3g} LSB from its code, which it never reached",
              file=sys.stderr)
        return NEVER_S
    return settle_time(time, value, start, stop, 0.5 * lsb)


def first_rise(time, value, level, start):
    """Instant of the first rising crossing of level after start, interpolated."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = value[index - 1], value[index]
        if before <= level < after:
            moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            return max(moment, start)
    raise MeasureError(f"the waveform never rises through {level:g} after {start:g} s")


def print_pins(table, start, stop, edge):
    for pin in ("refh", "refl"):
        charge, peak = step_charge(table["time"], table[f"i{pin}"], start, stop, 0.5e-6)
        print(f"{pin}_charge_{edge}_pc = {charge * 1e12:.6g}")
        print(f"{pin}_peak_{edge}_ma = {peak * 1e3:.6g}")


def post_settle(folder, rise, fall, stop, low, high):
    table = read_waveform(folder / "settle.txt", ["vout", "irefh", "irefl"])
    time, vout = table["time"], table["vout"]
    lsb = (high - low) / CODES
    # A stuck output would settle at once, so each edge must end near its code.
    rising = reached(time, vout, rise, fall, low + 255 * lsb, lsb, 4)
    falling = reached(time, vout, fall, stop, low, lsb, 4)
    print(f"settle_rise_us = {rising * 1e6:.6g}")
    print(f"settle_fall_us = {falling * 1e6:.6g}")
    print(f"settle_us = {max(rising, falling) * 1e6:.6g}")
    print(f"slew_rise_vus = {slew_rate(time, vout, rise, fall) * 1e-6:.6g}")
    print(f"slew_fall_vus = {-slew_rate(time, vout, fall, stop) * 1e-6:.6g}")
    print(f"overshoot_rise_mv = {excursion(time, vout, rise, fall) * 1e3:.6g}")
    print(f"undershoot_fall_mv = {excursion(time, vout, fall, stop) * 1e3:.6g}")
    print_pins(table, rise, fall, "rise")
    print_pins(table, fall, stop, "fall")


def post_wake(folder, start, stop, code, low, high):
    table = read_waveform(folder / "wake.txt", ["vout", "irefh", "irefl", "ready", "dvdd"])
    time, vout = table["time"], table["vout"]
    lsb = (high - low) / CODES
    final = value_at(time, vout, stop)
    wake = reached(time, vout, start, stop, low + code * lsb, lsb, 4)
    print(f"wake_final_error_lsb = {(final - low - code * lsb) / lsb:.6g}")
    print(f"wake_us = {wake * 1e6:.6g}")

    # READY against the output's own settled value, so that the static offset drops out
    ready_at = first_rise(time, table["ready"], max(table["dvdd"]) / 2, start)
    print(f"ready_settled_error_lsb = {(value_at(time, vout, ready_at) - final) / lsb:.6g}")
    print_pins(table, start, stop, "wake")


def post_function(folder, schedule, low, high):
    table = read_waveform(folder / "function.txt", ["vout"])
    try:
        samples = [(float(instant), int(code)) for instant, code in (pair.split(":") for pair in schedule.split(","))]
    except ValueError:
        raise MeasureError(f"schedule {schedule!r} is not instant:code pairs") from None
    lsb = (high - low) / CODES
    for instant, code in samples:
        vout = value_at(table["time"], table["vout"], instant)
        print(f"vout_{code}_v = {vout:.6g}")
        print(f"error_{code}_lsb = {(vout - low - code * lsb) / lsb:.6g}")
    print(f"max_error_lsb = {worst_code_error(table['time'], table['vout'], samples, low, high):.6g}")


def post_ready(folder, code, low, high):
    table = read_waveform(folder / "ready.txt", ["vout", "ready", "dvdd"])
    lsb = (high - low) / CODES
    threshold = max(table["dvdd"]) / 2
    worst, duration = worst_while_high(table["time"], table["vout"], table["ready"], threshold, low + code * lsb)
    print(f"ready_worst_error_lsb = {worst / lsb:.6g}")
    print(f"ready_high_us = {duration * 1e6:.6g}")


def post_ready_dc(folder):
    table = read_table(folder / "falling.txt", ["avdd", "bgood", "error_lsb"])
    trip, error = falling_trip(table["avdd"], table["bgood"], table["error_lsb"])
    print(f"fall_trip_v = {trip:.6g}")
    print(f"error_at_fall_lsb = {error:.6g}")


def post_ramp(folder, code, low, high, start):
    table = read_waveform(folder / "ramp.txt", ["vavdd", "vbgood", "vout"])
    rising = [index for index, moment in enumerate(table["time"]) if moment >= start]
    if len(rising) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    supply, good, vout = ([table[name][index] for index in rising] for name in ("vavdd", "vbgood", "vout"))
    lsb = (high - low) / CODES
    trip, worst, headroom = ramp_figures(supply, good, vout, 0.5 * lsb)
    print(f"bgood_avdd_v = {trip:.6g}")
    print(f"headroom_avdd_v = {headroom:.6g}")
    print(f"margin_v = {trip - headroom:.6g}")
    print(f"ready_worst_error_lsb = {worst / lsb:.6g}")
    print(f"code_error_lsb = {(vout[-1] - low - code * lsb) / lsb:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["linearity", "settle", "wake", "function", "ready", "ready_dc", "ramp"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--rise", type=float, help="instant of the rising code step, s")
    parser.add_argument("--fall", type=float, help="instant of the falling code step, s")
    parser.add_argument("--start", type=float, help="start of the wake-up, s")
    parser.add_argument("--stop", type=float, help="end of the last window, s")
    parser.add_argument("--schedule", help="instant:code pairs, comma separated")
    parser.add_argument("--code", type=int, help="code held during the wake-up")
    parser.add_argument("--table", default="linearity.txt", help="the linearity sweep's table in the run folder")
    parser.add_argument("--low", type=float, default=0.3, help="VREFL, V")
    parser.add_argument("--high", type=float, default=1.3, help="VREFH, V")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    needed = {"linearity": [], "settle": ["rise", "fall", "stop"], "wake": ["start", "stop", "code"], "function": ["schedule"],
              "ready": ["code"], "ready_dc": [], "ramp": ["code", "start"]}
    try:
        if absent := [name for name in needed[arguments.bench] if getattr(arguments, name) is None]:
            raise MeasureError("missing --" + ", --".join(absent))
        if arguments.bench == "linearity":
            post_linearity(folder, arguments.table)
        elif arguments.bench == "settle":
            post_settle(folder, arguments.rise, arguments.fall, arguments.stop, arguments.low, arguments.high)
        elif arguments.bench == "wake":
            post_wake(folder, arguments.start, arguments.stop, arguments.code, arguments.low, arguments.high)
        elif arguments.bench == "function":
            post_function(folder, arguments.schedule, arguments.low, arguments.high)
        elif arguments.bench == "ready_dc":
            post_ready_dc(folder)
        elif arguments.bench == "ramp":
            post_ramp(folder, arguments.code, arguments.low, arguments.high, arguments.start)
        else:
            post_ready(folder, arguments.code, arguments.low, arguments.high)
    except MeasureError as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
