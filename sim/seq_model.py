# ------------------------------------------------------------------------------
# seq_model.py  Reference model and Icarus runner of the pulse sequencer
# ------------------------------------------------------------------------------
# Written from the state and switch table and the cycle rules of
# doc/datasheet.rst, section 5, and the README's section 3 tables. It keeps
# states by name and counts cycles and shorted cycles as those rules do, and
# knows nothing of the RTL's encodings, flags or counters.

import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "tp_seq.sv", ROOT / "rtl" / "dlclkp_model.sv"]

# ------------------------------------------------------------------------------
# State and switch table
# ------------------------------------------------------------------------------

TABLE = """
SLEEP    on   on   off  off  0
WAKE     on   on   off  off  0
SHORT    on   on   off  off  0
ARM1     on   off  on   off  0
BYPASS1  on   off  on   off  1
PHASE1   off  on   on   off  1
TAIL1    off  on   on   off  0
GAP      off  on   off  off  0
ARM2     off  on   off  on   0
BYPASS2  off  on   off  on   1
PHASE2   on   off  off  on   1
TAIL2    on   off  off  on   0
"""

WAKE_CYCLES = 4
WIDTH_MAX   = 100
REST_CYCLES = 32
SYNC_EDGES  = 2

PULSE_STATES = ["ARM1", "BYPASS1", "PHASE1", "TAIL1", "GAP", "ARM2", "BYPASS2", "PHASE2", "TAIL2"]
SHORTED      = {"SLEEP", "WAKE", "SHORT"}


def switch_rows():
    """Trace rows {sp1 sp2 sn1 sn2 en pd busy} of each state, BUSY as in the port table."""
    rows = {}
    for line in TABLE.strip().splitlines():
        name, *switches, enable = line.split()
        bits = "".join("1" if switch == "on" else "0" for switch in switches) + enable
        pd = "1" if name == "SLEEP" else "0"
        busy = "0" if name in ("SLEEP", "SHORT") else "1"
        rows[name] = bits + pd + busy
    return rows


ROWS = switch_rows()
NAMES = {row: name for name, row in ROWS.items()}

SLEEP, WAKE, SHORT = ROWS["SLEEP"], ROWS["WAKE"], ROWS["SHORT"]
ARM1, BYPASS1, PHASE1, TAIL1, GAP = (ROWS[name] for name in PULSE_STATES[:5])
ARM2, BYPASS2, PHASE2, TAIL2 = (ROWS[name] for name in PULSE_STATES[5:])

def run_icarus(folder, sources, flags=("-DFUNCTIONAL", "-DUNIT_DELAY=#1")):
    """Compile tb.sv in folder with the sources and run it; the output of both steps."""
    output = ""
    for command in (["iverilog", "-g2012", *flags, "-s", "tb", "-o", "tb.vvp", "tb.sv", *map(str, sources)],
                    ["vvp", "-n", "tb.vvp"]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output += result.stdout + result.stderr
        if result.returncode:
            raise RuntimeError(f"{command[0]} failed: {result.stdout}{result.stderr}")
    return output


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
%(annotate)s
    always #500 clk = ~clk;

    initial begin
        $readmemh("stimulus.hex", stimulus);
        trace = $fopen("trace.txt", "w");
        {rst_n, fire, pd_req, range, code, width, gap} = stimulus[0][25:0];
        for (k = 0; k < %(cycles)d; k = k + 1) begin
%(cycle)s
        end
        $fclose(trace);
        $finish;
    end
endmodule
"""

TRACE = '            $fdisplay(trace, "%b %b %b%b%b%b%b%b%b", d, rng, sp1, sp2, sn1, sn2, en, pd, busy);'


def testbench(cycles, sdf=None, launch=None):
    """The bench around tp_seq: all inputs change at the falling edge, or,
    with a launch time in ns, the synchronous ones that long after the
    rising edge and RST_N at the falling edge, with the delays of an SDF."""
    if launch is None:
        cycle = ["            @(negedge clk);", TRACE,
                 "            {rst_n, fire, pd_req, range, code, width, gap} = stimulus[k + 1][25:0];"]
    else:
        cycle = ["            @(posedge clk);",
                 f"            #({launch}) {{fire, pd_req, range, code, width, gap}} = stimulus[k + 1][24:0];",
                 "            @(negedge clk);", TRACE,
                 "            rst_n = stimulus[k + 1][25];"]
    annotate = f'\n    initial $sdf_annotate("{sdf}", dut);\n' if sdf else ""
    return TESTBENCH % {"cycles": cycles, "annotate": annotate, "cycle": "\n".join(cycle)}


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
    """One rising edge of CLK per call of clock(), with the inputs that edge samples."""

    state: str = "SLEEP"
    cycles: int = 1
    acknowledge: bool = False
    pending: bool = False
    shorted: int = None
    code: int = 0
    range: int = 0
    width: int = 0
    gap: int = 0
    released_edges: int = 0
    pd_samples: list = field(default_factory=lambda: [1] * SYNC_EDGES)

    def reset(self):
        self.__init__()

    # Settings and rest
    def take(self, inputs):
        self.code, self.range = inputs.code, inputs.range
        self.width, self.gap = min(inputs.width, WIDTH_MAX), inputs.gap
        return self.width > 0

    def rested(self):
        return self.shorted is None or self.shorted >= REST_CYCLES

    def length(self, state):
        return {"PHASE1": self.width, "PHASE2": self.width, "GAP": self.gap + 1}.get(state, 1)

    # One edge
    def clock(self, inputs):
        if not inputs.rst_n:
            self.reset()
            return
        if self.released_edges < SYNC_EDGES:
            self.released_edges += 1
            return
        pd = self.pd_samples[0]
        self.pd_samples = self.pd_samples[1:] + [inputs.pd_req]
        before = self.state
        after = self.next_state(inputs, pd)
        self.cycles = self.cycles + 1 if after == before else 1
        if before == "TAIL2":
            self.shorted = 1
        elif self.shorted is not None and after in SHORTED:
            self.shorted += 1
        self.state = after

    def next_state(self, inputs, pd):
        state, fire = self.state, inputs.fire
        if state == "SLEEP":
            if pd:
                return "SLEEP"
            if fire and self.take(inputs):
                self.pending = True
            return "WAKE"
        if state == "WAKE":
            if fire and not self.pending and self.take(inputs):
                self.pending = True
            if self.cycles < WAKE_CYCLES:
                return "WAKE"
            if not self.pending:
                return "SHORT"
            if not self.rested():
                return "WAKE"
            self.pending = False
            return "ARM1"
        if state == "SHORT" and self.acknowledge:
            self.acknowledge = False
            return "SHORT"
        if state == "SHORT":
            if pd:
                return "SLEEP"
            if not (fire and self.rested()):
                return "SHORT"
            if self.take(inputs):
                return "ARM1"
            self.acknowledge = True
            return "SHORT"
        if self.cycles < self.length(state):
            return state
        if state == "TAIL2":
            return "SHORT"
        return PULSE_STATES[PULSE_STATES.index(state) + 1]

    def outputs(self):
        row = ROWS[self.state]
        return row[:-1] + "1" if self.acknowledge else row

    def row(self):
        return f"{self.code:06b} {self.range} {self.outputs()}"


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
            busy = self.model.outputs()[-1] == "1"
            inputs = self.user.drive(self.base, busy)
            self.inputs.append(inputs)
            self.model.clock(inputs)
            self.expected.append(self.model.row())

    def until(self, row, limit=2000, **changes):
        for _ in range(limit):
            if self.model.outputs() == row:
                return
            self.cycle(**changes)
        raise RuntimeError(f"the model never reached {NAMES[row]}")

    def simulate(self, folder, sources):
        cycles = len(self.inputs)
        (folder / "stimulus.hex").write_text("".join(f"{i.word():08x}\n" for i in self.inputs + [Inputs()]))
        (folder / "tb.sv").write_text(testbench(cycles))
        run_icarus(folder, sources)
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
