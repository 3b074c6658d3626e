#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_table.py  Row-by-crossing table of the crossing runs
# ------------------------------------------------------------------------------
"""Read the values.csv of `signoff sim sim/crossings.toml ...` and write a plain
table (row by crossing) and the same as an RST list-table.

    python3 sim/crossings_table.py build/crossings/runs/spec/values.csv build/crossings/table.txt build/crossings/records.rst
"""

import csv
import math
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def parse(text):
    """{row: {crossing: (value or None, settings)}} and the crossings in order.

    A row with settings of its own (shifter_crossing at VDD 1.62 V) keeps them
    beside its figure. An empty value is a row that was not measured.
    """
    lines = text.splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise TableError("the file does not start with the values.csv header")
    results, crossings = {}, []
    for record in csv.reader(lines[1:]):
        if not record:
            continue
        if len(record) != len(COLUMNS):
            raise TableError(f"line {','.join(record)!r} has {len(record)} fields")
        row, where, value, unit, _ = record
        if not row or not where.strip():
            raise TableError(f"line {','.join(record)!r} names no row or crossing")
        crossing, _, settings = where.strip().partition(" ")
        if value == "":
            figure = None
        else:
            try:
                figure = float(value)
            except ValueError:
                raise TableError(f"garbled figure {value!r} of {row} at {crossing}") from None
            if not math.isfinite(figure):
                raise TableError(f"figure {value!r} of {row} at {crossing} is not finite")
        results.setdefault(row, {})[crossing] = (figure, settings, unit)
        if crossing not in crossings:
            crossings.append(crossing)
    if not results:
        raise TableError("no row in the file")
    return results, crossings


def grid(results, crossings):
    """Rows of (row name, [text for each crossing]) in the order of the file."""
    rows = []
    for row, figures in results.items():
        cells, unit = [], ""
        for crossing in crossings:
            if crossing not in figures:
                cells.append("no run")
                continue
            figure, settings, unit = figures[crossing]
            text = "not measured" if figure is None else f"{figure:.4g}"
            cells.append(text + (f" ({settings})" if settings else ""))
        rows.append((f"{row} ({unit})" if unit else row, cells))
    return rows


def plain(rows, crossings):
    width = max(len(name) for name, _ in rows)
    lines = [" ".join([f"{'row':{width}s}"] + [f"{crossing:>18s}" for crossing in crossings])]
    for name, cells in rows:
        lines.append(" ".join([f"{name:{width}s}"] + [f"{cell:>18s}" for cell in cells]))
    return "\n".join(lines) + "\n"


def list_table(rows, crossings):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    lines += [f"     - {crossing}" for crossing in crossings]
    for name, cells in rows:
        lines.append(f"   * - {name}")
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: crossings_table.py VALUES_CSV TABLE RST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            results, crossings = parse(handle.read())
        rows = grid(results, crossings)
    except (OSError, TableError) as error:
        print(f"crossings_table.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(plain(rows, crossings))
    with open(argv[3], "w") as handle:
        handle.write(list_table(rows, crossings))
    sys.stdout.write(plain(rows, crossings))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
