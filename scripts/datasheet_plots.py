#!/usr/bin/env python3
"""Datasheet plots of a sign-off run"""

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
from datasheet_table import TableError, read_values  # noqa: E402

CODES = 256
LOW, HIGH = 0.3, 1.3

# code steps of benches/settle.sp and the release of PD in benches/wake.sp, s
RISE, FALL, SETTLE_STOP = 5e-6, 9e-6, 13e-6
SHOWN = 2e-6
RELEASE, WAKE_STOP = 2e-6, 6.5e-6
WAKE_CODE = 200
# mid-scale steps of benches/glitch_mid.sp and the span of benches/ramp.sp, s
MID_STEPS = ((3.6e-6, 127, 128), (4.4e-6, 128, 127))
MID_SHOWN = 0.8e-6
RAMP_START, RAMP_STOP = 3.2e-6, 17.1e-6

SIZE = (6, 3.5)
DPI = 100


class PlotError(Exception):
    pass


# find runs and figures

def point_folder(run, bench, corner):
    """A bench's folder at one corner, the nominal run where there is one, else the first mismatch sample,
    with its place as values.csv names it."""
    base = Path(run) / "spec" / bench
    if (base / corner).is_dir():
        return base / corner, corner
    sample = base / f"{corner}_sample_1"
    if sample.is_dir():
        return sample, f"{corner} sample 1"
    raise PlotError(f"{base}: no run at {corner}")


def run_figure(run, row, where):
    """One figure of a row from the run's values.csv."""
    try:
        values = read_values(Path(run) / "spec" / "values.csv")
    except TableError as error:
        raise PlotError(str(error)) from None
    found = [value for value, place, _ in values.get(row, []) if place == where]
    if len(found) != 1:
        raise PlotError(f"values.csv has {len(found)} figures of {row} at {where}, not one")
    return found[0]


# read the waveforms

def transfer(path):
    """Codes, VOUT, INL at VOUT (endpoint fit) and DNL at TAP, each by code, in V and LSB."""
    table = measure.read_table(path, ["v-sweep", "code", "vtap", "vout"])
    codes, tap, out = measure.plateau_codes(table["v-sweep"], table["code"], table["vtap"], table["vout"])
    # the linearity figures check that every code is there once and that the transfer rises
    measure.linearity(codes, tap, out)
    order = sorted(range(CODES), key=lambda index: codes[index])
    tap = [tap[index] for index in order]
    out = [out[index] for index in order]
    out_lsb = (out[-1] - out[0]) / (CODES - 1)
    tap_lsb = (tap[-1] - tap[0]) / (CODES - 1)
    inl = [(out[code] - out[0] - code * out_lsb) / out_lsb for code in range(CODES)]
    dnl = [0.0] + [(tap[code] - tap[code - 1]) / tap_lsb - 1 for code in range(1, CODES)]
    return list(range(CODES)), out, inl, dnl


def settle_edges(path):
    """Time from each code step in us and VOUT over the first 2 us, for the rising and the falling step."""
    table = measure.read_waveform(path, ["vout"])
    time, vout = table["time"], table["vout"]
    if time[0] > RISE - 0.5e-6 or time[-1] < SETTLE_STOP:
        raise PlotError(f"{path}: the run does not span {RISE - 0.5e-6:g} to {SETTLE_STOP:g} s")
    edges = []
    for start, stop in ((RISE, FALL), (FALL, SETTLE_STOP)):
        points = [(moment, level) for moment, level in zip(time, vout) if start - 0.2e-6 <= moment <= min(stop, start + SHOWN)]
        edges.append(([(moment - start) * 1e6 for moment, _ in points], [level for _, level in points]))
    return edges


def wake_traces(path):
    """Time from the release of PD in us, VOUT, and READY, SWEN and BGOOD as fractions of DVDD."""
    table = measure.read_waveform(path, ["vout", "ready", "xdut.swen", "xdut.bgood_n", "dvdd"])
    time = table["time"]
    if time[0] > RELEASE or time[-1] < WAKE_STOP:
        raise PlotError(f"{path}: the run does not span {RELEASE:g} to {WAKE_STOP:g} s")
    if min(table["dvdd"]) <= 0:
        raise PlotError(f"{path}: DVDD is not up through the run")
    supply = table["dvdd"]
    logic = {
        "READY": [level / rail for level, rail in zip(table["ready"], supply)],
        "SWEN": [level / rail for level, rail in zip(table["xdut.swen"], supply)],
        # the bench saves the sequencer's active-low copy
        "BGOOD": [1 - level / rail for level, rail in zip(table["xdut.bgood_n"], supply)],
    }
    return [(moment - RELEASE) * 1e6 for moment in time], table["vout"], logic


def mid_steps(path):
    """For each mid-scale step: time from the step in ns, VOUT in LSB above code 127's ideal level, and the
    switch's NMOS gate as a fraction of its high level."""
    table = measure.read_waveform(path, ["vout", "xdut.tg_h"])
    time, vout, gate = table["time"], table["vout"], table["xdut.tg_h"]
    if time[-1] < MID_STEPS[-1][0] + MID_SHOWN:
        raise PlotError(f"{path}: the run ends before {MID_STEPS[-1][0] + MID_SHOWN:g} s")
    lsb, high = (HIGH - LOW) / CODES, max(gate)
    steps = []
    for start, _, _ in MID_STEPS:
        points = [index for index, moment in enumerate(time) if start - 50e-9 <= moment <= start + MID_SHOWN]
        steps.append(([(time[index] - start) * 1e9 for index in points],
                      [(vout[index] - LOW) / lsb - 127 for index in points],
                      [gate[index] / high for index in points]))
    return steps


def ramp_traces(path):
    """Time in us, the ideal code level and VOUT in LSB above code 120, and the switch's NMOS gate as a
    fraction of its high level, over the ramp."""
    table = measure.read_waveform(path, ["vout", "xdut.tg_h"])
    time, vout, gate = table["time"], table["vout"], table["xdut.tg_h"]
    if time[-1] < RAMP_STOP * 0.999:
        raise PlotError(f"{path}: the run ends before {RAMP_STOP:g} s")
    lsb, high = (HIGH - LOW) / CODES, max(gate)
    points = [index for index, moment in enumerate(time) if moment >= RAMP_START]
    return ([time[index] * 1e6 for index in points], [(vout[index] - LOW) / lsb - 120 for index in points],
            [gate[index] / high for index in points])


def read_pdtemp(path):
    """Power-down currents against temperature by corner, in nA: sorted (temp C, AVDD and references, DVDD),
    and the AVDD of the sweep in V."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    header = ["corner", "temp_c", "vdd_v", "ipd_na", "idvdd_pd_na"]
    if not lines or lines[0] != header:
        raise PlotError(f"{path}: the header is not {','.join(header)}")
    sweep, supplies = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            temp, vdd, *currents = (float(field) for field in fields[1:])
        except ValueError:
            raise PlotError(f"{path}, line {number}: cannot read {','.join(fields)}") from None
        # With no node shunts a cold point can come out a few pA below zero (power_pd, slow_cold), so only finiteness is required.
        if not all(math.isfinite(value) for value in (temp, vdd, *currents)):
            raise PlotError(f"{path}, line {number}: currents must be finite")
        points = sweep.setdefault(fields[0], [])
        if any(temp == point[0] for point in points):
            raise PlotError(f"{path}, line {number}: {fields[0]} at {temp:g} C is repeated")
        points.append((temp, *currents))
        supplies.add(vdd)
    if not sweep:
        raise PlotError(f"{path}: no data rows")
    if len(supplies) != 1:
        raise PlotError(f"{path}: the sweep mixes AVDD of {', '.join(f'{vdd:g}' for vdd in sorted(supplies))} V")
    short = [corner for corner, points in sweep.items() if len(points) < 2]
    if short:
        raise PlotError(f"{path}: {', '.join(short)} has fewer than two temperatures")
    return {corner: sorted(points) for corner, points in sweep.items()}, supplies.pop()


# draw the plots

def figure(rows=1, columns=1, **options):
    # matplotlib is imported only here, so that the readers above and their tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    import matplotlib.pyplot as pyplot
    pyplot.close(plot)
    print(f"datasheet_plots: wrote {path}, {Path(path).stat().st_size // 1024} kB")


def draw_transfer(run, out):
    folder, label = point_folder(run, "linearity", "typical")
    codes, vout, inl, dnl = transfer(folder / "linearity.txt")
    plot, (left, right) = figure(1, 2)
    left.plot(codes, vout, color="C0", linewidth=1)
    left.set_xlabel("code")
    left.set_ylabel("VOUT (V)")
    left.set_xlim(0, CODES - 1)
    right.plot(codes, inl, color="C0", linewidth=1, label=f"INL at VOUT, |max| {max(map(abs, inl)):.3f}")
    right.plot(codes[1:], dnl[1:], color="C1", linewidth=0.8, label=f"DNL at TAP, |max| {max(map(abs, dnl)):.3f}")
    right.set_xlabel("code")
    right.set_ylabel("LSB")
    right.set_xlim(0, CODES - 1)
    right.legend(loc="best", fontsize=7)
    plot.suptitle(f"Transfer and linearity, {label}", fontsize=9)
    save(plot, out / "transfer.png")


def draw_settle(run, out):
    folder, label = point_folder(run, "settle", "typical")
    edges = settle_edges(folder / "settle.txt")
    settled = run_figure(run, "settle", label)
    plot, axes = figure(1, 2, sharey=True)
    for axis, (time, vout), name in zip(axes, edges, ("code 0 to 255", "code 255 to 0")):
        axis.plot(time, vout, color="C0", linewidth=1)
        axis.set_title(name, fontsize=8)
        axis.set_xlabel("time from the code step (us)")
    axes[0].set_ylabel("VOUT (V)")
    plot.suptitle(f"Full-scale step into 20 pF, {label}, within 0.5 LSB after {settled:.3g} us", fontsize=9)
    save(plot, out / "settle.png")


def draw_wake(run, out):
    folder, label = point_folder(run, "wake", "typical")
    time, vout, logic = wake_traces(folder / "wake.txt")
    woken = run_figure(run, "wake", label)
    plot, (upper, lower) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, vout, color="C0", linewidth=1)
    upper.axhline(LOW + WAKE_CODE * (HIGH - LOW) / CODES, color="0.5", linewidth=0.6, linestyle="--")
    upper.set_ylabel("VOUT (V)")
    for offset, (name, levels) in enumerate(logic.items()):
        lower.plot(time, [level + 1.5 * offset for level in levels], linewidth=1, color=f"C{offset + 1}")
    lower.set_yticks([1.5 * offset + 0.5 for offset in range(len(logic))], list(logic))
    lower.set_xlabel("time from the release of PD (us)")
    lower.set_xlim(-0.5, (WAKE_STOP - RELEASE) * 1e6)
    plot.suptitle(f"Wake-up at code {WAKE_CODE}, {label}, within 0.5 LSB after {woken:.3g} us", fontsize=9)
    save(plot, out / "wake.png")


def draw_glitch(run, out):
    folder, label = point_folder(run, "glitch_mid", "typical")
    steps = mid_steps(folder / "glitch.txt")
    worst = run_figure(run, "glitch_midscale", label)
    plot, axes = figure(2, 2, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    for column, ((time, vout, gate), (_, before, after)) in enumerate(zip(steps, MID_STEPS)):
        axes[0][column].plot(time, vout, color="C0", linewidth=1)
        axes[0][column].set_title(f"code {before} to {after}", fontsize=8)
        axes[1][column].plot(time, gate, color="C1", linewidth=1)
        axes[1][column].set_xlabel("time from the code edge (ns)")
    axes[0][0].set_ylabel("VOUT - code 127 (LSB)")
    axes[1][0].set_ylabel("switch")
    plot.suptitle(f"Single-code steps across mid-scale with the hold, {label}, at most {worst:.3f} LSB against the step",
                  fontsize=9)
    save(plot, out / "glitch.png")


def draw_ramp(path, out, label):
    time, vout, gate = ramp_traces(path)
    plot, (upper, lower) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, vout, color="C0", linewidth=1)
    upper.set_ylabel("VOUT - code 120 (LSB)")
    lower.plot(time, gate, color="C1", linewidth=1)
    lower.set_ylabel("switch")
    lower.set_xlabel("time (us)")
    plot.suptitle(f"D stepped every 250 ns up to 136, then every 500 ns down to 120, {label}", fontsize=9)
    save(plot, out / "ramp.png")


def draw_pdtemp(path, out):
    sweep, supply = read_pdtemp(path)
    plot, axis = figure()
    for index, (corner, points) in enumerate(sweep.items()):
        temps = [point[0] for point in points]
        axis.plot(temps, [point[1] for point in points], marker="o", color=f"C{index}", label=corner)
    # a log scale above 0.01 nA, linear through zero, where the cold points sit
    axis.set_yscale("symlog", linthresh=0.01)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("AVDD and reference current (nA)")
    axis.legend(fontsize=7)
    axis.set_title(f"Power-down current at AVDD {supply:g} V, PD high, clock stopped", fontsize=9)
    save(plot, out / "pd_current.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a run's folder, such as build/signoff/pulvid")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--pdtemp", default="doc/sweeps/pdtemp.csv", help="power-down current against temperature")
    parser.add_argument("--ramp", help="ramp.txt of a run of benches/ramp.sp (make ramp), for the ramp plot")
    parser.add_argument("--ramp-label", default="typical", help="the corner of that run")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    try:
        if not (Path(arguments.run) / "spec").is_dir():
            raise PlotError(f"{arguments.run}: no spec folder")
        out.mkdir(parents=True, exist_ok=True)
        draw_transfer(arguments.run, out)
        draw_settle(arguments.run, out)
        draw_wake(arguments.run, out)
        draw_pdtemp(arguments.pdtemp, out)
        draw_glitch(arguments.run, out)
        if arguments.ramp:
            draw_ramp(arguments.ramp, out, arguments.ramp_label)
    except (PlotError, measure.MeasureError) as error:
        print(f"error: datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
