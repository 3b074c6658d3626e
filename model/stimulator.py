# ------------------------------------------------------------------------------
# stimulator.py  Charge and pulse-train model of the channel
# ------------------------------------------------------------------------------
"""Charge of each phase and the double-layer voltage of a pulse train.

The double-layer voltage v is v(dl) - v(e2) of the electrode model. A phase
of sign s (-1 for PHASE1, the cathodic one, +1 for PHASE2) drives

    dv/dt = s i / Cdl - v / (Rf Cdl)

with the current of the mirror, lowered by the load voltage that the output
stack sees,

    i = i0 - (i Rs + s v) / Rout,   so   i = (i0 - s v / Rout) / (1 + Rs / Rout).

Every segment is therefore linear in v and is solved in closed form."""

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
class Channel:
    full_scale_a: float                 # mirror output at code 63, high range, no load
    output_ohm:   float = math.inf
    range_ratio:  float = 10.0          # high-range over low-range current
    edge_c:       tuple = (0.0, 0.0)    # edge and swap charge of each phase, added to its magnitude
    bit_errors:   tuple = field(default_factory=lambda: (0.0,) * 6)


@dataclass
class Train:
    code:        int   = 63
    high_range:  bool  = True
    phase_s:     float = 100e-6
    gap_s:       float = 5e-6
    period_s:    float = 1e-3
    pulses:      int   = 1000
    shorting:    bool  = True
    clock_s:     float = 1e-6
    short_cycles: int  = 32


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


def code_spread(code, unit_sigma):
    """Relative sigma of the code current from the spread of one DAC unit."""
    if code <= 0:
        raise ValueError("code 0 carries no current")
    return unit_sigma / math.sqrt(code)


def unit_spread_from_bits(bit_currents):
    """Unit sigma and bit errors from the currents of codes 1, 2, 4 to 32 of one sample.

    Bit b averages 2^b units, so its error has the variance sigma^2 / 2^b. The
    unit is their mean, which takes one degree of freedom of the six."""
    if len(bit_currents) != 6:
        raise ValueError(f"{len(bit_currents)} bit currents, expected 6")
    currents = np.asarray(bit_currents, dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("a bit current is not a positive finite number")
    weights = 2.0 ** np.arange(6)
    unit = currents.sum() / weights.sum()
    errors = currents / (weights * unit) - 1
    sigma = math.sqrt(float(np.sum(weights * errors ** 2)) / 5)
    return sigma, tuple(float(error) for error in errors)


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


def phase(v0, current, sign, duration, channel, electrode):
    """One phase at constant mirror current: end voltage and charge magnitude."""
    cdl, rs, rf, ro = electrode.double_layer, electrode.series_ohm, electrode.faradaic_ohm, channel.output_ohm
    share = 1 + rs / ro
    leak = 1 / (share * ro * cdl) + 1 / (rf * cdl)
    tau = math.inf if leak == 0 else 1 / leak
    end, area = segment(v0, sign * current / (share * cdl), tau, duration)
    charge = (current * duration - sign * area / ro) / share
    return end, charge


def open_rest(v0, duration, electrode):
    """Switches off: the double layer leaks through the faradaic resistor."""
    return segment(v0, 0.0, electrode.faradaic_ohm * electrode.double_layer, duration)[0]


def short_rest(v0, duration, electrode):
    """Both top switches on: the double layer discharges through the series resistor."""
    parallel = 1 / (1 / electrode.series_ohm + 1 / electrode.faradaic_ohm)
    return segment(v0, 0.0, electrode.double_layer * parallel, duration)[0]


# ------------------------------------------------------------------------------
# Pulse and train
# ------------------------------------------------------------------------------

def pulse(v0, train, channel, electrode):
    """One biphasic pulse: end voltage and the charge magnitude of each phase."""
    current = code_current(channel, train.code, train.high_range)
    cdl = electrode.double_layer

    v, body1 = phase(v0, current, -1, train.phase_s, channel, electrode)
    v -= channel.edge_c[0] / cdl
    v = open_rest(v, train.gap_s, electrode)
    v, body2 = phase(v, current, +1, train.phase_s, channel, electrode)
    v += channel.edge_c[1] / cdl
    return v, (body1 + channel.edge_c[0], body2 + channel.edge_c[1])


def rest_time(train):
    """Shorted for at least the sequencer's cycles, then until the next pulse."""
    length = 2 * train.phase_s + train.gap_s
    return max(train.period_s - length, train.short_cycles * train.clock_s)


def train_voltages(train, channel, electrode):
    """Double-layer voltage at the end of every pulse and after the last rest."""
    if train.pulses < 1:
        raise ValueError("a train needs at least one pulse")
    rest = rest_time(train)
    v, ends = 0.0, []
    for _ in range(train.pulses):
        after_pulse, _ = pulse(v, train, channel, electrode)
        ends.append(after_pulse)
        v = short_rest(after_pulse, rest, electrode) if train.shorting else open_rest(after_pulse, rest, electrode)
    return np.array(ends), v


def run_train(train, channel, electrode):
    """Double-layer voltage at the end of the last pulse and after its rest."""
    ends, v = train_voltages(train, channel, electrode)
    return float(ends[-1]), v


def closed_form_residual(step, retained, pulses):
    """Voltage after the last of n pulses that each add step and keep the share retained."""
    return step * (1 - retained ** pulses) / (1 - retained)


# ------------------------------------------------------------------------------
# Current noise
# ------------------------------------------------------------------------------

def phase_charge_noise(frequency, density, phase_s, gap_s):
    """Sigma of one phase's charge and of the difference of the two phases.

    density is the one-sided current noise in A/sqrt(Hz) from .noise, so this
    is an estimate: the transient runs carry no device noise, and the kit's
    fully-on g5v0d10v5 switches of the DAC can read low in .noise."""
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
