#!/usr/bin/env python3
"""pulvid output noise by block and generator sign"""

import argparse
import bisect
import math
import os
import sys
from pathlib import Path

from measure import MeasureError, read_table

BLOCKS = {"buffer": "xdut.xbuf.", "core": "xdut.xcore.", "bias": "xdut.xbias."}
SWITCH = ("xdut.xbuf.xm21.", "xdut.xbuf.xm22.")
TOTAL = "onoise_total"


def read_raw(path):
    """Names and values of a one-point ASCII rawfile, in its own order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ASCII rawfile") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected the one of an integrated noise plot")
    if values_at != start + count:
        raise MeasureError(f"{path}: {values_at - start} variables listed, header says {count}")

    # names may hold spaces, so a variable line splits on tabs
    names = []
    for line in lines[start:values_at]:
        fields = line.strip("\t").split("\t")
        if len(fields) != 3:
            raise MeasureError(f"{path}: cannot read the variable line {line!r}")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)

    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return list(zip(names, values))


def generators(entries):
    """Each noise generator's integrated output noise, V rms, as (name, value) pairs, and the total.

    ngspice also lists a sum for each device, which for the OSDI models does not match its generators,
    so a name that another name extends by '_' is a device and is left out. Names may repeat.
    """
    output = [(name[len(TOTAL) + 1:], value) for name, value in entries if name.startswith(TOTAL + "_")]
    totals = [value for name, value in entries if name == TOTAL]
    if len(totals) != 1 or not math.isfinite(totals[0]) or totals[0] <= 0:
        raise MeasureError(f"the rawfile has no positive {TOTAL}")
    if not output:
        raise MeasureError("the rawfile lists no generator; the noise analysis needs pts_per_summary")
    names = sorted({name for name, _ in output})

    def extended(name):
        index = bisect.bisect_left(names, name + "_")
        return index < len(names) and names[index].startswith(name + "_")

    devices = {name for name in names if extended(name)}
    return [(name, value) for name, value in output if name not in devices], totals[0]


def instance(generator):
    """The instance path of a generator, without its type letter: n.xdut.xbuf.xm8.nsg13_hv_nmos_idid -> xdut.xbuf.xm8.nsg13_hv_nmos_idid."""
    kind, dot, path = generator.partition(".")
    if not dot or len(kind) != 1:
        raise MeasureError(f"cannot read the generator name {generator!r}")
    return path


def shares(found):
    """Root-sum-square of the generators of each block, of the output switch, and of all, V rms."""
    power = dict.fromkeys([*BLOCKS, "other", "switch", "all"], 0.0)
    for name, value in found:
        path = instance(name)
        block = next((block for block, prefix in BLOCKS.items() if path.startswith(prefix)), "other")
        power[block] += value * value
        power["all"] += value * value
        if path.startswith(SWITCH):
            power["switch"] += value * value
    return {name: math.sqrt(value) for name, value in power.items()}


def density_at(frequency, spectrum, target):
    """Spectral density at one frequency, interpolated on log scales."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    for index in range(1, len(frequency)):
        if frequency[index] >= target:
            low, high = frequency[index - 1], frequency[index]
            if spectrum[index - 1] <= 0 or spectrum[index] <= 0:
                raise MeasureError(f"the density is not positive near {target:g} Hz")
            share = 0 if high == low else math.log(target / low) / math.log(high / low)
            return math.exp(math.log(spectrum[index - 1]) + share * math.log(spectrum[index] / spectrum[index - 1]))
    raise MeasureError(f"{target:g} Hz lies outside the sweep")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    try:
        found, total = generators(read_raw(folder / "noise_total.raw"))
        # a negative noise power can come out as nan as well as negative, so both count
        negative = [(name, value) for name, value in found if not value >= 0]
        summed = shares([(name, value) for name, value in found if value >= 0])
        table = read_table(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
        frequency, spectrum = table["frequency"], table["onoise_spectrum"]
        if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
            raise MeasureError("the frequency does not rise")
        densities = [density_at(frequency, spectrum, target) for target in (1e3, 1e5)]
    except MeasureError as error:
        print(f"error: noise_sum: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in negative[:10]:
        print(f"noise_sum: generator {name} is {value:g}", file=sys.stderr)
    print(f"generators = {len(found)}")
    print(f"negative_generators = {len(negative)}")
    print(f"generator_sum_ratio = {summed['all'] / total:.6g}")
    for block in (*BLOCKS, "other", "switch"):
        print(f"{block}_uv = {summed[block] * 1e6:.6g}")
    print(f"density_1k_nv = {densities[0] * 1e9:.6g}")
    print(f"density_100k_nv = {densities[1] * 1e9:.6g}")


if __name__ == "__main__":
    main()
