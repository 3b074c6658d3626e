# ------------------------------------------------------------------------------
# test_seq_start.py  Known-answer tests of the start-state bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim"))
import seq_start  # noqa: E402
from seq_model import RTL  # noqa: E402

# State codes {sp1 sp2 sn1 sn2 en pd busy} of the datasheet's switch table
PHASE1  = 0b0110101
BYPASS2 = 0b0101101
PHASE2  = 0b1001101
SHORT   = 0b1100000


def start(state, count=0, width=0, gap=0, rest=32, flags=0, pd_req=0, fire=0):
    return (state, count, width, gap, rest, flags, pd_req, fire)


def run(tmp_path, table, sources=None):
    text = seq_start.simulate(tmp_path, "rtl", sources or RTL, table)
    return seq_start.results(text, len(table))


def mutated(tmp_path, old, new):
    text = RTL[0].read_text()
    assert old in text
    copy = tmp_path / "tp_seq.sv"
    copy.write_text(text.replace(old, new, 1))
    return [copy, RTL[1]]


# ------------------------------------------------------------------------------
# Known answers on the RTL
# ------------------------------------------------------------------------------

# PHASE2 and BYPASS2 starts end in SHORT, so the phase itself is the worst run.
# The load path holds through TAIL2, one cycle past EN.

def test_phase_from_its_first_cycle_lasts_its_width(tmp_path):
    found = run(tmp_path, [start(PHASE2, count=0, width=100), start(PHASE2, count=0, width=40)])
    assert [entry[1] for entry in found] == [100, 40]
    assert [entry[2] for entry in found] == [101, 41]


def test_bypass_adds_one_enabled_cycle(tmp_path):
    found = run(tmp_path, [start(BYPASS2, count=0, width=100)])
    assert found[0][1:3] == (101, 101)


def test_latched_width_past_the_clamp_ends_by_cycle_100(tmp_path):
    found = run(tmp_path, [start(PHASE2, count=0, width=127), start(PHASE2, count=255, width=100)])
    assert [entry[1] for entry in found] == [100, 1]


def test_first_phase_start_runs_on_into_the_second(tmp_path):
    found = run(tmp_path, [start(PHASE1, count=0, width=40, gap=3)])
    assert found[0][1:3] == (41, 41)


def test_illegal_code_with_pd_and_en_leaves_while_pd_is_requested(tmp_path):
    found = run(tmp_path, [start(0b1101110, flags=0b0011, pd_req=1)])
    assert found[0][1] == 1
    assert found[0][3].endswith("1100010")


def test_short_start_stays_quiet(tmp_path):
    found = run(tmp_path, [start(SHORT)])
    assert found[0][:3] == (seq_start.QUIET, 0, 0)


def test_equal_phase_end_is_seen_as_a_stuck_phase(tmp_path):
    sources = mutated(tmp_path, "({1'b0, count} + 9'd1 >= {2'b00, width_used})",
                      "(count + 8'd1 == {1'b0, width_latched})")
    found = run(tmp_path / "run", [start(PHASE2, count=101, width=100)], sources)
    assert found[0][1] == seq_start.LONGEST


def test_clock_stopped_by_pd_alone_is_seen(tmp_path):
    sources = mutated(tmp_path, "!(state == SLEEP && pd_sync && rested)", "!(pd && pd_sync)")
    found = run(tmp_path / "run", [start(0b1101110, flags=0b0011, pd_req=1)], sources)
    assert found[0][1] == seq_start.LONGEST


# ------------------------------------------------------------------------------
# Result reading
# ------------------------------------------------------------------------------

GOOD = "0 9 3 4 101010 1 1100000\n1 50 7 2 000001 0 1100010\n"


def test_results_read_each_start():
    assert seq_start.results(GOOD, 2) == [(9, 3, 4, "10101011100000"), (50, 7, 2, "00000101100010")]


def test_figures_take_the_worst_in_either_order():
    found = seq_start.results(GOOD, 2)
    assert seq_start.figures(found) == (7, 4)
    assert seq_start.figures(found[::-1]) == (7, 4)


def test_results_refuse_missing_and_garbled_lines():
    with pytest.raises(RuntimeError):
        seq_start.results(GOOD, 3)
    with pytest.raises(RuntimeError):
        seq_start.results("0 9 3 4 101010 1 1100000\n2 50 7 2 000001 0 1100010\n", 2)
    with pytest.raises(RuntimeError):
        seq_start.results("0 9 3 4 101010 1 110000\n", 1)
    with pytest.raises(RuntimeError):
        seq_start.results("0 9 x 4 101010 1 1100000\n", 1)
    with pytest.raises(RuntimeError):
        seq_start.results("", 1)


def test_unknown_ends_are_listed():
    found = seq_start.results("0 9 3 4 10101x 1 1100000\n1 9 3 4 101010 1 1100000\n2 9 3 4 101010 1 11z0000\n", 3)
    assert seq_start.unknown_ends(found) == [0, 2]


def test_every_state_code_is_started_with_every_count_and_width():
    table = seq_start.starts()
    assert {entry[0] for entry in table} == set(range(128))
    pairs = {(entry[1], entry[2]) for entry in table if entry[0] == PHASE1}
    assert pairs == {(count, width) for count in seq_start.COUNTS for width in seq_start.WIDTHS}
    assert {entry[3] for entry in table if entry[0] == PHASE1} == set(seq_start.GAPS)
    for state in range(128):
        pairs = {(entry[4], entry[5]) for entry in table if entry[0] == state}
        assert pairs == {(rest, flags) for rest in seq_start.RESTS for flags in seq_start.FLAGS}


def test_kit_cells_keep_a_start_behind_the_closed_clock_gate(tmp_path):
    sleep = 0b1100010
    table = [start(PHASE2, count=0, width=100, pd_req=1),
             start(sleep, width=5, flags=0b0001),
             start(0b1101110, count=3, width=100, flags=0b0011, pd_req=1),
             start(sleep, flags=0b0011, pd_req=1)]
    rtl = seq_start.results(seq_start.simulate(tmp_path / "rtl", "rtl", RTL, table), len(table))
    gates = seq_start.results(seq_start.simulate(tmp_path / "gates", "gates", seq_start.gate_sources(), table),
                              len(table))
    assert gates == rtl
    assert rtl[0][1:3] == (100, 101)
    assert rtl[1][0] == 2 + seq_start.QUIET + 4
