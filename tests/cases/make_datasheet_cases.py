#!/usr/bin/env python3
"""Datasheet and sweep test cases"""

import csv
import json
import math
import shutil
from pathlib import Path

HERE = Path(__file__).parent
LOW, HIGH = 0.3, 1.3
LSB = (HIGH - LOW) / 256

# rows in the order of a configuration: (name, about, limit, unit, values as (value, where), stretch, pending)
ROWS = [
    ("dnl", "|DNL| over all codes", "at most 0.5", "LSB",
     [(0.1, "typical"), (0.3, "slow_cold"), (0.2, "fast_hot")], False, None),
    ("dnl_stretch", "|DNL| stretch goal", "at most 0.2", "LSB",
     [(0.1, "typical"), (0.3, "slow_cold"), (0.2, "fast_hot")], True, None),
    ("pm", "phase margin", "at least 50", "deg",
     [(60.0, "typical"), (55.0, "slow_cold"), (70.0, "fast_hot")], False, None),
    # the upper side is nearer at slow_cold (0.5 mV) than the lower one at typical (1.5 mV)
    ("error", "mid-code error, 3 sigma", "at least -6, at most 6", "mV",
     [(-4.5, "typical, 3sigma of 30 samples"), (3.0, "typical, 3sigma of 30 samples"),
      (-2.0, "slow_cold, 3sigma of 30 samples"), (5.5, "slow_cold, 3sigma of 30 samples")], False, None),
    ("model", "model against the transistors", "at most 0.3", "LSB", [], False, "the model is not written yet"),
    ("leakage", "DVDD leakage, reported", "no limit", "nA",
     [(5.0, "typical"), (80.0, "fast_hot"), (20.0, "slow_cold")], True, None),
    ("errors", "decode errors", "at most 0", "", [(0.0, "typical"), (0.0, "fast_hot")], False, None),
]


def margin(value, limit):
    sides = []
    for part in limit.split(", "):
        if part.startswith("at least "):
            sides.append(value - float(part.split()[-1]))
        elif part.startswith("at most "):
            sides.append(float(part.split()[-1]) - value)
    return min(sides) if sides else None


def worst(values, limit):
    """The figure signoff reports: least margin, or the first value of a row with no limit."""
    if limit == "no limit":
        return values[0]
    return min(values, key=lambda entry: margin(entry[0], limit))


def write_run(name, rows, reverse=False):
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "spec").mkdir(parents=True)
    items, notes, figures = [], [], {}
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        out = csv.writer(stream)
        out.writerow(["row", "where", "value", "unit", "netlist"])
        for row, about, limit, unit, values, stretch, pending in rows:
            values = values[::-1] if reverse else values
            out.writerows([row, where, value, unit, "schematic"] for value, where in values)
            if values:
                value, where = worst(values, limit)
                figures[f"spec.{row}"] = value
                met = limit == "no limit" or margin(value, limit) >= 0
                status = ("measured" if limit == "no limit" else "met" if met else "missed") + " on the schematic"
                numbers = [number for number, _ in values]
                found = [f"{value:.5g}", unit, where, f"{min(numbers):.5g}", f"{max(numbers):.5g}"]
                text = f"{value:g} {unit} ({limit}) at {where}"
            else:
                status, met, found, text = "not measured", False, ["", unit, "", "", ""], "there is no [[bench]] yet"
            table.append("| " + " | ".join([about.replace("|", r"\|"), limit, *found, status + " (stretch)" * stretch]) + " |")
            if stretch:
                notes.append(f"stretch row {row}, {status}: {text}")
            else:
                item = {"name": row, "status": "pass" if met else "fail", "text": text}
                if pending:
                    item["pending"] = pending
                items.append(item)
    notes.append("mismatch was not simulated")
    report = {"version": "1.6c", "name": name, "verdict": "OPEN", "figures": figures,
              "checks": {"lock": {"status": "n/a", "items": []},
                         "spec": {"status": "open", "items": items, "notes": notes, "figures": {}}}}
    (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    print(f"wrote {name}: {len(rows)} rows")
    return folder


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} rows")


def write_midcode(name, errors, garbled=False):
    """Mid-code sample folders with run.log lines as ngspice prints them; None leaves a sample without a figure."""
    folder = HERE / name
    shutil.rmtree(folder, ignore_errors=True)
    for number, error in enumerate(errors, start=1):
        sample = folder / "spec" / "midcode" / f"typical_sample_{number}"
        sample.mkdir(parents=True)
        lines = ["Circuit: * run at tt, 3.3 v, 27 c", "No. of Data Rows : 1"]
        if error is not None:
            lines += [f"error_mv = {error:.10e}", f"tap_error_mv = {error / 4:.10e}", f"buffer_offset_mv = {error * 3 / 4:.10e}"]
        else:
            lines += ["Error: no convergence"]
        if garbled and number == 2:
            lines[2] = "error_mv = -4.1e-01x"
        (sample / "run.log").write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(errors)} samples")


def write_raw(path, entries):
    lines = ["Title: * noise case", "Date: none", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({entry})\tvoltage" for index, (entry, _) in enumerate(entries)]
    lines += ["Values:", f" 0\t{entries[0][1]:.10e}"] + [f"\t{value:.10e}" for _, value in entries[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_noise_cases(folder):
    """Integrated-noise rawfiles, written where a test asks, because the project commits no rawfile."""
    folder = Path(folder)
    # integrated noise of 3 and 4 uV in the buffer (5 rms, 4 of it the switch's), 12 uV in the core,
    # and device sums that match nothing
    generators = [
        ("onoise_total_n.xdut.xbuf.xm9.nsg13_hv_pmos", 9e-4),
        ("onoise_total_n.xdut.xbuf.xm9.nsg13_hv_pmos_flicker", 0.0),
        ("onoise_total_n.xdut.xbuf.xm9.nsg13_hv_pmos_flicker", 3e-6),
        ("onoise_total_n.xdut.xbuf.xm21.nsg13_hv_nmos_idid", 4e-6),
        ("onoise_total_n.xdut.xcore.xr5.nr1_body thermal noise", 12e-6),
        ("onoise_total_r.xcl.r1", 5e-4),
        ("onoise_total_r.xcl.r1_thermal", 0.0),
    ]
    total = [("onoise_total", 13e-6), ("inoise_total", 1.0)]
    write_raw(folder / "noise_known.raw", total + generators)
    write_raw(folder / "noise_negative.raw", total + generators[:3] + [(generators[3][0], float("nan"))] + generators[4:])
    write_raw(folder / "noise_no_total.raw", generators)


def main():
    # write sign-off runs for the datasheet table
    write_run("datasheet_run", ROWS)
    write_run("datasheet_run_reversed", ROWS, reverse=True)
    write_run("datasheet_run_no_figure", [row if row[0] != "pm" else (*row[:4], [], False, None) for row in ROWS])
    folder = write_run("datasheet_run_garbled_csv", ROWS)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("55.0", "5x5.0"))
    folder = write_run("datasheet_run_garbled_json", ROWS)
    path = folder / "report.json"
    path.write_text(path.read_text()[:200])
    folder = write_run("datasheet_run_swapped", ROWS)
    path = folder / "spec" / "table.md"
    lines = path.read_text().splitlines()
    lines[4], lines[5] = lines[5], lines[4]
    path.write_text("\n".join(lines) + "\n")

    # wake-up with BGOOD_N falling at 2.5 us, SWEN and VOUT rising at 4.5 us and READY at 5.5 us
    rows = []
    for step in range(801):
        time = step * 10e-9
        vout = 0 if time < 4.5e-6 else (LOW + 200 * LSB) * (1 - math.exp(-(time - 4.5e-6) / 0.2e-6))
        rows.append((time, vout, 1.2 * (time >= 5.5e-6), 1.2 * (time >= 4.5e-6), 1.2 * (time < 2.5e-6), 1.2))
    write("wake_known.txt", ["time", "v(vout)", "v(ready)", "v(xdut.swen)", "v(xdut.bgood_n)", "v(dvdd)"], rows)
    write("wake_no_ready.txt", ["time", "v(vout)", "irefh", "irefl"], [(row[0], row[1], 0, 0) for row in rows])

    # full-scale steps at 5 us and 9 us, 100 ns time constant
    rows = []
    for step in range(1401):
        time = step * 10e-9
        if time < 5e-6:
            level = LOW
        elif time < 9e-6:
            level = LOW + 255 * LSB - 255 * LSB * math.exp(-(time - 5e-6) / 100e-9)
        else:
            level = LOW + 255 * LSB * math.exp(-(time - 9e-6) / 100e-9)
        rows.append((time, level))
    write("settle_full_scale.txt", ["time", "v(vout)"], rows)
    write("settle_short.txt", ["time", "v(vout)"], rows[:1000])

    # power-down current against temperature, one cold point a little below zero
    header = "corner,temp_c,vdd_v,ipd_na,idvdd_pd_na\n"
    (HERE / "pdtemp_known.csv").write_text(header + "typical,125,3.6,17.6,152\ntypical,-40,3.6,-0.0014,1.51\n"
                                           "fast_hot,27,3.6,2.2,37.8\nfast_hot,125,3.6,39.7,829\n")
    (HERE / "pdtemp_garbled.csv").write_text(header + "typical,125,3.6,17.6,152\ntypical,-40,3.6,nine,1.51\n")
    (HERE / "pdtemp_two_supplies.csv").write_text(header + "typical,27,3.3,1.1,4.7\ntypical,125,3.6,17.6,152\n")
    (HERE / "pdtemp_shunt_columns.csv").write_text("corner,temp_c,vdd_v,ipd_na,idvdd_pd_na,ipd_low_shunt_na,idvdd_low_shunt_na\n"
                                                   "typical,27,3.6,10.8,4.95,2.2,4.7\ntypical,125,3.6,26.7,153,17.6,152\n")
    print("wrote pdtemp cases")

    # mid-code samples: one beyond 6 mV each way, the larger of them upward
    write_midcode("midcode_known", [1.0, -2.0, 0.5, 6.5, -6.2, 1.2])
    write_midcode("midcode_failed", [1.0, None, 0.5, -1.0])
    write_midcode("midcode_garbled", [1.0, -2.0, 0.5], garbled=True)

    # density 100 nV/rtHz below 1 kHz, falling as 1/sqrt(f) above
    rows = [(10 ** (exponent / 10), 100e-9 * min(1.0, (1e3 / 10 ** (exponent / 10)) ** 0.5)) for exponent in range(10, 71)]
    write("noise_spectrum_known.txt", ["frequency", "onoise_spectrum"], rows)


if __name__ == "__main__":
    main()
