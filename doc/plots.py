#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  Datasheet curves from signoff sim run folders
# ------------------------------------------------------------------------------
"""Draw one datasheet curve from the run folder of a bench.

    python3 doc/plots.py output RUN_FOLDER doc/output_current.png
    python3 doc/plots.py dnl    RUN_FOLDER doc/dnl_typical.png
    python3 doc/plots.py wake   RUN_FOLDER doc/wake_typical.png
    python3 doc/plots.py train  RUN_FOLDER doc/train_typical.png
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import dnl  # noqa: E402
import measure  # noqa: E402
import stimulator  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SIZE = (6, 3.5)
DPI = 100


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_figures(folder, names, logs=("run.log", "post.log")):
    """Figures printed as "name = number" into the logs of a run folder: by
    the deck (run.log) and its post script (post.log), or by a command bench
    (command.log). The first log must exist."""
    paths = [os.path.join(folder, log) for log in logs]
    if not os.path.exists(paths[0]):
        raise PlotError(f"{paths[0]}: missing")
    found = {}
    for path in filter(os.path.exists, paths):
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match and match.group(1) in names:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise PlotError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise PlotError(f"{folder}: no {', '.join(missing)} in {' or '.join(logs)}")
    return found


def read_output(folder):
    """Load voltage and output current of the output bench's sweep."""
    try:
        run = measure.read_wrdata(os.path.join(folder, "output.txt"), ["load", "current"])
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if np.any(np.diff(run["load"]) <= 0):
        raise PlotError(f"{folder}: load voltage does not rise through the sweep")
    return run["load"], run["current"], read_figures(folder, ["output_resistance_mohm"])


def read_dnl(folder):
    """Per-code DNL and INL of the dnl bench, with the measured maxima."""
    try:
        currents = dnl.read_currents(os.path.join(folder, "dnl.txt"))
        steps, levels = dnl.profile(currents)
    except (OSError, ValueError) as error:
        raise PlotError(str(error)) from None
    return np.array(steps), np.array(levels), read_figures(folder, ["dnl_lsb", "inl_lsb"])


def read_wake(folder):
    """Time, load current and PD_REQ of the wake bench, with its wake times."""
    try:
        run = measure.read_wrdata(os.path.join(folder, "wake.txt"), measure.WAKE_COLUMNS)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    return run["time"], run["current"], run["pd_req"], read_figures(folder, ["wake_high_us", "wake_low_us"])


TRAIN_FIGURES = ["full_scale_ua", "output_resistance_mohm", "range_ratio", "edge1_pc", "edge2_pc",
                 "residual_mv", "residual_unshorted_mv"]


def read_train(folder):
    """The model's channel as the train bench fitted it, from its command.log."""
    found = read_figures(folder, TRAIN_FIGURES, ("command.log",))
    channel = stimulator.Channel(full_scale_a=found["full_scale_ua"] * 1e-6,
                                 output_ohm=found["output_resistance_mohm"] * 1e6,
                                 range_ratio=found["range_ratio"],
                                 edge_c=(found["edge1_pc"] * 1e-12, found["edge2_pc"] * 1e-12))
    return channel, found


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def pyplot():
    # Imported here so that the readers and their tests need no matplotlib.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)


def plot_output(folder, path):
    load, current, figures = read_output(folder)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(load, (current - current[0]) * 1e9, marker=".", color="tab:blue")
    axes.set_xlabel("load voltage (V)")
    axes.set_ylabel(f"change from {current[0] * 1e6:.1f} uA (nA)")
    axes.set_title(f"Output current, code 63 high range, lowest R {figures['output_resistance_mohm']:.1f} Mohm",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_dnl(folder, path):
    steps, levels, figures = read_dnl(folder)
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.bar(np.arange(1, dnl.CODES), steps, width=0.8, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"High-range DAC, largest |DNL| {figures['dnl_lsb']:.3f} LSB, "
                    f"|INL| {figures['inl_lsb']:.3f} LSB", fontsize=10)
    lower.plot(np.arange(dnl.CODES), levels, marker=".", color="tab:orange")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_wake(folder, path):
    time, current, pd_req, figures = read_wake(folder)
    plt = pyplot()
    figure, (load, request) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    load.plot(time * 1e6, current * 1e3, color="tab:blue")
    load.set_ylabel("load current (mA)")
    load.set_title(f"Wake, high range {figures['wake_high_us']:.2f} us, "
                   f"low range {figures['wake_low_us']:.2f} us", fontsize=10)
    request.plot(time * 1e6, pd_req, color="tab:red")
    request.set_ylabel("PD_REQ (V)")
    request.set_xlabel("time (us)")
    for axes in (load, request):
        axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_train(folder, path):
    channel, figures = read_train(folder)
    electrode = stimulator.Electrode()
    shorted, _ = stimulator.train_voltages(stimulator.Train(), channel, electrode)
    unshorted, _ = stimulator.train_voltages(stimulator.Train(shorting=False), channel, electrode)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    number = np.arange(1, len(shorted) + 1)
    axes.plot(number, unshorted * 1e3, color="tab:red", label="no short between pulses")
    axes.plot(number, shorted * 1e3, color="tab:blue", label="shorted between pulses")
    axes.set_xlabel("pulse")
    axes.set_ylabel("double layer after the pulse (mV)")
    axes.set_title(f"Model, 1000 pulses at 1 kHz, code 63 high range, "
                   f"{figures['residual_mv']:.2f} mV shorted", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, path)


CURVES = {"output": plot_output, "dnl": plot_dnl, "wake": plot_wake, "train": plot_train}


def main(argv):
    if len(argv) != 4 or argv[1] not in CURVES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        CURVES[argv[1]](argv[2], argv[3])
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
