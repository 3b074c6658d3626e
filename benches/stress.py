#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py  Largest voltage across any 1.8 V device
# ------------------------------------------------------------------------------
"""Read the flattened netlist that ngspice's `listing e` wrote and one or more
ASCII raw files in $SIGNOFF_DIR, and print the largest voltage between any two
terminals of a 1.8 V (thin-oxide) device at the last point of any raw file, as
device_max_v. With --within, only devices inside the named top-level instances
count, so that the testbench's own stimulus buffers are left out. With --every,
every point of the raw files counts, so that edges are judged too. With --end,
each raw file must end at that time, so that a run that stopped early fails.
With --window, every point from START to STOP counts and no other, and each
raw file must reach STOP."""

import itertools
import math
import os
import re
import sys

# BSIM model names of the kit's thin-oxide devices; the special ones are the
# standard cells' and the SRAM cells' own
THIN_MODELS = ("nshort", "pshort", "nlowvt", "plowvt", "phighvt",
               "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt",
               "sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_nfet_pass",
               "sky130_fd_pr__special_pfet_pass")

DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class StressError(Exception):
    pass


def thin_devices(listing, within=("",)):
    """(name, [drain, gate, source, bulk]) of every thin-oxide MOS in the listing
    whose instance path starts with one of the given instances."""
    prefixes = tuple(f"m.{instance}." if instance else "m." for instance in within)
    devices = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        name, *nodes, model = match.groups()
        if model.split(":")[-1].startswith(THIN_MODELS) and name.startswith(prefixes):
            devices.append((name, nodes))
    if not devices:
        raise StressError("no 1.8 V device in the listing")
    return devices


def points(raw):
    """Node voltages at each point of an ngspice ASCII raw file, one at a time."""
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise StressError("not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise StressError(f"bad variable line: {line!r}")
        names.append(fields[1].lower())
    body = [line for line in lines[values_at:] if line.strip()]
    del lines
    if not body or len(body) % count:
        raise StressError(f"{len(body)} value lines for {count} variables")
    for first in range(0, len(body), count):
        rows = [line.split() for line in body[first:first + count]]
        try:
            values = [float(rows[0][1])] + [float(fields[0]) for fields in rows[1:]]
        except (ValueError, IndexError):
            raise StressError(f"garbled value in point {first // count}") from None
        if not all(math.isfinite(value) for value in values):
            raise StressError(f"value that is not finite in point {first // count}")
        yield dict(zip(names, values))


def every_point(raw):
    """Node voltages at each point of an ngspice ASCII raw file, in order."""
    return list(points(raw))


def last_point(raw):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    last = None
    for last in points(raw):
        pass
    return last


def worst(devices, voltages):
    """Largest terminal-pair voltage of any device, with the device's name."""
    def node_voltage(node):
        if node == "0":
            return 0.0
        key = f"v({node.lower()})"
        if key not in voltages:
            raise StressError(f"no voltage for node {node}")
        return voltages[key]

    best = None
    for name, nodes in devices:
        levels = [node_voltage(node) for node in nodes]
        stress = max(abs(a - b) for a, b in itertools.combinations(levels, 2))
        if not math.isfinite(stress):
            raise StressError(f"{name}: voltage not finite")
        if best is None or stress > best[0]:
            best = (stress, name)
    if best is None:
        raise StressError("no device to judge")
    return best


def main(argv):
    within = ("",)
    every = False
    end = None
    window = None
    arguments = list(argv[1:])
    while arguments and arguments[0].startswith("--"):
        option = arguments.pop(0)
        if option == "--every":
            every = True
        elif option == "--within" and arguments:
            within = tuple(arguments.pop(0).split(","))
        elif option == "--end" and arguments:
            try:
                end = float(arguments.pop(0))
            except ValueError:
                arguments = []
        elif option == "--window" and len(arguments) >= 2:
            try:
                window = (float(arguments.pop(0)), float(arguments.pop(0)))
            except ValueError:
                arguments = []
            if window is not None and not window[0] < window[1]:
                arguments = []
        else:
            arguments = []
    argv = argv[:1] + arguments
    if len(argv) < 3:
        print("usage: stress.py [--within INSTANCE,...] [--every] [--end SECONDS] [--window START STOP]\n"
              "                 LISTING RAW [RAW ...]",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        texts = []
        for name in argv[1:]:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise StressError(f"{path}: missing")
            with open(path) as handle:
                texts.append(handle.read())
        devices = thin_devices(texts[0], within)
        value, device = None, ""
        for name, raw in zip(argv[2:], texts[1:]):
            judged = []
            for last in points(raw):
                if window is not None:
                    if window[0] <= last["time"] <= window[1]:
                        judged.append(worst(devices, last))
                elif every:
                    judged.append(worst(devices, last))
            # a run that stopped early still writes its raw file
            if end is not None and abs(last["time"] - end) > 1e-6 * end:
                raise StressError(f"{name}: last point at {last['time']:.6g} s, expected {end:.6g} s")
            if window is not None:
                if last["time"] < window[1]:
                    raise StressError(f"{name}: last point at {last['time']:.6g} s, before the window ends")
                if not judged:
                    raise StressError(f"{name}: no point in the window")
            for stress, where in judged or [worst(devices, last)]:
                if value is None or stress > value:
                    value, device = stress, where
    except StressError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    print(f"stress.py: worst 1.8 V device {device}", file=sys.stderr)
    print(f"device_max_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
