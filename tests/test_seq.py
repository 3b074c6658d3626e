# ------------------------------------------------------------------------------
# test_seq.py  Icarus checks of the pulse sequencer RTL
# ------------------------------------------------------------------------------

import os
import random
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "tp_seq.sv", ROOT / "rtl" / "dlclkp_model.sv"]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# ------------------------------------------------------------------------------
# Output rows {sp1 sp2 sn1 sn2 en pd busy}
# ------------------------------------------------------------------------------

SLEEP   = "1100010"
WAKE    = "1100001"
SHORT   = "1100000"
ARM1    = "1010001"
BYPASS1 = "1010101"
PHASE1  = "0110101"
TAIL1   = "0110001"
GAP     = "0100001"
ARM2    = "0101001"
BYPASS2 = "0101101"
PHASE2  = "1001101"
TAIL2   = "1001001"

NAMES = {SLEEP: "SLEEP", WAKE: "WAKE", SHORT: "SHORT", ARM1: "ARM1", BYPASS1: "BYPASS1",
         PHASE1: "PHASE1", TAIL1: "TAIL1", GAP: "GAP", ARM2: "ARM2", BYPASS2: "BYPASS2",
         PHASE2: "PHASE2", TAIL2: "TAIL2"}

WAKE_CYCLES = 4
WIDTH_MAX = 100
REST_CYCLES = 32

TESTBENCH = """
`timescale 1ns / 1ps
module tb;
    logic       clk = 1'b0;
    logic       rst_n, fire, pd_req, range;
    logic [5:0] code;
    logic [7:0] width, gap;
    wire  [5:0] d;
    wire        rng, en, sp1, sp2, sn1, sn2, pd, busy;
    logic [31:0] stimulus [0:%(cycles)d];
    integer     k, trace;

    tp_seq dut (.*);

    always #500 clk = ~clk;

    initial begin
        $readmemh("stimulus.hex", stimulus);
        trace = $fopen("trace.txt", "w");
        {rst_n, fire, pd_req, range, code, width, gap} = stimulus[0][25:0];
        for (k = 0; k < %(cycles)d; k = k + 1) begin
            @(negedge clk);
            $fdisplay(trace, "%%b %%b %%b%%b%%b%%b%%b%%b%%b", d, rng, sp1, sp2, sn1, sn2, en, pd, busy);
            {rst_n, fire, pd_req, range, code, width, gap} = stimulus[k + 1][25:0];
        end
        $fclose(trace);
        $finish;
    end
endmodule
"""

# ------------------------------------------------------------------------------
# Stimulus and reference model
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Inputs:
    rst_n: int = 1
    fire: int = 0
    pd_req: int = 0
    range: int = 0
    code: int = 0
    width: int = 0
    gap: int = 0

    def word(self):
        return (self.rst_n << 25 | self.fire << 24 | self.pd_req << 23 | self.range << 22
                | self.code << 16 | self.width << 8 | self.gap)


@dataclass
class Model:
    """The sequence as a queue of output rows, written from the state table."""

    state: str = SLEEP
    acknowledge: bool = False
    pending: bool = False
    queue: list = field(default_factory=list)
    d: int = 0
    rng: int = 0
    width: int = 0
    gap: int = 0
    reset_sync: tuple = (0, 0)
    pd_first: int = 1
    pd_sync: int = 1
    rest: int = 0

    def reset(self):
        self.__init__()

    def take(self, inputs):
        self.d, self.rng = inputs.code, inputs.range
        self.width, self.gap = min(inputs.width, WIDTH_MAX), inputs.gap
        return inputs.width != 0

    def pulse(self):
        return ([ARM1, BYPASS1] + [PHASE1] * self.width + [TAIL1] + [GAP] * (self.gap + 1)
                + [ARM2, BYPASS2] + [PHASE2] * self.width + [TAIL2])

    def clock(self, inputs):
        if not inputs.rst_n:
            self.reset()
            return
        if self.reset_sync[1]:
            if not (self.state == SLEEP and self.pd_sync):
                self.advance(inputs)
            self.pd_sync, self.pd_first = self.pd_first, inputs.pd_req
        self.reset_sync = (1, self.reset_sync[0])

    def advance(self, inputs):
        fire, state = inputs.fire, self.state
        if state == SLEEP:
            self.state, self.queue = WAKE, [WAKE] * (WAKE_CYCLES - 1)
            if fire and self.take(inputs):
                self.pending = True
        elif state == WAKE and self.acknowledge:
            self.state, self.acknowledge = SHORT, False
        elif state == WAKE:
            if fire and not self.pending and self.take(inputs):
                self.pending = True
            if self.queue:
                self.state = self.queue.pop(0)
            elif self.pending:
                self.pending, self.queue = False, self.pulse()
                self.state = self.queue.pop(0)
            else:
                self.state = SHORT
        elif state == SHORT:
            if self.pd_sync:
                self.state, self.rest = SLEEP, 0
            elif self.rest:
                self.rest -= 1
            elif fire and self.take(inputs):
                self.queue = self.pulse()
                self.state = self.queue.pop(0)
            elif fire:
                self.state, self.acknowledge = WAKE, True
        else:
            self.state = self.queue.pop(0) if self.queue else SHORT
            if self.state == SHORT:
                self.rest = REST_CYCLES - 1

    def row(self):
        return f"{self.d:06b} {self.rng} {self.state}"


class User:
    """Raises FIRE with its settings and holds them over at least one clock edge and until BUSY is seen high."""

    def __init__(self):
        self.request = None
        self.driven = False
        self.served = []

    def fire(self, inputs):
        self.request, self.driven = inputs, False

    def drive(self, base, busy):
        if self.request is not None and self.driven and busy:
            self.served.append(self.request)
            self.request = None
        if self.request is not None:
            self.driven = True
        if self.request is None:
            return base
        return replace(base, fire=1, code=self.request.code, range=self.request.range,
                       width=self.request.width, gap=self.request.gap)


class Run:
    """Builds stimulus cycle by cycle against the model, then runs it in Icarus."""

    def __init__(self):
        self.model = Model()
        self.user = User()
        self.inputs = []
        self.expected = []
        self.base = Inputs(rst_n=0)

    def cycle(self, count=1, **changes):
        self.base = replace(self.base, **changes)
        for _ in range(count):
            busy = self.model.state[-1] == "1"
            inputs = self.user.drive(self.base, busy)
            self.inputs.append(inputs)
            self.model.clock(inputs)
            self.expected.append(self.model.row())

    def until(self, row, limit=2000, **changes):
        for _ in range(limit):
            if self.model.state == row:
                return
            self.cycle(**changes)
        raise AssertionError(f"the model never reached {NAMES[row]}")

    def simulate(self, folder, sources):
        cycles = len(self.inputs)
        (folder / "stimulus.hex").write_text("".join(f"{i.word():08x}\n" for i in self.inputs + [Inputs()]))
        (folder / "tb.sv").write_text(TESTBENCH % {"cycles": cycles})
        subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb", "-o", "tb.vvp", "tb.sv",
                        *map(str, sources)],
                       cwd=folder, check=True, capture_output=True, text=True)
        subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, capture_output=True, text=True)
        trace = (folder / "trace.txt").read_text().split("\n")[:cycles]
        assert len(trace) == cycles, "the testbench wrote a short trace"
        return trace


def started(run):
    run.cycle(3, rst_n=0)
    run.cycle(rst_n=1)
    run.until(SHORT)
    return run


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
