#!/usr/bin/env python3
# Generates the datasheet's typical curves, doc/datasheet-*.png, from the run folders of a sign-off run
# (`signoff run signoff/caelis.toml`), in which the gain, stab, dac and wake decks write their curves, from its
# values.csv, and from a run of the events deck.
import argparse
import csv
import math
import sys
from pathlib import Path

WIDTH, HEIGHT, DPI = 6.0, 3.4, 100
NOMINAL_GAIN = 12.0
LOOP_TOP_HZ = 1e8


class PlotError(Exception):
    pass


# READING


def read_table(path, columns):
    """The named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise PlotError(f"{path} is missing: the sign-off run did not write it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds no data")
    header = lines[0]
    if missing := [name for name in columns if name not in header]:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise PlotError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        for name in columns:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise PlotError(f"{path} line {number}: '{row[header.index(name)]}' is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path} line {number}: {name} is {value}")
            table[name].append(value)
    return table


def read_printed(path, columns):
    """The named columns of an ngspice 'print ... > file' table: a line 'Index NAME ...', then one row a line."""
    if not path.is_file():
        raise PlotError(f"{path} is missing: the sign-off run did not write it")
    header, table = None, {name: [] for name in columns}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if fields[:1] == ["Index"]:
            header = fields
            if missing := [name for name in columns if name not in header]:
                raise PlotError(f"{path} has no column {', '.join(missing)}")
        elif header and fields and fields[0].isdigit():
            if len(fields) != len(header):
                raise PlotError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
            for name in columns:
                try:
                    table[name].append(float(fields[header.index(name)]))
                except ValueError:
                    raise PlotError(f"{path} line {number}: '{fields[header.index(name)]}' is not a number") from None
    if header is None or not table[columns[0]]:
        raise PlotError(f"{path} holds no printed table")
    return table


def run_folders(run, bench, prefix):
    folders = sorted(path for path in (run / "spec" / bench).glob(prefix + "*") if path.is_dir())
    if not folders:
        raise PlotError(f"{run / 'spec' / bench} has no run folder {prefix}*")
    return folders


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise PlotError(f"{path} has no rows with the columns row, where and value")
    return rows


def row_values(rows, name, where_prefix=""):
    values = []
    for row in rows:
        if row["row"] == name and row["where"].startswith(where_prefix):
            try:
                values.append(float(row["value"]))
            except ValueError:
                raise PlotError(f"values.csv: {name} at '{row['where']}' is '{row['value']}', not a number") from None
    if not values:
        raise PlotError(f"values.csv has no value of {name} at '{where_prefix}*'")
    return values


def label(folder):
    """'VCM 0.95 V' and the like, from a run folder's name such as tt_vcm_0.95_vsense_0.01."""
    parts = folder.name.split("_")
    words = []
    for key, unit, scale in (("vcm", "V", 1), ("vsense", "mV", 1000)):
        if key in parts:
            value = parts[parts.index(key) + 1]
            words.append(f"{key.upper()} {value if value == 'vdd' else f'{float(value) * scale:g}'} {unit}")
    return ", ".join(words).replace("VCM vdd V", "VCM = VDDA").replace("VSENSE", "Vsense")


# PLOTS


def figure(title, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axis.set_title(f"{title}\n({source})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=8)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    import matplotlib.pyplot as plt
    plt.close(fig)
    print(f"datasheet: wrote {path}")


def transfer(run, source, output):
    fig, axis = figure("Transfer and gain error at tt, code 0", source)
    error_axis = axis.twinx()
    for folder in run_folders(run, "gain", "tt_"):
        table = read_table(folder / "transfer.txt", ["vin", "vout"])
        vin = [value * 1e3 for value in table["vin"]]
        vout = [value * 1e3 for value in table["vout"]]
        line, = axis.plot(vin, vout, label=f"OUT, {label(folder)}")
        error = [(out / (NOMINAL_GAIN * inp) - 1) * 100 for inp, out in zip(vin, vout)]
        error_axis.plot(vin, error, linestyle="--", color=line.get_color(), label=f"OUT/(12 Vsense) - 1, {label(folder)}")
    axis.set_xlabel("Vsense (mV)", fontsize=8)
    axis.set_ylabel("OUT (mV)", fontsize=8)
    error_axis.set_ylabel("error against 12 Vsense (%)", fontsize=8)
    error_axis.tick_params(labelsize=8)
    lines = axis.get_legend_handles_labels()
    dashed = error_axis.get_legend_handles_labels()
    axis.legend(lines[0] + dashed[0], lines[1] + dashed[1], fontsize=6, loc="center right")
    save(fig, output)


def loop(run, source, output):
    fig, axis = figure("Sense-loop gain and phase at tt", source)
    phase_axis = axis.twinx()
    for folder in run_folders(run, "stab", "tt_"):
        table = read_table(folder / "loop.txt", ["frequency", "loop_db", "loop_deg"])
        shown = [index for index, frequency in enumerate(table["frequency"]) if frequency <= LOOP_TOP_HZ]
        table = {name: [values[index] for index in shown] for name, values in table.items()}
        line, = axis.semilogx(table["frequency"], table["loop_db"], label=label(folder))
        phase_axis.semilogx(table["frequency"], table["loop_deg"], linestyle="--", color=line.get_color())
    axis.axhline(0, color="black", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("loop gain (dB), solid", fontsize=8)
    phase_axis.set_ylabel("phase (deg), dashed", fontsize=8)
    phase_axis.tick_params(labelsize=8)
    axis.legend(fontsize=6, loc="lower left")
    save(fig, output)


def wake(run, source, output):
    fig, axis = figure("Wake-up at 25 mV, code 0, tt", source)
    for folder in run_folders(run, "wake", "tt_vcm_"):
        table = read_table(folder / "wake_code0.txt", ["time", "v(en)", "v(out)"])
        time = [value * 1e6 for value in table["time"]]
        axis.plot(time, [value * 1e3 for value in table["v(out)"]], label=f"OUT, {label(folder)}")
    axis.plot(time, [value * 1e3 / 4 for value in table["v(en)"]], color="grey", linewidth=0.8, label="EN (scaled 1/4)")
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("OUT (mV)", fontsize=8)
    axis.legend(fontsize=6, loc="lower right")
    save(fig, output)


def dac(run, source, output):
    fig, axis = figure("Trim steps between adjacent codes, tt, VCM 1.1 V, each sample", source)
    folders = run_folders(run, "dac", "tt_vcm_1.1_sample_")
    for folder in folders:
        table = read_printed(folder / "codes.txt", ["codes", "offset_mv"])
        if table["codes"] != [float(code) for code in range(-15, 16)]:
            raise PlotError(f"{folder / 'codes.txt'} does not run over the codes -15 to +15")
        offsets = table["offset_mv"]
        steps = [high - low for low, high in zip(offsets, offsets[1:])]
        axis.plot([code + 0.5 for code in range(-15, 15)], steps, color="tab:blue", linewidth=0.6, alpha=0.6)
    axis.axhline(1.0, color="tab:red", linewidth=0.6)
    axis.axhline(0.0, color="black", linewidth=0.6)
    axis.set_xlabel("between codes (step from code k to k + 1 at k + 0.5)", fontsize=8)
    axis.set_ylabel("step, input-referred (mV)", fontsize=8)
    axis.set_ylim(-0.1, 1.2)
    axis.text(0.02, 0.06, f"{len(folders)} mismatch samples; limits 0 mV and 1.0 mV", transform=axis.transAxes, fontsize=7)
    save(fig, output)


def offset(run, source, output):
    rows = read_values(run)
    fig, axis = figure("Input offset before trim (tt) and after trim (every corner), each sample", source)
    groups = [("offset_untrimmed", "before trim, code 0"), ("offset_trimmed", "after trim, code held")]
    for position, (name, text) in enumerate(groups):
        values = row_values(rows, name)
        spread = [position + 0.3 * ((index * 0.618) % 1 - 0.5) for index in range(len(values))]
        axis.plot(spread, values, "o", markersize=2.5, label=f"{text} ({len(values)} runs)")
    axis.axhline(12, color="tab:red", linewidth=0.6)
    axis.axhline(-12, color="tab:red", linewidth=0.6)
    axis.axhline(3, color="tab:green", linewidth=0.6)
    axis.axhline(-3, color="tab:green", linewidth=0.6)
    axis.set_xticks([0, 1], [text for _, text in groups], fontsize=8)
    axis.set_ylabel("input offset (mV)", fontsize=8)
    axis.legend(fontsize=6, loc="upper right")
    save(fig, output)


def events(run, source, output):
    fig, axis = figure("Trim code 0 to +15 and back while enabled, then EN low for 5 ns, tt, 25 mV", source)
    folders = run_folders(run, "events", "tt")
    table = read_table(folders[0] / "events.txt", ["time", "v(en)", "v(out)"])
    time = [value * 1e6 for value in table["time"]]
    axis.plot(time, [value * 1e3 for value in table["v(out)"]], label="OUT")
    axis.plot(time, [value * 1e3 / 4 for value in table["v(en)"]], color="grey", linewidth=0.8, label="EN (scaled 1/4)")
    for moment, text in ((5, "code +15"), (10, "code 0"), (15, "EN glitch")):
        axis.axvline(moment, color="black", linewidth=0.5, linestyle=":")
        axis.text(moment + 0.1, 30, text, fontsize=7)
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_ylabel("OUT (mV)", fontsize=8)
    axis.legend(fontsize=6, loc="upper right")
    save(fig, output)


def main():
    parser = argparse.ArgumentParser(description="Typical curves of the datasheet from a sign-off run")
    parser.add_argument("--run", type=Path, required=True, help="the run's folder, e.g. build/signoff/caelis")
    parser.add_argument("--events", type=Path, required=True,
                        help="the folder of a `signoff sim CONFIG events` run, which no sign-off row reads")
    parser.add_argument("--source", required=True, help="what the curves come from, e.g. 'schematic, drawn core extracted'")
    parser.add_argument("--output", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    try:
        if not (arguments.run / "spec").is_dir():
            raise PlotError(f"{arguments.run} holds no spec folder of a sign-off run")
        arguments.output.mkdir(parents=True, exist_ok=True)
        for name, plot in (("transfer", transfer), ("loop", loop), ("wake", wake), ("dac", dac), ("offset", offset)):
            plot(arguments.run, arguments.source, arguments.output / f"datasheet-{name}.png")
        events(arguments.events, arguments.source, arguments.output / "datasheet-events.png")
    except PlotError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
