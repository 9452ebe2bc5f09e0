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


def read(values_path):
    path = Path(values_path)
    if not path.is_file():
        raise SystemExit(f"sweep_note: {path} is missing, so the sweep did not run")
    with path.open() as handle:
        return list(csv.DictReader(handle))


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
    parser.add_argument("values", help="spec/values.csv of the sweep")
    parser.add_argument("--limits", default="signoff/eskarn.limits.toml")
    parser.add_argument("--rows", required=True, help="row names, with commas")
    args = parser.parse_args(argv)

    bounds = limits(args.limits)
    columns = args.rows.split(",")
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
