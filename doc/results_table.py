#!/usr/bin/env python3
"""Writes the results table of README.md and doc/datasheet.md from the last whole `signoff run`
of each configuration.

Usage: python3 doc/results_table.py [--file README.md --file doc/datasheet.md]
Reads signoff/*.toml (rows and limits) and build/signoff/NAME/spec/values.csv, and replaces the
lines between the two results markers in each file. Fails when a configuration has no values
or a file has no markers.
"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CONFIGS = ["onard", "ilfd1"]
BEGIN = "<!-- results table: made by doc/results_table.py from the last signoff run; do not edit -->"
END = "<!-- end of results table -->"


def rows_of(name):
    """[(row name, about, min, max, unit)] in the configuration's order, includes first."""
    found = []

    def read(path):
        data = tomllib.loads(path.read_text())
        for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            read(ROOT / included)
        for spec in data.get("spec", []):
            found.append((spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", "")))

    read(ROOT / "signoff" / f"{name}.toml")
    return found


def values_of(name):
    """{row: [(corner, where, value, netlist)]} from the configuration's values.csv."""
    path = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"results_table: {path} is missing; run `make test` first")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                value = math.nan
            table.setdefault(record["row"], []).append((corner, where, value, record["netlist"]))
    return table


def decimals(low, high):
    """Two more decimals than the finer bound has, so a margin shows."""
    places = [len(f"{bound:g}".partition(".")[2]) for bound in (low, high) if bound is not None]
    return max(places, default=0) + 2


def number(value, places):
    return "no value" if math.isnan(value) else f"{value:.{places}f}"


def span(values, places):
    good = [v for v in values if not math.isnan(v)]
    if len(good) < len(values):
        return "**no value**"
    low, high = number(min(good), places), number(max(good), places)
    return low if low == high else f"{low} to {high}"


def margin(values, low, high):
    """Least distance to a bound over the row's values; negative when a value misses."""
    good = [v for v in values if not math.isnan(v)]
    if not good or len(good) < len(values):
        return None
    distances = []
    if low is not None:
        distances.append(min(good) - low)
    if high is not None:
        distances.append(high - max(good))
    return min(distances) if distances else None


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and low == high:
        return f"= {low:g}{unit}"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f">= {low:g}{unit}"
    return f"<= {high:g}{unit}"


def table_lines():
    lines = ["| configuration: row | tt | ss_hot | ss_cold | ff_cold | limit | margin |",
             "|---|---|---|---|---|---|---|"]
    for name in CONFIGS:
        values = values_of(name)
        for row, low, high, unit in rows_of(name):
            found = values.get(row, [])
            if not found:
                lines.append(f"| {name}: {row} | | | | | {limit_text(low, high, unit)} | no value |")
                continue
            places = decimals(low, high)
            cells = []
            for corner in CORNERS:
                here = [v for c, _, v, _ in found if c == corner]
                cells.append(span(here, places) if here else "")
            all_values = [v for _, _, v, _ in found]
            left = margin(all_values, low, high)
            shown = "" if left is None else number(left, places)
            shown = f"**{shown}**" if left is not None and left < 0 else shown
            lines.append(f"| {name}: {row} | " + " | ".join(cells)
                         + f" | {limit_text(low, high, unit)} | {shown} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--file", action="append")
    args = parser.parse_args()
    files = [Path(name) for name in (args.file or [ROOT / "README.md", ROOT / "doc/datasheet.md"])]
    pattern = re.compile(re.escape(BEGIN) + r"\n.*?" + re.escape(END), re.S)
    block = "\n".join([BEGIN] + table_lines() + [END])
    for path in files:
        text = path.read_text()
        if not pattern.search(text):
            sys.exit(f"results_table: {path} has no results markers")
        path.write_text(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
