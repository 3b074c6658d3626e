# ------------------------------------------------------------------------------
# test_crossings_table.py  Known-answer tests of the crossings table
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import crossings_table  # noqa: E402

LOG = """range ss_rlow_hot: high=0.00012195, ratio=9.9611, full_scale_ua=1219.2
range ff_rhigh_cold: high=7.8219e-05, ratio=9.9529, full_scale_ua=782.65
range ss_rlow_hot mismatch: full_scale_ua=1100..1300(sigma 40)
wake ff_rhigh_cold: wake_us=8.31
row range_ratio_stretch, met on the schematic: 9.9529 (at least 9.8, at most 10.2) at ff_rhigh_cold
"""


def test_known_answer():
    results = crossings_table.parse(LOG)
    assert results[("range", "ss_rlow_hot")]["full_scale_ua"] == pytest.approx(1219.2)
    assert results[("range", "ff_rhigh_cold")]["full_scale_ua"] == pytest.approx(782.65)
    corners = crossings_table.corners_in_order(LOG)
    assert corners == ["ss_rlow_hot", "ff_rhigh_cold"]
    rows = dict(crossings_table.grid(results, corners))
    assert rows["range.full_scale_ua"] == ["1219", "782.6"]
    assert rows["wake.wake_us"] == ["no run", "8.31"]
    assert "compliance.current_change_pct" not in rows


def test_missing_figure_is_shown():
    results = crossings_table.parse("range typical: ratio=9.96\n")
    rows = dict(crossings_table.grid(results, ["typical"]))
    assert rows["range.full_scale_ua"] == ["missing"]


def test_garbled_or_empty_log_fails():
    with pytest.raises(crossings_table.TableError):
        crossings_table.parse("range typical: ratio=9.96, full_scale_ua=lots\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.parse("nothing ran\n")


def test_command_line(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(LOG)
    table, rst = tmp_path / "table.txt", tmp_path / "records.rst"
    assert crossings_table.main(["x", str(log), str(table), str(rst)]) == 0
    assert "1219" in table.read_text() and "782.6" in rst.read_text()
    assert crossings_table.main(["x", str(tmp_path / "none.log"), str(table), str(rst)]) == 1


def test_bench_with_own_settings():
    log = "compliance ss_rlow_hot vddh=4.5: current_change_pct=0.0067, full_scale_ua=1214\n"
    results = crossings_table.parse(log)
    assert crossings_table.corners_in_order(log) == ["ss_rlow_hot"]
    rows = dict(crossings_table.grid(results, ["ss_rlow_hot"]))
    assert rows["compliance.current_change_pct"] == ["0.0067 (vddh=4.5)"]
    both = log + "compliance ss_rlow_hot: current_change_pct=0.5\n"
    rows = dict(crossings_table.grid(crossings_table.parse(both), ["ss_rlow_hot"]))
    assert rows["compliance.current_change_pct"] == ["0.5"]
