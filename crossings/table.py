"""Writes doc/crossings.md from the crossing configuration and the spec/values.csv and report.json of its signoff run."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def load_config(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    if not config.get("corner") or not config.get("spec"):
        raise TableError(f"{path}: no corners or no rows")
    return config


def load_values(path):
    """Rows of values.csv as (row, where, value, unit, netlist), value a float."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        values = []
        for line, record in enumerate(reader, 2):
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}, line {line}: unreadable value {record['value']!r}") from None
            values.append((record["row"], record["where"], number, record.get("unit") or "", record.get("netlist") or ""))
    return values


def load_verdicts(path):
    """signoff's verdict and words on each row of its spec check, from report.json."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        checks = json.loads(path.read_text())["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path}: unreadable report ({error})") from None
    spec = checks.get("spec") if isinstance(checks, dict) else next((check for check in checks if check.get("name") == "spec"), None)
    if not spec or "items" not in spec:
        raise TableError(f"{path}: no spec check")
    try:
        verdicts = {item["name"]: (item["status"], item["text"]) for item in spec["items"]}
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: unreadable spec item ({error})") from None

    # A stretch row with no limit has no item, only a note.
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (.*)", str(note))
        if match:
            verdicts.setdefault(match[1], ("printed", match[2]))
    return verdicts


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) if parts else "none"


def corner_of(where, corners):
    """The corner that a where entry names ahead of its settings, as in "ff_hot_low temp=70"."""
    words = where.split()
    if words and words[0] in corners:
        return words[0]
    raise TableError(f"values.csv names {where!r}, which is no corner of the configuration")


def results(config, values):
    """Every value of every row, then one line for each corner of a row that has none."""
    corners = [corner["name"] for corner in config["corner"]]
    rows = {row["name"]: row for row in config["spec"]}
    table, seen = [], set()
    for name, where, value, unit, netlist in values:
        if name not in rows:
            raise TableError(f"values.csv holds row {name!r}, which the configuration lacks")
        row = rows[name]
        corner = corner_of(where, corners)
        seen.add((name, corner))
        table.append((name, limit_text(row), where, value, unit or row.get("unit", ""), netlist))
    for row in config["spec"]:
        for corner in row.get("corners", corners):
            if (row["name"], corner) not in seen:
                table.append((row["name"], limit_text(row), corner, None, row.get("unit", ""), ""))
    order = {name: index for index, name in enumerate(rows)}
    table.sort(key=lambda entry: (order[entry[0]], corners.index(corner_of(entry[2], corners)), entry[2]))
    return table


def verdict_lines(config, verdicts):
    lines = ["| row | limit | verdict | signoff's words |", "|---|---|---|---|"]
    for row in config["spec"]:
        if row["name"] not in verdicts:
            raise TableError(f"the report gives no verdict on row {row['name']!r}")
        verdict, text = verdicts[row["name"]]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']} | {limit_text(row)}{stretch} | {verdict} | {text} |")
    return lines


def document(config, table, verdicts):
    corner_lines = ["| corner | process | vdda | vddd | temperature | res, cap, hbt |", "|---|---|---|---|---|---|"]
    for corner in config["corner"]:
        vddd = corner.get("params", {}).get("vddd", corner["vdd"])
        passives = ", ".join(corner.get(part, "typical") for part in ("res", "cap", "hbt"))
        corner_lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {vddd:g} V | {corner['temp']:g} C | {passives} |")

    result_lines = ["| row | limit | where | value | unit | netlist |", "|---|---|---|---|---|---|"]
    for name, limit, where, value, unit, netlist in table:
        shown = "no value" if value is None else f"{value:.4g}"
        result_lines.append(f"| {name} | {limit} | {where} | {shown} | {unit} | {netlist} |")

    about = "\n".join(f"- {row['name']}: {row.get('about', '')}" for row in config["spec"])
    return "\n".join([
        "# Crossing corners",
        "",
        "This file is generated by crossings/table.py from the spec/values.csv and report.json of one",
        "`signoff run crossings/crossings.toml`, made by `make crossings`. Do not edit it by hand.",
        "",
        "We run the shortest testbench of each block at corners that cross the specification's own:",
        "supply against temperature, devices against passives, and vdda against vddd. The limits are the",
        "specification's where one applies. Rows without a limit are printed for the record.",
        "pix_array is simulated from the netlist that signoff extracts from its layout, and the other",
        "cells from their schematics. The netlist column is signoff's own label, which reads",
        "\"schematic\" for every figure of a configuration of kind models.",
        "",
        "## Corners",
        "",
        *corner_lines,
        "",
        "## Rows",
        "",
        about,
        "",
        "## Verdicts",
        "",
        "Each row's verdict and words are signoff's own, from the report.json of the same run.",
        "",
        *verdict_lines(config, verdicts),
        "",
        "## Values",
        "",
        *result_lines,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("output")
    parser.add_argument("report", help="signoff's report.json of the same run")
    arguments = parser.parse_args(argv)
    try:
        config = load_config(arguments.config)
        table = results(config, load_values(arguments.values))
        Path(arguments.output).write_text(document(config, table, load_verdicts(arguments.report)))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
