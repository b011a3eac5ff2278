#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# A stand-in for ngspice that answers each deck of the model bench with a known circuit: R1 5k, R2 60k, MS with
# gm 100 uS about 5 uA at G = 0.5 V, A = 1007 with poles at 6.9 kHz and 5.6 MHz and a zero at 22 MHz, LSB 0.8 mV
# and 0.9 mV, segments of two LSB, G from 0.2 V to 1.1 V, and a whole circuit that gives 11.96 (vsense + code step),
# 299.0 mV at 25 mV and code 0.
deck = Path(sys.argv[-1])
name = deck.stem
text = deck.read_text()
broken = os.environ.get("FAKE_NGSPICE_BROKEN", "")
if name == broken:
    print("Error: no such vector g_zero")
    sys.exit(0)
vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", text)[-1])
vcm = float(re.findall(r"(?m)^\.param vcm=(\S+)", text)[-1])
STEP_POS, STEP_NEG = 0.8e-3, 0.9e-3


def shift(code):
    return code * (STEP_POS if code > 0 else STEP_NEG)


if name == "sense":
    print("g_zero = 5.0e-01\nf_out = 1.0e+06")
    g = np.round(np.arange(0.1, vdd + 1e-9, 2e-3), 9)
    held = np.clip(5e-6 + 1e-4 * (0.5 - g), 0.0, None)
    free = np.clip((5e-6 + 1e-4 * (0.525 - g)) / 1.5, 0.0, 12e-6)
    np.savetxt("sense_dc.txt", np.column_stack([g, np.full(len(g), 5e-6), g, held, g, 6e4 * held, g, free,
                                                g, 6e4 * free]))
elif name == "wake":
    print("precharge = 4.0e-07")
elif name == "amp":
    for code in (1, 15, -1, -15, 0):
        print(f"d_{'p' if code >= 0 else 'n'}{abs(code)} = {-shift(code):.10e}\ng_{'p' if code >= 0 else 'n'}{abs(code)} = 0.5")
    print("amp_input = 0\nd_cm10 = 0\ng_cm10 = 0.5\nd_cm50 = 0\ng_cm50 = 0.5")
    target = np.arange(0.05, vdd - 0.05 + 1e-9, 0.01)
    np.savetxt("amp_swing.txt", np.column_stack([target, np.clip(target, 0.2, 1.1)]))
    frequency = np.logspace(0, 8, 161)
    s = 2j * math.pi * frequency
    response = 1007 * (1 + s / (2 * math.pi * 22e6)) / ((1 + s / (2 * math.pi * 6.9e3)) * (1 + s / (2 * math.pi * 5.6e6)))
    np.savetxt("amp_ac.txt", np.column_stack([frequency, response.real, response.imag]))
elif name == "preset":
    print("g_landing = 0.5075")
    time = np.arange(0, 2.1e-6 + 1e-12, 1e-9)
    late = np.clip(time - 0.1e-6, 0, None)
    bn = np.where(time > 0.1e-6, 0.5 * (1 - np.exp(-late / 50e-9)), 0.0)
    bp = np.where(time > 0.1e-6, 1.2 - 0.4 * (1 - np.exp(-late / 80e-9)), 1.2)
    np.savetxt("preset_tran.txt", np.column_stack([time, bn, time, bp]))
elif name == "start":
    # END at 0.5 us; X lowest 100 ns later with G at 0.49 V, and 1 uA pushed out of IN_S decaying with 150 ns
    time = np.arange(0, 1.5e-6 + 1e-12, 1e-9)
    late = np.clip(time - 0.5e-6, 0, None)
    x = np.where(time < 0.5e-6, 0.41, 0.4 + 1e-3 * ((late - 0.1e-6) / 10e-9) ** 2)
    g = np.where(time < 0.5e-6, 0.5075, 0.49)
    drawn = np.where(time < 0.5e-6, 0.0, -1e-6 * np.exp(-late / 150e-9))
    np.savetxt("start_tran.txt", np.column_stack([time, g, time, x, time, drawn]))
elif name == "settle":
    # 2 mV of extra offset at END decaying with 150 ns
    time = np.arange(0, 1.5e-6 + 1e-12, 1e-9)
    late = np.clip(time - 0.5e-6, 0, None)
    np.savetxt("settle_tran.txt", np.column_stack([time, np.where(time < 0.5e-6, 0.0, 2e-3 * np.exp(-late / 150e-9))]))
elif name.startswith("circuit") and name != "circuit_wake":
    code = int(name[len("circuit"):])
    vsense = [float(re.findall(r"(?m)^\.param vcm=\S+ vsense=(\S+)", text)[-1])]
    vsense += [vcm - float(value) for value in re.findall(r"(?m)^alter vrsn dc = (\S+)", text)]
    for index, point in enumerate(vsense, 1):
        out = max(0.0, 11.96 * (point + shift(code)))
        print(f"vout_{index} = {out:.10e}\nvsense_{index} = {point:.10e}\ng_{index} = {0.5 if out else vdd - 0.01}")
elif name == "circuit_wake":
    time = np.arange(0, 5e-6 + 1e-12, 2e-9)
    enable = np.clip((time - 0.5e-6) / 5e-9, 0, 1) * vdd
    out = np.where(time > 1e-6, 0.299 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.2e-6)), 0.0)
    np.savetxt("circuit_wake.txt", np.column_stack([time, out, time, enable]))
else:
    print(f"Error: the stand-in has no answer for {deck.name}")
