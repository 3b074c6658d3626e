# ------------------------------------------------------------------------------
# test_seq_figures.py  Known-answer tests of the sequencer sign-off figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(ROOT / "flow"))
import seq_bench  # noqa: E402
import seq_flow  # noqa: E402
import seq_reset  # noqa: E402
from seq_model import RTL, read_trace  # noqa: E402

SHORT_ROW = "000000 0 1100000"


def mutated(tmp_path, old, new):
    text = RTL[0].read_text()
    assert old in text
    copy = tmp_path / "tp_seq.sv"
    copy.write_text(text.replace(old, new, 1))
    return [str(copy), str(RTL[1])]


def figures(tmp_path, script, *arguments):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), cwd=ROOT)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return result.returncode, values


# ------------------------------------------------------------------------------
# Trace reading and comparison
# ------------------------------------------------------------------------------

def test_mismatches_count_each_differing_cycle():
    expected = [SHORT_ROW] * 5
    trace = list(expected)
    trace[1] = "000001 0 1100000"
    trace[4] = "000000 0 11000x0"
    assert seq_bench.mismatches(trace, expected) == [1, 4]


def test_mismatches_refuse_a_short_trace():
    with pytest.raises(RuntimeError):
        seq_bench.mismatches([SHORT_ROW] * 3, [SHORT_ROW] * 4)


def test_read_trace_refuses_short_and_garbled_files(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(f"{SHORT_ROW}\n{SHORT_ROW[:-1]}x\n")
    assert len(read_trace(path, 2)) == 2
    path.write_text(f"{SHORT_ROW}\n")
    with pytest.raises(RuntimeError):
        read_trace(path, 2)
    path.write_text(f"{SHORT_ROW}\nVCD error\n")
    with pytest.raises(RuntimeError):
        read_trace(path, 2)
    with pytest.raises(FileNotFoundError):
        read_trace(tmp_path / "absent.txt", 2)


def test_unknown_names_each_output_once():
    trace = [SHORT_ROW, "00000x z 1100000", "00000x 0 110000z"]
    assert seq_reset.unknown(trace) == ["d[0]", "rng", "busy"]
    assert seq_reset.unknown([SHORT_ROW] * 3) == []


# ------------------------------------------------------------------------------
# Benches on altered RTL
# ------------------------------------------------------------------------------

def test_bench_counts_a_longer_wake(tmp_path):
    code, values = figures(tmp_path, ROOT / "sim/seq_bench.py", "--rtl",
                           *mutated(tmp_path, "WAKE_LAST = 8'd3", "WAKE_LAST = 8'd4"))
    assert code == 0
    assert values["failures"] > 100


def test_bench_fails_without_a_figure_when_the_rtl_does_not_build(tmp_path):
    code, values = figures(tmp_path, ROOT / "sim/seq_bench.py", "--rtl", *mutated(tmp_path, "endmodule", "endmodul"))
    assert code != 0
    assert not values


def test_reset_counts_an_unreset_code_register(tmp_path):
    rtl = mutated(tmp_path, "            d             <= 6'd0;\n", "")
    code, values = figures(tmp_path, ROOT / "sim/seq_reset.py", "--rtl", *rtl)
    assert code == 0
    assert values["unknown_rtl"] == 6
    assert values["unknown_outputs"] == 6


def test_reset_fails_without_a_figure_when_the_rtl_does_not_build(tmp_path):
    code, values = figures(tmp_path, ROOT / "sim/seq_reset.py", "--rtl", *mutated(tmp_path, "endmodule", "endmodul"))
    assert code != 0
    assert not values


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

DRC_REPORT = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 20.1, 31.4 ) - ( 20.3, 31.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 50.0, 12.0 ) - ( 50.1, 12.2 ) on Layer met2
"""


def test_router_violations_count_entries():
    assert seq_flow.router_violations(DRC_REPORT) == 2
    assert seq_flow.router_violations("") == 0


def test_router_violations_refuse_a_garbled_report():
    with pytest.raises(ValueError):
        seq_flow.router_violations("Segmentation fault\n")


def test_route_log_gives_the_last_count():
    log = "[INFO DRT-0199]   Number of violations = 58.\n...\n[INFO DRT-0199]   Number of violations = 3.\n"
    assert seq_flow.route_log_violations(log) == 3
    with pytest.raises(ValueError):
        seq_flow.route_log_violations("[INFO DRT-0165] Start pin access.\n")


def test_slacks_read_by_check_and_corner_in_any_order():
    text = "noise\nslack hold fast 0.1812\nslack setup slow 791.25\nslack setup fast 795.5\nslack hold slow 0.42\n"
    found = seq_flow.slacks(text)
    assert found["setup", "slow"] == 791.25
    assert found["hold", "fast"] == 0.1812
    swapped = "slack setup slow -0.5\nslack hold slow 0.42\nslack hold fast -0.03\nslack setup fast 795.5\n"
    found = seq_flow.slacks(swapped)
    assert found["setup", "slow"] == -0.5
    assert found["hold", "fast"] == -0.03


@pytest.mark.parametrize("text", ["slack setup slow 791.2\nslack hold fast 0.18\nslack setup fast 795.5\n",
                                  "slack setup slow 1e+30\nslack hold fast 0.18\nslack setup fast 795.5\n"
                                  "slack hold slow 0.4\n",
                                  "slack setup slow inf\nslack hold fast 0.18\nslack setup fast 795.5\n"
                                  "slack hold slow 0.4\n"])
def test_slacks_refuse_missing_or_untimed_lines(text):
    with pytest.raises(ValueError):
        seq_flow.slacks(text)


def test_flow_fails_without_a_figure_when_make_fails(tmp_path):
    empty = tmp_path / "no_flow"
    empty.mkdir()
    folder = tmp_path / "run"
    folder.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "flow/seq_flow.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, FLOW_HOME=str(empty), SIGNOFF_DIR=str(folder)))
    assert result.returncode != 0
    assert " = " not in result.stdout


# ------------------------------------------------------------------------------
# Rest, period and guard
# ------------------------------------------------------------------------------

ROWS = {"SHORT": "1100000", "SLEEP": "1100010", "WAKE": "1100001", "ARM1": "1010001", "BYPASS1": "1010101",
        "PHASE1": "0110101", "TAIL1": "0110001", "GAP": "0100001", "ARM2": "0101001", "BYPASS2": "0101101",
        "PHASE2": "1001101", "TAIL2": "1001001"}


def pulse(width=2, gap=0):
    names = ["ARM1", "BYPASS1"] + ["PHASE1"] * width + ["TAIL1"] + ["GAP"] * (gap + 1) \
        + ["ARM2", "BYPASS2"] + ["PHASE2"] * width + ["TAIL2"]
    return names


def trace_of(*names):
    return [f"000000 0 {ROWS[name]}" for name in names]


def steady(trace, reset_at=()):
    return [seq_bench.Inputs(rst_n=0 if k in reset_at else 1) for k in range(len(trace))]


def test_rest_counts_shorted_rows_through_sleep_and_wake():
    names = pulse() + ["SHORT"] * 3 + ["SLEEP"] * 20 + ["WAKE"] * 10 + pulse()
    trace = trace_of(*names)
    assert seq_bench.rests(trace, steady(trace)) == [33]


def test_rest_takes_each_gap_and_skips_one_across_a_reset():
    names = pulse() + ["SHORT"] * 40 + pulse() + ["SHORT"] * 33 + pulse() + ["SHORT"] * 5 + pulse()
    trace = trace_of(*names)
    assert seq_bench.rests(trace, steady(trace)) == [40, 33, 5]
    cut = len(pulse()) * 3 + 40 + 33 + 2
    assert seq_bench.rests(trace, steady(trace, reset_at={cut})) == [40, 33]


def test_rest_minimum_in_either_order():
    first = trace_of(*(pulse() + ["SHORT"] * 31 + pulse() + ["SHORT"] * 45 + pulse()))
    second = trace_of(*(pulse() + ["SHORT"] * 45 + pulse() + ["SHORT"] * 31 + pulse()))
    assert min(seq_bench.rests(first, steady(first))) == 31
    assert min(seq_bench.rests(second, steady(second))) == 31


def test_rest_refuses_a_trace_with_one_pulse():
    trace = trace_of(*(["SHORT"] * 4 + pulse() + ["SHORT"] * 40))
    with pytest.raises(RuntimeError):
        seq_bench.rests(trace, steady(trace))
    with pytest.raises(RuntimeError):
        seq_bench.rests([], [])


def test_period_margin_against_2w_plus_g_plus_39():
    exact = trace_of(*(pulse(width=5, gap=3) + ["SHORT"] * 32 + pulse(width=5, gap=3)))
    assert seq_bench.period_margins(exact, steady(exact)) == [0]
    short = trace_of(*(pulse(width=5, gap=3) + ["SHORT"] * 30 + pulse(width=5, gap=3)))
    assert seq_bench.period_margins(short, steady(short)) == [-2]
    both = trace_of(*(pulse(width=1) + ["SHORT"] * 40 + pulse(width=9, gap=7) + ["SHORT"] * 31 + pulse()))
    assert seq_bench.period_margins(both, steady(both)) == [8, -1]
    with pytest.raises(RuntimeError):
        seq_bench.period_margins(trace_of(*pulse()), steady(trace_of(*pulse())))


def test_guard_passes_the_table_and_counts_each_bad_edge():
    trace = trace_of(*(["SHORT"] * 2 + pulse(width=3, gap=1) + ["SHORT"] * 2))
    assert seq_bench.guard_violations(trace, steady(trace)) == 0
    early = trace_of("SHORT", "BYPASS1", "PHASE1", "ARM2")
    assert seq_bench.guard_violations(early, steady(early)) == 2
    swap = trace_of("BYPASS1", "TAIL1")
    assert seq_bench.guard_violations(swap, steady(swap)) == 1
    assert seq_bench.guard_violations(swap, steady(swap, reset_at={1})) == 0


def test_bench_rest_row_sees_the_rest_cleared_outside_short(tmp_path):
    rtl = mutated(tmp_path, "                rest <= 6'd1;\n            else if (!rested)",
                  "                rest <= 6'd1;\n            else if (state != SHORT)\n"
                  "                rest <= 6'd32;\n            else if (!rested)")
    code, values = figures(tmp_path, ROOT / "sim/seq_bench.py", "--rtl", *rtl)
    assert code == 0
    assert values["rest_cycles_min"] < 32
    assert values["period_margin_min"] < 0


# ------------------------------------------------------------------------------
# Delays of the routed netlist
# ------------------------------------------------------------------------------

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "tp_seq")
 (DIVIDER .)
 (VOLTAGE 1.950::1.950)
 (PROCESS "1.000::1.000")
 (TEMPERATURE -40.000::-40.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "tp_seq")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT width[0] hold114.A (0.000::0.000) (0.000::0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__buf_1")
  (INSTANCE hold114)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT hold114.X _352_.A (0.001::0.002) (0.001::0.002))
    (IOPATH A X (0.121::0.356) (0.125::0.402))
   )
  )
 )
)
"""


def test_corner_delays_take_min_at_fast_and_max_at_slow():
    fast = seq_flow.corner_delays(SDF, "fast")
    slow = seq_flow.corner_delays(SDF, "slow")
    assert "(IOPATH A X (0.121:0.121:0.356) (0.125:0.125:0.402))" in fast
    assert "(IOPATH A X (0.121:0.356:0.356) (0.125:0.402:0.402))" in slow


def test_corner_delays_drop_what_icarus_cannot_read():
    fast = seq_flow.corner_delays(SDF, "fast")
    for text in ("INTERCONNECT", "VOLTAGE", "PROCESS", "TEMPERATURE", '(CELLTYPE "tp_seq")'):
        assert text not in fast
    assert '(INSTANCE hold114)' in fast


def test_corner_delays_refuse_an_sdf_without_cell_delays():
    with pytest.raises(ValueError):
        seq_flow.corner_delays(SDF.replace("IOPATH", "COND"), "fast")
    with pytest.raises(ValueError):
        seq_flow.corner_delays("", "slow")
