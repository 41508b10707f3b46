#!/usr/bin/env python3
"""pulvid logic bench and reset test"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["model/pulvid.sv", "rtl/pulvid_seq.sv"]
RUNS = [
    ("logic_tb", "benches/logic_tb.sv", "failures"),
    ("logic_reset", "benches/logic_reset.sv", "unknown_outputs"),
]

# Icarus reports some unsupported constructs as "sorry" and still exits 0.
TROUBLE = re.compile(r"\b(error|sorry|fatal)\b", re.IGNORECASE)


class LogicError(Exception):
    pass


def progress(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def count(log, name):
    """The whole number on the one line 'name = N' of a log."""
    values = [match.group(1) for match in (re.match(rf"{name} = (.*)$", line.strip()) for line in log.splitlines())
              if match]
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines of '{name} = N' in the log, exactly one expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, what):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    for line in output.splitlines():
        print(f"  {line}", file=sys.stderr)
    if done.returncode != 0:
        raise LogicError(f"{what} exited with {done.returncode}")
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise LogicError(f"{what}: {trouble[0]}")
    return done.stdout


def bench(folder, top, source, name):
    """Compile and run one bench, and return its count."""
    for path in MODEL + [source]:
        if not (ROOT / path).is_file():
            raise LogicError(f"{path}: no such file")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # compile
    progress(f"compiling {source}")
    run([tool("iverilog"), "-g2012", "-o", str(image), *MODEL, source], f"iverilog of {source}")
    if not image.is_file():
        raise LogicError(f"iverilog wrote no {image}")

    # simulate
    progress(f"running {top}")
    log = run([tool("vvp"), "-n", str(image)], f"vvp of {top}")
    (folder / f"{top}.log").write_text(log)
    return count(log, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    errors = []
    for top, source, name in RUNS:
        try:
            figures[name] = bench(folder, top, source, name)
        except LogicError as error:
            errors.append(f"{top}: {error}")
            progress(f"{top}: {error}")
    if errors:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
