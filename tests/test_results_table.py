# ------------------------------------------------------------------------------
# test_results_table.py  README results table from a sign-off report
# ------------------------------------------------------------------------------
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")
ROWS = [{"name": "charge_mismatch", "figure": "pulse.charge_mismatch_pct", "max": 0.5, "unit": "%"},
        {"name": "wake", "figure": "wake.wake_us", "max": 10, "unit": "us"},
        {"name": "charge_mismatch_stretch", "figure": "pulse.charge_mismatch_pct", "max": 0.2,
         "stretch": True},
        {"name": "residual", "figure": "train.residual_mv", "max": 50},
        {"name": "range_ratio_stretch", "figure": "range.ratio", "min": 9.8, "max": 10.2, "stretch": True},
        {"name": "full_scale_mismatch", "figure": "range.full_scale_ua", "min": 600, "max": 1400},
        {"name": "inl", "figure": "dnl.inl_lsb", "stretch": True}]


def lines():
    statuses = results_table.statuses_by_row(os.path.join(CASES, "report.json"))
    values = results_table.values_by_row(os.path.join(CASES, "values.csv"))
    text = results_table.table(ROWS, values, statuses)
    return {line.split(" | ")[0].strip("| "): line for line in text.splitlines()[2:]}


def test_status_comes_from_the_report():
    table = lines()
    assert table["charge_mismatch"].endswith("| pass |")
    assert table["wake"].endswith("| fail |")
    assert table["charge_mismatch_stretch"].endswith("| stretch, pass |")
    assert table["residual"].endswith("| open |")
    assert table["range_ratio_stretch"].endswith("| stretch, fail |")
    assert table["inl"].endswith("| stretch, not run |")
    assert "| 8.3 |" in table["wake"] and "| 12 |" in table["wake"]


def test_samples_stand_in_their_corners():
    cells = lines()["full_scale_mismatch"].split(" | ")
    assert cells[3] == ""
    assert cells[4] == "2 samples, 812.9 to 849"
    assert cells[5] == "1 samples, 1202 to 1202"


def test_worst_status_wins_in_both_orders():
    assert results_table.status_text(["pass", "fail"]) == "fail"
    assert results_table.status_text(["fail", "pass"]) == "fail"
    assert results_table.status_text([]) == "not run"


def test_report_without_spec_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"lock": {"items": []}}}))
    with pytest.raises(ValueError):
        results_table.statuses_by_row(str(path))
    path.write_text("{not json")
    with pytest.raises(ValueError):
        results_table.statuses_by_row(str(path))
