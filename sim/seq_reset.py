# ------------------------------------------------------------------------------
# seq_reset.py  Unknown sequencer outputs after reset, RTL and kit cells
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from seq_bench import reset_in_every_state
from seq_model import ROOT, RTL, Run, started

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST = ROOT / "build/seq/tp_seq_cells.v"
OUTPUTS = [f"d[{bit}]" for bit in range(5, -1, -1)] + ["rng", "sp1", "sp2", "sn1", "sn2", "en", "pd", "busy"]


def stimulus():
    run = Run()
    run.cycle(3, rst_n=0)
    run.cycle(rst_n=1)
    reset_in_every_state(started(run))
    return run


def unknown(trace):
    """Output names that are X or Z in any row."""
    found = set()
    for line in trace:
        for name, value in zip(OUTPUTS, line.replace(" ", "")):
            if value in "xzXZ":
                found.add(name)
    return sorted(found, key=OUTPUTS.index)


def gate_sources():
    subprocess.run(["make", "-f", "mk/seq.mk", "build/seq/tp_seq_cells.json"], cwd=ROOT, check=True,
                   stdout=sys.stderr)
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", NETLIST]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise RuntimeError(f"missing {' '.join(missing)}")
    return sources


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="seq_reset_"))
    total = 0
    for view, sources in (("rtl", [path.resolve() for path in arguments.rtl]), ("gates", gate_sources())):
        (folder / view).mkdir(exist_ok=True)
        run = stimulus()
        names = unknown(run.simulate(folder / view, sources))
        if names:
            print(f"{view}: unknown {' '.join(names)}", file=sys.stderr)
        print(f"unknown_{view} = {len(names)}")
        total += len(names)

    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
