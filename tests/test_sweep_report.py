import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_report  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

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


def test_runs_without_a_value_are_listed(tmp_path):
    values = values_file(tmp_path, ["step,tt sample 1,0.9,mV,schematic"])
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    log = tmp_path / "sim.log"
    log.write_text("dac tt mismatch: max_step_mv=0.9\n"
                   "row step, met on the schematic: 0.9 mV (at most 1) at tt sample 1\n"
                   "row range, not measured: 1 of 2 runs gave no value: at tt sample 2, ngspice: Error\n")
    output = tmp_path / "report.md"
    sweep_report.main(["--config", str(config), "--values", str(values), "--by", "sample", "--title", "T",
                       "--command", "c", "--log", str(log), "--output", str(output)])
    text = output.read_text()
    assert "## Runs without a value" in text
    assert "- row range, not measured: 1 of 2 runs gave no value" in text
    assert "row step, met" not in text


def test_log_without_verdicts_fails(tmp_path):
    values = values_file(tmp_path, ["step,tt sample 1,0.9,mV,schematic"])
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    log = tmp_path / "sim.log"
    log.write_text("Traceback (most recent call last):\n")
    with pytest.raises(sweep_report.ReportError, match="not the output of a sweep"):
        sweep_report.main(["--config", str(config), "--values", str(values), "--by", "sample", "--title", "T",
                           "--command", "c", "--log", str(log), "--output", str(tmp_path / "r.md")])
    with pytest.raises(sweep_report.ReportError, match="no such sweep output"):
        sweep_report.main(["--config", str(config), "--values", str(values), "--by", "sample", "--title", "T",
                           "--command", "c", "--log", str(tmp_path / "none.log"), "--output", str(tmp_path / "r.md")])


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


def run_folder(tmp_path, runs):
    folder = tmp_path / "dac"
    for name, text in runs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text)
    return folder


def test_runs_give_the_figures_of_good_runs_and_name_the_failed(tmp_path, config):
    folder = run_folder(tmp_path, {
        "tt_vcm_1.1_sample_1": "Circuit: x\nmin_step_mv = 0.8\nmax_step_mv = 9.1e-01\nrange_pos_mv = 12.5\n",
        "tt_vcm_1.1_sample_2": "Note: x\nError: Transient op failed, timestep too small\n",
        "tt_vcm_1.1_sample_3": "max_step_mv = 1.02\nrange_pos_mv = 11.9\n",
    })
    values, failed = sweep_report.read_runs(folder, [config])
    assert sorted(values) == [("range", "tt vcm_1.1 sample 1", 12.5), ("range", "tt vcm_1.1 sample 3", 11.9),
                              ("step", "tt vcm_1.1 sample 1", 0.91), ("step", "tt vcm_1.1 sample 3", 1.02)]
    assert failed == ["tt vcm_1.1 sample 2"]
    lines = sweep_report.summarise(sweep_report.read_rows(config), values, "sample")
    assert lines[0] == "| step | at most 1 | 2 | 1.02 mV | tt vcm_1.1 sample 3 | 1 | missed |"


def test_runs_at_several_conditions_fail(tmp_path, config):
    folder = run_folder(tmp_path, {
        "tt_vcm_1.1_sample_1": "max_step_mv = 0.9\nrange_pos_mv = 12.5\n",
        "tt_vcm_0.95_sample_1": "max_step_mv = 0.9\nrange_pos_mv = 12.5\n",
    })
    with pytest.raises(sweep_report.ReportError, match="several conditions"):
        sweep_report.read_runs(folder, [config])


def test_run_of_an_unknown_corner_fails(tmp_path, config):
    folder = run_folder(tmp_path, {"hot_sample_1": "max_step_mv = 0.9\nrange_pos_mv = 12.5\n"})
    with pytest.raises(sweep_report.ReportError, match="no corner"):
        sweep_report.read_runs(folder, [config])


@pytest.mark.parametrize("text, message", [
    ("min_step_mv = 0.8\n", "no value printed for max_step_mv"),
    ("max_step_mv = 0.8\nrange_pos_mv = abc\n", "not a number"),
])
def test_garbled_run_logs_fail(tmp_path, config, text, message):
    folder = run_folder(tmp_path, {"tt_sample_1": text})
    with pytest.raises(sweep_report.ReportError, match=message):
        sweep_report.read_runs(folder, [config])


def test_missing_run_folder_or_log_fails(tmp_path, config):
    with pytest.raises(sweep_report.ReportError, match="no such run folder"):
        sweep_report.read_runs(tmp_path / "dac", [config])
    (tmp_path / "dac" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(sweep_report.ReportError, match="missing"):
        sweep_report.read_runs(tmp_path / "dac", [config])


@pytest.mark.parametrize("order", [(-0.6, -0.2, -0.4), (-0.2, -0.4, -0.6)])
def test_spread_known_answer_in_both_orders(tmp_path, rows, order):
    values = sweep_report.read_values(values_file(tmp_path, [
        "window,fast_hot vcm=0.95,-0.5,mV,schematic",
        *(f"window,fast_hot vcm=0.95 sample {index},{value},mV,schematic" for index, value in enumerate(order, 1)),
    ]))
    line = sweep_report.summarise(rows, values, "sample", with_spread=True)[0]
    assert line.startswith("| window | at least -3, at most 3 | 3 | -0.4 mV | 0.2 mV | -0.6 mV | ")


def test_spread_of_one_sample_fails(tmp_path, rows):
    values = sweep_report.read_values(values_file(tmp_path, ["window,tt,0.1,mV,schematic",
                                                             "window,tt sample 1,0.2,mV,schematic"]))
    with pytest.raises(sweep_report.ReportError, match="too few"):
        sweep_report.summarise(rows, values, "sample", with_spread=True)


def test_section_is_appended_to_a_report_with_the_chosen_row(tmp_path, config):
    values = values_file(tmp_path, ["step,tt sample 1,0.9,mV,schematic", "step,tt sample 2,0.7,mV,schematic",
                                     "range,tt sample 1,12.5,mV,schematic"])
    output = tmp_path / "report.md"
    common = ["--config", str(config), "--values", str(values), "--by", "sample", "--command", "c",
              "--output", str(output)]
    sweep_report.main(common + ["--title", "First"])
    sweep_report.main(common + ["--title", "Second", "--row", "step", "--spread", "--section"])
    text = output.read_text()
    assert text.startswith("# First\n") and "\n## Second\n" in text
    second = text.split("## Second")[1]
    assert "| step | at most 1 | 2 | 0.8 mV | 0.1414 mV | 0.9 mV |" in second and "| range |" not in second


def test_section_without_a_report_or_with_an_unknown_row_fails(tmp_path, config):
    values = values_file(tmp_path, ["step,tt sample 1,0.9,mV,schematic"])
    common = ["--config", str(config), "--values", str(values), "--by", "sample", "--title", "T", "--command", "c",
              "--output", str(tmp_path / "absent.md")]
    with pytest.raises(sweep_report.ReportError, match="no report to append"):
        sweep_report.main(common + ["--section"])
    with pytest.raises(sweep_report.ReportError, match="in no configuration"):
        sweep_report.main(common + ["--row", "gain"])
    with pytest.raises(sweep_report.ReportError, match="no figure of range"):
        sweep_report.main(common + ["--row", "range"])
