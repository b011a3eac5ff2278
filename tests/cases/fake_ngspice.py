#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# CANNED OUTPUT FOR THE NAMED DECKS
canned = os.environ.get("FAKE_NGSPICE_LOG")
if canned and Path(sys.argv[-1]).name.startswith(os.environ.get("FAKE_NGSPICE_DECK", "")):
    sys.stdout.write(Path(canned).read_text())
    sys.exit(int(os.environ.get("FAKE_NGSPICE_EXIT", "0")))

# KIT MODELS
# With FAKE_NGSPICE_INIT set, ngspice must be pointed at that .spiceinit folder, as signoff's runs are.
expected = os.environ.get("FAKE_NGSPICE_INIT")
if expected and os.environ.get("SPICE_USERINIT_DIR") != expected:
    print("Error on line 920 or its substitute:\n   unknown model type psp103va")
    sys.exit(1)

# DECK
deck = Path(sys.argv[-1]).read_text()
for needed in (os.environ.get("SIGNOFF_NETLIST", "cells.spice"), "benches/fixture.spice", "sg13g2_stdcell.spice"):
    if not re.search(rf"(?m)^\.include .*{re.escape(needed)}$", deck):
        print(f"Error: the deck does not include {needed}")
        sys.exit(1)
temperature = float(re.findall(r"(?m)^\.temp (\S+)", deck)[-1])
vcm, vsense = map(float, re.search(r"(?m)^\.param vcm=(\S+) vsense=(\S+)$", deck).groups())
pins = {int(bit): level == "{vdd}" for bit, level in re.findall(r"(?m)^vtrim(\d) trim\d_in 0 (\S+)$", deck)}
code = (-1 if pins[4] else 1) * sum(1 << bit for bit in range(4) if pins[bit])

# RESPONSE
# A raw offset of +2.2 mV (plus any alter of vinject) and a PTAT step of 0.86 mV at 25 C, gain 12, output held between 0 V and 1.2 V.
# FAKE_NGSPICE_OFFSETS ("seed:mV,...") gives the raw offset of other seeds, and FAKE_NGSPICE_STEP (mV) another step
# at 25 C.
offsets = {int(seed): float(value) * 1e-3 for seed, value in
           (item.split(":") for item in os.environ.get("FAKE_NGSPICE_OFFSETS", "").split(",") if item)}
seed = int(re.search(r"(?m)^\.option .*\bseed=(\d+)", deck)[1])
offset = offsets.get(seed, 2.2e-3)
step = float(os.environ.get("FAKE_NGSPICE_STEP", "0.86")) * 1e-3 * (temperature + 273.15) / 298.15
control = deck.split(".control", 1)[1]
for line in control.splitlines():
    if match := re.match(r"alter vrsn dc = (\S+)$", line):
        vsense = vcm - float(match[1])
    elif match := re.match(r"alter vinject dc = (\S+)$", line):
        offset += float(match[1])
    elif match := re.match(r"print (vout_\d+) (vsense_\d+)$", line):
        print(f"{match[1]} = {min(1.2, max(0.0, 12 * (vsense + offset + step * code))):.10e}")
        # With FAKE_NGSPICE_NOTES set, a note on stderr lands inside the line, as ngspice's gmin notes can.
        if os.environ.get("FAKE_NGSPICE_NOTES"):
            sys.stdout.write("v")
            sys.stdout.flush()
            sys.stderr.write("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
            sys.stderr.flush()
            print(f"{match[2][1:]} = {vsense:.10e}", flush=True)
        else:
            print(f"{match[2]} = {vsense:.10e}")
