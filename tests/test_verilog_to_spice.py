import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "verilog_to_spice.py"

specification = importlib.util.spec_from_file_location("verilog_to_spice", SCRIPT)
converter = importlib.util.module_from_spec(specification)
specification.loader.exec_module(converter)

SMALL = (CASES / "netlist_small.v").read_text()


def run(tmp_path, verilog, ports="A B Y Y_N", wires=("Y=50f",)):
    source = tmp_path / "netlist.v"
    source.write_text(verilog)
    output = tmp_path / "netlist.spice"
    arguments = [str(source), "--output", str(output), "--supplies", "VDDA VSS", "--ports", ports]
    for wire in wires:
        arguments += ["--wire", wire]
    converter.main(arguments)
    return output.read_text()


# KNOWN CONVERSION

def test_small_netlist_converts_in_the_kit_port_order(tmp_path):
    text = run(tmp_path, SMALL)
    expected = (CASES / "netlist_small.spice").read_text()
    expected = expected.replace("tests/cases/netlist_small.v", (tmp_path / "netlist.v").as_posix())
    assert text == expected


def test_port_order_follows_the_argument(tmp_path):
    text = run(tmp_path, SMALL, ports="Y_N Y B A")
    assert ".subckt small VDDA VSS Y_N Y B A\n" in text


# BAD INPUT

def test_unknown_cell_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="sg13g2_inv_3 is not a cell"):
        run(tmp_path, SMALL.replace("sg13g2_inv_1", "sg13g2_inv_3"))


def test_missing_module_port_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="no port EN"):
        run(tmp_path, SMALL, ports="A B Y Y_N EN")


def test_port_left_out_of_the_order_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="Y_N of module small is not in the port order"):
        run(tmp_path, SMALL, ports="A B Y")


def test_unconnected_cell_pin_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="sg13g2_nand2b_1 pin A_N is not connected"):
        run(tmp_path, SMALL.replace(",\n    .A_N(A)", ""))


def test_empty_connection_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="pin A_N is not connected"):
        run(tmp_path, SMALL.replace(".A_N(A)", ".A_N()"))


def test_wrong_pin_name_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="has no pin C"):
        run(tmp_path, SMALL.replace(".B(B)", ".B(B),\n    .C(A)"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="unreadable"):
        run(tmp_path, SMALL.replace(" sg13g2_inv_1 _1_ (.Y(Y),", " sg13g2_inv_1 _1_ (.Y(Y) .Z,"))


def test_missing_semicolon_fails(tmp_path):
    with pytest.raises(converter.ConversionError):
        run(tmp_path, SMALL.replace(".X(Y_N));", ".X(Y_N))"))


def test_truncated_netlist_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="endmodule"):
        run(tmp_path, SMALL[:SMALL.index("sg13g2_buf_1")])


def test_nets_equal_but_for_case_fail(tmp_path):
    with pytest.raises(converter.ConversionError, match="differ only in case"):
        run(tmp_path, SMALL.replace("net1", "y"))


def test_wire_estimate_on_an_inner_net_fails(tmp_path):
    with pytest.raises(converter.ConversionError, match="not a port"):
        run(tmp_path, SMALL, wires=("net1=5f",))


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(converter.ConversionError, match="PDK_ROOT"):
        run(tmp_path, SMALL)
