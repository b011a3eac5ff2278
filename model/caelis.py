import json
import math
from pathlib import Path

import numpy as np

CODES = range(-15, 16)
SETTLE_BAND = 0.01  # wake-up ends at the last exit from 1 % of the final output

# PARAMETERS
# name: (least, greatest, unit), all finite numbers
RANGES = {
    "gain_ratio": (8.0, 16.0, "V/V"),              # R2/R1 with the rppd bias, sense cell
    "r1_ohm": (2e3, 1e4, "ohm"),
    "source_ohm": (0.0, 1e3, "ohm"),               # bench shunt source on RSP
    "ms_transresistance_ohm": (2e3, 1e6, "ohm"),   # -dG/dI of MS and R1 with N1 free
    "output_pole_hz": (1e4, 1e9, "Hz"),            # R2 and the load on OUT
    "amp_gain": (10.0, 1e8, "V/V"),                # DC, from IN_S - IN_R to G
    "amp_pole1_hz": (1.0, 1e9, "Hz"),
    "amp_pole2_hz": (1.0, 1e10, "Hz"),
    "amp_zero_hz": (-1e11, 1e11, "Hz"),            # positive: left half plane
    "offset_v": (-0.05, 0.05, "V"),                # IN_S - IN_R at the reference point, code 0
    "dac_step_pos_v": (1e-5, 5e-3, "V"),           # input-referred step, codes +1 to +15
    "dac_step_neg_v": (1e-5, 5e-3, "V"),           # codes -1 to -15
    "reference_vsense_v": (0.0, 0.1, "V"),
    "reference_current_a": (0.0, 5e-5, "A"),
    "g_reference_v": (0.0, 2.0, "V"),
    "x_reference_v": (0.0, 2.0, "V"),
    "g_preset_v": (0.0, 2.0, "V"),
    "x_preset_v": (0.0, 2.0, "V"),
    "bias_start_s": (0.0, 1e-5, "s"),
    "precharge_s": (0.0, 1e-5, "s"),
    "dac_start_s": (0.0, 1e-5, "s"),
}


class ModelError(Exception):
    pass


def check_parameters(values, origin="the parameters"):
    if not isinstance(values, dict):
        raise ModelError(f"{origin} are not a table of names and values")
    missing = [name for name in RANGES if name not in values]
    if missing:
        raise ModelError(f"{origin} lack {', '.join(missing)}")
    checked = {}
    for name, (least, greatest, unit) in RANGES.items():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{name} in {origin} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"{name} in {origin} is {value}, not a finite number")
        if not least <= value <= greatest:
            raise ModelError(f"{name} in {origin} is {value:g} {unit}, outside {least:g} to {greatest:g}")
        checked[name] = float(value)
    if abs(checked["amp_zero_hz"]) < 1e3:
        raise ModelError(f"amp_zero_hz in {origin} is {checked['amp_zero_hz']:g} Hz, too near the origin")
    if checked["ms_transresistance_ohm"] <= checked["r1_ohm"]:
        raise ModelError(f"ms_transresistance_ohm in {origin} is not above r1_ohm")
    return checked


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"the parameter file {path} does not exist") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"the parameter file {path} is not JSON ({error})") from None
    return check_parameters(values, str(path))


# DC TRANSFER

def trim_pins(code):
    if code not in CODES:
        raise ModelError(f"trim code {code} is outside -15 to +15")
    return [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in (3, 2, 1, 0)]


def input_offset(p, code):
    """Amplifier input offset (IN_S - IN_R) at the reference G level; positive codes lower it."""
    trim_pins(code)
    step = p["dac_step_pos_v"] if code > 0 else p["dac_step_neg_v"]
    return p["offset_v"] - code * step


def feedback_factor(p):
    """N1 over G with N1 free: the share of a G change that reaches R1."""
    return p["r1_ohm"] / p["ms_transresistance_ohm"]


def loop_gain(p):
    return p["amp_gain"] * feedback_factor(p)


def settled_current(p, vsense, code=0):
    """Current in R1 and MS with the loop settled.

    The amplifier holds G = Gref - A (d - Vos) with d = N1 - RSN, and MS and R1 give
    G = Gref - Rt (I - Iref) - Rs I, where Rt is the transresistance and Rs the shunt's
    source on RSP. N1 = RSP - R1 I and RSP = vcm - Rs I.
    """
    gain = p["amp_gain"]
    r1, rs, rt = p["r1_ohm"], p["source_ohm"], p["ms_transresistance_ohm"]
    numerator = gain * (vsense - input_offset(p, code)) + rt * p["reference_current_a"]
    return max(0.0, numerator / (rt + rs + gain * (r1 + rs)))


def settled_out(p, vsense, code=0):
    return p["gain_ratio"] * p["r1_ohm"] * settled_current(p, vsense, code)


def closed_loop_gain(p):
    """Slope of OUT against the shunt voltage."""
    gain = p["amp_gain"]
    r1, rs, rt = p["r1_ohm"], p["source_ohm"], p["ms_transresistance_ohm"]
    return p["gain_ratio"] * r1 * gain / (rt + rs + gain * (r1 + rs))


# AMPLIFIER

def amplifier_response(p, frequency):
    """A(jf) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zero, pole1, pole2 = (2 * np.pi * p[name] for name in ("amp_zero_hz", "amp_pole1_hz", "amp_pole2_hz"))
    return p["amp_gain"] * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def amplifier_states(p):
    """A(s) in modal form, one state a pole in volts of G: x' = a x + b u, dG = c x."""
    zero, pole1, pole2 = (2 * np.pi * p[name] for name in ("amp_zero_hz", "amp_pole1_hz", "amp_pole2_hz"))
    if math.isclose(pole1, pole2, rel_tol=1e-6):
        raise ModelError("the amplifier's two poles coincide, which the modal form can't hold")
    product = p["amp_gain"] * pole1 * pole2
    residue1 = product * (1 - pole1 / zero) / (pole2 - pole1)
    residue2 = product * (1 - pole2 / zero) / (pole1 - pole2)
    return np.diag([-pole1, -pole2]), np.array([residue1, residue2]), np.ones(2)


def matrix_exponential(matrix):
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def first_order(start, final, tau, time):
    return final + (start - final) * np.exp(-np.asarray(time) / tau)


# WAKE-UP

def wake(p, vsense, code=0, stop=5e-6, step=1e-9):
    """OUT against time from the EN edge at t = 0. Returns (time, out)."""
    time = np.arange(0.0, stop + step / 2, step)
    out = np.zeros_like(time)
    tau_out = 1 / (2 * np.pi * p["output_pole_hz"])
    r1, rs, rt = p["r1_ohm"], p["source_ohm"], p["ms_transresistance_ohm"]
    scale = p["gain_ratio"] * r1
    reference = p["reference_current_a"]

    def current(g_change):
        return max(0.0, (rt * reference - g_change) / (rt + rs))

    # PRECHARGE
    # G sits at its preset once the bias is up, and OUT follows through the output pole.
    bias_up = p["bias_start_s"]
    release = max(p["precharge_s"], bias_up)
    preset_out = scale * current(p["g_preset_v"] - p["g_reference_v"])
    during = (time >= bias_up) & (time < release)
    out[during] = first_order(0.0, preset_out, tau_out, time[during] - bias_up)
    level = float(first_order(0.0, preset_out, tau_out, release - bias_up))

    # At the release the Miller capacitor carries an X error straight onto G, because
    # it is much larger than the G node's own capacitance.
    g_start = p["g_preset_v"] - p["g_reference_v"] - (p["x_preset_v"] - p["x_reference_v"])

    # LOOP AFTER RELEASE
    # states: amplifier (2), OUT; input u = -(d - Vos) with d = vsense - (R1 + Rs) I
    a, b, c = amplifier_states(p)
    transfer = 1 / (rt + rs)                      # -dI/dG
    system = np.zeros((3, 3))
    system[:2, :2] = a + np.outer(b, c) * (-(r1 + rs) * transfer)
    system[2, :2] = -scale * transfer * c / tau_out
    system[2, 2] = -1 / tau_out
    after = time >= release
    if after.any():
        untrimmed = input_offset(p, 0)
        trimmed = input_offset(p, code)
        dac_on = max(p["dac_start_s"], release)

        def forcing(offset):
            drive = offset - vsense + (r1 + rs) * transfer * rt * reference
            return np.array([b[0] * drive, b[1] * drive, scale * transfer * rt * reference / tau_out])

        state = np.zeros(3)
        dc_gain = c @ np.linalg.solve(-a, b)
        state[:2] = np.linalg.solve(-a, b) * g_start / dc_gain
        state[2] = level
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = system * step
        transition = None
        offset = None
        for index in np.nonzero(after)[0]:
            out[index] = state[2]
            wanted = trimmed if time[index] >= dac_on else untrimmed
            if wanted != offset:
                offset = wanted
                augmented[:3, 3] = forcing(offset) * step
                transition = matrix_exponential(augmented)
            state = transition[:3, :3] @ state + transition[:3, 3]
    return time, np.maximum(out, 0.0)


def wake_time(time, out, final=None, start=0.0, band=SETTLE_BAND):
    """Time from start to the last exit of OUT from the band round its final value."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(time) != len(out) or len(time) < 2:
        raise ModelError("the waveform needs at least two points of time and OUT")
    if final is None:
        final = out[-1]
    window = time >= start
    error = np.abs(out - final) > band * abs(final)
    outside = np.nonzero(window & error)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ModelError("OUT is still outside the band at the end of the waveform")
    limit = band * abs(final)
    before, after = abs(out[last] - final), abs(out[last + 1] - final)
    crossing = time[last] + (time[last + 1] - time[last]) * (before - limit) / (before - after)
    return crossing - start
