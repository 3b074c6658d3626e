# ------------------------------------------------------------------------------
# test_datasheet_table.py  Electrical characteristics from a sign-off report
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet_table  # noqa: E402
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
ROWS = [{"name": "charge_mismatch", "figure": "pulse.charge_mismatch_pct", "max": 0.5, "unit": "%"},
        {"name": "compliance", "figure": "compliance.current_change_pct", "max": 1.0, "at": {"vddh": 4.5},
         "unit": "%"},
        {"name": "dnl", "figure": "dnl.dnl_lsb", "max": 0.5, "samples": 20, "unit": "LSB"},
        {"name": "residual", "figure": "train.residual_mv", "max": 50, "unit": "mV"},
        {"name": "thin_oxide_edges", "figure": "edges.device_max_v", "max": 1.98, "unit": "V"},
        {"name": "idle_current", "figure": "idle.supply_ua", "max": 100, "corners": ["typical"], "unit": "uA"}]


def rows_of(text):
    """Table rows as lists of cells, by row name."""
    rows, cells = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            rows[cells[0]] = cells
        elif line.startswith("     -"):
            cells.append(line[7:])
    return rows


def table():
    values = results_table.values_by_row(os.path.join(CASES, "spec", "values.csv"))
    statuses = results_table.statuses_by_row(os.path.join(CASES, "report.json"))
    return rows_of(datasheet_table.table(ROWS, values, statuses))


def test_figures_stand_in_their_corners():
    rows = table()
    assert rows["charge_mismatch"][4:] == ["0.001861", "0.001835", "0.005863", "extracted mirror and booster",
                                           "pass"]
    assert rows["compliance"][2] == "VDDH 4.5 V"
    assert rows["compliance"][4:7] == ["0.001837", "0.002362", "0.003109"]
    assert rows["dnl"][4] == "2 samples, 0.0394 to 0.2684"


def test_limits_sources_and_statuses():
    rows = table()
    assert rows["charge_mismatch"][3] == "at most 0.5 %"
    assert rows["residual"][7:] == ["model", "open"]
    assert rows["thin_oxide_edges"][6] == "2.021" and rows["thin_oxide_edges"][8] == "open"
    assert rows["idle_current"][2] == "typical only"
    assert rows["dnl"][2] == "20 samples, DAC output current IDAC, not the load current"
    assert rows["charge_mismatch"][2] == ""
    assert rows["idle_current"][7:] == ["", "not run"]
    assert list(rows)[0] == "Row" and len(rows) == len(ROWS) + 1


def test_markers_are_filled_and_kept(tmp_path):
    document = "Title\n\n.. electrical\nold\n.. /electrical\n\nAfter.\n"
    filled = datasheet_table.fill(document, "TABLE", "build/signoff/tame_pulse")
    assert "old" not in filled and "TABLE" in filled and filled.endswith(".. /electrical\n\nAfter.\n")
    assert datasheet_table.fill(filled, "AGAIN", "x").count(".. electrical\n") == 1
    with pytest.raises(ValueError):
        datasheet_table.fill("no markers\n", "TABLE", "x")


@pytest.mark.parametrize("name", ["report.json", os.path.join("spec", "values.csv")])
def test_missing_file_fails(tmp_path, name):
    folder = tmp_path / "build"
    shutil.copytree(CASES, folder)
    os.remove(folder / name)
    document = tmp_path / "datasheet.rst"
    document.write_text(".. electrical\n.. /electrical\n")
    result = subprocess.run([sys.executable, os.path.join("doc", "datasheet_table.py"), str(folder), str(document)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert document.read_text() == ".. electrical\n.. /electrical\n"


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwake,typical,eight,us,schematic\n")
    values = results_table.values_by_row(str(path))
    with pytest.raises(ValueError):
        datasheet_table.table(ROWS[:1] + [{"name": "wake", "figure": "wake.wake_us", "max": 10}], values, {})


def test_model_table_reads_each_corner():
    text = datasheet_table.model_table(CASES)
    lines = text.splitlines()
    row = lines.index("   * - residual after the last short of 1000 pulses, code 63 of the low range")
    assert lines[row + 1:row + 5] == ["     - mV", "     - 80", "     - 81", "     - 82"]
    row = lines.index("   * - sigma of the two phases' charge difference, high range, estimate")
    assert lines[row + 2:row + 5] == ["     - 210", "     - 211", "     - 212"]


def test_model_table_without_a_figure_fails(tmp_path):
    folder = tmp_path / "build"
    shutil.copytree(CASES, folder)
    log = folder / "spec" / "train" / "fast_hot" / "command.log"
    log.write_text("".join(line for line in open(log) if not line.startswith("edge2_pc")))
    with pytest.raises(ValueError):
        datasheet_table.model_table(str(folder))
    log.unlink()
    with pytest.raises(OSError):
        datasheet_table.model_table(str(folder))
