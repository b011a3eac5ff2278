import json
import math
from pathlib import Path

import numpy as np

CODES = range(-15, 16)
SETTLE_BAND = 0.01  # wake-up ends at the last exit from 1 % of the final output

# PARAMETERS
# name: (least, greatest, unit), all finite numbers
RANGES = {
    "rsp_v": (0.0, 2.0, "V"),                      # VCM, the run's common mode
    "source_ohm": (0.0, 1e3, "ohm"),               # bench source on RSP
    "r1_ohm": (1e2, 1e6, "ohm"),
    "r2_ohm": (1e2, 1e7, "ohm"),
    "ms_gm_s": (1e-7, 1e-2, "S"),                  # MS, source held
    "reference_vsense_v": (0.0, 0.1, "V"),
    "reference_current_a": (0.0, 1e-3, "A"),       # MS at the reference point
    "g_reference_v": (0.0, 2.0, "V"),
    "output_pole_hz": (1e4, 1e9, "Hz"),            # R2 and the load on OUT
    "out_ceiling_v": (0.0, 2.0, "V"),              # OUT with G at the bottom of its swing
    "amp_gain": (10.0, 1e8, "V/V"),                # DC, from IN_S - IN_R to G
    "amp_pole1_hz": (1.0, 1e9, "Hz"),
    "amp_pole2_hz": (1.0, 1e10, "Hz"),
    "amp_zero_hz": (-1e11, 1e11, "Hz"),            # positive: left half plane
    "amp_offset_v": (-0.05, 0.05, "V"),            # IN_S - IN_R that holds Gref, code 0
    "amp_cm_slope": (-1.0, 1.0, "V/V"),            # offset change against RSN
    "amp_input_a": (-1e-6, 1e-6, "A"),             # drawn by IN_S from N1
    "g_low_v": (0.0, 2.0, "V"),                    # swing of G
    "g_high_v": (0.0, 2.0, "V"),
    "dac_lsb_pos_v": (0.0, 0.01, "V"),             # input-referred, raising OUT
    "dac_segment_pos_v": (0.0, 0.02, "V"),
    "dac_lsb_neg_v": (0.0, 0.01, "V"),
    "dac_segment_neg_v": (0.0, 0.02, "V"),
    "bias_start_s": (0.0, 1e-5, "s"),
    "precharge_s": (0.0, 1e-5, "s"),
    "g_landing_v": (0.0, 2.0, "V"),                # G at END
    "g_kick_v": (0.0, 2.0, "V"),                   # G once stage2 has taken over from the preset
    "amp_input_start_a": (-1e-5, 1e-5, "A"),       # extra current drawn by IN_S at END, bias settling
    "amp_offset_start_v": (-0.1, 0.1, "V"),        # extra offset at END, bias settling
    "bias_settle_s": (1e-9, 1e-5, "s"),
}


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


def check_parameters(values, origin="the parameters"):
    if not isinstance(values, dict):
        raise ModelError(f"{origin} are not a table of names and values")
    missing = [name for name in RANGES if name not in values]
    if missing:
        raise ModelError(f"{origin} lack {', '.join(missing)}")
    checked = {name: check_number(name, values[name], *limits, origin) for name, limits in RANGES.items()}
    if abs(checked["amp_zero_hz"]) < 1e3:
        raise ModelError(f"amp_zero_hz in {origin} is {checked['amp_zero_hz']:g} Hz, too near the origin")
    if not checked["g_low_v"] < checked["g_reference_v"] < checked["g_high_v"]:
        raise ModelError(f"g_reference_v in {origin} does not lie between g_low_v and g_high_v")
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


# TRIM

def trim_pins(code):
    if code not in CODES:
        raise ModelError(f"trim code {code} is outside -15 to +15")
    return [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in (3, 2, 1, 0)]


def dac_shift(p, code):
    """Input-referred shift of the code: |c| >> 1 segments and the LSB unit for an odd |c|."""
    trim_pins(code)
    segments, lsb = abs(code) >> 1, abs(code) & 1
    if code >= 0:
        return segments * p["dac_segment_pos_v"] + lsb * p["dac_lsb_pos_v"]
    return -(segments * p["dac_segment_neg_v"] + lsb * p["dac_lsb_neg_v"])


def offset(p, code, rsn):
    """Vos(c, RSN) = Vos0 + k_cm (RSN - RSNref) - shift(c); a positive code raises OUT."""
    rsn_reference = p["rsp_v"] - p["reference_vsense_v"]
    return p["amp_offset_v"] + p["amp_cm_slope"] * (rsn - rsn_reference) - dac_shift(p, code)


# DC TRANSFER
# d = N1 - RSN = vsense - (R1 + Rs) I                       R1 and the source carry I
# G = Gref - A0 (d - Vos)                                   amplifier
# I - iA = Iref + gm (N1 - G - VSGref), N1 = VCM - (R1 + Rs) I        MS
# OUT = R2 (I - iA), within 0 and the ceiling

def ms_current(p, g, current):
    """MS's current at G with R1 carrying current: the linear law about the reference point."""
    n1 = p["rsp_v"] - (p["r1_ohm"] + p["source_ohm"]) * current
    vsg_reference = p["rsp_v"] - p["reference_vsense_v"] - p["g_reference_v"]
    return p["reference_current_a"] + p["ms_gm_s"] * (n1 - g - vsg_reference)


def open_loop_current(p, g):
    """R1's current with G held (the precharge): I - iA = Iref + gm (VCM - (R1 + Rs) I - G - VSGref)."""
    series = p["r1_ohm"] + p["source_ohm"]
    vsg_reference = p["rsp_v"] - p["reference_vsense_v"] - p["g_reference_v"]
    drive = p["reference_current_a"] + p["amp_input_a"] + p["ms_gm_s"] * (p["rsp_v"] - g - vsg_reference)
    return drive / (1 + p["ms_gm_s"] * series)


def operating_point(p, vsense, code=0):
    """Settled loop: (G, I, OUT, clip), clip 'top' where G or OUT leaves its swing at the bottom of G, 'bottom'
    where G leaves it at the top."""
    series = p["r1_ohm"] + p["source_ohm"]
    gain, gm = p["amp_gain"], p["ms_gm_s"]
    rsn = p["rsp_v"] - vsense
    vos = offset(p, code, rsn)
    vsg_reference = p["rsp_v"] - p["reference_vsense_v"] - p["g_reference_v"]
    drive = (p["reference_current_a"] + p["amp_input_a"]
             + gm * (p["rsp_v"] - vsg_reference - p["g_reference_v"]) + gm * gain * (vsense - vos))
    current = drive / (1 + gm * series * (1 + gain))
    g = p["g_reference_v"] - gain * (vsense - series * current - vos)
    # MS carries no negative current, so the loop opens there and G runs to the top of its swing.
    if g > p["g_high_v"] or current < p["amp_input_a"]:
        g = p["g_high_v"]
        out = p["r2_ohm"] * (open_loop_current(p, g) - p["amp_input_a"])
        return g, current, min(max(out, 0.0), p["out_ceiling_v"]), "bottom"
    out = p["r2_ohm"] * (current - p["amp_input_a"])
    if g < p["g_low_v"] or out > p["out_ceiling_v"]:
        return p["g_low_v"], current, p["out_ceiling_v"], "top"
    return g, current, max(out, 0.0), None


def settled_out(p, vsense, code=0):
    return operating_point(p, vsense, code)[2]


def closed_loop_gain(p, step=1e-3):
    """Slope of OUT against the shunt voltage at the reference point, code 0."""
    vsense = p["reference_vsense_v"]
    return (settled_out(p, vsense + step) - settled_out(p, vsense - step)) / (2 * step)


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
    """OUT against time from the EN edge at t = 0. Returns (time, out).

    States after END: the amplifier's two modal states (dG = G - Gref), OUT, and the extra current e that IN_S
    draws and the extra offset v of the first stage while the bias settles, e' = -e / tau_bias and
    v' = -v / tau_bias. With MS linear and N1 static, I = I0 + (e - gm dG) / (1 + gm (R1 + Rs)), so d and OUT's
    drive are affine in the states.
    """
    time = np.arange(0.0, stop + step / 2, step)
    out = np.zeros_like(time)
    tau = 1 / (2 * np.pi * p["output_pole_hz"])
    series = p["r1_ohm"] + p["source_ohm"]
    gm, r2, load = p["ms_gm_s"], p["r2_ohm"], p["amp_input_a"]

    # PRECHARGE
    # G is held at its landing point from the bias start, and OUT follows MS's current through the output pole.
    bias_up = p["bias_start_s"]
    release = max(p["precharge_s"], bias_up)
    preset_out = max(0.0, r2 * (open_loop_current(p, p["g_landing_v"]) - load))
    during = (time >= bias_up) & (time < release)
    out[during] = first_order(0.0, preset_out, tau, time[during] - bias_up)
    level = float(first_order(0.0, preset_out, tau, release - bias_up))

    # LOOP AFTER RELEASE
    # The loop starts from G after the kick of stage2's switches, with the amplifier's states at rest.
    # I0 = (Iref + iA + gm (VCM - VSGref - Gref)) / (1 + gm (R1 + Rs)), u = -(d - Vos - v), d = vsense - (R1 + Rs) I
    vsg_reference = p["rsp_v"] - p["reference_vsense_v"] - p["g_reference_v"]
    share = 1 / (1 + gm * series)
    i0 = (p["reference_current_a"] + load + gm * (p["rsp_v"] - vsg_reference - p["g_reference_v"])) * share
    a, b, c = amplifier_states(p)
    system = np.zeros((5, 5))
    system[:2, :2] = a + np.outer(b, c) * (-series * gm * share)
    system[:2, 3] = b * series * share
    system[:2, 4] = b
    system[2, :2] = -r2 * gm * share * c / tau
    system[2, 2] = -1 / tau
    system[2, 3] = r2 * (share - 1) / tau                          # OUT = R2 (I - iA - e)
    system[3, 3] = system[4, 4] = -1 / p["bias_settle_s"]
    vos = offset(p, code, p["rsp_v"] - vsense)
    forcing = np.array([*(b * -(vsense - series * i0 - vos)), r2 * (i0 - load) / tau, 0.0, 0.0])

    after = np.nonzero(time >= release)[0]
    if len(after):
        state = np.zeros(5)
        holding = np.linalg.solve(-a, b)
        state[:2] = holding * (p["g_kick_v"] - p["g_reference_v"]) / (c @ holding)
        state[2:] = level, p["amp_input_start_a"], p["amp_offset_start_v"]
        augmented = np.zeros((6, 6))
        augmented[:5, :5] = system * step
        augmented[:5, 5] = forcing * step
        transition = matrix_exponential(augmented)
        for index in after:
            out[index] = state[2]
            state = transition[:5, :5] @ state + transition[:5, 5]
    return time, np.clip(out, 0.0, p["out_ceiling_v"])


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
