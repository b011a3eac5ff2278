#!/usr/bin/env python3
import json
import os
import re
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
FIT_TOP_HZ = 3e6            # above this the injection reads feedthrough, not the amplifier
SETTLE_BAND = caelis.SETTLE_BAND

# BLOCK DECKS
SENSE_STEP = 2e-3
SERVO_SPAN = 0.05           # the servo's largest input difference
SERVO_EDGE = 0.05           # Gt sweep starts and ends this far inside the supply
SERVO_STEP = 10e-3
SLOPE_SPAN = 4e-3           # MS's gm from G 4 mV either side of the reference
CM_POINTS = (0.01, 0.05)    # RSN below VCM for the amplifier's common-mode slope
DAC_CODES = (1, 15, -1, -15)

# RANGE CHECK
RANGE_POINTS = (0.025, 0.01, 0.05)
RANGE_CODES = (0, 15, -15, 5, -10, 7)
CLIP_MARGIN = 0.02          # the circuit's G this near an end of the amplifier's swing counts as clipped

# WHOLE-CIRCUIT WAKE RUN
EN_RISE = 0.5e-6
WAKE_STOP = 5.0e-6
FINAL_WINDOW = 0.5e-6

# PRESET RUN
ENA_RISE = 0.1e-6
BIAS_BAND = 0.05            # the bias is up once BN and BP are within 5 % of their swing
BIAS_STOP = 2.1e-6
LANDING_LEAD = 1e-9         # G is read this long before PRE falls

# START RUNS
SETTLE_READS = (0.2e-6, 0.4e-6)   # IN_S's extra current is read this long after END, past the kick
OFFSET_READ = 0.4e-6              # the servo's input is read this long after END
START_TAIL = 1e-6                 # the run goes on this long after END
KICK_WINDOW = (10e-9, 200e-9)     # the kick ends at X's lowest point in this window after END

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

def reference_lines(text):
    """The fixture's PTAT reference and its kit mirror, ending on IREF."""
    block = re.search(r"(?ms)^\* PTAT REFERENCE.*?\n(.*?)\n\s*\n", text)
    if not block:
        raise TrimError("the fixture's sources have no PTAT REFERENCE section")
    lines = [line for line in block[1].splitlines() if line.strip() and not line.startswith("*")]
    if not any(re.match(r"(?i)^viref\s+\S+\s+iref\s", line) for line in lines):
        raise TrimError("the fixture's PTAT REFERENCE section does not end on iref through viref")
    return lines


def deck_head(title, header, netlist, vcm):
    return [f"* {title}", trim.without_params(header, ("vcm", "vsense")).rstrip("\n"), f".include {netlist}",
            f".include {AMP}", "", f".param vcm={vcm:.9g} vsense={VSENSE:.9g}",
            "vdda vdda 0 {vdd}", *reference_lines(SOURCES.read_text()), ""]


def control(lines):
    return [".control", "set num_threads=1", "set numdgt=10", *lines, ".endc", ".end", ""]


def logic_sources(ena="dc {vdd}", ena_n="dc 0", pre="dc 0"):
    lines = [f"vena ena 0 {ena}", f"vena_n ena_n 0 {ena_n}", f"vpre pre 0 {pre}"]
    return lines + [f"v{pin} {pin} 0 0" for pin in ("tp3", "tp2", "tp1", "tp0", "tn3", "tn2", "tn1", "tn0")]


def sense_deck(header, netlist, vcm, load, vdd):
    """The sense cell twice: N1 held at RSN for the reference point, R1, R2 and MS's gm, and N1 free for the
    ceiling and the output pole."""
    lines = deck_head("CAELIS model: sense cell", header, netlist, vcm) + [
        "vrsp rsp 0 {vcm}", "vn1 n1 0 {vcm-vsense}", "vg g 0 0.6 ac 1",
        "xheld rsp n1 g out 0 sense", f"cheld out 0 {load:.6g}",
        "vrspf rspf 0 {vcm}", "xfree rspf n1f g outf 0 sense", f"cfree outf 0 {load:.6g}", ""]
    return "\n".join(lines + control([
        f"dc vg 0.1 {vdd:.6g} {SENSE_STEP:.6g}",
        "let r1_current = -i(vrsp)",
        "let ms_current = -i(vrsp) - i(vn1)",
        "let free_current = -i(vrspf)",
        "wrdata sense_dc.txt r1_current ms_current v(out) free_current v(outf)",
        "meas dc at_zero when i(vn1)=0",
        "let g_zero = at_zero",
        "print g_zero",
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


def code_steps(code, vdd):
    pins = caelis.trim_pins(code)
    kind = "tn" if pins[0] else "tp"
    return [f"alter v{pin}{bit} dc = {vdd * level if pin == kind else 0:.6g}"
            for pin in ("tp", "tn") for bit, level in zip((3, 2, 1, 0), pins[1:])]


def amp_deck(header, netlist, vcm, load, vdd, g_zero):
    """Bias and amplifier with MS on G, its source held at RSN as the loop holds it. A servo sets IN_S - IN_R to
    hold G near Gt: a sweep of Gt gives the swing of G, and operating points at Gt = Gref give the offset at each
    code and two levels of RSN and the current drawn by IN_S. The AC run reads A(s)."""
    lines = deck_head("CAELIS model: amplifier", header, netlist, vcm) + [
        "xbias vdda 0 iref tail bp bn bd ena ena_n bias",
        "xamp vdda 0 tail n1 rsn g bp bn bd ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 amp",
        "xsense rsp n1h g out 0 sense", f"cout out 0 {load:.6g}",
        "vrsp rsp 0 {vcm}", "vn1h n1h 0 {vcm-vsense}", "vrsn rsn 0 {vcm-vsense}",
        f"vgt gt 0 {g_zero:.9g}",
        f"bservo ns rsn v = {SERVO_SPAN:g} * tanh((v(g) - v(gt)) / {SERVO_SPAN:g})",
        "vinj n1 ns dc 0 ac 1",
        *logic_sources(), "",
        ".nodeset v(bd)=0.65 v(xamp.gate)=0.27 v(xamp.ref)=0.28 v(xamp.xdref.hold)=0.28",
        f".nodeset v(g)={g_zero:.6g}", ".option noopiter", ""]
    steps = [f"dc vgt {SERVO_EDGE:.6g} {vdd - SERVO_EDGE:.6g} {SERVO_STEP:.6g}", "wrdata amp_swing.txt v(g)",
             f"alter vgt dc = {g_zero:.9g}"]
    for code in (*DAC_CODES, 0):
        name = f"{'p' if code >= 0 else 'n'}{abs(code)}"
        steps += code_steps(code, vdd) + ["op", f"let d_{name} = v(n1) - v(rsn)", f"let g_{name} = v(g)",
                                          f"print d_{name} g_{name}"]
    steps += ["let amp_input = -i(vinj)", "print amp_input"]
    for below in CM_POINTS:
        name = f"{below * 1e3:.0f}"
        steps += [f"alter vrsn dc = {vcm - below:.9g}", f"alter vn1h dc = {vcm - below:.9g}", "op",
                  f"let d_cm{name} = v(n1) - v(rsn)", f"let g_cm{name} = v(g)", f"print d_cm{name} g_cm{name}"]
    steps += [f"alter vrsn dc = {vcm - VSENSE:.9g}", f"alter vn1h dc = {vcm - VSENSE:.9g}",
              "op", "ac dec 20 1 100meg", "let response = -v(g) / v(n1)", "wrdata amp_ac.txt response"]
    return "\n".join(lines + control(steps))


def amp_core(load, ena="dc {vdd}", ena_n="dc 0", pre="dc 0"):
    return [
        "xbias vdda 0 iref tail bp bn bd ena ena_n bias",
        "xamp vdda 0 tail n1 rsn g_amp bp bn bd ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 amp",
        "xsense rsp n1 g_amp out 0 sense", f"cout out 0 {load:.6g}",
        "vrsp rsp 0 {vcm}", "vrsn rsn 0 {vcm-vsense}",
        *logic_sources(ena, ena_n, pre), ""]


def enable_waves(precharge):
    """ENA, ENA_N and PRE from EN low, PRE as the timer gives it. Returns (ena, ena_n, pre, END)."""
    rise, end = ENA_RISE, ENA_RISE + precharge
    ena = f"pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} {{vdd}})"
    ena_n = f"pwl(0 {{vdd}} {rise:.6g} {{vdd}} {rise + 50e-12:.6g} 0)"
    pre = f"pwl(0 0 {rise:.6g} 0 {rise + 50e-12:.6g} {{vdd}} {end:.6g} {{vdd}} {end + 50e-12:.6g} 0)"
    return ena, ena_n, pre, end


def preset_deck(header, netlist, vcm, load, precharge):
    """Bias, amplifier and sense cell from EN low. Only BN and BP, and G up to END, are read: until END stage2 does
    not drive G, so the loop is open."""
    ena, ena_n, pre, end = enable_waves(precharge)
    lines = deck_head("CAELIS model: bias start and presets", header, netlist, vcm) + amp_core(load, ena, ena_n, pre)
    return "\n".join(lines + control([
        "save v(bn) v(bp) v(g_amp)", f"tran 1n {BIAS_STOP:.6g} 0 2n",
        "wrdata preset_tran.txt v(bn) v(bp)",
        f"meas tran g_end find v(g_amp) at={end - LANDING_LEAD:.9g}",
        "let g_landing = g_end", "print g_landing"]))


def held_core(load):
    """Bias, amplifier and sense cell with MS's source held at RSN, so that N1 is free for the deck's own source."""
    return ["xbias vdda 0 iref tail bp bn bd ena ena_n bias",
            "xamp vdda 0 tail n1 rsn g bp bn bd ena ena_n pre tp3 tp2 tp1 tp0 tn3 tn2 tn1 tn0 amp",
            "xsense rsp n1h g out 0 sense", f"cout out 0 {load:.6g}",
            "vrsp rsp 0 {vcm}", "vn1h n1h 0 {vcm-vsense}", "vrsn rsn 0 {vcm-vsense}"]


def start_deck(header, netlist, vcm, load, precharge, offset):
    """Bias and amplifier from EN low with IN_S held at RSN plus the offset, and MS on G with its source held, so
    that no loop closes after END. G and X give the kick of stage2's switches, and the current of the source on
    IN_S gives the charge that the settling bias pushes into the input."""
    ena, ena_n, pre, end = enable_waves(precharge)
    lines = deck_head("CAELIS model: amplifier start, input held", header, netlist, vcm) + held_core(load) + [
        f"vheld n1 rsn {offset:.9g}",
        *logic_sources(ena, ena_n, pre), ""]
    return "\n".join(lines + control([
        "save v(g) v(xamp.dr) i(vheld)", f"tran 1n {end + START_TAIL:.6g} 0 2n",
        "let drawn = -i(vheld)", "wrdata start_tran.txt v(g) v(xamp.dr) drawn"])), end


def settle_deck(header, netlist, vcm, load, precharge, g_reference, feedback):
    """Bias and amplifier from EN low, with a servo that sets IN_S - IN_R to feedback x (G - Gref), the sense
    cell's share of G that reaches the input. The amplifier then recovers from the kick at END at the loop's pace,
    and its input shows the offset of a first stage whose bias is still settling."""
    ena, ena_n, pre, end = enable_waves(precharge)
    lines = deck_head("CAELIS model: amplifier start, servo on the input", header, netlist, vcm) + held_core(load) + [
        f"vgt gt 0 {g_reference:.9g}",
        f"bservo n1 rsn v = {SERVO_SPAN:g} * tanh({feedback:.6g} * (v(g) - v(gt)) / {SERVO_SPAN:g})",
        *logic_sources(ena, ena_n, pre), ""]
    return "\n".join(lines + control([
        "save v(n1) v(rsn)", f"tran 1n {end + START_TAIL:.6g} 0 2n",
        "let input = v(n1) - v(rsn)", "wrdata settle_tran.txt input"])), end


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


def circuit_deck(header, netlist, vcm, code):
    """The trim bench's deck at each shunt voltage of the range check, with G printed as well."""
    text = trim.deck(f"CAELIS model bench: whole circuit, code {code:+d}", header, netlist, vcm, RANGE_POINTS, code)
    for index in range(1, len(RANGE_POINTS) + 1):
        line = f"print vout_{index} vsense_{index}"
        if text.count(line) != 1:
            raise TrimError(f"the trim bench's deck has no single line '{line}'")
        text = text.replace(line, f"let g_{index} = v(xdut.g)\n{line} g_{index}")
    return text


# RUNS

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


def kick_end(time, g, x, end, window=KICK_WINDOW):
    """G where X is lowest in the window after END: stage2 has then absorbed the kick of its switches, and from
    there G moves only as the first stage drives it. The window skips the switches' own edge, in which X can dip
    for a nanosecond."""
    inside = np.nonzero((time >= end + window[0]) & (time <= end + window[1]))[0]
    if len(inside) < 3 or time[-1] < end + window[1]:
        raise TrimError("the start run does not reach past the kick at END")
    lowest = inside[np.argmin(x[inside])]
    if lowest in (inside[0], inside[-1]):
        raise TrimError("X is still falling at an end of the kick's window in the start run")
    return float(g[lowest])


def settling_current(time, extra, end, reads=SETTLE_READS):
    """(extra current at END, time constant) of IN_S's extra current as one exponential through two reads."""
    first, second = (at(time, extra, end + delay) for delay in reads)
    if first * second <= 0 or abs(second) >= abs(first):
        raise TrimError(f"IN_S's extra current after END ({first:.3g} A, then {second:.3g} A) does not decay")
    constant = (reads[1] - reads[0]) / np.log(first / second)
    return first * np.exp(reads[0] / constant), constant


def at(grid, values, point):
    return float(np.interp(point, grid, values))


def parameters(folder, header, netlist, vcm, vdd):
    sources = SOURCES.read_text()
    load = fixture_value("cout", sources)
    values = {"rsp_v": vcm, "source_ohm": fixture_value("rrsp", sources), "reference_vsense_v": VSENSE}

    # SENSE CELL
    text, log = trim.run_deck(folder, "sense", sense_deck(header, netlist, vcm, load, vdd))
    found = trim.read_values(text, ["g_zero", "f_out"], log)
    data = columns(folder / "sense_dc.txt", 10)
    g, r1_current, ms_current, held_out, free_out = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 9]
    g_zero = found["g_zero"]
    current = at(g, r1_current, g_zero)
    if current <= 0:
        raise TrimError(f"the sense cell carries {current:g} A at its reference point")
    values |= {"g_reference_v": g_zero, "reference_current_a": current, "r1_ohm": VSENSE / current,
               "r2_ohm": at(g, held_out, g_zero) / current, "output_pole_hz": found["f_out"],
               "ms_gm_s": (at(g, ms_current, g_zero - SLOPE_SPAN) - at(g, ms_current, g_zero + SLOPE_SPAN))
               / (2 * SLOPE_SPAN)}

    # TIMER
    text, log = trim.run_deck(folder, "wake", wake_deck(header, netlist, vcm, vdd))
    values["precharge_s"] = trim.read_values(text, ["precharge"], log)["precharge"]

    # AMPLIFIER
    text, log = trim.run_deck(folder, "amp", amp_deck(header, netlist, vcm, load, vdd, g_zero))
    names = ["amp_input"] + [f"{kind}_{'p' if code >= 0 else 'n'}{abs(code)}"
                                            for code in (*DAC_CODES, 0) for kind in ("d", "g")]
    names += [f"{kind}_cm{below * 1e3:.0f}" for below in CM_POINTS for kind in ("d", "g")]
    found = trim.read_values(text, names, log)
    swing = columns(folder / "amp_swing.txt", 2)[:, 1]
    data = columns(folder / "amp_ac.txt", 3)
    gain, pole1, pole2, zero = fit_response(data[:, 0], data[:, 1] + 1j * data[:, 2])

    def held(name):
        """IN_S - IN_R that holds G exactly at Gref: the servo leaves G a little off it."""
        return found[f"d_{name}"] + (found[f"g_{name}"] - g_zero) / gain

    reference = held("p0")
    lsb_pos, lsb_neg = reference - held("p1"), held("n1") - reference
    high, low = (f"cm{below * 1e3:.0f}" for below in CM_POINTS)
    values |= {"amp_gain": gain, "amp_pole1_hz": pole1, "amp_pole2_hz": pole2, "amp_zero_hz": zero,
               "amp_offset_v": reference, "amp_input_a": found["amp_input"],
               "amp_cm_slope": (held(high) - held(low)) / (CM_POINTS[1] - CM_POINTS[0]),
               "g_low_v": float(swing.min()), "g_high_v": float(swing.max()),
               "dac_lsb_pos_v": lsb_pos, "dac_lsb_neg_v": lsb_neg,
               "dac_segment_pos_v": (reference - held("p15") - lsb_pos) / 7,
               "dac_segment_neg_v": (held("n15") - reference - lsb_neg) / 7}
    values["out_ceiling_v"] = at(g, free_out, values["g_low_v"])

    # BIAS START AND PRESETS
    text, log = trim.run_deck(folder, "preset", preset_deck(header, netlist, vcm, load, values["precharge_s"]))
    found = trim.read_values(text, ["g_landing"], log)
    data = columns(folder / "preset_tran.txt", 4)
    values["bias_start_s"] = max(swing_times(data[:, 0], data[:, column], ENA_RISE, BIAS_BAND)[0] for column in (1, 3))
    values["g_landing_v"] = found["g_landing"]

    # START WITH THE INPUT HELD
    deck, end = start_deck(header, netlist, vcm, load, values["precharge_s"], values["amp_offset_v"])
    trim.run_deck(folder, "start", deck)
    data = columns(folder / "start_tran.txt", 6)
    values["g_kick_v"] = kick_end(data[:, 0], data[:, 1], data[:, 3], end)
    values["amp_input_start_a"], values["bias_settle_s"] = settling_current(
        data[:, 0], data[:, 5] - values["amp_input_a"], end)

    # START WITH A SERVO ON THE INPUT
    series = values["r1_ohm"] + values["source_ohm"]
    feedback = series * values["ms_gm_s"] / (1 + series * values["ms_gm_s"])
    deck, end = settle_deck(header, netlist, vcm, load, values["precharge_s"], g_zero, feedback)
    trim.run_deck(folder, "settle", deck)
    data = columns(folder / "settle_tran.txt", 2)
    extra = at(data[:, 0], data[:, 1], end + OFFSET_READ) - values["amp_offset_v"]
    values["amp_offset_start_v"] = extra * np.exp(OFFSET_READ / values["bias_settle_s"])
    return values


def range_check(folder, header, netlist, vcm, model):
    """(worst |model - circuit|, OUT of the circuit at 25 mV and code 0) over the points where neither clips."""
    low, high = model["g_low_v"], model["g_high_v"]
    worst, reference = None, None
    for code in RANGE_CODES:
        text, log = trim.run_deck(folder, f"circuit{code:+d}", circuit_deck(header, netlist, vcm, code))
        outs = trim.outputs(text, RANGE_POINTS, log)
        gates = trim.read_values(text, [f"g_{index}" for index in range(1, len(RANGE_POINTS) + 1)], log)
        for index, (vsense, circuit) in enumerate(zip(RANGE_POINTS, outs), 1):
            g = gates[f"g_{index}"]
            _, _, model_out, model_clip = caelis.operating_point(model, vsense, code)
            circuit_clip = "top" if g < low + CLIP_MARGIN else "bottom" if g > high - CLIP_MARGIN else None
            point = f"{vsense * 1e3:g} mV, code {code:+d}"
            if model_clip or circuit_clip:
                print(f"model: note, {point} is left out of the range check: the model's loop is "
                      f"{model_clip or 'not'} clipped, the circuit's G is {g:.4f} V against the amplifier's "
                      f"{low:.4f} V to {high:.4f} V ({circuit_clip or 'not'} clipped), OUT {model_out * 1e3:.2f} mV "
                      f"against {circuit * 1e3:.2f} mV", file=sys.stderr)
                continue
            difference = abs(model_out - circuit)
            print(f"model: {point}: model {model_out * 1e3:.3f} mV, circuit {circuit * 1e3:.3f} mV", file=sys.stderr)
            worst = difference if worst is None else max(worst, difference)
            if code == CODE and vsense == VSENSE:
                reference = circuit
    if reference is None:
        raise TrimError(f"the reference point ({VSENSE * 1e3:g} mV, code {CODE}) is clipped, so dout_mv has no value")
    return worst, reference


# BENCH

def main():
    try:
        header = Path(trim.environment("SIGNOFF_HEADER")).read_text()
        # Each deck draws mismatch in its own device order, so the block decks would see another sample than the
        # whole circuit.
        if "_mismatch" in header.lower():
            raise TrimError("the header draws mismatch, and the block decks can't hold the whole circuit's sample")
        netlist = Path(trim.environment("SIGNOFF_NETLIST"))
        trim.check_netlist(netlist)
        folder = Path(trim.environment("SIGNOFF_DIR"))
        given = trim.environment("SIGNOFF_VCM").strip()
        vdd = trim.header_vdd(header)
        vcm = trim.common_mode(given, vdd)

        values = parameters(folder, header, netlist, vcm, vdd)
        values = {"run": f"{os.environ.get('SIGNOFF_CORNER', 'unnamed')} vcm={given}", **values}
        (folder / PARAMETER_FILE).write_text(json.dumps(values, indent=1) + "\n")
        model = caelis.load_parameters(folder / PARAMETER_FILE)

        worst, circuit_out = range_check(folder, header, netlist, vcm, model)

        trim.run_deck(folder, "circuit_wake", circuit_wake_deck(header, netlist, vcm))
        data = columns(folder / "circuit_wake.txt", 4)
        time, out, enable = data[:, 0], data[:, 1], data[:, 3]
        rising = np.nonzero((enable[:-1] < vdd / 2) & (enable[1:] >= vdd / 2))[0]
        if len(rising) != 1:
            raise TrimError(f"EN crosses half the supply {len(rising)} times upward in the wake run, not once")
        edge = time[rising[0]] + (time[rising[0] + 1] - time[rising[0]]) * (vdd / 2 - enable[rising[0]]) / (
            enable[rising[0] + 1] - enable[rising[0]])
        final = out[time >= WAKE_STOP - FINAL_WINDOW].mean()
        circuit_wake = caelis.wake_time(time, out, final, edge)
        circuit_peak = out.max()

        model_out = caelis.settled_out(model, VSENSE, CODE)
        model_time, model_wave = caelis.wake(model, VSENSE, CODE, stop=WAKE_STOP - EN_RISE)
        model_wake = caelis.wake_time(model_time, model_wave, model_out)
        gain_error = (caelis.closed_loop_gain(model) / NOMINAL_GAIN - 1) * 100
    except (TrimError, caelis.ModelError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"dout_mv = {abs(model_out - circuit_out) * 1e3:.4f}")
    print(f"dout_max_mv = {worst * 1e3:.4f}")
    print(f"out_ceiling_model_mv = {model['out_ceiling_v'] * 1e3:.4f}")
    print(f"out_model_mv = {model_out * 1e3:.4f}")
    print(f"out_circuit_mv = {circuit_out * 1e3:.4f}")
    print(f"t_wake_model_us = {model_wake * 1e6:.4f}")
    print(f"t_wake_circuit_us = {circuit_wake * 1e6:.4f}")
    print(f"wake_error_pct = {(model_wake / circuit_wake - 1) * 100:.4f}")
    print(f"out_peak_model_mv = {model_wave.max() * 1e3:.4f}")
    print(f"out_peak_circuit_mv = {circuit_peak * 1e3:.4f}")
    print(f"out_final_circuit_mv = {final * 1e3:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
