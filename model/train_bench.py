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
EDGE_CODE_LOW = 12
UNIT_SAMPLES = 12
SHORT_PROBE_V = 0.01
PARALLEL_RUNS = int(os.environ.get("TRAIN_RUNS", "2"))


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


def mismatch_header(header, copy, seed=None):
    """The corner's header with device mismatch on, at the seed that signoff
    set or at the one given."""
    with open(header) as handle:
        text = handle.read()
    switched, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BenchError(f"{header}: {count} mismatch switches, expected one")
    if seed is not None:
        switched, count = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", switched)
        if count != 1:
            raise BenchError(f"{header}: {count} seed options, expected one")
    with open(copy, "w") as handle:
        handle.write(switched)
    return copy


def replace_control(lines, control):
    start = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if start is None:
        raise BenchError("deck has no .control section")
    stop = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc")
    return lines[:start] + control.strip().splitlines() + lines[stop + 1:]


def write_deck(environment, name, bench, edit=None, mismatch=False, seed=None):
    """A run folder holding the bench with the corner's header and netlist in front."""
    folder = os.path.join(environment["SIGNOFF_DIR"], name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    if mismatch:
        header = mismatch_header(header, os.path.join(folder, "header.spice"), seed)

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
    # ngspice's notes on stderr can split a printed line of stdout, so they go to a file of their own
    with open(os.path.join(folder, "run.log"), "w") as log, open(os.path.join(folder, "run.err"), "w") as notes:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes)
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

# load points: code, high range, phase lengths at that code
SWEEPS = {
    "high":       (63, True,  (20e-6, 100e-6)),
    "low":        (63, False, (20e-6, 100e-6)),
    "edge_low":   (EDGE_CODE_LOW, False, (20e-6,)),
    "check_high": (31, True,  (50e-6,)),
    "check_low":  (6,  False, (50e-6,)),
}
CONTROLS = ["en", "d0", "d1", "d2", "d3", "d4", "d5", "range", "sp1", "sp2", "sn1", "sn2"]
ON_IN_PHASE = {1: ("sp2", "sn1"), 2: ("sp1", "sn2")}


def noise_deck(lines, high_range=True):
    """Range deck at code 63 with its load current read through a noiseless
    1 V/A transresistance, so the output density is in A/sqrt(Hz). The
    solver is set to Sparse, because KLU breaks .noise."""
    edited, sources, ranges = [], 0, 0
    for line in lines:
        words = line.split()
        if words[:2] == ["vvddh", "VDDH"]:
            line += " ac 1"
            sources += 1
        if words[:2] == ["vrange_in", "RANGE_IN"] and not high_range:
            line = "vrange_in RANGE_IN 0  0"
            ranges += 1
        if line.strip().lower() == ".control":
            edited += [".options sparse", "hnoise noise_out 0 vsense_out 1"]
        edited.append(line)
    if sources != 1 or ranges != (0 if high_range else 1):
        raise BenchError(f"range deck: {sources} VDDH and {ranges} range sources changed")
    return replace_control(edited, NOISE_CONTROL)


def read_columns(path, count):
    """Numeric columns of a wrdata file, finite, the first rising."""
    if not os.path.exists(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != count or not all(re.fullmatch(NUMBER, field) for field in fields):
                raise BenchError(f"{path}: row {line.strip()!r} is not {count} numbers")
            rows.append(tuple(float(field) for field in fields))
    if len(rows) < 10:
        raise BenchError(f"{path}: {len(rows)} rows")
    columns = [np.array(column) for column in zip(*rows)]
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise BenchError(f"{path}: a value not finite")
    if np.any(np.diff(columns[0]) <= 0):
        raise BenchError(f"{path}: first column not rising")
    return columns


def read_spectrum(path):
    """Frequency and density columns of a wrdata file, rising and finite."""
    frequency, density = read_columns(path, 2)
    if np.any(density < 0):
        raise BenchError(f"{path}: negative density")
    return frequency, density


def pulse_edit(code, width_us, high_range=True):
    """Pulse deck at another code, range or phase length."""
    def edit(lines):
        edited, counts = [], {"param": 0, "range": 0, "tran": 0, "options": 0}
        for line in lines:
            if line.startswith(".param code_bits"):
                line = re.sub(r"code_bits=\d+ width=\d+", f"code_bits={code} width={width_us}", line)
                counts["param"] += 1
            elif line.split()[:3] == ["vrange", "range_in", "0"]:
                line = "vrange range_in  0 " + ("{vdd}" if high_range else "0")
                counts["range"] += 1
            elif line.startswith(".tran"):
                line = re.sub(r"^\.tran\s+(\S+)\s+\S+", rf".tran \1 {2 * width_us + 40}u", line)
                counts["tran"] += 1
            elif line.startswith(".options") and not high_range:
                # a low-range phase carries a few hundred pC, so the current needs a finer floor
                line = re.sub(r"abstol=\S+", "abstol=1e-14", line)
                counts["options"] += 1
            edited.append(line)
        if (counts["param"], counts["range"], counts["tran"], counts["options"]) != (1, 1, 1, 0 if high_range else 1):
            raise BenchError(f"pulse deck: edits {counts}")
        return edited
    return edit


def load_ohms(phases_s, electrode):
    """Load voltages of each phase over its current, at both ends of every
    phase length and 2% beyond the outer ends. PHASE1 rises from I Rs to
    I (Rs + T / Cdl), PHASE2 from I (Rs - T / Cdl) to I Rs."""
    rs, cdl = electrode.series_ohm, electrode.double_layer
    first = [0.98 * rs] + [rs + phase_s / cdl for phase_s in sorted(phases_s)]
    first[-1] *= 1.02
    second = [rs - phase_s / cdl for phase_s in sorted(phases_s, reverse=True)] + [1.02 * rs]
    second[0] -= 0.02 * rs
    return {1: first, 2: second}


def sweep_names(name, number, index):
    return f"{name}_{number}_{index}_v", f"{name}_{number}_{index}_a"


def sweep_control(vdd, electrode):
    """Operating points of every code and range in both phases, at load
    voltages scaled to the current at no load, then the short's switches.
    A dc sweep of the load took minutes under the sign-off settings, each
    point falling back to gmin stepping, so single points are solved."""
    lines = [".control", "save i(vload)"]

    def set_controls(on):
        for name in CONTROLS:
            lines.append(f"alter vc_{name} dc = {vdd if name in on else 0}")

    def solve(value, name, number, index):
        voltage, current = sweep_names(name, number, index)
        # PHASE2 drives the load from E1 to E2, so the source takes the other sign
        sign = 1 if number == 1 else -1
        lines.extend([f"let {voltage} = {value}", f"let level = {sign} * {voltage}",
                      "alter vload dc = $&level", "op", f"let {current} = {sign} * i(vload)",
                      f"print {voltage}", f"print {current}", "destroy $curplot"])

    # declared before the first analysis, so that they outlive each destroyed plot
    names = ["level", "switch_ohm"]
    for name, (_, _, phases_s) in SWEEPS.items():
        names.append(f"{name}_current")
        for number, ohms in load_ohms(phases_s, electrode).items():
            names += [label for index in range(len(ohms)) for label in sweep_names(name, number, index)]
    lines += [f"let {name} = 0" for name in names]

    for name, (code, high_range, phases_s) in SWEEPS.items():
        bits = tuple(f"d{bit}" for bit in range(6) if code >> bit & 1)
        common = ("en",) + bits + (("range",) if high_range else ())
        for number, switches in ON_IN_PHASE.items():
            set_controls(common + switches)
            if number == 1:
                lines += ["alter vload dc = 0", "op", f"let {name}_current = i(vload)", "destroy $curplot"]
            for index, ohms in enumerate(load_ohms(phases_s, electrode)[number]):
                solve(f"{name}_current * {ohms:.6g}", name, number, index)

    set_controls(("sp1", "sp2"))
    lines += [f"alter vload dc = {SHORT_PROBE_V}", "op",
              f"let switch_ohm = {SHORT_PROBE_V} / abs(i(vload))", "print switch_ohm", ".endc"]
    return "\n".join(lines)


def sweep_deck(vdd, electrode):
    """Output bench with its buffers driven from sources and a voltage source
    as the load, so that one run sweeps every code, range and phase."""
    def edit(lines):
        edited, buffers, loads = [], 0, 0
        for line in lines:
            words = line.split()
            if words and words[0].startswith("xb") and len(words) == 8 and words[6] in CONTROLS:
                edited.append(f"vc_{words[6]} c_{words[6]} 0 0")
                line = " ".join([words[0], f"c_{words[6]}"] + words[2:])
                buffers += 1
            elif words[:1] == ["rload"]:
                line = "vload e2 e1 0"
                loads += 1
            elif words[:1] == ["vsense"]:
                continue
            elif line.startswith(".options"):
                # the direct Newton solve fails at these tolerances, see dnl.sp
                line += " noopiter"
            edited.append(line)
        if buffers != len(CONTROLS) or loads != 1:
            raise BenchError(f"output deck: {buffers} buffers and {loads} loads replaced")
        return replace_control(edited, sweep_control(vdd, electrode))
    return edit


def read_sweep(path, name, number, electrode):
    """Load voltages and currents of one phase at one code, rising in voltage."""
    count = len(load_ohms(SWEEPS[name][2], electrode)[number])
    values = printed(path, [label for index in range(count) for label in sweep_names(name, number, index)])
    load_v = np.array([values[sweep_names(name, number, index)[0]] for index in range(count)])
    current = np.array([values[sweep_names(name, number, index)[1]] for index in range(count)])
    if np.any(np.diff(load_v) <= 0) or np.any(current <= 0):
        raise BenchError(f"{path}: {name} PHASE{number} load voltages not rising or a current not positive")
    return load_v, current


# ------------------------------------------------------------------------------
# Model fitted to the runs
# ------------------------------------------------------------------------------

def edge_charges(stages, train, electrode, measured):
    """Charge of each phase beyond the model's body charge, in two passes
    because the first phase's edge charge moves the second phase's start."""
    edges = (0.0, 0.0)
    for _ in range(2):
        _, modelled = stimulator.pulse(0.0, train, stimulator.with_edges(stages, edges), electrode)
        bodies = [charge - edge for charge, edge in zip(modelled, edges)]
        edges = tuple(charge - body for charge, body in zip(measured, bodies))
    return edges


def low_edges(sweeps, electrode, folders, vdd):
    """Edge charges of the low range at code 63, and each phase's fixed part
    and part per ampere from the short pulses at code 63 and EDGE_CODE_LOW."""
    found = []
    for name, folder, code in (("low", "pulse_short_low", 63), ("edge_low", "pulse_edge_low", EDGE_CODE_LOW)):
        train = stimulator.Train(code=code, high_range=False, phase_s=SHORT_WIDTH_US * 1e-6, pulses=1)
        stages = stimulator.fit_stages(sweeps[name], train, electrode)
        edges = edge_charges(stages, train, electrode, pulse_charges(folders[folder], vdd))
        found.append(([stage.current_a for stage in stages], edges))
    (top, top_edges), (lower, lower_edges) = found
    terms = tuple(stimulator.edge_terms((top[index], lower[index]), (top_edges[index], lower_edges[index]))
                  for index in range(2))
    return top_edges, terms


def edges_for_current(sweeps, train, electrode, terms):
    """Edge charges of a point from each phase's fixed part and part per ampere."""
    stages = stimulator.fit_stages(sweeps, train, electrode)
    return tuple(stimulator.edge_at(term, stage.current_a) for term, stage in zip(terms, stages))


def point_model(sweeps, train, electrode, edges):
    stages = stimulator.with_edges(stimulator.fit_stages(sweeps, train, electrode), edges)
    _, modelled = stimulator.pulse(0.0, train, stages, electrode)
    return stages, modelled


def corner_seed(environment):
    """signoff's seed, which a run without samples leaves empty and sets only
    in the header."""
    seed = environment.get("SIGNOFF_SEED", "")
    if not seed:
        with open(environment["SIGNOFF_HEADER"]) as handle:
            found = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\S+)\s*$", handle.read())
        seed = found[0] if len(found) == 1 else ""
    if not seed.isdigit():
        raise BenchError(f"seed {seed!r} is not a number")
    return int(seed)


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        print(f"train_bench.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    vdd = float(environment["SIGNOFF_VDD"])
    electrode = stimulator.Electrode()

    try:
        seed = corner_seed(environment)
        folders = {
            "pulse": write_deck(environment, "pulse", "benches/pulse.sp"),
            "pulse_short": write_deck(environment, "pulse_short", "benches/pulse.sp",
                                      pulse_edit(63, SHORT_WIDTH_US)),
            "pulse_short_low": write_deck(environment, "pulse_short_low", "benches/pulse.sp",
                                          pulse_edit(63, SHORT_WIDTH_US, high_range=False)),
            "pulse_edge_low": write_deck(environment, "pulse_edge_low", "benches/pulse.sp",
                                         pulse_edit(EDGE_CODE_LOW, SHORT_WIDTH_US, high_range=False)),
            "check_high": write_deck(environment, "check_high", "benches/pulse.sp", pulse_edit(31, 50)),
            "check_low": write_deck(environment, "check_low", "benches/pulse.sp",
                                    pulse_edit(6, 50, high_range=False)),
            "sweeps": write_deck(environment, "sweeps", "benches/output.sp", sweep_deck(vdd, electrode)),
            "range": write_deck(environment, "range", "benches/range.sp"),
            "noise": write_deck(environment, "noise", "benches/range.sp", noise_deck),
            "noise_low": write_deck(environment, "noise_low", "benches/range.sp",
                                    lambda lines: noise_deck(lines, high_range=False)),
        }
        for sample in range(UNIT_SAMPLES):
            folders[f"units_{sample}"] = write_deck(
                environment, f"units_{sample}", "benches/dnl.sp",
                lambda lines: replace_control(lines, UNITS_CONTROL), mismatch=True, seed=seed + sample)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            list(pool.map(run_deck, folders.values()))

        # mirror lines, switches and edge charges
        sweep_log = os.path.join(folders["sweeps"], "run.log")
        sweeps = {name: tuple(read_sweep(sweep_log, name, number, electrode) for number in (1, 2))
                  for name in SWEEPS}
        switch_ohm = printed(sweep_log, ["switch_ohm"])["switch_ohm"]
        ratio = printed(os.path.join(folders["range"], "run.log"), ["ratio"])["ratio"]
        short_high = stimulator.Train(phase_s=SHORT_WIDTH_US * 1e-6, pulses=1)
        edges_high = edge_charges(stimulator.fit_stages(sweeps["high"], short_high, electrode), short_high,
                                  electrode, pulse_charges(folders["pulse_short"], vdd))
        edges_low, low_terms = low_edges(sweeps, electrode, folders, vdd)

        load_v, current = sweeps["high"][0]
        whole = stimulator.secant_stage(load_v, current, (load_v[0], load_v[-1]))
        channel = stimulator.Channel(full_scale_a=whole.current_a,
                                     output_ohm=whole.output_ohm, range_ratio=ratio,
                                     edge_c=edges_high, low_edge_c=tuple(terms[0] for terms in low_terms),
                                     low_edge_s=tuple(terms[1] for terms in low_terms), switch_ohm=switch_ohm)

        # model against transistor pulses outside the fit
        train = stimulator.Train()
        check_low = stimulator.Train(code=6, high_range=False, phase_s=50e-6)
        checks = {
            "full": (sweeps["high"], train, edges_high, "pulse"),
            "check_high": (sweeps["check_high"], stimulator.Train(code=31, phase_s=50e-6), edges_high, "check_high"),
            "check_low": (sweeps["check_low"], check_low, edges_for_current(sweeps["check_low"], check_low,
                                                                              electrode, low_terms), "check_low"),
        }
        results = {}
        for name, (sweep, point, edges, folder) in checks.items():
            stages, modelled = point_model(sweep, point, electrode, edges)
            measured = pulse_charges(folders[folder], vdd)
            results[name] = (stages, modelled, measured, stimulator.balance_error(modelled, measured))
        stages_high, modelled, measured, _ = results["full"]
        errors = [abs(model - run) / run * 100 for model, run in zip(modelled, measured)]

        # DAC unit spread, noise
        samples = [printed(os.path.join(folders[f"units_{sample}"], "run.log"), BITS)
                   for sample in range(UNIT_SAMPLES)]
        unit_sigma, _ = stimulator.pooled_unit_spread([[bits[name] for name in BITS] for bits in samples])
        gap_s = stimulator.gap_time(train)
        noise = {}
        for name in ("noise", "noise_low"):
            frequency, density = read_spectrum(os.path.join(folders[name], "noise.txt"))
            noise[name] = stimulator.phase_charge_noise(frequency, density, train.phase_s, gap_s)

        # trains, each with its own die and noise draws
        low = stimulator.Train(high_range=False)
        stages_low, _ = point_model(sweeps["low"], low, electrode, edges_low)
        spread = stimulator.Spread(unit_sigma, *noise["noise"], seed=seed)
        spread_low = stimulator.Spread(unit_sigma, *noise["noise_low"], seed=seed)
        after_pulse, after_rest = stimulator.run_train(train, channel, electrode, stages_high, spread)
        _, low_after = stimulator.run_train(low, channel, electrode, stages_low, spread_low)
        _, open_after = stimulator.run_train(stimulator.Train(shorting=False), channel, electrode,
                                             stages_high, spread)
    except (BenchError, OSError, ValueError, StopIteration) as error:
        print(f"train_bench.py: {error}", file=sys.stderr)
        return 1

    noise_one, noise_both = noise["noise"]
    figures = {
        "residual_mv": abs(after_rest) * 1e3,
        "residual_before_short_mv": abs(after_pulse) * 1e3,
        "charge_error_pct": max(errors),
        "charge_error1_pct": errors[0],
        "charge_error2_pct": errors[1],
        "balance_error_pct": max(result[3] for result in results.values()) * 100,
    }
    for name, (_, model_point, run_point, error) in results.items():
        figures[f"{name}_balance_error_pct"] = error * 100
        figures[f"{name}_model_difference_pc"] = (model_point[1] - model_point[0]) * 1e12
        figures[f"{name}_pulse_difference_pc"] = (run_point[1] - run_point[0]) * 1e12
        figures[f"{name}_pulse_charge1_nc"] = run_point[0] * 1e9
    figures.update({
        "residual_low_mv": abs(low_after) * 1e3,
        "residual_unshorted_mv": abs(open_after) * 1e3,
        "full_scale_ua": channel.full_scale_a * 1e6,
        "output_resistance_mohm": channel.output_ohm * 1e-6,
        "phase1_resistance_mohm": stages_high[0].output_ohm * 1e-6,
        "phase2_resistance_mohm": stages_high[1].output_ohm * 1e-6,
        "range_ratio": ratio,
        "edge1_pc": edges_high[0] * 1e12,
        "edge2_pc": edges_high[1] * 1e12,
        "low_edge1_pc": edges_low[0] * 1e12,
        "low_edge2_pc": edges_low[1] * 1e12,
        "low_edge_fixed1_pc": low_terms[0][0] * 1e12,
        "low_edge_fixed2_pc": low_terms[1][0] * 1e12,
        "low_edge_time1_ns": low_terms[0][1] * 1e9,
        "low_edge_time2_ns": low_terms[1][1] * 1e9,
        "switch_ohm": switch_ohm,
        "short_tau_us": electrode.double_layer * (electrode.series_ohm + switch_ohm) * 1e6,
        "model_charge1_nc": modelled[0] * 1e9,
        "model_charge2_nc": modelled[1] * 1e9,
        "pulse_charge1_nc": measured[0] * 1e9,
        "pulse_charge2_nc": measured[1] * 1e9,
        "dac_unit_sigma_pct": unit_sigma * 100,
        "dac_sigma_uncertainty_pct": stimulator.spread_uncertainty(UNIT_SAMPLES) * 100,
        "dac_code1_sigma_pct": stimulator.code_spread(1, unit_sigma) * 100,
        "dac_code63_sigma_pct": stimulator.code_spread(63, unit_sigma) * 100,
        "noise_charge_pc": noise_one * 1e12,
        "noise_difference_pc": noise_both * 1e12,
        "noise_difference_ppm": noise_both / measured[0] * 1e6,
        "noise_low_difference_pc": noise["noise_low"][1] * 1e12,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = 1e99")
    return 0


if __name__ == "__main__":
    sys.exit(main())
