#!/usr/bin/env python3
# Sweep results table

import csv
import math
import re
import tomllib
from pathlib import Path

import scarf_measure as measure
from scarf_measure import MeasureError

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(?P<corner>[^\s,]+)(?: (?P<setting>[^ ]+=\S+))?(?: sample (?P<sample>\d+))?"
                    r"(?:, (?P<statistic>sigma|mean|3sigma|sigma/mean) of (?P<samples>\d+) samples)?$")


def read_limits(path):
    try:
        config = tomllib.loads(measure.read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    limits = {}
    for row in config.get("spec", []):
        if "min" not in row and "max" not in row:
            raise MeasureError(f"{path.name}: row {row.get('name')} has no limit")
        limits[row["name"]] = (row.get("min"), row.get("max"))
    if not limits:
        raise MeasureError(f"{path.name} has no [[spec]] rows")
    return limits


def read_values(path, limits):
    reader = csv.reader(measure.read_text(path).splitlines())
    if next(reader, None) != HEADER:
        raise MeasureError(f"{path.name}: expected the header {','.join(HEADER)}")

    values = []
    for line, fields in enumerate(reader, 2):
        if len(fields) != len(HEADER):
            raise MeasureError(f"{path.name} line {line}: expected {len(HEADER)} fields")
        row, where, text_value, unit, netlist = fields
        if row not in limits:
            raise MeasureError(f"{path.name} line {line}: row {row} has no limit")
        match = SAMPLE.match(where)
        if not match:
            raise MeasureError(f"{path.name} line {line}: cannot read the place {where!r}")
        value = measure.number(text_value, path, line)
        values.append((row, match["corner"], where, value, unit, netlist))
    if not values:
        raise MeasureError(f"{path.name} holds no values")
    return values


# Distance past the limit, negative while it holds
def shortfall(value, limits):
    low, high = limits
    excess = -math.inf
    if low is not None:
        excess = max(excess, low - value)
    if high is not None:
        excess = max(excess, value - high)
    return excess


def limit_text(limits):
    low, high = limits
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def summarise(values, limits):
    groups = {}
    for row, corner, where, value, unit, netlist in values:
        groups.setdefault((row, corner), []).append((where, value, unit, netlist))

    lines = []
    for (row, corner), entries in groups.items():
        worst = max(entries, key=lambda entry: shortfall(entry[1], limits[row]))
        misses = [where for where, value, _, _ in entries if shortfall(value, limits[row]) > 0]
        lines.append({
            "row": row,
            "corner": corner,
            "limit": limit_text(limits[row]),
            "unit": entries[0][2],
            "count": len(entries),
            "least": min(value for _, value, _, _ in entries),
            "greatest": max(value for _, value, _, _ in entries),
            "worst": worst[1],
            "worst_at": worst[0],
            "netlist": "/".join(sorted({netlist for _, _, _, netlist in entries})),
            "misses": misses,
        })
    return lines


def rst_table(lines):
    columns = ["Row", "Corner", "Limit", "Runs", "Least", "Greatest", "Worst", "Netlist", "Status"]
    text = [".. list-table::", "   :header-rows: 1", ""]
    text.append("   * - " + "\n     - ".join(columns))
    for line in lines:
        if line["misses"]:
            status = f"missed in {len(line['misses'])} ({', '.join(line['misses'])})"
        else:
            status = "met"
        cells = [line["row"], line["corner"], f"{line['limit']} {line['unit']}", str(line["count"]),
                 f"{line['least']:.4g}", f"{line['greatest']:.4g}",
                 f"{line['worst']:.4g} ({line['worst_at']})", line["netlist"], status]
        text.append("   * - " + "\n     - ".join(cells))
    return "\n".join(text) + "\n"


def main():
    parser = measure.ArgumentParser(description="Write a sweep's results as an RST table.")
    parser.add_argument("config", help="the sweep configuration, for its limits")
    parser.add_argument("values", help="values.csv of the sweep's run")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--output", required=True)
    parser.add_argument("--netlist", required=True, help="what the runs simulate, in words")
    arguments = parser.parse_args()

    limits = read_limits(Path(arguments.config))
    values = read_values(Path(arguments.values), limits)
    lines = summarise(values, limits)
    misses = sum(len(line["misses"]) for line in lines)
    print(f"read {len(values)} values in {len(lines)} row and corner groups, {misses} missed")

    heading = "=" * len(arguments.title)
    text = [heading, arguments.title, heading, "",
            f"Generated by ``scripts/sweep_table.py`` from the run of ``{arguments.command}``.",
            "Each line gives one row at one corner over its runs. The worst run is the one",
            "furthest past its limit, or nearest to it. Every run simulates",
            f"{arguments.netlist}. The Netlist column repeats the label that signoff gives",
            "each value.", "", rst_table(lines)]
    Path(arguments.output).write_text("\n".join(text), encoding="utf-8")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    measure.run(main)
