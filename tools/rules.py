#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("rules: the klayout module is missing; run this script under $PYTHON_EXE")

# LAYERS
# GDS numbers of the IHP SG13G2 layer table, drawing purpose unless named otherwise
ACTIVE = (1, 0)
N_IMPLANT_BLOCK = (7, 21)                       # nSD.block
P_IMPLANT = (14, 0)                             # pSD
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)                          # PWell.block
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256                             # a multiple of 8, so the reach is exact along axes and diagonals

# figure, layers, the width and the parallel run that must both be exceeded, minimum space (um)
WIDE_METAL = [
    ("m1_wide_space_violations", ["Metal1"], 0.3, 1.0, 0.22),
    ("mn_wide_space_violations", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal_10um_space_violations", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide_space_violations", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        raise RuleError(f"{path}: cannot be read as GDS ({str(error).strip()})") from None
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: the GDS holds no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"{path}: the GDS holds {len(tops)} top cells ({names}), so the block is ambiguous")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LATCH-UP
def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def untied_n_active(layout, region):
    active = region[ACTIVE]
    p_implant = region[P_IMPLANT]
    wells = region[NWELL] + region[PWELL_BLOCK]

    n_active = (active - p_implant - region[N_IMPLANT_BLOCK] - wells).merged()
    ties = ((active & p_implant) - wells).merged()
    if ties.is_empty():
        return n_active

    # The vertices of the polygon lie on the circle, so no point beyond the reach counts as tied.
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH_UM))).merged()
    return (n_active - reach).merged()


# WIDE METAL
def wide_space_markers(layout, metal, width, run, space):
    half = to_dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()

    # Shielding stays off, because the wide part's own edges lie on the metal's edges and would shield every
    # neighbour.
    pairs = wide.separation_check(metal, to_dbu(layout, space), False, db.Metrics.Projection, None,
                                  to_dbu(layout, run) + 1, None, False)
    return pairs.polygons(0).merged()


# PORTS
def check_ports(layout, top, netlist):
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise RuleError(f"{netlist}: cannot be read ({error.strerror})") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(top.name)}\b(.*)$", text)
    if not found:
        raise RuleError(f"{netlist} holds no subcircuit {top.name}, so the GDS is not the block under test")

    ports = [word for word in found[1].split() if "=" not in word and word.lower() != "params:"]
    labels = {shape.text_string.lower() for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    missing = [port for port in ports if port.lower() not in labels]
    if missing:
        raise RuleError(f"the top cell {top.name} labels no {', '.join(missing)}, which the netlist's subcircuit has")


def measure(layout, top):
    # each layer merged once, for every rule that reads it
    region = {layer: shapes(layout, top, layer)
              for layer in [ACTIVE, N_IMPLANT_BLOCK, P_IMPLANT, NWELL, PWELL_BLOCK, *METAL.values()]}
    if all(layer.is_empty() for layer in region.values()):
        raise RuleError(f"the top cell {top.name} holds no shape on Activ, the implants, the wells or the metals")

    figures = {}
    untied = untied_n_active(layout, region)
    figures["lu_b_violations"] = untied.count()
    figures["lu_b_area_um2"] = untied.area() * layout.dbu ** 2

    metal_total = 0
    for name, layers, width, run, space in WIDE_METAL:
        count = sum(wide_space_markers(layout, region[METAL[layer]], width, run, space).count()
                    for layer in layers)
        figures[name] = count
        metal_total += count
    figures["metal_wide_space_violations"] = metal_total
    figures["rule_violations"] = figures["lu_b_violations"] + metal_total
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="rules.py")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="SPICE file with the block's subcircuit, whose ports the GDS must label")
    options = parser.parse_args(arguments)
    try:
        layout, top = read_top(options.gds)
        if options.netlist:
            check_ports(layout, top, options.netlist)
        figures = measure(layout, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
