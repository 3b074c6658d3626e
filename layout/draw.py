# ------------------------------------------------------------------------------
# draw.py  Layouts of tp_mirror and tp_boost
# ------------------------------------------------------------------------------
import argparse
import os

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER = {
    "nwell":    (64, 20),
    "nwelllbl": (64, 5),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "met1lbl":  (68, 5),
    "met1pin":  (68, 16),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "met3lbl":  (70, 5),
    "met3pin":  (70, 16),
    "hvi":      (75, 20),
    "rpm":      (86, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "hvntm":    (125, 20),
}

GRID      = 0.005
CUT       = 0.17    # licon and mcon
VIA       = 0.15
SD        = 0.56    # contacted source or drain between gates
ENDCAP    = 0.25    # gate poly past the diffusion
BAR_GAP   = 0.35    # diffusion to gate bar
BAR_H     = 0.45
STRIP_W   = 0.34    # met1 on a source or drain
LANE_H    = 0.50
LANE_STEP = 0.90
ZONE_GAP  = 0.50
TAP_H     = 0.41
TAP_GAP   = 0.60    # diffusion or lane zone to the tap row
WELL_ENC  = 0.50
NWELL_GAP = 1.50
STRAP_W   = 0.50
STRAP_GAP = 0.50
HEAVY_H   = 1.60    # lanes of the stimulation current, four via1 rows
HEAVY_W   = 1.00    # straps of the stimulation current, two via2 columns
RING_GAP  = 1.00    # rows to a guard ring
RING_W    = 0.41

# GDS property on the gate poly of every matched finger, read by matching.py
MATCH_ATTR = 61


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1, match=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
        if match:
            shape.set_gds_property(MATCH_ATTR, match)
        self.cell.add(shape)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Fill a box with as many cuts as fit, centred."""
        count_x = max(1, int((x1 - x0 - size) // (size + space)) + 1)
        count_y = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        left = snap((x0 + x1 - span_x) / 2)
        bottom = snap((y0 + y1 - span_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x0, y0, x1, y1):
        self.cuts("via1", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, VIA, 0.2)

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)

    def label(self, layer, text, x, y):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Segment:
    """One diffusion island: fingers of one width and length side by side.

    nets lists the source or drain nets from left to right, gates the gate net
    of each finger, so len(nets) == len(gates) + 1.
    """

    def __init__(self, w, l, nets, gates, match=None):
        assert len(nets) == len(gates) + 1
        self.w, self.l, self.nets, self.gates = w, l, nets, gates
        self.match = match

    @property
    def length(self):
        return len(self.gates) * self.l + len(self.nets) * SD


class Row:
    """Segments side by side over one tap row, lanes below and above.

    over: lanes drawn over the diffusion, as {net: fraction of the width},
    and wide: heights of some of them in um.
    """

    def __init__(self, kind, segments, over=None, gap=1.0, well=None, wide=None):
        self.kind, self.segments = kind, segments
        self.over = over or {}
        self.wide = wide or {}
        self.gap, self.well = gap, well

    def sd_nets(self):
        nets = []
        for segment in self.segments:
            for net in segment.nets:
                if net not in nets and net not in self.over:
                    nets.append(net)
        return nets

    def gate_nets(self):
        nets = []
        for segment in self.segments:
            for net in segment.gates:
                if net not in nets:
                    nets.append(net)
        return nets


class Resistor:
    """res_high_po of width 0.35 drawn along x, heads at both ends.

    folds > 1 draws that many strips stacked and joined in series by met1.
    """

    HEAD = 2.08
    PITCH = 2.6

    def __init__(self, l, left, right, folds=1):
        self.l, self.left, self.right, self.folds = l, left, right, folds


class ResistorRow:
    def __init__(self, resistors, gap=2.0):
        self.resistors, self.gap = resistors, gap

    def nets(self):
        nets = []
        for resistor in self.resistors:
            for net in (resistor.left, resistor.right):
                if net not in nets:
                    nets.append(net)
        return nets


# ------------------------------------------------------------------------------
# Drawing of one row
# ------------------------------------------------------------------------------

class Layout:
    def __init__(self, name, ground, heavy=()):
        self.canvas = Canvas(name)
        self.ground = ground
        self.heavy = set(heavy)
        self.lanes = []       # (net, y0, y1, x0, x1) in met2
        self.wells = []       # (net, x0, y0, x1, y1) before enclosure
        self.extent = [0.0, 0.0, 0.0, 0.0]
        self.ringed = None    # rows drawn since ring_start
        self.ring_base = 0.0
        self.y = 0.0

    def grow(self, x0, y0, x1, y1):
        self.extent = [min(self.extent[0], x0), min(self.extent[1], y0),
                       max(self.extent[2], x1), max(self.extent[3], y1)]
        if self.ringed is not None:
            box = self.ringed
            self.ringed = [min(box[0], x0), min(box[1], y0), max(box[2], x1), max(box[3], y1)]

    def lane(self, net, y, x0, x1, height=LANE_H):
        self.lanes.append([net, snap(y), snap(y + height), snap(x0), snap(x1)])
        return self.lanes[-1]

    def lane_height(self, net):
        return HEAVY_H if net in self.heavy else LANE_H

    def over_height(self, net, row):
        if net in row.wide:
            return row.wide[net]
        return HEAVY_H if net in self.heavy else 1.0

    # --------------------------------------------------------------------------
    # Guard ring
    # --------------------------------------------------------------------------

    def ring_start(self):
        self.ring_base = self.y
        self.y += RING_W + RING_GAP
        self.ringed = [float("inf"), float("inf"), float("-inf"), float("-inf")]

    def ring_end(self, net, well=None):
        canvas = self.canvas
        box, self.ringed = self.ringed, None
        x0, x1 = box[0] - RING_GAP - RING_W, box[2] + RING_GAP + RING_W
        y0, y1 = self.ring_base, max(box[3], self.y) + RING_GAP + RING_W
        implant = "nsdm" if well else "psdm"
        sides = [(x0, y0, x1, y0 + RING_W), (x0, y1 - RING_W, x1, y1),
                 (x0, y0, x0 + RING_W, y1), (x1 - RING_W, y0, x1, y1)]
        for index, (a0, b0, a1, b1) in enumerate(sides):
            canvas.rect("tap", a0, b0, a1, b1)
            canvas.rect(implant, a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
            canvas.rect("li", a0 + 0.04, b0 + 0.04, a1 - 0.04, b1 - 0.04)
            canvas.rect("met1", a0 + 0.035, b0 + 0.035, a1 - 0.035, b1 - 0.035)
            if index < 2:
                canvas.cuts("licon", a0 + 0.12, b0 + 0.12, a1 - 0.12, b1 - 0.12, CUT, 0.34)
                canvas.cuts("mcon", a0 + 0.2, b0 + 0.12, a1 - 0.2, b1 - 0.12, CUT, 0.36)
            else:
                canvas.cuts("licon", a0 + 0.12, b0 + RING_W + 0.2, a1 - 0.12, b1 - RING_W - 0.2, CUT, 0.34)
                canvas.cuts("mcon", a0 + 0.12, b0 + RING_W + 0.2, a1 - 0.12, b1 - RING_W - 0.2, CUT, 0.36)

        # ring joins its net through a lane along the bottom side
        self.lane(net, y0 - 0.045, x0 + 0.1, x1 - 0.1)
        canvas.via1(x0 + 0.1, y0 + 0.035, x1 - 0.1, y0 + RING_W - 0.035)
        if well:
            self.wells.append([well, x0, y0, x1, y1])
        self.grow(x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.y = y1

    # --------------------------------------------------------------------------
    # Tap row
    # --------------------------------------------------------------------------

    def tap_row(self, net, x0, x1, well):
        canvas = self.canvas
        y0, y1 = self.y, self.y + TAP_H
        canvas.rect("tap", x0, y0, x1, y1)
        canvas.rect("nsdm" if well else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        canvas.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, CUT, 0.34)
        canvas.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        canvas.cuts("mcon", x0 + 0.2, y0 + 0.12, x1 - 0.2, y1 - 0.12, CUT, 0.36)
        canvas.rect("met1", x0 + 0.1, y0 + 0.035, x1 - 0.1, y1 - 0.035)
        lane = self.lane(net, y0 - 0.045, x0 + 0.1, x1 - 0.1)
        canvas.via1(x0 + 0.1, y0 + 0.035, x1 - 0.1, y1 - 0.035)
        if well:
            self.wells.append([well, x0, y0, x1, y1])
        self.grow(x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.y = y1
        return lane

    # --------------------------------------------------------------------------
    # Row of transistors
    # --------------------------------------------------------------------------

    def row(self, row, x0=0.0):
        canvas = self.canvas
        n_type = row.kind == "n"
        width = sum(s.length for s in row.segments) + row.gap * (len(row.segments) - 1)
        x1 = x0 + width

        self.tap_row(self.ground if n_type else row.well, x0, x1, None if n_type else row.well)
        self.y += TAP_GAP

        # lanes for sources and drains, below the diffusion
        below = row.sd_nets()
        lane_y = {}
        y = self.y
        for net in below:
            lane_y[net] = y
            y += self.lane_height(net) + LANE_STEP - LANE_H
        if below:
            self.y = y - (LANE_STEP - LANE_H) + ZONE_GAP
        y0 = self.y
        tallest = max(s.w for s in row.segments)

        strips = []     # (net, x) of every source or drain
        bars = []       # (net, x0, x1) of every gate bar
        x = x0
        for segment in row.segments:
            w, l = segment.w, segment.l
            canvas.rect("diff", x, y0, x + segment.length, y0 + w)
            for k, net in enumerate(segment.nets):
                left = x + k * (SD + l)
                centre = left + SD / 2
                strips.append((net, centre))
                canvas.cuts("licon", centre - CUT / 2, y0 + 0.12, centre + CUT / 2, y0 + w - 0.12, CUT, 0.17)
                li_low = min(y0 + 0.04, y0 + w / 2 - 0.25)
                li_high = max(y0 + w - 0.04, y0 + w / 2 + 0.25)
                canvas.rect("li", centre - 0.085, li_low, centre + 0.085, li_high)
                canvas.cuts("mcon", centre - CUT / 2, li_low + 0.03, centre + CUT / 2, li_high - 0.03, CUT, 0.19)
                low = lane_y[net] if net in lane_y else li_low - 0.06
                canvas.rect("met1", centre - STRIP_W / 2, low, centre + STRIP_W / 2, li_high + 0.03)
                if net in lane_y:
                    height = self.lane_height(net)
                    canvas.via1(centre - STRIP_W / 2, lane_y[net], centre + STRIP_W / 2, lane_y[net] + height)
                if net in row.over:
                    half = self.over_height(net, row) / 2
                    middle = y0 + row.over[net] * w
                    canvas.via1(centre - STRIP_W / 2, middle - half, centre + STRIP_W / 2, middle + half)

            # gate fingers, and one bar for each run of fingers on one net
            start = 0
            for k in range(len(segment.gates) + 1):
                if k < len(segment.gates) and segment.gates[k] == segment.gates[start]:
                    continue
                left = x + SD + start * (SD + l)
                right = x + SD + (k - 1) * (SD + l) + l
                for finger in range(start, k):
                    gx = x + SD + finger * (SD + l)
                    canvas.rect("poly", gx, y0 - ENDCAP, gx + l, y0 + w + BAR_GAP, match=segment.match)
                bar_y = y0 + w + BAR_GAP
                canvas.rect("poly", left, bar_y, right, bar_y + BAR_H)
                canvas.rect("npc", left - 0.1, bar_y - 0.1, right + 0.1, bar_y + BAR_H + 0.1)
                for finger in range(start, k):
                    gx = x + SD + finger * (SD + l)
                    canvas.cuts("licon", gx + 0.05, bar_y + 0.14, gx + l - 0.05, bar_y + BAR_H - 0.14, CUT, 0.17)
                canvas.rect("li", left, bar_y + 0.06, right, bar_y + BAR_H - 0.06)
                canvas.cuts("mcon", left + 0.06, bar_y + 0.14, right - 0.06, bar_y + BAR_H - 0.14, CUT, 0.19)
                canvas.rect("met1", left, bar_y + 0.055, right, bar_y + BAR_H - 0.055)
                bars.append((segment.gates[start], left, right, bar_y))
                start = k
            x += segment.length + row.gap

        # implants and wells around the diffusions
        low_x, high_x = x0, x1
        top = y0 + tallest
        if n_type:
            canvas.rect("nsdm", low_x - 0.125, y0 - 0.125, high_x + 0.125, top + 0.125)
            canvas.rect("hvntm", low_x - 0.185, y0 - 0.185, high_x + 0.185, top + 0.185)
        else:
            canvas.rect("psdm", low_x - 0.125, y0 - 0.125, high_x + 0.125, top + 0.125)
            self.wells.append([row.well, low_x, y0, high_x, top])

        # lanes over the diffusion
        for net, share in row.over.items():
            xs = [c for n, c in strips if n == net]
            half = self.over_height(net, row) / 2
            middle = y0 + share * tallest
            self.lane(net, middle - half, min(xs) - STRIP_W / 2, max(xs) + STRIP_W / 2, 2 * half)
        for net, y in lane_y.items():
            xs = [c for n, c in strips if n == net]
            self.lane(net, y, min(xs) - STRIP_W / 2, max(xs) + STRIP_W / 2, self.lane_height(net))

        # lanes for the gates, above the bars, each bar with a stub
        self.y = y0 + tallest + BAR_GAP + BAR_H + ZONE_GAP
        gate_y = {}
        for index, net in enumerate(row.gate_nets()):
            gate_y[net] = self.y + index * LANE_STEP
        for net, left, right, bar_y in bars:
            centre = (left + right) / 2
            lane = gate_y[net]
            canvas.rect("met1", centre - STRIP_W / 2, bar_y + 0.055, centre + STRIP_W / 2, lane + LANE_H)
            canvas.via1(centre - STRIP_W / 2, lane, centre + STRIP_W / 2, lane + LANE_H)
        for net, y in gate_y.items():
            xs = [(left + right) / 2 for n, left, right, _ in bars if n == net]
            self.lane(net, y, min(xs) - STRIP_W / 2, max(xs) + STRIP_W / 2)
        self.y += (len(gate_y) - 1) * LANE_STEP + LANE_H
        self.grow(x0 - 0.2, y0 - 0.2, x1 + 0.2, self.y)
        return y0

    # --------------------------------------------------------------------------
    # Row of poly resistors
    # --------------------------------------------------------------------------

    def resistor_row(self, row, x0=0.0):
        canvas = self.canvas
        self.y += 1.0
        base = self.y + 0.95            # centre line of the lowest strips
        stubs = []                      # (net, x, y) where a met1 stub starts
        x = x0
        top = base
        for resistor in row.resistors:
            body0 = x + Resistor.HEAD
            body1 = body0 + resistor.l
            end0, end1 = x, body1 + Resistor.HEAD
            heads = []
            for strip in range(resistor.folds):
                yc = base + strip * Resistor.PITCH
                top = max(top, yc)
                canvas.rect("poly", end0, yc - 0.175, end1, yc + 0.175)
                canvas.rect("polyres", body0, yc - 0.175, body1, yc + 0.175)
                canvas.rect("rpm", end0 - 0.2, yc - 0.635, end1 + 0.2, yc + 0.635)
                canvas.rect("psdm", end0 - 0.5, yc - 0.95, end1 + 0.5, yc + 0.95)
                canvas.rect("npc", end0 - 0.095, yc - 0.27, end1 + 0.095, yc + 0.27)
                for side, (lo, hi) in enumerate(((body0 - 2.0, body0), (body1, body1 + 2.0))):
                    canvas.rect("licon", lo, yc - 0.095, hi, yc + 0.095)
                    if side == 0:
                        canvas.rect("li", end0, yc - 0.175, body0 + 0.08, yc + 0.175)
                    else:
                        canvas.rect("li", body1 - 0.08, yc - 0.175, end1, yc + 0.175)
                    canvas.cuts("mcon", lo + 0.01, yc - 0.085, hi - 0.01, yc + 0.085, CUT, 0.19)
                    canvas.rect("met1", lo - 0.05, yc - 0.17, hi + 0.05, yc + 0.17)
                    heads.append(((lo + hi) / 2, yc))

            # series joins, right and left in turn
            for strip in range(resistor.folds - 1):
                side = 1 if strip % 2 == 0 else 0
                (hx, y_low), (_, y_high) = heads[2 * strip + side], heads[2 * strip + 2 + side]
                canvas.rect("met1", hx - STRIP_W / 2, y_low, hx + STRIP_W / 2, y_high)

            # the first head leaves sideways when strips lie above it
            hx, hy = heads[0]
            if resistor.folds > 1:
                out = end0 - 1.0
                canvas.rect("met1", out - STRIP_W / 2, hy - 0.17, hx, hy + 0.17)
                stubs.append((resistor.left, out, hy))
            else:
                stubs.append((resistor.left, hx, hy))
            last = 2 * (resistor.folds - 1) + (1 if resistor.folds % 2 else 0)
            stubs.append((resistor.right, *heads[last]))
            self.grow(end0 - 1.5, base - 0.95, end1 + 0.5, top + 0.95)
            x = end1 + row.gap

        self.y = top + 0.95 + ZONE_GAP
        lane_y = {}
        for index, net in enumerate(row.nets()):
            lane_y[net] = self.y + index * LANE_STEP
        for net, centre, y in stubs:
            lane = lane_y[net]
            canvas.rect("met1", centre - STRIP_W / 2, y - 0.17, centre + STRIP_W / 2, lane + LANE_H)
            canvas.via1(centre - STRIP_W / 2, lane, centre + STRIP_W / 2, lane + LANE_H)
        for net, y in lane_y.items():
            xs = [c for n, c, _ in stubs if n == net]
            self.lane(net, y, min(xs) - STRIP_W / 2, max(xs) + STRIP_W / 2)
        self.y += (len(lane_y) - 1) * LANE_STEP + LANE_H
        self.grow(x0, base, x, self.y)

    # --------------------------------------------------------------------------
    # Wells, straps on the left, labels
    # --------------------------------------------------------------------------

    def finish(self, ports, names=(), both_ends=()):
        canvas = self.canvas

        # one nwell per supply, around its rows, labelled with its net
        by_net = {}
        for net, x0, y0, x1, y1 in self.wells:
            box = by_net.setdefault(net, [x0, y0, x1, y1])
            by_net[net] = [min(box[0], x0), min(box[1], y0), max(box[2], x1), max(box[3], y1)]
        for net, (x0, y0, x1, y1) in by_net.items():
            canvas.rect("nwell", x0 - WELL_ENC, y0 - WELL_ENC, x1 + WELL_ENC, y1 + WELL_ENC)
            canvas.label("nwelllbl", net, x0, y0)
            self.grow(x0 - WELL_ENC, y0 - WELL_ENC, x1 + WELL_ENC, y1 + WELL_ENC)

        # met3 straps over the cell, one for every port and every net with
        # lanes in more than one row, a second one at the right for both_ends
        count = {}
        for net, *_ in self.lanes:
            count[net] = count.get(net, 0) + 1
        strapped = [net for net in ports if net in count]
        strapped += [net for net in count if net not in strapped and count[net] > 1]
        width = {net: HEAVY_W if net in self.heavy else STRAP_W for net in strapped}
        straps = []     # (net, x, is_port_strap)
        x = self.extent[0] + 0.5
        for net in strapped:
            straps.append((net, snap(x), True))
            x += width[net] + STRAP_GAP
        x = self.extent[2] - 0.5
        for net in both_ends:
            x -= width[net]
            straps.append((net, snap(x), False))
            x -= STRAP_GAP
        bottom = self.extent[1]
        for net, x, first in straps:
            ys = [(y0, y1) for n, y0, y1, *_ in self.lanes if n == net]
            low = bottom if first and net in ports else min(y0 for y0, _ in ys)
            high = max(y1 for _, y1 in ys)
            canvas.rect("met3", x, low, x + width[net], high)
            for y0, y1 in ys:
                canvas.via2(x, y0, x + width[net], y1)
            if not first:
                continue
            if net in ports:
                canvas.rect("met3pin", x, low, x + width[net], low + 1.0)
                canvas.label("met3pin", net, x + width[net] / 2, low + 0.5)
            elif net in names:
                canvas.label("met3lbl", net, x + width[net] / 2, (low + high) / 2)

        # lanes reach their straps
        for net, y0, y1, x0, x1 in self.lanes:
            for strap_net, x, _ in straps:
                if strap_net == net:
                    x0 = min(x0, x)
                    x1 = max(x1, x + width[net])
            canvas.rect("met2", x0, y0, x1, y1)

        # thick-oxide marker over the whole cell
        canvas.rect("hvi", self.extent[0] - 0.5, self.extent[1] - 0.5,
                    self.extent[2] + 0.5, self.extent[3] + 0.5)
        return self.canvas.cell


# ------------------------------------------------------------------------------
# tp_mirror
# ------------------------------------------------------------------------------

def mirror_units(input_at):
    """One matched row of 11 units, each an island of two fingers around its
    drain, with a dummy island at each end."""
    units = ["dummy"] + ["out"] * 11 + ["dummy"]
    units[1 + input_at] = "in"
    islands = []
    for unit in units:
        drain = {"dummy": "VSS", "out": "X", "in": "XREF"}[unit]
        gate = "VSS" if unit == "dummy" else "IDAC"
        match = None if unit == "dummy" else "mirror_units"
        islands.append(Segment(12, 0.6, ["VSS", drain, "VSS"], [gate, gate], match))
    return islands


def tp_mirror():
    layout = Layout("tp_mirror", "VSS", heavy=["M", "X", "VSS"])

    # matched units in a P+ ring with the cascodes, inputs on the diagonal
    # about the centre
    layout.ring_start()
    for input_at in (4, 6):
        layout.row(Row("n", mirror_units(input_at), over={"VSS": 0.2, "X": 0.5, "XREF": 0.8}, gap=0.4,
                       wide={"VSS": 3.2}))
        layout.y += 0.4

    # cascodes, each an island, inputs in the middle of the outputs
    out = [Segment(12.5, 0.5, ["X", "M", "X"], ["VG"] * 2, "mirror_cascodes") for _ in range(4)]
    inp = [Segment(12.5, 0.5, ["XREF", "IDAC", "XREF"], ["VCI"] * 2, "mirror_cascodes") for _ in range(2)]
    cascodes = out[:2] + inp + out[2:]
    layout.row(Row("n", cascodes, over={"M": 0.2, "X": 0.45, "IDAC": 0.68, "XREF": 0.88}, gap=0.6))
    layout.ring_end("VSS")
    layout.y += 0.8

    # parking of X and the enable inverter
    park = [
        Segment(0.5, 0.5, ["ENB", "VSS"], ["EN"]),
        Segment(1.0, 0.5, ["VSS", "X"], ["ENB"]),
    ]
    layout.row(Row("n", park, gap=1.0))
    layout.y += NWELL_GAP
    layout.row(Row("p", [Segment(1.0, 0.5, ["ENB", "VDD"], ["EN"])], well="VDD"))

    return layout.finish(["VDD", "VSS", "EN", "IDAC", "VCI", "X", "XREF", "VG", "M"], names=["ENB"],
                         both_ends=["VSS"])


# ------------------------------------------------------------------------------
# tp_boost
# ------------------------------------------------------------------------------

def tp_boost():
    layout = Layout("tp_boost", "VSS")
    IB = "IREF_BOOST"

    # level resistor, then the two input gate resistors
    # The level resistor is folded into the schematic's four strips of 46.76 um,
    # which together equal one strip of 190 um (make level-check).
    layout.resistor_row(ResistorRow([Resistor(46.76, "VLEVEL", "VSS", folds=4)]))
    layout.resistor_row(ResistorRow([Resistor(10, "XREF", "GREF"), Resistor(10, "X", "GX")], gap=3.0))
    layout.y += 1.0

    # folding sinks as mirror-image islands AB and BA, then the NMOS cascodes
    sinks = [Segment(2.0, 4.0, ["F1", "VSS", "F2"], ["O1"] * 2, "folding_sinks"),
             Segment(2.0, 4.0, ["F2", "VSS", "F1"], ["O1"] * 2, "folding_sinks")]
    casc1 = Segment(4.0, 1.0, ["O1", "F1"], ["NBC"], "nmos_cascodes")
    casc2 = Segment(4.0, 1.0, ["F2", "VG"], ["NBC"], "nmos_cascodes")
    layout.row(Row("n", sinks + [casc1, casc2], gap=1.5))
    layout.y += 0.4

    # bias, enable and power-down inverters, parking switches
    small = [
        Segment(0.5, 10.0, ["NBC", "VSS", "PBC"], ["NBC", "NBC"]),
        Segment(1.0, 0.5, ["VCI", "VLEVEL"], ["VCI"]),
        Segment(0.5, 0.5, ["ENB", "VSS", "PDHB"], ["EN", "PDH"]),
        Segment(1.0, 0.5, ["O1", "VSS", "NBC"], ["PD", "PD"]),
        Segment(1.0, 0.5, ["VCI", "VSS", "VG"], ["PD", "ENB"]),
    ]
    layout.row(Row("n", small, gap=1.5))
    layout.y += NWELL_GAP

    # every PMOS on VDDH inside one N+ ring
    layout.ring_start()

    # top current sources as mirror-image islands AB and BA, tail, diode and
    # bias sources
    tops = [Segment(2.0, 4.0, ["P1", "VDDH", "P2"], [IB] * 2, "top_sources"),
            Segment(2.0, 4.0, ["P2", "VDDH", "P1"], [IB] * 2, "top_sources")]
    tail = Segment(2.0, 4.0, ["TAIL", "VDDH", "TAIL"], [IB] * 2, "tails")
    diode = Segment(2.0, 4.0, [IB, "VDDH", "VCI"], [IB] * 2)
    nbc = Segment(2.0, 8.0, ["VDDH", "NBC"], [IB])
    layout.row(Row("p", tops + [tail, diode, nbc], gap=1.5, well="VDDH"))
    layout.y += 0.4

    # input pair, cross-coupled over two rows, each device in two halves
    pair = "input_pair"
    layout.row(Row("p", [Segment(0.5, 8.0, ["F1", "TAIL", "F2"], ["GREF", "GX"], pair)], well="VDDH"))
    layout.y += 0.4
    layout.row(Row("p", [Segment(0.5, 8.0, ["F2", "TAIL", "F1"], ["GX", "GREF"], pair)], well="VDDH"))
    layout.y += 0.4

    # PMOS cascodes, cascode bias diode, power-down parking
    pcasc1 = Segment(4.0, 1.0, ["O1", "P1"], ["PBC"], "pmos_cascodes")
    pcasc2 = Segment(4.0, 1.0, ["P2", "VG"], ["PBC"], "pmos_cascodes")
    pbc = Segment(0.5, 16.0, ["PBC", "VDDH"], ["PBC"])
    park = Segment(1.0, 0.5, [IB, "VDDH", "PBC"], ["PDHB", "PDHB"])
    pdinv = Segment(1.0, 0.5, ["PDHB", "VDDH"], ["PDH"])
    layout.row(Row("p", [pcasc1, pcasc2, pbc, park, pdinv], gap=1.5, well="VDDH"))
    layout.ring_end("VDDH", well="VDDH")

    # enable inverter in a well of its own on VDD, 2 um from the VDDH well
    layout.y += 3.5
    layout.row(Row("p", [Segment(1.0, 0.5, ["ENB", "VDD"], ["EN"])], well="VDD"))

    ports = ["VDD", "VDDH", "VSS", "PD", "PDH", "EN", IB, "X", "XREF", "VG", "VCI"]
    return layout.finish(ports, names=["GX", "GREF", "ENB", "PDHB", "NBC", "PBC", "VLEVEL",
                                       "TAIL", "F1", "F2", "P1", "P2", "O1"])


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for build in (tp_mirror, tp_boost):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(os.path.join(args.out, cell.name + ".gds"))
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
