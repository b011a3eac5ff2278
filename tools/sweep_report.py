#!/usr/bin/env python3
"""Summarise the figures of a long `signoff sim` sweep (make mc, make crossings) against the rows' limits, as a
Markdown table for doc/."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ReportError(Exception):
    pass


def read_rows(config):
    """{row name: (min, max, unit, stretch)} from a configuration and every file it includes."""
    rows = {}
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise ReportError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{path}: {error}") from error
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(ROOT / include)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))

    read(config)
    return rows


def read_values(path):
    """[(row, where, value)] from signoff's values.csv."""
    if not path.is_file():
        raise ReportError(f"{path}: no values (did the sweep run?)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: not a values table (columns row, where, value)")
        values = []
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise ReportError(f"{path}:{number}: value {line['value']!r} is not a number") from error
            if math.isnan(value):
                raise ReportError(f"{path}:{number}: value is NaN")
            values.append((line["row"], line["where"], value))
    if not values:
        raise ReportError(f"{path}: no figures")
    return values


def fails(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def distance(value, low, high):
    """How far inside its limits a value lies; negative outside. The worst value has the least."""
    margins = [value - low if low is not None else math.inf, high - value if high is not None else math.inf]
    return min(margins)


def corner_of(where):
    return where.split()[0]


def sample_of(where):
    match = re.search(r"\bsample (\d+)\b", where)
    return int(match.group(1)) if match else None


def limit_text(low, high):
    parts = ([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else [])
    return ", ".join(parts)


def summarise(rows, values, by):
    """Table lines: by 'sample' gives each row's worst and its failing samples, by 'corner' each corner's worst."""
    grouped = defaultdict(list)
    for row, where, value in values:
        if row not in rows:
            raise ReportError(f"row {row} of the values is in no configuration")
        key = (row, corner_of(where)) if by == "corner" else (row,)
        grouped[key].append((where, value))
    lines = []
    for key in sorted(grouped, key=lambda item: (list(rows).index(item[0]),) + item[1:]):
        row = key[0]
        low, high, unit, stretch = rows[row]
        entries = grouped[key]
        where, worst = min(entries, key=lambda entry: distance(entry[1], low, high))
        failed = [entry for entry in entries if fails(entry[1], low, high)]
        status = "met" if not failed else ("missed (stretch)" if stretch else "missed")
        if by == "sample":
            samples = {sample_of(entry[0]) for entry in entries}
            failing = {sample_of(entry[0]) for entry in failed}
            lines.append(f"| {row} | {limit_text(low, high)} | {len(samples)} | {worst:.4g} {unit} | {where} | "
                         f"{len(failing)} | {status} |")
        else:
            lines.append(f"| {row} | {key[1]} | {limit_text(low, high)} | {worst:.4g} {unit} | {where} | "
                         f"{len(failed)} of {len(entries)} | {status} |")
    return lines


HEADERS = {
    "sample": ["| Row | Limit | Samples | Worst | Where | Failing samples | Status |",
               "|---|---|---|---|---|---|---|"],
    "corner": ["| Row | Corner | Limit | Worst | Where | Outside | Status |",
               "|---|---|---|---|---|---|---|"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, action="append", required=True,
                        help="a configuration the sweep ran (repeat for several)")
    parser.add_argument("--values", type=Path, action="append", required=True, help="values.csv of the sweep")
    parser.add_argument("--by", choices=["sample", "corner"], required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the values")
    parser.add_argument("--text", default="", help="a paragraph before the table")
    parser.add_argument("--every", action="store_true", help="list every figure after the table")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    rows = {}
    for config in args.config:
        rows.update(read_rows(config))
    values = [entry for path in args.values for entry in read_values(path)]
    lines = [f"# {args.title}", ""]
    if args.text:
        lines += [args.text, ""]
    lines += [f"Made by `{args.command}` (written by tools/sweep_report.py).", ""]
    lines += HEADERS[args.by] + summarise(rows, values, args.by)
    if args.every:
        lines += ["", "## Every figure", "", "| Row | Where | Value |", "|---|---|---|"]
        lines += [f"| {row} | {where} | {value:.5g} {rows[row][2]} |" for row, where, value in values]
    args.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"sweep_report: {error}")
