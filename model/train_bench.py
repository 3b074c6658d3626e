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

import numpy as np  # noqa: E402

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


def mismatch_header(header, copy):
    """The corner's header with device mismatch on, at the seed that signoff set."""
    with open(header) as handle:
        text = handle.read()
    switched, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BenchError(f"{header}: {count} mismatch switches, expected one")
    with open(copy, "w") as handle:
        handle.write(switched)
    return copy


def replace_control(lines, control):
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        raise BenchError("deck has no .control section")
    stop = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc")
    return lines[:start] + control.strip().splitlines() + lines[stop + 1:]


def write_deck(environment, name, bench, edit=None, mismatch=False):
    """A run folder holding the bench with the corner's header and netlist in front."""
    folder = os.path.join(environment["SIGNOFF_DIR"], name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    if mismatch:
        header = mismatch_header(header, os.path.join(folder, "header.spice"))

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
        handle.write(spice_init(environment))
    return folder


def spice_init(environment):
    """signoff's own ngspice settings with one thread a run. A .spiceinit in the
    run folder hides the one in SPICE_USERINIT_DIR, so its lines are copied."""
    lines = []
    folder = environment.get("SPICE_USERINIT_DIR")
    if folder:
        path = os.path.join(folder, ".spiceinit")
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
        with open(path) as handle:
            lines = handle.read().splitlines()
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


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

NOISE_CONTROL = """
.control
noise v(noise_out) vvddh dec 10 1 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
"""

UNITS_CONTROL = """
.control
let high = @vvdd[dc]
let currents = vector(6)
let bit = 0
let target = 1
while bit < 6
  let weight = 1
  foreach source vd0_in vd1_in vd2_in vd3_in vd4_in vd5_in
    let level = high * (weight eq target)
    alter $source dc = $&level
    let weight = 2 * weight
  end
  op
  let currents[bit] = i(vsense_idac)
  destroy $curplot
  let bit = bit + 1
  let target = 2 * target
end
let bit0_a = currents[0]
let bit1_a = currents[1]
let bit2_a = currents[2]
let bit3_a = currents[3]
let bit4_a = currents[4]
let bit5_a = currents[5]
print bit0_a bit1_a bit2_a bit3_a bit4_a bit5_a
.endc
"""

BITS = [f"bit{bit}_a" for bit in range(6)]


def noise_deck(lines):
    """Range deck at code 63, high range, with its load current read through a
    noiseless 1 V/A transresistance, so the output density is in A/sqrt(Hz)."""
    edited, sources = [], 0
    for line in lines:
        if line.split()[:2] == ["vvddh", "VDDH"]:
            line += " ac 1"
            sources += 1
        if line.strip().lower() == ".control":
            edited.append("hnoise noise_out 0 vsense_out 1")
        edited.append(line)
    if sources != 1:
        raise BenchError(f"range deck: {sources} VDDH sources, expected one")
    return replace_control(edited, NOISE_CONTROL)


def read_spectrum(path):
    """Frequency and density columns of a wrdata file, rising and finite."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
                raise BenchError(f"{path}: row {line.strip()!r} is not two numbers")
            rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} rows")
    frequency, density = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError(f"{path}: frequencies not rising or a density not finite")
    return frequency, density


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
            "noise": write_deck(environment, "noise", "benches/range.sp", noise_deck),
            "units": write_deck(environment, "units", "benches/dnl.sp",
                                lambda lines: replace_control(lines, UNITS_CONTROL), mismatch=True),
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

        # DAC unit spread from one mismatch sample, noise from .noise
        bits = printed(os.path.join(folders["units"], "run.log"), BITS)
        unit_sigma, _ = stimulator.unit_spread_from_bits([bits[name] for name in BITS])
        frequency, density = read_spectrum(os.path.join(folders["noise"], "noise.txt"))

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
        noise_one, noise_both = stimulator.phase_charge_noise(frequency, density, train.phase_s, train.gap_s)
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
        "dac_unit_sigma_pct": unit_sigma * 100,
        "dac_code1_sigma_pct": stimulator.code_spread(1, unit_sigma) * 100,
        "dac_code63_sigma_pct": stimulator.code_spread(63, unit_sigma) * 100,
        "noise_charge_pc": noise_one * 1e12,
        "noise_difference_pc": noise_both * 1e12,
        "noise_difference_ppm": noise_both / measured[0] * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = 1e99")
    return 0


if __name__ == "__main__":
    sys.exit(main())
