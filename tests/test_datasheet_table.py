# ==============================================================================
# test_datasheet_table.py : electrical characteristics table from values.csv
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet_run"
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_table  # noqa: E402


def run_table(values_paths, capsys):
    status = datasheet_table.main([str(path) for path in values_paths] + ["--run", "the test case"])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def table_line(text, row):
    lines = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(lines) == 2, f"{row}: {lines}"
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.fixture
def case_copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run" / "spec" / "values.csv"


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_case_table(capsys):
    status, text, _ = run_table([CASE / "spec" / "values.csv"], capsys)
    assert status == 0
    assert text.splitlines()[0] == f"{datasheet_table.BEGIN} from the test case -->"
    assert text.splitlines()[-1] == datasheet_table.END

    assert table_line(text, "opamp_gain") == ["opamp_gain", ">= 55 dB", "extracted", "opamp_dc",
                                              "56.18", "55.38", "54.26", "56.73", "unmet at ss_hot"]
    assert table_line(text, "bias_startup") == ["bias_startup", "<= 20 us", "schematic", "bias_startup",
                                                "0", "2.775", "-", "-", "not measured at ss_hot, ff_hot"]
    assert table_line(text, "tran_sndr_mismatch")[4:] == ["worst 57.86 of 3 (57.86 to 64.35)", "", "", "",
                                                          "unmet at tt"]
    # the row names no corners, so the table expects every corner, and the
    # case holds samples at tt only
    assert table_line(text, "opamp_cm_mismatch")[5:9] == ["-", "-", "-",
                                                          "not measured at ss_cold, ss_hot, ff_hot; samples missing at tt"]
    assert table_line(text, "clkgen_release")[1] == "0 to 1.5 ns"
    assert table_line(text, "clkgen_release")[4:9] == ["0.1610 to 0.2873", "0.2040 to 1.620", "-", "-",
                                                       "unmet at ss_cold; not measured at ss_hot, ff_hot"]
    assert table_line(text, "clkgen_skew_mismatch")[4] == "8.345 (sigma of 10 samples)"
    assert table_line(text, "model_sndr")[2:] == ["model", "model", "-", "-", "-", "-", "not measured"]
    assert table_line(text, "model_dr")[-1] == "not measured (stretch)"
    assert table_line(text, "opamp_idle_power")[4:9] == ["-", "", "-", "-", "not measured"]


def test_every_row_of_the_configurations_is_listed(capsys):
    status, text, _ = run_table([CASE / "spec" / "values.csv"], capsys)
    assert status == 0
    rows = datasheet_table.load_rows(datasheet_table.CONFIGS)
    assert "opamp_idle_power" in rows and "flow_route" in rows and "clkgen_level" in rows
    for name in rows:
        table_line(text, name)


def test_write_replaces_only_the_block(tmp_path, capsys):
    document = tmp_path / "sheet.md"
    document.write_text(f"before\n\n{datasheet_table.BEGIN} from an old run -->\nold\n{datasheet_table.END}\n\nafter\n")
    status = datasheet_table.main([str(CASE / "spec" / "values.csv"), "--run", "the test case",
                                   "--write", str(document)])
    assert status == 0
    text = document.read_text()
    assert text.startswith("before\n\n<!-- generated")
    assert text.endswith(f"{datasheet_table.END}\n\nafter\n")
    assert "old\n" not in text and "from the test case" in text


# ------------------------------------------------------------------------------
# Worst of several values
# ------------------------------------------------------------------------------
def test_worst_of_a_min_row_in_both_orders():
    row = {"name": "gain", "min": 55, "max": None}
    assert datasheet_table.worst(row, [56.2, 54.3]) == 54.3
    assert datasheet_table.worst(row, [54.3, 56.2]) == 54.3


def test_worst_of_a_max_row_in_both_orders():
    row = {"name": "settle", "min": None, "max": 150}
    assert datasheet_table.worst(row, [183.9, 135.6]) == 183.9
    assert datasheet_table.worst(row, [135.6, 183.9]) == 183.9


def test_worst_of_a_two_sided_row_is_nearest_a_limit():
    row = {"name": "release", "min": 0, "max": 1.5}
    assert datasheet_table.worst(row, [0.1, 1.3]) == 0.1
    assert datasheet_table.worst(row, [1.45, 0.1]) == 1.45


def test_samples_in_reverse_order_give_the_same_worst(case_copy, capsys):
    lines = case_copy.read_text().splitlines()
    samples = [line for line in lines if line.startswith("tran_sndr_mismatch")]
    others = [line for line in lines if not line.startswith("tran_sndr_mismatch")]
    case_copy.write_text("\n".join(others + samples[::-1]) + "\n")
    status, text, _ = run_table([case_copy], capsys)
    assert status == 0
    assert table_line(text, "tran_sndr_mismatch")[4] == "worst 57.86 of 3 (57.86 to 64.35)"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, capsys):
    status, _, error = run_table([tmp_path / "values.csv"], capsys)
    assert status == 1 and "cannot read" in error


@pytest.mark.parametrize("line, message", [
    ("opamp_gain,tt,fifty,dB,schematic", "not a number"),
    ("opamp_gain,tt,56.2,dB", "fields"),
    ("opamp_gain,tt,nan,dB,schematic", "not finite"),
    ("opamp_gain,tt,56.2,mV,schematic", "unit"),
    ("opamp_gain,ss_warm,56.2,dB,schematic", "not judged"),
    ("opamp_gain,tt at vdd=1.0,56.2,dB,schematic", "cannot place"),
    ("opamp_gain,tt sample 1,56.2,dB,schematic", "does not fit"),
    ("power,ss_hot,1.1,mW,schematic", "not judged"),
    ("clkgen_skew_mismatch,\"tt, sigma of 5 samples\",8.3,ps,schematic", "does not fit"),
    ("opamp_gainx,tt,56.2,dB,schematic", "no configuration"),
])
def test_garbled_or_unplaced_line_fails(case_copy, capsys, line, message):
    case_copy.write_text(case_copy.read_text() + line + "\n")
    status, _, error = run_table([case_copy], capsys)
    assert status == 1
    assert message in error


def test_wrong_header_fails(case_copy, capsys):
    case_copy.write_text(case_copy.read_text().replace("row,where,value,unit,netlist", "row,where,value,unit"))
    status, _, error = run_table([case_copy], capsys)
    assert status == 1 and "header" in error


def test_header_alone_fails(case_copy, capsys):
    case_copy.write_text("row,where,value,unit,netlist\n")
    status, _, error = run_table([case_copy], capsys)
    assert status == 1 and "no values" in error


def test_run_without_cells_file_fails(case_copy, capsys):
    shutil.rmtree(case_copy.parent / "opamp_dc")
    status, _, error = run_table([case_copy], capsys)
    assert status == 1 and "cells.spice" in error


def test_write_without_a_block_fails(tmp_path, capsys):
    document = tmp_path / "sheet.md"
    document.write_text("no generated block\n")
    status = datasheet_table.main([str(CASE / "spec" / "values.csv"), "--run", "x", "--write", str(document)])
    assert status == 1
    assert "generated block" in capsys.readouterr().err
    assert document.read_text() == "no generated block\n"
