#!/usr/bin/env python3
"""Run benches once at extra corners and record every result"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

FIGURES = re.compile(r"^(?P<bench>\S+) (?P<label>[^:]+?)(?: mismatch)?: (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>[^:]+): (?P<text>.*)$")


class RecordError(Exception):
    pass


def parse(bench, corner, output):
    """Figures and row verdicts that `signoff sim` printed for one bench at one corner.

    A run with --at prints one line for each value, labelled with the corner and the value.
    """
    figures, rows, failure = {}, [], None
    for line in output.splitlines():
        found = FIGURES.match(line)
        label = found["label"].split() if found else []
        if found and found["bench"] == bench and label and label[0] == corner:
            text = found["figures"]
            prefix = "".join(f"{part}: " for part in label[1:])
            if text.startswith("ngspice:") or "see build/" in text:
                failure = prefix + text
                continue
            for item in text.split(", "):
                name, equals, value = item.partition("=")
                if not equals or not name:
                    raise RecordError(f"{bench} at {corner}: cannot read '{item}'")
                figures[prefix + name] = value
            continue
        found = ROW.match(line)
        if found:
            rows.append((found["row"], found["status"], found["text"]))
    if failure is None and not figures:
        failure = "no figures printed"
    return figures, rows, failure


def run(config, bench, corner, at=None, samples=0):
    print(f"crossings: {bench} at {corner}" + (f", {at}" if at else "") + (f", {samples} samples" if samples else ""), flush=True)
    # runs of one bench and corner at other values of a parameter each get a folder of their own
    out = Path("build/signoff/crossings") / (f"{bench}.{corner}" + (f".{re.sub(r'[^A-Za-z0-9_.-]+', '_', at)}" if at else ""))
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    figures, rows, failure = parse(bench, corner, result.stdout + result.stderr)
    # A missed row also ends signoff sim with 1, and the table keeps its figures and verdicts.
    if result.returncode != 0 and failure is None and not rows:
        failure = f"signoff sim exited with {result.returncode}"
    return bench, corner, figures, rows, failure


def table(records):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Corner", "     - Figures", "     - Rows"]
    for bench, corner, figures, rows, failure in records:
        shown = failure if failure else ", ".join(f"{name} = {value}" for name, value in figures.items())
        verdicts = "; ".join(f"{row} {status}" for row, status, _ in rows) or "none"
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {shown}", f"     - {verdicts}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--title", required=True)
    parser.add_argument("--intro", default="", help="paragraph above the table")
    parser.add_argument("--runs", nargs="+", required=True, help="BENCH:CORNER,CORNER,...[@NAME=VALUE,VALUE,...]")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of each run, 0 for nominal devices")
    arguments = parser.parse_args()
    if arguments.samples == 1 or arguments.samples < 0:
        sys.exit("crossings: --samples takes 0, or 2 or more")
    jobs = []
    for item in arguments.runs:
        bench, _, rest = item.partition(":")
        corners, _, at = rest.partition("@")
        if not bench or not corners:
            sys.exit(f"crossings: '{item}' is not BENCH:CORNER,...")
        jobs += [(bench, corner, at or None) for corner in corners.split(",")]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        try:
            records = list(pool.map(lambda job: run(arguments.config, *job, samples=arguments.samples), jobs))
        except RecordError as error:
            sys.exit(f"crossings: {error}")
    failed = [f"{bench} at {corner}" for bench, corner, _, _, failure in records if failure]
    # a reported row without a limit is "measured", which no run can miss
    missed = [f"{bench} at {corner}: {row}" for bench, corner, _, rows, _ in records
              for row, status, _ in rows if not status.startswith(("met", "measured"))]
    text = [arguments.title, "=" * len(arguments.title), ""]
    if arguments.intro:
        text += [arguments.intro, ""]
    text += [table(records), ""]
    text += ["Runs that failed: " + ("; ".join(failed) if failed else "none") + ".", ""]
    text += ["Rows missed: " + ("; ".join(missed) if missed else "none") + ".", ""]
    Path(arguments.output).write_text("\n".join(text))
    print(f"crossings: wrote {arguments.output}, {len(records)} runs, {len(failed)} failed, {len(missed)} rows missed")


if __name__ == "__main__":
    main()
