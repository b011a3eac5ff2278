import json
import math
import os
import random
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# Every case is drawn by klayout.db in the interpreter that runs the script, so a missing module fails the
# drawing instead of skipping the case.
DRAW = """
import json, sys
import klayout.db as db
request = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in request["cells"].items():
    cell = layout.create_cell(name)
    for layer, datatype, *place in shapes:
        if isinstance(place[-1], str):
            x, y, text = place
            shape = db.Text(text, db.Trans(round(x * 1000), round(y * 1000)))
        else:
            shape = db.Box(*(round(v * 1000) for v in place))
        cell.shapes(layout.layer(layer, datatype)).insert(shape)
layout.write(request["path"])
"""


def kit_layers():
    table = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    found = {}
    for entry in ElementTree.parse(table).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    return found


LAYERS = kit_layers()


def box(name, x1, y1, x2, y2):
    if "." not in name:
        name += ".drawing"
    return [*LAYERS[name], x1, y1, x2, y2]


def tie(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2), box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def n_active(x1, y1, x2, y2):
    return [box("Activ", x1, y1, x2, y2)]


def draw(folder, cells, name="case.gds"):
    path = folder / name
    request = json.dumps({"path": str(path), "cells": cells})
    done = subprocess.run([PYTHON, "-c", DRAW], input=request, capture_output=True, text=True)
    assert done.returncode == 0, f"drawing failed under {PYTHON}: {done.stderr}"
    return path


def run(path, *options):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *options], capture_output=True, text=True, cwd=ROOT)


def figures(folder, shapes):
    done = run(draw(folder, {"TOP": shapes}))
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


METAL_FIGURES = ("m1_wide_space_violations", "mn_wide_space_violations", "metal_10um_space_violations",
                 "tm2_wide_space_violations")


def metal_counts(found):
    return {name: found[name] for name in METAL_FIGURES}


def only(name, count=1):
    return {other: count if other == name else 0 for other in METAL_FIGURES}


def test_layer_numbers_follow_the_kit():
    expected = {name: LAYERS[name] for name in ("Activ.drawing", "nSD.block", "pSD.drawing", "NWell.drawing",
                                                "PWell.block", "Metal1.drawing", "Metal2.drawing",
                                                "Metal3.drawing", "Metal4.drawing", "Metal5.drawing",
                                                "TopMetal2.drawing")}
    probe = ("import json, sys; sys.path.insert(0, 'tools'); import rules; "
             "print(json.dumps([rules.ACTIVE, rules.N_IMPLANT_BLOCK, rules.P_IMPLANT, rules.NWELL, "
             "rules.PWELL_BLOCK, *rules.METAL.values()]))")
    done = subprocess.run([PYTHON, "-c", probe], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert [tuple(pair) for pair in json.loads(done.stdout)] == list(expected.values())


# LATCH-UP
# A 1 um square tie at the origin and a 0.5 um N+ square whose far side is 19.99 um or 20.01 um from it

@pytest.mark.parametrize("far, violations, area", [
    (20.99, 0, 0.0),
    (21.01, 1, 0.005),
])
def test_lu_b_along_an_axis(tmp_path, far, violations, area):
    found = figures(tmp_path, tie(0, 0, 1, 1) + n_active(far - 0.5, 0.5, far, 1.0))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_area_um2"] == pytest.approx(area, abs=1e-6)
    assert found["rule_violations"] == violations


@pytest.mark.parametrize("distance, violations", [
    (19.99, 0),
    (20.02, 1),
])
def test_lu_b_is_a_radius_on_the_diagonal(tmp_path, distance, violations):
    # A square reach would accept the far corner up to 28 um away.
    corner = 1 + round(distance / math.sqrt(2), 3)
    found = figures(tmp_path, tie(0, 0, 1, 1) + n_active(corner - 0.3, corner - 0.3, corner, corner))
    assert found["lu_b_violations"] == violations


def test_lu_b_measures_every_part_of_an_area(tmp_path):
    # The bar starts well inside the reach and ends 10 um beyond it.
    found = figures(tmp_path, tie(0, 0, 1, 1) + n_active(5, 0, 31, 1))
    assert found["lu_b_violations"] == 1
    assert found["lu_b_area_um2"] == pytest.approx(10.0, abs=1e-6)


def test_lu_b_without_any_tie(tmp_path):
    found = figures(tmp_path, n_active(0, 0, 2, 1) + n_active(0, 3, 1, 4))
    assert found["lu_b_violations"] == 2
    assert found["lu_b_area_um2"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_counts_unequal_areas_in_both_orders(tmp_path, order):
    shapes = [n_active(40, 0, 41, 1), n_active(0, 40, 2, 42)][::order]
    found = figures(tmp_path, tie(0, 0, 1, 1) + shapes[0] + shapes[1])
    assert found["lu_b_violations"] == 2
    assert found["lu_b_area_um2"] == pytest.approx(5.0, abs=1e-6)


def test_lu_b_leaves_out_n_taps_in_a_well(tmp_path):
    found = figures(tmp_path, tie(0, 0, 1, 1) + [box("NWell", 38, -2, 46, 6)] + n_active(40, 0, 44, 4))
    assert found["lu_b_violations"] == 0


def test_lu_b_takes_no_tie_from_p_active_in_a_well(tmp_path):
    shapes = [box("NWell", -2, -2, 3, 3)] + tie(0, 0, 1, 1) + n_active(6, 0, 7, 1)
    found = figures(tmp_path, shapes)
    assert found["lu_b_violations"] == 1
    assert found["lu_b_area_um2"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("block, violations", [
    (None, 1),
    ("nSD.block", 0),
    ("PWell.block", 0),
])
def test_lu_b_leaves_out_blocked_areas(tmp_path, block, violations):
    shapes = n_active(0, 0, 1, 1) + ([box(block, -0.1, -0.1, 1.1, 1.1)] if block else [])
    assert figures(tmp_path, shapes)["lu_b_violations"] == violations


# METAL1
# A wide line 10 um long beside a 0.2 um neighbour of the same length

def beside(layer, width, gap, length=10.0, neighbour=0.2, start=0.0):
    return [box(layer, 0, 0, width, 10), box(layer, width + gap, start, width + gap + neighbour, start + length)]


@pytest.mark.parametrize("width, gap, length, violations", [
    (0.31, 0.22, 10.0, 0),
    (0.31, 0.21, 10.0, 1),
    (0.30, 0.21, 10.0, 0),
    (0.31, 0.21, 1.0, 0),
    (0.31, 0.21, 1.01, 1),
])
def test_metal1_wide_space(tmp_path, width, gap, length, violations):
    found = figures(tmp_path, beside("Metal1", width, gap, length))
    assert metal_counts(found) == only("m1_wide_space_violations", violations)
    assert found["metal_wide_space_violations"] == violations
    assert found["rule_violations"] == violations


def test_metal1_limits_are_not_those_of_metal2(tmp_path):
    # 0.35 um is wide on Metal1 only, and 0.23 um is enough on Metal1 only.
    found = figures(tmp_path, beside("Metal1", 0.35, 0.21) + beside("Metal2", 0.35, 0.21)
                    + [box("Metal1", 20, 0, 20.5, 10), box("Metal1", 20.73, 0, 20.93, 10)])
    assert metal_counts(found) == only("m1_wide_space_violations", 1)


@pytest.mark.parametrize("order", [1, -1])
def test_metal1_counts_unequal_violations_in_both_orders(tmp_path, order):
    neighbours = [box("Metal1", -0.3, 0, -0.1, 10), box("Metal1", 1.2, 2, 1.4, 6)][::order]
    found = figures(tmp_path, [box("Metal1", 0, 0, 1, 10)] + neighbours)
    assert metal_counts(found) == only("m1_wide_space_violations", 2)


def test_two_wide_lines_make_one_violation(tmp_path):
    found = figures(tmp_path, beside("Metal1", 0.4, 0.21, neighbour=0.4))
    assert metal_counts(found) == only("m1_wide_space_violations", 1)


# METAL2 TO METAL5

@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, gap, violations", [
    (0.40, 0.24, 0),
    (0.40, 0.23, 1),
    (0.39, 0.23, 0),
])
def test_upper_metal_wide_space(tmp_path, layer, width, gap, violations):
    found = figures(tmp_path, beside(layer, width, gap))
    assert metal_counts(found) == only("mn_wide_space_violations", violations)


@pytest.mark.parametrize("order", [1, -1])
def test_upper_metal_counts_over_layers_in_both_orders(tmp_path, order):
    shapes = [beside("Metal2", 0.5, 0.22), beside("Metal4", 2.0, 0.1, length=3, start=4)][::order]
    found = figures(tmp_path, shapes[0] + shapes[1])
    assert metal_counts(found) == only("mn_wide_space_violations", 2)


# 10 UM LINES
# A line wider than 10 um beside a neighbour that runs along it for more than 10 um

def wide_block(layer, width, gap, run):
    return [box(layer, 0, 0, width, 12), box(layer, width + gap, 0, width + gap + 0.5, run)]


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("width, gap, run, violations", [
    (10.01, 0.60, 10.01, 0),
    (10.01, 0.59, 10.01, 1),
    (10.00, 0.59, 10.01, 0),
    (10.01, 0.59, 10.00, 0),
])
def test_ten_micron_space(tmp_path, layer, width, gap, run, violations):
    found = figures(tmp_path, wide_block(layer, width, gap, run))
    assert metal_counts(found) == only("metal_10um_space_violations", violations)


def test_ten_micron_line_also_breaks_the_narrow_rule(tmp_path):
    found = figures(tmp_path, wide_block("Metal2", 12.0, 0.2, 11.0))
    assert found["metal_10um_space_violations"] == 1
    assert found["mn_wide_space_violations"] == 1
    assert found["metal_wide_space_violations"] == 2


# TOPMETAL2
# A 60 um line beside a 2 um neighbour

def top_pair(layer, width, gap, run):
    return [box(layer, 0, 0, width, 60), box(layer, width + gap, 0, width + gap + 2, run)]


@pytest.mark.parametrize("width, gap, run, violations", [
    (5.01, 5.00, 50.01, 0),
    (5.01, 4.99, 50.01, 1),
    (5.00, 4.99, 50.01, 0),
    (5.01, 4.99, 50.00, 0),
])
def test_topmetal2_wide_space(tmp_path, width, gap, run, violations):
    found = figures(tmp_path, top_pair("TopMetal2", width, gap, run))
    assert metal_counts(found) == only("tm2_wide_space_violations", violations)


def test_topmetal1_is_not_topmetal2(tmp_path):
    found = figures(tmp_path, top_pair("TopMetal1", 5.01, 4.99, 50.01) + [box("Metal1", 0, 0, 1, 1)])
    assert metal_counts(found) == only("tm2_wide_space_violations", 0)


@pytest.mark.parametrize("order", [1, -1])
def test_topmetal2_counts_unequal_violations_in_both_orders(tmp_path, order):
    neighbours = [box("TopMetal2", -3, 0, -1, 60), box("TopMetal2", 10, 0, 12, 55)][::order]
    found = figures(tmp_path, [box("TopMetal2", 0, 0, 6, 60)] + neighbours)
    assert metal_counts(found) == only("tm2_wide_space_violations", 2)


def test_every_rule_adds_to_the_total(tmp_path):
    shapes = (n_active(0, 0, 1, 1) + beside("Metal1", 0.4, 0.21) + beside("Metal5", 0.4, 0.2)
              + top_pair("TopMetal2", 6, 1, 60))
    found = figures(tmp_path, shapes)
    assert found["lu_b_violations"] == 1
    assert found["metal_wide_space_violations"] == 3
    assert found["rule_violations"] == 4


# BAD INPUT
# A check that could not run must print no figure at all.

def assert_refused(done, words):
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert words in done.stderr


def test_missing_gds(tmp_path):
    assert_refused(run(tmp_path / "absent.gds"), "no such file")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_refused(run(path), "cannot be read")


def test_truncated_gds(tmp_path):
    whole = draw(tmp_path, {"TOP": beside("Metal1", 0.4, 0.21) * 40}).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) * 3 // 5])
    assert_refused(run(path), "cannot be read")


def test_zero_byte_gds(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    assert_refused(run(path), "cannot be read")


def test_gds_without_cells(tmp_path):
    assert_refused(run(draw(tmp_path, {})), "no top cell")


def test_gds_with_an_empty_top_cell(tmp_path):
    assert_refused(run(draw(tmp_path, {"TOP": [box("GatPoly", 0, 0, 1, 1)]})), "holds no shape")


def test_gds_with_two_top_cells(tmp_path):
    cells = {"ONE": [box("Metal1", 0, 0, 1, 1)], "TWO": [box("Metal1", 0, 0, 1, 1)]}
    assert_refused(run(draw(tmp_path, cells)), "2 top cells")


# NETLIST
# The bench names the netlist of the block under sign-off, whose ports the GDS must label.

def labelled_block(folder):
    shapes = [box("Metal1", 0, 0, 1, 1), box("Metal2", 0, 0, 1, 1),
              [*LAYERS["Metal1.text"], 0.5, 0.5, "VSS"], [*LAYERS["Metal2.text"], 0.5, 0.5, "OUT"]]
    return draw(folder, {"block": shapes})


def netlist(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return str(path)


def test_netlist_of_the_same_block(tmp_path):
    text = "* cells\n.subckt block OUT\n+ VSS\nX1 OUT OUT VSS VSS sg13_lv_nmos w=1u l=1u\n.ends block\n"
    path = netlist(tmp_path, text)
    done = run(labelled_block(tmp_path), "--netlist", path)
    assert done.returncode == 0, done.stderr
    assert "rule_violations = 0" in done.stdout


def test_netlist_of_another_block(tmp_path):
    path = netlist(tmp_path, ".subckt block_b OUT VSS\n.ends\n")
    assert_refused(run(labelled_block(tmp_path), "--netlist", path), "no subcircuit block")


def test_netlist_port_without_label(tmp_path):
    path = netlist(tmp_path, ".subckt block OUT IN VSS\n.ends\n")
    assert_refused(run(labelled_block(tmp_path), "--netlist", path), "labels no IN")


def test_missing_netlist(tmp_path):
    assert_refused(run(labelled_block(tmp_path), "--netlist", str(tmp_path / "absent.spice")), "cannot be read")


def test_usage():
    done = subprocess.run([PYTHON, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
