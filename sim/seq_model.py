# ------------------------------------------------------------------------------
# seq_model.py  Reference model and Icarus runner of the pulse sequencer
# ------------------------------------------------------------------------------

import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "tp_seq.sv", ROOT / "rtl" / "dlclkp_model.sv"]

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
        raise RuntimeError(f"the model never reached {NAMES[row]}")

    def simulate(self, folder, sources):
        cycles = len(self.inputs)
        (folder / "stimulus.hex").write_text("".join(f"{i.word():08x}\n" for i in self.inputs + [Inputs()]))
        (folder / "tb.sv").write_text(TESTBENCH % {"cycles": cycles})
        for command in (["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb", "-o", "tb.vvp",
                         "tb.sv", *map(str, sources)],
                        ["vvp", "-n", "tb.vvp"]):
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            if result.returncode:
                raise RuntimeError(f"{command[0]} failed: {result.stdout}{result.stderr}")
        return read_trace(folder / "trace.txt", cycles)


def read_trace(path, cycles):
    """The first cycles rows of a trace, refused when short or not in the row format."""
    lines = path.read_text().split("\n")[:cycles]
    if len(lines) < cycles or lines[-1] == "":
        raise RuntimeError(f"{path} holds fewer than {cycles} rows")
    for number, line in enumerate(lines):
        fields = line.split()
        if [len(text) for text in fields] != [6, 1, 7] or set(line) - set("01xzXZ "):
            raise RuntimeError(f"{path} row {number} is not a trace row: {line!r}")
    return lines


def started(run):
    run.cycle(3, rst_n=0)
    run.cycle(rst_n=1)
    run.until(SHORT)
    return run
