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
    environment.update(SEQ_RESULTS=str(results), SEQ_SDC=str(DESIGN / "constraint.sdc"),
                       SLOW_LIB_FILES=libraries + "ss_100C_1v60.lib", FAST_LIB_FILES=libraries + "ff_n40C_1v95.lib")
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(DESIGN / "slack.tcl")],
        logs / "slack.log", environment)

    # An empty report also follows a router that stopped early, so the log must agree
    violations = router_violations(report.read_text())
    logged = route_log_violations(route_log.read_text())
    if logged != violations:
        sys.exit(f"{report} lists {violations} violations and {route_log} gives {logged}")
    slack = slacks((logs / "slack.log").read_text())

    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {slack['setup', 'slow']:.4f}")
    print(f"hold_slack_ns = {slack['hold', 'fast']:.4f}")
    print(f"setup_slack_fast_ns = {slack['setup', 'fast']:.4f}")
    print(f"hold_slack_slow_ns = {slack['hold', 'slow']:.4f}")


if __name__ == "__main__":
    main()
