# ------------------------------------------------------------------------------
# seq_flow.py  Stock OpenROAD flow run and figures of tp_seq
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "tp_seq"
WORK = ROOT / "build" / "seq_flow"
CORES = 2
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
LAUNCHES_NS = (0, 200)

sys.path.insert(0, str(ROOT / "sim"))
import seq_bench  # noqa: E402
from seq_model import Inputs, read_trace, run_icarus, testbench  # noqa: E402


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------

def router_violations(text):
    """Violations listed in a detailed-route DRC report; an empty report is clean."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ValueError("the detailed-route report holds text but no violation entries")
    return count


def route_log_violations(text):
    """The detailed router's last violation count in its log."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ValueError("the detailed-route log gives no violation count")
    return int(counts[-1])


def slacks(text):
    """Worst slack in ns by (check, corner) from the lines that slack.tcl prints."""
    found = {}
    for check, corner, value in re.findall(r"^slack (setup|hold) (slow|fast) (\S+)\s*$", text, re.MULTILINE):
        number = float(value)
        # OpenSTA reports an unconstrained design as a huge or infinite slack
        if not math.isfinite(number) or abs(number) > 1e6:
            raise ValueError(f"{check} slack at {corner} is {value}, so no path was timed")
        found[check, corner] = number
    wanted = {(check, corner) for check in ("setup", "hold") for corner in ("slow", "fast")}
    if set(found) != wanted:
        raise ValueError(f"slack lines missing: {sorted(wanted - set(found))}")
    return found


def corner_delays(text, corner):
    """The SDF for Icarus: typical taken as min at fast and max at slow, and no INTERCONNECT.

    Icarus stops reading at the bus-bit port names of OpenSTA's INTERCONNECT
    entries and at header triples with no typical value, so both are left
    out. The wire delays are at most some tens of ps, and the flow's slacks
    still count them.
    """
    pick = r"(\1:\1:\2)" if corner == "fast" else r"(\1:\2:\2)"
    dropped = ("(INTERCONNECT ", "(VOLTAGE ", "(PROCESS ", "(TEMPERATURE ")
    kept = "".join(line for line in text.splitlines(keepends=True) if not line.lstrip().startswith(dropped))
    kept = re.sub(r"\(CELL\s*\(CELLTYPE \"tp_seq\"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)\s*",
                  "", kept)
    filled, count = re.subn(r"\(([-0-9.]+)::([-0-9.]+)\)", pick, kept)
    if not re.search(r"\(IOPATH ", kept) or count == 0:
        raise ValueError(f"the {corner} SDF holds no cell delays")
    return filled


# ------------------------------------------------------------------------------
# Timed simulation of the routed netlist
# ------------------------------------------------------------------------------
# The synchronous inputs change LAUNCH ns after the clock edge at the port, as
# the host launches them, and RST_N at the falling edge as in the bench. Icarus
# ignores timing checks, so a hold or setup fault shows only as a wrong
# capture against the reference model.

def timed_failures(folder, netlist, sdf, launch, bench):
    folder.mkdir(parents=True, exist_ok=True)
    cycles = len(bench.inputs)
    (folder / "stimulus.hex").write_text("".join(f"{i.word():08x}\n" for i in bench.inputs + [Inputs()]))
    (folder / "tb.sv").write_text(testbench(cycles, sdf=sdf, launch=launch))
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", netlist]
    try:
        output = run_icarus(folder, sources, flags=("-gspecify",))
    except RuntimeError as error:
        (folder / "icarus.log").write_text(str(error))
        sys.exit(f"Icarus failed on the routed netlist, see {folder}")
    (folder / "icarus.log").write_text(output)
    if "SDF ERROR" in output:
        sys.exit(f"Icarus did not read all of {sdf}, see {folder}")
    trace = read_trace(folder / "trace.txt", cycles)
    return len(seq_bench.mismatches(trace, bench.expected))


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode:
        sys.exit(f"{command[0]} failed with code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, default=WORK)
    work = parser.parse_args().work.resolve()

    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    flow_home = Path(environment["FLOW_HOME"])
    logs = Path(environment.get("SIGNOFF_DIR") or work)

    # Start from an empty work area so that no stale stage is reused
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs.mkdir(parents=True, exist_ok=True)

    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], logs / "flow.log", environment)

    results = work / "results/sky130hd/tp_seq/base"
    report = work / "reports/sky130hd/tp_seq/base/5_route_drc.rpt"
    route_log = work / "logs/sky130hd/tp_seq/base/5_2_route.log"
    for path in (report, route_log, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            sys.exit(f"missing {path}")

    # Slack from the routed database, one corner at a time
    libraries = environment["PDK_ROOT"] + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__"
    environment.update(SEQ_RESULTS=str(results), SEQ_SDC=str(DESIGN / "constraint.sdc"), SEQ_SDF_DIR=str(logs),
                       SLOW_LIB_FILES=libraries + "ss_100C_1v60.lib", FAST_LIB_FILES=libraries + "ff_n40C_1v95.lib")
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(DESIGN / "slack.tcl")],
        logs / "slack.log", environment)

    # An empty report also follows a router that stopped early, so the log must agree
    violations = router_violations(report.read_text())
    logged = route_log_violations(route_log.read_text())
    if logged != violations:
        sys.exit(f"{report} lists {violations} violations and {route_log} gives {logged}")
    slack = slacks((logs / "slack.log").read_text())

    # Routed netlist against the reference model, each corner and launch time
    stimulus = seq_bench.stimulus()
    failures = 0
    for corner in ("slow", "fast"):
        sdf = logs / f"tp_seq_{corner}_filled.sdf"
        sdf.write_text(corner_delays((logs / f"tp_seq_{corner}.sdf").read_text(), corner))
        for launch in LAUNCHES_NS:
            found = timed_failures(logs / f"timed_{corner}_{launch}", results / "6_final.v", sdf, launch, stimulus)
            print(f"routed_failures_{corner}_{launch}ns = {found}")
            failures += found

    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {slack['setup', 'slow']:.4f}")
    print(f"hold_slack_ns = {slack['hold', 'fast']:.4f}")
    print(f"setup_slack_fast_ns = {slack['setup', 'fast']:.4f}")
    print(f"hold_slack_slow_ns = {slack['hold', 'slow']:.4f}")
    print(f"routed_cycles = {len(stimulus.inputs)}")
    print(f"routed_failures = {failures}")


if __name__ == "__main__":
    main()
