#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# train_bench.py  Pulse-train model fitted to transistor runs
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure      # noqa: E402
import stimulator   # noqa: E402

KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]
SHORT_WIDTH_US = 20
LOAD_OHM = 2000
PARALLEL_RUNS = 2


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def netlist_cells(netlist):
    with open(netlist) as handle:
        return {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}


def expand(path, skip, seen=()):
    """Inline every .include, leaving out the files of cells that the netlist holds."""
    if path in seen:
        raise BenchError(f"{path}: included twice")
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if os.path.splitext(os.path.basename(name))[0].lower() in skip:
                continue
            local = os.path.join(os.path.dirname(path), name)
            target = local if os.path.exists(local) else os.path.join(ROOT, name)
            if not os.path.exists(target):
                raise BenchError(f"{path}: include {name} not found")
            text.extend(expand(target, skip, seen + (path,)))
        else:
            text.append(line)
    return text


def kit_cells(header, names):
    """Subcircuits of the kit's standard cells, read from the library the header points at."""
    with open(header) as handle:
        found = re.search(r"(\S+)/libs\.tech/", handle.read())
    if not found:
        raise BenchError(f"{header}: no kit path")
    library = os.path.join(found.group(1), "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    with open(library) as handle:
        lines = handle.read().splitlines()
    text = []
    for name in names:
        start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
        if start is None:
            raise BenchError(f"{library}: no cell {name}")
        stop = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
        text.extend(lines[start:stop + 1])
    return text


def replace_control(lines, control):
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        raise BenchError("deck has no .control section")
    stop = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc")
    return lines[:start] + control.strip().splitlines() + lines[stop + 1:]


def write_deck(environment, name, bench, edit=None):
    """A run folder holding the bench with the corner's header and netlist in front."""
    folder = os.path.join(environment["SIGNOFF_DIR"], name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]

    lines = expand(os.path.join(ROOT, bench), netlist_cells(netlist))
    if edit:
        lines = edit(lines)
    body = [line.replace("$ROOT", ROOT) for line in lines[1:]]
    with open(os.path.join(folder, "kit_cells.spice"), "w") as handle:
        handle.write("\n".join(kit_cells(header, KIT_CELLS)) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}",
                                ".include kit_cells.spice"] + body) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    return folder


def run_deck(folder):
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {done.returncode}")
    return folder


# ------------------------------------------------------------------------------
# Figures of the runs
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(path, names):
    """Values that ngspice printed as 'name = value'; each must appear once and be finite."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"{path}: {name} printed {len(found)} times or not as a number")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise BenchError(f"{path}: {name} not finite")
    return values


def pulse_charges(folder, vdd):
    try:
        columns = measure.read_wrdata(os.path.join(folder, "pulse.txt"), measure.PULSE_COLUMNS)
        figures = measure.pulse_figures(columns, vdd)
    except measure.MeasureError as error:
        raise BenchError(f"{folder}: {error}") from None
    return figures["charge1_nc"] * 1e-9, figures["charge2_nc"] * 1e-9


# ------------------------------------------------------------------------------
# Deck edits
# ------------------------------------------------------------------------------

OUTPUT_CONTROL = f"""
.control
save i(vsense) v(e2) v(e1_load)
op
let current_a = i(vsense)
let load_a_v  = v(e2) - v(e1_load)
alter rload = {LOAD_OHM}
op
let current_a = op1.current_a
let load_a_v  = op1.load_a_v
let current_b = i(vsense)
let load_b_v  = v(e2) - v(e1_load)
print current_a load_a_v current_b load_b_v
.endc
"""

def short_pulse(lines):
    edited = []
    for line in lines:
        if line.startswith(".param code_bits"):
            line = re.sub(r"width=\d+", f"width={SHORT_WIDTH_US}", line)
        elif line.startswith(".tran"):
            line = re.sub(r"^\.tran\s+(\S+)\s+\S+", rf".tran \1 {2 * SHORT_WIDTH_US + 40}u", line)
        edited.append(line)
    return edited


# ------------------------------------------------------------------------------
# Model fitted to the runs
# ------------------------------------------------------------------------------

def fit_channel(output, ratio):
    """Mirror current at no load and the output resistance from two load points."""
    drop = output["current_a"] - output["current_b"]
    rise = output["load_b_v"] - output["load_a_v"]
    if output["current_a"] <= 0 or rise <= 0:
        raise BenchError("output points carry no current or no load voltage")
    resistance = math.inf if drop == 0 else rise / drop
    full_scale = output["current_a"] + output["load_a_v"] / resistance
    return stimulator.Channel(full_scale_a=full_scale, output_ohm=resistance, range_ratio=ratio)


def edge_charges(channel, electrode, measured, width_s):
    """Charge of each short phase beyond the model's body charge, in two passes
    because the first phase's edge charge moves the second phase's start."""
    train = stimulator.Train(phase_s=width_s, pulses=1)
    edges = (0.0, 0.0)
    for _ in range(2):
        channel.edge_c = edges
        _, modelled = stimulator.pulse(0.0, train, channel, electrode)
        bodies = [charge - edge for charge, edge in zip(modelled, edges)]
        edges = tuple(charge - body for charge, body in zip(measured, bodies))
    channel.edge_c = edges
    return edges


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        print(f"train_bench.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    vdd = float(environment["SIGNOFF_VDD"])

    try:
        folders = {
            "pulse": write_deck(environment, "pulse", "benches/pulse.sp"),
            "output": write_deck(environment, "output", "benches/output.sp",
                                 lambda lines: replace_control(lines, OUTPUT_CONTROL)),
            "pulse_short": write_deck(environment, "pulse_short", "benches/pulse.sp", short_pulse),
            "range": write_deck(environment, "range", "benches/range.sp"),
        }
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            list(pool.map(run_deck, folders.values()))

        # parameters from the block runs
        ratio = printed(os.path.join(folders["range"], "run.log"), ["ratio"])["ratio"]
        output = printed(os.path.join(folders["output"], "run.log"),
                         ["current_a", "load_a_v", "current_b", "load_b_v"])
        channel = fit_channel(output, ratio)
        electrode = stimulator.Electrode()
        short = pulse_charges(folders["pulse_short"], vdd)
        edges = edge_charges(channel, electrode, short, SHORT_WIDTH_US * 1e-6)

        # model against the transistor pulse
        measured = pulse_charges(folders["pulse"], vdd)
        train = stimulator.Train()
        _, modelled = stimulator.pulse(0.0, train, channel, electrode)
        errors = [abs(model - run) / run * 100 for model, run in zip(modelled, measured)]

        # trains
        after_pulse, _ = stimulator.run_train(train, channel, electrode)
        low = stimulator.Train(high_range=False)
        low_after, _ = stimulator.run_train(low, channel, electrode)
        unshorted = stimulator.Train(shorting=False)
        open_after, _ = stimulator.run_train(unshorted, channel, electrode)
    except (BenchError, OSError, ValueError, StopIteration) as error:
        print(f"train_bench.py: {error}", file=sys.stderr)
        return 1

    figures = {
        "residual_mv": abs(after_pulse) * 1e3,
        "charge_error_pct": max(errors),
        "charge_error1_pct": errors[0],
        "charge_error2_pct": errors[1],
        "residual_low_mv": abs(low_after) * 1e3,
        "residual_unshorted_mv": abs(open_after) * 1e3,
        "full_scale_ua": channel.full_scale_a * 1e6,
        "output_resistance_mohm": channel.output_ohm * 1e-6,
        "range_ratio": ratio,
        "edge1_pc": edges[0] * 1e12,
        "edge2_pc": edges[1] * 1e12,
        "model_charge1_nc": modelled[0] * 1e9,
        "model_charge2_nc": modelled[1] * 1e9,
        "pulse_charge1_nc": measured[0] * 1e9,
        "pulse_charge2_nc": measured[1] * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = 1e99")
    return 0


if __name__ == "__main__":
    sys.exit(main())
