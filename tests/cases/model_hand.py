# Hand-worked model parameters. With Rs = 0 and no offset the loop sits at Iref = 5 uA for 25 mV, and MS's law
# I = Iref + gm (N1 - G - VSGref) with R1 = 5k gives, with G held, I = (Iref + gm (0.525 - G)) / (1 + gm R1).
SCALARS = {
    "run": "hand-worked case: fast loop, output pole 1 MHz",
    "rsp_v": 1.2,
    "source_ohm": 0.0,
    "r1_ohm": 5000.0,
    "r2_ohm": 60000.0,
    "ms_gm_s": 1e-4,
    "reference_vsense_v": 0.025,
    "reference_current_a": 5e-6,
    "g_reference_v": 0.5,
    "output_pole_hz": 1e6,
    "out_ceiling_v": 0.72,
    "amp_gain": 1e5,
    "amp_pole1_hz": 1e4,
    "amp_pole2_hz": 1e10,
    "amp_zero_hz": 1e11,
    "amp_offset_v": 0.0,
    "amp_cm_slope": 0.0,
    "amp_input_a": 0.0,
    "g_low_v": 0.2,
    "g_high_v": 1.1,
    "dac_lsb_pos_v": 0.8e-3,
    "dac_segment_pos_v": 1.6e-3,
    "dac_lsb_neg_v": 0.9e-3,
    "dac_segment_neg_v": 1.8e-3,
    "bias_start_s": 1e-7,
    "precharge_s": 4e-7,
    "g_landing_v": 0.5075,
    "g_kick_v": 0.5075,
    "amp_input_start_a": 0.0,
    "amp_offset_start_v": 0.0,
    "bias_settle_s": 1.5e-7,
}


def values(**changes):
    """The parameter table, with any entry changed."""
    unknown = [name for name in changes if name not in SCALARS]
    if unknown:
        raise KeyError(f"the hand case has no {', '.join(unknown)}")
    return SCALARS | changes
