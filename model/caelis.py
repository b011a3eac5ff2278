import json
import math
from pathlib import Path

import numpy as np

CODES = range(-15, 16)
SETTLE_BAND = 0.01  # wake-up ends at the last exit from 1 % of the final output

# PARAMETERS
# name: (least, greatest, unit), all finite numbers
RANGES = {
    "source_ohm": (0.0, 1e3, "ohm"),               # bench shunt source on RSP
    "rsp_v": (0.0, 2.0, "V"),                      # RSP of the sense curves
    "output_pole_hz": (1e4, 1e9, "Hz"),            # R2 and the load on OUT
    "amp_gain": (10.0, 1e8, "V/V"),                # DC, from IN_S - IN_R to G
    "amp_pole1_hz": (1.0, 1e9, "Hz"),
    "amp_pole2_hz": (1.0, 1e10, "Hz"),
    "amp_zero_hz": (-1e11, 1e11, "Hz"),            # positive: left half plane
    "reference_vsense_v": (0.0, 0.1, "V"),
    "x_reference_v": (0.0, 2.0, "V"),
    "g_preset_v": (0.0, 2.0, "V"),
    "x_preset_v": (0.0, 2.0, "V"),
    "bias_start_s": (0.0, 1e-5, "s"),
    "precharge_s": (0.0, 1e-5, "s"),
    "dac_start_s": (0.0, 1e-5, "s"),
}

# CURVES
# name: (least, greatest, unit); each a list on the G list before it
SENSE_CURVES = {
    "sense_g_v": (0.0, 2.0, "V"),                  # G, rising
    "sense_current_a": (-1e-6, 1e-3, "A"),         # from RSP, N1 free
    "sense_n1_v": (-0.1, 2.0, "V"),
    "sense_out_v": (-0.1, 2.0, "V"),
}
AMP_CURVES = {
    "amp_g_v": (0.0, 2.0, "V"),                    # G, rising
    "amp_d_v": (-0.1, 0.1, "V"),                   # IN_S - IN_R that holds G, code 0, one list an RSN level
    "amp_d_pos_v": (-0.1, 0.1, "V"),               # code +15
    "amp_d_neg_v": (-0.1, 0.1, "V"),               # code -15
    "amp_in_a": (-1e-6, 1e-6, "A"),                # drawn by IN_S, code 0
    "amp_in_pos_a": (-1e-6, 1e-6, "A"),
    "amp_in_neg_a": (-1e-6, 1e-6, "A"),
}
AMP_LEVELS = ("amp_d_v", "amp_d_pos_v", "amp_d_neg_v", "amp_in_a", "amp_in_pos_a", "amp_in_neg_a")
FULL_CODE = 15
LEAST_POINTS = 8


class ModelError(Exception):
    pass


def check_number(name, value, least, greatest, unit, origin):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} in {origin} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{name} in {origin} is {value}, not a finite number")
    if not least <= value <= greatest:
        raise ModelError(f"{name} in {origin} is {value:g} {unit}, outside {least:g} to {greatest:g}")
    return float(value)


def check_list(name, points, length, limits, origin):
    if not isinstance(points, list):
        raise ModelError(f"{name} in {origin} is not a list")
    if len(points) != length:
        raise ModelError(f"{name} in {origin} has {len(points)} points, not {length}")
    return np.array([check_number(name, value, *limits, origin) for value in points])


def check_grid(name, points, limits, origin, least=LEAST_POINTS):
    if not isinstance(points, list) or len(points) < least:
        raise ModelError(f"{name} in {origin} is not a list of at least {least} points")
    grid = check_list(name, points, len(points), limits, origin)
    if np.any(np.diff(grid) <= 0):
        raise ModelError(f"{name} in {origin} does not rise at every point")
    return grid


def check_curves(values, origin):
    checked = {"sense_g_v": check_grid("sense_g_v", values["sense_g_v"], SENSE_CURVES["sense_g_v"], origin)}
    for name, limits in list(SENSE_CURVES.items())[1:]:
        checked[name] = check_list(name, values[name], len(checked["sense_g_v"]), limits, origin)
    checked["amp_g_v"] = check_grid("amp_g_v", values["amp_g_v"], AMP_CURVES["amp_g_v"], origin)
    checked["amp_rsn_v"] = check_grid("amp_rsn_v", values["amp_rsn_v"], RANGES["rsp_v"], origin, least=1)
    for name in AMP_LEVELS:
        levels = values[name]
        if not isinstance(levels, list) or len(levels) != len(checked["amp_rsn_v"]):
            raise ModelError(f"{name} in {origin} is not a list of one curve for each of the amp_rsn_v levels")
        checked[name] = np.array([check_list(name, curve, len(checked["amp_g_v"]), AMP_CURVES[name], origin)
                                  for curve in levels])
    return checked


def check_parameters(values, origin="the parameters"):
    if not isinstance(values, dict):
        raise ModelError(f"{origin} are not a table of names and values")
    missing = [name for name in (*RANGES, *SENSE_CURVES, *AMP_CURVES, "amp_rsn_v") if name not in values]
    if missing:
        raise ModelError(f"{origin} lack {', '.join(missing)}")
    checked = {name: check_number(name, values[name], *limits, origin) for name, limits in RANGES.items()}
    if abs(checked["amp_zero_hz"]) < 1e3:
        raise ModelError(f"amp_zero_hz in {origin} is {checked['amp_zero_hz']:g} Hz, too near the origin")
    checked |= check_curves(values, origin)
    # The loop's search needs both curves falling with G. Steps below the simulator's noise are let through.
    if np.any(np.diff(checked["sense_current_a"]) > 1e-10):
        raise ModelError(f"sense_current_a in {origin} rises with G somewhere")
    for name in AMP_LEVELS[:3]:
        if np.any(np.diff(checked[name], axis=1) > 1e-7):
            raise ModelError(f"{name} in {origin} rises with G somewhere")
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


def amplifier_curve(p, kind, g, code, rsn):
    """A curve of the amplifier at G and RSN, the code's taken in proportion between code 0 and full scale.

    Between the RSN levels of the curves it is interpolated, and beyond them it is held at the nearest level.
    """
    trim_pins(code)
    if rsn is None:
        rsn = p["rsp_v"] - p["reference_vsense_v"]

    def curve(name):
        levels = [np.interp(g, p["amp_g_v"], level) for level in p[name]]
        return float(np.interp(rsn, p["amp_rsn_v"], levels))

    name, unit = kind.rsplit("_", 1)
    untrimmed = curve(kind)
    if code == 0:
        return untrimmed
    full = curve(f"{name}_{'pos' if code > 0 else 'neg'}_{unit}")
    return untrimmed + abs(code) / FULL_CODE * (full - untrimmed)


def amplifier_input(p, g, code=0, rsn=None):
    """IN_S - IN_R that holds G."""
    return amplifier_curve(p, "amp_d_v", g, code, rsn)


def amplifier_current(p, g, code=0, rsn=None):
    """Current that IN_S draws from N1 with G held."""
    return amplifier_curve(p, "amp_in_a", g, code, rsn)


def sense_state(p, g, load=0.0):
    """(I, N1, OUT) of the sense cell at G, I being MS's current, with the shunt source on RSP and a load current
    drawn from N1.

    The curves hold RSP at rsp_v with nothing on N1. A load on N1 moves the cell as lowering RSP by R1 times the
    load, the source lowers RSP by Rs times R1's current, and lowering RSP moves the cell as raising G by as much.
    So the curves are read at G + shift, found by iteration (Rs dI/dG is far below one).
    """
    rs = p["source_ohm"]
    shift = 0.0
    for _ in range(20):
        current = float(np.interp(g + shift, p["sense_g_v"], p["sense_current_a"]))
        n1 = float(np.interp(g + shift, p["sense_g_v"], p["sense_n1_v"]))
        r1 = (p["rsp_v"] - n1) / current if current > 0 else 0.0
        wanted = rs * (current + load) + r1 * load
        if abs(wanted - shift) < 1e-12:
            break
        shift = wanted
    out = float(np.interp(g + shift, p["sense_g_v"], p["sense_out_v"]))
    return current, n1 - shift, out


def g_range(p):
    """G that both the amplifier's and the sense cell's curves cover."""
    shift = p["source_ohm"] * max(p["sense_current_a"][0], 0.0)
    low = max(p["amp_g_v"][0], p["sense_g_v"][0])
    high = min(p["amp_g_v"][-1], p["sense_g_v"][-1] - shift)
    if not low < high:
        raise ModelError("the amplifier's and the sense cell's curves share no range of G")
    return low, high


def operating_point(p, vsense, code=0):
    """Settled loop: (G, I, OUT, clip), clip 'top' or 'bottom' where the amplifier runs out of G.

    The amplifier needs d(G) at its input and the sense cell gives N1(G) - RSN. Their difference falls with G, so
    the loop's point is its single root, found by bisection. Without a root G sits at the end of its range.
    """
    rsn = p["rsp_v"] - vsense

    def state(g):
        return sense_state(p, g, amplifier_current(p, g, code, rsn))

    def mismatch(g):
        return amplifier_input(p, g, code, rsn) - (state(g)[1] - rsn)

    low, high = g_range(p)
    if mismatch(low) <= 0:
        g, clip = low, "top"
    elif mismatch(high) >= 0:
        g, clip = high, "bottom"
    else:
        clip = None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if mismatch(middle) > 0:
                low = middle
            else:
                high = middle
        g = 0.5 * (low + high)
    current, _, out = state(g)
    return g, current, max(0.0, out), clip


def ceiling(p):
    """OUT with G at the bottom of its range: the highest level that the loop can reach."""
    low = g_range(p)[0]
    return max(0.0, sense_state(p, low, amplifier_current(p, low))[2])


def settled_out(p, vsense, code=0):
    return operating_point(p, vsense, code)[2]


def closed_loop_gain(p, step=1e-3):
    """Slope of OUT against the shunt voltage at the reference point, code 0."""
    vsense = p["reference_vsense_v"]
    return (settled_out(p, vsense + step) - settled_out(p, vsense - step)) / (2 * step)


def linearised(p, vsense, step=1e-3):
    """The loop about its settled point at code 0, for the wake-up.

    Iref is the settled current and Gref its G with RSP at rsp_v, Rt = -dG/dI of the sense cell, R1 the
    resistance that puts d at its settled value, and Vos the offset that puts the amplifier there at its AC gain.
    The linear loop therefore settles exactly at the curves' point.
    """
    g, current, out, clip = operating_point(p, vsense)
    if clip or current <= 0:
        raise ModelError(f"the loop is clipped at {vsense * 1e3:g} mV, so the wake-up has no linear loop to follow")
    rs = p["source_ohm"]
    lower, upper = (sense_state(p, g + change)[0] for change in (-step, step))
    transresistance = 2 * step / (lower - upper) - rs
    reference = g + rs * current
    rsn = p["rsp_v"] - vsense
    d = float(amplifier_input(p, g, 0, rsn))
    steps = {code: abs(float(amplifier_input(p, g, code, rsn)) - d) / FULL_CODE for code in (FULL_CODE, -FULL_CODE)}
    r1 = (vsense - d) / current - rs
    return {"gain_ratio": out / (current * r1), "r1_ohm": r1, "ms_transresistance_ohm": transresistance,
            "offset_v": d - rs * current / p["amp_gain"], "g_reference_v": reference,
            "reference_current_a": current, "dac_step_pos_v": steps[FULL_CODE], "dac_step_neg_v": steps[-FULL_CODE]}


def linear_offset(p, code):
    """Amplifier input offset (IN_S - IN_R) at the reference G level; positive codes lower it."""
    trim_pins(code)
    step = p["dac_step_pos_v"] if code > 0 else p["dac_step_neg_v"]
    return p["offset_v"] - code * step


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
    tables = p
    p = p | linearised(p, vsense)
    tau_out = 1 / (2 * np.pi * p["output_pole_hz"])
    r1, rs, rt = p["r1_ohm"], p["source_ohm"], p["ms_transresistance_ohm"]
    scale = p["gain_ratio"] * r1
    reference = p["reference_current_a"]

    # PRECHARGE
    # G sits at its preset once the bias is up, and OUT follows through the output pole.
    bias_up = p["bias_start_s"]
    release = max(p["precharge_s"], bias_up)
    preset_out = max(0.0, sense_state(tables, p["g_preset_v"])[2])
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
        untrimmed = linear_offset(p, 0)
        trimmed = linear_offset(p, code)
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
