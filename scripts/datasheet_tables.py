#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py: electrical characteristics from a signoff run
# ==============================================================================
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
BEGIN = ".. electrical-characteristics: begin"
END = ".. electrical-characteristics: end"
MODEL_BEGIN = ".. model-agreement: begin"
MODEL_END = ".. model-agreement: end"
PACKAGE_BEGIN = ".. package-range: begin"
PACKAGE_END = ".. package-range: end"
MODEL_FIGURES = ["s21_error_db", "state0_model_s21_db", "state0_chain_s21_db", "model_nf_db",
                 "model_p1db_dbm", "iip3_dbm"]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_tables(path, root):
    """Corners and rows of a limits file or configuration, those of its includes first."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: {path} is missing")
    text = tomllib.loads(path.read_text())
    included = text.get("include", [])
    corners, rows = [], []
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_tables(Path(root) / name, root)
        corners += more_corners
        rows += more_rows
    return corners + text.get("corner", []), rows + text.get("spec", [])


def read_limits(path, root="."):
    table, rows = read_tables(path, root)
    corners = [corner["name"] for corner in table]
    typical = [corner["name"] for corner in table if corner.get("process", corner["name"]) == "tt"]
    if not corners or not rows:
        raise SystemExit(f"datasheet_tables: {path} holds no corners or no rows")
    unbounded = [row["name"] for row in rows if row.get("min") is None and row.get("max") is None]
    if unbounded:
        raise SystemExit(f"datasheet_tables: rows without a limit: {', '.join(unbounded)}")

    # mismatch samples run at the typical corner unless the row names its own
    for row in rows:
        row.setdefault("corners", typical if row.get("samples") else corners)
    return corners, rows


def read_values(path, corners, names):
    """Values of each row at each corner, from a signoff spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: {path} is missing, so the run did not finish")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SystemExit(f"datasheet_tables: {path} is not a values.csv of signoff (header {header})")
        for number, record in enumerate(reader, start=2):
            if len(record) != len(COLUMNS):
                raise SystemExit(f"datasheet_tables: {path} line {number} has {len(record)} fields")
            name, where, text = record[0], record[1], record[2]
            try:
                value = float(text)
            except ValueError:
                raise SystemExit(f"datasheet_tables: {path} line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise SystemExit(f"datasheet_tables: {path} line {number}: value {text!r} is not finite")
            corner = where.split()[0] if where.split() else ""
            if corner not in corners:
                raise SystemExit(f"datasheet_tables: {path} line {number}: no corner {corner!r} in the limits")
            if name not in names:
                raise SystemExit(f"datasheet_tables: {path} line {number}: no row {name!r} in the limits")
            values.setdefault(name, {}).setdefault(corner, []).append(value)
    return values


# ------------------------------------------------------------------------------
# Worst values and limits
# ------------------------------------------------------------------------------

def margin(value, low, high):
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def worst(values, low, high):
    """The value nearest to failing: the least for a lower limit, the greatest for an upper one."""
    if low is None and high is None:
        raise ValueError("a row without a limit has no worst value")
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def source(row):
    bench = row["figure"].partition(".")[0]
    return "model" if bench in ("model", "model_small") else "extracted core"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cells(row, corners, values):
    """Corner cells and the status of one row."""
    low, high = row.get("min"), row.get("max")
    covered = row["corners"]
    found = values.get(row["name"], {})
    texts, missed, absent = [], False, False
    for corner in corners:
        if corner in found:
            value = worst(found[corner], low, high)
            if margin(value, low, high) < 0:
                texts.append(f"{number(value)} (miss)")
                missed = True
            else:
                texts.append(number(value))
        elif corner in covered:
            texts.append("not measured")
            absent = True
        else:
            texts.append("")
    if not found:
        status = "not measured"
    elif missed:
        status = "missed"
    elif absent:
        status = "not measured at every corner"
    else:
        status = "met"
    if row.get("stretch"):
        status += " (stretch)"
    return texts, status


def list_table(intro, table):
    """An RST list-table of rows of text, after the sentences that introduce it."""
    lines = [*intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for entries in table:
        for index, entry in enumerate(entries):
            lines.append((("   * - " if index == 0 else "     - ") + entry).rstrip())
    return "\n".join(lines) + "\n"


def block(label, corners, rows, values):
    intro = [
        f"The table below is generated by scripts/datasheet_tables.py from the {label}.",
        "Each corner's cell holds the worst value over its states and mismatch samples, in",
        "the sense of the limit, and a blank cell is a corner that the row does not cover.",
        "Extracted core means the macro eskarn_core (the five cells with their wiring and",
        "decoupling) simulated from its extracted layout with the lumped inductors and the",
        "well diodes attached.",
    ]
    header = ["Row", "Limit", *corners, "Unit", "Source", "Status"]
    table = [header]
    for row in rows:
        texts, status = cells(row, corners, values)
        label_text = f"{row.get('about', row['name'])} (``{row['name']}``)"
        table.append([label_text, limit_text(row.get("min"), row.get("max")), *texts,
                      row.get("unit", ""), source(row), status])
    return list_table(intro, table)


def package_block(label, corners, rows, values):
    """One line a corner of the package configuration, the worst value of each row."""
    intro = [
        f"The table below is generated by scripts/datasheet_tables.py from the {label}.",
        "Each line is one corner with one package, and each cell the worst value over the",
        "states, in the sense of the row's limit. The cells are from the extracted core,",
        "and a miss of the limit is marked.",
    ]
    table = [["Corner", *[f"{row['name']} ({limit_text(row.get('min'), row.get('max'))})" for row in rows]]]
    columns = [cells(row, corners, values)[0] for row in rows]
    for index, corner in enumerate(corners):
        table.append([corner, *[column[index] for column in columns]])
    return list_table(intro, table)


def printed(path):
    """Figures that a command bench printed as 'name = number', each name's values in order."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: {path} is missing, so the model bench did not run there")
    figures = {}
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        name, equals, text = line.partition("=")
        if not equals:
            continue
        try:
            figures.setdefault(name.strip(), []).append(float(text))
        except ValueError:
            raise SystemExit(f"datasheet_tables: {path} line {number_}: {text.strip()!r} is not a number") from None
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"datasheet_tables: {path} lacks {', '.join(missing)}")
    return figures


def model_block(label, corners, logs, values):
    """The model's figures against the chain's at each corner."""
    intro = [
        f"The table below is generated by scripts/datasheet_tables.py from the model testbench of the {label}.",
        "The S21 difference is the worst of the six states, and the chain's noise figure and",
        "P1dB are the rows nf_db and p1db_dbm of the same run (extracted core).",
    ]
    table = [["Corner", "S21 difference, worst state (dB)", "S21 state 0, chain / model (dB)",
              "NF, chain / model (dB)", "P1dB, chain / model (dBm)", "IIP3, model (dBm)"]]
    for corner in corners:
        figures = printed(Path(logs) / corner / "command.log")
        errors = figures["s21_error_db"]
        if len(errors) != 6:
            raise SystemExit(f"datasheet_tables: {corner}: {len(errors)} S21 differences, not 6")
        chain = {name: values.get(name, {}).get(corner) for name in ("nf_db", "p1db_dbm")}
        if None in chain.values():
            raise SystemExit(f"datasheet_tables: {corner}: the run has no nf_db or p1db_dbm")
        worst_state = max(range(6), key=lambda state: errors[state])
        table.append([corner, f"{number(errors[worst_state])} (state {worst_state})",
                      f"{number(figures['state0_chain_s21_db'][0])} / {number(figures['state0_model_s21_db'][0])}",
                      f"{number(chain['nf_db'][0])} / {number(figures['model_nf_db'][0])}",
                      f"{number(chain['p1db_dbm'][0])} / {number(figures['model_p1db_dbm'][0])}",
                      number(figures["iip3_dbm"][0])])
    return list_table(intro, table)


def rewrite(sheet_path, text, begin=BEGIN, end=END):
    path = Path(sheet_path)
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: {path} is missing")
    sheet = path.read_text()
    if sheet.count(begin) != 1 or sheet.count(end) != 1 or sheet.index(begin) > sheet.index(end):
        raise SystemExit(f"datasheet_tables: {path} must hold each marker once, begin before end")
    head, rest = sheet.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n\n{text}\n{end}{tail}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="electrical characteristics of the datasheet from a signoff run")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True,
                        help='the run, as in "signoff run signoff/eskarn.toml at commit abc1234, 2026-12-24"')
    parser.add_argument("--limits", default="signoff/eskarn.toml",
                        help="limits file or configuration, whose includes are read from the project's root")
    parser.add_argument("--sheet", default="doc/datasheet.rst")
    parser.add_argument("--model", help="spec/model of the same run, whose corner folders hold command.log")
    parser.add_argument("--package", action="store_true",
                        help="write the package range's table, a line a corner, in place of the characteristics")
    args = parser.parse_args(argv)

    corners, rows = read_limits(args.limits)
    values = read_values(args.values, corners, {row["name"] for row in rows})
    if args.package:
        rewrite(args.sheet, package_block(args.run, corners, rows, values), PACKAGE_BEGIN, PACKAGE_END)
        print(f"datasheet_tables: {len(corners)} package corners from {args.values} into {args.sheet}")
        return 0
    rewrite(args.sheet, block(args.run, corners, rows, values))
    if args.model:
        rewrite(args.sheet, model_block(args.run, corners, args.model, values), MODEL_BEGIN, MODEL_END)
    print(f"datasheet_tables: {len(rows)} rows from {args.values} into {args.sheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
