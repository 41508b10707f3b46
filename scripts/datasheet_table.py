#!/usr/bin/env python3
"""Datasheet table of a sign-off run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>[^:]+): ")
BOUND = re.compile(r"^at (?P<side>least|most) (?P<value>\S+)$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


# read the run

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None


def read_report(path):
    """The spec check's verdict on each row, and each measured row's worst figure, both in the run's order."""
    report = read_json(path)
    try:
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec.get("notes", []), report["figures"]
    except (KeyError, TypeError):
        raise TableError(f"{path}: no spec check with items and figures") from None

    verdicts = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or "status" not in item:
            raise TableError(f"{path}: spec item {item!r} has no name or status")
        name = item["name"]
        # the corner list and the schematic stand-ins of an analog run are not rows
        if name == "corners" or "/" in name:
            continue
        verdicts[name] = {"status": item["status"], "pending": item.get("pending"), "stretch": False}

    # stretch rows are notes, not items
    for note in notes:
        found = STRETCH.match(note)
        if found and found["name"] not in verdicts:
            verdicts[found["name"]] = {"status": found["status"], "pending": None, "stretch": True}

    worst = {}
    for key, value in figures.items():
        parts = key.split(".")
        if parts[0] != "spec":
            continue
        if len(parts) not in (2, 3) or len(parts) == 3 and parts[2] != "schematic":
            raise TableError(f"{path}: figure {key} is not spec.ROW")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path}: figure {key} is {value!r}")
        worst[parts[1]] = float(value)

    unknown = [name for name in worst if name not in verdicts]
    if unknown:
        raise TableError(f"{path}: figures of {', '.join(unknown)} belong to no row")
    return verdicts, worst


def align(verdicts, figures, printed):
    """The row name of each line of table.md.

    The items list every row but the stretch ones, and the figures every measured row, each in the run's
    order. Where the next of each differ and the item has a figure, the figure's row comes first. Where
    the item has none, the line's printed worst tells them apart.
    """
    items = [name for name, verdict in verdicts.items() if not verdict["stretch"]]
    measured = list(figures)
    names = []
    for number, line in enumerate(printed, start=1):
        item = next((name for name in items if name not in names), None)
        figure = next((name for name in measured if name not in names), None)
        if item is None or item == figure:
            name = figure
        elif figure is None or item not in figures and not line["printed"]:
            name = item
        else:
            name = figure
        shown = f"{figures[name]:.5g}" if name in figures else ""
        if name is None or line["printed"] != shown:
            raise TableError(f"table.md row {number} ({line['about']}) matches no row of report.json; "
                             "the files may be from different runs")
        names.append(name)
    left = [name for name in verdicts if name not in names]
    if left:
        raise TableError(f"table.md lacks the rows {', '.join(left)} of report.json")
    return names


def read_values(path):
    """Every figure of the run, by row: (value, where, unit) in the order written."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: the header is not row,where,value,unit")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(lines[0]):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, header has {len(lines[0])}")
        row, where, text, unit = fields[:4]
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise TableError(f"{path}, line {number}: cannot read {','.join(fields)}")
        values.setdefault(row, []).append((value, where, unit))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """The rows of signoff's table.md: description, limit, worst as printed, unit and status."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise TableError(f"{path}: the header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise TableError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append({"about": about, "limit": limit, "printed": worst, "unit": unit, "status": status})
    return rows


# judge limits and margins

def parse_limit(text):
    """(least, most) from 'at most 0.5', 'at least 50', 'at least -6, at most 6' or 'no limit'."""
    if text == "no limit":
        return None, None
    least = most = None
    for part in text.split(", "):
        found = BOUND.match(part)
        if not found:
            raise TableError(f"cannot read the limit {text!r}")
        try:
            value = float(found["value"])
        except ValueError:
            raise TableError(f"cannot read the limit {text!r}") from None
        if found["side"] == "least":
            least = value
        else:
            most = value
    if least is not None and most is not None and least > most:
        raise TableError(f"the limit {text!r} admits no value")
    return least, most


def margin(value, least, most):
    """Distance to the nearer bound, positive where the value meets it; None with no bound."""
    sides = []
    if least is not None:
        sides.append(value - least)
    if most is not None:
        sides.append(most - value)
    return min(sides) if sides else None


def worst_of(values, least, most):
    """The (value, where) with the least margin, or the greatest value where the row has no limit."""
    if not values:
        raise TableError("no values")
    if least is None and most is None:
        return max(values, key=lambda entry: entry[0])[:2]
    return min(values, key=lambda entry: margin(entry[0], least, most))[:2]


# build the table

def rows_of(run):
    """One record a row: name, description, limit, worst, where, margin, unit and status."""
    run = Path(run)
    verdicts, figures = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    printed = read_table(run / "spec" / "table.md")
    order = align(verdicts, figures, printed)
    strays = [name for name in values if name not in verdicts]
    if strays:
        raise TableError(f"{run}: values.csv has figures of {', '.join(strays)}, which report.json lacks")

    records = []
    for name, line in zip(order, printed):
        verdict = verdicts[name]
        least, most = parse_limit(line["limit"])
        pending = verdict["pending"]
        record = {"name": name, "about": line["about"], "limit": line["limit"], "unit": line["unit"],
                  "worst": None, "where": "", "margin": None,
                  "status": "pending" if pending else line["status"]}

        if name not in values:
            if name in figures:
                raise TableError(f"{name}: report.json has a figure but values.csv has none")
            if not pending:
                raise TableError(f"{name}: no figure, and the row is not pending")
            records.append(record)
            continue

        units = {unit for _, _, unit in values[name]}
        if units != {line["unit"]}:
            raise TableError(f"{name}: unit {line['unit']!r} in table.md, {', '.join(sorted(units))} in values.csv")
        worst, where = worst_of(values[name], least, most)
        if name not in figures:
            raise TableError(f"{name}: values.csv has figures but report.json has none")
        if least is not None or most is not None:
            if not math.isclose(worst, figures[name], rel_tol=1e-9, abs_tol=1e-15):
                raise TableError(f"{name}: the worst of values.csv is {worst:g}, report.json has {figures[name]:g}")
            met = margin(worst, least, most) >= 0
            if not pending and met != line["status"].startswith("met"):
                raise TableError(f"{name}: margin {margin(worst, least, most):g} against status {line['status']!r}")
        record.update(worst=worst, where=where, margin=margin(worst, least, most))
        records.append(record)
    return records


# where each row's figure comes from, by the bench that prints it
SOURCES = {"model": "model against the transistors with the extracted core", "logic": "RTL and model in Icarus",
           "flow": "routed sequencer"}


def sources_of(config):
    """{row: source} of a configuration and the files it includes."""
    config = Path(config)
    rows, kind, files = {}, None, [config]
    while files:
        path = files.pop()
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: not TOML ({error})") from None
        kind = data.get("kind", kind)
        if "include" in data:
            files.append(config.parent.parent / data["include"])
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise TableError(f"{path}: a row without name or figure")
            rows[row["name"]] = row["figure"].split(".")[0]
    if kind == "analog":
        return {name: "extracted block alone" for name in rows}
    return {name: SOURCES.get(bench, "schematic blocks with the extracted core") for name, bench in rows.items()}


def number(value, unit, sign=False):
    text = f"{value:+.5g}" if sign else f"{value:.5g}"
    return f"{text} {unit}".strip()


def escaped(text):
    return re.sub(r"([\\|*`])", r"\\\1", text)


def restructured(records, sources=None):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Description", "     - Limit", "     - Worst", "     - Where", "     - Margin", "     - Status"]
    if sources is not None:
        lines.append("     - Source")
    for record in records:
        unit = record["unit"]
        limit = record["limit"] if record["limit"] == "no limit" else f"{record['limit']} {unit}".strip()
        worst = "" if record["worst"] is None else number(record["worst"], unit)
        room = "" if record["margin"] is None else number(record["margin"], unit, sign=True)
        cells = [f"``{record['name']}``", escaped(record["about"]), limit, worst, record["where"], room, record["status"]]
        if sources is not None:
            if record["name"] not in sources:
                raise TableError(f"{record['name']}: no row of that name in the configuration")
            cells.append(sources[record["name"]])
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a run's folder, such as build/signoff/pulvid")
    parser.add_argument("--config", help="the run's configuration, for a column with each figure's source")
    arguments = parser.parse_args()
    try:
        records = rows_of(arguments.run)
        sources = sources_of(arguments.config) if arguments.config else None
        text = restructured(records, sources)
    except TableError as error:
        print(f"error: datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
    pending = sum(record["status"] == "pending" for record in records)
    print(f"datasheet_table: {len(records)} rows from {arguments.run}, {pending} pending", file=sys.stderr)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
