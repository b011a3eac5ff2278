#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import model_hand  # noqa: E402

# A stand-in for ngspice that answers each deck of the model bench with a known circuit: the hand case's straight
# lines with A = 1007, output pole 1 MHz, A(s) with poles at 6.9 kHz and 5.6 MHz and a zero at 22 MHz, and a whole
# circuit that gives 11.96 (vsense + code step) with the hand case's steps, 299.0 mV at 25 mV and code 0.
deck = Path(sys.argv[-1])
name = deck.stem
text = deck.read_text()
broken = os.environ.get("FAKE_NGSPICE_BROKEN", "")
if name == broken:
    print("Error: no such vector g_zero")
    sys.exit(0)
vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", text)[-1])
vcm = float(re.findall(r"(?m)^\.param vcm=(\S+)", text)[-1])
line = model_hand.LINE | {"curve_gain": 1007.0}

if name == "sense":
    print("g_zero = 5.0e-01\nf_out = 1.0e+06")
    g, current, n1, out = model_hand.sense_curves(vcm, line)
    np.savetxt("sense_dc.txt", np.column_stack([g, current, g, n1, g, out]))
elif name == "wake":
    print("precharge = 4.0e-07")
elif name == "amp":
    print("g_reference = 0.5\nx_reference = 0.4\ng_preset = 0.5075\nx_preset = 0.4")
    target = np.arange(0.05, vdd - 0.05 + 1e-9, 0.01)
    for level in range(3):
        for index, shift in enumerate((0.0, -15 * line["step_pos"], 15 * line["step_neg"])):
            d = shift - (target - line["gref"]) / line["curve_gain"]
            np.savetxt(f"amp_dc_{level}_{index}.txt",
                       np.column_stack([target, target + d, target, d, target, np.zeros(len(target))]))
    frequency = np.logspace(0, 8, 161)
    s = 2j * math.pi * frequency
    response = 1007 * (1 + s / (2 * math.pi * 22e6)) / ((1 + s / (2 * math.pi * 6.9e3)) * (1 + s / (2 * math.pi * 5.6e6)))
    np.savetxt("amp_ac.txt", np.column_stack([frequency, response.real, response.imag]))
elif name == "bias":
    time = np.arange(0, 2.1e-6 + 1e-12, 1e-9)
    late = np.clip(time - 0.1e-6, 0, None)
    bn = np.where(time > 0.1e-6, 0.5 * (1 - np.exp(-late / 50e-9)), 0.0)
    bp = np.where(time > 0.1e-6, 1.2 - 0.4 * (1 - np.exp(-late / 80e-9)), 1.2)
    gate = np.where(time > 0.5e-6, 0.27 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 100e-9)), 0.0)
    np.savetxt("bias_tran.txt", np.column_stack([time, bn, time, bp, time, gate]))
elif name.startswith("circuit") and name != "circuit_wake":
    code = int(name[len("circuit"):])
    step = line["step_pos"] if code > 0 else line["step_neg"]
    vsense = [float(re.findall(r"(?m)^\.param vcm=\S+ vsense=(\S+)", text)[-1])]
    vsense += [vcm - float(value) for value in re.findall(r"(?m)^alter vrsn dc = (\S+)", text)]
    for index, point in enumerate(vsense, 1):
        out = max(0.0, 11.96 * (point + code * step))
        print(f"vout_{index} = {out:.10e}\nvsense_{index} = {point:.10e}\ng_{index} = {0.5 if out else vdd - 0.01}")
elif name == "circuit_wake":
    time = np.arange(0, 5e-6 + 1e-12, 2e-9)
    enable = np.clip((time - 0.5e-6) / 5e-9, 0, 1) * vdd
    out = np.where(time > 1e-6, 0.299 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.2e-6)), 0.0)
    np.savetxt("circuit_wake.txt", np.column_stack([time, out, time, enable]))
else:
    print(f"Error: the stand-in has no answer for {deck.name}")
