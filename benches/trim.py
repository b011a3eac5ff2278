#!/usr/bin/env python3
import os
import sys
from pathlib import Path

from trimsearch import (OFF_TARGET, TARGET, TrimError, check_netlist, common_mode, deck, environment, find_code, header_vdd,
                        injected_offset, simulate, typical_header)

# OFFSET READ
LOW_VSENSE = 0.015
HIGH_VSENSE = 0.035
CHECK_VSENSE = 0.004
GAIN = 12.0


# OFFSET ARITHMETIC


def input_offset(vout_low, vout_high, low=LOW_VSENSE, high=HIGH_VSENSE):
    """Input offset in volts from two points of the transfer: Vout(low)/G - low, with G the slope between them."""
    slope = (vout_high - vout_low) / (high - low)
    if not slope > 0:
        raise TrimError(f"OUT does not rise from {low * 1e3:g} mV to {high * 1e3:g} mV "
                        f"({vout_low * 1e3:.3f} mV to {vout_high * 1e3:.3f} mV), so there is no slope to refer the offset to")
    return vout_low / slope - low


def check_offset(vout, vsense=CHECK_VSENSE, gain=GAIN):
    """Input offset in volts from one point at the nominal gain."""
    return vout / gain - vsense


# BENCH


def main():
    try:
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment("SIGNOFF_NETLIST"))
        check_netlist(netlist)
        folder = Path(environment("SIGNOFF_DIR"))
        given = environment("SIGNOFF_VCM").strip()
        typical_header(header)  # a header that the search can't use fails before any run
        vcm = common_mode(given, header_vdd(header))
        inject = injected_offset(os.environ.get("SIGNOFF_INJECT"))
        if inject:
            print(f"trim: the bench adds {inject * 1e3:+g} mV in series with the input, counted as the part's own offset",
                  file=sys.stderr)

        code, measured = find_code(header, netlist, folder, inject)
        for tried in sorted(measured):
            print(f"trim: code {tried:+d} gives OUT {measured[tried] * 1e3:.3f} mV at typical", file=sys.stderr)
        if abs(measured[code] - TARGET) > OFF_TARGET:
            print(f"trim: note, the best code {code:+d} leaves OUT {(measured[code] - TARGET) * 1e3:+.1f} mV from the target",
                  file=sys.stderr)

        points = [LOW_VSENSE, HIGH_VSENSE, CHECK_VSENSE]
        text = deck(f"CAELIS trimmed offset, code {code:+d}", header, netlist, vcm, points, code, inject)
        vout_low, vout_high, vout_check = simulate(folder, "corner", text, points)
        offset = input_offset(vout_low, vout_high)
        check = check_offset(vout_check)
    except (TrimError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    print(f"offset_trimmed_mv = {offset * 1e3:.4f}")
    print(f"offset_4mv_mv = {check * 1e3:.4f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
