import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "komgatelna.toml")
CASE = os.path.join(HERE, "cases", "datasheet_report")
ROWS = [("gv", "Gv"), ("power", "Power"), ("settle_mismatch", "Settling, mismatch"),
        ("comp_offset", "Offset")]
SHEET = "# Sheet\n\nText above.\n\n{begin}\nold table\n{end}\n\nText below.\n"


@pytest.fixture
def report(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASE, folder)
    return folder


def row_of(block, label):
    line = next(line for line in block.splitlines() if line.startswith(f"| {label} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def edit_values(folder, keep):
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if keep(line)))


def test_cells_limits_and_netlists(report):
    block = datasheet_table.table(report, CONFIG, "abc1234", ROWS)
    assert "commit abc1234 (verdict OPEN)" in block
    assert row_of(block, "Figure")[3:8] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert row_of(block, "Gv") == ["Gv", "at least 10", "dB", "14.19", "13.15", "13.39", "15.64",
                                   "9.8 (missed)", "extracted", "`ac`"]
    assert row_of(block, "Power")[3:8] == ["3.796", "-", "-", "-", "-"]
    assert row_of(block, "Settling, mismatch")[3] == "10.66 to 12.7 (10 samples)"
    assert row_of(block, "Offset")[1] == "at most 3"
    assert row_of(block, "Offset")[3] == "1.638 (sigma of 30)"
    assert row_of(block, "Offset")[8] == "schematic"


def add_supply_rows(folder):
    """settle_supply_hot at tt under its conditions, and the run folder that gives its netlist."""
    with open(folder / "spec" / "values.csv", "a") as handle:
        handle.write("settle_supply_hot,tt temp=105.0 vdd=1.89 vdig=1.89,50.0,ns,schematic\n")
        handle.write("settle_supply_hot,ss_cold,9.0,ns,schematic\n")
    run = folder / "spec" / "wake_cross" / "tt_temp_105.0_vdd_1.89_vdig_1.89"
    run.mkdir(parents=True)
    shutil.copy(folder / "spec" / "ac" / "tt" / "cells.spice", run / "cells.spice")
    report = folder / "report.json"
    report.write_text(report.read_text().replace('"spec.gv"', '"spec.settle_supply_hot": 50.0, "spec.gv"', 1))


def test_a_row_with_conditions_fills_its_corner(report):
    add_supply_rows(report)
    block = datasheet_table.table(report, CONFIG, "abc1234", [("settle_supply_hot", "Supply")])
    # the tt column holds the run at 105 C and 1.89 V; the plain ss_cold value is not the row's
    assert row_of(block, "Supply")[3:8] == ["50 (missed)", "-", "-", "-", "-"]
    assert row_of(block, "Supply")[8:] == ["extracted", "`wake_cross`"]


def test_a_row_with_conditions_needs_its_run(report):
    add_supply_rows(report)
    edit_values(report, lambda line: "temp=105.0" not in line)
    with pytest.raises(TableError, match="0 runs at tt"):
        datasheet_table.table(report, CONFIG, "abc1234", [("settle_supply_hot", "Supply")])


def test_value_order_does_not_matter(report):
    before = datasheet_table.table(report, CONFIG, "abc1234", ROWS)
    path = report / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines(keepends=True)
    path.write_text(header + "".join(reversed(lines)))
    assert datasheet_table.table(report, CONFIG, "abc1234", ROWS) == before


def test_written_between_markers_only(report, tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET.format(begin=datasheet_table.BEGIN, end=datasheet_table.END))
    block = datasheet_table.table(report, CONFIG, "abc1234", ROWS)
    datasheet_table.write_into(sheet, block)
    text = sheet.read_text()
    assert text.startswith("# Sheet\n\nText above.\n\n" + datasheet_table.BEGIN)
    assert text.endswith(datasheet_table.END + "\n\nText below.\n")
    assert "old table" not in text and "| Gv |" in text


def test_sheet_without_markers_fails(report, tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("# Sheet\n")
    with pytest.raises(TableError, match="markers"):
        datasheet_table.write_into(sheet, "table")


def test_corner_missing_fails_and_leaves_the_sheet(report, tmp_path):
    edit_values(report, lambda line: not line.startswith("gv,ss_hot"))
    with pytest.raises(TableError, match="gv: no value at ss_hot"):
        datasheet_table.table(report, CONFIG, "abc1234", ROWS)

    sheet = tmp_path / "datasheet.md"
    original = SHEET.format(begin=datasheet_table.BEGIN, end=datasheet_table.END)
    sheet.write_text(original)
    assert datasheet_table.main([str(report), "abc1234", "--config", CONFIG,
                                 "--datasheet", str(sheet)]) == 1
    assert sheet.read_text() == original


def test_sample_missing_fails(report):
    edit_values(report, lambda line: not line.startswith("settle_mismatch,tt sample 7,"))
    with pytest.raises(TableError, match="1 of 10 samples"):
        datasheet_table.table(report, CONFIG, "abc1234", ROWS)


def test_row_not_measured_fails(report):
    path = report / "report.json"
    path.write_text(path.read_text().replace('"spec.power": 3.79568,', ""))
    with pytest.raises(TableError, match="power: not measured"):
        datasheet_table.table(report, CONFIG, "abc1234", ROWS)


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_garbled_value_fails(report, value):
    path = report / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gv,tt,14.1866,", f"gv,tt,{value},"))
    with pytest.raises(TableError, match="garbled"):
        datasheet_table.table(report, CONFIG, "abc1234", ROWS)


def test_netlist_unknown_fails(report):
    os.remove(report / "spec" / "ac" / "ff_cold" / "cells.spice")
    with pytest.raises(TableError, match="netlist of ac at ff_cold"):
        datasheet_table.table(report, CONFIG, "abc1234", ROWS)


def test_every_datasheet_row_is_needed(report, tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(SHEET.format(begin=datasheet_table.BEGIN, end=datasheet_table.END))
    assert datasheet_table.main([str(report), "abc1234", "--config", CONFIG,
                                 "--datasheet", str(sheet)]) == 1
    assert "old table" in sheet.read_text()
