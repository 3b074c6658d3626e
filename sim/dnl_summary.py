#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# dnl_summary.py  Largest DNL and INL and the tail of a long DNL run
# ------------------------------------------------------------------------------
"""Summarise the dnl and inl rows of a many-sample `signoff sim` run.

    python3 sim/dnl_summary.py VALUES_CSV SUMMARY [SAMPLES]
"""

import csv
import math
import re
import sys

SAMPLE = re.compile(r"^\S+ sample (\d+)$")
TAIL = 10


class SummaryError(Exception):
    pass


def sample_values(path, row):
    """{sample number: value} of one row's mismatch samples."""
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") != row:
                continue
            match = SAMPLE.match(entry.get("where", ""))
            if not match:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{row} sample {match.group(1)}: garbled value {entry['value']!r}") from None
            if not math.isfinite(value):
                raise SummaryError(f"{row} sample {match.group(1)}: value is not finite")
            values[int(match.group(1))] = value
    return values


def quantile(ordered, share):
    """Quantile by linear interpolation of an ascending list."""
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


def summary(dnl, inl, expected):
    if not dnl or not inl:
        raise SummaryError("no dnl or inl sample in the file")
    lines = [f"samples with a DNL: {len(dnl)} of {expected}", f"samples with an INL: {len(inl)} of {expected}"]
    for name, values in (("DNL", dnl), ("INL", inl)):
        ordered = sorted(values.values())
        mean = sum(ordered) / len(ordered)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in ordered) / max(len(ordered) - 1, 1))
        worst = max(values, key=values.get)
        lines.append(f"largest {name}: {values[worst]:.4f} LSB (sample {worst})")
        lines.append(f"{name} mean {mean:.4f}, sigma {sigma:.4f}, median {quantile(ordered, 0.5):.4f}, "
                     f"90% {quantile(ordered, 0.9):.4f}, 99% {quantile(ordered, 0.99):.4f} LSB")
    ordered = sorted(dnl.items(), key=lambda item: -item[1])
    lines.append("DNL tail: " + ", ".join(f"{value:.4f} (sample {sample})" for sample, value in ordered[:TAIL]))
    for bound in (0.3, 0.4, 0.5):
        lines.append(f"samples with DNL above {bound} LSB: {sum(value > bound for value in dnl.values())}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: dnl_summary.py VALUES_CSV SUMMARY [SAMPLES]", file=sys.stderr)
        return 2
    expected = int(argv[3]) if len(argv) == 4 else 300
    try:
        dnl = sample_values(argv[1], "dnl")
        inl = sample_values(argv[1], "inl")
        text = summary(dnl, inl, expected)
    except (OSError, SummaryError) as error:
        print(f"dnl_summary.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    return 0 if len(dnl) == expected and len(inl) == expected else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
