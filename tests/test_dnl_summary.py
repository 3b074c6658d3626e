# ------------------------------------------------------------------------------
# test_dnl_summary.py  Known-answer tests of the long DNL summary
# ------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sim"))
import dnl_summary  # noqa: E402


def values(tmp_path, dnl, inl, extra=""):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"dnl,typical sample {index + 1},{value},LSB,schematic" for index, value in enumerate(dnl)]
    lines += [f"inl,typical sample {index + 1},{value},LSB,schematic" for index, value in enumerate(inl)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_known_answer(tmp_path):
    path = values(tmp_path, [0.1, 0.45, 0.2, 0.3], [0.05, 0.1, 0.4, 0.2])
    dnl = dnl_summary.sample_values(path, "dnl")
    assert dnl == {1: 0.1, 2: 0.45, 3: 0.2, 4: 0.3}
    text = dnl_summary.summary(dnl, dnl_summary.sample_values(path, "inl"), 4)
    assert "largest DNL: 0.4500 LSB (sample 2)" in text
    assert "largest INL: 0.4000 LSB (sample 3)" in text
    assert "DNL tail: 0.4500 (sample 2), 0.3000 (sample 4)" in text
    assert "samples with DNL above 0.4 LSB: 1" in text
    assert "median 0.2500" in text


def test_worst_in_both_orders(tmp_path):
    first = dnl_summary.sample_values(values(tmp_path, [0.5, 0.1], [0.1, 0.1]), "dnl")
    second = dnl_summary.sample_values(values(tmp_path, [0.1, 0.5], [0.1, 0.1]), "dnl")
    assert "largest DNL: 0.5000 LSB (sample 1)" in dnl_summary.summary(first, first, 2)
    assert "largest DNL: 0.5000 LSB (sample 2)" in dnl_summary.summary(second, second, 2)


def test_garbled_or_missing_fails(tmp_path):
    with pytest.raises(dnl_summary.SummaryError):
        dnl_summary.sample_values(values(tmp_path, [0.1, "x"], [0.1, 0.1]), "dnl")
    with pytest.raises(dnl_summary.SummaryError):
        dnl_summary.sample_values(values(tmp_path, [0.1, "nan"], [0.1, 0.1]), "dnl")
    with pytest.raises(dnl_summary.SummaryError):
        dnl_summary.summary({}, {1: 0.1}, 1)


def test_command_line_counts_samples(tmp_path):
    path = values(tmp_path, [0.1, 0.2], [0.1, 0.2])
    out = tmp_path / "summary.txt"
    assert dnl_summary.main(["x", str(path), str(out), "2"]) == 0
    assert dnl_summary.main(["x", str(path), str(out), "3"]) == 1
    assert "samples with a DNL: 2 of 3" in out.read_text()
    assert dnl_summary.main(["x", str(tmp_path / "none.csv"), str(out), "2"]) == 1
