#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dnl.py  DNL and INL of the high-range DAC transfer
# ------------------------------------------------------------------------------
import math
import os
import sys

CODES = 64


def profile(currents):
    """DNL of the steps into codes 1 to 63 and INL of codes 0 to 63, in LSB,
    end-point fit.

    The LSB is the end-point step (I63 - I0) / 63, so a transfer that falls
    with code (a reversed file or a sign error) is rejected.
    """
    if len(currents) != CODES:
        raise ValueError(f"{len(currents)} currents, expected {CODES}")
    if not all(math.isfinite(value) for value in currents):
        raise ValueError("a current is not a finite number")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the full-scale current is not above the zero-code current")

    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, CODES)]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(CODES)]
    return dnl, inl


def linearity(currents):
    """Largest |DNL| and largest |INL| in LSB."""
    dnl, inl = profile(currents)
    return max(abs(value) for value in dnl), max(abs(value) for value in inl)


def read_currents(path):
    """The currents of a wrdata file: one row per code, code then current."""
    codes, currents = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"row {line.strip()!r} has {len(fields)} fields")
            codes.append(float(fields[0]))
            currents.append(float(fields[1]))
    if codes != [float(code) for code in range(len(codes))]:
        raise ValueError("the codes are not 0, 1, 2 and so on")
    return currents


def main():
    # a missing, short or garbled file prints nothing and fails the run
    try:
        dnl, inl = linearity(read_currents(os.path.join(os.environ["SIGNOFF_DIR"], "dnl.txt")))
    except (KeyError, OSError, ValueError):
        return 1
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
