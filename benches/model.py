#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).absolute().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import caelis  # noqa: E402
import trimsearch as trim  # noqa: E402
from trimsearch import TrimError  # noqa: E402

AMP = ROOT / "cells" / "amp.spice"
SOURCES = ROOT / "benches" / "sources.spice"
FIXTURE = trim.FIXTURE
PARAMETER_FILE = "model_parameters.json"

VSENSE = 0.025
CODE = 0
NOMINAL_GAIN = 12.0
DAC_CODES = (15, -15)
FIT_TOP_HZ = 3e6            # above this the injection reads feedthrough, not the amplifier
SETTLE_BAND = caelis.SETTLE_BAND

# WHOLE-CIRCUIT WAKE RUN
EN_RISE = 0.5e-6
WAKE_STOP = 5.0e-6
FINAL_WINDOW = 0.5e-6

# BIAS START RUN
ENA_RISE = 0.1e-6
BIAS_BAND = 0.05            # the bias is up once BN and BP are within 5 % of their swing
BIAS_STOP = 2.1e-6

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# FIXTURE VALUES

def spice_number(text):
    match = re.fullmatch(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip())
    if not match:
        raise TrimError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def fixture_value(name, text):
    """Value of the two-terminal element NAME in a SPICE text."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*(?:;.*)?$", text)
    if len(found) != 1:
        raise TrimError(f"the fixture has {len(found)} lines for {name}, not one")
    return spice_number(found[0])


# DECKS

def deck_head(title, header, netlist, vcm):
    return [f"* {title}", trim.without_params(header, ("vcm", "vsense")).rstrip("\n"), f".include {netlist}",
            f".include {AMP}", "", f".param vcm={vcm:.9g} vsense={VSENSE:.9g}",
            "vdda vdda 0 {vdd}", "biref vdda iref i=1u*(temper+273.15)/298.15", ""]


def control(lines):
    return [".control", "set num_threads=1", "set numdgt=10", *lines, ".endc", ".end", ""]


def logic_sources(ena="dc {vdd}", ena_n="dc 0", pre="dc 0"):
    lines = [f"vena ena 0 {ena}", f"vena_n ena_n 0 {ena_n}", f"vpre pre 0 {pre}"]
    return lines + [f"v{pin} {pin} 0 0" for pin in ("tp3", "tp2", "tp1", "tp0", "tn3", "tn2", "tn1", "tn0")]


def sense_deck(header, netlist, vcm, load, vdd):
    """The sense cell twice: N1 held at RSN for the ratio, N1 free for the transresistance and the output pole."""
    lines = deck_head("CAELIS model: sense cell", header, netlist, vcm) + [
        "vrsp rsp 0 {vcm}", "vn1 n1 0 {vcm-vsense}", "vg g 0 0.6 ac 1",
        "xheld rsp n1 g out 0 sense", f"cheld out 0 {load:.6g}",
        "vrspf rspf 0 {vcm}", "xfree rspf n1f g outf 0 sense", f"cfree outf 0 {load:.6g}", ""]
    return "\n".join(lines + control([
        f"dc vg 0.1 {vdd:.6g} 1m",
        "meas dc at_zero when i(vn1)=0",
        "meas dc out_at_zero find v(out) when i(vn1)=0",
        "meas dc i_at_zero find i(vrsp) when i(vn1)=0",
        "let g_low = at_zero - 5m",
        "let g_high = at_zero + 5m",
        "meas dc i_below find i(vrspf) at=g_low",
        "meas dc i_above find i(vrspf) at=g_high",
        "let g_zero = at_zero",
        "let out_zero = out_at_zero",
        "let i_zero = i_at_zero",
        "let i_low = i_below",
        "let i_high = i_above",
        "print g_zero out_zero i_zero i_low i_high",
        "alter vg dc = at_zero",
        "ac dec 20 1k 1g",
        "meas ac h_low find vm(outf) at=1k",
        "let h_pole = h_low / sqrt(2)",
        "meas ac pole when vm(outf)=h_pole",
        "let f_out = pole",
        "print f_out"]))


def wake_deck(header, netlist, vcm, vdd):
    lines = deck_head("CAELIS model: wake timer", header, netlist, vcm) + [
        "ven en 0 pwl(0 0 100n 0 100.1n {vdd})", "xwake vdda 0 en end wake", "cend end 0 5f", ""]
    return "\n".join(lines + control([
        "tran 1n 2u",
        f"meas tran t_en when v(en)={vdd / 2:.6g} rise=1",
        f"meas tran t_end when v(end)={vdd / 2:.6g} rise=1",
        "let precharge = t_end - t_en",
        "print precharge"]))


def amp_core(load, ena="dc {vdd}", ena_n="dc 0", pre="dc 0"):
    return [
        "xbias vdda 0 iref tail bp bn bd ena ena_n bias",
        "xamp vdda 0 tail n1 rsn g_amp bp bn bd ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 amp",
        "vinj g_ms g_amp dc 0 ac 1",
        "xsense rsp n1 g_ms out 0 sense", f"cout out 0 {load:.6g}",
        "vrsp rsp 0 {vcm}", "vrsn rsn 0 {vcm-vsense}",
        *logic_sources(ena, ena_n, pre), ""]


def amp_deck(header, netlist, vcm, load, vdd):
    """The amplifier with MS and R1 as its load, opened at G for AC by a voltage injection.
    The loop stays closed at DC, so that the operating point is the amplifier's own."""
    lines = deck_head("CAELIS model: amplifier", header, netlist, vcm) + amp_core(load) + [
        ".nodeset v(bd)=0.65 v(xamp.gate)=0.27 v(xamp.ref)=0.28 v(xamp.xdref.hold)=0.28",
        ".nodeset v(out)={12*vsense} v(n1)={vcm-vsense} v(g_amp)={vcm-0.4}", ".option noopiter", ""]
    steps = []
    for index, code in enumerate((0, *DAC_CODES)):
        pins = caelis.trim_pins(code)
        kind = "tn" if pins[0] else "tp"
        steps += [f"alter v{pin}{bit} dc = {vdd * level if pin == kind else 0:.6g}"
                  for pin in ("tp", "tn") for bit, level in zip((3, 2, 1, 0), pins[1:])]
        steps += ["op", f"let d_{index} = v(n1) - v(rsn)", f"let g_{index} = v(g_amp)", f"let x_{index} = v(xamp.dr)",
                  f"print d_{index} g_{index} x_{index}"]
    steps += [f"alter v{pin}{bit} dc = 0" for pin in ("tp", "tn") for bit in (3, 2, 1, 0)]

    # PRE held high: G and X at their presets, with the first stage still pushing on X
    steps += [f"alter vpre dc = {vdd:.6g}", "op", "let g_preset = v(g_amp)", "let x_preset = v(xamp.dr)",
              "print g_preset x_preset", "alter vpre dc = 0"]
    steps += ["ac dec 20 1 100meg", "let response = -v(g_amp) / v(n1)", "wrdata amp_ac.txt response"]
    return "\n".join(lines + control(steps))


def bias_deck(header, netlist, vcm, load, precharge):
    """The bias from EN low with its real loads, PRE as the timer gives it."""
    rise, end = ENA_RISE, ENA_RISE + precharge
    ena = f"pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} {{vdd}})"
    ena_n = f"pwl(0 {{vdd}} {rise:.6g} {{vdd}} {rise + 50e-12:.6g} 0)"
    pre = f"pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} {{vdd}} {end:.6g} {{vdd}} {end + 50e-12:.6g} 0)"
    lines = deck_head("CAELIS model: bias start", header, netlist, vcm) + amp_core(load, ena, ena_n, pre)
    return "\n".join(lines + control([
        "save v(bn) v(bp) v(xamp.gate)", f"tran 1n {BIAS_STOP:.6g} 0 2n",
        "wrdata bias_tran.txt v(bn) v(bp) v(xamp.gate)"]))


def circuit_wake_deck(header, netlist, vcm):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TrimError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    lines = ["* CAELIS model bench: whole-circuit wake-up at 25 mV",
             trim.without_params(header, ("vcm", "vsense")).rstrip("\n"), f".include {netlist}",
             f".include {Path(pdk) / trim.STANDARD_CELLS}", f".include {FIXTURE}", "",
             f".param vcm={vcm:.9g} vsense={VSENSE:.9g}",
             f"ven en_in 0 pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + 5e-9:.6g} {{vdd}})"]
    lines += [f"vtrim{bit} trim{bit}_in 0 " + ("{vdd}" if level else "0")
              for bit, level in zip((4, 3, 2, 1, 0), caelis.trim_pins(CODE))]
    return "\n".join(lines + [""] + control([
        "save v(out) v(en)", f"tran 2n {WAKE_STOP:.6g} 0 5n", "wrdata circuit_wake.txt v(out) v(en)"]))


# RUNS

def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(done.stdout)
    trim.check_log(done.stdout, done.returncode, log)
    return done.stdout, log


def columns(path, count):
    """Columns of a wrdata file: x, then y of each vector (real vectors), or re and im (complex)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimError(f"{path} can't be read ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise TrimError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {count} finite columns")
    return data


# EXTRACTION

def fit_response(frequency, response, top=FIT_TOP_HZ, rounds=8):
    """A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) by weighted linear least squares. Returns (A0, p1, p2, z) in Hz."""
    keep = (frequency > 0) & (frequency <= top)
    if keep.sum() < 8:
        raise TrimError("the amplifier's response has too few points below the fit's top frequency")
    s = 1j * frequency[keep] / 1e6
    h = response[keep]
    weight = np.abs(h)
    for _ in range(rounds):
        matrix = np.array([np.ones_like(s), s, -h * s, -h * s * s]).T / weight[:, None]
        rhs = h / weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([rhs.real, rhs.imag]),
                                   rcond=None)[0]
        numerator, denominator = solution[:2], np.array([1.0, *solution[2:]])
        weight = np.abs(np.polyval(denominator[::-1], s)) * np.abs(h)
    poles = np.roots(denominator[::-1]) * 1e6
    zeros = np.roots(numerator[::-1]) * 1e6
    if np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles.real)) or np.any(poles.real >= 0):
        raise TrimError(f"the amplifier's fitted poles {poles} are not real and stable")
    if len(zeros) != 1 or numerator[0] <= 0:
        raise TrimError(f"the amplifier's fit has no single zero and positive gain ({numerator})")
    model = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    misfit = np.max(np.abs(model / h - 1))
    if misfit > 0.05:
        raise TrimError(f"the amplifier's fit misses its response by {misfit:.1%} below {top:g} Hz")
    pole1, pole2 = sorted(-poles.real)
    return numerator[0], pole1, pole2, -zeros[0].real


def swing_times(time, values, start, band):
    """(first entry, last exit) of the band round the final value after start, the band a share of the swing."""
    after = time >= start
    final = values[-1]
    swing = abs(final - values[after][0])
    if swing <= 0:
        raise TrimError("the waveform does not move")
    inside = np.abs(values - final) <= band * swing
    entries = np.nonzero(after & inside)[0]
    exits = np.nonzero(after & ~inside)[0]
    if not len(entries) or (len(exits) and time[exits[-1]] >= start + 0.9 * (time[-1] - start)):
        raise TrimError("the waveform has not settled in the last tenth of the run")
    last = time[exits[-1] + 1] if len(exits) else start
    return time[entries[0]] - start, last - start


def parameters(folder, header, netlist, vcm, vdd):
    sources = SOURCES.read_text()
    load = fixture_value("cout", sources)
    values = {"source_ohm": fixture_value("rrsp", sources), "reference_vsense_v": VSENSE}

    text, log = run(folder, "sense", sense_deck(header, netlist, vcm, load, vdd))
    found = trim.read_values(text, ["g_zero", "out_zero", "i_zero", "i_low", "i_high", "f_out"], log)
    current = -found["i_zero"]
    slope = (found["i_high"] - found["i_low"]) / 0.01
    if not current > 0 or not slope > 0:
        raise TrimError(f"MS does not carry the R1 current near G = {found['g_zero']:.4f} V (see {log})")
    values |= {"gain_ratio": found["out_zero"] / VSENSE, "r1_ohm": VSENSE / current,
               "ms_transresistance_ohm": 1 / slope, "output_pole_hz": found["f_out"]}

    text, log = run(folder, "wake", wake_deck(header, netlist, vcm, vdd))
    values["precharge_s"] = trim.read_values(text, ["precharge"], log)["precharge"]

    text, log = run(folder, "amp", amp_deck(header, netlist, vcm, load, vdd))
    names = [f"{kind}_{index}" for index in range(1 + len(DAC_CODES)) for kind in ("d", "g", "x")]
    found = trim.read_values(text, names + ["g_preset", "x_preset"], log)
    data = columns(folder / "amp_ac.txt", 3)
    gain, pole1, pole2, zero = fit_response(data[:, 0], data[:, 1] + 1j * data[:, 2])
    values |= {"amp_gain": gain, "amp_pole1_hz": pole1, "amp_pole2_hz": pole2, "amp_zero_hz": zero,
               "g_preset_v": found["g_preset"], "x_preset_v": found["x_preset"], "offset_v": found["d_0"], "g_reference_v": found["g_0"], "x_reference_v": found["x_0"],
               "reference_current_a": (VSENSE - found["d_0"]) / values["r1_ohm"]}
    # Each code's point is moved along the amplifier's gain to the code 0 level of G.
    for index, code in enumerate(DAC_CODES, 1):
        offset = found[f"d_{index}"] + (found[f"g_{index}"] - found["g_0"]) / gain
        step = (found["d_0"] - offset) / code
        values["dac_step_pos_v" if code > 0 else "dac_step_neg_v"] = step

    run(folder, "bias", bias_deck(header, netlist, vcm, load, values["precharge_s"]))
    data = columns(folder / "bias_tran.txt", 6)
    time = data[:, 0]
    values["bias_start_s"] = max(swing_times(time, data[:, column], ENA_RISE, BIAS_BAND)[0] for column in (1, 3))
    release = ENA_RISE + values["precharge_s"]
    values["dac_start_s"] = swing_times(time, data[:, 5], release, SETTLE_BAND)[1] + values["precharge_s"]
    return values


# BENCH

def main():
    try:
        header = Path(trim.environment("SIGNOFF_HEADER")).read_text()
        # Each deck draws mismatch in its own device order, so the block decks would see another sample than the
        # whole circuit.
        if "_mismatch" in header.lower():
            raise TrimError("the header draws mismatch, and the block decks can't hold the whole circuit's sample")
        netlist = Path(trim.environment("SIGNOFF_NETLIST"))
        if not re.search(r"(?im)^\.subckt\s", netlist.read_text()):
            raise TrimError(f"{netlist} holds no subcircuit")
        folder = Path(trim.environment("SIGNOFF_DIR"))
        given = trim.environment("SIGNOFF_VCM").strip()
        vdd = trim.header_vdd(header)
        try:
            vcm = vdd if given.lower() == "vdd" else float(given)
        except ValueError:
            raise TrimError(f"SIGNOFF_VCM is '{given}', neither a number nor vdd") from None

        values = parameters(folder, header, netlist, vcm, vdd)
        values = {"run": f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')} vcm={given}", **values}
        (folder / PARAMETER_FILE).write_text(json.dumps(values, indent=1) + "\n")
        model = caelis.load_parameters(folder / PARAMETER_FILE)

        text = trim.deck("CAELIS model bench: whole circuit at 25 mV", header, netlist, vcm, [VSENSE], CODE)
        circuit_out = trim.simulate(folder, "circuit", text, [VSENSE])[0]

        run(folder, "circuit_wake", circuit_wake_deck(header, netlist, vcm))
        data = columns(folder / "circuit_wake.txt", 4)
        time, out, enable = data[:, 0], data[:, 1], data[:, 3]
        rising = np.nonzero((enable[:-1] < vdd / 2) & (enable[1:] >= vdd / 2))[0]
        if len(rising) != 1:
            raise TrimError(f"EN crosses half the supply {len(rising)} times upward in the wake run, not once")
        edge = time[rising[0]] + (time[rising[0] + 1] - time[rising[0]]) * (vdd / 2 - enable[rising[0]]) / (
            enable[rising[0] + 1] - enable[rising[0]])
        final = out[time >= WAKE_STOP - FINAL_WINDOW].mean()
        circuit_wake = caelis.wake_time(time, out, final, edge)

        model_out = caelis.settled_out(model, VSENSE, CODE)
        model_time, model_wave = caelis.wake(model, VSENSE, CODE, stop=WAKE_STOP - EN_RISE)
        model_wake = caelis.wake_time(model_time, model_wave, model_out)
        gain_error = (caelis.closed_loop_gain(model) / NOMINAL_GAIN - 1) * 100
    except (TrimError, caelis.ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"dout_mv = {abs(model_out - circuit_out) * 1e3:.4f}")
    print(f"out_model_mv = {model_out * 1e3:.4f}")
    print(f"out_circuit_mv = {circuit_out * 1e3:.4f}")
    print(f"t_wake_model_us = {model_wake * 1e6:.4f}")
    print(f"t_wake_circuit_us = {circuit_wake * 1e6:.4f}")
    print(f"out_final_circuit_mv = {final * 1e3:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
