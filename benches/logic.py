#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
KIT_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
NETLISTS = {
    "rtl": [ROOT / "rtl/ctrl.sv"],
    "routed": [ROOT / "flow/ctrl.routed.v"],
}
BENCHES = {
    "failures": (ROOT / "benches/ctrl_tb.sv", "checks", 128),
    "reset_unknowns": (ROOT / "benches/ctrl_reset_tb.sv", "vectors", 4096),
}


class BenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name, log):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{log}: {len(values)} lines '{name} = N', expected exactly one")
    return int(values[0])


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, KIT_MODELS, "sg13g2_stdcell.v").is_file():
        raise BenchError("PDK_ROOT does not hold the ihp-sg13g2 standard cells' Verilog models")
    NETLISTS["routed"] += [Path(pdk, KIT_MODELS, "sg13g2_stdcell.v"), Path(pdk, KIT_MODELS, "sg13g2_udp.v")]
    for files in NETLISTS.values():
        for path in files:
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)

    totals = {}
    for name, (bench, count_label, least) in BENCHES.items():
        totals[name] = 0
        for netlist, files in NETLISTS.items():
            stem = f"{bench.stem}_{netlist}"
            # The kit's models carry flip-flop timing checks that Icarus cannot read, so specify
            # blocks are dropped: the benches are zero-delay.
            run(["iverilog", "-g2012", "-gno-specify", "-o", str(work / f"{stem}.vvp"), *map(str, files), str(bench)],
                work / f"{stem}.compile.log")
            log = work / f"{stem}.log"
            text = run(["vvp", "-n", str(work / f"{stem}.vvp")], log)
            counted = re.findall(rf"^{count_label}: (\d+)$", text, re.MULTILINE)
            if len(counted) != 1 or int(counted[0]) < least:
                raise BenchError(f"{log}: the bench did not report at least {least} {count_label}")
            value = figure(text, name, log)
            print(f"{netlist} {bench.name}: {value} {name.replace('_', ' ')} in {counted[0]} {count_label}")
            totals[name] += value

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic.py: {error}")
