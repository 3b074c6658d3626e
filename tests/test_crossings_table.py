# ------------------------------------------------------------------------------
# test_crossings_table.py  Known-answer tests of the crossings table
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import crossings_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
full_scale,ss_rlow_hot,1219.2,uA,schematic
full_scale,ff_rhigh_cold,782.65,uA,schematic
shifter_crossing,ss_rlow_hot temp=0 vdd=1.62 vddh=5.5,4.6013,ns,schematic
wake,ff_rhigh_cold,8.31,us,schematic
compliance,ss_rlow_hot vddh=4.5,,%,schematic
"""


def test_known_answer():
    results, crossings = crossings_table.parse(VALUES)
    assert crossings == ["ss_rlow_hot", "ff_rhigh_cold"]
    assert results["full_scale"]["ss_rlow_hot"][0] == pytest.approx(1219.2)
    assert results["full_scale"]["ff_rhigh_cold"][0] == pytest.approx(782.65)
    rows = dict(crossings_table.grid(results, crossings))
    assert rows["full_scale (uA)"] == ["1219", "782.6"]
    assert rows["shifter_crossing (ns)"] == ["4.601 (temp=0 vdd=1.62 vddh=5.5)", "no run"]
    assert rows["wake (us)"] == ["no run", "8.31"]


def test_unmeasured_row_is_shown():
    results, crossings = crossings_table.parse(VALUES)
    rows = dict(crossings_table.grid(results, crossings))
    assert rows["compliance (%)"] == ["not measured (vddh=4.5)", "no run"]


def test_garbled_or_empty_file_fails():
    header = "row,where,value,unit,netlist\n"
    for text in (header + "full_scale,typical,lots,uA,schematic\n",
                 header + "full_scale,typical,nan,uA,schematic\n",
                 header + "full_scale,typical,1.0,uA\n",
                 header + ",typical,1.0,uA,schematic\n",
                 header,
                 "full_scale,typical,1.0,uA,schematic\n",
                 ""):
        with pytest.raises(crossings_table.TableError):
            crossings_table.parse(text)


def test_command_line(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    table, rst = tmp_path / "table.txt", tmp_path / "records.rst"
    assert crossings_table.main(["x", str(values), str(table), str(rst)]) == 0
    assert "1219" in table.read_text() and "782.6" in rst.read_text()
    assert crossings_table.main(["x", str(tmp_path / "none.csv"), str(table), str(rst)]) == 1
