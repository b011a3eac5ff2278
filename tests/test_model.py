import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(CASES)]

import caelis  # noqa: E402
import model as bench  # noqa: E402

import model_hand  # noqa: E402

TAU = 1 / (2 * math.pi * 1e6)  # output pole of the hand case


def hand_case(**changes):
    return caelis.check_parameters(model_hand.values(**changes))


# DC TRANSFER

def test_ideal_loop_gives_the_resistor_ratio():
    p = hand_case(amp_gain=1e8)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.300, abs=2e-6)
    assert caelis.closed_loop_gain(p) == pytest.approx(12.0, rel=1e-6)


def test_finite_loop_gain():
    # A = 1000, 40 mV: I = (5 uA + 100 uS x 25 mV + 100 uS x 1000 x 40 mV) / (1 + 100 uS x 5k x 1001)
    # = 4.0075 mA / 501.5 = 7.991027 uA, OUT = 60k x I = 479.4616 mV; slope 12 x 0.5 x 1000 / 501.5
    p = hand_case(amp_gain=1000.0)
    assert caelis.settled_out(p, 0.040) == pytest.approx(0.47946162, abs=1e-8)
    assert caelis.closed_loop_gain(p) == pytest.approx(12 * 500 / 501.5, rel=1e-9)


def test_reference_point_holds_at_any_gain():
    # At 25 mV with no offset the loop sits at Iref and Gref whatever A is.
    g, current, out, clip = caelis.operating_point(hand_case(amp_gain=50.0), 0.025)
    assert current == pytest.approx(5e-6, rel=1e-12)
    assert g == pytest.approx(0.5, abs=1e-12)
    assert (out, clip) == (pytest.approx(0.3, abs=1e-12), None)


def test_source_resistance():
    # 10 ohm on RSP: OUT = 12 x 5k x 25 mV / 5.01k = 299.4012 mV
    p = hand_case(amp_gain=1e8, source_ohm=10.0)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.2994012, abs=2e-6)


def test_every_term_of_the_loop():
    # A = 1000, Rs = 10, Vos = 0.3 mV, 40 mV:
    # I = (5 uA + 2.5 uA + 100 uS x 1000 x 39.7 mV) / (1 + 100 uS x 5.01k x 1001) = 3.9775 mA / 502.501 = 7.915407 uA,
    # OUT = 60k x I = 474.9244 mV, G = 0.5 - 1000 x (40 mV - 5.01k x I - 0.3 mV) = 0.4561897 V
    p = hand_case(amp_gain=1000.0, amp_offset_v=0.0003, source_ohm=10.0)
    g, current, out, clip = caelis.operating_point(p, 0.040)
    assert current == pytest.approx(7.915407e-6, rel=1e-6)
    assert out == pytest.approx(0.4749244, abs=1e-7)
    assert g == pytest.approx(0.4561897, abs=1e-7)
    assert clip is None


@pytest.mark.parametrize("code, shift", [
    (0, 0.0),
    (1, 0.8e-3),              # the LSB alone
    (2, 1.7e-3),              # one segment
    (5, 2 * 1.7e-3 + 0.8e-3),
    (7, 3 * 1.7e-3 + 0.8e-3),
    (15, 7 * 1.7e-3 + 0.8e-3),
    (-1, -0.9e-3),
    (-10, -5 * 1.8e-3),
    (-15, -(7 * 1.8e-3 + 0.9e-3)),
])
def test_dac_shift_counts_segments_and_lsb(code, shift):
    p = hand_case(dac_segment_pos_v=1.7e-3)
    assert caelis.dac_shift(p, code) == pytest.approx(shift, abs=1e-15)


@pytest.mark.parametrize("code, out", [
    (0, 0.288),     # 12 x (25 - 1) mV
    (5, 0.336),     # offset 1 - 4 = -3 mV
    (-5, 0.234),    # offset 1 + 4.5 = 5.5 mV
    (-10, 0.180),   # offset 1 + 9 = 10 mV
    (7, 0.3552),    # offset 1 - 5.6 = -4.6 mV
    (15, 0.432),    # offset 1 - 12 = -11 mV
    (-15, 0.126),   # offset 1 + 13.5 = 14.5 mV
])
def test_offset_with_trim(code, out):
    p = hand_case(amp_gain=1e8, amp_offset_v=0.001)
    assert caelis.settled_out(p, 0.025, code) == pytest.approx(out, abs=2e-6)


@pytest.mark.parametrize("vsense, out", [
    (0.025, 0.300),        # at the reference RSN
    (0.010, 0.11964),      # RSN 15 mV higher: 30 uV more offset, 12 x 9.97 mV
    (0.050, 0.6006),       # RSN 25 mV lower: 50 uV less
])
def test_common_mode_of_the_amplifier(vsense, out):
    p = hand_case(amp_gain=1e8, amp_cm_slope=0.002)
    assert caelis.settled_out(p, vsense) == pytest.approx(out, abs=2e-6)


@pytest.mark.parametrize("code", [16, -16, 31])
def test_code_out_of_range(code):
    with pytest.raises(caelis.ModelError, match="outside -15 to"):
        caelis.settled_out(hand_case(), 0.025, code)


def test_output_never_negative():
    # 2 mV against a 4 mV offset asks for less than no current: G runs to its top and MS is off.
    p = hand_case(amp_gain=1e8, amp_offset_v=0.004)
    assert caelis.operating_point(p, 0.002)[2:] == (0.0, "bottom")


def test_output_clips_at_the_ceiling():
    # 50 mV at code +15 asks for 12.4 uA, so G = 0.463 - 74 mV = 0.389 V, below the swing's 0.4 V: OUT at the
    # ceiling. 40 mV asks for 10.4 uA and G = 0.409 V, which holds: 12 x 52 mV = 624 mV.
    p = hand_case(amp_gain=1e8, g_low_v=0.4)
    assert caelis.operating_point(p, 0.050, 15)[2:] == (0.72, "top")
    assert caelis.operating_point(p, 0.040, 15)[2:] == (pytest.approx(0.624, abs=2e-6), None)


def test_current_drawn_by_the_amplifier():
    # R1 carries 25 mV / 5k = 5 uA, of which IN_S takes 10 nA: OUT = 60k x 4.99 uA = 299.4 mV.
    p = hand_case(amp_gain=1e8, amp_input_a=10e-9)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.2994, abs=2e-6)


def test_open_loop_current():
    # G held 7.5 mV above Gref: I = (5 uA - 0.75 uA) / 1.5 + ... = (5 uA + 100 uS x 17.5 mV) / 1.5 = 4.5 uA
    assert caelis.open_loop_current(hand_case(), 0.5075) == pytest.approx(4.5e-6, rel=1e-12)


# AMPLIFIER

def test_amplifier_response_at_its_poles():
    p = hand_case(amp_gain=1000.0, amp_pole1_hz=1e4, amp_pole2_hz=1e9, amp_zero_hz=1e11)
    assert abs(caelis.amplifier_response(p, 1.0)) == pytest.approx(1000.0, rel=1e-6)
    assert abs(caelis.amplifier_response(p, 1e4)) == pytest.approx(1000 / math.sqrt(2), rel=1e-3)
    assert np.angle(caelis.amplifier_response(p, 1e4), deg=True) == pytest.approx(-45.0, abs=0.1)
    assert abs(caelis.amplifier_response(p, 1e6)) == pytest.approx(10.0, rel=1e-3)


def test_amplifier_states_match_the_transfer():
    p = hand_case(amp_gain=1007.0, amp_pole1_hz=6.9e3, amp_pole2_hz=5.6e6, amp_zero_hz=-22e6)
    a, b, c = caelis.amplifier_states(p)
    for frequency in (10.0, 1e5, 3e6):
        s = 2j * math.pi * frequency
        states = c @ np.linalg.solve(s * np.eye(2) - a, b)
        assert states == pytest.approx(caelis.amplifier_response(p, frequency), rel=1e-9)


def test_one_pole_step_response():
    # One pole at 1 MHz: 63.2 % after one time constant, from the transition matrix
    transition = caelis.matrix_exponential(np.array([[-1 / TAU]]) * TAU)
    assert transition[0, 0] == pytest.approx(math.exp(-1), rel=1e-12)
    assert caelis.first_order(0.0, 1.0, TAU, TAU) == pytest.approx(1 - math.exp(-1))


def test_matrix_exponential_of_a_rotation():
    angle = 2.5
    result = caelis.matrix_exponential(np.array([[0.0, angle], [-angle, 0.0]]))
    assert result == pytest.approx(np.array([[math.cos(angle), math.sin(angle)], [-math.sin(angle), math.cos(angle)]]))


# WAKE-UP

def test_wake_time_of_one_pole():
    time = np.linspace(0, 10 * TAU, 20001)
    out = 0.3 * (1 - np.exp(-time / TAU))
    assert caelis.wake_time(time, out, 0.3) == pytest.approx(TAU * math.log(100), rel=1e-4)


def test_wake_time_takes_the_last_exit():
    # In the band at 1 us, 20 mV out at 2 us, back in at 2 us + (20 - 3)/20 us: the last exit counts
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    out = np.array([0.0, 0.3, 0.32, 0.3, 0.3])
    assert caelis.wake_time(time, out, 0.3) == pytest.approx(2.85e-6)
    assert caelis.wake_time(time, out, 0.3, start=1e-6) == pytest.approx(caelis.wake_time(time, out, 0.3) - 1e-6)


def test_wake_time_refuses_an_unsettled_wave():
    with pytest.raises(caelis.ModelError, match="still outside"):
        caelis.wake_time([0.0, 1e-6], [0.0, 0.1], 0.3)


def test_wake_of_a_known_sequence():
    # Bias up at 0.1 us; G lands at 0.5075 V, 4.5 uA (270 mV) through the 1 MHz output pole until END at
    # 0.4 us, where OUT is 270 (1 - exp(-0.3 us / tau)) = 229.0 mV. The loop settles in nanoseconds, so
    # OUT then runs from 229.0 mV to 300 mV through the pole: 0.4 us + tau ln(71.0 / 3.0) = 0.9036 us.
    p = hand_case()
    time, out = caelis.wake(p, 0.025, stop=3e-6)
    assert out[time < 0.1e-6].max() == 0.0
    assert out[np.searchsorted(time, 0.4e-6) - 1] == pytest.approx(0.2290, abs=0.5e-3)
    assert out[-1] == pytest.approx(0.300, abs=1e-6)
    assert caelis.wake_time(time, out, caelis.settled_out(p, 0.025)) == pytest.approx(0.9036e-6, abs=10e-9)


def test_kick_at_gref_leaves_less_to_do():
    # G starting at Gref after the kick has MS at 5 uA, not 4.5 uA, so a slow loop has less to do.
    slow = dict(amp_gain=1e3, amp_pole1_hz=1e3)
    time, first = caelis.wake(hand_case(**slow), 0.025, stop=3e-6)
    time, second = caelis.wake(hand_case(g_kick_v=0.5, **slow), 0.025, stop=3e-6)
    final = caelis.settled_out(hand_case(**slow), 0.025)
    assert caelis.wake_time(time, second, final) < caelis.wake_time(time, first, final)


def test_overshoot_comes_from_the_kick():
    # G starting 30 mV below Gref with a 1 MHz loop drives MS 2 uA above its settled current at END, and OUT
    # rises past its final value; starting at Gref it does not.
    slow = dict(amp_gain=1e3, amp_pole1_hz=1e3, g_landing_v=0.5, g_kick_v=0.5)
    time, level = caelis.wake(hand_case(**slow), 0.025, stop=4e-6)
    time, low = caelis.wake(hand_case(**(slow | dict(g_kick_v=0.47))), 0.025, stop=4e-6)
    assert level.max() == pytest.approx(0.300, abs=1e-4)
    assert low.max() > 0.310


def test_current_pushed_into_the_input_while_the_bias_settles():
    # With the fast loop R1's current stays at 5 uA, so 1 uA pushed into N1 by IN_S, decaying with 0.3 us, goes
    # through MS and the 1 MHz output pole: 60 mV x 0.3 / (0.3 - tau) x (exp(-t / 0.3 us) - exp(-t / tau)),
    # 27.58 mV at 0.3 us after END.
    plain = hand_case(bias_settle_s=0.3e-6)
    time, first = caelis.wake(plain, 0.025, stop=3e-6)
    time, second = caelis.wake(hand_case(bias_settle_s=0.3e-6, amp_input_start_a=-1e-6), 0.025, stop=3e-6)
    index = np.searchsorted(time, 0.7e-6)
    tau_us = TAU * 1e6
    expected = 0.060 * 0.3 / (0.3 - tau_us) * (math.exp(-1.0) - math.exp(-0.3 / tau_us))
    assert second[index] - first[index] == pytest.approx(expected, abs=0.2e-3)
    assert second[-1] == pytest.approx(first[-1], abs=0.05e-3)


# PARAMETER FILE

def write_case(tmp_path, values):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    return path


def test_parameter_file_reads(tmp_path):
    p = caelis.load_parameters(write_case(tmp_path, model_hand.values()))
    assert p["amp_gain"] == 1e5 and p["r2_ohm"] == 60000.0


def test_missing_parameter_file(tmp_path):
    with pytest.raises(caelis.ModelError, match="does not exist"):
        caelis.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file():
    with pytest.raises(caelis.ModelError, match="not JSON"):
        caelis.load_parameters(CASES / "model_parameters_truncated.json")


@pytest.mark.parametrize("name, value, message", [
    ("amp_gain", None, "lack amp_gain"),
    ("amp_gain", "12", "not a number"),
    ("r1_ohm", True, "not a number"),
    ("ms_gm_s", [1e-4], "not a number"),
    ("g_kick_v", float("nan"), "not a finite number"),
    ("bias_settle_s", 0.0, "outside"),
    ("rsp_v", float("inf"), "not a finite number"),
    ("rsp_v", 24.0, "outside"),
    ("output_pole_hz", -1e6, "outside"),
    ("r2_ohm", 0.0, "outside"),
    ("dac_segment_neg_v", -1e-3, "outside"),
    ("amp_zero_hz", 10.0, "too near the origin"),
    ("g_low_v", 0.6, "does not lie between"),
])
def test_bad_parameter_file(tmp_path, name, value, message):
    values = model_hand.values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(caelis.ModelError, match=message):
        caelis.load_parameters(write_case(tmp_path, values))


def test_parameters_must_be_a_table(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(caelis.ModelError, match="not a table"):
        caelis.load_parameters(path)


# BENCH ARITHMETIC

@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("10", 10.0), ("1.5k", 1500.0), ("3meg", 3e6), ("20f", 2e-14)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


def test_fixture_values():
    text = (ROOT / "benches" / "sources.spice").read_text()
    assert bench.fixture_value("cout", text) == pytest.approx(2e-12)
    assert bench.fixture_value("rrsp", text) == pytest.approx(10.0)
    with pytest.raises(bench.TrimError, match="0 lines"):
        bench.fixture_value("rnone", text)


def test_fit_recovers_a_known_amplifier():
    p = hand_case(amp_gain=1007.0, amp_pole1_hz=6.9e3, amp_pole2_hz=5.6e6, amp_zero_hz=22e6)
    frequency = np.logspace(0, 8, 161)
    gain, pole1, pole2, zero = bench.fit_response(frequency, caelis.amplifier_response(p, frequency))
    assert gain == pytest.approx(1007.0, rel=1e-6)
    assert pole1 == pytest.approx(6.9e3, rel=1e-4)
    assert pole2 == pytest.approx(5.6e6, rel=1e-3)
    assert zero == pytest.approx(22e6, rel=1e-2)


def test_fit_keeps_the_sign_of_a_right_half_plane_zero():
    p = hand_case(amp_gain=500.0, amp_pole1_hz=1e4, amp_pole2_hz=3e6, amp_zero_hz=-20e6)
    frequency = np.logspace(0, 8, 161)
    assert bench.fit_response(frequency, caelis.amplifier_response(p, frequency))[3] == pytest.approx(-20e6, rel=1e-2)


def test_fit_refuses_a_response_it_can_not_hold():
    frequency = np.logspace(0, 8, 161)
    s = 2j * np.pi * frequency
    resonant = 1000 / (1 + s / 2e6 + (s / 2e5) ** 2)  # complex poles, Q = 10
    with pytest.raises(bench.TrimError, match="not real"):
        bench.fit_response(frequency, resonant)


def test_swing_times():
    # Rises from 0 to 1 with tau 100 ns from 1 us: within 5 % after 300 ns, last exit from 1 % at 460.5 ns
    time = np.linspace(0, 3e-6, 30001)
    values = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 100e-9))
    first, last = bench.swing_times(time, values, 1e-6, 0.05)
    assert first == pytest.approx(100e-9 * math.log(20), abs=0.2e-9)
    assert bench.swing_times(time, values, 1e-6, 0.01)[1] == pytest.approx(100e-9 * math.log(100), abs=0.2e-9)
    # the same, falling
    first, last = bench.swing_times(time, 1.2 - values, 1e-6, 0.05)
    assert first == pytest.approx(100e-9 * math.log(20), abs=0.2e-9)


def test_swing_times_refuses_a_flat_or_unsettled_wave():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(bench.TrimError, match="does not move"):
        bench.swing_times(time, np.ones(11), 0.0, 0.01)
    with pytest.raises(bench.TrimError, match="not settled"):
        bench.swing_times(time, np.array([0.0] * 10 + [1.0]), 0.0, 0.01)
    with pytest.raises(bench.TrimError, match="not settled"):
        bench.swing_times(time, np.array([0.0] * 5 + [1.0] * 4 + [0.5, 1.0]), 0.0, 0.01)


def test_offset_while_the_bias_settles():
    # With the fast loop, 1 mV of extra offset at END, decaying with 0.3 us, moves R1's current by 0.2 uA and OUT
    # through the output pole by 12 mV x 0.3 / (0.3 - tau) x (exp(-t / 0.3 us) - exp(-t / tau)) at t after END,
    # 5.52 mV at 0.3 us; a positive offset lowers OUT.
    time, first = caelis.wake(hand_case(bias_settle_s=0.3e-6), 0.025, stop=3e-6)
    time, second = caelis.wake(hand_case(bias_settle_s=0.3e-6, amp_offset_start_v=1e-3), 0.025, stop=3e-6)
    index = np.searchsorted(time, 0.7e-6)
    tau_us = TAU * 1e6
    expected = -0.012 * 0.3 / (0.3 - tau_us) * (math.exp(-1.0) - math.exp(-0.3 / tau_us))
    assert second[index] - first[index] == pytest.approx(expected, abs=0.1e-3)


def test_kick_end():
    # X peaks after END and is lowest 100 ns later, where G is 0.49 V; an early dip of X is skipped.
    time = np.arange(0, 1e-6, 1e-9)
    x = 0.4 + 1e-3 * ((time - 0.2e-6) / 10e-9) ** 2
    x[100] = 0.3
    g = np.where(time < 0.2e-6, 0.6, 0.49 - 0.1 * (time - 0.2e-6))
    assert bench.kick_end(time, g, x, 0.1e-6) == pytest.approx(0.49)
    with pytest.raises(bench.TrimError, match="still falling"):
        bench.kick_end(time, g, x, 0.4e-6)
    with pytest.raises(bench.TrimError, match="does not reach"):
        bench.kick_end(time[:120], g[:120], x[:120], 0.1e-6)


def test_settling_current():
    time = np.arange(0, 2e-6, 1e-9)
    extra = np.where(time < 0.5e-6, 0.0, -1e-6 * np.exp(-(time - 0.5e-6) / 150e-9))
    start, constant = bench.settling_current(time, extra, 0.5e-6)
    assert start == pytest.approx(-1e-6, rel=1e-3)
    assert constant == pytest.approx(150e-9, rel=1e-3)
    with pytest.raises(bench.TrimError, match="does not decay"):
        bench.settling_current(time, -1e-9 * np.exp((time - 0.5e-6) / 150e-9), 0.5e-6)
    with pytest.raises(bench.TrimError, match="does not decay"):
        bench.settling_current(time, np.where(time < 0.8e-6, -1e-9, 1e-9), 0.5e-6)


def test_columns_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 2\n")
    with pytest.raises(bench.TrimError, match="finite"):
        bench.columns(path, 4)
    path.write_text("0 1 0\n1e-9 x 1e-9\n")
    with pytest.raises(bench.TrimError, match="can't be read"):
        bench.columns(path, 3)
    with pytest.raises(bench.TrimError, match="can't be read"):
        bench.columns(tmp_path / "none.txt", 3)


# WHOLE BENCH, WITH A STAND-IN FOR NGSPICE

def run_bench(tmp_path, header="header_fast_hot.spice", **changes):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice_model.py'} \"$@\"\n")
    fake.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "FAKE_NGSPICE"))}
    environment |= {"PATH": f"{tools}:{os.environ['PATH']}", "PDK_ROOT": str(tmp_path),
                    "SIGNOFF_HEADER": str(CASES / header), "SIGNOFF_NETLIST": str(CASES / "leaf_stub.spice"),
                    "SIGNOFF_DIR": str(run), "SIGNOFF_VCM": "vdd", "SIGNOFF_CORNER": "fast_hot"} | changes
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def hand_out(vsense, code):
    """The model's OUT for the fake ngspice's blocks: A = 1007, Rs = 10, gm = 100 uS, steps 0.8 mV and 0.9 mV."""
    offset = -code * (0.8e-3 if code > 0 else 0.9e-3)
    current = (5e-6 + 1e-4 * 0.025 + 1e-4 * 1007 * (vsense - offset)) / (1 + 1e-4 * 5010 * 1008)
    return max(0.0, 60000 * current)


def test_bench_with_a_known_circuit(tmp_path):
    # I = (5 uA + 2.5 uA + 100 uS x 1007 x 25 mV) / (1 + 100 uS x 5.01k x 1008) = 4.990040 uA, OUT = 299.4024 mV
    # against 299.0 mV. Gain 12 x 0.1007 x 5k / 506.008 = 11.94052, -0.4956 %. The circuit's OUT leaves the 1 %
    # band 0.2 us ln 100 after 1 us, EN crosses half the supply at 0.5025 us: 1.4185 us. BP is within 5 % 80 ns ln 20
    # after ENA.
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["out_model_mv"] == pytest.approx(299.4024, abs=2e-3)
    assert found["out_circuit_mv"] == pytest.approx(299.0, abs=1e-4)
    assert found["dout_mv"] == pytest.approx(0.4024, abs=2e-3)
    assert found["gain_error_pct"] == pytest.approx(-0.4956, abs=1e-3)
    assert found["t_wake_circuit_us"] == pytest.approx(1.4185, abs=3e-3)
    assert found["wake_error_pct"] == pytest.approx((found["t_wake_model_us"] / 1.4185 - 1) * 100, abs=0.3)
    assert found["out_peak_circuit_mv"] == pytest.approx(299.0, abs=0.1)

    # Both clip at 10 mV and code -15 (the loop asks for less than no current), and that point is left out.
    worst = max(abs(hand_out(vsense, code) - 11.96 * (vsense + code * (0.8e-3 if code > 0 else 0.9e-3)))
                for vsense in (0.01, 0.025, 0.05) for code in (0, 15, -15, 5, -10, 7) if (vsense, code) != (0.01, -15))
    assert found["dout_max_mv"] == pytest.approx(worst * 1e3, abs=2e-3)
    assert "10 mV, code -15 is left out" in done.stderr
    assert "10 mV, code -10: model" in done.stderr
    assert found["out_ceiling_model_mv"] == pytest.approx(720.0, abs=1e-3)

    written = json.loads((tmp_path / "run" / "model_parameters.json").read_text())
    assert written["run"] == "fast_hot vcm=vdd"
    expected = {"source_ohm": 10.0, "output_pole_hz": 1e6, "precharge_s": 0.4e-6, "amp_gain": 1007.0,
                "bias_start_s": 239.66e-9, "rsp_v": 1.32, "r1_ohm": 5000.0, "r2_ohm": 60000.0, "ms_gm_s": 1e-4,
                "g_reference_v": 0.5, "g_low_v": 0.2, "g_high_v": 1.1, "dac_lsb_pos_v": 0.8e-3,
                "dac_segment_pos_v": 1.6e-3, "dac_lsb_neg_v": 0.9e-3, "dac_segment_neg_v": 1.8e-3,
                "g_landing_v": 0.5075, "g_kick_v": 0.49, "amp_input_start_a": -1e-6, "bias_settle_s": 150e-9,
                "amp_offset_start_v": 2e-3}
    for name, value in expected.items():
        assert written[name] == pytest.approx(value, rel=5e-3), name
    assert written["amp_cm_slope"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("deck", ["sense", "amp", "start", "settle", "circuit+0", "circuit-15"])
def test_bench_fails_on_an_ngspice_error(tmp_path, deck):
    done = run_bench(tmp_path, FAKE_NGSPICE_BROKEN=deck)
    assert done.returncode != 0
    assert "model: error:" in done.stderr and "no such vector" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": str(CASES / "header_typical.spice")}, "draws mismatch"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "No such file"),
    ({"SIGNOFF_NETLIST": str(CASES / "ngspice_corner.log")}, "holds no subcircuit"),
    ({"SIGNOFF_VCM": "high"}, "neither a number nor vdd"),
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
])
def test_bench_fails_on_bad_environment(tmp_path, changes, message):
    done = run_bench(tmp_path, **changes)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
