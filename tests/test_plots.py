# ------------------------------------------------------------------------------
# test_plots.py  Readers of the datasheet curves
# ------------------------------------------------------------------------------
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def copy(case, tmp_path):
    folder = tmp_path / case
    shutil.copytree(os.path.join(CASES, case), folder)
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_output_reads_load_voltage_and_current():
    load, current, figures = plots.read_output(os.path.join(CASES, "output"))
    assert load == pytest.approx([0.0, 0.8, 1.6, 2.4])
    assert current[0] == pytest.approx(1e-3)
    assert (current[-1] - current[0]) == pytest.approx(-48e-9, rel=1e-3)
    assert figures == {"output_resistance_mohm": 40.0}


def test_dnl_profile_has_its_wide_step_at_code_10():
    steps, levels, figures = plots.read_dnl(os.path.join(CASES, "dnl"))
    assert len(steps) == 63 and len(levels) == 64
    assert steps[9] == pytest.approx(0.5)
    assert steps[10] == pytest.approx(61.5 / 62 - 1)
    assert int(np.argmax(np.abs(steps))) == 9
    assert levels[0] == pytest.approx(0) and levels[63] == pytest.approx(0, abs=1e-9)
    assert levels[10] == pytest.approx(9 * 61.5 / 62 + 1.5 - 10)
    assert max(abs(levels)) == pytest.approx(figures["inl_lsb"], abs=1e-4)
    assert max(abs(steps)) == pytest.approx(figures["dnl_lsb"])


def test_wake_reads_columns_in_order():
    time, current, pd_req, figures = plots.read_wake(os.path.join(CASES, "wake"))
    assert time[-1] == pytest.approx(3e-6)
    assert current[-1] == pytest.approx(1e-3)
    assert pd_req[0] == pytest.approx(1.8) and pd_req[-1] == pytest.approx(0)
    assert figures == {"wake_high_us": 2.0, "wake_low_us": 1.5}


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, name", [("output", "output.txt"), ("dnl", "dnl.txt"), ("wake", "wake.txt"),
                                        ("output", "run.log"), ("wake", "run.log"),
                                        ("wake", "post.log")])
def test_missing_file_fails(tmp_path, case, name):
    folder = copy(case, tmp_path)
    os.remove(folder / name)
    with pytest.raises(plots.PlotError):
        {"output": plots.read_output, "dnl": plots.read_dnl, "wake": plots.read_wake}[case](str(folder))


def test_figure_that_is_not_a_number_fails(tmp_path):
    folder = copy("dnl", tmp_path)
    (folder / "post.log").write_text("dnl_lsb = 0.5000\ninl_lsb = nan\n")
    with pytest.raises(plots.PlotError):
        plots.read_dnl(str(folder))


def test_garbled_wrdata_fails(tmp_path):
    folder = copy("wake", tmp_path)
    lines = (folder / "wake.txt").read_text().splitlines()
    (folder / "wake.txt").write_text("\n".join(lines[:2] + [" ".join(lines[2].split()[:6])] + lines[3:]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_wake(str(folder))


def test_short_dnl_file_fails(tmp_path):
    folder = copy("dnl", tmp_path)
    lines = (folder / "dnl.txt").read_text().splitlines()
    (folder / "dnl.txt").write_text("\n".join(lines[:63]) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_dnl(str(folder))


def test_reversed_sweep_fails(tmp_path):
    folder = copy("output", tmp_path)
    lines = (folder / "output.txt").read_text().splitlines()
    rows = [line.split() for line in lines]
    swapped = [[row[0], rows[-1 - index][1], row[2], row[3]] for index, row in enumerate(rows)]
    (folder / "output.txt").write_text("\n".join(" ".join(row) for row in swapped) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_output(str(folder))


def test_train_reads_the_fitted_channel():
    channel, figures = plots.read_train(os.path.join(CASES, "train"))
    assert channel.full_scale_a == pytest.approx(985.8e-6)
    assert channel.output_ohm == pytest.approx(252.6e6)
    assert channel.edge_c == pytest.approx((-0.666e-12, 0.044e-12))
    assert figures["residual_mv"] == pytest.approx(1.0454)


def test_train_without_a_figure_fails(tmp_path):
    folder = str(copy("train", tmp_path))
    path = os.path.join(folder, "command.log")
    lines = [line for line in open(path) if not line.startswith("edge2_pc")]
    open(path, "w").writelines(lines)
    with pytest.raises(plots.PlotError):
        plots.read_train(folder)
    open(path, "w").writelines(lines + ["edge2_pc = x1\n"])
    with pytest.raises(plots.PlotError):
        plots.read_train(folder)
    os.remove(path)
    with pytest.raises(plots.PlotError):
        plots.read_train(folder)
