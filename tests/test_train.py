# ------------------------------------------------------------------------------
# test_train.py  Known-answer tests of the pulse-train model and its bench
# ------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import stimulator   # noqa: E402
import train_bench  # noqa: E402

CASES = os.path.join(HERE, "cases", "train")
ROOT = os.path.join(HERE, "..")
NAMES = ["current_a", "load_a_v", "current_b", "load_b_v"]


def ideal(edges=(0.0, 0.0), faradaic=math.inf, capacitance=100e-9):
    channel = stimulator.Channel(full_scale_a=1e-3, edge_c=edges)
    electrode = stimulator.Electrode(double_layer=capacitance, faradaic_ohm=faradaic)
    return channel, electrode


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_balanced_train_leaves_nothing():
    channel, electrode = ideal()
    after_pulse, after_rest = stimulator.run_train(stimulator.Train(), channel, electrode)
    assert abs(after_pulse) < 1e-12
    assert abs(after_rest) < 1e-12


def test_phase_charge_is_current_times_width():
    channel, electrode = ideal()
    _, charges = stimulator.pulse(0.0, stimulator.Train(), channel, electrode)
    assert charges == pytest.approx((100e-9, 100e-9), rel=1e-9)


def test_sequence_times_follow_the_state_table():
    train = stimulator.Train()
    # TAIL1, GAP + 1, ARM2, BYPASS2
    assert stimulator.gap_time(train) == pytest.approx(9e-6)
    assert stimulator.gap_time(stimulator.Train(gap_cycles=0)) == pytest.approx(4e-6)
    # ARM1, BYPASS1, two phases, the gap and TAIL2
    assert stimulator.pulse_time(train) == pytest.approx(212e-6)
    assert stimulator.rest_time(train) == pytest.approx(788e-6)
    crowded = stimulator.Train(period_s=220e-6)
    assert stimulator.rest_time(crowded) == pytest.approx(32e-6)
    with pytest.raises(ValueError):
        stimulator.gap_time(stimulator.Train(gap_cycles=-1))


def test_known_mismatch_gives_closed_form():
    mismatch = 1e-9
    channel, electrode = ideal(edges=(0.0, mismatch))
    train = stimulator.Train(pulses=1000)
    retained = math.exp(-788e-6 / (electrode.series_ohm * electrode.double_layer))
    expected = stimulator.closed_form_residual(mismatch / 100e-9, retained, 1000)
    after_pulse, after_rest = stimulator.run_train(train, channel, electrode)
    assert after_pulse == pytest.approx(expected, rel=1e-9)
    assert after_pulse == pytest.approx(10e-3, rel=1e-3)
    assert after_rest == pytest.approx(expected * retained, rel=1e-9)


def test_short_includes_the_switches():
    channel, electrode = ideal(edges=(0.0, 1e-9))
    channel.switch_ohm = 125.0
    train = stimulator.Train(pulses=1)
    after_pulse, after_rest = stimulator.run_train(train, channel, electrode)
    assert after_pulse == pytest.approx(10e-3, rel=1e-9)
    assert after_rest == pytest.approx(10e-3 * math.exp(-788e-6 / 112.5e-6), rel=1e-9)
    channel.switch_ohm = 0.0
    assert stimulator.run_train(train, channel, electrode)[1] == pytest.approx(10e-3 * math.exp(-7.88), rel=1e-9)


def test_mismatch_sign_follows_the_larger_phase():
    first, electrode = ideal(edges=(1e-9, 0.0))
    second, _ = ideal(edges=(0.0, 1e-9))
    train = stimulator.Train(pulses=3)
    assert stimulator.run_train(train, first, electrode)[0] < 0 < stimulator.run_train(train, second, electrode)[0]


def test_double_layer_factor_of_two_is_caught():
    train = stimulator.Train(pulses=10)
    nominal = stimulator.run_train(train, *ideal(edges=(0.0, 1e-9)))[0]
    doubled = stimulator.run_train(train, *ideal(edges=(0.0, 1e-9), capacitance=200e-9))[0]
    retained = math.exp(-788e-6 / (1e3 * 200e-9))
    assert nominal == pytest.approx(10e-3, rel=1e-3)
    assert doubled == pytest.approx(stimulator.closed_form_residual(5e-3, retained, 10), rel=1e-6)


def test_unshorted_train_builds_up():
    channel, electrode = ideal(edges=(0.0, 1e-9), faradaic=1e6)
    train = stimulator.Train(pulses=1000, shorting=False)
    retained = math.exp(-stimulator.rest_time(train) / 0.1)
    after_pulse, _ = stimulator.run_train(train, channel, electrode)
    assert after_pulse > 50 * 10e-3 * 0.9
    assert after_pulse < 10e-3 / (1 - retained) * 1.1


def test_falling_current_with_load_voltage():
    channel, electrode = ideal()
    channel.output_ohm = 1e6
    _, charges = stimulator.pulse(0.0, stimulator.Train(), channel, electrode)
    # PHASE1 sees 1 to 2 V, PHASE2 0 to 1 V: about 1.5 V and 0.5 V over 1 Mohm
    assert charges[0] == pytest.approx(100e-9 * (1 - 1.5e-3), rel=2e-4)
    assert charges[1] == pytest.approx(100e-9 * (1 - 0.5e-3), rel=2e-4)


def test_each_phase_has_its_own_line():
    _, electrode = ideal()
    stages = (stimulator.Phase(1e-3, 1e8, 0.0), stimulator.Phase(1e-3, 2e8, 0.0))
    _, charges, windows = stimulator.pulse_steps(0.0, stimulator.Train(), stages, electrode)
    # mean load voltages of about 1.5 V and 0.5 V
    assert charges[0] == pytest.approx(100e-9 * (1 - 1.5 / 1e5), rel=1e-6)
    assert charges[1] == pytest.approx(100e-9 * (1 - 0.5 / 2e5), rel=1e-6)
    assert windows[0] == pytest.approx((1.0, 2.0), rel=1e-3)
    assert windows[1] == pytest.approx((0.0, 1.0), abs=2e-3)


def test_load_voltage():
    _, electrode = ideal()
    stage = stimulator.Phase(1e-3, 1e6)
    share = 1 + 1e3 / 1e6
    assert stimulator.load_voltage(0.0, stage, -1, electrode) == pytest.approx(1e-3 / share * 1e3)
    assert stimulator.load_voltage(-0.5, stage, -1, electrode) == pytest.approx((1e-3 - 0.5e-6) / share * 1e3 + 0.5)
    assert stimulator.load_voltage(-0.5, stage, +1, electrode) == pytest.approx((1e-3 + 0.5e-6) / share * 1e3 - 0.5)


def test_code_and_range_current():
    channel = stimulator.Channel(full_scale_a=63e-6, range_ratio=10.0)
    assert stimulator.code_current(channel, 1) == pytest.approx(1e-6)
    assert stimulator.code_current(channel, 63, high_range=False) == pytest.approx(6.3e-6)
    channel.bit_errors = (0.0, 0.0, 0.0, 0.0, 0.0, 0.01)
    assert stimulator.code_current(channel, 32) == pytest.approx(32.32e-6)
    assert stimulator.code_current(channel, 31) == pytest.approx(31e-6)
    assert stimulator.code_error(33, channel.bit_errors) == pytest.approx(0.32 / 33)
    with pytest.raises(ValueError):
        stimulator.code_current(channel, 64)


def test_low_range_needs_its_own_edges():
    channel = stimulator.Channel(full_scale_a=1e-3, edge_c=(1e-12, 2e-12))
    with pytest.raises(ValueError):
        stimulator.phases(channel, 63, high_range=False)
    channel.low_edge_c = (3e-13, 4e-13)
    low = stimulator.phases(channel, 63, high_range=False)
    assert [stage.edge_c for stage in low] == [3e-13, 4e-13]
    assert low[0].current_a == pytest.approx(1e-4)
    assert [stage.edge_c for stage in stimulator.phases(channel, 63)] == [1e-12, 2e-12]


def test_unit_spread():
    units = np.zeros(63)
    units[31:] = 0.02
    assert stimulator.bit_errors_from_units(units)[5] == pytest.approx(0.02)
    assert stimulator.bit_errors_from_units(units)[4] == pytest.approx(0.0)
    assert stimulator.code_spread(4, 0.02) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        stimulator.bit_errors_from_units(units[:62])


def test_white_noise_charge():
    frequency = np.linspace(0, 1e8, 2000001)
    density = np.full_like(frequency, 1e-11)
    one, both = stimulator.phase_charge_noise(frequency, density, 100e-6, 9e-6)
    # one-sided white density S over a window T: variance S T / 2
    assert one == pytest.approx(math.sqrt(1e-22 * 100e-6 / 2), rel=1e-2)
    assert both == pytest.approx(math.sqrt(2) * one, rel=1e-2)
    with pytest.raises(ValueError):
        stimulator.phase_charge_noise([1.0, 2.0], [1e-11, math.nan], 1e-4, 0)


# ------------------------------------------------------------------------------
# Mirror line from a load sweep
# ------------------------------------------------------------------------------

def line_sweep(current, resistance, top=2.6):
    load_v = np.linspace(-0.1 * top, top, 31)
    return load_v, current - load_v / resistance


def test_secant_of_a_straight_sweep():
    stage = stimulator.secant_stage(*line_sweep(1e-3, 1e8), (1.0, 2.0), edge_c=-3e-13)
    assert stage.current_a == pytest.approx(1e-3, rel=1e-9)
    assert stage.output_ohm == pytest.approx(1e8, rel=1e-6)
    assert stage.edge_c == -3e-13
    halved = stimulator.secant_stage(*line_sweep(1e-3, 5e7), (1.0, 2.0))
    assert halved.output_ohm == pytest.approx(5e7, rel=1e-6)
    flat = stimulator.secant_stage(np.array([0.0, 1.0, 2.0]), np.array([1e-3, 1e-3, 1e-3]), (0.5, 1.5))
    assert math.isinf(flat.output_ohm) and flat.current_a == 1e-3


def test_secant_takes_the_window_of_the_phase():
    # 1e8 ohm below 1 V, 2.5e7 ohm above
    load_v = np.linspace(0.0, 2.0, 21)
    current = 1e-3 - np.minimum(load_v, 1.0) / 1e8 - np.maximum(load_v - 1.0, 0.0) / 2.5e7
    assert stimulator.secant_stage(load_v, current, (0.0, 1.0)).output_ohm == pytest.approx(1e8, rel=1e-6)
    assert stimulator.secant_stage(load_v, current, (2.0, 1.0)).output_ohm == pytest.approx(2.5e7, rel=1e-6)


def test_bad_sweep_fails():
    load_v, current = line_sweep(1e-3, 1e8)
    with pytest.raises(ValueError):
        stimulator.secant_stage(load_v, current, (1.0, 3.0))
    with pytest.raises(ValueError):
        stimulator.secant_stage(load_v[::-1], current[::-1], (1.0, 2.0))
    with pytest.raises(ValueError):
        stimulator.secant_stage(load_v, -current, (1.0, 2.0))


def test_fitted_stages_see_their_own_windows():
    _, electrode = ideal()
    sweeps = (line_sweep(1e-3, 1e8), line_sweep(1.001e-3, 3e8))
    stages = stimulator.fit_stages(sweeps, stimulator.Train(), electrode)
    assert stages[0].output_ohm == pytest.approx(1e8, rel=1e-6)
    assert stages[1].output_ohm == pytest.approx(3e8, rel=1e-6)
    assert stages[1].current_a == pytest.approx(1.001e-3, rel=1e-9)


# ------------------------------------------------------------------------------
# Balance of the model against the transistors
# ------------------------------------------------------------------------------

def test_balance_error_known_answer():
    measured = (100e-9, 100e-9 + 1.5e-12)
    assert stimulator.balance_error((100e-9, 100e-9 + 1.0e-12), measured) == pytest.approx(0.5e-5)
    assert stimulator.balance_error((50e-9, 50e-9 + 1.5e-12), measured) == pytest.approx(0.0, abs=1e-15)
    # a factor of 2 in the measured difference
    assert stimulator.balance_error((100e-9, 100e-9 + 3.0e-12), measured) == pytest.approx(1.5e-5)
    with pytest.raises(ValueError):
        stimulator.balance_error((1e-9, 1e-9), (-1e-9, 1e-9))


def test_balance_error_sees_the_sign_of_the_difference():
    measured = (100e-9, 100e-9 + 1.5e-12)
    swapped = (100e-9 + 1.5e-12, 100e-9)
    assert stimulator.balance_error(swapped, measured) == pytest.approx(3e-5)
    assert stimulator.balance_error(measured, swapped) == pytest.approx(3e-5, rel=1e-4)


def test_phase2_fault_is_seen():
    _, electrode = ideal()
    stages = (stimulator.Phase(1e-3), stimulator.Phase(1e-3))
    _, measured = stimulator.pulse(0.0, stimulator.Train(), stages, electrode)
    raised = (measured[0], measured[1] * 1.009)
    assert stimulator.balance_error(raised, measured) == pytest.approx(0.009, rel=1e-9)


def test_edge_charges_recovered():
    _, electrode = ideal(faradaic=1e6)
    sweeps = (line_sweep(1e-3, 1e8), line_sweep(1e-3, 1e8))
    train = stimulator.Train(phase_s=20e-6, pulses=1)
    stages = stimulator.fit_stages(sweeps, train, electrode)
    _, measured = stimulator.pulse(0.0, train, stimulator.with_edges(stages, (-4e-13, 2e-13)), electrode)
    edges = train_bench.edge_charges(stages, train, electrode, measured)
    assert edges == pytest.approx((-4e-13, 2e-13), abs=1e-18)


def test_edge_terms_known_answer():
    # -60 fC that no current carries and 2 ns of phase current
    fixed, slope = stimulator.edge_terms((100e-6, 20e-6), (-6e-14 + 2e-13, -6e-14 + 4e-14))
    assert fixed == pytest.approx(-6e-14, rel=1e-9)
    assert slope == pytest.approx(2e-9, rel=1e-9)
    assert stimulator.edge_at((fixed, slope), 10e-6) == pytest.approx(-4e-14, rel=1e-9)
    assert stimulator.edge_terms((20e-6, 100e-6), (-2e-14, 1.4e-13)) == pytest.approx((fixed, slope), rel=1e-9)
    # a current-free edge stays put at every current
    assert stimulator.edge_terms((100e-6, 20e-6), (-5e-14, -5e-14)) == pytest.approx((-5e-14, 0.0), abs=1e-24)


def test_edge_terms_need_two_currents():
    for currents, edges in [((1e-5, 1e-5), (1e-14, 2e-14)), ((1e-5, 0.0), (1e-14, 2e-14)),
                            ((1e-5, 2e-6), (math.nan, 2e-14)), ((-1e-5, 2e-6), (1e-14, 2e-14))]:
        with pytest.raises(ValueError):
            stimulator.edge_terms(currents, edges)


def test_low_range_edges_scale_with_the_current():
    channel = stimulator.Channel(full_scale_a=63e-5, range_ratio=10.0, low_edge_c=(1e-13, 2e-13),
                                 low_edge_s=(1e-9, -2e-9))
    # 63 uA and 6 uA in the low range
    top, six = stimulator.phases(channel, 63, high_range=False), stimulator.phases(channel, 6, high_range=False)
    assert [stage.edge_c for stage in top] == pytest.approx([1.63e-13, 0.74e-13], rel=1e-9)
    assert [stage.edge_c for stage in six] == pytest.approx([1.06e-13, 1.88e-13], rel=1e-9)
    assert [stage.edge_c for stage in stimulator.phases(channel, 6)] == [0.0, 0.0]


def test_low_edges_from_two_codes_predict_a_third():
    _, electrode = ideal(faradaic=1e6)
    fixed, delay = (-5e-14, 3e-14), (4e-9, -1e-9)

    def measured_edges(code, phase_s):
        current = 1.2e-4 * code / 63
        sweeps = (line_sweep(current, 1e9), line_sweep(current, 1e9))
        train = stimulator.Train(code=code, high_range=False, phase_s=phase_s, pulses=1)
        stages = stimulator.fit_stages(sweeps, train, electrode)
        edges = tuple(charge + time * stage.current_a for charge, time, stage in zip(fixed, delay, stages))
        _, charges = stimulator.pulse(0.0, train, stimulator.with_edges(stages, edges), electrode)
        return stages, edges, train_bench.edge_charges(stages, train, electrode, charges)

    top, _, top_edges = measured_edges(63, 20e-6)
    lower, _, lower_edges = measured_edges(12, 20e-6)
    terms = [stimulator.edge_terms((top[index].current_a, lower[index].current_a),
                                   (top_edges[index], lower_edges[index])) for index in range(2)]
    assert [term[0] for term in terms] == pytest.approx(fixed, abs=1e-19)
    assert [term[1] for term in terms] == pytest.approx(delay, rel=1e-6)

    # code 6 with 50 us phases: 11.43 uA, so -4.29 fC and 18.57 fC
    six, expected, _ = measured_edges(6, 50e-6)
    assert expected == pytest.approx((-5e-14 + 4e-9 * 1.2e-4 * 6 / 63, 3e-14 - 1e-9 * 1.2e-4 * 6 / 63), rel=1e-9)
    assert [stimulator.edge_at(term, stage.current_a) for term, stage in zip(terms, six)] == \
        pytest.approx(expected, abs=1e-19)


def test_low_edges_need_both_pulses(tmp_path):
    sweeps = {"low": (line_sweep(1.2e-4, 1e9),) * 2, "edge_low": (line_sweep(2.3e-5, 1e9),) * 2}
    folders = {"pulse_short_low": str(tmp_path / "top"), "pulse_edge_low": str(tmp_path / "lower")}
    with pytest.raises(train_bench.BenchError):
        train_bench.low_edges(sweeps, stimulator.Electrode(), folders, 1.8)


# ------------------------------------------------------------------------------
# Mismatch and noise drawn in the trains
# ------------------------------------------------------------------------------

def test_pooled_spread():
    exact = [1e-6 * 2 ** bit for bit in range(6)]
    off = list(exact)
    off[5] *= 1.01
    one, _ = stimulator.unit_spread_from_bits(off)
    pooled, errors = stimulator.pooled_unit_spread([off, exact])
    assert pooled == pytest.approx(one / math.sqrt(2), rel=1e-9)
    assert errors[1] == pytest.approx((0.0,) * 6, abs=1e-12)
    with pytest.raises(ValueError):
        stimulator.pooled_unit_spread([])


def test_enough_samples_for_the_spread():
    assert stimulator.spread_uncertainty(10) == pytest.approx(0.1)
    assert stimulator.spread_uncertainty(train_bench.UNIT_SAMPLES) < 0.1


def test_draws_repeat_and_hold_their_sigmas():
    train = stimulator.Train(pulses=20000)
    spread = stimulator.Spread(unit_sigma=0.01, phase_c=30e-12, difference_c=20e-12, seed=3)
    factor, noise = stimulator.draws(train, spread)
    again, repeated = stimulator.draws(train, spread)
    assert factor == again and np.array_equal(noise, repeated)
    assert np.std(noise[:, 0]) == pytest.approx(30e-12, rel=0.03)
    assert np.std(noise[:, 1]) == pytest.approx(30e-12, rel=0.03)
    assert np.std(noise[:, 1] - noise[:, 0]) == pytest.approx(20e-12, rel=0.03)
    assert abs(factor - 1) < 5 * 0.01 / math.sqrt(63)
    with pytest.raises(ValueError):
        stimulator.draws(train, stimulator.Spread(phase_c=1e-12, difference_c=3e-12))


def test_die_factor_follows_the_bits():
    train = stimulator.Train(code=33)
    bits = (0.01, 0.0, 0.0, 0.0, 0.0, -0.02)
    factor, _ = stimulator.draws(train, stimulator.Spread(), bits)
    assert factor == pytest.approx(1 + (0.01 - 0.64) / 33)


def test_train_carries_the_draws():
    channel, electrode = ideal()
    train = stimulator.Train(pulses=1)
    spread = stimulator.Spread(phase_c=1e-9, difference_c=1e-9, seed=5)
    _, noise = stimulator.draws(train, spread)
    after_pulse, _ = stimulator.run_train(train, channel, electrode, spread=spread)
    assert after_pulse == pytest.approx((noise[0, 1] - noise[0, 0]) / 100e-9, rel=1e-9)


# ------------------------------------------------------------------------------
# Bench input
# ------------------------------------------------------------------------------

def test_printed_values():
    values = train_bench.printed(os.path.join(CASES, "output_good.log"), NAMES)
    assert values["current_b"] == pytest.approx(9.857752e-4)
    assert values["load_b_v"] == pytest.approx(1.97155)


def test_garbled_output_fails():
    with pytest.raises(train_bench.BenchError):
        train_bench.printed(os.path.join(CASES, "output_garbled.log"), NAMES)


def test_cut_output_fails():
    with pytest.raises(train_bench.BenchError):
        train_bench.printed(os.path.join(CASES, "output_cut.log"), NAMES)


def test_missing_output_fails(tmp_path):
    with pytest.raises(train_bench.BenchError):
        train_bench.printed(str(tmp_path / "run.log"), NAMES)
    with pytest.raises(train_bench.BenchError):
        train_bench.pulse_charges(str(tmp_path), 1.8)


def test_failed_run_fails(tmp_path):
    (tmp_path / "run.sp").write_text("broken\n.control\nquit 1\n.endc\n.end\n")
    with pytest.raises(train_bench.BenchError):
        train_bench.run_deck(str(tmp_path))


def test_bench_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert train_bench.main() != 0


# ------------------------------------------------------------------------------
# DAC unit spread and noise
# ------------------------------------------------------------------------------

def test_exact_bits_have_no_spread():
    sigma, errors = stimulator.unit_spread_from_bits([1e-6 * 2 ** bit for bit in range(6)])
    assert sigma == pytest.approx(0.0, abs=1e-12)
    assert errors == pytest.approx((0.0,) * 6, abs=1e-12)


def test_one_bit_off_gives_its_weighted_spread():
    currents = [1e-6 * 2 ** bit for bit in range(6)]
    currents[5] *= 1.01
    sigma, errors = stimulator.unit_spread_from_bits(currents)
    unit = sum(currents) / 63
    expected = [current / (2 ** bit * unit) - 1 for bit, current in enumerate(currents)]
    assert errors == pytest.approx(expected, rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(sum(2 ** bit * e * e for bit, e in enumerate(expected)) / 5), rel=1e-9)
    # the same error on the LSB weighs 32 times less
    currents = [1e-6 * 2 ** bit for bit in range(6)]
    currents[0] *= 1.01
    assert stimulator.unit_spread_from_bits(currents)[0] < sigma / 3


def test_bad_bits_fail():
    with pytest.raises(ValueError):
        stimulator.unit_spread_from_bits([1e-6] * 5)
    with pytest.raises(ValueError):
        stimulator.unit_spread_from_bits([1e-6, 2e-6, 0.0, 8e-6, 16e-6, 32e-6])


def test_spectrum_reads_and_integrates():
    frequency, density = train_bench.read_spectrum(os.path.join(CASES, "noise_white.txt"))
    assert len(frequency) == 81 and frequency[0] == pytest.approx(1.0) and frequency[-1] == pytest.approx(1e8)
    assert density == pytest.approx(1e-9)


def test_garbled_or_missing_spectrum_fails(tmp_path):
    with pytest.raises(train_bench.BenchError):
        train_bench.read_spectrum(os.path.join(CASES, "noise_garbled.txt"))
    with pytest.raises(train_bench.BenchError):
        train_bench.read_spectrum(str(tmp_path / "noise.txt"))
    falling = tmp_path / "falling.txt"
    falling.write_text("".join(f"{10 - i}e3 1e-9\n" for i in range(10)))
    with pytest.raises(train_bench.BenchError):
        train_bench.read_spectrum(str(falling))


def test_mismatch_header(tmp_path):
    copy = train_bench.mismatch_header(os.path.join(CASES, "header.spice"), str(tmp_path / "header.spice"))
    text = open(copy).read()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=1" in text
    seeded = train_bench.mismatch_header(os.path.join(CASES, "header.spice"), str(tmp_path / "seeded.spice"), 9)
    assert ".option seed=9" in open(seeded).read() and ".option seed=1" not in open(seeded).read()
    bare = tmp_path / "bare.spice"
    bare.write_text("* typical\n.option seed=1\n")
    with pytest.raises(train_bench.BenchError):
        train_bench.mismatch_header(str(bare), str(tmp_path / "copy.spice"))


def test_noise_deck_needs_its_source():
    lines = ["title", "vvddh  VDDH  0  {vddh}", "vrange_in RANGE_IN 0  {vdd}", "vsense_out LOAD M 0",
             ".control", "op", ".endc", ".end"]
    edited = train_bench.noise_deck(lines)
    assert "vvddh  VDDH  0  {vddh} ac 1" in edited
    assert "hnoise noise_out 0 vsense_out 1" in edited
    assert ".options sparse" in edited
    assert "vrange_in RANGE_IN 0  {vdd}" in edited
    assert any(line.startswith("noise v(noise_out) vvddh") for line in edited)
    low = train_bench.noise_deck(lines, high_range=False)
    assert "vrange_in RANGE_IN 0  0" in low and ".options sparse" in low
    with pytest.raises(train_bench.BenchError):
        train_bench.noise_deck([line for line in lines if not line.startswith("vvddh")])
    with pytest.raises(train_bench.BenchError):
        train_bench.noise_deck([line for line in lines if not line.startswith("vrange_in")], high_range=False)


def test_pulse_edit():
    lines = open(os.path.join(ROOT, "benches", "pulse.sp")).read().splitlines()
    low = train_bench.pulse_edit(6, 50, high_range=False)(lines)
    assert ".param code_bits=6 width=50 gap=5 clock_cycles=300 reset_at=1" in low
    assert "vrange range_in  0 0" in low
    assert any(line.startswith(".tran 10n 140u") for line in low)
    assert any(line.startswith(".options") and "abstol=1e-14" in line for line in low)
    high = train_bench.pulse_edit(31, 50)(lines)
    assert "vrange range_in  0 {vdd}" in high
    assert not any("abstol=1e-14" in line for line in high)
    with pytest.raises(train_bench.BenchError):
        train_bench.pulse_edit(6, 50)([line for line in lines if not line.startswith(".tran")])


def test_load_points_cover_each_phase():
    ohms = train_bench.load_ohms((100e-6, 20e-6), stimulator.Electrode())
    assert ohms[1] == pytest.approx([980.0, 1200.0, 2040.0])
    assert ohms[2] == pytest.approx([-20.0, 800.0, 1020.0])


def test_sweep_deck_drives_every_control():
    lines = open(os.path.join(ROOT, "benches", "output.sp")).read().splitlines()
    edited = train_bench.sweep_deck(1.8, stimulator.Electrode())(lines)
    assert sum(line.startswith("vc_") for line in edited) == len(train_bench.CONTROLS)
    assert "vload e2 e1 0" in edited and not any(line.startswith(("rload", "vsense")) for line in edited)
    assert any(line.startswith(".options") and line.endswith("noopiter") for line in edited)
    text = "\n".join(edited)
    # PHASE2 of code 6 in the low range: SP1 and SN2 on, range off, load source negative
    assert "let check_low_2_1_v = check_low_current * 1020" in text
    assert "let level = -1 * check_low_2_1_v" in text
    # no load and 3 or 2 points a phase at each code, then the short
    assert text.count("\nop\n") == 2 * 7 + 3 * 5 + 1
    with pytest.raises(train_bench.BenchError):
        train_bench.sweep_deck(1.8, stimulator.Electrode())([line for line in lines if not line.startswith("rload")])


def test_sweep_log_reads_each_phase():
    electrode = stimulator.Electrode()
    path = os.path.join(CASES, "sweeps_good.log")
    load_v, current = train_bench.read_sweep(path, "high", 2, electrode)
    assert load_v == pytest.approx([-1.970337447e-02, 7.8813497894e-01, 1.0048720981e+00])
    assert np.all(current > 9.8e-4) and current[0] > current[-1]
    low_v, low_current = train_bench.read_sweep(path, "check_low", 1, electrode)
    assert len(low_v) == 2 and low_current == pytest.approx(9.428e-6, rel=1e-3)
    assert train_bench.printed(path, ["switch_ohm"])["switch_ohm"] == pytest.approx(125.163, rel=1e-5)


def test_cut_sweep_log_fails():
    with pytest.raises(train_bench.BenchError):
        train_bench.read_sweep(os.path.join(CASES, "sweeps_cut.log"), "check_low", 2, stimulator.Electrode())


def test_corner_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.option seed=7\n")
    assert train_bench.corner_seed({"SIGNOFF_SEED": "12", "SIGNOFF_HEADER": str(header)}) == 12
    assert train_bench.corner_seed({"SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header)}) == 7
    header.write_text("* typical\n")
    with pytest.raises(train_bench.BenchError):
        train_bench.corner_seed({"SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(header)})


def test_spice_init_keeps_the_sign_off_settings(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    text = train_bench.spice_init({"SPICE_USERINIT_DIR": str(tmp_path)})
    assert text.splitlines() == ["set ngbehavior=hsa", "set numdgt=10", "set num_threads=1"]
    assert train_bench.spice_init({}) == "set num_threads=1\n"
    with pytest.raises(train_bench.BenchError):
        train_bench.spice_init({"SPICE_USERINIT_DIR": str(tmp_path / "none")})
