#!/usr/bin/env python3
import argparse
import csv
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]

# The search is the trim bench's own, kept next to it in benches/ where signoff runs the bench.
sys.path.insert(0, str(ROOT / "benches"))
from trimsearch import CODES, TARGET, TrimError, check_netlist, search_code, trim_condition, trim_pins  # noqa: E402

COLUMNS = ["part", "code", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "out_mv", "residual_mv", "result", "reason"]
TITLE = re.compile(r"^\*.*\bsample (\d+)\s*$")
LIMITS = ROOT / "signoff" / "caelis.limits.toml"

# REJECT RULE
GAIN = 12.0
RANGE_TOP = 0.6    # top of the specification's output range
CLIP_BAND = 0.006  # 1 % of that range, at either end
FLAT_RISE = 0.1e-3  # input-referred, from the code below to the code above

# A working DAC moves OUT by about 20 mV over the two steps round the code, and a clipped output by microvolts, so
# FLAT_RISE only has to sit well between them. SLACK keeps a part whose residual is exactly at the limit, which the
# floating-point difference can push a few femtovolts past it, and stays far below the microvolt that the file shows.
SLACK = 1e-9


# PARTS


def simulator_init(signoff):
    """The folder of the .spiceinit that loaded the kit's OSDI models for the trim bench's runs."""
    folder = Path(signoff).absolute() / "spice"
    if not (folder / ".spiceinit").is_file():
        raise TrimError(f"{folder} holds no .spiceinit, so ngspice would run without the kit's OSDI models")
    return folder


def sample_folders(signoff, condition=None):
    """{sample: run folder}, from the title line of each run's header.spice; with a condition ("tt vcm=1.1"), only the
    runs whose title is that condition and a sample."""
    runs = Path(signoff) / "spec" / "trim"
    if not runs.is_dir():
        raise TrimError(f"{runs} is not a folder, so {signoff} holds no run of the trim bench")
    folders = {}
    for header in sorted(runs.glob("*/header.spice")):
        title = header.read_text().split("\n", 1)[0]
        if condition is not None and not re.fullmatch(rf"\* {re.escape(condition)} sample \d+\s*", title):
            continue
        match = TITLE.match(title)
        if not match:
            raise TrimError(f"the title line of {header} ('{title}') names no mismatch sample")
        sample = int(match[1])
        if sample in folders:
            raise TrimError(f"sample {sample} has two runs, {folders[sample]} and {header.parent}, so its part is ambiguous")
        folders[sample] = header.parent
    if not folders:
        raise TrimError(f"{runs} holds no run folder with a header.spice"
                        + (f" whose title is '{condition} sample N'" if condition is not None else ""))
    return folders


def residual_limit(path):
    """Half the largest step that the trim_step row allows, in volts."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"the limits file {path} can't be read: {error}") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == "trim_step"]
    if len(found) != 1:
        raise TrimError(f"the limits file {path} holds {len(found)} trim_step rows, not one")
    row = found[0]
    limit = row.get("max")
    if row.get("unit") != "mV" or isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
        raise TrimError(f"the trim_step row of {path} gives no positive max in mV")
    return limit * 1e-3 / 2


def trim_part(part, folder, work):
    """(code, every code measured) of one part, searched in its own folder under work, with both neighbours of the code."""
    if folder is None:
        raise TrimError(f"the runs hold no sample {part}")
    header = (folder / "header.spice").read_text()
    netlist = folder.absolute() / "cells.spice"
    check_netlist(netlist)
    place = work / f"part_{part}"
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    # The trim bench's own search in the same run folder is read back wherever its deck is the same, so the part is
    # searched once per sign-off rather than again here.
    measure = trim_condition(header, netlist, place, earlier=folder)
    code, measured = search_code(measure)
    for neighbour in (code - 1, code + 1):
        if neighbour in CODES and neighbour not in measured:
            measured[neighbour] = measure(neighbour)
    return code, measured


def residual(output):
    return (output - TARGET) / GAIN


def reject_reasons(code, measured, limit):
    """[(reason, detail)] against fusing the code, empty for a part to fuse."""
    output = measured[code]
    reasons = []

    if abs(residual(output)) > limit + SLACK:
        reasons.append(("residual too large",
                        f"residual {residual(output) * 1e3:+.3f} mV is more than {limit * 1e3:g} mV"))

    if output <= CLIP_BAND:
        reasons.append(("output clipped", f"OUT {output * 1e3:.3f} mV is at 0 V ({CLIP_BAND * 1e3:g} mV or less)"))
    elif output >= RANGE_TOP - CLIP_BAND:
        reasons.append(("output clipped", f"OUT {output * 1e3:.3f} mV is at the top of the output range "
                                          f"({(RANGE_TOP - CLIP_BAND) * 1e3:g} mV or more)"))

    below = code - 1 if code - 1 in CODES else code
    above = code + 1 if code + 1 in CODES else code
    if below not in measured or above not in measured:
        raise TrimError(f"OUT was not measured at codes {below:+d} and {above:+d}, so the step round code {code:+d} is unknown")
    rise = measured[above] - measured[below]
    if rise / GAIN < FLAT_RISE:
        reasons.append(("output flat", f"OUT rises {rise * 1e3:.3f} mV from code {below:+d} to {above:+d}, "
                                       f"less than {FLAT_RISE * GAIN * 1e3:g} mV"))
    return reasons


def run_part(part, folder, work, limit):
    """(part, code, OUT at the code, reasons to reject), with no code for a part that failed."""
    try:
        code, measured = trim_part(part, folder, work)
        reasons = reject_reasons(code, measured, limit)
    except (TrimError, OSError) as error:
        print(f"part {part}: error: {error}", file=sys.stderr)
        return part, None, None, None
    output = measured[code]
    lines = [f"part {part}: code {tried:+d} gives OUT {measured[tried] * 1e3:.3f} mV" for tried in sorted(measured)]
    if reasons:
        lines.append(f"part {part}: reject at code {code:+d}: " + "; ".join(detail for _, detail in reasons))
    else:
        lines.append(f"part {part}: fuse code {code:+d}, OUT {output * 1e3:.3f} mV, residual {residual(output) * 1e3:+.3f} mV")
    print("\n".join(lines), file=sys.stderr)
    return part, code, output, reasons


# FUSE FILE


def fuse_rows(results):
    for part, code, output, reasons in results:
        yield [part, code, *trim_pins(code), f"{output * 1e3:.3f}", f"{residual(output) * 1e3:.3f}",
               "reject" if reasons else "fuse", "; ".join(reason for reason, _ in reasons)]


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
    parser.add_argument("--condition", help="take only the runs titled CONDITION sample N, as 'tt vcm=1.1' of a whole "
                                            "sign-off run that also holds other corners")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="parts searched at once")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file whose trim_step row sets the residual limit")
    args = parser.parse_args(argv)
    output = Path(args.output)
    output.unlink(missing_ok=True)
    if args.parts < 1:
        parser.error("--parts must be 1 or more")
    if args.jobs < 1:
        parser.error("-j must be 1 or more")

    try:
        limit = residual_limit(args.limits)
        os.environ["SPICE_USERINIT_DIR"] = str(simulator_init(args.signoff))
        folders = sample_folders(args.signoff, args.condition)
    except (TrimError, OSError) as error:
        print(f"production_trim: error: {error}", file=sys.stderr)
        return 1
    if extra := sorted(sample for sample in folders if sample > args.parts):
        print(f"production_trim: note, samples {extra[0]} to {extra[-1]} of the runs are not trimmed", file=sys.stderr)

    work = Path(args.work)
    parts = range(1, args.parts + 1)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda part: run_part(part, folders.get(part), work, limit), parts))

    # A fuse file is written only when every part has its code, so that a tester never reads a partial one.
    if missing := [part for part, code, _, _ in results if code is None]:
        print(f"production_trim: error: no code for part {', '.join(map(str, missing))}; {output} is not written",
              file=sys.stderr)
        return 1
    write_fuses(output, results)

    # Rejected parts keep their rows, so that the test floor sees them, and still fail the run.
    if rejected := [(part, reasons) for part, _, _, reasons in results if reasons]:
        for part, reasons in rejected:
            print(f"production_trim: part {part} rejected: {'; '.join(reason for reason, _ in reasons)}", file=sys.stderr)
        print(f"production_trim: error: {len(rejected)} of {len(results)} parts rejected; every row is in {output}",
              file=sys.stderr)
        return 1
    print(f"production_trim: {len(results)} parts to fuse in {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
