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


def read_specs(config):
    """Every [[spec]] table of a configuration and of every file it includes."""
    return read_tables(config, "spec")


def read_tables(config, kind):
    """Every [[KIND]] table of a configuration and of every file it includes."""
    specs = []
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
        specs.extend(data.get(kind, []))

    read(config)
    return specs


def read_rows(config):
    """{row name: (min, max, unit, stretch)} from a configuration and every file it includes."""
    return {spec["name"]: (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))
            for spec in read_specs(config)}


# An ngspice error voids a run, as it does in signoff (these are the error lines of ngspice's own that this
# project's failed runs printed, not all of signoff's patterns); such a run gives no figure here.
NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small")
PRINTED = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_runs(folder, configs):
    """[(row, where, value)] read from the run logs of one bench's folder of a sweep (folder name = bench name),
    for the rows whose figure the bench prints, and the names of the runs that gave no figure. For a row with a
    failed run, signoff keeps no value at all, so the record reads the other runs' figures from their logs."""
    if not folder.is_dir():
        raise ReportError(f"{folder}: no such run folder")
    bench = folder.name
    figures = {spec["name"]: spec["figure"].split(".", 1)[1] for config in configs for spec in read_specs(config)
               if spec.get("figure", "").startswith(bench + ".")}
    if not figures:
        raise ReportError(f"{folder}: no row reads a figure of a bench named {bench}")
    corners = {corner["name"] for config in configs for corner in read_tables(config, "corner")}
    values, failed = [], []
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise ReportError(f"{folder}: no runs")
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise ReportError(f"{log}: missing")
        text = log.read_text(errors="replace")
        corner = max((name for name in corners if run.name == name or run.name.startswith(name + "_")), key=len,
                     default=None)
        if corner is None:
            raise ReportError(f"{run}: the run's name starts with no corner of the configuration")
        where = " ".join(filter(None, [corner, re.sub(r"_?sample_(\d+)$", r" sample \1", run.name[len(corner) + 1:])]))
        if NGSPICE_ERROR.search(text):
            failed.append(where)
            continue
        printed = {name: value for name, value in PRINTED.findall(text)}
        for row, name in figures.items():
            if name not in printed:
                raise ReportError(f"{log}: no value printed for {name}")
            try:
                value = float(printed[name])
            except ValueError:
                raise ReportError(f"{log}: {name} = {printed[name]!r} is not a number") from None
            values.append((row, where, value))
    conditions = {re.sub(r"^\S+ ?|sample \d+$", "", where).strip() for where in
                  [entry[1] for entry in values] + failed}
    if len(conditions) > 1:
        raise ReportError(f"{folder}: the runs are at several conditions ({', '.join(sorted(conditions))}), and which "
                          "run belongs to which row is signoff's to say; read runs of one condition only")
    return values, failed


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


def read_unmeasured(path):
    """The lines of a `signoff sim` output that report runs without a value, as printed."""
    if not path.is_file():
        raise ReportError(f"{path}: no such sweep output")
    lines = path.read_text(errors="replace").splitlines()
    verdicts = [line for line in lines if re.match(r"row \S+, ", line)]
    if not verdicts:
        raise ReportError(f"{path}: no 'row NAME, ...' verdict lines, so it is not the output of a sweep")
    return [line for line in verdicts if re.match(r"row \S+, not measured", line)]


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


def spread(entries):
    """Mean and sample standard deviation of the values of the mismatch samples among (where, value) entries."""
    drawn = [value for where, value in entries if sample_of(where) is not None]
    if len(drawn) < 2:
        raise ReportError(f"{len(drawn)} mismatch sample(s), too few for a standard deviation")
    mean = sum(drawn) / len(drawn)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in drawn) / (len(drawn) - 1))


def summarise(rows, values, by, with_spread=False):
    """Table lines: by 'sample' gives each row's worst and its failing samples, by 'corner' each corner's worst.
    With with_spread, a sample table also gives the mean and the standard deviation of the samples."""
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
            if samples != {None}:
                samples.discard(None)  # a nominal run beside the samples is not one of them
            failing = {sample_of(entry[0]) for entry in failed}
            moments = []
            if with_spread:
                mean, sigma = spread(entries)
                moments = [f"{mean:.4g} {unit}", f"{sigma:.4g} {unit}"]
            lines.append(" | ".join(["", row, limit_text(low, high), str(len(samples)), *moments, f"{worst:.4g} {unit}",
                                     where, str(len(failing)), status, ""]).strip())
        else:
            lines.append(f"| {row} | {key[1]} | {limit_text(low, high)} | {worst:.4g} {unit} | {where} | "
                         f"{len(failed)} of {len(entries)} | {status} |")
    return lines


HEADERS = {
    "sample": ["| Row | Limit | Samples | Worst | Where | Failing samples | Status |",
               "|---|---|---|---|---|---|---|"],
    "corner": ["| Row | Corner | Limit | Worst | Where | Outside | Status |",
               "|---|---|---|---|---|---|---|"],
    "spread": ["| Row | Limit | Samples | Mean | Sigma | Worst | Where | Failing samples | Status |",
               "|---|---|---|---|---|---|---|---|---|"],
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
    parser.add_argument("--runs", type=Path, action="append", default=[],
                        help="a bench's folder of run folders, all at one condition (as in make mc), whose logs give that bench's "
                             "rows in place of the values")
    parser.add_argument("--log", type=Path, action="append", default=[],
                        help="the printed output of a sweep, whose runs without a value are listed")
    parser.add_argument("--every", action="store_true", help="list every figure after the table")
    parser.add_argument("--row", action="append", default=[], help="report this row only (repeat for several)")
    parser.add_argument("--spread", action="store_true",
                        help="with --by sample, the mean and standard deviation of the samples as well")
    parser.add_argument("--section", action="store_true",
                        help="append the report to --output as a section of its own, instead of writing the file")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    if args.spread and args.by != "sample":
        raise ReportError("--spread needs --by sample")
    rows = {}
    for config in args.config:
        rows.update(read_rows(config))
    unknown = [row for row in args.row if row not in rows]
    if unknown:
        raise ReportError(f"--row {', '.join(unknown)}: in no configuration")
    values = [entry for path in args.values for entry in read_values(path)]
    failed_runs = []
    for folder in args.runs:
        found, failed = read_runs(folder, args.config)
        covered = {row for row, _, _ in found}
        values = [entry for entry in values if entry[0] not in covered] + found
        failed_runs += [f"{folder.name} {where}" for where in failed]
    if args.row:
        values = [entry for entry in values if entry[0] in args.row]
        missing = [row for row in args.row if row not in {entry[0] for entry in values}]
        if missing:
            raise ReportError(f"no figure of {', '.join(missing)} in the sweep")
    level = "##" if args.section else "#"
    lines = [f"{level} {args.title}", ""]
    if args.text:
        lines += [args.text, ""]
    lines += [f"Made by `{args.command}` (written by tools/sweep_report.py).", ""]
    lines += HEADERS["spread" if args.spread else args.by] + summarise(rows, values, args.by, args.spread)
    if args.runs:
        lines += ["", f"The rows of {', '.join(folder.name for folder in args.runs)} were read from the runs' logs, "
                  "because signoff keeps no value of a row that has a failed run. Runs with an ngspice error: "
                  + (", ".join(failed_runs) if failed_runs else "none") + "."]
    if args.log:
        unmeasured = [line for path in args.log for line in read_unmeasured(path)]
        lines += ["", f"{level}# Runs without a value", ""]
        lines += [f"- {line}" for line in unmeasured] if unmeasured else ["Every run gave its figures."]
    if args.every:
        lines += ["", f"{level}# Every figure", "", "| Row | Where | Value |", "|---|---|---|"]
        lines += [f"| {row} | {where} | {value:.5g} {rows[row][2]} |" for row, where, value in values]
    text = "\n".join(lines) + "\n"
    if args.section:
        if not args.output.is_file() or not args.output.read_text().startswith("# "):
            raise ReportError(f"{args.output}: no report to append a section to")
        text = args.output.read_text().rstrip("\n") + "\n\n" + text
    args.output.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"sweep_report: {error}")
