#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# A stand-in for ngspice that answers each deck of the model bench with a known circuit: R1 5 kohm, R2/R1 12,
# Rt 15 kohm, output pole 1 MHz, A0 1007 with poles at 6.9 kHz and 5.6 MHz and a zero at 22 MHz, no offset,
# trim steps 0.8 mV and 0.9 mV, and a whole circuit that settles at 299.0 mV.
deck = Path(sys.argv[-1])
name = deck.stem
text = deck.read_text()
broken = os.environ.get("FAKE_NGSPICE_BROKEN", "")
if name == broken:
    print("Error: no such vector g_zero")
    sys.exit(0)
vdd = float(re.findall(r"(?m)^\.param vdd=(\S+)", text)[-1])

if name == "sense":
    print("g_zero = 5.0e-01\nout_zero = 3.0e-01\ni_zero = -5.0e-06")
    print(f"i_low = {-5e-6 - 0.005 / 15000:.10e}\ni_high = {-5e-6 + 0.005 / 15000:.10e}\nf_out = 1.0e+06")
elif name == "wake":
    print("precharge = 4.0e-07")
elif name == "amp":
    print("d_0 = 0.0\ng_0 = 0.5\nx_0 = 0.4\nd_1 = -1.2e-02\ng_1 = 0.5\nx_1 = 0.4\nd_2 = 1.35e-02\ng_2 = 0.5\nx_2 = 0.4")
    print("g_preset = 0.5075\nx_preset = 0.4")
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
elif name == "circuit":
    print("vout_1 = 2.99e-01\nvsense_1 = 2.5e-02")
elif name == "circuit_wake":
    time = np.arange(0, 5e-6 + 1e-12, 2e-9)
    enable = np.clip((time - 0.5e-6) / 5e-9, 0, 1) * vdd
    out = np.where(time > 1e-6, 0.299 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.2e-6)), 0.0)
    np.savetxt("circuit_wake.txt", np.column_stack([time, out, time, enable]))
else:
    print(f"Error: the stand-in has no answer for {deck.name}")
