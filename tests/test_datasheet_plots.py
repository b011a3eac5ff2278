import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


# WRDATA TABLES


def test_transfer_table_reads_every_row():
    table = plots.read_table(CASES / "transfer.txt", ["vin", "vout"])
    assert len(table["vin"]) == 11
    assert table["vin"][0] == pytest.approx(0.05)
    assert table["vout"][0] == pytest.approx(0.59786846396)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_table(tmp_path / "loop.txt", ["loop_db"])


def test_missing_column_fails():
    with pytest.raises(plots.PlotError, match="no column loop_db"):
        plots.read_table(CASES / "transfer.txt", ["loop_db"])


def test_garbled_value_fails(tmp_path):
    text = (CASES / "transfer.txt").read_text().splitlines()
    fields = text[3].split()
    fields[2] = fields[2].replace("e-01", "e-0x")
    text[3] = " ".join(fields)
    (tmp_path / "transfer.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_table(tmp_path / "transfer.txt", ["vin", "vout"])


def test_short_row_fails(tmp_path):
    text = (CASES / "transfer.txt").read_text().splitlines()
    text[2] = " ".join(text[2].split()[:2])
    (tmp_path / "transfer.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_table(tmp_path / "transfer.txt", ["vin", "vout"])


def test_nan_fails(tmp_path):
    text = (CASES / "transfer.txt").read_text().splitlines()
    fields = text[2].split()
    fields[2] = "nan"
    text[2] = " ".join(fields)
    (tmp_path / "transfer.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(plots.PlotError, match="nan"):
        plots.read_table(tmp_path / "transfer.txt", ["vin", "vout"])


# PRINTED TABLES


def test_printed_codes_read_in_order():
    table = plots.read_printed(CASES / "codes.txt", ["codes", "offset_mv"])
    assert table["codes"] == [float(code) for code in range(-15, 16)]
    assert table["offset_mv"][0] == pytest.approx(-13.021025)


def test_printed_file_without_table_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("Error: no data\n")
    with pytest.raises(plots.PlotError, match="no printed table"):
        plots.read_printed(tmp_path / "codes.txt", ["codes"])


# VALUES AND FOLDERS


def test_row_without_values_fails():
    rows = [{"row": "offset_untrimmed", "where": "tt vcm=0.95 sample 1", "value": "0.5"}]
    assert plots.row_values(rows, "offset_untrimmed") == [0.5]
    with pytest.raises(plots.PlotError, match="no value of offset_trimmed"):
        plots.row_values(rows, "offset_trimmed")


def test_run_without_bench_folders_fails(tmp_path):
    (tmp_path / "spec" / "gain").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no run folder"):
        plots.run_folders(tmp_path, "gain", "tt_")


def test_folder_labels():
    assert plots.label(Path("tt_vcm_0.95_vsense_0.01")) == "VCM 0.95 V, Vsense 10 mV"
    assert plots.label(Path("tt_vcm_vdd")) == "VCM = VDDA"
