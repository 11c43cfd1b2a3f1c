#!/usr/bin/env python3
"""Markdown table of every row's worst figure at each corner, from a sign-off run's spec/values.csv."""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    for included in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(included)
    return rows + data.get("spec", [])


def worst(row, values):
    if "min" in row and "max" in row:
        return min(values, key=lambda value: min(value - row["min"], row["max"] - value))
    return min(values) if "min" in row else max(values)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


# benches whose figure comes from the error model, built from a transistor run
MODEL_BENCHES = {"agree", "sfdr"}


def describe(netlist, array_extracted, model=False):
    """The source as the README states it: signoff's netlist word, with the array named where a
    bench of a configuration of kind models simulates it extracted beside schematic blocks."""
    if model:
        return "model, from " + describe(netlist, array_extracted)
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic" and array_extracted:
        return "extracted array"
    return netlist


def table(config, values_csv, extracted=()):
    found = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault((record["row"], corner), []).append((float(record["value"]), record["netlist"]))
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | status | source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows_of(config):
        cells, states, sources = [], [], set()
        for corner in CORNERS:
            measured = found.get((row["name"], corner))
            if not measured:
                cells.append("")
                continue
            value = worst(row, [value for value, _ in measured])
            bench = row["figure"].split(".")[0]
            sources.update(describe(source, bench in extracted, bench in MODEL_BENCHES) for _, source in measured)
            states.append(within(row, value))
            cells.append(f"{value:.4g}")
        status = "not measured" if not states else "met" if all(states) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status} | {', '.join(sorted(sources)) or 'none'} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: results_table.py CONFIG VALUES_CSV [BENCH,BENCH... that simulate the extracted array]")
    print(table(argv[1], argv[2], argv[3].split(",") if len(argv) == 4 else ()))


if __name__ == "__main__":
    main(sys.argv)
