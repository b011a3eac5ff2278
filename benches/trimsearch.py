import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
FIXTURE = ROOT / "benches" / "fixture.spice"
ENABLED = ROOT / "benches" / "enabled.spice"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# TRIM CONDITION
TARGET = 0.060
SEARCH_VCM = 1.1
SEARCH_VSENSE = 0.005
CODES = range(-15, 16)
OFF_TARGET = 0.012  # a best code further off is noted
EXIT_LINE = "* ngspice exit code "
INJECT_LIMIT = 0.05  # the shunt range; a larger series source is taken for a unit slip

TYPICAL_SECTIONS = {"moslv": "mos_tt", "moshv": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"}
NEEDED = ("moslv", "res", "cap", "temp", "vdd")

NGSPICE_ERROR = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
    r"cannot open|could not find|undefined parameter|unknown subckt|too (few|many) parameters for subcircuit")
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I)


class TrimError(Exception):
    pass


# HEADER


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise TrimError(f"${name} is not set")
    return value


def typical_header(text):
    """The corner header with every model section, the temperature and the supply set to typical."""
    lines, found = [], set()
    for line in text.splitlines():
        library = re.match(r"(?i)^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib\s+)(\w+?)(_mismatch)?\s*$", line)
        if library:
            kind = library[2].lower()
            typical = TYPICAL_SECTIONS[kind]
            if not library[3].lower().startswith(typical.split("_")[0] + "_"):
                raise TrimError(f"the header's line '{line}' names a section of another kind")
            line = library[1] + typical + (library[4] or "")
            found.add(kind)
        elif re.match(r"(?i)^\.temp\s", line):
            line = ".temp 25"
            found.add("temp")
        elif re.match(r"(?i)^\.param\s.*\bvdd\s*=", line):
            line = re.sub(r"(?i)\bvdd\s*=\s*\S+", "vdd=1.2", line)
            found.add("vdd")
        lines.append(line)
    if missing := [kind for kind in NEEDED if kind not in found]:
        raise TrimError(f"the header has no line for {', '.join(missing)} to set to typical")
    if "_mismatch" in text.lower() and not re.search(r"(?im)^\.options?\s.*\bseed\s*=\s*\d+", text):
        raise TrimError("the header draws mismatch without an .option seed, so the typical search would see another sample")
    return "\n".join(lines) + "\n"


def header_vdd(text):
    values = re.findall(r"(?im)^\.param\s.*\bvdd\s*=\s*([-+.\deE]+)", text)
    if not values:
        raise TrimError("the header sets no numeric vdd")
    return float(values[-1])


def common_mode(given, vdd):
    """The run's common mode from SIGNOFF_VCM, where 'vdd' means the corner's supply."""
    try:
        return vdd if given.lower() == "vdd" else float(given)
    except ValueError:
        raise TrimError(f"SIGNOFF_VCM is '{given}', neither a number nor vdd") from None


def injected_offset(given):
    """The bench's series input offset in volts from SIGNOFF_INJECT, 0 V when the run sets none."""
    if given is None:
        return 0.0
    try:
        value = float(given)
    except ValueError:
        raise TrimError(f"SIGNOFF_INJECT is '{given}', not a number of volts") from None
    if not math.isfinite(value) or abs(value) > INJECT_LIMIT:
        raise TrimError(f"SIGNOFF_INJECT is '{given}', outside -{INJECT_LIMIT:g} V to +{INJECT_LIMIT:g} V")
    return value


def without_params(text, names):
    """The header less its own definitions of the parameters that the deck sets."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)^\.param\s", line):
            for name in names:
                line = re.sub(rf"(?i)\s+{name}\s*=\s*\S+", "", line)
            if line.strip().lower() == ".param":
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# DECK


def check_netlist(path):
    if not re.search(r"(?im)^\.subckt\s", Path(path).read_text()):
        raise TrimError(f"{path} holds no subcircuit")


def trim_pins(code):
    """Levels of TRIM4 to TRIM0 (1 is high) for a sign-magnitude code, TRIM4 set for a negative code."""
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside -15 to +15")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in (3, 2, 1, 0)]


def deck(title, header, netlist, vcm, points, code, inject=0.0):
    """One operating point for each shunt voltage in points, with the trim code held. inject is the fixture's series
    source on the RSN side (vinject), which adds to the part's own input offset."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TrimError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    lines = [f"* {title}", without_params(header, ("vcm", "vsense")).rstrip("\n"),
             f".include {Path(netlist).absolute()}", f".include {Path(pdk) / STANDARD_CELLS}", f".include {FIXTURE}",
             f".include {ENABLED}", "",
             f".param vcm={vcm:.9g} vsense={points[0]:.9g}", "ven en_in 0 {vdd}"]
    for bit, level in zip((4, 3, 2, 1, 0), trim_pins(code)):
        lines.append(f"vtrim{bit} trim{bit}_in 0 " + ("{vdd}" if level else "0"))
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", f"alter vinject dc = {inject:.9g}"]
    for index, vsense in enumerate(points, 1):
        if index > 1:
            lines.append(f"alter vrsn dc = {vcm - vsense:.9g}")
        lines += ["op", f"let vout_{index} = v(out)", f"let vsense_{index} = v(shunt_p) - v(shunt_n)",
                  f"print vout_{index} vsense_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


# NGSPICE OUTPUT


def check_log(text, returncode, log):
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise TrimError(f"ngspice reported '{errors[0][:160]}' (see {log})")
    if returncode:
        raise TrimError(f"ngspice exited with code {returncode} (see {log})")


def read_values(text, names, log="the ngspice log"):
    """{name: value} of the lines 'name = number' that ngspice printed. Each name must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise TrimError(f"ngspice printed {match[1]} twice (see {log})")
            try:
                value = float(match[2])
            except ValueError:
                raise TrimError(f"ngspice printed {match[1]} as '{match[2]}', which is not a number (see {log})") from None
            if not math.isfinite(value):
                raise TrimError(f"ngspice printed {match[1]} as {match[2]} (see {log})")
            found[match[1].lower()] = value
    if missing := [name for name in names if name not in found]:
        raise TrimError(f"ngspice printed no value for {', '.join(missing)} (see {log})")
    return found


def outputs(text, points, log="the ngspice log"):
    """OUT at each shunt voltage, after checking that the shunt nodes really held that voltage."""
    names = [f"{kind}_{index}" for index in range(1, len(points) + 1) for kind in ("vout", "vsense")]
    values = read_values(text, names, log)
    result = []
    for index, vsense in enumerate(points, 1):
        if abs(values[f"vsense_{index}"] - vsense) > 1e-6:
            raise TrimError(f"point {index} ran at {values[f'vsense_{index}'] * 1e3:.4f} mV, not {vsense * 1e3:g} mV (see {log})")
        result.append(values[f"vout_{index}"])
    return result


def run_deck(folder, name, text):
    """(stdout, log) of one ngspice run of the deck folder/name.sp, after checking the whole log for errors."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    # The values are read from stdout alone. ngspice writes its gmin-stepping notes to stderr unbuffered, and in one
    # pipe they landed inside a printed line ("vNote: Starting dynamic gmin stepping ... sense_2 = ...").
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
    whole = done.stdout + (f"\n* ngspice stderr\n{done.stderr}" if done.stderr else "")
    log.write_text(whole + f"\n{EXIT_LINE}{done.returncode}\n")
    check_log(whole, done.returncode, log)
    if "Transient op finished" in whole:
        print(f"note: the operating point of {name} converged only through a transient (see {log})", file=sys.stderr)
    return done.stdout, log


def simulate(folder, name, text, points):
    stdout, log = run_deck(folder, name, text)
    return outputs(stdout, points, log)


def recorded(folder, name, text, points):
    """OUT at each point from an earlier run of exactly this deck in folder, or None when there is no such run."""
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    if not (path.is_file() and log.is_file()) or path.read_text() != text:
        return None
    whole = log.read_text()
    body, _, code = whole.rstrip("\n").rpartition(f"\n{EXIT_LINE}")
    if not code.isdigit():
        return None
    check_log(body, int(code), log)
    return outputs(body.split("\n* ngspice stderr\n", 1)[0], points, log)


# SEARCH


def nearest_code(measured, target=TARGET, landing=None):
    """The code whose output is nearest the target. A tie goes to the landing code, then to the smaller magnitude."""
    if not measured:
        raise TrimError("no code was measured")
    return min(measured, key=lambda code: (abs(measured[code] - target), code != landing, abs(code)))


def search_code(measure, target=TARGET, codes=CODES):
    """Binary search of a rising output for the target, then the nearest of the codes next to it. Returns (code, measured)."""
    measured = {}

    def output(code):
        if code not in measured:
            measured[code] = measure(code)
        return measured[code]

    low, high = codes[0], codes[-1]
    while low < high:
        middle = (low + high) // 2
        if output(middle) < target:
            low = middle + 1
        else:
            high = middle
    for code in (low - 1, low, low + 1):
        if code in codes:
            output(code)
    # A clipped output gives equal neighbours, and the code that the search landed on is then kept.
    return nearest_code({code: measured[code] for code in (low - 1, low, low + 1) if code in measured}, target, low), measured


def trim_condition(header, netlist, folder, inject=0.0, earlier=None):
    """OUT at a code at the trim condition, on the sample that the header draws, with its model sections set to typical.
    A code whose deck the folder earlier already ran, word for word, is read from that run's log."""
    typical = typical_header(header)

    def measure(code):
        name = f"search{code:+d}"
        text = deck(f"CAELIS trim search, code {code:+d}", typical, netlist, SEARCH_VCM, [SEARCH_VSENSE], code, inject)
        if earlier is not None and (found := recorded(earlier, name, text, [SEARCH_VSENSE])) is not None:
            return found[0]
        return simulate(folder, name, text, [SEARCH_VSENSE])[0]

    return measure


def find_code(header, netlist, folder, inject=0.0):
    return search_code(trim_condition(header, netlist, folder, inject))
