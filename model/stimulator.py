# ------------------------------------------------------------------------------
# stimulator.py  Charge and pulse-train model of the channel
# ------------------------------------------------------------------------------
"""Charge of each phase and the double-layer voltage of a pulse train.

Written from the datasheet's state table and the electrode model, not from the
circuit. The double-layer voltage v is v(dl) - v(e2). A phase of sign s (-1 for
PHASE1, the cathodic one, +1 for PHASE2) drives

    dv/dt = s i / Cdl - v / (Rf Cdl)

with the mirror current of that phase, lowered by the load voltage that the
output stack sees in it,

    i = i0 - (i Rs + s v) / Rout,   so   i = (i0 - s v / Rout) / (1 + Rs / Rout).

i0 and Rout belong to the phase, because PHASE1 sees a load of 1 to 2 V and
PHASE2 one of 0 to 1 V at full scale. The edge and swap charge of the phase is
added to its magnitude. Every segment is linear in v and solved in closed form."""

import math
from dataclasses import dataclass, field

import numpy as np


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class Electrode:
    series_ohm:   float = 1e3
    double_layer: float = 100e-9
    faradaic_ohm: float = 1e6


@dataclass
class Phase:
    current_a:  float                   # mirror current extrapolated to no load
    output_ohm: float = math.inf
    edge_c:     float = 0.0             # edge and swap charge, added to the magnitude


@dataclass
class Channel:
    full_scale_a: float                 # mirror output at code 63, high range, no load
    output_ohm:   float = math.inf
    range_ratio:  float = 10.0          # high-range over low-range current
    edge_c:       tuple = (0.0, 0.0)    # high range, PHASE1 and PHASE2
    low_edge_c:   tuple = None          # low range, part that no current carries
    low_edge_s:   tuple = (0.0, 0.0)    # low range, part per ampere of phase current
    bit_errors:   tuple = field(default_factory=lambda: (0.0,) * 6)
    switch_ohm:   float = 0.0           # both top switches in series, in SHORT


@dataclass
class Train:
    code:         int   = 63
    high_range:   bool  = True
    phase_s:      float = 100e-6
    gap_cycles:   int   = 5             # the GAP input, GAP + 1 cycles in state GAP
    period_s:     float = 1e-3
    pulses:       int   = 1000
    shorting:     bool  = True
    clock_s:      float = 1e-6
    short_cycles: int   = 32


@dataclass
class Spread:
    unit_sigma:  float = 0.0            # relative sigma of one DAC unit
    phase_c:     float = 0.0            # sigma of one phase's charge from noise
    difference_c: float = 0.0           # sigma of PHASE2 - PHASE1 from noise
    seed:        int   = 1


# ------------------------------------------------------------------------------
# Sequence timing
# ------------------------------------------------------------------------------

def lead_time(train):
    """ARM1 and BYPASS1: the load floats while the mirror starts."""
    return 2 * train.clock_s


def gap_time(train):
    """TAIL1, GAP of GAP + 1 cycles, ARM2 and BYPASS2."""
    if train.gap_cycles < 0:
        raise ValueError("negative GAP")
    return (train.gap_cycles + 4) * train.clock_s


def tail_time(train):
    """TAIL2, before the top switches close."""
    return train.clock_s


def pulse_time(train):
    return lead_time(train) + 2 * train.phase_s + gap_time(train) + tail_time(train)


def rest_time(train):
    """Shorted for at least the sequencer's cycles, then until the next pulse."""
    return max(train.period_s - pulse_time(train), train.short_cycles * train.clock_s)


# ------------------------------------------------------------------------------
# Current at the code and range
# ------------------------------------------------------------------------------

def code_current(channel, code, high_range=True):
    """Binary-weighted DAC: bit b holds 2^b units, each bit off by its own error."""
    if not 0 <= code <= 63:
        raise ValueError(f"code {code} outside 0..63")
    weight = sum((1 << bit) * (1 + channel.bit_errors[bit]) for bit in range(6) if code >> bit & 1)
    current = channel.full_scale_a * weight / 63
    return current if high_range else current / channel.range_ratio


def code_error(code, bit_errors):
    """Relative error of the code current from the bit errors."""
    if not 1 <= code <= 63:
        raise ValueError(f"code {code} outside 1..63")
    return sum((1 << bit) * bit_errors[bit] for bit in range(6) if code >> bit & 1) / code


def code_spread(code, unit_sigma):
    """Relative sigma of the code current from the spread of one DAC unit."""
    if code <= 0:
        raise ValueError("code 0 carries no current")
    return unit_sigma / math.sqrt(code)


def phases(channel, code, high_range=True):
    """PHASE1 and PHASE2 of a code and range from the channel's parameters."""
    edges = channel.edge_c if high_range else channel.low_edge_c
    if edges is None:
        raise ValueError("the low range has no edge charges of its own")
    current = code_current(channel, code, high_range)
    if not high_range:
        edges = [edge_at(terms, current) for terms in zip(edges, channel.low_edge_s)]
    return tuple(Phase(current, channel.output_ohm, edge) for edge in edges)


def edge_terms(currents, edges):
    """Fixed part and part per ampere of one phase's edge charge, from the
    edge charges at two phase currents.

    The switches' charge injection and the swing of the mirror output node do
    not depend on the current. The mirror current lags the bridge at both ends
    of the phase, and the lag at the end less the one at the start carries the
    phase current, so the part per ampere is a time."""
    (first, second), (first_c, second_c) = currents, edges
    values = (first, second, first_c, second_c)
    if not all(math.isfinite(value) for value in values) or first <= 0 or second <= 0:
        raise ValueError("edge charges need two positive finite currents")
    if abs(first - second) < 1e-3 * max(first, second):
        raise ValueError("edge charges need two distinct currents")
    slope = (first_c - second_c) / (first - second)
    return first_c - slope * first, slope


def edge_at(terms, current):
    fixed, slope = terms
    return fixed + slope * current


def unit_spread_from_bits(bit_currents):
    """Unit sigma and bit errors from the currents of codes 1, 2, 4 to 32 of one sample.

    Bit b averages 2^b units, so its error has the variance sigma^2 / 2^b. The
    unit is their mean, which takes one degree of freedom of the six."""
    sigma, errors = pooled_unit_spread([bit_currents])
    return sigma, errors[0]


def pooled_unit_spread(samples):
    """Unit sigma pooled over mismatch samples, 5 degrees of freedom each, and
    the bit errors of every sample."""
    if not samples:
        raise ValueError("no mismatch sample")
    weights = 2.0 ** np.arange(6)
    squares, errors_of_samples = 0.0, []
    for bit_currents in samples:
        if len(bit_currents) != 6:
            raise ValueError(f"{len(bit_currents)} bit currents, expected 6")
        currents = np.asarray(bit_currents, dtype=float)
        if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
            raise ValueError("a bit current is not a positive finite number")
        unit = currents.sum() / weights.sum()
        errors = currents / (weights * unit) - 1
        squares += float(np.sum(weights * errors ** 2))
        errors_of_samples.append(tuple(float(error) for error in errors))
    return math.sqrt(squares / (5 * len(samples))), errors_of_samples


def spread_uncertainty(samples):
    """Relative standard error of the pooled sigma, 1 / sqrt(2 dof)."""
    return 1 / math.sqrt(2 * 5 * samples)


def bit_errors_from_units(unit_errors):
    """Bit errors from the relative errors of the 63 units, bit b taking 2^b of them."""
    if len(unit_errors) != 63:
        raise ValueError(f"{len(unit_errors)} unit errors, expected 63")
    errors, start = [], 0
    for bit in range(6):
        count = 1 << bit
        errors.append(float(np.mean(unit_errors[start:start + count])))
        start += count
    return tuple(errors)


# ------------------------------------------------------------------------------
# Linear segments
# ------------------------------------------------------------------------------

def segment(v0, drive, tau, duration):
    """dv/dt = drive - v / tau from v0: end voltage and the integral of v."""
    if duration < 0:
        raise ValueError("negative segment")
    if math.isinf(tau):
        return v0 + drive * duration, v0 * duration + 0.5 * drive * duration ** 2
    final = drive * tau
    decay = math.exp(-duration / tau)
    end = final + (v0 - final) * decay
    area = final * duration + (v0 - final) * tau * (1 - decay)
    return end, area


def phase(v0, stage, sign, duration, electrode):
    """One phase at its own mirror line: end voltage and body charge magnitude."""
    cdl, rs, rf, ro = electrode.double_layer, electrode.series_ohm, electrode.faradaic_ohm, stage.output_ohm
    share = 1 + rs / ro
    leak = 1 / (share * ro * cdl) + 1 / (rf * cdl)
    tau = math.inf if leak == 0 else 1 / leak
    end, area = segment(v0, sign * stage.current_a / (share * cdl), tau, duration)
    charge = (stage.current_a * duration - sign * area / ro) / share
    return end, charge


def load_voltage(v, stage, sign, electrode):
    """Voltage across the load, i Rs + s v, that the output stack works against."""
    share = 1 + electrode.series_ohm / stage.output_ohm
    current = (stage.current_a - sign * v / stage.output_ohm) / share
    return current * electrode.series_ohm + sign * v


def open_rest(v0, duration, electrode):
    """Switches off: the double layer leaks through the faradaic resistor."""
    return segment(v0, 0.0, electrode.faradaic_ohm * electrode.double_layer, duration)[0]


def short_rest(v0, duration, electrode, switch_ohm=0.0):
    """Both top switches on: the double layer discharges through the series
    resistor and the two switches."""
    loop = electrode.series_ohm + switch_ohm
    parallel = 1 / (1 / loop + 1 / electrode.faradaic_ohm)
    return segment(v0, 0.0, electrode.double_layer * parallel, duration)[0]


# ------------------------------------------------------------------------------
# Pulse and train
# ------------------------------------------------------------------------------

def pulse_steps(v0, train, stages, electrode, extra=(0.0, 0.0)):
    """One biphasic pulse: end voltage, each phase's charge magnitude and the
    load voltages at the start and end of each phase."""
    cdl = electrode.double_layer
    v = open_rest(v0, lead_time(train), electrode)
    charges, windows = [], []
    for index, (stage, sign) in enumerate(zip(stages, (-1, +1))):
        if index:
            v = open_rest(v, gap_time(train), electrode)
        start = load_voltage(v, stage, sign, electrode)
        v, body = phase(v, stage, sign, train.phase_s, electrode)
        windows.append((start, load_voltage(v, stage, sign, electrode)))
        added = stage.edge_c + extra[index]
        v += sign * added / cdl
        charges.append(body + added)
    v = open_rest(v, tail_time(train), electrode)
    return v, tuple(charges), tuple(windows)


def pulse(v0, train, stages, electrode, extra=(0.0, 0.0)):
    """One biphasic pulse: end voltage and the charge magnitude of each phase."""
    if isinstance(stages, Channel):
        stages = phases(stages, train.code, train.high_range)
    v, charges, _ = pulse_steps(v0, train, stages, electrode, extra)
    return v, charges


def draws(train, spread, channel_bits=None):
    """Code-current factor of one die and the noise charge of every phase.

    The DAC mismatch is a property of the die, so one draw of its 63 units sets
    the factor of every pulse of the train. The noise is drawn for each pulse,
    with the two phases correlated so that their difference has its own sigma."""
    generator = np.random.default_rng(spread.seed)
    units = generator.normal(0.0, spread.unit_sigma, 63)
    bits = bit_errors_from_units(units) if channel_bits is None else channel_bits
    factor = 1 + code_error(train.code, bits)

    one, difference = spread.phase_c, spread.difference_c
    if one < 0 or difference < 0 or difference > 2 * one * (1 + 1e-12):
        raise ValueError("noise sigmas cannot belong to two phases")
    noise = np.zeros((train.pulses, 2))
    if one > 0:
        correlation = min(1.0, 1 - difference ** 2 / (2 * one ** 2))
        first = generator.normal(0.0, one, train.pulses)
        other = generator.normal(0.0, one, train.pulses)
        noise[:, 0] = first
        noise[:, 1] = correlation * first + math.sqrt(max(0.0, 1 - correlation ** 2)) * other
    return factor, noise


def train_voltages(train, channel, electrode, stages=None, spread=None):
    """Double-layer voltage at the end of every pulse and after the last rest."""
    if train.pulses < 1:
        raise ValueError("a train needs at least one pulse")
    if stages is None:
        stages = phases(channel, train.code, train.high_range)
    factor, noise = (1.0, np.zeros((train.pulses, 2))) if spread is None else draws(train, spread)
    stages = tuple(Phase(stage.current_a * factor, stage.output_ohm, stage.edge_c) for stage in stages)

    rest = rest_time(train)
    v, ends = 0.0, []
    for index in range(train.pulses):
        after_pulse, _, _ = pulse_steps(v, train, stages, electrode, noise[index])
        ends.append(after_pulse)
        if train.shorting:
            v = short_rest(after_pulse, rest, electrode, channel.switch_ohm)
        else:
            v = open_rest(after_pulse, rest, electrode)
    return np.array(ends), v


def run_train(train, channel, electrode, stages=None, spread=None):
    """Double-layer voltage at the end of the last pulse and after its rest."""
    ends, v = train_voltages(train, channel, electrode, stages, spread)
    return float(ends[-1]), v


def closed_form_residual(step, retained, pulses):
    """Voltage after the last of n pulses that each add step and keep the share retained."""
    return step * (1 - retained ** pulses) / (1 - retained)


# ------------------------------------------------------------------------------
# Mirror line of a phase from a load sweep
# ------------------------------------------------------------------------------

def secant_stage(load_v, current, window, edge_c=0.0):
    """Line through the swept current at the two ends of a phase's load window."""
    load_v, current = np.asarray(load_v, dtype=float), np.asarray(current, dtype=float)
    if load_v.size < 2 or np.any(np.diff(load_v) <= 0) or not np.all(np.isfinite(current)):
        raise ValueError("load sweep must be finite with rising voltages")
    low, high = sorted(window)
    if low < load_v[0] or high > load_v[-1]:
        raise ValueError(f"window {low:.4g} to {high:.4g} V outside the sweep")
    first, last = np.interp([low, high], load_v, current)
    if first <= 0 or last <= 0:
        raise ValueError("sweep carries no current in the window")
    drop = first - last
    resistance = math.inf if drop == 0 or high == low else (high - low) / drop
    return Phase(first + low / resistance, resistance, edge_c)


def fit_stages(sweeps, train, electrode, passes=3):
    """Each phase's line over the load voltages that it sees in the train's
    first pulse, found again after each pass because the line moves them."""
    stages = tuple(Phase(float(np.interp(0.0, *sweep))) for sweep in sweeps)
    for _ in range(passes):
        _, _, windows = pulse_steps(0.0, train, stages, electrode)
        stages = tuple(secant_stage(*sweep, window) for sweep, window in zip(sweeps, windows))
    return stages


def with_edges(stages, edges):
    return tuple(Phase(stage.current_a, stage.output_ohm, edge) for stage, edge in zip(stages, edges))


def balance_error(modelled, measured):
    """Error of the model's PHASE2 - PHASE1 against the transistors', as a
    share of the transistors' PHASE1 charge."""
    if measured[0] <= 0 or measured[1] <= 0:
        raise ValueError("measured phase charges must be positive magnitudes")
    return abs((modelled[1] - modelled[0]) - (measured[1] - measured[0])) / measured[0]


# ------------------------------------------------------------------------------
# Current noise
# ------------------------------------------------------------------------------

def phase_charge_noise(frequency, density, phase_s, gap_s):
    """Sigma of one phase's charge and of the difference of the two phases.

    density is the one-sided current noise in A/sqrt(Hz) from .noise at the
    operating point of a phase. This is an estimate, because ngspice has no
    periodic noise and its devices are silent in transient runs."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(power)):
        raise ValueError("noise spectrum must be finite with rising frequencies")
    window = (phase_s * np.sinc(frequency * phase_s)) ** 2
    difference = window * 4 * np.sin(np.pi * frequency * (phase_s + gap_s)) ** 2
    one = math.sqrt(trapezoid(power * window, frequency))
    both = math.sqrt(trapezoid(power * difference, frequency))
    return one, both


def trapezoid(values, points):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
