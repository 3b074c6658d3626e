#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  Charge, current and timing figures from transient runs
# ------------------------------------------------------------------------------
"""Figures of the pulse, wake and stop benches, computed from the columns that
the decks write with wrdata into $SIGNOFF_DIR. Any missing event is an error:
the script then prints no figure and exits non-zero."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice wrdata file (a scale column before each vector)."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite")
            rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


# ------------------------------------------------------------------------------
# Events and integrals
# ------------------------------------------------------------------------------

def crossing_times(time, signal, level, rising):
    """Interpolated times where the signal crosses the level in one direction."""
    above = signal > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def high_windows(time, signal, level):
    """Closed intervals where the signal is above the level; both edges must be seen."""
    rises = crossing_times(time, signal, level, True)
    falls = crossing_times(time, signal, level, False)
    windows = []
    for start in rises:
        later = [fall for fall in falls if fall > start]
        if later:
            windows.append((start, later[0]))
    return windows


def integral(time, signal, start, stop):
    """Trapezoidal integral of a piecewise-linear signal between two times."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"integral window {start:.4g}..{stop:.4g} outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def mean(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def only_window(windows, what):
    if len(windows) != 1:
        raise MeasureError(f"{what}: {len(windows)} windows, expected exactly one")
    return windows[0]


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def pulse_figures(run, vdd, swap_us=1.0):
    """One biphasic pulse: phase charges from the bottom-switch windows."""
    level = vdd / 2
    time, current = run["time"], run["current"]
    first = only_window(high_windows(time, run["sn1"], level), "sn1")
    second = only_window(high_windows(time, run["sn2"], level), "sn2")
    if not first[1] <= second[0]:
        raise MeasureError("sn2 window does not follow the sn1 window")

    charge = [integral(time, current, *first), integral(time, current, *second)]
    if charge[0] == 0 or charge[0] * charge[1] >= 0:
        raise MeasureError("the two phases do not carry charge of opposite sign")

    # phase body: en high with the swapped top switch on
    phases = []
    for window, top in ((first, "sp2"), (second, "sp1")):
        enabled = [w for w in high_windows(time, run["en"], level) if window[0] < w[0] < window[1]]
        start, stop = only_window(enabled, "en")
        swaps = [t for t in crossing_times(time, run[top], level, True) if start < t < window[1]]
        if not swaps:
            raise MeasureError(f"no {top} swap in the phase")
        phases.append((swaps[0], stop))

    level_current = []
    swap_charge = []
    for (start, stop), sign in zip(phases, (np.sign(charge[0]), np.sign(charge[1]))):
        length = stop - start
        body = mean(time, current, start + 0.25 * length, stop - 0.25 * length)
        level_current.append(body)
        swap_end = start + swap_us * 1e-6
        swap = integral(time, current, start - 0.1e-6, swap_end) - body * (swap_end - start)
        swap_charge.append(sign * swap)

    cathodic = abs(charge[0])
    return {
        "full_scale_ua": abs(level_current[0]) * 1e6,
        "second_phase_ua": abs(level_current[1]) * 1e6,
        "charge1_nc": abs(charge[0]) * 1e9,
        "charge2_nc": abs(charge[1]) * 1e9,
        "charge_mismatch_pct": abs(charge[0] + charge[1]) / cathodic * 100,
        "swap1_pc": swap_charge[0] * 1e12,
        "swap2_pc": swap_charge[1] * 1e12,
        "swap_difference_pct": abs(swap_charge[0] - swap_charge[1]) / cathodic * 100,
        "phase1_us": (phases[0][1] - phases[0][0]) * 1e6,
        "phase2_us": (phases[1][1] - phases[1][0]) * 1e6,
    }


# ------------------------------------------------------------------------------
# Small codes against the full scale of the same run
# ------------------------------------------------------------------------------

def dac_code(run, vdd, at):
    """The code on the DAC lines D0 to D5 at one time."""
    bits = [float(np.interp(at, run["time"], run[f"d{bit}"])) > vdd / 2 for bit in range(6)]
    return sum(1 << bit for bit, high in enumerate(bits) if high)


def split_pulses(run, vdd):
    """The run cut between its two pulses, each part holding one whole pulse."""
    level = vdd / 2
    first = high_windows(run["time"], run["sn1"], level)
    second = high_windows(run["time"], run["sn2"], level)
    if len(first) != 2 or len(second) != 2:
        raise MeasureError(f"sn1 and sn2: {len(first)} and {len(second)} windows, expected two pulses")
    if not first[0][1] <= second[0][0] < second[0][1] <= first[1][0]:
        raise MeasureError("the two pulses overlap")
    cut = np.searchsorted(run["time"], 0.5 * (second[0][1] + first[1][0]))
    return [{name: column[:cut + 1] for name, column in run.items()},
            {name: column[cut:] for name, column in run.items()}]


def low_code_figures(run, vdd):
    """Charge of each phase of the second pulse against its code times the LSB
    that the first pulse, at full scale, gives in the same run."""
    parts = split_pulses(run, vdd)
    pulses = [pulse_figures(part, vdd) for part in parts]
    codes = []
    for part in parts:
        enabled = high_windows(part["time"], part["en"], vdd / 2)
        if not enabled:
            raise MeasureError("en never high in a pulse")
        codes.append(dac_code(part, vdd, 0.5 * (enabled[0][0] + enabled[0][1])))
    if codes[0] != 63 or not 0 < codes[1] < 63:
        raise MeasureError(f"codes {codes[0]} and {codes[1]}, expected 63 and a smaller one")

    lsb = pulses[0]["full_scale_ua"] * 1e-6 / 63
    second = pulses[1]
    errors = []
    for charge, length in ((second["charge1_nc"], second["phase1_us"]), (second["charge2_nc"], second["phase2_us"])):
        expected = codes[1] * lsb * length * 1e-6
        errors.append((charge * 1e-9 / expected - 1) * 100)
    return {
        "full_scale_ua": pulses[0]["full_scale_ua"],
        "code": codes[1],
        "charge1_pc": second["charge1_nc"] * 1e3,
        "charge2_pc": second["charge2_nc"] * 1e3,
        "charge_error_pct": max(abs(error) for error in errors),
        "charge_mismatch_pct": second["charge_mismatch_pct"],
    }


# ------------------------------------------------------------------------------
# Output stack voltages
# ------------------------------------------------------------------------------

def stack_figures(run, vdd, settle_s=1e-6):
    """Peaks of the bridge nodes above VDDH over the run, and the largest
    drain-source voltage of each device of the output stack while it carries
    the phase current (EN high, less settle_s at each end)."""
    level = vdd / 2
    time = run["time"]
    vddh = run["vddh"]
    unit = cascode = switch = -math.inf
    for side, electrode in (("sn1", "e1"), ("sn2", "e2")):
        windows = [w for w in high_windows(time, run["en"], level)
                   if float(np.interp(0.5 * (w[0] + w[1]), time, run[side])) > level]
        if not windows:
            raise MeasureError(f"no enabled window with {side} on")
        for start, stop in windows:
            inside = (time >= start + settle_s) & (time <= stop - settle_s)
            unit = max(unit, float(np.max(run["x"][inside])))
            cascode = max(cascode, float(np.max((run["m"] - run["x"])[inside])))
            switch = max(switch, float(np.max((run[electrode] - run["m"])[inside])))
    return {
        "e1_peak_v": float(np.max(run["e1"] - vddh)),
        "e2_peak_v": float(np.max(run["e2"] - vddh)),
        "unit_vds_v": unit,
        "cascode_vds_v": cascode,
        "switch_vds_v": switch,
    }


# ------------------------------------------------------------------------------
# Top switches while VDD is absent
# ------------------------------------------------------------------------------

def top_off_time(run):
    """Longest time that either top-switch gate stays above half of VDDH, that
    is, either top switch is driven off and the electrode floats."""
    time = run["time"]
    gate = np.maximum(run["gp1"], run["gp2"])
    off = gate > 0.5 * run["vddh"]
    if np.max(run["vddh"]) < 1.0:
        raise MeasureError("VDDH never comes up")
    longest, start = 0.0, None
    for index, state in enumerate(off):
        if state and start is None:
            start = time[index]
        elif not state and start is not None:
            longest = max(longest, time[index] - start)
            start = None
    if start is not None:
        longest = max(longest, time[-1] - start)
    return longest * 1e6


# ------------------------------------------------------------------------------
# Bottom-switch gate edges
# ------------------------------------------------------------------------------

def gate_edge_times(time, gate, window):
    """10-90% rise and fall of one gate, each found after its command edge.
    The swing is taken from VSS to the gate's level at the end of the window."""
    start, stop = window
    top = float(np.interp(stop, time, gate))
    if top <= 0:
        raise MeasureError("gate not raised by its command")
    earlier = float(np.interp(stop - 0.2 * (stop - start), time, gate))
    if abs(top - earlier) > 0.05 * top:
        raise MeasureError("gate not settled at the end of its command")
    low, high = 0.1 * top, 0.9 * top
    edges = []
    for begin, rising, first, second in ((start, True, low, high), (stop, False, high, low)):
        trig = [t for t in crossing_times(time, gate, first, rising) if t > begin]
        if not trig:
            raise MeasureError("gate edge not started")
        targ = [t for t in crossing_times(time, gate, second, rising) if t > trig[0]]
        if not targ:
            raise MeasureError("gate edge not finished")
        edges.append(targ[0] - trig[0])
    if start + edges[0] > stop:
        raise MeasureError("gate still rising at the end of its command")
    return edges


def bottom_gate_edges(run, vdd):
    """Fastest and slowest 10-90% edge of the two bottom-switch gates."""
    level = vdd / 2
    edges = []
    for command, gate in (("sn1", "gn1"), ("sn2", "gn2")):
        window = only_window(high_windows(run["time"], run[command], level), command)
        edges.extend(gate_edge_times(run["time"], run[gate], window))
    return {
        "bottom_edge_min_ns": min(edges) * 1e9,
        "bottom_edge_max_ns": max(edges) * 1e9,
        "gn1_rise_ns": edges[0] * 1e9,
        "gn1_fall_ns": edges[1] * 1e9,
        "gn2_rise_ns": edges[2] * 1e9,
        "gn2_fall_ns": edges[3] * 1e9,
    }


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

def settle_time(time, current, release, enabled_stop, tolerance):
    """Time from release until the current enters and stays in its final band."""
    # The band ends 0.5 us before EN falls, because the mirror starts to turn
    # off before EN crosses half of VDD.
    stop = enabled_stop - 0.5e-6
    final = mean(time, current, enabled_stop - 2e-6, stop)
    if final == 0:
        raise MeasureError("no load current")
    span = (time > release) & (time < stop)
    outside = np.nonzero(span & (np.abs(current - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        raise MeasureError("load current never left its final value")
    last = outside[-1]

    # An unsettled wake is a failing figure, not a missing one.
    if time[last + 1] >= stop:
        return math.inf
    band = final + np.sign(current[last] - final) * tolerance * abs(final)
    t0, t1 = time[last], time[last + 1]
    v0, v1 = current[last], current[last + 1]
    settle = t0 + (band - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return (settle - release) * 1e6


def wake_times(run, vdd, tolerance=0.01):
    """For each PD_REQ release, the time to the first phase's settled current."""
    level = vdd / 2
    time, current = run["time"], run["current"]
    releases = crossing_times(time, run["pd_req"], level, False)
    if not releases:
        raise MeasureError("pd_req is never released")
    bounds = releases[1:] + [time[-1]]
    times = []
    for release, bound in zip(releases, bounds):
        phase = [w for w in high_windows(time, run["sn1"], level) if release < w[0] < bound]
        if not phase:
            raise MeasureError(f"no first phase after the release at {release * 1e6:.2f} us")
        phase = phase[0]
        enabled = [w for w in high_windows(time, run["en"], level) if phase[0] < w[0] < phase[1]]
        stop = only_window(enabled, "en")[1]
        times.append(settle_time(time, current, release, stop, tolerance))
    return times


# ------------------------------------------------------------------------------
# Stop
# ------------------------------------------------------------------------------

def stop_figures(run, vdd, after_s=1e-3):
    """Sleep request during a pulse: phases started, double layer and bridge-node
    peaks after sleep is entered."""
    level = vdd / 2
    time = run["time"]
    starts = {name: crossing_times(time, run[name], level, True) for name in ("sn1", "sn2")}
    if not starts["sn1"] or not starts["sn2"]:
        raise MeasureError("the pulse did not start both phases")
    sleeps = [t for t in crossing_times(time, run["pd"], level, True) if t > starts["sn1"][0]]
    if len(sleeps) != 1:
        raise MeasureError(f"pd: {len(sleeps)} entries into sleep after the pulse started, expected one")
    sleep = sleeps[0]
    at = sleep + after_s
    if at > time[-1]:
        raise MeasureError("the run ends before the double layer is read")

    # A second phase that never ends counts as running at sleep.
    ends = [t for t in crossing_times(time, run["sn2"], level, False) if t > starts["sn2"][-1]]
    asleep = time >= sleep
    return {
        "extra_phases": len(starts["sn1"]) + len(starts["sn2"]) - 2,
        "sleep_after_pulse": 1 if ends and sleep > ends[0] else 0,
        "double_layer_mv": abs(float(np.interp(at, time, run["double_layer"]))) * 1e3,
        "e1_peak_v": float(np.max(run["e1_above"][asleep])),
        "e2_peak_v": float(np.max(run["e2_above"][asleep])),
    }


# ------------------------------------------------------------------------------
# Rest between back-to-back pulses
# ------------------------------------------------------------------------------

def rest_figures(run, vdd):
    """Double-layer voltage left by one pulse and the share of it that the short
    before the next pulse keeps; their steady state for back-to-back pulses."""
    level = vdd / 2
    time = run["time"]
    ends = crossing_times(time, run["sn2"], level, False)
    if not ends:
        raise MeasureError("the first pulse never ends")
    arms = [t for t in crossing_times(time, run["sn1"], level, True) if t > ends[0]]
    if not arms:
        raise MeasureError("no second pulse follows")
    step = float(np.interp(ends[0], time, run["double_layer"]))
    later = float(np.interp(arms[0], time, run["double_layer"]))
    if step == 0:
        raise MeasureError("the first pulse left no double-layer voltage to follow")
    retained = later / step
    residual = abs(step) / (1 - retained) if 0 <= retained < 1 else math.inf
    return {
        "rest_us": (arms[0] - ends[0]) * 1e6,
        "step_mv": step * 1e3,
        "retained": retained,
        "residual_mv": residual * 1e3,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

PULSE_COLUMNS = ["current", "sp1", "sp2", "sn1", "sn2", "en"]
WAKE_COLUMNS = ["current", "pd_req", "sn1", "en"]
STOP_COLUMNS = ["current", "sn1", "sn2", "pd", "double_layer", "e1_above", "e2_above"]
REST_COLUMNS = ["sn1", "sn2", "double_layer"]
GATE_COLUMNS = ["sn1", "sn2", "gn1", "gn2"]
LOW_CODE_COLUMNS = PULSE_COLUMNS + [f"d{bit}" for bit in range(6)]
TOP_OFF_COLUMNS = ["vddh", "gp1", "gp2"]
STACK_COLUMNS = ["e1", "e2", "vddh", "m", "x", "sn1", "sn2", "en"]


def wake_figures(run, vdd, wakes):
    times = wake_times(run, vdd)
    if len(times) != wakes:
        raise MeasureError(f"{len(times)} wakes, expected {wakes}")
    figures = {"wake_us": max(times)}
    if wakes == 2:
        figures.update(wake_high_us=times[0], wake_low_us=times[1])
    return figures


# mode: the file that the deck writes, its columns, and the figures from them
MODES = {
    "pulse":     ("pulse.txt", PULSE_COLUMNS, pulse_figures),
    "low_codes": ("low_codes.txt", LOW_CODE_COLUMNS, low_code_figures),
    "stack":     ("stack.txt", STACK_COLUMNS, stack_figures),
    "wake":      ("wake.txt", WAKE_COLUMNS, lambda run, vdd: wake_figures(run, vdd, 2)),
    "wake_low":  ("wake.txt", WAKE_COLUMNS, lambda run, vdd: wake_figures(run, vdd, 1)),
    "stop":      ("stop.txt", STOP_COLUMNS, stop_figures),
    "rest":      ("rest.txt", REST_COLUMNS, rest_figures),
    "gates":     ("gates.txt", GATE_COLUMNS, bottom_gate_edges),
    "top_off":   ("top_off.txt", TOP_OFF_COLUMNS, lambda run, vdd: {"top_off_us": top_off_time(run)}),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: measure.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    name, columns, figures_of = MODES[argv[1]]
    try:
        figures = figures_of(read_wrdata(os.path.join(folder, name), columns), vdd)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = 1e99")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
