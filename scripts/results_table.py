#!/usr/bin/env python3
"""Laurel-Balance results table"""

import argparse
import csv
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BEGIN = "<!-- results table: written by scripts/results_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"
SOURCES = {
    "model": "model",
    "phasegen_tb": "RTL on the kit's cell models",
    "phasegen_flow": "routed layout",
    "sensor_charge": "bench model of the sensor alone",
}


class TableError(Exception):
    pass


def progress(message):
    print(f"results_table: {message}", file=sys.stderr)


def configuration_files(configuration):
    """A configuration and every file that it includes, in the order signoff reads them."""
    with open(configuration, "rb") as handle:
        data = tomllib.load(handle)
    files = []
    for included in data.get("include", []):
        files += configuration_files(os.path.join(ROOT, included))
    return files + [data]


def spec_rows(configuration):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    return [row for data in configuration_files(configuration) for row in data.get("spec", [])]


def schematic_cells(configuration):
    """Cells that a configuration and its includes leave as schematics."""
    return {cell for data in configuration_files(configuration) for cell in data.get("library", {}).get("cells", [])}


def read_values(path):
    """Rows of values.csv as (row, corner, sample, value, unit, netlist)."""
    if not os.path.exists(path):
        raise TableError(f"no {path}")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path} has the columns {reader.fieldnames}")
        for record in reader:
            match = re.fullmatch(r"(\w+)(?: sample (\d+))?", record["where"])
            if not match or match.group(1) not in CORNERS:
                raise TableError(f"{path}: unknown place {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: {record['row']} has the value {record['value']!r}")
            found.append((record["row"], match.group(1), match.group(2), value, record["unit"], record["netlist"]))
    if not found:
        raise TableError(f"{path} holds no value")
    return found


def number(value):
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"±{number(row['max'])}{unit}"
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "max" in row:
        return f"<= {number(row['max'])}{unit}"
    if "min" in row:
        return f">= {number(row['min'])}{unit}"
    raise TableError(f"row {row['name']} has no limit")


def source(bench, netlist, folder, schematics):
    """Where a figure comes from, read from the cells that its bench simulated."""
    if bench in SOURCES:
        return SOURCES[bench]
    places = sorted(glob.glob(os.path.join(folder, bench, "*", "cells.spice")))
    if not places:
        raise TableError(f"no cells.spice of bench {bench} in {folder}")
    with open(places[0]) as handle:
        cells = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    drawn = cells - schematics
    if netlist == "configured" and not cells & schematics:
        return "extracted layout"
    if drawn:
        return "schematic, drawn cells extracted"
    return "schematic"


def met(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def table(run, configuration):
    folder = os.path.join(run, "spec")
    values = read_values(os.path.join(folder, "values.csv"))
    schematics = schematic_cells(configuration)
    lines = ["| Row | Figure | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in spec_rows(configuration):
        bench = row["figure"].split(".")[0]
        mine = [entry for entry in values if entry[0] == row["name"]]
        cells = []
        for corner in CORNERS:
            found = [entry[3] for entry in mine if entry[1] == corner]
            if not found:
                cells.append("")
                continue
            low, high = min(found), max(found)
            text = number(low) if low == high else f"{number(low)} to {number(high)}"
            if not all(met(row, value) for value in found):
                text += ", missed"
            cells.append(text)
        if not mine:
            status = "not measured"
            where = ""
        else:
            where = source(bench, mine[0][5], folder, schematics)
            status = ""
        unit = f" ({row['unit']})" if row.get("unit") else ""
        stretch = ", stretch" if row.get("stretch") else ""
        name = f"{row['name']}{stretch} | {row['about']}{unit}"
        if status:
            cells = [status] + cells[1:]
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {where} |")
    progress(f"{len(lines) - 2} rows from {len(values)} values")
    return "\n".join(lines) + "\n"


def replace_section(document, text):
    with open(document) as handle:
        content = handle.read()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise TableError(f"{document} must hold the table's two markers once each")
    head, rest = content.split(BEGIN)
    _, tail = rest.split(END)
    with open(document, "w") as handle:
        handle.write(head + BEGIN + "\n" + text + END + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a run folder of signoff, such as build/signoff/laurel")
    parser.add_argument("--configuration", default=os.path.join(ROOT, "signoff", "laurel.toml"))
    parser.add_argument("--document", help="write the table between the markers of this file")
    arguments = parser.parse_args()
    try:
        text = table(arguments.run, arguments.configuration)
        if arguments.document:
            replace_section(arguments.document, text)
            progress(f"table written into {arguments.document}")
        else:
            sys.stdout.write(text)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        progress(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
