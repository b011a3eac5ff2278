#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]

# The search is the trim bench's own, kept next to it in benches/ where signoff runs the bench.
sys.path.insert(0, str(ROOT / "benches"))
from trimsearch import OFF_TARGET, TARGET, TrimError, check_netlist, find_code, trim_pins  # noqa: E402

COLUMNS = ["part", "code", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "out_mv"]
TITLE = re.compile(r"^\*.*\bsample (\d+)\s*$")


# PARTS


def simulator_init(signoff):
    """The folder of the .spiceinit that loaded the kit's OSDI models for the trim bench's runs."""
    folder = Path(signoff).absolute() / "spice"
    if not (folder / ".spiceinit").is_file():
        raise TrimError(f"{folder} holds no .spiceinit, so ngspice would run without the kit's OSDI models")
    return folder


def sample_folders(signoff):
    """{sample: run folder}, from the title line of each run's header.spice."""
    runs = Path(signoff) / "spec" / "trim"
    if not runs.is_dir():
        raise TrimError(f"{runs} is not a folder, so {signoff} holds no run of the trim bench")
    folders = {}
    for header in sorted(runs.glob("*/header.spice")):
        title = header.read_text().split("\n", 1)[0]
        match = TITLE.match(title)
        if not match:
            raise TrimError(f"the title line of {header} ('{title}') names no mismatch sample")
        sample = int(match[1])
        if sample in folders:
            raise TrimError(f"sample {sample} has two runs, {folders[sample]} and {header.parent}, so its part is ambiguous")
        folders[sample] = header.parent
    if not folders:
        raise TrimError(f"{runs} holds no run folder with a header.spice")
    return folders


def trim_part(part, folder, work):
    """(code, OUT at the code, every code measured) of one part, searched in its own folder under work."""
    if folder is None:
        raise TrimError(f"the runs hold no sample {part}")
    header = (folder / "header.spice").read_text()
    netlist = folder / "cells.spice"
    check_netlist(netlist)
    place = work / f"part_{part}"
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    code, measured = find_code(header, netlist, place)
    return code, measured[code], measured


def run_part(part, folder, work):
    try:
        code, output, measured = trim_part(part, folder, work)
    except (TrimError, OSError) as error:
        print(f"part {part}: error: {error}", file=sys.stderr)
        return part, None, None
    lines = [f"part {part}: code {tried:+d} gives OUT {measured[tried] * 1e3:.3f} mV" for tried in sorted(measured)]
    lines.append(f"part {part}: fuse code {code:+d}, OUT {output * 1e3:.3f} mV")
    if abs(output - TARGET) > OFF_TARGET:
        lines.append(f"part {part}: note, the best code {code:+d} leaves OUT {(output - TARGET) * 1e3:+.1f} mV from the target")
    print("\n".join(lines), file=sys.stderr)
    return part, code, output


# FUSE FILE


def fuse_rows(results):
    for part, code, output in results:
        yield [part, code, *trim_pins(code), f"{output * 1e3:.3f}"]


def write_fuses(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(fuse_rows(results))
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the trim code of each part at the trim condition and write the codes to fuse.")
    parser.add_argument("--signoff", required=True, help="the --out folder of a signoff sim run of the trim bench")
    parser.add_argument("--parts", required=True, type=int, help="parts 1 to N, each the mismatch sample of that number")
    parser.add_argument("--work", required=True, help="folder for each part's decks and logs")
    parser.add_argument("--output", required=True, help="fuse file (CSV) to write")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="parts searched at once")
    args = parser.parse_args(argv)
    if args.parts < 1:
        parser.error("--parts must be 1 or more")
    if args.jobs < 1:
        parser.error("-j must be 1 or more")

    output = Path(args.output)
    output.unlink(missing_ok=True)
    try:
        os.environ["SPICE_USERINIT_DIR"] = str(simulator_init(args.signoff))
        folders = sample_folders(args.signoff)
    except (TrimError, OSError) as error:
        print(f"production_trim: error: {error}", file=sys.stderr)
        return 1
    if extra := sorted(sample for sample in folders if sample > args.parts):
        print(f"production_trim: note, samples {extra[0]} to {extra[-1]} of the runs are not trimmed", file=sys.stderr)

    work = Path(args.work)
    parts = range(1, args.parts + 1)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda part: run_part(part, folders.get(part), work), parts))

    # A fuse file is written only when every part has its code, so that a tester never reads a partial one.
    if missing := [part for part, code, _ in results if code is None]:
        print(f"production_trim: error: no code for part {', '.join(map(str, missing))}; {output} is not written",
              file=sys.stderr)
        return 1
    write_fuses(output, results)
    print(f"production_trim: {len(results)} codes in {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
