# ------------------------------------------------------------------------------
# matching.py  Diffusion and well distances of matched fingers
# ------------------------------------------------------------------------------
# The groups and their finger counts are taken from the schematic device lists
# and the matching rules of architecture section 8.1, not from draw.py.
import argparse
import math
import sys

import gdstk

DIFF       = (65, 20)
POLY       = (66, 20)
NWELL      = (64, 20)
MATCH_ATTR = 61
TOLERANCE  = 0.001  # um, a fifth of the drawing grid

# The g5v0d10v5 model cards carry no well-proximity parameters, so no
# simulation sees the well edge. Fingers nearer than this to an nwell edge
# must still sit at equal distances, as a margin of our own.
WELL_RANGE = 2.0

GROUPS = {
    "tp_mirror": {
        "mirror_units":    44,  # xin1, xin2, xout01 to xout20, two fingers each
        "mirror_cascodes": 12,  # xcin1, xcin2, xcout1 to xcout4, two fingers each
    },
    "tp_boost": {
        "input_pair":      4,   # xin_ref and xin_x, two halves each
        "tails":           2,   # xtail1, xtail2
        "top_sources":     4,   # xtop1_1, xtop1_2, xtop2_1, xtop2_2
        "folding_sinks":   4,   # xsink1_1, xsink1_2, xsink2_1, xsink2_2
        "pmos_cascodes":   2,   # xpc1, xpc2
        "nmos_cascodes":   2,   # xnc1, xnc2
    },
}


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def shapes(cell, layer):
    number, datatype = layer
    return [p for p in cell.polygons if p.layer == number and p.datatype == datatype]


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def rectangle_to_segment(rect, a, b):
    """Distance between a rectangle and an axis-parallel segment."""
    x0, y0, x1, y1 = rect
    sx0, sx1 = sorted((a[0], b[0]))
    sy0, sy1 = sorted((a[1], b[1]))
    dx = max(sx0 - x1, x0 - sx1, 0.0)
    dy = max(sy0 - y1, y0 - sy1, 0.0)
    return math.hypot(dx, dy)


def well_distance(gate, wells):
    best = math.inf
    for well in wells:
        points = well.points
        for index in range(len(points)):
            a, b = points[index], points[(index + 1) % len(points)]
            best = min(best, rectangle_to_segment(gate, a, b))
    return best


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def fingers(cell):
    """Every tagged finger as (group, x, y, sa, sb, well distance)."""
    diffusions = merged(shapes(cell, DIFF))
    wells = merged(shapes(cell, NWELL))
    found = []
    for poly in shapes(cell, POLY):
        group = poly.get_gds_property(MATCH_ATTR)
        if group is None:
            continue
        # GDS pads a property string of odd length with a NUL
        group = group.rstrip("\0")
        crossings = [g for d in diffusions for g in gdstk.boolean(poly, d, "and")]
        if len(crossings) != 1:
            x, y = poly.bounding_box()[0]
            raise LayoutError(f"{group} finger at ({x:.3f}, {y:.3f}) crosses {len(crossings)} diffusions")
        gate = box(crossings[0])
        px0, py0, px1, py1 = box(poly)
        vertical = py0 < gate[1] and py1 > gate[3]
        diffusion = next(d for d in diffusions if gdstk.boolean(poly, d, "and"))

        # diffusion ends along the channel, within the band of the gate width
        if vertical:
            band = gdstk.rectangle((-1e6, gate[1]), (1e6, gate[3]))
        else:
            band = gdstk.rectangle((gate[0], -1e6), (gate[2], 1e6))
        pieces = [box(p) for p in gdstk.boolean(diffusion, band, "and")]
        piece = next(p for p in pieces
                     if p[0] <= gate[0] + TOLERANCE and p[2] >= gate[2] - TOLERANCE
                     and p[1] <= gate[1] + TOLERANCE and p[3] >= gate[3] - TOLERANCE)
        if vertical:
            sa, sb = gate[0] - piece[0], piece[2] - gate[2]
        else:
            sa, sb = gate[1] - piece[1], piece[3] - gate[3]
        found.append((group, (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2,
                      sa, sb, well_distance(gate, wells)))
    return found


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def load(path):
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise LayoutError(f"{path}: cannot read GDS ({error})")
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    return tops[0]


def spread(values):
    return max(values) - min(values)


def check(cell, groups):
    """Table lines and failures of every group of one cell."""
    found = fingers(cell)
    lines, failures = [], []
    for group in sorted({f[0] for f in found} - set(groups)):
        failures.append(f"{cell.name}: unknown group {group}")
    for group, count in groups.items():
        members = [f for f in found if f[0] == group]
        if not members:
            failures.append(f"{cell.name}: group {group} has no finger")
            continue
        if len(members) != count:
            failures.append(f"{cell.name}: group {group} has {len(members)} fingers, not {count}")
        near = [f[3:5] for f in members]
        short = [min(pair) for pair in near]
        long = [max(pair) for pair in near]
        wells = [f[5] for f in members]
        verdict = []
        if spread(short) > TOLERANCE or spread(long) > TOLERANCE:
            verdict.append("sa/sb differ")
        if min(wells) < WELL_RANGE and spread(wells) > TOLERANCE:
            verdict.append("well distance differs")
        for problem in verdict:
            failures.append(f"{cell.name}: {group} {problem}")
        well_text = f"{min(wells):.3f} to {max(wells):.3f}"
        lines.append(f"{cell.name:10s} {group:16s} {len(members):3d}   "
                     f"{min(short):.3f} to {max(short):.3f}   {min(long):.3f} to {max(long):.3f}   "
                     f"{well_text:16s} {'; '.join(verdict) or 'pass'}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    print(f"{'cell':10s} {'group':16s} {'n':>3s}   {'sa, sb near':14s}   {'sa, sb far':14s}   "
          f"{'well um':16s} result")
    failures = []
    for path in args.gds:
        try:
            cell = load(path)
            if cell.name not in GROUPS:
                raise LayoutError(f"{path}: no matched groups known for cell {cell.name}")
            lines, problems = check(cell, GROUPS[cell.name])
        except LayoutError as error:
            failures.append(str(error))
            continue
        print("\n".join(lines))
        failures += problems
    for failure in failures:
        print("FAIL", failure)
    print("matching:", "FAIL" if failures else "PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
