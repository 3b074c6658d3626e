#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pulse.py  Datasheet plot of one pulse from the pulse bench
# ------------------------------------------------------------------------------
"""Plot the load current and the switch controls of a pulse bench run.

    python3 doc/plot_pulse.py build/signoff/tame_pulse.sim.pulse/spec/pulse/typical doc/pulse_typical.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run = measure.read_wrdata(os.path.join(argv[1], "pulse.txt"), measure.PULSE_COLUMNS)
    time = run["time"] * 1e6

    figure, (current, controls) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                               gridspec_kw={"height_ratios": [2, 1]})
    current.plot(time, run["current"] * 1e3, color="tab:blue")
    current.set_ylabel("E1 current (mA)")
    current.grid(True, alpha=0.3)
    current.set_title("One pulse, code 63 high range, typical corner (pulse bench, extracted mirror and booster)")

    for offset, name in enumerate(["sp1", "sp2", "sn1", "sn2", "en"]):
        controls.plot(time, run[name] / max(run[name].max(), 1e-9) * 0.8 + offset, label=name.upper())
    controls.set_yticks(range(5))
    controls.set_yticklabels(["SP1", "SP2", "SN1", "SN2", "EN"])
    controls.set_xlabel("time (us)")
    controls.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
