#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py  Electrical characteristics table of the datasheet
# ------------------------------------------------------------------------------
"""Write the electrical characteristics of doc/datasheet.rst from the
values.csv and report.json of a whole `signoff run`, between the markers
".. electrical" and ".. /electrical", and the model's further figures from
the train bench's run folders, between ".. model" and ".. /model".

    python3 doc/datasheet_table.py build/signoff/tame_pulse doc/datasheet.rst
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plots  # noqa: E402
import results_table  # noqa: E402

START, END = ".. electrical", ".. /electrical"
MODEL_START, MODEL_END = ".. model", ".. /model"
CORNERS = ["typical", "slow_cold", "fast_hot"]

# figures that the train bench prints beside its rows
MODEL_FIGURES = [
    ("full_balance_error_pct",       "%",    "balance error of the model, code 63 of the high range, 100 us phases"),
    ("check_high_balance_error_pct", "%",    "balance error of the model, code 31 of the high range, 50 us phases"),
    ("check_low_balance_error_pct",  "%",    "balance error of the model, code 6 of the low range, 50 us phases"),
    ("full_pulse_difference_pc",     "pC",   "PHASE2 - PHASE1 on transistors, code 63 of the high range, 100 us phases"),
    ("full_model_difference_pc",     "pC",   "PHASE2 - PHASE1 of the model, code 63 of the high range, 100 us phases"),
    ("check_low_pulse_difference_pc", "pC",  "PHASE2 - PHASE1 on transistors, code 6 of the low range, 50 us phases"),
    ("check_low_model_difference_pc", "pC",  "PHASE2 - PHASE1 of the model, code 6 of the low range, 50 us phases"),
    ("residual_low_mv",              "mV",   "residual after the last short of 1000 pulses, code 63 of the low range"),
    ("residual_unshorted_mv",        "mV",   "residual after 1000 pulses, code 63 of the high range, not shorted"),
    ("phase1_resistance_mohm",       "Mohm", "output resistance over the load of PHASE1, code 63 of the high range, 100 us"),
    ("phase2_resistance_mohm",       "Mohm", "output resistance over the load of PHASE2, code 63 of the high range, 100 us"),
    ("edge1_pc",                     "pC",   "edge and swap charge of PHASE1, high range"),
    ("edge2_pc",                     "pC",   "edge and swap charge of PHASE2, high range"),
    ("low_edge1_pc",                 "pC",   "edge and swap charge of PHASE1, code 63 of the low range"),
    ("low_edge2_pc",                 "pC",   "edge and swap charge of PHASE2, code 63 of the low range"),
    ("switch_ohm",                   "Ohm",  "on-resistance of both top switches in series"),
    ("short_tau_us",                 "us",   "time constant of the short with the electrode model"),
    ("dac_unit_sigma_pct",           "%",    "sigma of one DAC unit, from 12 mismatch samples"),
    ("dac_code63_sigma_pct",         "%",    "sigma of the code 63 current from the unit spread"),
    ("noise_charge_pc",              "pC",   "sigma of one phase's charge from current noise, high range, estimate"),
    ("noise_difference_pc",          "pC",   "sigma of the two phases' charge difference, high range, estimate"),
    ("noise_low_difference_pc",      "pC",   "sigma of the two phases' charge difference, low range, estimate"),
]
CONFIG = os.path.join("signoff", "tame_pulse.toml")

# benches that are not transistor netlists
SOURCES = {"train": "model", "seq_bench": "RTL", "seq_reset": "RTL and kit-cell netlist", "seq_flow": "routed gates"}

# A run labels its netlist schematic because most blocks are, although
# tp_mirror and tp_boost always come from their extracted layouts.
EXTRACTED = "extracted mirror and booster"

SETTINGS = {"temp": "{} C", "vdd": "VDD {} V", "vddh": "VDDH {} V"}

# benches whose figure is read at a node other than the load
READ_AT = {"dnl": "DAC output current IDAC, not the load current"}


def condition_text(row):
    """Settings of a row's own beside its corner's."""
    words = [SETTINGS.get(name, name + " {}").format(value) for name, value in row.get("at", {}).items()]
    if "samples" in row:
        words.append(f"{row['samples']} samples")
    if "corners" in row:
        words.append(", ".join(row["corners"]) + " only")
    bench = row["figure"].split(".", 1)[0]
    if bench in READ_AT:
        words.append(READ_AT[bench])
    return ", ".join(words)


def source_text(row, found):
    bench = row["figure"].split(".", 1)[0]
    if bench in SOURCES:
        return SOURCES[bench]
    netlists = sorted({netlist for _, _, netlist in found})
    if not netlists:
        return ""
    return ", ".join(EXTRACTED if netlist == "schematic" else netlist for netlist in netlists)


def table(rows, values, statuses):
    header = ["Row", "Figure", "Condition", "Limit", "typical", "slow_cold", "fast_hot", "Netlist", "Status"]
    body = []
    for row in rows:
        found = values.get(row["name"], [])
        status = results_table.status_text(statuses.get(row["name"], []))
        if row.get("stretch"):
            status = f"stretch, {status}"
        unit = f" {row['unit']}" if row.get("unit") else ""
        body.append([row["name"], row["figure"], condition_text(row),
                     results_table.limit_text(row) + unit]
                    + results_table.corner_cells(found)
                    + [source_text(row, found), status])

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines)


def train_figures(folder):
    """Figures that the train bench printed in one corner's run folder."""
    names = [name for name, _, _ in MODEL_FIGURES]
    if not os.path.exists(os.path.join(folder, "command.log")):
        raise OSError(f"{folder}/command.log: missing")
    try:
        return plots.read_figures(folder, names, ("command.log",))
    except plots.PlotError as error:
        raise ValueError(str(error)) from None


def model_table(source):
    corners = [train_figures(os.path.join(source, "spec", "train", corner)) for corner in CORNERS]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit"] + [f"     - {corner}" for corner in CORNERS]
    for name, unit, about in MODEL_FIGURES:
        lines += [f"   * - {about}", f"     - {unit}"] + [f"     - {found[name]:.4g}" for found in corners]
    return "\n".join(lines)


def fill(document, text, source, start=START, end=END, inputs="spec/values.csv and {source}/report.json"):
    if start not in document or end not in document:
        raise ValueError(f"no {start} ... {end} markers")
    head, rest = document.split(start + "\n", 1)
    tail = rest.split(end, 1)[1]
    note = f".. generated by doc/datasheet_table.py from {source}/{inputs.format(source=source)}; do not edit by hand"
    return f"{head}{start}\n{note}\n\n{text}\n\n{end}{tail}"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source = os.path.normpath(argv[1])
    try:
        rows = results_table.spec_rows(CONFIG)
        statuses = results_table.statuses_by_row(os.path.join(source, "report.json"))
        text = table(rows, results_table.values_by_row(os.path.join(source, "spec", "values.csv")), statuses)
        with open(argv[2]) as handle:
            document = fill(handle.read(), text, source)
        document = fill(document, model_table(source), source, MODEL_START, MODEL_END,
                        "spec/train/CORNER/command.log")
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(document)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
