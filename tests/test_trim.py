import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim.py"
TOOL = ROOT / "tools" / "production_trim.py"

sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]
import production_trim  # noqa: E402
import trim  # noqa: E402
import trimsearch  # noqa: E402


def response(offset, step=0.86e-3, vsense=0.005):
    """OUT of an ideal front end with the given raw offset, resting at 0 V."""
    return lambda code: max(0.0, 12 * (vsense + offset + step * code))


# CODE SEARCH

@pytest.mark.parametrize("offset, expected", [
    (2.2e-3, -3),    # -3 gives 55.44 mV, -2 gives 65.76 mV
    (-4.0e-3, 5),    # 5 gives 63.60 mV, 4 gives 53.28 mV
    (0.0, 0),        # 0 gives 60.00 mV exactly
    (-1.2e-3, 1),    # 1 gives 55.92 mV, 2 gives 66.24 mV
    (1.6e-3, -2),    # -2 gives 58.56 mV, -1 gives 68.88 mV
    (11.0e-3, -13),  # -13 gives 57.84 mV, -12 gives 68.16 mV
])
def test_search_finds_known_code(offset, expected):
    code, measured = trimsearch.search_code(response(offset))
    assert code == expected
    assert len(measured) <= 7
    assert set(measured) <= set(range(-15, 16))


def test_search_stops_at_the_ends():
    assert trimsearch.search_code(response(20e-3))[0] == -15
    assert trimsearch.search_code(response(-30e-3))[0] == 15


def test_search_keeps_landing_code_on_a_clipped_output():
    # Every code leaves OUT at 0 V, so 14 and 15 tie and the search keeps 15.
    code, measured = trimsearch.search_code(lambda code: 0.0)
    assert code == 15
    assert measured[14] == measured[15] == 0.0


def test_search_keeps_landing_code_at_the_top_rail():
    # Every code leaves OUT at 1.2 V, so -15 and -14 tie and the search keeps -15.
    code, measured = trimsearch.search_code(lambda code: 1.2)
    assert code == -15
    assert measured[-15] == measured[-14] == 1.2


@pytest.mark.parametrize("offset", [tenths * 1e-4 for tenths in range(-300, 301, 7)])
def test_search_is_as_near_as_every_code(offset):
    code, _ = trimsearch.search_code(response(offset))
    best = min(abs(response(offset)(other) - 0.060) for other in range(-15, 16))
    assert abs(response(offset)(code) - 0.060) == best


def test_search_tie_between_neighbours():
    # Codes 0 and 1 sit 0.5 either side of the target. The search lands on 1, the first code at or above it.
    code, measured = trimsearch.search_code(lambda code: code + 0.5, target=1.0)
    assert code == 1
    assert measured[0] == 0.5 and measured[1] == 1.5
    # A flat step: 2 gives 0.5, and 3 and 4 give 1.5. The search lands on 3 and keeps it.
    code, _ = trimsearch.search_code(lambda code: 1.5 if code >= 3 else 0.5, target=1.0)
    assert code == 3


def test_nearest_code_in_both_orders():
    assert trimsearch.nearest_code({2: 0.0590, 3: 0.0615}) == 2
    assert trimsearch.nearest_code({2: 0.0585, 3: 0.0610}) == 3
    assert trimsearch.nearest_code({-4: 0.0650, -5: 0.0580}) == -5
    assert trimsearch.nearest_code({-4: 0.0610, -5: 0.0580}) == -4


def test_nearest_code_tie_goes_to_landing_code():
    assert trimsearch.nearest_code({4: 0.0, 5: 0.0}, landing=5) == 5
    assert trimsearch.nearest_code({4: 0.0, 5: 0.0}, landing=4) == 4
    with pytest.raises(trimsearch.TrimError):
        trimsearch.nearest_code({})


def test_nearest_code_tie_without_landing_goes_to_smaller_magnitude():
    assert trimsearch.nearest_code({1: 0.5, -2: 1.5}, target=1.0) == 1
    assert trimsearch.nearest_code({-2: 0.5, 1: 1.5}, target=1.0) == 1
    assert trimsearch.nearest_code({-2: 0.5, 1: 1.5}, target=1.0, landing=-2) == -2


# PINS

@pytest.mark.parametrize("code, pins", [
    (0, [0, 0, 0, 0, 0]),
    (5, [0, 0, 1, 0, 1]),
    (-5, [1, 0, 1, 0, 1]),
    (10, [0, 1, 0, 1, 0]),
    (-6, [1, 0, 1, 1, 0]),
    (15, [0, 1, 1, 1, 1]),
    (-15, [1, 1, 1, 1, 1]),
])
def test_trim_pins(code, pins):
    assert trimsearch.trim_pins(code) == pins


@pytest.mark.parametrize("code", [16, -16, 31])
def test_trim_pins_out_of_range(code):
    with pytest.raises(trimsearch.TrimError):
        trimsearch.trim_pins(code)


# OFFSET ARITHMETIC

@pytest.mark.parametrize("gain, offset", [(12.0, 1.5e-3), (11.9, -0.38e-3), (12.2, -2.0e-3), (11.7, 2.6e-3)])
def test_input_offset(gain, offset):
    low, high = gain * (0.015 + offset), gain * (0.035 + offset)
    assert trim.input_offset(low, high) == pytest.approx(offset, abs=1e-9)


def test_input_offset_known_numbers():
    # Gain 11.9 and -0.38 mV: 173.978 mV at 15 mV and 411.978 mV at 35 mV.
    assert trim.input_offset(0.173978, 0.411978) == pytest.approx(-0.38e-3, abs=1e-9)
    assert trim.input_offset(0.198, 0.438) == pytest.approx(1.5e-3, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.438, 0.198), (0.2, 0.2), (0.0, 0.0)])
def test_input_offset_needs_a_rising_output(low, high):
    with pytest.raises(trimsearch.TrimError, match="does not rise"):
        trim.input_offset(low, high)


def test_check_offset():
    assert trim.check_offset(0.0564) == pytest.approx(0.7e-3, abs=1e-9)
    assert trim.check_offset(0.043078) == pytest.approx(-0.410167e-3, abs=1e-9)
    assert trim.check_offset(0.0) == pytest.approx(-4e-3, abs=1e-12)


# HEADER

def test_typical_header_keeps_mismatch_and_seed():
    given = (CASES / "header_slow_cold_seed7.spice").read_text()
    assert trimsearch.typical_header(given) == (CASES / "header_slow_cold_seed7_typical.spice").read_text()


def test_typical_header_without_mismatch():
    text = trimsearch.typical_header((CASES / "header_fast_hot.spice").read_text())
    assert "mos_tt\n" in text and "res_typ\n" in text and "cap_typ\n" in text and "dio_tt\n" in text
    assert "_ff" not in text and "_bcs" not in text and "mismatch" not in text
    assert ".temp 25\n" in text and ".param vdd=1.2\n" in text and ".option seed=1 " in text
    assert trimsearch.header_vdd(text) == 1.2


@pytest.mark.parametrize("drop", [".temp", ".param vdd", "cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"])
def test_typical_header_needs_every_line(drop):
    lines = (CASES / "header_slow_cold_seed7.spice").read_text().splitlines()
    with pytest.raises(trimsearch.TrimError, match="no line"):
        trimsearch.typical_header("\n".join(line for line in lines if drop not in line))


def test_typical_header_needs_a_seed_for_mismatch():
    lines = (CASES / "header_slow_cold_seed7.spice").read_text().splitlines()
    with pytest.raises(trimsearch.TrimError, match="seed"):
        trimsearch.typical_header("\n".join(line for line in lines if not line.startswith(".option")))


def test_typical_header_refuses_a_wrong_section():
    text = (CASES / "header_fast_hot.spice").read_text().replace("cornerRES.lib res_bcs", "cornerRES.lib cap_bcs")
    with pytest.raises(trimsearch.TrimError, match="another kind"):
        trimsearch.typical_header(text)


def test_header_params_are_dropped():
    text = trimsearch.without_params(".param vdd=1.32\n.param vcm=vdd\n.param vdd=1.2 vcm=0.95 vsense=0.01 other=3\n", ("vcm", "vsense"))
    assert text == ".param vdd=1.32\n.param vdd=1.2 other=3\n"
    assert trimsearch.header_vdd((CASES / "header_slow_cold_seed7.spice").read_text()) == 1.08


# INJECTED OFFSET

@pytest.mark.parametrize("given, volts", [
    (None, 0.0), ("0", 0.0), ("0.01", 0.01), ("-0.01", -0.01), ("-5e-2", -0.05), ("0.05", 0.05),
])
def test_injected_offset(given, volts):
    assert trimsearch.injected_offset(given) == volts


@pytest.mark.parametrize("given, message", [
    ("", "not a number"),
    ("ten", "not a number"),
    ("10m", "not a number"),
    ("10", "outside"),      # millivolts written as volts
    ("-0.0501", "outside"),
    ("nan", "outside"),
    ("inf", "outside"),
])
def test_injected_offset_refuses_bad_values(given, message):
    with pytest.raises(trimsearch.TrimError, match=message):
        trimsearch.injected_offset(given)


# NGSPICE OUTPUT

POINTS = [0.015, 0.035, 0.004]


def test_outputs_read():
    text = (CASES / "ngspice_corner.log").read_text()
    trimsearch.check_log(text, 0, "log")
    assert trimsearch.outputs(text, POINTS) == [0.173978, 0.411978, 0.043078]


@pytest.mark.parametrize("case, message", [
    ("ngspice_garbled.log", "not a number"),
    ("ngspice_truncated.log", "no value for vout_3, vsense_3"),
    ("ngspice_nan.log", "vout_1 as nan"),
    ("ngspice_stuck_source.log", "not 35 mV"),
])
def test_outputs_refuse_bad_values(case, message):
    with pytest.raises(trimsearch.TrimError, match=message):
        trimsearch.outputs((CASES / case).read_text(), POINTS)


def test_outputs_refuse_a_repeated_value():
    text = (CASES / "ngspice_corner.log").read_text() + "vout_1 = 1.0e-01\n"
    with pytest.raises(trimsearch.TrimError, match="twice"):
        trimsearch.outputs(text, POINTS)


def test_check_log_refuses_errors_and_exit_codes():
    with pytest.raises(trimsearch.TrimError, match="no such vector"):
        trimsearch.check_log((CASES / "ngspice_error.log").read_text(), 0, "log")
    with pytest.raises(trimsearch.TrimError, match="exited with code 1"):
        trimsearch.check_log((CASES / "ngspice_corner.log").read_text(), 1, "log")
    trimsearch.check_log("Warning: redefinition of .subckt sg13g2_inv_1, ignored\n", 0, "log")


def test_deck_sets_pins_and_points():
    text = trimsearch.deck("title", (CASES / "header_fast_hot.spice").read_text(), CASES / "leaf_stub.spice", 1.32, POINTS, -6)
    assert ".param vcm=vdd" not in text
    assert ".param vcm=1.32 vsense=0.015\n" in text
    assert "vtrim4 trim4_in 0 {vdd}\nvtrim3 trim3_in 0 0\nvtrim2 trim2_in 0 {vdd}\nvtrim1 trim1_in 0 {vdd}\nvtrim0 trim0_in 0 0\n" in text
    assert "alter vrsn dc = 1.285\n" in text and "alter vrsn dc = 1.316\n" in text
    assert "alter vinject dc = 0\n" in text


def test_deck_sets_the_injection_before_the_first_point():
    text = trimsearch.deck("title", (CASES / "header_typical.spice").read_text(), CASES / "leaf_stub.spice", 1.1, POINTS, 9,
                           -0.01)
    assert text.index("alter vinject dc = -0.01\n") < text.index("\nop\n")
    assert text.count("alter vinject") == 1


# WHOLE BENCH, WITH A STAND-IN FOR NGSPICE

def fake_ngspice(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    fake.chmod(0o755)
    return tools


def run_bench(tmp_path, header, log=None, exit_code=0, deck="corner", **changes):
    tools = fake_ngspice(tmp_path)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "FAKE_NGSPICE"))} | {
        "PATH": f"{tools}:{os.environ['PATH']}", "PDK_ROOT": str(tmp_path), "SIGNOFF_HEADER": str(CASES / header),
        "SIGNOFF_NETLIST": str(CASES / "leaf_stub.spice"), "SIGNOFF_DIR": str(run), "SIGNOFF_VCM": "vdd"}
    if log:
        environment |= {"FAKE_NGSPICE_LOG": str(CASES / log), "FAKE_NGSPICE_EXIT": str(exit_code), "FAKE_NGSPICE_DECK": deck}
    environment |= changes
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def test_bench_at_typical(tmp_path):
    # Raw offset +2.2 mV: code -3 leaves -0.38 mV.
    done = run_bench(tmp_path, "header_typical.spice", SIGNOFF_VCM="1.1")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code"] == -3
    assert found["offset_trimmed_mv"] == pytest.approx(-0.38, abs=1e-3)
    assert found["offset_4mv_mv"] == pytest.approx(-0.38, abs=1e-3)
    assert len(list((tmp_path / "run").glob("search*.sp"))) <= 7


def test_bench_holds_the_typical_code_at_fast_hot(tmp_path):
    # The step is 1.0908 mV at 105 C, so the held code -3 leaves -1.0723 mV. A search at 105 C would pick -2.
    done = run_bench(tmp_path, "header_fast_hot.spice")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code"] == -3
    assert found["offset_trimmed_mv"] == pytest.approx(-1.0723, abs=1e-3)
    assert ".temp 25\n" in (tmp_path / "run" / "search-3.sp").read_text()
    assert ".temp 105\n" in (tmp_path / "run" / "corner.sp").read_text()


@pytest.mark.parametrize("inject, code, residual", [
    ("0.01", -14, 0.16),    # raw +12.2 mV: -14 gives 61.92 mV, -15 gives 51.60 mV
    ("-0.01", 9, -0.06),    # raw -7.8 mV: 9 gives 59.28 mV, 10 gives 69.60 mV
])
def test_bench_trims_an_injected_offset(tmp_path, inject, code, residual):
    done = run_bench(tmp_path, "header_typical.spice", SIGNOFF_VCM="1.1", SIGNOFF_INJECT=inject)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code"] == code
    assert found["offset_trimmed_mv"] == pytest.approx(residual, abs=1e-3)
    assert found["offset_4mv_mv"] == pytest.approx(residual, abs=1e-3)
    for deck in (tmp_path / "run").glob("*.sp"):
        assert f"alter vinject dc = {inject}\n" in deck.read_text()


def test_bench_holds_the_code_of_an_injected_offset_at_fast_hot(tmp_path):
    # Code 9 is found at 25 C and held at 105 C, where the step is 1.090766 mV: -7.8 + 9.816894 mV.
    done = run_bench(tmp_path, "header_fast_hot.spice", SIGNOFF_INJECT="-0.01")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code"] == 9
    assert found["offset_trimmed_mv"] == pytest.approx(2.0169, abs=1e-3)


@pytest.mark.parametrize("log, exit_code, message", [
    ("ngspice_garbled.log", 0, "not a number"),
    ("ngspice_truncated.log", 0, "no value"),
    ("ngspice_error.log", 0, "no such vector"),
    ("ngspice_corner.log", 1, "exited with code 1"),
])
def test_bench_fails_on_bad_ngspice_output(tmp_path, log, exit_code, message):
    done = run_bench(tmp_path, "header_typical.spice", log, exit_code)
    assert done.returncode != 0
    assert "trim: error:" in done.stderr and message in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "No such file"),
    ({"SIGNOFF_NETLIST": str(CASES / "ngspice_corner.log")}, "holds no subcircuit"),
    ({"SIGNOFF_VCM": "high"}, "neither a number nor vdd"),
    ({"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_INJECT": "10mV"}, "not a number of volts"),
    ({"SIGNOFF_INJECT": "10"}, "outside"),
    ({"SIGNOFF_INJECT": ""}, "not a number"),
])
def test_bench_fails_on_bad_environment(tmp_path, changes, message):
    done = run_bench(tmp_path, "header_typical.spice", **changes)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_bench_fails_on_unreadable_header(tmp_path):
    done = run_bench(tmp_path, "ngspice_corner.log")
    assert done.returncode != 0
    assert "no line for" in done.stderr
    assert done.stdout == ""


def test_bench_reads_a_canned_corner_run(tmp_path):
    # Gain 11.9 and -0.38 mV in the canned run, after a search that settles on code -3.
    done = run_bench(tmp_path, "header_typical.spice", "ngspice_corner.log", SIGNOFF_VCM="1.1")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"offset_trimmed_mv": -0.38, "offset_4mv_mv": -0.4102, "code": -3}
    assert "transient" not in done.stderr


def test_bench_notes_a_transient_operating_point(tmp_path):
    done = run_bench(tmp_path, "header_typical.spice", "ngspice_transient_op.log", SIGNOFF_VCM="1.1")
    assert done.returncode == 0, done.stderr
    assert "corner converged only through a transient" in done.stderr
    assert figures(done.stdout)["offset_trimmed_mv"] == -0.38


def test_bench_reads_values_apart_from_stderr_notes(tmp_path):
    # Every print of the fake is split by two notes on stderr, as ngspice's gmin notes were once.
    done = run_bench(tmp_path, "header_typical.spice", SIGNOFF_VCM="1.1", FAKE_NGSPICE_NOTES="1")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["offset_trimmed_mv"] == pytest.approx(-0.38, abs=1e-3)
    log = (tmp_path / "run" / "corner.log").read_text()
    assert "vsense_2 = 3.5" in log and "* ngspice stderr\nNote: Starting dynamic gmin stepping\n" in log


def test_bench_fails_when_the_search_point_is_wrong(tmp_path):
    # A run at 15 mV where the search asked for 5 mV.
    done = run_bench(tmp_path, "header_typical.spice", "ngspice_corner.log", deck="search")
    assert done.returncode != 0
    assert "not 5 mV" in done.stderr
    assert done.stdout == ""


# PRODUCTION TRIM TOOL

SIGNOFF_OUT = CASES / "trim_signoff"
RUNS = SIGNOFF_OUT / "spec" / "trim"
# Raw offsets of the fake's seeds 2 to 4 (seed 1 keeps +2.2 mV): past both ends of the range, and at the top rail.
OFFSETS = "2:20,3:-30,4:200"
FUSES = """part,code,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,out_mv,residual_mv,result,reason
1,-3,1,0,0,1,1,55.440,-0.380,fuse,
2,-15,1,1,1,1,1,145.200,7.100,reject,residual too large
3,15,0,1,1,1,1,0.000,-5.000,reject,residual too large; output clipped; output flat
4,-15,1,1,1,1,1,1200.000,95.000,reject,residual too large; output clipped; output flat
"""
# Offsets inside the range, every part to fuse.
CLEAN_OFFSETS = "2:5,3:-7,4:0.4"
CLEAN_FUSES = """part,code,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,out_mv,residual_mv,result,reason
1,-3,1,0,0,1,1,55.440,-0.380,fuse,
2,-6,1,0,1,1,0,58.080,-0.160,fuse,
3,8,0,1,0,0,0,58.560,-0.120,fuse,
4,0,0,0,0,0,0,64.800,0.400,fuse,
"""
LIMIT = 0.5e-3


def run_tool(tmp_path, signoff=SIGNOFF_OUT, parts=4, log=None, exit_code=0, deck="search", extra=(), **changes):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith(("SIGNOFF_", "FAKE_NGSPICE", "SPICE_USERINIT_DIR"))} | {
        "PATH": f"{fake_ngspice(tmp_path)}:{os.environ['PATH']}", "PDK_ROOT": str(tmp_path), "FAKE_NGSPICE_OFFSETS": OFFSETS,
        "FAKE_NGSPICE_INIT": str((ROOT / signoff / "spice").resolve())}
    if log:
        environment |= {"FAKE_NGSPICE_LOG": str(CASES / log), "FAKE_NGSPICE_EXIT": str(exit_code), "FAKE_NGSPICE_DECK": deck}
    environment |= changes
    command = [sys.executable, str(TOOL), "--signoff", str(signoff), "--parts", str(parts), "--work", str(tmp_path / "parts"),
               "--output", str(tmp_path / "fuses.csv"), "-j", "2", *extra]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def copy_runs(tmp_path, names):
    """A copy of the case runs under other folder names, {new name: case folder}, and the copy's run folder."""
    signoff = tmp_path / "signoff"
    shutil.copytree(SIGNOFF_OUT / "spice", signoff / "spice")
    for name, case in names.items():
        shutil.copytree(RUNS / case, signoff / "spec" / "trim" / name)
    return signoff, signoff / "spec" / "trim"


@pytest.mark.parametrize("code, row", [
    (-3, [7, -3, 1, 0, 0, 1, 1, "55.440", "-0.380", "fuse", ""]),
    (0, [7, 0, 0, 0, 0, 0, 0, "55.440", "-0.380", "fuse", ""]),
    (15, [7, 15, 0, 1, 1, 1, 1, "55.440", "-0.380", "fuse", ""]),
    (-15, [7, -15, 1, 1, 1, 1, 1, "55.440", "-0.380", "fuse", ""]),
    (6, [7, 6, 0, 0, 1, 1, 0, "55.440", "-0.380", "fuse", ""]),
])
def test_fuse_row_carries_the_pins(code, row):
    assert list(production_trim.fuse_rows([(7, code, 0.05544, [])])) == [row]


def test_fuse_row_of_a_rejected_part():
    reasons = [("residual too large", "detail"), ("output flat", "detail")]
    assert list(production_trim.fuse_rows([(2, -15, 0.1452, reasons)])) == [
        [2, -15, 1, 1, 1, 1, 1, "145.200", "7.100", "reject", "residual too large; output flat"]]


def test_fuse_row_refuses_a_code_out_of_range():
    with pytest.raises(trimsearch.TrimError):
        list(production_trim.fuse_rows([(1, 16, 0.06, [])]))


# REJECT RULE

def reasons(code, measured, limit=LIMIT):
    return [reason for reason, _ in production_trim.reject_reasons(code, measured, limit)]


def test_residual_limit_is_half_the_locked_step():
    assert production_trim.residual_limit(production_trim.LIMITS) == pytest.approx(LIMIT, abs=1e-15)


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = \"trim_range_pos\"\nmin = 12.0\nunit = \"mV\"\n", "0 trim_step rows"),
    ("[[spec]]\nname = \"trim_step\"\nmax = 1.0\nunit = \"mV\"\n" * 2, "2 trim_step rows"),
    ("[[spec]]\nname = \"trim_step\"\nmin = 1.0\nunit = \"mV\"\n", "no positive max in mV"),
    ("[[spec]]\nname = \"trim_step\"\nmax = 1.0\nunit = \"uV\"\n", "no positive max in mV"),
    ("[[spec]]\nname = \"trim_step\"\nmax = true\nunit = \"mV\"\n", "no positive max in mV"),
    ("[[spec]\nname = 1\n", "can't be read"),
])
def test_residual_limit_refuses_a_bad_limits_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(trimsearch.TrimError, match=message):
        production_trim.residual_limit(path)
    with pytest.raises(trimsearch.TrimError, match="can't be read"):
        production_trim.residual_limit(tmp_path / "absent.toml")


def test_part_exactly_at_the_limit_is_fused():
    # Steps of exactly the 1.0 mV limit and a raw offset half way between codes: 6 mV at OUT either way.
    assert reasons(0, {-1: 0.054, 0: 0.066, 1: 0.078}) == []
    assert reasons(-1, {-2: 0.042, -1: 0.054, 0: 0.066}) == []


def test_part_just_past_the_limit_is_rejected():
    assert reasons(0, {-1: 0.054012, 0: 0.066012, 1: 0.078012}) == ["residual too large"]
    assert reasons(0, {-1: 0.041988, 0: 0.053988, 1: 0.065988}) == ["residual too large"]


def test_clipped_outputs():
    # A part whose code still leaves OUT near 60 mV is judged on the clip alone when its step moves.
    assert reasons(0, {-1: 0.0, 0: 0.006, 1: 0.018}, limit=1.0) == ["output clipped"]
    assert reasons(0, {-1: 0.0, 0: 0.0061, 1: 0.018}, limit=1.0) == []
    assert reasons(0, {-1: 0.58, 0: 0.594, 1: 0.6}, limit=1.0) == ["output clipped"]
    assert reasons(0, {-1: 0.58, 0: 0.5939, 1: 0.6}, limit=1.0) == []
    assert reasons(15, {14: 0.0, 15: 0.0}) == ["residual too large", "output clipped", "output flat"]
    assert reasons(-15, {-15: 1.2, -14: 1.2}) == ["residual too large", "output clipped", "output flat"]


def test_flat_outputs():
    # OUT at 60 mV, but it must rise 1.2 mV or more from the code below to the code above.
    assert reasons(3, {2: 0.0594, 3: 0.060, 4: 0.0606}) == ["output flat"]
    assert reasons(3, {2: 0.0594, 3: 0.060, 4: 0.0607}) == []
    assert reasons(3, {2: 0.070, 3: 0.060, 4: 0.050}) == ["output flat"]
    # At the ends of the range only one neighbour exists.
    assert reasons(15, {14: 0.0595, 15: 0.060}) == ["output flat"]
    assert reasons(-15, {-15: 0.060, -14: 0.070}) == []


def test_reject_needs_both_neighbours():
    with pytest.raises(trimsearch.TrimError, match="codes -1 and \\+1"):
        production_trim.reject_reasons(0, {0: 0.060, 1: 0.070}, LIMIT)


def test_tool_writes_known_codes_and_rejects(tmp_path):
    done = run_tool(tmp_path)
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == FUSES
    assert "part 1: fuse code -3, OUT 55.440 mV, residual -0.380 mV" in done.stderr
    assert "part 2: reject at code -15: residual +7.100 mV is more than 0.5 mV\n" in done.stderr
    assert ("part 3: reject at code +15: residual -5.000 mV is more than 0.5 mV; OUT 0.000 mV is at 0 V (6 mV or less); "
            "OUT rises 0.000 mV from code +14 to +15, less than 1.2 mV") in done.stderr
    assert "part 4: reject at code -15: residual +95.000 mV is more than 0.5 mV; OUT 1200.000 mV is at the top" in done.stderr
    assert "production_trim: part 2 rejected: residual too large\n" in done.stderr
    assert "production_trim: part 3 rejected: residual too large; output clipped; output flat\n" in done.stderr
    assert "production_trim: part 4 rejected: residual too large; output clipped; output flat\n" in done.stderr
    assert "production_trim: error: 3 of 4 parts rejected" in done.stderr
    assert "production_trim: part 1 rejected" not in done.stderr
    for part in range(1, 5):
        searched = list((tmp_path / "parts" / f"part_{part}").glob("search*.sp"))
        assert 1 <= len(searched) <= 8
        assert all(".temp 25\n" in deck.read_text() and ".param vcm=1.1 vsense=0.005\n" in deck.read_text()
                   for deck in searched)


def test_clean_run_exits_zero(tmp_path):
    done = run_tool(tmp_path, FAKE_NGSPICE_OFFSETS=CLEAN_OFFSETS)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == CLEAN_FUSES
    assert "rejected" not in done.stderr and "error" not in done.stderr
    assert "production_trim: 4 parts to fuse in" in done.stderr


def test_tool_at_the_limit(tmp_path):
    # Steps of exactly the 1.0 mV limit. Part 1 sits half way between codes, parts 2 and 4 half a step past the ends
    # of the range, and part 3 10 uV further.
    done = run_tool(tmp_path, FAKE_NGSPICE_STEP="1.0", FAKE_NGSPICE_OFFSETS="1:0.5,2:15.5,3:15.51,4:-15.5")
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == """part,code,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0,out_mv,residual_mv,result,reason
1,-1,1,0,0,0,1,54.000,-0.500,fuse,
2,-15,1,1,1,1,1,66.000,0.500,fuse,
3,-15,1,1,1,1,1,66.120,0.510,reject,residual too large
4,15,0,1,1,1,1,54.000,-0.500,fuse,
"""
    assert "production_trim: error: 1 of 4 parts rejected" in done.stderr


def test_tool_measures_both_neighbours(tmp_path):
    # Offset -7 mV: the search runs 0, 8, 12, 10 and 9, lands on 9 (68.88 mV) and keeps 8 (58.56 mV), so the tool
    # runs code 7 as well.
    done = run_tool(tmp_path, parts=1, FAKE_NGSPICE_OFFSETS="1:-7")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fuses.csv").read_text().splitlines()[1] == "1,8,0,1,0,0,0,58.560,-0.120,fuse,"
    assert "part 1: code +7 gives OUT 48.240 mV" in done.stderr
    searched = sorted(deck.name for deck in (tmp_path / "parts" / "part_1").glob("search*.sp"))
    assert searched == ["search+0.sp", "search+10.sp", "search+12.sp", "search+7.sp", "search+8.sp", "search+9.sp"]


def test_tool_reads_values_apart_from_stderr_notes(tmp_path):
    done = run_tool(tmp_path, FAKE_NGSPICE_NOTES="1")
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == FUSES


def test_tool_takes_a_relative_runs_folder(tmp_path):
    # ngspice runs in each part's folder, so the netlist must be included by its absolute path.
    done = run_tool(tmp_path, SIGNOFF_OUT.relative_to(ROOT))
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == FUSES
    assert f".include {RUNS}/tt_vcm_1.1_sample_2/cells.spice\n" in (tmp_path / "parts" / "part_2" / "search+0.sp").read_text()


def test_tool_takes_the_part_from_the_title_line(tmp_path):
    signoff, _ = copy_runs(tmp_path, {"a": "tt_vcm_1.1_sample_4", "b": "tt_vcm_1.1_sample_3",
                                      "c": "tt_vcm_1.1_sample_2", "d": "tt_vcm_1.1_sample_1"})
    done = run_tool(tmp_path, signoff)
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == FUSES


def test_tool_searches_at_typical_whatever_the_run(tmp_path):
    # At 105 C the fake's step is 1.0908 mV and a search there would pick -2. The typical search picks -3.
    signoff, runs = copy_runs(tmp_path, {"fast_hot": "tt_vcm_1.1_sample_1"})
    text = (CASES / "header_fast_hot.spice").read_text().replace("* fast_hot vcm=vdd\n", "* fast_hot vcm=vdd sample 1\n")
    (runs / "fast_hot" / "header.spice").write_text(text)
    done = run_tool(tmp_path, signoff, parts=1)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fuses.csv").read_text().splitlines()[1] == "1,-3,1,0,0,1,1,55.440,-0.380,fuse,"
    assert ".temp 25\n" in (tmp_path / "parts" / "part_1" / "search-3.sp").read_text()


def test_tool_notes_samples_beyond_the_parts(tmp_path):
    done = run_tool(tmp_path, parts=2)
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == "".join(FUSES.splitlines(keepends=True)[:3])
    assert "samples 3 to 4 of the runs are not trimmed" in done.stderr
    done = run_tool(tmp_path, parts=1)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fuses.csv").read_text() == "".join(FUSES.splitlines(keepends=True)[:2])
    assert "samples 2 to 4 of the runs are not trimmed" in done.stderr


@pytest.mark.parametrize("log, exit_code, message", [
    ("ngspice_search_no_value.log", 0, "no value for vout_1"),
    ("ngspice_search_garbled.log", 0, "vout_1 as '8.64000000-02', which is not a number"),
    ("ngspice_search_nan.log", 0, "vout_1 as nan"),
    ("ngspice_search_truncated.log", 0, "no value for vout_1, vsense_1"),
    ("ngspice_search_error.log", 0, "Timestep too small"),
    ("ngspice_search.log", 1, "exited with code 1"),
])
def test_tool_fails_on_bad_simulator_output(tmp_path, log, exit_code, message):
    (tmp_path / "fuses.csv").write_text("stale\n")
    done = run_tool(tmp_path, log=log, exit_code=exit_code)
    assert done.returncode != 0
    for part in range(1, 5):
        assert f"part {part}: error:" in done.stderr
    assert message in done.stderr
    assert "no code for part 1, 2, 3, 4" in done.stderr
    assert not (tmp_path / "fuses.csv").exists()


def test_tool_reads_a_canned_search_point(tmp_path):
    # Every point reads 86.4 mV, so the search walks down to -15 and keeps it, and the part is rejected.
    done = run_tool(tmp_path, parts=1, log="ngspice_search.log")
    assert done.returncode == 1, done.stderr
    assert (tmp_path / "fuses.csv").read_text().splitlines()[1] == \
        "1,-15,1,1,1,1,1,86.400,2.200,reject,residual too large; output flat"


def test_tool_fails_when_one_part_fails(tmp_path):
    # Only part 1 (+2.2 mV) passes code -3 on its way.
    done = run_tool(tmp_path, log="ngspice_search_garbled.log", deck="search-3")
    assert done.returncode != 0
    assert "part 1: error:" in done.stderr and "search-3.log" in done.stderr
    assert "part 2: reject at code -15" in done.stderr and "part 4: reject at code -15" in done.stderr
    assert "no code for part 1;" in done.stderr
    assert not (tmp_path / "fuses.csv").exists()


def test_tool_fails_on_a_missing_part(tmp_path):
    done = run_tool(tmp_path, parts=5)
    assert done.returncode != 0
    assert "part 5: error: the runs hold no sample 5" in done.stderr
    assert "no code for part 5;" in done.stderr
    assert not (tmp_path / "fuses.csv").exists()


def test_tool_refuses_two_runs_of_one_sample(tmp_path):
    signoff, _ = copy_runs(tmp_path, {"a": "tt_vcm_1.1_sample_1", "b": "tt_vcm_1.1_sample_1"})
    done = run_tool(tmp_path, signoff, parts=1)
    assert done.returncode != 0
    assert "sample 1 has two runs" in done.stderr
    assert not (tmp_path / "fuses.csv").exists()


def test_tool_refuses_a_run_without_a_sample(tmp_path):
    signoff, runs = copy_runs(tmp_path, {"a": "tt_vcm_1.1_sample_1"})
    (runs / "a" / "header.spice").write_text((CASES / "header_fast_hot.spice").read_text())
    done = run_tool(tmp_path, signoff, parts=1)
    assert done.returncode != 0
    assert "names no mismatch sample" in done.stderr


def test_tool_refuses_an_empty_netlist(tmp_path):
    signoff, runs = copy_runs(tmp_path, {"a": "tt_vcm_1.1_sample_1"})
    (runs / "a" / "cells.spice").write_text("* nothing\n")
    done = run_tool(tmp_path, signoff, parts=1)
    assert done.returncode != 0
    assert "holds no subcircuit" in done.stderr and "no code for part 1" in done.stderr


@pytest.mark.parametrize("signoff, parts, message", [
    (CASES / "nonexistent", 1, "holds no .spiceinit"),
    (RUNS, 1, "holds no .spiceinit"),
    (SIGNOFF_OUT, 0, "--parts must be 1 or more"),
])
def test_tool_refuses_bad_arguments(tmp_path, signoff, parts, message):
    (tmp_path / "fuses.csv").write_text("stale\n")
    done = run_tool(tmp_path, signoff, parts)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "fuses.csv").exists()


def test_tool_refuses_a_folder_without_trim_runs(tmp_path):
    signoff, runs = copy_runs(tmp_path, {})
    done = run_tool(tmp_path, signoff, parts=1)
    assert done.returncode != 0
    assert "holds no run of the trim bench" in done.stderr
    runs.mkdir(parents=True)
    done = run_tool(tmp_path, signoff, parts=1)
    assert done.returncode != 0
    assert "holds no run folder with a header.spice" in done.stderr


def test_tool_refuses_a_bad_limits_file(tmp_path):
    (tmp_path / "fuses.csv").write_text("stale\n")
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]\nname = \"trim_range_pos\"\nmin = 12.0\nunit = \"mV\"\n")
    done = run_tool(tmp_path, extra=("--limits", str(limits)))
    assert done.returncode == 1
    assert "holds 0 trim_step rows" in done.stderr
    assert not (tmp_path / "fuses.csv").exists()
    assert not (tmp_path / "parts").exists()


def test_tool_runs_ngspice_with_the_runs_own_init(tmp_path):
    # The fake stands for ngspice without the kit's OSDI models when it is given another init folder.
    done = run_tool(tmp_path, FAKE_NGSPICE_INIT=str(tmp_path))
    assert done.returncode != 0
    assert "Error on line 920" in done.stderr


# ONE SEARCH A PART

def bench_in_run(tmp_path, folder, **changes):
    """The trim bench run in a copied sign-off run folder, as signoff runs it there."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "FAKE_NGSPICE"))} | {
        "PATH": f"{fake_ngspice(tmp_path)}:{os.environ['PATH']}", "PDK_ROOT": str(tmp_path),
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_VCM": "1.1", "FAKE_NGSPICE_OFFSETS": OFFSETS} | changes
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_tool_reads_the_benchs_search_back(tmp_path):
    signoff, runs = copy_runs(tmp_path, {"tt_vcm_1.1_sample_1": "tt_vcm_1.1_sample_1"})
    done = bench_in_run(tmp_path, runs / "tt_vcm_1.1_sample_1")
    assert done.returncode == 0, done.stderr
    assert "* ngspice exit code 0\n" in (runs / "tt_vcm_1.1_sample_1" / "search-3.log").read_text()
    done = run_tool(tmp_path, signoff, parts=1, extra=("--condition", "tt vcm=1.1"))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fuses.csv").read_text().splitlines()[1] == "1,-3,1,0,0,1,1,55.440,-0.380,fuse,"
    assert not list((tmp_path / "parts" / "part_1").glob("search*.sp"))


def test_tool_simulates_a_code_whose_deck_differs(tmp_path):
    signoff, runs = copy_runs(tmp_path, {"tt_vcm_1.1_sample_1": "tt_vcm_1.1_sample_1"})
    folder = runs / "tt_vcm_1.1_sample_1"
    assert bench_in_run(tmp_path, folder).returncode == 0
    (folder / "search-3.sp").write_text((folder / "search-3.sp").read_text().replace("vtrim4", "vtrim4 "))
    done = run_tool(tmp_path, signoff, parts=1, extra=("--condition", "tt vcm=1.1"))
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "parts" / "part_1").glob("search*.sp")) == ["search-3.sp"]


@pytest.mark.parametrize("ending", ["* ngspice exit code 1\n", ""])
def test_tool_never_reads_back_a_failed_or_unfinished_run(tmp_path, ending):
    signoff, runs = copy_runs(tmp_path, {"tt_vcm_1.1_sample_1": "tt_vcm_1.1_sample_1"})
    folder = runs / "tt_vcm_1.1_sample_1"
    assert bench_in_run(tmp_path, folder).returncode == 0
    log = folder / "search-3.log"
    log.write_text(log.read_text().replace("* ngspice exit code 0\n", ending))
    done = run_tool(tmp_path, signoff, parts=1, extra=("--condition", "tt vcm=1.1"))
    if ending:
        assert done.returncode != 0 and "exited with code 1" in done.stderr
    else:
        assert done.returncode == 0, done.stderr
        assert (tmp_path / "parts" / "part_1" / "search-3.sp").is_file()


def test_tool_takes_only_the_runs_at_the_condition(tmp_path):
    signoff, runs = copy_runs(tmp_path, {"tt": "tt_vcm_1.1_sample_1", "fast_hot": "tt_vcm_1.1_sample_1"})
    text = (CASES / "header_fast_hot.spice").read_text().replace("* fast_hot vcm=vdd\n", "* fast_hot vcm=vdd sample 1\n")
    (runs / "fast_hot" / "header.spice").write_text(text)
    done = run_tool(tmp_path, signoff, parts=1, extra=("--condition", "tt vcm=1.1"))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fuses.csv").read_text().splitlines()[1] == "1,-3,1,0,0,1,1,55.440,-0.380,fuse,"
    done = run_tool(tmp_path, signoff, parts=1, extra=("--condition", "ss vcm=1.1"))
    assert done.returncode != 0 and "whose title is 'ss vcm=1.1 sample N'" in done.stderr
