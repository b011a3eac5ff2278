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
    # A = 1e8 leaves 12 x 25 mV within 2 uV
    p = hand_case(curve_gain=1e8, iref=0.0)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.300, abs=2e-6)
    assert caelis.closed_loop_gain(p) == pytest.approx(12.0, rel=1e-6)


def test_finite_loop_gain():
    # A = 1000, beta = 5k/15k = 1/3, T = 333.3: OUT = 0.3 x 1000/1003 = 299.1027 mV
    p = hand_case(curve_gain=1000.0, iref=0.0)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.29910269, abs=1e-8)
    assert caelis.closed_loop_gain(p) == pytest.approx(12 * 1000 / 1003, rel=1e-9)


def test_reference_point_is_exact_at_finite_gain():
    # At vsense = R1 Iref + Vos the loop sits at its reference current whatever A is.
    p = hand_case(curve_gain=50.0, offset=0.001, iref=4.8e-6)
    g, current, out, clip = caelis.operating_point(p, 0.025)
    assert current == pytest.approx(4.8e-6, rel=1e-9)
    assert g == pytest.approx(0.5, abs=1e-9)
    assert clip is None


def test_source_resistance():
    # 10 ohm on RSP: OUT = 12 x 5k x 25 mV / 5.01k = 299.4012 mV
    p = hand_case(curve_gain=1e8, iref=0.0, source_ohm=10.0)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.2994012, abs=2e-6)


def test_loop_solved_from_the_curves():
    # A = 1000, Rs = 10, Iref = 5 uA, Vos = 0.3 mV, 40 mV:
    # I = (1000 x 39.7 mV + 15k x 5 uA) / (15k + 10 + 1000 x 5.01k) = 39.775 / 5025010 = 7.915407 uA,
    # OUT = 60k x I = 474.9244 mV, G = 0.5 - 15k x 2.915407 uA - 10 x 7.915407 uA = 0.4561897 V
    p = hand_case(curve_gain=1000.0, offset=0.0003, source_ohm=10.0)
    g, current, out, clip = caelis.operating_point(p, 0.040)
    assert current == pytest.approx(7.915407e-6, rel=1e-6)
    assert out == pytest.approx(0.4749244, abs=1e-7)
    assert g == pytest.approx(0.4561897, abs=1e-7)
    assert clip is None


@pytest.mark.parametrize("code, out", [
    (0, 0.288),     # 12 x (25 - 1) mV
    (5, 0.336),     # offset 1 - 5 x 0.8 = -3 mV
    (-5, 0.234),    # offset 1 + 5 x 0.9 = 5.5 mV
    (15, 0.432),    # offset 1 - 12 = -11 mV
    (-15, 0.126),   # offset 1 + 13.5 = 14.5 mV
])
def test_offset_with_trim(code, out):
    p = hand_case(curve_gain=1e8, iref=0.0, offset=0.001)
    assert caelis.settled_out(p, 0.025, code) == pytest.approx(out, abs=2e-6)


@pytest.mark.parametrize("vsense, out", [
    (0.025, 0.300),        # at the 25 mV level
    (0.010, 0.11964),      # 2 mV/V x 15 mV = 30 uV less: 12 x 9.97 mV
    (0.040, 0.48036),      # between the 25 mV and 50 mV levels: 30 uV more
    (0.055, 0.6606),       # beyond the 50 mV level, held there: 50 uV more
])
def test_common_mode_of_the_amplifier(vsense, out):
    p = hand_case(curve_gain=1e8, iref=0.0, cm_slope=0.002)
    assert caelis.settled_out(p, vsense) == pytest.approx(out, abs=2e-6)


@pytest.mark.parametrize("code", [16, -16, 31])
def test_code_out_of_range(code):
    with pytest.raises(caelis.ModelError, match="outside -15 to"):
        caelis.settled_out(hand_case(), 0.025, code)


def test_output_never_negative():
    p = hand_case(curve_gain=1e8, iref=0.0, offset=0.004)
    assert caelis.operating_point(p, 0.002)[2:] == (0.0, "bottom")


def test_output_clips_at_the_ceiling():
    # MS gives at most 12 uA, so OUT stops at 12 x 5k x 12 uA = 720 mV: 50 mV at code +15 asks for 744 mV.
    # At 45 mV the loop still holds: 12 x 57 mV = 684 mV.
    p = hand_case(curve_gain=1e8, iref=0.0)
    assert caelis.ceiling(p) == pytest.approx(0.720, abs=1e-9)
    assert caelis.operating_point(p, 0.050, 15)[2:] == (pytest.approx(0.720, abs=1e-9), "top")
    assert caelis.operating_point(p, 0.045, 15)[2:] == (pytest.approx(0.684, abs=2e-6), None)


def test_current_drawn_by_the_amplifier():
    # N1 held at RSN: R1 carries 25 mV / 5k = 5 uA, of which IN_S takes 10 nA, so MS carries 4.99 uA and
    # OUT = 60k x 4.99 uA = 299.4 mV.
    p = hand_case(curve_gain=1e8, iref=0.0, load=10e-9)
    assert caelis.settled_out(p, 0.025) == pytest.approx(0.2994, abs=2e-6)


def test_linear_loop_settles_at_the_curves_point():
    p = hand_case(curve_gain=2000.0, offset=0.0005, source_ohm=10.0, amp_gain=1500.0)
    line = p | caelis.linearised(p, 0.030)
    g, current, out, clip = caelis.operating_point(p, 0.030)
    a, r1, rs, rt = line["amp_gain"], line["r1_ohm"], line["source_ohm"], line["ms_transresistance_ohm"]
    linear = (a * (0.030 - caelis.linear_offset(line, 0)) + rt * line["reference_current_a"]) / (rt + rs + a * (r1 + rs))
    assert linear == pytest.approx(current, rel=1e-9)
    assert rt == pytest.approx(15000.0, rel=1e-6)
    assert line["dac_step_pos_v"] == pytest.approx(0.8e-3, rel=1e-6)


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
    # Bias up at 0.1 us; the G preset gives 4.5 uA (270 mV) through the 1 MHz output pole until END at
    # 0.4 us, where OUT is 270 (1 - exp(-0.3 us / tau)) = 229.0 mV. The loop settles in nanoseconds, so
    # OUT then runs from 229.0 mV to 300 mV through the pole: 0.4 us + tau ln(71.0 / 3.0) = 0.9036 us.
    p = hand_case()
    time, out = caelis.wake(p, 0.025, stop=3e-6)
    assert out[time < 0.1e-6].max() == 0.0
    assert out[np.searchsorted(time, 0.4e-6) - 1] == pytest.approx(0.2290, abs=0.5e-3)
    assert out[-1] == pytest.approx(0.300, abs=1e-6)
    assert caelis.wake_time(time, out, caelis.settled_out(p, 0.025)) == pytest.approx(0.9036e-6, abs=10e-9)


def test_wake_preset_level_moves_with_x():
    # An X preset 7.5 mV above its settled level moves G down by as much at END,
    # so the loop starts from 5 uA, not 4.5 uA, and has less to do.
    slow = dict(amp_gain=1e3, amp_pole1_hz=1e3)
    time, first = caelis.wake(hand_case(**slow), 0.025, stop=3e-6)
    time, second = caelis.wake(hand_case(x_preset_v=0.4075, **slow), 0.025, stop=3e-6)
    final = caelis.settled_out(hand_case(**slow), 0.025)
    assert caelis.wake_time(time, second, final) < caelis.wake_time(time, first, final)


# PARAMETER FILE

def write_case(tmp_path, values):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    return path


def test_parameter_file_reads(tmp_path):
    p = caelis.load_parameters(write_case(tmp_path, model_hand.values()))
    assert p["amp_gain"] == 1e5 and p["amp_d_v"].shape == (3, 91) and p["amp_in_a"].shape == (3, 91)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(caelis.ModelError, match="does not exist"):
        caelis.load_parameters(tmp_path / "none.json")


def test_garbled_parameter_file():
    with pytest.raises(caelis.ModelError, match="not JSON"):
        caelis.load_parameters(CASES / "model_parameters_truncated.json")


def rising(values):
    values["sense_current_a"][5] = 1e-3


@pytest.mark.parametrize("name, value, message", [
    ("amp_gain", None, "lack amp_gain"),
    ("amp_gain", "12", "not a number"),
    ("amp_gain", True, "not a number"),
    ("x_reference_v", float("nan"), "not a finite number"),
    ("rsp_v", float("inf"), "not a finite number"),
    ("rsp_v", 24.0, "outside"),
    ("output_pole_hz", -1e6, "outside"),
    ("amp_zero_hz", 10.0, "too near the origin"),
    ("sense_g_v", [0.5] * 20, "does not rise"),
    ("sense_g_v", [0.1, 0.2], "at least 8 points"),
    ("sense_out_v", [0.1] * 20, "points, not"),
    ("amp_d_v", [[0.0] * 91], "one curve for each"),
    ("amp_rsn_v", "1.15", "not a list"),
    ("amp_d_pos_v", 0.0, "one curve for each"),
    ("sense_current_a", rising, "rises with G"),
])
def test_bad_parameter_file(tmp_path, name, value, message):
    values = model_hand.values()
    if value is None:
        del values[name]
    elif callable(value):
        value(values)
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
    """OUT of the fake ngspice's straight lines: A = 1007, Rs = 10, Iref = 5 uA, steps 0.8 mV and 0.9 mV."""
    offset = -code * (0.8e-3 if code > 0 else 0.9e-3)
    current = (1007 * (vsense - offset) + 15000 * 5e-6) / (15000 + 10 + 1007 * 5010)
    return max(0.0, 60000 * current)


def test_bench_with_a_known_circuit(tmp_path):
    # I = (1007 x 25 mV + 15k x 5 uA) / (15k + 10 + 1007 x 5.01k) = 4.990040 uA, OUT = 299.4024 mV against 299.0 mV.
    # Gain 12 x 5k x 1007 / 5060080 = 11.94052, -0.4956 %. The circuit's OUT leaves the 1 % band 0.2 us ln 100
    # after 1 us, EN crosses half the supply at 0.5025 us: 1.4185 us. BP is within 5 % 80 ns ln 20 after ENA.
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["out_model_mv"] == pytest.approx(299.4024, abs=2e-3)
    assert found["out_circuit_mv"] == pytest.approx(299.0, abs=1e-4)
    assert found["dout_mv"] == pytest.approx(0.4024, abs=2e-3)
    assert found["gain_error_pct"] == pytest.approx(-0.4956, abs=1e-3)
    assert found["t_wake_circuit_us"] == pytest.approx(1.4185, abs=3e-3)

    # Both clip at 10 mV and code -15 (the loop asks for less than no current), and that point is left out.
    worst = max(abs(hand_out(vsense, code) - 11.96 * (vsense + code * (0.8e-3 if code > 0 else 0.9e-3)))
                for vsense in (0.01, 0.025, 0.05) for code in (0, 15, -15) if (vsense, code) != (0.01, -15))
    assert found["dout_max_mv"] == pytest.approx(worst * 1e3, abs=2e-3)
    assert "10 mV, code -15 is left out" in done.stderr
    assert found["out_ceiling_model_mv"] == pytest.approx(720.0, abs=1e-3)

    written = json.loads((tmp_path / "run" / "model_parameters.json").read_text())
    assert written["run"] == "fast_hot vcm=vdd"
    expected = {"source_ohm": 10.0, "output_pole_hz": 1e6, "precharge_s": 0.4e-6, "amp_gain": 1007.0,
                "bias_start_s": 239.66e-9, "dac_start_s": 860.5e-9, "rsp_v": 1.32}
    for name, value in expected.items():
        assert written[name] == pytest.approx(value, rel=5e-3), name
    assert written["amp_rsn_v"] == pytest.approx([1.27, 1.295, 1.32])


@pytest.mark.parametrize("deck", ["sense", "amp", "circuit+0", "circuit-15"])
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
