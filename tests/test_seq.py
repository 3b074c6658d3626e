# ------------------------------------------------------------------------------
# test_seq.py  Icarus checks of the pulse sequencer RTL
# ------------------------------------------------------------------------------

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim"))
from seq_model import (ARM1, ARM2, BYPASS1, BYPASS2, GAP, NAMES, PHASE1, PHASE2, REST_CYCLES, RTL,  # noqa: E402
                       SHORT, SLEEP, TAIL1, TAIL2, WAKE, WAKE_CYCLES, WIDTH_MAX, Inputs, Run, started)

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
# ------------------------------------------------------------------------------
# Checks on the RTL trace alone
# ------------------------------------------------------------------------------

NEXT = {SLEEP: {SLEEP, WAKE}, WAKE: {WAKE, SHORT, ARM1}, SHORT: {SHORT, SLEEP, ARM1, WAKE},
        ARM1: {BYPASS1}, BYPASS1: {PHASE1}, PHASE1: {PHASE1, TAIL1}, TAIL1: {GAP},
        GAP: {GAP, ARM2}, ARM2: {BYPASS2}, BYPASS2: {PHASE2}, PHASE2: {PHASE2, TAIL2},
        TAIL2: {SHORT}}


def rows(trace):
    return [line.split()[2] for line in trace]


def pulses(trace):
    """Each pulse as (code, range, PHASE1 cycles, GAP cycles, PHASE2 cycles)."""
    states, found = rows(trace), []
    runs = []
    for row in states:
        if runs and runs[-1][0] == row:
            runs[-1][1] += 1
        else:
            runs.append([row, 1])
    order = [ARM1, BYPASS1, PHASE1, TAIL1, GAP, ARM2, BYPASS2, PHASE2, TAIL2, SHORT]
    for index, (row, _) in enumerate(runs):
        if row == ARM1:
            shape = [name for name, _ in runs[index:index + 10]]
            if len(shape) < len(order) and index + len(shape) == len(runs) and shape == order[:len(shape)]:
                break
            assert shape == [ARM1, BYPASS1, PHASE1, TAIL1, GAP, ARM2, BYPASS2, PHASE2, TAIL2, SHORT], \
                [NAMES.get(name, name) for name in shape]
            assert all(runs[index + k][1] == 1 for k in (0, 1, 3, 5, 6, 8))
            start = sum(length for _, length in runs[:index])
            code, rng = trace[start].split()[:2]
            found.append((int(code, 2), int(rng), runs[index + 2][1], runs[index + 4][1], runs[index + 7][1]))
    return found


def check_trace(trace):
    assert all("x" not in line and "z" not in line for line in trace), "unknown output"
    states = rows(trace)
    unknown = sorted({row for row in states if row not in NAMES})
    assert not unknown, f"rows outside the state table: {unknown}"
    for before, after in zip(states, states[1:]):
        assert after in NEXT[before], f"{NAMES[before]} -> {NAMES[after]}"
    for code, rng, first, gap, second in pulses(trace):
        assert first == second, f"phases of {first} and {second} cycles"
        assert 1 <= first <= WIDTH_MAX


def compare(run, tmp_path, sources):
    trace = run.simulate(tmp_path, sources)
    for cycle, (got, want) in enumerate(zip(trace, run.expected)):
        assert got == want, f"cycle {cycle}: RTL {got}, model {want}"
    check_trace(trace)
    return trace


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# Every sequence runs on the RTL and on the Yosys netlist of kit cells.


@pytest.fixture(scope="session")
def netlist():
    subprocess.run(["make", "-f", "mk/seq.mk", "seq-cells"], cwd=ROOT, check=True, capture_output=True)
    return [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", ROOT / "build/seq/tp_seq_cells.v"]


@pytest.fixture(params=["rtl", "gates"])
def sources(request):
    return RTL if request.param == "rtl" else request.getfixturevalue("netlist")



def test_reset_outputs_sleep_and_known(tmp_path, sources):
    run = Run()
    run.cycle(4, rst_n=0)
    trace = compare(run, tmp_path, sources)
    assert all(line.split()[2] == SLEEP for line in trace)


def test_fire_straight_after_reset_waits_for_wake(tmp_path, sources):
    run = Run()
    run.cycle(2, rst_n=0)
    run.user.fire(Inputs(code=45, range=1, width=7, gap=2))
    run.cycle(40, rst_n=1)
    trace = compare(run, tmp_path, sources)
    states = rows(trace)
    pd_fall = next(k for k in range(1, len(states)) if states[k - 1] == SLEEP and states[k] != SLEEP)
    en_rise = next(k for k in range(len(states)) if states[k][4] == "1")
    assert states[pd_fall:pd_fall + WAKE_CYCLES] == [WAKE] * WAKE_CYCLES
    assert en_rise - pd_fall == WAKE_CYCLES + 1
    assert pulses(trace) == [(45, 1, 7, 3, 7)]


@pytest.mark.parametrize("delay", range(8))
def test_fire_after_pd_release_is_served(tmp_path, sources, delay):
    run = started(Run())
    run.cycle(3, pd_req=1)
    run.until(SLEEP, pd_req=1)
    run.cycle(5, pd_req=1)
    run.cycle(delay, pd_req=0)
    run.user.fire(Inputs(code=21 + delay, width=3 + delay, gap=1))
    run.cycle(60)
    trace = compare(run, tmp_path, sources)
    assert pulses(trace) == [(21 + delay, 0, 3 + delay, 2, 3 + delay)]
    assert run.user.served


@pytest.mark.parametrize("width, cycles", [(1, 1), (99, 99), (100, 100), (101, 100), (200, 100), (255, 100)])
def test_width_clamp(tmp_path, sources, width, cycles):
    run = started(Run())
    run.user.fire(Inputs(code=63, range=1, width=width, gap=0))
    run.cycle(2 * cycles + 20)
    trace = compare(run, tmp_path, sources)
    assert pulses(trace) == [(63, 1, cycles, 1, cycles)]


def test_zero_width_moves_no_switch_and_acknowledges(tmp_path, sources):
    run = started(Run())
    start = len(run.inputs)
    run.user.fire(Inputs(code=9, width=0, gap=4))
    run.cycle(12)
    trace = compare(run, tmp_path, sources)
    states = rows(trace)[start:]
    assert all(row[:5] == SHORT[:5] for row in states)
    assert [row[-1] for row in states].count("1") == 1
    assert run.user.served and run.user.request is None


def test_top_switches_on_in_sleep(tmp_path, sources):
    run = started(Run())
    run.cycle(20, pd_req=1)
    trace = compare(run, tmp_path, sources)
    states = rows(trace)
    assert SLEEP in states[-10:]
    assert all(row[:2] == "11" and row[2:5] == "000" for row in states if row == SLEEP)


def test_fire_and_pd_request_in_every_state(tmp_path, sources):
    """PD_REQ is raised and FIRE pulsed at every cycle of a pulse, one run per offset."""
    width, gap = 3, 2
    length = 2 + width + 1 + gap + 1 + 2 + width + 1
    run = started(Run())
    for offset in range(length + 2):
        run.user.fire(Inputs(code=offset % 64, width=width, gap=gap))
        run.cycle(1 + offset)
        run.cycle(1, pd_req=1, fire=1, width=50, code=63)
        run.cycle(1, pd_req=0, fire=0)
        run.until(SHORT)
        run.cycle(REST_CYCLES + 6)
    trace = compare(run, tmp_path, sources)
    found = pulses(trace)
    ours = [pulse for pulse in found if pulse[0] != 63]
    assert len(ours) > length // 2
    assert all(first == second == width and space == gap + 1 for _, _, first, space, second in ours)
    states = rows(trace)
    entries = [states[k - 1] for k in range(1, len(states)) if states[k] == SLEEP and states[k - 1] != SLEEP]
    assert entries and set(entries) == {SHORT}


@pytest.mark.parametrize("lag", range(4))
def test_short_fire_pulse_beside_pd_request(tmp_path, sources, lag):
    """A one-cycle FIRE that meets a PD request in SHORT is not taken, so nothing fires after WAKE."""
    run = started(Run())
    run.cycle(lag, pd_req=1)
    run.cycle(1, pd_req=1, fire=1, code=17, width=4, gap=1)
    run.cycle(8, pd_req=1, fire=0)
    run.cycle(30, pd_req=0)
    trace = compare(run, tmp_path, sources)
    assert len(pulses(trace)) == (1 if lag < 2 else 0)


def test_back_to_back_pulses_keep_the_rest(tmp_path, sources):
    run = started(Run())
    start = len(run.inputs)
    run.user.fire(Inputs(code=40, width=2, gap=0))
    run.cycle(12)
    run.user.fire(Inputs(code=41, width=2, gap=0))
    run.cycle(REST_CYCLES + 20)
    trace = compare(run, tmp_path, sources)
    assert [pulse[0] for pulse in pulses(trace)] == [40, 41]
    states = rows(trace)[start:]
    tail = max(index for index, row in enumerate(states) if row == TAIL2 and states[index + 1] == SHORT)
    first_tail = states.index(TAIL2)
    rest = states[first_tail + 1:states.index(ARM1, first_tail)]
    assert rest == [SHORT] * REST_CYCLES
    assert tail > first_tail


@pytest.mark.parametrize("offset", range(3))
def test_rest_holds_through_a_quick_sleep_and_wake(tmp_path, sources, offset):
    run = started(Run())
    run.user.fire(Inputs(code=12, width=2, gap=0))
    run.until(TAIL2)
    start = len(run.inputs) - 1
    run.user.fire(Inputs(code=13, width=2, gap=0))
    run.cycle(1 + offset)
    run.cycle(1, pd_req=1)
    run.cycle(REST_CYCLES + 30, pd_req=0)
    trace = compare(run, tmp_path, sources)
    states = rows(trace)[start:]
    following = states.index(ARM1)
    assert SLEEP in states[:following] and WAKE in states[:following]
    assert following - 1 == REST_CYCLES
    assert [pulse[0] for pulse in pulses(trace)] == [12, 13]


def test_reset_after_a_pulse_owes_no_rest(tmp_path, sources):
    run = started(Run())
    run.user.fire(Inputs(code=14, width=2, gap=0))
    run.until(TAIL2)
    run.cycle(2)
    run.cycle(1, rst_n=0)
    run.user.fire(Inputs(code=15, width=2, gap=0))
    run.cycle(30, rst_n=1)
    trace = compare(run, tmp_path, sources)
    states = rows(trace)
    pd_fall = max(k for k in range(1, len(states)) if states[k - 1] == SLEEP and states[k] != SLEEP)
    assert states.index(ARM1, pd_fall) - pd_fall == WAKE_CYCLES


def test_pd_request_held_through_a_pulse_sleeps_after_it(tmp_path, sources):
    run = started(Run())
    start = len(run.inputs)
    run.user.fire(Inputs(code=5, width=20, gap=3))
    run.cycle(4)
    run.cycle(60, pd_req=1)
    trace = compare(run, tmp_path, sources)
    states = rows(trace)
    assert pulses(trace) == [(5, 0, 20, 4, 20)]
    assert states.index(SLEEP, start) == states.index(TAIL2) + 2


def test_random_sequences_match_model(tmp_path, sources):
    generator = random.Random(20261220)
    run = started(Run())
    for _ in range(400):
        choice = generator.random()
        if choice < 0.35 and run.user.request is None:
            run.user.fire(Inputs(code=generator.randrange(64), range=generator.randrange(2),
                                 width=generator.choice([0, 1, 2, 5, 17, 100, 101, 255]),
                                 gap=generator.choice([0, 1, 3, 9, 255])))
        elif choice < 0.5:
            run.cycle(generator.randrange(1, 30), pd_req=1)
        elif choice < 0.6:
            run.cycle(1, fire=1, code=generator.randrange(64), width=generator.randrange(256))
            run.cycle(1, fire=0)
        run.cycle(generator.randrange(1, 40), pd_req=0)
    trace = compare(run, tmp_path, sources)
    assert len(pulses(trace)) > 20


# ------------------------------------------------------------------------------
# Checks of the checks
# ------------------------------------------------------------------------------


def test_check_trace_catches_unequal_phases():
    run = started(Run())
    run.user.fire(Inputs(code=1, width=4, gap=0))
    run.cycle(20)
    good = list(run.expected)
    check_trace(good)
    index = good.index(next(line for line in good if line.endswith(PHASE2)))
    bad = good[:index] + good[index + 1:]
    with pytest.raises(AssertionError):
        check_trace(bad)


def test_check_trace_catches_unknown_and_bad_rows():
    with pytest.raises(AssertionError):
        check_trace(["000000 0 11000x0"])
    with pytest.raises(AssertionError):
        check_trace(["000000 0 " + SHORT, "000000 0 " + PHASE1])
