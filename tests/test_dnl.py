# ------------------------------------------------------------------------------
# test_dnl.py  Known answers for the DNL and INL measurement
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from dnl import linearity, read_currents  # noqa: E402

LSB = 1.587e-6


def ramp(steps, start=0.0):
    """Code currents from a list of 63 step sizes in LSB."""
    currents = [start]
    for step in steps:
        currents.append(currents[-1] + step * LSB)
    return currents


def one_wide_step(code, width):
    """63 steps whose sum is exactly 63 LSB, the step into code being width LSB."""
    others = (63 - width) / 62
    return [width if index + 1 == code else others for index in range(63)]


def write(folder, currents, codes=None):
    codes = range(len(currents)) if codes is None else codes
    path = folder / "dnl.txt"
    path.write_text("".join(f" {code:.10e}  {current:.10e} \n" for code, current in zip(codes, currents)))
    return path


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dnl.py")], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_ramp_is_zero():
    dnl, inl = linearity(ramp([1.0] * 63, start=3e-9))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_step_of_one_and_a_half_lsb():
    dnl, inl = linearity(ramp(one_wide_step(32, 1.5)))
    assert dnl == pytest.approx(0.5, abs=1e-9)
    # the 31 steps below code 32 are each 0.5/62 LSB short
    assert inl == pytest.approx(0.5 - 31 * 0.5 / 62, abs=1e-9)


def test_missing_code_reads_minus_one():
    dnl, _ = linearity(ramp(one_wide_step(10, 0.0)))
    assert dnl == pytest.approx(1.0, abs=1e-9)


def test_factor_of_two_is_caught():
    # a doubled step must read 1.0, so neither a halved nor a doubled LSB passes
    dnl, _ = linearity(ramp(one_wide_step(20, 2.0)))
    assert dnl == pytest.approx(1.0, abs=1e-9)
    assert dnl != pytest.approx(0.5, abs=0.1)
    assert dnl != pytest.approx(2.0, abs=0.1)


def test_scale_does_not_matter():
    currents = ramp(one_wide_step(40, 1.3))
    assert linearity([2 * value for value in currents]) == pytest.approx(linearity(currents), abs=1e-9)


def test_reversed_code_order_is_caught():
    currents = ramp(one_wide_step(40, 1.3))
    with pytest.raises(ValueError):
        linearity(currents[::-1])


# ------------------------------------------------------------------------------
# Worst of unequal errors, in both orders
# ------------------------------------------------------------------------------

def two_errors(first, second):
    steps = [1.0] * 63
    steps[9] += first
    steps[10] -= first
    steps[49] += second
    steps[50] -= second
    return ramp(steps)


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2)])
def test_worst_dnl_is_picked(first, second):
    dnl, _ = linearity(two_errors(first, second))
    assert dnl == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, -0.35), (-0.35, 0.2)])
def test_worst_inl_is_picked(first, second):
    # each pair of opposite steps is one code off by its error, INL of that size
    _, inl = linearity(two_errors(first, second))
    assert inl == pytest.approx(0.35, abs=1e-9)


# ------------------------------------------------------------------------------
# Reading and failing inputs
# ------------------------------------------------------------------------------

def test_script_prints_both_figures(tmp_path):
    write(tmp_path, ramp(one_wide_step(32, 1.5)))
    done = run_script(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
    assert float(figures["dnl_lsb"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["inl_lsb"]) == pytest.approx(0.25, abs=1e-4)


def test_read_back(tmp_path):
    currents = ramp(one_wide_step(7, 0.7))
    assert read_currents(write(tmp_path, currents)) == pytest.approx(currents, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "short", "text", "nan", "columns", "codes", "empty"])
def test_bad_file_fails_silently(tmp_path, damage):
    currents = ramp([1.0] * 63)
    if damage == "short":
        write(tmp_path, currents[:63])
    elif damage == "text":
        path = write(tmp_path, currents)
        path.write_text(path.read_text().replace("1.0000000000e+01", "ten"))
    elif damage == "nan":
        write(tmp_path, currents[:30] + [float("nan")] + currents[31:])
    elif damage == "columns":
        (tmp_path / "dnl.txt").write_text("".join(f"{value:.6e}\n" for value in currents))
    elif damage == "codes":
        write(tmp_path, currents, codes=[0] * 64)
    elif damage == "empty":
        (tmp_path / "dnl.txt").write_text("")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr == ""


def test_no_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dnl.py")], cwd=ROOT,
                          env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
