# ----------------------------------------------------------------------------
# results_table.py  README results table from a sign-off run
# ----------------------------------------------------------------------------

"""Prints each row's worst figure, its corner and its margin to the nearest limit, as a Markdown
table, from the limits files and the values.csv that `signoff run` wrote."""

import argparse
import csv
import math
import pathlib
import sys
import tomllib


class TableError(Exception):
    pass


def read_limits(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    rows = limits.get("spec")
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return rows


def read_values(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{line}: not a number in '{record['value']}'") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{line}: value is not finite")
            values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    return values


def margin(value, low, high):
    gaps = [value - low] if low is not None else []
    gaps += [high - value] if high is not None else []
    return min(gaps)


def limit_text(low, high):
    parts = [f"at least {low:g}"] if low is not None else []
    parts += [f"at most {high:g}"] if high is not None else []
    return ", ".join(parts)


def table(limits, values):
    lines = ["| Row | Limit | Worst | Unit | Where | Margin | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for row in limits:
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise TableError(f"row {row.get('name')} has no limit")
        found = values.get(row["name"], [])
        if not found:
            lines.append(f"| {row['about']} | {limit_text(low, high)} | | {row['unit']} | | | not measured |")
            continue
        worst = min(found, key=lambda item: margin(item[0], low, high))
        lines.append(f"| {row['about']} | {limit_text(low, high)} | {worst[0]:.5g} | {row['unit']} | "
                     f"{worst[1]} | {margin(worst[0], low, high):.4g} | {worst[2]} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="results_table")
    parser.add_argument("limits", nargs="+", help="limits files: the locked one, then the project's own rows")
    parser.add_argument("values", help="values.csv of the run")
    options = parser.parse_args(arguments)
    try:
        rows = [row for path in options.limits for row in read_limits(path)]
        print(table(rows, read_values(options.values)))
    except TableError as error:
        print(f"results_table: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
