import numpy as np

# Hand-worked model parameters: straight-line curves, so the loop's point follows from the closed formulas.
# The sense cell with N1 free gives G = Gref - Rt (I - Iref), N1 = VCM - R1 I and OUT = ratio R1 I, with I held
# between 0 and top_current; the amplifier gives d = Vos(c) + cm_slope (RSN - RSN at 25 mV) - (G - Gref)/A and
# draws the current load from N1.
SCALARS = {
    "run": "hand-worked case: fast loop, output pole 1 MHz",
    "source_ohm": 0.0,
    "rsp_v": 1.2,
    "output_pole_hz": 1e6,
    "amp_gain": 1e5,
    "amp_pole1_hz": 1e4,
    "amp_pole2_hz": 1e10,
    "amp_zero_hz": 1e11,
    "reference_vsense_v": 0.025,
    "x_reference_v": 0.4,
    "g_preset_v": 0.5075,
    "x_preset_v": 0.4,
    "bias_start_s": 1e-07,
    "precharge_s": 4e-07,
    "dac_start_s": 4e-07,
}
LINE = {"ratio": 12.0, "r1": 5000.0, "rt": 15000.0, "iref": 5e-6, "gref": 0.5, "curve_gain": 1e5, "offset": 0.0,
        "step_pos": 0.8e-3, "step_neg": 0.9e-3, "cm_slope": 0.0, "top_current": 12e-6, "g_low": 0.2, "g_high": 1.1, "load": 0.0}


def sense_curves(vcm, line):
    g = np.round(np.arange(0.1, 1.2 + 1e-9, 1e-3), 9)
    current = np.clip(line["iref"] - (g - line["gref"]) / line["rt"], 0.0, line["top_current"])
    return g, current, vcm - line["r1"] * current, line["ratio"] * line["r1"] * current


def amp_curves(vcm, line, levels=(0.05, 0.025, 0.0)):
    g = np.round(np.arange(line["g_low"], line["g_high"] + 1e-9, 0.01), 9)
    rsn = [vcm - below for below in levels]
    curves = {}
    for name, shift in (("amp_d_v", 0.0), ("amp_d_pos_v", -15 * line["step_pos"]),
                        ("amp_d_neg_v", 15 * line["step_neg"])):
        curves[name] = [line["offset"] + shift + line["cm_slope"] * (level - (vcm - 0.025))
                        - (g - line["gref"]) / line["curve_gain"] for level in rsn]
    for name in ("amp_in_a", "amp_in_pos_a", "amp_in_neg_a"):
        curves[name] = [np.full(len(g), line["load"]) for _ in rsn]
    return g, rsn, curves


def values(**changes):
    """The parameter table, with any scalar or LINE entry changed."""
    line = LINE | {name: value for name, value in changes.items() if name in LINE}
    result = SCALARS | {name: value for name, value in changes.items() if name in SCALARS}
    g, current, n1, out = sense_curves(result["rsp_v"], line)
    result |= {"sense_g_v": g.tolist(), "sense_current_a": current.tolist(), "sense_n1_v": n1.tolist(),
               "sense_out_v": out.tolist()}
    g, rsn, curves = amp_curves(result["rsp_v"], line)
    result |= {"amp_g_v": g.tolist(), "amp_rsn_v": rsn}
    result |= {name: [curve.tolist() for curve in levels] for name, levels in curves.items()}
    return result
