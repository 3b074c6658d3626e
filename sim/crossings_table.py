#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings_table.py  Corner-by-figure table of the crossing runs
# ------------------------------------------------------------------------------
"""Read the output of `signoff sim sim/crossings.toml ...` and write a plain
table (corner by bench figure) and the same as an RST list-table.

    python3 sim/crossings_table.py build/crossings/sim.log build/crossings/table.txt build/crossings/records.rst
"""

import re
import sys

FIGURES = (
    ("range", "full_scale_ua"),
    ("range", "ratio"),
    ("ref_start", "start_us"),
    ("ref_start", "dip_recovery_us"),
    ("compliance", "current_change_pct"),
    ("compliance", "full_scale_ua"),
    ("boost_loop", "phase_margin_deg"),
    ("drivers", "top_edge_ns"),
    ("drivers", "top_edge_mismatch_ns"),
    ("drivers", "bottom_edge_min_ns"),
    ("drivers", "bottom_edge_max_ns"),
    ("drivers", "shift_delay_ns"),
    ("wake", "wake_us"),
)

RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :,]+)*): (.*)$")
PAIR = re.compile(r"^\s*(\w+)=([-+0-9.eE]+|nan|inf)\s*$")


class TableError(Exception):
    pass


def parse(text):
    """{(bench, corner): {figure: value}} from the lines that signoff sim prints."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match or match.group(2) == "mismatch":
            continue
        bench, corner, settings, rest = match.groups()
        if settings:
            corner += settings
        figures = {}
        for item in rest.split(","):
            pair = PAIR.match(item)
            if not pair:
                raise TableError(f"garbled figure {item.strip()!r} of {bench} at {corner}")
            figures[pair.group(1)] = float(pair.group(2))
        results[(bench, corner)] = figures
    if not results:
        raise TableError("no bench result in the log")
    return results


def grid(results, corners):
    """Rows of (bench.figure, [text for each corner]) for the figures that ran."""
    benches = {bench for bench, _ in results}
    rows = []
    for bench, figure in FIGURES:
        if bench not in benches:
            continue
        cells = []
        for corner in corners:
            figures, note = results.get((bench, corner)), ""
            if figures is None:
                # rows with their own settings run the bench only at those
                settled = sorted(where for name, where in results if name == bench and where.startswith(corner + " "))
                if settled:
                    figures, note = results[(bench, settled[0])], " (" + settled[0][len(corner) + 1:] + ")"
            if figures is None:
                cells.append("no run")
            elif figure not in figures:
                cells.append("missing")
            else:
                cells.append(f"{figures[figure]:.4g}{note}")
        rows.append((f"{bench}.{figure}", cells))
    return rows


def corners_in_order(text):
    corners = []
    for line in text.splitlines():
        match = RESULT.match(line)
        if match and match.group(2) != "mismatch" and match.group(2) not in corners:
            corners.append(match.group(2))
    return corners


def plain(rows, corners):
    width = max(len(name) for name, _ in rows)
    lines = [" ".join([f"{'figure':{width}s}"] + [f"{corner:>18s}" for corner in corners])]
    for name, cells in rows:
        lines.append(" ".join([f"{name:{width}s}"] + [f"{cell:>18s}" for cell in cells]))
    return "\n".join(lines) + "\n"


def list_table(rows, corners):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    for name, cells in rows:
        lines.append(f"   * - {name}")
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: crossings_table.py SIM_LOG TABLE RST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        results = parse(text)
        corners = corners_in_order(text)
        rows = grid(results, corners)
        if not rows:
            raise TableError("none of the known figures ran")
    except (OSError, TableError) as error:
        print(f"crossings_table.py: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(plain(rows, corners))
    with open(argv[3], "w") as handle:
        handle.write(list_table(rows, corners))
    sys.stdout.write(plain(rows, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
