#!/usr/bin/env python3
"""Longer sweeps outside CI and their summaries"""

import argparse
import csv
import math
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

FIGURES = re.compile(r"^(?P<bench>\S+) (?P<label>[^:]+?)(?: mismatch)?: (?P<figures>.*)$")
PRINTED = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)\s*$")
LIMIT_MV = 6.0
NOISE_FIGURES = ["rppd_ohm", "rppd_density_nv", "rppd_4ktr_nv", "rppd_ratio", "vout_noise_uv", "vout_v",
                 "generators", "negative_generators", "generator_sum_ratio", "buffer_uv", "core_uv", "bias_uv",
                 "other_uv", "switch_uv", "density_1k_nv", "density_100k_nv"]


class SweepError(Exception):
    pass


# run signoff sim

def simulate(command, out, existing=False):
    """Run signoff sim into a new folder and return what it printed, or read a finished run's folder."""
    out = Path(out)
    if existing:
        if not (out / "spec").is_dir():
            raise SweepError(f"{out}: no finished run there")
        print(f"sweeps: reading the finished run in {out}", flush=True)
        log = out.with_name(out.name + ".out")
        if not log.is_file():
            raise SweepError(f"{log}: no record of what signoff sim printed")
        return log.read_text()
    if out.exists():
        raise SweepError(f"{out} exists; signoff empties its --out folder, so give a new one")
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"sweeps: {shlex.join(command)}", flush=True)
    lines = []
    try:
        with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                print(line, end="", flush=True)
                lines.append(line)
    except FileNotFoundError:
        raise SweepError(f"{command[0]} is not installed") from None
    text = "".join(lines)
    out.with_name(out.name + ".out").write_text(text)
    if not (out / "spec").is_dir():
        raise SweepError(f"signoff sim exited with {process.returncode} and left no runs in {out}")
    return text


def parse_output(bench, text):
    """Figures that signoff sim printed for one bench, by label (corner and conditions), and the failed labels."""
    figures, failures = {}, {}
    for line in text.splitlines():
        found = FIGURES.match(line)
        if not found or found["bench"] != bench:
            continue
        label, shown = found["label"], found["figures"]
        if shown.startswith("ngspice:") or "runs failed" in shown or "; see " in shown:
            failures[label] = shown
            continue
        values = {}
        for item in shown.split(", "):
            name, equals, word = item.partition("=")
            try:
                values[name] = float(word)
            except ValueError:
                raise SweepError(f"{bench} {label}: cannot read '{item}'") from None
            if not equals or not name or not math.isfinite(values[name]):
                raise SweepError(f"{bench} {label}: cannot read '{item}'")
        figures[label] = values
    return figures, failures


def conditions(label):
    """Corner and conditions of a printed label: 'typical temp=27.0 vdd=3.6' -> ('typical', {'temp': 27.0, 'vdd': 3.6})."""
    corner, *rest = label.split()
    found = {}
    for word in rest:
        name, equals, value = word.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise SweepError(f"cannot read the condition '{word}' of '{label}'") from None
        if not equals:
            raise SweepError(f"cannot read the condition '{word}' of '{label}'")
    return corner, found


# summarise the mid-code error

def read_samples(folder, count, corner="typical"):
    """error_mv, tap_error_mv and buffer_offset_mv of each mismatch sample, and the samples that printed none."""
    base = Path(folder) / "spec" / "midcode"
    if not base.is_dir():
        raise SweepError(f"{base}: no such folder")
    samples, failed = {}, []
    for number in range(1, count + 1):
        log = base / f"{corner}_sample_{number}" / "run.log"
        printed = {}
        if log.is_file():
            for line in log.read_text().splitlines():
                found = PRINTED.match(line.strip())
                if found and found["name"] in ("error_mv", "tap_error_mv", "buffer_offset_mv"):
                    try:
                        value = float(found["value"])
                    except ValueError:
                        raise SweepError(f"{log}: cannot read '{line.strip()}'") from None
                    if not math.isfinite(value):
                        raise SweepError(f"{log}: {found['name']} is {value}")
                    printed[found["name"]] = value
        if "error_mv" in printed:
            samples[number] = printed
        else:
            failed.append(number)
    if not samples:
        raise SweepError(f"{base}: no sample printed error_mv")
    return samples, failed


def spread(values, limit=LIMIT_MV):
    """Mean, sample sigma, mean -/+ 3 sigma, the worst (value, key) by magnitude, and how many exceed the limit."""
    if len(values) < 2:
        raise SweepError("statistics need two samples or more")
    numbers = list(values.values())
    mean, sigma = statistics.mean(numbers), statistics.stdev(numbers)
    key = max(values, key=lambda name: abs(values[name]))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "worst": (values[key], key), "beyond": sum(abs(value) > limit for value in numbers), "count": len(numbers)}


def midcode_summary(command, samples, failed, requested):
    error = spread({number: figures["error_mv"] for number, figures in samples.items()})
    tap = spread({number: figures["tap_error_mv"] for number, figures in samples.items() if "tap_error_mv" in figures})
    offset = spread({number: figures["buffer_offset_mv"] for number, figures in samples.items() if "buffer_offset_mv" in figures})
    title = f"Mid-code error over {requested} mismatch samples"
    rows = [
        ("Samples with a figure", f"{error['count']} of {requested}"),
        ("Failed runs", ", ".join(f"sample {number}" for number in failed) if failed else "none"),
        ("Mean", f"{error['mean']:.4f} mV"),
        ("Sigma", f"{error['sigma']:.4f} mV"),
        ("Mean - 3 sigma, mean + 3 sigma", f"{error['low']:.4f} mV, {error['high']:.4f} mV"),
        ("Worst sample", f"{error['worst'][0]:.4f} mV (sample {error['worst'][1]})"),
        (f"Samples beyond {LIMIT_MV:g} mV either way", f"{error['beyond']}"),
        ("String tap error, mean and sigma", f"{tap['mean']:.4f} mV, {tap['sigma']:.4f} mV"),
        ("Buffer offset, mean and sigma", f"{offset['mean']:.4f} mV, {offset['sigma']:.4f} mV"),
    ]
    text = [title, "=" * len(title), "",
            "The error is VOUT at code 128 against VREFL + 128 LSB (0.8 V) of the reference sources, at the typical corner, "
            "with schematic blocks and the extracted core. Sigma is the sample standard deviation, as in the midcode_error row.",
            "", f"Generated by ``scripts/sweeps.py midcode`` from ``{shlex.join(command)}``.", "",
            list_table(["Figure", "Value"], rows)]
    return "\n".join(text), error


def check_against_signoff(folder, error):
    """The run's own midcode_error figures are mean -/+ 3 sigma, and both must agree with the summary."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    with open(path, newline="") as stream:
        words = [row.get("value") for row in csv.DictReader(stream) if row.get("row") == "midcode_error"]
    try:
        printed = sorted(float(word) for word in words)
    except (TypeError, ValueError):
        raise SweepError(f"{path}: cannot read the midcode_error figures {words}") from None
    if len(printed) != 2:
        raise SweepError(f"{path}: {len(printed)} midcode_error figures, expected mean - 3 sigma and mean + 3 sigma")
    for mine, theirs in zip((error["low"], error["high"]), printed):
        if not math.isclose(mine, theirs, rel_tol=1e-6, abs_tol=1e-9):
            raise SweepError(f"the summary's {mine:.6g} mV differs from signoff's {theirs:.6g} mV")


# summarise the power-down current

PD_BENCH = "power_pd"
PD_COLUMNS = ["corner", "temp_c", "vdd_v", "ipd_na", "idvdd_pd_na"]


def pdtemp_records(text, corners, temps):
    """(corner, temp, vdd, ipd_na, idvdd_pd_na) for each point, and the points and runs that gave no figure."""
    figures, failed = parse_output(PD_BENCH, text)
    failures = {f"{PD_BENCH} {label}": reason for label, reason in failed.items()}
    found = {}
    for label, values in figures.items():
        corner, at = conditions(label)
        if "temp" not in at or "vdd" not in at:
            raise SweepError(f"{PD_BENCH} {label}: the label has no temp and vdd")
        if "ipd_na" not in values or "idvdd_pd_na" not in values:
            raise SweepError(f"{PD_BENCH} {label}: ipd_na or idvdd_pd_na was not printed")
        found[(corner, at["temp"])] = (at["vdd"], values["ipd_na"], values["idvdd_pd_na"])
    records, missing = [], []
    for corner in corners:
        for temp in temps:
            if (corner, temp) in found:
                records.append((corner, temp, *found[(corner, temp)]))
            else:
                missing.append(f"{corner} at {temp:g} C")
    return records, missing, failures


def pdtemp_summary(command, records, missing, failures):
    title = "Power-down current against temperature"
    rows = [(corner, f"{temp:g}", f"{vdd:g}", f"{ipd:.4g}", f"{idvdd:.4g}") for corner, temp, vdd, ipd, idvdd in records]
    text = [title, "=" * len(title), "",
            "The macro is held in power-down (PD high, clock stopped, code 128) and its supply currents are read at the operating point. "
            "The AVDD figures add both reference pin currents, as the pd_current row does. "
            "No node has a simulator shunt to ground, so the figures are the circuit's own leakage.",
            "", f"Generated by ``scripts/sweeps.py pdtemp`` from ``{shlex.join(command)}``.", "",
            list_table(["Corner", "Temperature (C)", "AVDD (V)", "AVDD and references (nA)", "DVDD (nA)"], rows), "",
            "Points with no figure: " + ("; ".join(missing) if missing else "none") + ".", ""]
    for label, reason in failures.items():
        text += [f"Run {label} failed: {reason}", ""]
    return "\n".join(text)


def write_pdtemp_csv(path, records):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(PD_COLUMNS)
        table.writerows([record[0]] + [f"{value:.6g}" for value in record[1:]] for record in records)


# summarise the output noise

def noise_figures(text, corner):
    figures, failures = parse_output("noise", text)
    if corner in failures:
        raise SweepError(f"noise {corner}: {failures[corner]}")
    if corner not in figures:
        raise SweepError(f"noise {corner}: no figures printed")
    values = figures[corner]
    absent = [name for name in NOISE_FIGURES if name not in values]
    if absent:
        raise SweepError(f"noise {corner}: {', '.join(absent)} not printed")
    return values


def noise_problems(values):
    """Reasons why the estimate cannot be trusted; none when the resistor check and the sign check hold."""
    problems = []
    if not 0.95 <= values["rppd_ratio"] <= 1.05:
        problems.append(f"the lone rppd unit gives {values['rppd_ratio']:.4g} of its 4kTR noise")
    if values["negative_generators"] != 0:
        problems.append(f"{values['negative_generators']:g} noise generators are negative or nan")
    if not 0.99 <= values["generator_sum_ratio"] <= 1.01:
        problems.append(f"the generators sum to {values['generator_sum_ratio']:.4g} of the total")
    return problems


def noise_summary(command, values, corner):
    title = "Output noise at code 128"
    check = [
        ("rppd unit (w 0.5 um, l 2 um), resistance", f"{values['rppd_ohm']:.5g} ohm"),
        ("its density at 1 kHz in ngspice", f"{values['rppd_density_nv']:.5g} nV/rtHz"),
        ("4kTR at the same temperature", f"{values['rppd_4ktr_nv']:.5g} nV/rtHz"),
        ("ratio", f"{values['rppd_ratio']:.5g}"),
    ]
    result = [
        ("VOUT", f"{values['vout_v']:.5g} V"),
        ("Integrated output noise, 10 Hz to 10 MHz", f"{values['vout_noise_uv']:.4g} uV rms"),
        ("Density at 1 kHz", f"{values['density_1k_nv']:.4g} nV/rtHz"),
        ("Density at 100 kHz", f"{values['density_100k_nv']:.4g} nV/rtHz"),
        ("Buffer share", f"{values['buffer_uv']:.4g} uV rms"),
        ("String and tap matrix share", f"{values['core_uv']:.4g} uV rms"),
        ("Bias share", f"{values['bias_uv']:.4g} uV rms"),
        ("Output switch share (in the buffer's)", f"{values['switch_uv']:.4g} uV rms"),
        ("Drivers, reference resistors and load", f"{values['other_uv']:.4g} uV rms"),
        ("Generators, negative or nan", f"{values['negative_generators']:g} of {values['generators']:g}"),
        ("Generators summed, against the total", f"{values['generator_sum_ratio']:.5g}"),
    ]
    problems = noise_problems(values)
    text = [title, "=" * len(title), "",
            f"The signal path (spice/pulvid_path.spice, extracted core) is selected to code 128 by AVDD-level drivers through 1.2 kohm "
            f"as in the linearity bench, drives 20 pF, and is analysed with ngspice .noise from VOUT at the {corner} corner. "
            "The shares are the root-sum-square of each block's noise generators over the whole band.",
            "", f"Generated by ``scripts/sweeps.py noise`` from ``{shlex.join(command)}``.", "",
            "Resistor check", "--------------", "",
            "A lone rppd unit, open at one end, is compared with 4kTR before the path is trusted.", "",
            list_table(["Figure", "Value"], check), "",
            "Output noise", "------------", "",
            "A thick-oxide switch that is fully on can be given negative thermal noise by its model, which lowers the total or turns it to nan, "
            "so every generator's integrated noise is checked for its sign.", "",
            list_table(["Figure", "Value"], result), "",
            "Problems: " + ("; ".join(problems) if problems else "none") + ".", ""]
    return "\n".join(text), problems


# write the summaries

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    print(f"sweeps: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["midcode", "pdtemp", "noise"])
    parser.add_argument("--config", default="signoff/pulvid.toml")
    parser.add_argument("--out", required=True, help="new folder for the runs")
    parser.add_argument("--summary", required=True, help="summary file to write")
    parser.add_argument("--csv", help="pdtemp: table of the points, for the plots")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--corners", default="typical,fast_hot")
    parser.add_argument("--temps", default="-40,27,85,125")
    parser.add_argument("--vdd", type=float, default=3.6)
    parser.add_argument("--existing", action="store_true", help="summarise a finished run of the same command in --out")
    arguments = parser.parse_args()
    base = ["signoff", "sim", arguments.config]
    try:
        if arguments.sweep == "midcode":
            command = base + ["midcode", "--corner", "typical", "--samples", str(arguments.samples),
                              "-j", str(arguments.jobs), "--out", arguments.out]
            simulate(command, arguments.out, arguments.existing)
            samples, failed = read_samples(arguments.out, arguments.samples)
            print(f"sweeps: {len(samples)} samples read, {len(failed)} failed", flush=True)
            text, error = midcode_summary(command, samples, failed, arguments.samples)
            if not failed:
                check_against_signoff(arguments.out, error)
            write(arguments.summary, text)
            if failed:
                raise SweepError(f"{len(failed)} of {arguments.samples} samples failed")
        elif arguments.sweep == "pdtemp":
            if not arguments.csv:
                raise SweepError("pdtemp needs --csv")
            corners = arguments.corners.split(",")
            temps = [float(word) for word in arguments.temps.split(",")]
            command = base + [PD_BENCH, "--corner", arguments.corners, "--at", f"temp={arguments.temps}",
                              "--at", f"vdd={arguments.vdd:g}", "-j", str(arguments.jobs), "--out", arguments.out]
            text = simulate(command, arguments.out, arguments.existing)
            records, missing, failures = pdtemp_records(text, corners, temps)
            write(arguments.summary, pdtemp_summary(command, records, missing, failures))
            write_pdtemp_csv(arguments.csv, records)
            print(f"sweeps: wrote {arguments.csv}", flush=True)
            if missing:
                raise SweepError(f"no figure at {'; '.join(missing)}")
        else:
            command = base + ["noise", "--corner", "typical", "-j", "1", "--out", arguments.out]
            text = simulate(command, arguments.out, arguments.existing)
            summary, problems = noise_summary(command, noise_figures(text, "typical"), "typical")
            write(arguments.summary, summary)
            if problems:
                raise SweepError("; ".join(problems))
    except SweepError as error:
        print(f"error: sweeps {arguments.sweep}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
