#!/usr/bin/env python3
"""pulvid model against the transistors"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_table, read_waveform, settle_time, slew_rate, value_at

ROOT = Path(__file__).resolve().parent.parent
CODES = 256
FUNCTION_CODES = [0, 1, 15, 16, 17, 63, 64, 127, 128, 129, 191, 200, 239, 240, 254, 255]
VREFH = 1.3
VREFL = 0.3
LSB = (VREFH - VREFL) / CODES

# buffer steps of the block run: code 0 to 255 at the tap, EN released at 1 us
STEP_LOW, STEP_HIGH = 0.3, 1.2961
PD_RELEASE, RISE_AT, FALL_AT, STEP_STOP = 1e-6, 6e-6, 11e-6, 16e-6


class ModelError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# simulation

def run_ngspice(folder, name, text):
    """Run one deck in the bench's folder; any error line, stop or failed measure fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    say(f"ngspice {deck.name}")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    bad = [line for line in output.splitlines()
           if re.search(r"^error|timestep too small|simulation\(s\) aborted|^doanalyses", line.strip(), re.I)]
    if done.returncode != 0 or bad:
        raise ModelError(f"{deck.name} failed (exit {done.returncode}): {bad[0] if bad else 'see ' + log.name}")
    return output


def header(environment):
    return f".include {environment['SIGNOFF_HEADER']}\n.include {environment['SIGNOFF_NETLIST']}\n"


def drivers(nodes):
    """Controls at AVDD level through 1.2 kohm, as the level shifters drive them."""
    lines = []
    for node, level in nodes:
        lines.append(f"V{node.upper()} {node}_src 0 {level}")
        lines.append(f"XR{node.upper()} {node}_src {node} 0 rppd w=0.5u l=2u b=0 m=1")
    return lines


def core_deck(environment):
    """The core bench's every-code sweep of the string and tap matrix, on the cell that signoff gives."""
    text = (ROOT / "benches" / "core.sp").read_text()
    include = ".include ../spice/pulvid_core.spice"
    if include not in text:
        raise ModelError(f"benches/core.sp no longer holds '{include}'")
    return text.replace(include, header(environment).rstrip())


def buffer_dc_deck(environment):
    lines = ["pulvid model, buffer transfer", header(environment)]
    lines += ["* supply and reference", "VAVDD avdd 0 {vdd}", f"VREFH vrefh 0 {VREFH}", ""]
    lines += ["* powered up, switch closed"]
    lines += drivers([("en", "{vdd}"), ("enb", 0), ("swen", "{vdd}"), ("swenb", 0)])
    lines += ["", "* bias and buffer as in the signal path, input from an ideal source, 20 pF load",
              f"VIN inp 0 {(VREFH + VREFL) / 2}",
              "XBIAS vrefh ibias bgood en enb avdd 0 pulvid_bias",
              "XBUF inp vfb vfb vout ibias en enb swen swenb swenb avdd 0 pulvid_buffer",
              "XCL vout 0 cap_cmim w=115.5u l=115.5u m=1", "",
              ".options klu itl1=500 srcsteps=100 reltol=1e-6", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VIN {VREFL} {VREFH} {LSB * 16}",
              "wrdata buffer_dc.txt v(inp) v(vout)", ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(environment):
    lines = ["pulvid model, bias start and buffer steps", header(environment)]
    lines += ["* supply and reference", "VAVDD avdd 0 {vdd}", f"VREFH vrefh 0 {VREFH}", ""]
    lines += ["* power-down released, switch closed"]
    lines += [f"VEN en_src 0 PWL(0 0 {PD_RELEASE} 0 {PD_RELEASE + 2e-9} {{vdd}})",
              "XREN en_src en 0 rppd w=0.5u l=2u b=0 m=1",
              f"VENB enb_src 0 PWL(0 {{vdd}} {PD_RELEASE} {{vdd}} {PD_RELEASE + 2e-9} 0)",
              "XRENB enb_src enb 0 rppd w=0.5u l=2u b=0 m=1"]
    lines += drivers([("swen", "{vdd}"), ("swenb", 0)])
    lines += ["", "* full-scale steps at the buffer input",
              f"VIN inp 0 PWL(0 {STEP_LOW} {RISE_AT} {STEP_LOW} {RISE_AT + 2e-9} {STEP_HIGH} "
              f"{FALL_AT} {STEP_HIGH} {FALL_AT + 2e-9} {STEP_LOW})",
              "XBIAS vrefh ibias bgood en enb avdd 0 pulvid_bias",
              "XBUF inp vfb vfb vout ibias en enb swen swenb swenb avdd 0 pulvid_buffer",
              "XCL vout 0 cap_cmim w=115.5u l=115.5u m=1", "",
              "* time steps of at most 4 ns through the steps",
              f".tran 1n {STEP_STOP} 0 4n", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata step.txt v(vout) v(bgood)", ".endc", ".end", ""]
    return "\n".join(lines)


def macro_deck(environment, codes, vdd):
    """The converter of the macro (decoder, core, bias, buffer and switch) settled at each code."""
    lines = ["pulvid model, converter at the function codes", header(environment),
             f".include {ROOT / 'spice' / 'pulvid_dac.spice'}", ""]
    lines += ["* supply and references at the pins", "VAVDD avdd 0 {vdd}",
              f"VREFH vrefh 0 {VREFH}", f"VREFL vrefl 0 {VREFL}", ""]
    lines += ["* code bits, set by the control section"]
    lines += drivers([(f"d{bit}", 0) for bit in range(8)] + [(f"db{bit}", "{vdd}") for bit in range(8)])
    lines += ["", "* powered up, switch closed"]
    lines += drivers([("en", "{vdd}"), ("enb", 0), ("sw", "{vdd}"), ("swb", 0)])
    bits = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    inverse = " ".join(f"db{bit}" for bit in range(7, -1, -1))
    lines += ["", f"XDUT avdd 0 vrefh vrefl {bits} {inverse} en enb sw swb swb vout bgood pulvid_dac",
              "XCL vout 0 cap_cmim w=115.5u l=115.5u m=1", "",
              "* more Newton iterations before gmin stepping, and a tolerance that holds the output to a few uV",
              ".options klu itl1=500 srcsteps=100 reltol=1e-6", "", ".control"]
    for code in codes:
        lines.append(f"* code {code}")
        for bit in range(8):
            high = (code >> bit) & 1
            lines.append(f"alter VD{bit} dc = {vdd if high else 0}")
            lines.append(f"alter VDB{bit} dc = {0 if high else vdd}")
        lines += ["op", f"echo macro_code {code} $&v(vout)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# parameters from the block runs

def string_parameters(path):
    """End-to-end gain and each tap's deviation from that line, in LSB of the pins."""
    table = read_table(path, ["code", "vtap"])
    taps = {}
    for code, tap in zip(table["code"], table["vtap"]):
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) < CODES:
            raise ModelError(f"{path}: code {code} is not one of 0 to {CODES - 1}")
        taps[round(code)] = tap
    if sorted(taps) != list(range(CODES)) or len(table["code"]) != CODES:
        raise ModelError(f"{path}: needs each of the {CODES} codes exactly once")
    gain = (taps[CODES - 1] - taps[0]) / ((CODES - 1) * LSB)
    if not 0.9 < gain < 1.1:
        raise ModelError(f"{path}: string gain {gain:.4f} is no string's")
    inl = [(taps[code] - VREFL - gain * code * LSB) / LSB for code in range(CODES)]
    return gain, inl


def line_fit(inputs, outputs):
    """Least-squares offset and slope."""
    count = len(inputs)
    if count < 3:
        raise ModelError("a line needs at least three points")
    mean_in, mean_out = sum(inputs) / count, sum(outputs) / count
    spread = sum((value - mean_in) ** 2 for value in inputs)
    if spread == 0:
        raise ModelError("the inputs do not move")
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return mean_out - slope * mean_in, slope


def buffer_parameters(path):
    table = read_table(path, ["inp", "vout"])
    offset, gain = line_fit(table["inp"], table["vout"])
    if not 0.98 < gain < 1.02:
        raise ModelError(f"{path}: buffer gain {gain:.4f} is no follower's")
    return offset, gain


def time_constant(time, value, start, stop):
    """Settling time constant, from the last entries into the 10 % and 1 % bands of the step."""
    first, final = value_at(time, value, start), value_at(time, value, stop)
    step = abs(final - first)
    if step == 0:
        raise ModelError("no step in the window")
    coarse = settle_time(time, value, start, stop, 0.1 * step)
    fine = settle_time(time, value, start, stop, 0.01 * step)
    if fine <= coarse:
        raise ModelError("the 1 % band is entered before the 10 % band")
    return (fine - coarse) / math.log(10)


def step_parameters(path, half_supply):
    table = read_waveform(path, ["vout", "bgood"])
    time, vout, bgood = table["time"], table["vout"], table["bgood"]
    start = next((moment for moment, level in zip(time, bgood) if moment > PD_RELEASE and level > half_supply), None)
    if start is None:
        raise ModelError(f"{path}: the bias-good signal never rises after the release")
    if max(level for moment, level in zip(time, bgood) if moment <= PD_RELEASE) > half_supply:
        raise ModelError(f"{path}: the bias-good signal is high in power-down")
    rise = slew_rate(time, vout, RISE_AT, FALL_AT - 0.1e-6)
    fall = slew_rate(time, vout, FALL_AT, STEP_STOP - 0.1e-6)
    if rise <= 0 or fall >= 0:
        raise ModelError(f"{path}: the steps move the wrong way")
    tau = (time_constant(time, vout, RISE_AT, FALL_AT - 0.1e-6) + time_constant(time, vout, FALL_AT, STEP_STOP - 0.1e-6)) / 2
    return {"bgood_delay_us": (start - PD_RELEASE) * 1e6, "slew_rise_v_per_us": rise * 1e-6,
            "slew_fall_v_per_us": -fall * 1e-6, "tau_ns": tau * 1e9}


def code_values(text, pattern, codes, source):
    """{code: volts} from the lines that a run printed; each code exactly once, each value finite."""
    found = {}
    for code, value in re.findall(pattern, text):
        try:
            volts = float(value)
        except ValueError:
            raise ModelError(f"{source} printed {value!r} at code {code}") from None
        if not math.isfinite(volts):
            raise ModelError(f"{source} printed {value} at code {code}")
        if int(code) in found:
            raise ModelError(f"{source} printed code {code} twice")
        found[int(code)] = volts
    if sorted(found) != sorted(codes):
        raise ModelError(f"{source} printed codes {sorted(found)}, not {sorted(codes)}")
    return found


def macro_outputs(text, codes):
    return code_values(text, r"(?m)^macro_code (\d+) (\S+)\s*$", codes, "the converter run")


def model_outputs(text, codes):
    return code_values(text, r"(?m)^code = (\d+) vout = (\S+)\s*$", codes, "the model")


# the model

def run_model(folder, parameters, inl):
    inl_file = folder / "inl.txt"
    inl_file.write_text("".join(f"{value:.6f}\n" for value in inl))
    top = "pulvid_model_codes"
    settings = [f"-P{top}.{name}={value!r}" if isinstance(value, float) else f'-P{top}.{name}="{value}"'
                for name, value in parameters.items()]
    settings.append(f'-P{top}.INL_FILE="{inl_file}"')
    program = folder / "model.vvp"
    sources = [ROOT / "benches" / "model_codes.sv", ROOT / "model" / "pulvid.sv", ROOT / "rtl" / "pulvid_seq.sv"]
    say("iverilog " + " ".join(settings))
    for command in (["iverilog", "-g2012", "-s", top, "-o", str(program), *settings, *map(str, sources)],
                    ["vvp", "-n", str(program)]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / f"{Path(command[0]).name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^(error|fatal)|: error:", done.stdout + done.stderr):
            raise ModelError(f"{command[0]} failed: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return model_outputs(done.stdout, FUNCTION_CODES)


def worst_difference(model, macro):
    """Largest |model - transistors| in LSB, and its code."""
    if sorted(model) != sorted(macro) or not model:
        raise ModelError("the model and the transistors were not run at the same codes")
    code = max(sorted(model), key=lambda one: abs(model[one] - macro[one]))
    return abs(model[code] - macro[code]) / LSB, code


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not environment.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: run this as a signoff command bench")
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])

    # block runs for the parameters
    run_ngspice(folder, "core", core_deck(environment))
    string_gain, inl = string_parameters(folder / "core.txt")
    run_ngspice(folder, "buffer_dc", buffer_dc_deck(environment))
    offset, buffer_gain = buffer_parameters(folder / "buffer_dc.txt")
    run_ngspice(folder, "step", step_deck(environment))
    dynamics = step_parameters(folder / "step.txt", vdd / 2)

    # the converter's transistors at the function codes
    macro = macro_outputs(run_ngspice(folder, "macro", macro_deck(environment, FUNCTION_CODES, vdd)), FUNCTION_CODES)

    # the model with those parameters
    parameters = {"OFFSET_V": offset, "BUFFER_GAIN": buffer_gain, "STRING_GAIN": string_gain,
                  "SLEW_RISE_V_PER_US": dynamics["slew_rise_v_per_us"], "SLEW_FALL_V_PER_US": dynamics["slew_fall_v_per_us"],
                  "TAU_NS": dynamics["tau_ns"], "BGOOD_DELAY_US": dynamics["bgood_delay_us"]}
    model = run_model(folder, parameters, inl)
    difference, code = worst_difference(model, macro)

    for one in FUNCTION_CODES:
        say(f"code {one:3d}: transistors {macro[one]:.6f} V, model {model[one]:.6f} V, "
            f"{(model[one] - macro[one]) / LSB:+.3f} LSB")
    print(f"block_offset_mv = {offset * 1e3:.4f}")
    print(f"block_buffer_gain = {buffer_gain:.6f}")
    print(f"block_string_gain = {string_gain:.6f}")
    print(f"block_inl_max_lsb = {max(map(abs, inl)):.4f}")
    for name, value in dynamics.items():
        print(f"block_{name} = {value:.4f}")
    print(f"max_diff_code = {code}")
    print(f"max_diff_lsb = {difference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
