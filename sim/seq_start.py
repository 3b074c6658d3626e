# ------------------------------------------------------------------------------
# seq_start.py  Sequencer started from every flop state without reset
# ------------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile
from pathlib import Path

from seq_model import RTL, run_icarus
from seq_reset import gate_sources

# ------------------------------------------------------------------------------
# Start states
# ------------------------------------------------------------------------------
# Every 7-bit state code, against counts and latched widths at 0, just under,
# at and past the 100-cycle clamp, and the largest. The rest and the flags
# take every pair of their values with each state code, and the gap its three
# values in turn.

STATE_BITS = 7
COUNTS = [0, 99, 100, 101, 255]
WIDTHS = [0, 100, 101, 127]
GAPS   = [0, 1, 255]
RESTS  = [0, 31, 32, 63]
FLAGS  = [0b0000, 0b1111, 0b0101, 0b1010]
INPUTS = [(0, 0), (1, 0)]

# With FIRE low nothing leaves SHORT, and SLEEP is left within the two
# synchroniser cycles, so a start ends once SHORT or SLEEP has held for QUIET
# cycles. LONGEST covers a full WAKE wait, a 255 gap and two 100-cycle phases.
LONGEST = 600
QUIET   = 8

# Registers as (RTL name, width, gate-netlist net of each bit from the MSB,
# clocked by the gated clock)
REGISTERS = [
    ("state", 7, ["sp1", "sp2", "sn1", "sn2", "en", "pd", "busy"], True),
    ("count", 8, None, True),
    ("width_latched", 7, None, True),
    ("gap_latched", 8, None, True),
    ("rest", 6, ["rested"] + [f"rest[{bit}]" for bit in range(4, -1, -1)], True),
    ("pending", 1, None, True),
    ("acknowledge", 1, None, True),
    ("pd_first", 1, None, False),
    ("pd_sync", 1, None, False),
    ("reset_sync", 2, ["reset_n", "reset_sync[0]"], False),
    ("d", 6, None, True),
    ("rng", 1, None, True),
]


def starts():
    """Start tuples: state, count, width, gap, rest, flags, then PD_REQ and FIRE held through the run."""
    found = []
    for pd_req, fire in INPUTS:
        for state in range(1 << STATE_BITS):
            for index, (count, width) in enumerate((count, width) for count in COUNTS for width in WIDTHS):
                rest = RESTS[index % len(RESTS)]
                flags = FLAGS[index // len(RESTS) % len(FLAGS)]
                found.append((state, count, width, GAPS[index % len(GAPS)], rest, flags, pd_req, fire))
    return found


def word(start):
    state, count, width, gap, rest, flags, pd_req, fire = start
    return (state << 40 | count << 32 | width << 24 | gap << 16 | rest << 8 | flags << 4 | pd_req << 1 | fire)


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

TESTBENCH = """
`timescale 1ns / 1ps
module tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1, fire = 1'b0, pd_req = 1'b0, range = 1'b1;
    logic [5:0]  code = 6'd63;
    logic [7:0]  width = 8'd255, gap = 8'd255;
    wire  [5:0]  d;
    wire         rng, en, sp1, sp2, sn1, sn2, pd, busy;
    logic [63:0] table_of_starts [0:%(starts)d];
    logic [63:0] start;
    logic [6:0]  row;
    integer      s, k, quiet, trace, en_run, en_max, load_run, load_max;
    logic        held = 1'b0;

    tp_seq dut (.*);

    always #500 clk = ~clk;
%(hold)s

    task sample;
        begin
            row = {sp1, sp2, sn1, sn2, en, pd, busy};
            en_run = (en === 1'b1) ? en_run + 1 : 0;
            load_run = ((sn1 === 1'b1 && sp1 !== 1'b1) || (sn2 === 1'b1 && sp2 !== 1'b1)) ? load_run + 1 : 0;
            if (en_run > en_max) en_max = en_run;
            if (load_run > load_max) load_max = load_run;
            quiet = (row === 7'b1100000 || row === 7'b1100010) ? quiet + 1 : 0;
        end
    endtask

    initial begin
        $readmemh("starts.hex", table_of_starts);
        trace = $fopen("starts.txt", "w");
        for (s = 0; s < %(starts)d; s = s + 1) begin
            start = table_of_starts[s];
            @(negedge clk);
            {pd_req, fire} = start[1:0];
%(set)s
            en_run = 0; en_max = 0; load_run = 0; load_max = 0; quiet = 0;
            #10 sample;
            held = 1'b1;
            @(posedge clk);
            #100;
%(release)s
            for (k = 1; k < %(longest)d && quiet < %(quiet)d; k = k + 1) begin
                @(negedge clk);
                sample;
            end
            $fdisplay(trace, "%%0d %%0d %%0d %%0d %%b %%b %%b", s, k, en_max, load_max, d, rng, row);
        end
        $fclose(trace);
        $finish;
    end
endmodule
"""

FIELDS = {"state": (46, 40), "count": (39, 32), "width_latched": (30, 24), "gap_latched": (23, 16),
          "rest": (13, 8), "pending": (7, 7), "acknowledge": (6, 6), "pd_first": (5, 5), "pd_sync": (4, 4)}
FIXED = {"reset_sync": "2'b11", "d": "6'b101010", "rng": "1'b1"}


def source(name):
    if name in FIXED:
        return FIXED[name]
    high, low = FIELDS[name]
    return f"start[{high}:{low}]"


# A forced flop output of the kit cells falls back to the cell's own state on
# release, so each force is held until that flop's clock has stored the value.
# The flops behind the clock gate are released only after the gated clock's
# first edge, which a start in SLEEP may never give.
HOLD = """
    always @(posedge dut.gated_clk)
        if (held) begin
            #100;
%s
            held = 1'b0;
        end
"""


def testbench(view, count):
    lines, releases, gated = [], [], []
    for name, width, nets, behind_gate in REGISTERS:
        value = source(name)
        if view == "rtl":
            lines.append(f"            dut.{name} = {value};")
            continue
        if nets is None and width == 1:
            nets = [name]
        elif nets is None:
            nets = [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]
        for offset, net in enumerate(nets):
            bit = width - 1 - offset
            lines.append(f"            force dut.{net} = ({value}) >> {bit};")
            (gated if behind_gate else releases).append(f"            release dut.{net};")
    hold = HOLD % "\n".join(gated) if gated else ""
    return TESTBENCH % {"starts": count, "set": "\n".join(lines), "release": "\n".join(releases),
                        "hold": hold, "longest": LONGEST, "quiet": QUIET}


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

def simulate(folder, view, sources, table):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "starts.hex").write_text("".join(f"{word(start):016x}\n" for start in table))
    (folder / "tb.sv").write_text(testbench(view, len(table)))
    run_icarus(folder, sources)
    return (folder / "starts.txt").read_text()


def results(text, count):
    """(cycles run, longest EN high, longest load path, last row) of each start, refused when incomplete."""
    found = []
    for number, line in enumerate(text.splitlines()):
        fields = line.split()
        if len(fields) != 7 or not all(field.isdigit() for field in fields[:4]) \
                or [len(field) for field in fields[4:]] != [6, 1, 7]:
            raise RuntimeError(f"line {number} of the start results is garbled: {line!r}")
        if int(fields[0]) != number:
            raise RuntimeError(f"start {number} is missing from the results")
        found.append((int(fields[1]), int(fields[2]), int(fields[3]), "".join(fields[4:])))
    if len(found) != count:
        raise RuntimeError(f"{len(found)} start results against {count} starts")
    return found


def unknown_ends(found):
    return [index for index, (_, _, _, last) in enumerate(found) if set(last) - set("01")]


def figures(found):
    return max(entry[1] for entry in found), max(entry[2] for entry in found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="seq_start_"))
    table = starts()
    worst = {"en": 0, "load": 0}
    failed = False
    for view, sources in (("rtl", [path.resolve() for path in arguments.rtl]), ("gates", gate_sources())):
        found = results(simulate(folder / view, view, sources, table), len(table))
        unknown = unknown_ends(found)
        if unknown:
            first = table[unknown[0]]
            print(f"{view}: {len(unknown)} starts end with an unknown output, the first from {first}", file=sys.stderr)
            failed = True
        enable, load = figures(found)
        print(f"en_high_cycles_{view} = {enable}")
        print(f"load_path_cycles_{view} = {load}")
        worst["en"], worst["load"] = max(worst["en"], enable), max(worst["load"], load)

    print(f"starts = {len(table)}")
    print(f"en_high_cycles_max = {worst['en']}")
    print(f"load_path_cycles_max = {worst['load']}")
    if failed:
        sys.exit("starts ended with unknown outputs")


if __name__ == "__main__":
    main()
