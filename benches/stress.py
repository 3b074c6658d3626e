#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py  Largest voltage across any 1.8 V device
# ------------------------------------------------------------------------------
"""Read the files that ngspice's `show m : vgs vds vbs > FILE` wrote in
$SIGNOFF_DIR and print the largest voltage between any two terminals of a
1.8 V device (thin oxide), as device_max_v."""

import os
import sys

# BSIM model names of the kit's thin-oxide devices
THIN_MODELS = ("nshort", "pshort", "nlowvt", "plowvt", "phighvt")
THICK_MODELS = ("nhv", "phv", "nhvnative")


class StressError(Exception):
    pass


def parse_show(text):
    """Devices as (name, model, vgs, vds, vbs) from ngspice show output."""
    devices = []
    block = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key == "device":
            block = {"device": fields[1:]}
        elif key in ("model", "vgs", "vds", "vbs") and "device" in block:
            if len(fields) - 1 != len(block["device"]):
                raise StressError(f"line {number}: {len(fields) - 1} values for {len(block['device'])} devices")
            block[key] = fields[1:]
            if all(name in block for name in ("model", "vgs", "vds", "vbs")):
                for index, name in enumerate(block["device"]):
                    model = block["model"][index].split(":")[-1]
                    if not model.startswith(THIN_MODELS + THICK_MODELS):
                        continue
                    try:
                        values = [float(block[k][index]) for k in ("vgs", "vds", "vbs")]
                    except ValueError:
                        raise StressError(f"line {number}: no voltage for {name}") from None
                    devices.append((name, model, *values))
                block = {}
    return devices


def terminal_voltages(vgs, vds, vbs):
    """All six terminal-pair voltages from the three that ngspice shows."""
    return [vgs, vds, vbs, vgs - vds, vgs - vbs, vds - vbs]


def worst_thin(devices):
    thin = [device for device in devices if device[1].startswith(THIN_MODELS)]
    if not thin:
        raise StressError("no 1.8 V device found")
    best = max(thin, key=lambda device: max(abs(v) for v in terminal_voltages(*device[2:])))
    return max(abs(v) for v in terminal_voltages(*best[2:])), best[0]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = argv[1:] or ["show.txt"]
    worst = []
    try:
        for name in names:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise StressError(f"{path}: missing")
            with open(path) as handle:
                worst.append(worst_thin(parse_show(handle.read())))
    except StressError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    value, device = max(worst)
    print(f"stress.py: worst 1.8 V device {device}", file=sys.stderr)
    print(f"device_max_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
