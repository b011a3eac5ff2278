import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_report  # noqa: E402

CONFIG = """
[[spec]]
name = "step"
figure = "dac.max_step_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "range"
figure = "dac.range_pos_mv"
min = 12.0
unit = "mV"

[[spec]]
name = "window"
figure = "offset.offset_mv"
min = -3.0
max = 3.0
unit = "mV"
stretch = true
"""


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.fixture
def rows(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return sweep_report.read_rows(config)


def test_rows_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(CONFIG)
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    assert set(sweep_report.read_rows(top)) == {"step", "range", "window"}


def test_worst_and_failing_samples_known_answer(tmp_path, rows):
    values = sweep_report.read_values(values_file(tmp_path, [
        "step,tt vcm=1.1 sample 1,0.91,mV,schematic",
        "step,tt vcm=1.1 sample 2,1.02,mV,schematic",
        "step,tt vcm=1.1 sample 3,1.10,mV,schematic",
        "range,tt vcm=1.1 sample 1,12.6,mV,schematic",
        "range,tt vcm=1.1 sample 2,12.3,mV,schematic",
    ]))
    lines = sweep_report.summarise(rows, values, "sample")
    assert lines[0] == "| step | at most 1 | 3 | 1.1 mV | tt vcm=1.1 sample 3 | 2 | missed |"
    assert lines[1] == "| range | at least 12 | 2 | 12.3 mV | tt vcm=1.1 sample 2 | 0 | met |"


@pytest.mark.parametrize("order", [(0.7, -2.9), (-2.9, 0.7)])
def test_worst_of_a_window_in_both_orders(tmp_path, rows, order):
    values = sweep_report.read_values(values_file(tmp_path, [
        f"window,fast_hot vcm=0.95 sample 1,{order[0]},mV,schematic",
        f"window,fast_hot vcm=0.95 sample 2,{order[1]},mV,schematic",
    ]))
    line = sweep_report.summarise(rows, values, "sample")[0]
    assert "| -2.9 mV |" in line and "| 0 | met |" in line


@pytest.mark.parametrize("order", [(2.5, 3.4), (3.4, 2.5)])
def test_corner_table_counts_misses_in_both_orders(tmp_path, rows, order):
    values = sweep_report.read_values(values_file(tmp_path, [
        f"window,ss_hot_wcs vcm=0.95,{order[0]},mV,schematic",
        f"window,ss_hot_wcs vcm=vdd,{order[1]},mV,schematic",
        "window,ff_cold_high_bcs vcm=vdd,0.1,mV,schematic",
    ]))
    lines = sweep_report.summarise(rows, values, "corner")
    hot = [line for line in lines if "ss_hot_wcs" in line][0]
    assert "| 3.4 mV |" in hot and "| 1 of 2 | missed (stretch) |" in hot
    assert "| 1 of 2 |" not in [line for line in lines if "ff_cold" in line][0]


def test_missing_values_fail(tmp_path):
    with pytest.raises(sweep_report.ReportError, match="no values"):
        sweep_report.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    "name,place\nstep,tt\n",
    "row,where,value\nstep,tt,abc\n",
    "row,where,value\nstep,tt,nan\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sweep_report.ReportError):
        sweep_report.read_values(path)


def test_unknown_row_fails(tmp_path, rows):
    values = sweep_report.read_values(values_file(tmp_path, ["gain,tt,1.0,%,schematic"]))
    with pytest.raises(sweep_report.ReportError, match="in no configuration"):
        sweep_report.summarise(rows, values, "sample")


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "bad.toml"
    config.write_text("[[spec]\nname = ")
    with pytest.raises(sweep_report.ReportError):
        sweep_report.read_rows(config)
