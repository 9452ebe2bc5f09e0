#!/usr/bin/env python3
# ==============================================================================
# sweep_note.py: writes a sweep's figures as a markdown table
# ==============================================================================
import argparse
import csv
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path


def limits(path):
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        rows[row["name"]] = (row.get("min"), row.get("max"), row.get("about", row["name"]))
    return rows


def figure_limits(path, bench):
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        owner, _, figure = row["figure"].partition(".")
        if owner == bench:
            rows[figure] = (row.get("min"), row.get("max"), row.get("about", row["name"]))
    return rows


def read(values_path):
    path = Path(values_path)
    if not path.is_file():
        raise SystemExit(f"sweep_note: {path} is missing, so the sweep did not run")
    with path.open() as handle:
        return list(csv.DictReader(handle))


PRINTED = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<text>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")


def printed(log_path, bench, columns):
    """Records and failures from the lines that signoff sim printed for one bench.

    A bench that no row uses leaves values.csv empty, so its figures are read
    from the printed lines. A column that a run did not print gets an empty
    value, which the table counts as a miss.
    """
    path = Path(log_path)
    if not path.is_file():
        raise SystemExit(f"sweep_note: {path} is missing, so the sweep did not run")
    records, failures = [], []
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if not match or match["bench"] != bench:
            continue
        figures = [FIGURE.match(part) for part in match["text"].split(", ")]
        if all(figures):
            values = {figure["name"]: figure["value"] for figure in figures}
            records += [{"row": name, "where": match["where"], "value": value} for name, value in values.items()]
            records += [{"row": name, "where": match["where"], "value": ""} for name in columns if name not in values]
        else:
            records += [{"row": name, "where": match["where"], "value": ""} for name in columns]
            failures.append(f"{match['where']}: {match['text']}")
    if not records:
        raise SystemExit(f"sweep_note: {path} holds no run of bench {bench}")
    return records, failures


def place(where):
    """The run's place without its state, which the table folds into the worst figure."""
    return re.sub(r"\s*state=\S+", "", where).strip()


def worst(name, values, bounds):
    low, high, _ = bounds.get(name, (None, None, name))
    if low is not None and high is not None:
        centre = (low + high) / 2
        return max(values, key=lambda value: abs(value - centre))
    return max(values) if high is not None and low is None else min(values)


def meets(name, value, bounds):
    low, high, _ = bounds.get(name, (None, None, name))
    return (low is None or value >= low) and (high is None or value <= high)


def table(records, bounds, columns):
    groups = OrderedDict()
    for record in records:
        groups.setdefault(place(record["where"]), {}).setdefault(record["row"], []).append(record["value"])
    lines = ["| Run | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    misses = 0
    for where, rows in groups.items():
        cells = []
        for name in columns:
            texts = rows.get(name)
            if not texts:
                cells.append("no figure")
                continue
            numbers = []
            for text in texts:
                try:
                    numbers.append(float(text))
                except ValueError:
                    numbers.append(None)
            if None in numbers:
                cells.append("no figure")
                misses += 1
                continue
            value = worst(name, numbers, bounds)
            if meets(name, value, bounds):
                cells.append(f"{value:.3g}")
            else:
                cells.append(f"**{value:.3g} (miss)**")
                misses += 1
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="markdown table of a signoff sim sweep")
    parser.add_argument("values", help="spec/values.csv of the sweep, or its printed log with --printed")
    parser.add_argument("--limits", default="signoff/eskarn.limits.toml")
    parser.add_argument("--rows", required=True, help="row names, or with --printed figure names, with commas")
    parser.add_argument("--printed", metavar="BENCH", help="read BENCH's printed figures from the log")
    args = parser.parse_args(argv)
    columns = args.rows.split(",")

    # figures of a bench that no row uses
    if args.printed:
        records, failures = printed(args.values, args.printed, columns)
        text, misses = table(records, figure_limits(args.limits, args.printed), columns)
        print(text)
        print()
        print(f"Cells outside the specification's limits or without a figure: {misses}.")
        print()
        print("Runs that gave no figure:")
        print("\n".join(f"- {failure}" for failure in failures) or "none")
        return 0

    bounds = limits(args.limits)
    unknown = [name for name in columns if name not in bounds]
    if unknown:
        raise SystemExit(f"sweep_note: no such row {', '.join(unknown)}")
    text, misses = table(read(args.values), bounds, columns)
    print(text)
    print()
    print(f"Cells outside the specification's limits: {misses}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
