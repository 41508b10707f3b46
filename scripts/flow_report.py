#!/usr/bin/env python3
"""pulvid sequencer flow figures"""

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
TIME_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def time_scale(line):
    found = re.fullmatch(rf"\s*time\s+({NUMBER})\s*([a-z]+)\s*", line)
    if not found or found.group(2) not in TIME_UNITS:
        raise FlowError(f"unreadable time unit: {line.strip()!r}")
    return float(found.group(1)) * TIME_UNITS[found.group(2)]


def slack(line, scale):
    found = re.fullmatch(rf"worst slack (max|min) ({NUMBER})\s*", line)
    if not found:
        raise FlowError(f"unreadable slack: {line.strip()!r}")
    value = float(found.group(2)) * scale
    if not math.isfinite(value):
        raise FlowError(f"slack is not finite: {line.strip()!r}")
    return found.group(1), value


def corner_slacks(text, corners=CORNERS):
    """Setup and hold slack in ns of each corner section of openroad's output."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("corner"):
            words = line.split()
            if len(words) != 2 or words[0] != "corner":
                raise FlowError(f"unreadable corner heading: {line.strip()!r}")
            if words[1] in found:
                raise FlowError(f"corner {words[1]} appears twice")
            current = found[words[1]] = {}
        elif re.match(r"\s*time\s", line):
            if current is None or "scale" in current:
                raise FlowError(f"time unit outside a corner or given twice: {line.strip()!r}")
            current["scale"] = time_scale(line)
        elif line.startswith("worst slack"):
            if current is None or "scale" not in current:
                raise FlowError(f"slack before its corner's time unit: {line.strip()!r}")
            kind, value = slack(line, current["scale"])
            if kind in current:
                raise FlowError(f"{kind} slack given twice")
            current[kind] = value

    for corner in corners:
        if corner not in found:
            raise FlowError(f"no timing for corner {corner}")
        for kind in ("max", "min"):
            if kind not in found[corner]:
                raise FlowError(f"no {kind} slack at corner {corner}")
    extra = set(found) - set(corners)
    if extra:
        raise FlowError(f"unexpected corners: {', '.join(sorted(extra))}")
    return {corner: (found[corner]["max"], found[corner]["min"]) for corner in corners}


def worst_slacks(text, corners=CORNERS):
    slacks = corner_slacks(text, corners)
    return min(setup for setup, hold in slacks.values()), min(hold for setup, hold in slacks.values())


def router_violations(text):
    """The detailed router's last violation count."""
    count = None
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
        if not found:
            raise FlowError(f"unreadable violation count: {line.strip()!r}")
        count = int(found.group(1))
    if count is None:
        raise FlowError("the router log has no violation count")
    return count


def report_violations(text):
    """Violations listed in a check_drc report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"unreadable DRC report line: {line.strip()!r}")
    return count


def route_violations(router_log, drc_report):
    # An empty report only counts as clean beside the router's own count.
    return max(router_violations(router_log), report_violations(drc_report))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="openroad output of flow_timing.tcl")
    parser.add_argument("--route-log", required=True, help="detailed routing log")
    parser.add_argument("--drc-report", required=True, help="check_drc report of the routed database")
    arguments = parser.parse_args()

    try:
        timing = "\n".join(read(path) for path in arguments.timing)
        setup, hold = worst_slacks(timing)
        violations = route_violations(read(arguments.route_log), read(arguments.drc_report))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in corner_slacks(timing).items():
        print(f"flow: {corner} setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
