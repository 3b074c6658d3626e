# ------------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the transient figures
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDD = 1.8
US = 1e-6


def logic(time, windows):
    """1.8 V logic, high inside the windows, with 5 ns edges."""
    signal = np.zeros_like(time)
    for start, stop in windows:
        signal = np.maximum(signal, np.clip((time - start) / 5e-9, 0, 1) * np.clip((stop - time) / 5e-9, 0, 1))
    return VDD * signal


def synthetic_pulse(first=-1e-3, second=1e-3, spike=0.0):
    """SN1 10-113 us, EN 11-112, SP2 swap at 12; SN2 120-223 us, EN 121-222, SP1 swap at 122."""
    time = np.linspace(0, 240 * US, 240001)
    current = np.zeros_like(time)
    current[(time > 12 * US) & (time < 112 * US)] = first
    current[(time > 122 * US) & (time < 222 * US)] = second
    if spike:
        current[(time > 12 * US) & (time < 12.1 * US)] += spike / (0.1 * US)
    return {
        "time": time,
        "current": current,
        "sn1": logic(time, [(10 * US, 113 * US)]),
        "sn2": logic(time, [(120 * US, 223 * US)]),
        "en": logic(time, [(11 * US, 112 * US), (121 * US, 222 * US)]),
        "sp1": logic(time, [(0, 12 * US), (122 * US, 240 * US)]),
        "sp2": logic(time, [(12 * US, 122 * US)]),
    }


def test_balanced_pulse():
    figures = measure.pulse_figures(synthetic_pulse(), VDD)
    assert figures["full_scale_ua"] == pytest.approx(1000, rel=1e-4)
    assert figures["charge1_nc"] == pytest.approx(100, rel=1e-3)
    assert figures["charge_mismatch_pct"] < 1e-3
    assert figures["phase1_us"] == pytest.approx(100, abs=0.01)


def test_mismatch_uses_the_cathodic_phase():
    low_second = measure.pulse_figures(synthetic_pulse(second=0.997e-3), VDD)
    assert low_second["charge_mismatch_pct"] == pytest.approx(0.3, rel=1e-2)
    low_first = measure.pulse_figures(synthetic_pulse(first=-0.997e-3), VDD)
    assert low_first["charge_mismatch_pct"] == pytest.approx(0.3 / 0.997, rel=1e-2)
    assert low_first["full_scale_ua"] == pytest.approx(997, rel=1e-3)


def test_half_second_phase_is_caught():
    figures = measure.pulse_figures(synthetic_pulse(second=0.5e-3), VDD)
    assert figures["charge_mismatch_pct"] == pytest.approx(50, rel=1e-2)


def test_same_sign_phases_fail():
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(synthetic_pulse(second=-1e-3), VDD)


def test_swap_charge_of_one_phase():
    plain = measure.pulse_figures(synthetic_pulse(), VDD)
    figures = measure.pulse_figures(synthetic_pulse(spike=-2e-12), VDD)
    assert figures["swap1_pc"] - plain["swap1_pc"] == pytest.approx(2.0, rel=1e-2)
    assert figures["swap2_pc"] == pytest.approx(plain["swap2_pc"], abs=1e-3)
    assert plain["swap_difference_pct"] < 1e-6
    assert figures["swap_difference_pct"] == pytest.approx(2e-12 / 100e-9 * 100, rel=2e-2)


def test_missing_second_phase_fails():
    run = synthetic_pulse()
    run["sn2"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(run, VDD)


def test_no_current_fails():
    run = synthetic_pulse(first=0.0, second=0.0)
    with pytest.raises(measure.MeasureError):
        measure.pulse_figures(run, VDD)


def synthetic_wake(taus_us, release_us=(5.0, 205.0)):
    """One wake per tau: release, then SN1 7 us and EN 8 us and the phase 9 us later."""
    time = np.linspace(0, 400 * US, 400001)
    current = np.zeros_like(time)
    pd_req = [(0, release_us[0] * US)]
    sn1, en = [], []
    for index, tau in enumerate(taus_us):
        release = release_us[index]
        phase = (release + 9.0) * US
        ramp = -1e-3 * (1 - np.exp(-(time - phase) / (tau * US)))
        current = np.where((time > phase) & (time < phase + 100 * US), ramp, current)
        sn1.append(((release + 7.0) * US, (release + 111.0) * US))
        en.append(((release + 8.0) * US, (release + 109.0) * US))
        if index + 1 < len(taus_us):
            pd_req.append(((release + 150.0) * US, release_us[index + 1] * US))
    return {
        "time": time,
        "current": current,
        "pd_req": logic(time, pd_req),
        "sn1": logic(time, sn1),
        "en": logic(time, en),
    }


def test_wake_known_answer():
    expected = 9.0 + 0.5 * np.log(100)
    assert measure.wake_times(synthetic_wake([0.5]), VDD)[0] == pytest.approx(expected, abs=0.01)


def test_wake_doubles_with_tau():
    fast, slow = measure.wake_times(synthetic_wake([0.5, 1.0]), VDD)
    assert slow - 9.0 == pytest.approx(2 * (fast - 9.0), rel=1e-2)


def test_wake_without_release_fails():
    run = synthetic_wake([0.5])
    run["pd_req"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake_times(run, VDD)


def test_wake_without_phase_fails():
    run = synthetic_wake([0.5, 1.0])
    run["sn1"] = logic(run["time"], [(12 * US, 116 * US)])
    with pytest.raises(measure.MeasureError):
        measure.wake_times(run, VDD)


def write_wrdata(path, run, names):
    with open(path, "w") as handle:
        for index, time in enumerate(run["time"]):
            handle.write(" ".join(f"{time:.9e} {run[name][index]:.9e}" for name in names) + "\n")


def test_command_line_worst_wake_in_both_orders(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for order in ((0.5, 1.0), (1.0, 0.5)):
        run = synthetic_wake(list(order))
        thin = {name: values[::10] for name, values in run.items()}
        write_wrdata(tmp_path / "wake.txt", thin, measure.WAKE_COLUMNS)
        assert measure.main(["measure.py", "wake"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["wake_us"]) == pytest.approx(9.0 + np.log(100), abs=0.02)


def test_command_line_pulse(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run = synthetic_pulse(second=0.998e-3)
    thin = {name: values[::20] for name, values in run.items()}
    write_wrdata(tmp_path / "pulse.txt", thin, measure.PULSE_COLUMNS)
    assert measure.main(["measure.py", "pulse"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["charge_mismatch_pct"]) == pytest.approx(0.2, rel=2e-2)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "pulse"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "pulse.txt").write_text("0 1 0 2\n1 x 1 3\n")
    assert measure.main(["measure.py", "pulse"]) == 1
    (tmp_path / "pulse.txt").write_text("0 1 0 2 0 1 0 1 0 1 0 1\n" * 2)
    assert measure.main(["measure.py", "pulse"]) == 1
    assert capsys.readouterr().out == ""


def synthetic_stop(sleep_us=(240.0,), second_phase=True, residual=0.02, sn1=None, sn2=None):
    """SN1 10-113 us, SN2 120-223 us, sleep at 240 us, double layer decaying from 223 us."""
    time = np.linspace(0, 1300 * US, 130001)
    if sn1 is None:
        sn1 = [(10, 113)]
    if sn2 is None:
        sn2 = [(120, 223)] if second_phase else []
    decay = np.where(time > 223 * US, residual * np.exp(-(time - 223 * US) / (100 * US)), 0.0)
    return {
        "time": time,
        "current": np.zeros_like(time),
        "sn1": logic(time, [(start * US, stop * US) for start, stop in sn1]),
        "sn2": logic(time, [(start * US, stop * US) for start, stop in sn2]),
        "pd": logic(time, [(0, 5 * US)] + [(start * US, (start + 20) * US) for start in sleep_us[:-1]]
                    + [(sleep_us[-1] * US, 1300 * US)]),
        "double_layer": decay,
        "e1_above": np.where(time > 200 * US, 0.1, -0.5),
        "e2_above": np.where(time > 200 * US, -0.2, -0.7),
    }


def test_stop_known_answer():
    figures = measure.stop_figures(synthetic_stop(), VDD)
    expected = 20 * np.exp(-(240 + 1000 - 223) / 100)
    assert figures["double_layer_mv"] == pytest.approx(expected, rel=1e-2)
    assert figures["e1_peak_v"] == pytest.approx(0.1)
    assert figures["e2_peak_v"] == pytest.approx(-0.2)
    assert figures["extra_phases"] == 0
    assert figures["sleep_after_pulse"] == 1


def test_stop_slow_decay_is_caught():
    quick = measure.stop_figures(synthetic_stop(residual=0.02), VDD)["double_layer_mv"]
    large = measure.stop_figures(synthetic_stop(residual=0.04), VDD)["double_layer_mv"]
    assert large == pytest.approx(2 * quick, rel=1e-3)


def test_stop_peaks_only_after_sleep():
    run = synthetic_stop()
    run["e1_above"] = np.where(run["time"] < 230 * US, 0.8, -0.3)
    run["e2_above"] = np.where(run["time"] > 900 * US, 0.4, -0.6)
    figures = measure.stop_figures(run, VDD)
    assert figures["e1_peak_v"] == pytest.approx(-0.3)
    assert figures["e2_peak_v"] == pytest.approx(0.4)


def test_stop_extra_phase_is_counted():
    gap_fire = measure.stop_figures(synthetic_stop(sn1=[(10, 113), (130, 233)], sn2=[(250, 353)],
                                                   sleep_us=(290.0,)), VDD)
    assert gap_fire["extra_phases"] == 1
    running = measure.stop_figures(synthetic_stop(sn2=[(120, 223), (250, 1300)]), VDD)
    assert running["extra_phases"] == 1


def test_stop_sleep_before_second_phase_ends():
    figures = measure.stop_figures(synthetic_stop(sleep_us=(150.0,)), VDD)
    assert figures["sleep_after_pulse"] == 0
    running = measure.stop_figures(synthetic_stop(sn2=[(120, 1300)]), VDD)
    assert running["sleep_after_pulse"] == 0


def test_stop_two_sleep_entries_fail():
    with pytest.raises(measure.MeasureError):
        measure.stop_figures(synthetic_stop(sleep_us=(240.0, 280.0)), VDD)


def test_stop_without_second_phase_fails():
    with pytest.raises(measure.MeasureError):
        measure.stop_figures(synthetic_stop(second_phase=False), VDD)


def test_stop_sleep_too_late_to_read_fails():
    with pytest.raises(measure.MeasureError):
        measure.stop_figures(synthetic_stop(sleep_us=(400.0,)), VDD)


@pytest.mark.parametrize("bench", ["stop", "wake"])
def test_missing_or_garbled_stop_and_wake_files_fail(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", bench]) == 1
    columns = measure.STOP_COLUMNS if bench == "stop" else measure.WAKE_COLUMNS
    row = " ".join(["0 1"] * len(columns))
    (tmp_path / f"{bench}.txt").write_text(f"{row}\n{row[:-1]}x\n{row}\n")
    assert measure.main(["measure.py", bench]) == 1
    (tmp_path / f"{bench}.txt").write_text(f"{row} 0 1\n" * 4)
    assert measure.main(["measure.py", bench]) == 1
    assert capsys.readouterr().out == ""


def synthetic_rest(step=2e-3, tau_us=110.0, rest_us=32.0):
    """SN2 falls at 100 us leaving the step, which decays until SN1 rises after the rest."""
    time = np.linspace(0, 200 * US, 20001)
    arm = 100 + rest_us
    layer = np.where(time < 100 * US, step * time / (100 * US),
                     step * np.exp(-(time - 100 * US) / (tau_us * US)))
    return {
        "time": time,
        "sn1": logic(time, [(5 * US, 50 * US), (arm * US, 200 * US)]),
        "sn2": logic(time, [(55 * US, 100 * US)]),
        "double_layer": layer,
    }


def test_rest_known_answer():
    figures = measure.rest_figures(synthetic_rest(), VDD)
    retained = np.exp(-32 / 110)
    assert figures["rest_us"] == pytest.approx(32, abs=0.05)
    assert figures["retained"] == pytest.approx(retained, rel=1e-3)
    assert figures["residual_mv"] == pytest.approx(2 / (1 - retained), rel=2e-3)


def test_rest_short_gap_is_caught():
    short = measure.rest_figures(synthetic_rest(rest_us=1.0), VDD)["residual_mv"]
    long = measure.rest_figures(synthetic_rest(rest_us=32.0), VDD)["residual_mv"]
    assert short > 10 * long
    negative = measure.rest_figures(synthetic_rest(step=-2e-3), VDD)["residual_mv"]
    assert negative == pytest.approx(long, rel=1e-6)


def test_rest_without_decay_is_unbounded():
    figures = measure.rest_figures(synthetic_rest(tau_us=1e12), VDD)
    assert figures["residual_mv"] > 1e6


def test_rest_without_second_pulse_fails():
    run = synthetic_rest()
    run["sn1"] = logic(run["time"], [(5 * US, 50 * US)])
    with pytest.raises(measure.MeasureError):
        measure.rest_figures(run, VDD)
    run = synthetic_rest(step=0.0)
    with pytest.raises(measure.MeasureError):
        measure.rest_figures(run, VDD)


def test_command_line_rest(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "rest"]) == 1
    run = synthetic_rest(tau_us=1e12)
    write_wrdata(tmp_path / "rest.txt", run, measure.REST_COLUMNS)
    assert measure.main(["measure.py", "rest"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_mv"]) > 1e6


# ------------------------------------------------------------------------------
# Bottom-switch gate edges
# ------------------------------------------------------------------------------

def ramp_gate(time, start, stop, rise, fall, top=4.0):
    """Gate ramping linearly from VSS to top after start and back after stop;
    the 10-90% time of a linear ramp is 0.8 of its length."""
    up = np.clip((time - start) / (rise / 0.8), 0, 1)
    down = np.clip((time - stop) / (fall / 0.8), 0, 1)
    return top * (up - down)


def synthetic_gates(rise1=150e-9, fall1=250e-9, rise2=120e-9, fall2=200e-9):
    time = np.linspace(0, 30 * US, 300001)
    return {
        "time": time,
        "sn1": logic(time, [(5 * US, 12 * US)]),
        "sn2": logic(time, [(17 * US, 24 * US)]),
        "gn1": ramp_gate(time, 5 * US, 12 * US, rise1, fall1),
        "gn2": ramp_gate(time, 17 * US, 24 * US, rise2, fall2),
    }


def test_gate_edges_known_answer():
    figures = measure.bottom_gate_edges(synthetic_gates(), VDD)
    assert figures["bottom_edge_min_ns"] == pytest.approx(120, abs=0.5)
    assert figures["bottom_edge_max_ns"] == pytest.approx(250, abs=0.5)
    assert figures["gn1_rise_ns"] == pytest.approx(150, abs=0.5)
    assert figures["gn2_fall_ns"] == pytest.approx(200, abs=0.5)


def test_gate_edges_worst_in_both_orders():
    first = measure.bottom_gate_edges(synthetic_gates(rise1=110e-9, fall2=280e-9), VDD)
    assert first["bottom_edge_min_ns"] == pytest.approx(110, abs=0.5)
    assert first["bottom_edge_max_ns"] == pytest.approx(280, abs=0.5)
    second = measure.bottom_gate_edges(synthetic_gates(rise2=105e-9, fall1=290e-9), VDD)
    assert second["bottom_edge_min_ns"] == pytest.approx(105, abs=0.5)
    assert second["bottom_edge_max_ns"] == pytest.approx(290, abs=0.5)


def test_gate_edges_use_the_gate_swing():
    low = measure.bottom_gate_edges({**synthetic_gates(), "gn1": ramp_gate(
        synthetic_gates()["time"], 5 * US, 12 * US, 150e-9, 250e-9, top=2.0)}, VDD)
    assert low["gn1_rise_ns"] == pytest.approx(150, abs=0.5)


def test_gate_that_never_falls_fails():
    run = synthetic_gates()
    run["gn2"] = ramp_gate(run["time"], 17 * US, 60 * US, 120e-9, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.bottom_gate_edges(run, VDD)


def test_gate_that_never_rises_fails():
    run = synthetic_gates()
    run["gn1"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError):
        measure.bottom_gate_edges(run, VDD)


def test_gate_rising_past_its_command_fails():
    run = synthetic_gates()
    run["gn1"] = ramp_gate(run["time"], 5 * US, 12 * US, 9e-6, 250e-9)
    with pytest.raises(measure.MeasureError):
        measure.bottom_gate_edges(run, VDD)


def test_command_line_gates(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "gates.txt", synthetic_gates(), measure.GATE_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "gates"]) == 0
    assert "bottom_edge_max_ns = 250" in capsys.readouterr().out


def test_command_line_gates_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "gates"]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_line_gates_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "gates.txt").write_text("0 0 0 0 0 0 0 nan\n" * 5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "gates"]) == 1


# ------------------------------------------------------------------------------
# Wake at the smallest code
# ------------------------------------------------------------------------------

def test_unsettled_wake_is_a_failing_figure(tmp_path, monkeypatch, capsys):
    run = synthetic_wake([0.5])
    late = (run["time"] > 113.2 * US)
    run["current"] = np.where(late, 1.05 * run["current"], run["current"])
    assert measure.wake_times(run, VDD) == [np.inf]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    thin = {name: values[::10] for name, values in run.items()}
    write_wrdata(tmp_path / "wake.txt", thin, measure.WAKE_COLUMNS)
    assert measure.main(["measure.py", "wake_low"]) == 0
    assert capsys.readouterr().out.strip() == "wake_us = 1e99"


def test_wake_low_wants_one_wake(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    one = {name: values[::10] for name, values in synthetic_wake([0.5]).items()}
    write_wrdata(tmp_path / "wake.txt", one, measure.WAKE_COLUMNS)
    assert measure.main(["measure.py", "wake_low"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_us"]) == pytest.approx(9.0 + 0.5 * np.log(100), abs=0.02)
    assert measure.main(["measure.py", "wake"]) == 1
    two = {name: values[::10] for name, values in synthetic_wake([0.5, 1.0]).items()}
    write_wrdata(tmp_path / "wake.txt", two, measure.WAKE_COLUMNS)
    assert measure.main(["measure.py", "wake_low"]) == 1


# ------------------------------------------------------------------------------
# Small codes against the full scale of the same run
# ------------------------------------------------------------------------------

def synthetic_pair(code, scale=(1.0, 1.0), full_scale=100e-6, full_code=63):
    """Two pulses of 10 us phases: full_code from 0 us, then code from 60 us.
    Each pulse has SN1 over 0-13 us, EN 1-12, SP2 swap at 2; SN2 20-33 us,
    EN 21-32, SP1 swap at 22; scale multiplies the second pulse's phases."""
    time = np.linspace(0, 120 * US, 240001)
    current = np.zeros_like(time)
    sn1, sn2, en, sp1, sp2 = [], [], [], [(0, 2 * US)], []
    bits = {bit: [] for bit in range(6)}
    for start, pulse_code, factors in ((0.0, full_code, (1.0, 1.0)), (60.0, code, scale)):
        level = full_scale * pulse_code / 63
        t = lambda offset: (start + offset) * US
        current[(time > t(2)) & (time < t(12))] = -level * factors[0]
        current[(time > t(22)) & (time < t(32))] = level * factors[1]
        sn1.append((t(0), t(13)))
        sn2.append((t(20), t(33)))
        en += [(t(1), t(12)), (t(21), t(32))]
        sp2.append((t(2), t(22)))
        sp1.append((t(22), t(62) if start == 0 else 120 * US))
        for bit in range(6):
            if pulse_code >> bit & 1:
                bits[bit].append((t(-0.5), t(40)))
    run = {
        "time": time,
        "current": current,
        "sn1": logic(time, sn1),
        "sn2": logic(time, sn2),
        "en": logic(time, en),
        "sp1": logic(time, sp1),
        "sp2": logic(time, sp2),
    }
    for bit in range(6):
        run[f"d{bit}"] = logic(time, bits[bit])
    return run


def test_low_code_known_answer():
    figures = measure.low_code_figures(synthetic_pair(6), VDD)
    assert figures["code"] == 6
    assert figures["full_scale_ua"] == pytest.approx(100, rel=1e-4)
    assert figures["charge1_pc"] == pytest.approx(6 * 100 / 63 * 10, rel=1e-3)
    assert figures["charge_error_pct"] < 0.1


def test_low_code_error_in_either_phase():
    first = measure.low_code_figures(synthetic_pair(1, scale=(1.03, 1.0)), VDD)
    second = measure.low_code_figures(synthetic_pair(1, scale=(1.0, 0.97)), VDD)
    assert first["charge_error_pct"] == pytest.approx(3.0, abs=0.1)
    assert second["charge_error_pct"] == pytest.approx(3.0, abs=0.1)
    double = measure.low_code_figures(synthetic_pair(1, scale=(2.0, 2.0)), VDD)
    assert double["charge_error_pct"] == pytest.approx(100, rel=1e-2)


def test_low_code_needs_full_scale_first():
    with pytest.raises(measure.MeasureError):
        measure.low_code_figures(synthetic_pair(6, full_code=31), VDD)
    run = synthetic_pair(6)
    run["sn2"] = logic(run["time"], [(20 * US, 33 * US)])
    with pytest.raises(measure.MeasureError):
        measure.low_code_figures(run, VDD)


def test_missing_or_garbled_low_code_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "low_codes"]) == 1
    row = " ".join(["0 1"] * len(measure.LOW_CODE_COLUMNS))
    (tmp_path / "low_codes.txt").write_text(f"{row}\n{row[:-1]}x\n{row}\n")
    assert measure.main(["measure.py", "low_codes"]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Top switches while VDD is absent
# ------------------------------------------------------------------------------

def synthetic_ramp(off_windows):
    """VDDH ramps to 5 V in 10 us; each top gate sits at VSS except in its windows."""
    time = np.linspace(0, 20 * US, 20001)
    vddh = np.clip(time / (10 * US), 0, 1) * 5.0
    gates = {}
    for name, windows in off_windows.items():
        high = logic(time, windows) / VDD
        gates[name] = high * vddh
    return {"time": time, "vddh": vddh, "gp1": gates["gp1"], "gp2": gates["gp2"]}


def test_top_off_known_answer():
    run = synthetic_ramp({"gp1": [(8 * US, 12 * US)], "gp2": [(3 * US, 3.5 * US)]})
    assert measure.top_off_time(run) == pytest.approx(4.0, abs=0.02)
    assert measure.top_off_time(synthetic_ramp({"gp1": [], "gp2": []})) == 0.0


def test_top_off_longest_in_both_orders():
    first = synthetic_ramp({"gp1": [(3 * US, 5 * US)], "gp2": [(8 * US, 9 * US)]})
    second = synthetic_ramp({"gp1": [(8 * US, 9 * US)], "gp2": [(3 * US, 5 * US)]})
    assert measure.top_off_time(first) == pytest.approx(2.0, abs=0.02)
    assert measure.top_off_time(second) == pytest.approx(2.0, abs=0.02)


def test_top_off_to_the_end_counts():
    run = synthetic_ramp({"gp1": [(15 * US, 25 * US)], "gp2": []})
    assert measure.top_off_time(run) == pytest.approx(5.0, abs=0.02)


def test_top_off_without_vddh_or_file_fails(tmp_path, monkeypatch, capsys):
    run = synthetic_ramp({"gp1": [], "gp2": []})
    run["vddh"] = 0 * run["vddh"]
    with pytest.raises(measure.MeasureError):
        measure.top_off_time(run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "top_off"]) == 1
    (tmp_path / "top_off.txt").write_text("0 1 0 1 0 x\n" * 4)
    assert measure.main(["measure.py", "top_off"]) == 1
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Output stack voltages
# ------------------------------------------------------------------------------

def synthetic_stack(e2_peak=-0.1, cascode=(2.0, 2.5)):
    """PHASE1 (SN1, EN over 10-110 us) then PHASE2 (SN2, EN over 120-220 us);
    X at 0.3 V, M at 0.3 V plus the cascode's drain-source voltage of the phase."""
    time = np.linspace(0, 240 * US, 24001)
    first = (time > 10 * US) & (time < 110 * US)
    second = (time > 120 * US) & (time < 220 * US)
    x = np.where(first | second, 0.3, 0.0)
    m = x + np.where(first, cascode[0], 0.0) + np.where(second, cascode[1], 0.0)
    e1 = np.where(first, 4.0, 5.0)
    e2 = np.where(second, 3.5, 5.0 + e2_peak * (time > 200 * US))
    return {
        "time": time, "e1": e1, "e2": e2, "vddh": np.full_like(time, 5.0), "m": m, "x": x,
        "sn1": logic(time, [(5 * US, 112 * US)]),
        "sn2": logic(time, [(115 * US, 222 * US)]),
        "en": logic(time, [(10 * US, 110 * US), (120 * US, 220 * US)]),
    }


def test_stack_known_answer():
    figures = measure.stack_figures(synthetic_stack(), VDD)
    assert figures["unit_vds_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["cascode_vds_v"] == pytest.approx(2.5, abs=1e-6)
    assert figures["switch_vds_v"] == pytest.approx(4.0 - 2.3, abs=1e-6)
    assert figures["e1_peak_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["e2_peak_v"] == pytest.approx(0.0, abs=1e-9)


def test_stack_worst_phase_in_both_orders():
    early = measure.stack_figures(synthetic_stack(cascode=(2.9, 2.0)), VDD)
    late = measure.stack_figures(synthetic_stack(cascode=(2.0, 2.9)), VDD)
    assert early["cascode_vds_v"] == pytest.approx(2.9, abs=1e-6)
    assert late["cascode_vds_v"] == pytest.approx(2.9, abs=1e-6)
    above = measure.stack_figures(synthetic_stack(e2_peak=0.2), VDD)
    assert above["e2_peak_v"] == pytest.approx(0.2, abs=1e-6)


def test_stack_without_a_phase_fails(tmp_path, monkeypatch, capsys):
    run = synthetic_stack()
    run["sn2"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError):
        measure.stack_figures(run, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "stack"]) == 1
    assert capsys.readouterr().out == ""
