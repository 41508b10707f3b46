#!/usr/bin/env python3
"""Types out benches/oneshot_stress.sp: the oneshot bench's circuit with 120 edges of bit 0 at uneven spacings"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent
EDGES = 120


def instants():
    """Edge instants, s: each 400 ns after the one before, plus two sawtooth terms of 7.3 and 3.1 ns a step,
    so that the trips fall at many phases of the solver's steps."""
    moment, found = 0.1e-6, []
    for index in range(EDGES):
        moment += 0.4e-6 + (index * 7.3e-9 % 0.113e-6) + (index * 3.1e-9 % 0.017e-6)
        found.append(moment)
    return found


def replaced(pattern, new, text, flags=0):
    """text with pattern replaced once; oneshot.sp must still hold what this generator edits."""
    result, count = re.subn(pattern, new, text, count=1, flags=flags)
    if count != 1:
        raise SystemExit(f"oneshot_stress: benches/oneshot.sp no longer matches {pattern!r}")
    return result


def deck():
    base = (ROOT / "oneshot.sp").read_text()
    points, level = ["0 0"], 0
    for moment in instants():
        before = "{dvdd}" if level else "0"
        level ^= 1
        after = "{dvdd}" if level else "0"
        points.append(f"{moment:.6g} {before} {moment + 1e-9:.6g} {after}")
    end = instants()[-1] + 0.6e-6
    text = replaced("pulvid hold after a code change", "pulvid one-shot through 120 code edges, typed out by benches/oneshot_stress.py", base)
    text = replaced(r"\* bit 0 rises at 0.1 us.*?\n\* hold, which restarts it; ",
                  "* bit 0 toggles 120 times, 0.4 to 0.53 us apart at uneven spacings, so that the trips fall at many\n"
                  "* phases of the solver's steps; ", text, flags=re.S)
    text = replaced(r"^VD0 .*$", "VD0 d0_src 0 PWL(" + " ".join(points) + ")", text, flags=re.M)
    text = replaced(r"^\.tran .*$", f".tran 2n {end * 1e6:.3f}u 0 20n", text, flags=re.M)
    text = replaced(r"\.control.*\.endc", "* every hold must end: the switch closes for the last time after the last edge\n"
                  ".control\nrun\nlet half = v(avdd)[0] / 2\n"
                  f"meas tran last_close when v(tg_h)=$&half rise={EDGES}\nlet last_close_us = last_close * 1e6\n"
                  "print last_close_us\n.endc", text, flags=re.S)
    return text


if __name__ == "__main__":
    (ROOT / "oneshot_stress.sp").write_text(deck())
