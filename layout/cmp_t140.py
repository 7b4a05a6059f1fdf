#!/usr/bin/env python3
"""Layout of cmp_t140 (comparator_core, trim and input pair), drawn by hand with gdstk."""
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# device table
# Each entry is one stick of diffusion: (columns, gates, w, l), where w is the
# finger width. A schematic device may be split over several fingers or sticks
# (LVS merges parallel fingers), so the totals must match cells/cmp_t140.spice
# and cells/comparator_core.spice line by line.
UNIT = (0.3, 0.25)           # trim varactor unit, XVP0 .. XVN4
HALF_UNIT = (0.15, 0.25)     # XVPC, XVNC
PAIR = (0.625, 0.2)          # XMP 2 fingers, XMN 6 fingers, 2 end dummies
TRIM_FINGERS = {4: 4, 3: 2, 2: 1, 1: 1}   # varactor fingers per bit in each trim quadrant
TRIM_STRIPS = {4: 2, 3: 2, 2: 2, 1: 1}
# The drivers are static after the search, so they take as few fingers as a
# row 3.2 um high allows: every drawn finger is a device of its own in the
# extracted netlist, and each costs simulation time at every time point.
DRIVER_N = {0: (0.2, 1), 1: (0.4, 1), 2: (0.8, 1), 3: (1.6, 1), 4: (1.6, 2)}   # finger w, fingers
DRIVER_P = {0: (0.4, 1), 1: (0.8, 1), 2: (1.6, 1), 3: (3.2, 1), 4: (3.2, 2)}
LMIN = 0.13

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cmp_t140.gds")

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
         "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
         "v3": (49, 0), "m4": (50, 0)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
GRID = 0.005

cell = gdstk.Cell("cmp_t140")
shapes = defaultdict(list)     # routing layer: [(net, x0, y0, x1, y1)]


def snap(v):
    return round(v / GRID) * GRID


def box(layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    if net is not None:
        shapes[layer].append((net, x0, y0, x1, y1))


def via(layer, x, y):
    x, y = snap(x), snap(y)
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(layer, x, y, text):
    number, kind = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# stubs and tracks
# Every terminal leaves its row on a Metal2 stub, which ends on its net's
# Metal3 track in the channel on that side. Tracks of one net in different
# channels are joined by one Metal4 line at a chosen x.
stubs = defaultdict(list)      # (channel, net): [x]
# stubs in channel K that the latch wiring draws itself, with no track
OWN_STUBS = {("K", "OUTP"), ("K", "OUTN"), ("K", "XP"), ("K", "XN")}
stub_ends = []                 # (channel, net, x, y_start, direction)


def stub(channel, net, x, y, direction):
    stubs[(channel, net)].append(x)
    stub_ends.append((channel, net, x, y, direction))


class Row:
    """Sticks of one kind with their column side on edge and their gates facing away from it."""

    def __init__(self, kind, edge, side, below, above, rail_net, bars=False, bar_nets=(), rail=None):
        self.kind, self.edge, self.side = kind, edge, side
        self.bars = bars
        self.bar_nets = set(bar_nets)
        self.rail = rail or ((-1.50, -0.90) if bars or bar_nets else (-1.00, -0.40))
        self.rail_net = rail_net
        self.column_channel = below if side > 0 else above
        self.gate_channel = above if side > 0 else below
        self.x_min, self.x_max, self.reach = 1e9, -1e9, 0.3

    def y(self, depth):
        return self.edge + self.side * depth

    def box(self, layer, x0, d0, x1, d1, net=None):
        box(layer, x0, self.y(d0), x1, self.y(d1), net)

    def stick(self, x0, columns, gates, w, l, gate_mode="pads", strips=1, bar_depth=None, through=(), bar_stub=None):
        x0 = snap(x0)
        narrow = w < 0.3
        gap = 0.14 if narrow else 0.11
        # a second strip of units sits under the same poly fingers, one active space away
        strip_pitch = max(w, 0.3) + 0.21
        height = max(w, 0.3) + (strips - 1) * strip_pitch
        pitch = l + 0.16 + 2 * gap
        end = gap + 0.23
        width = 2 * end + len(gates) * l + (len(gates) - 1) * (0.16 + 2 * gap)
        xc = [x0 + 0.15 + k * pitch for k in range(len(columns))]
        xg = [x0 + end + k * pitch for k in range(len(gates))]
        assert len(columns) == len(gates) + 1
        self.x_min, self.x_max = min(self.x_min, x0), max(self.x_max, x0 + width)
        self.reach = max(self.reach, height)

        # diffusion and contacts
        strip_height = max(w, 0.3)
        count = max(1, int((strip_height - 0.14 + 0.18 + 1e-6) // 0.34))
        first = snap((strip_height - (count * 0.16 + (count - 1) * 0.18)) / 2)
        for n in range(strips):
            base = n * strip_pitch
            self.box("activ", x0, base, x0 + width, base + w)
            if narrow:
                for x in xc:
                    self.box("activ", x - 0.15, base, x + 0.15, base + 0.3)
            for x in xc:
                for k in range(count):
                    d = base + first + k * 0.34
                    self.box("cont", x - 0.08, d, x + 0.08, d + 0.16)
        for x, net in zip(xc, columns):
            top = (strips - 1) * strip_pitch + first + (count - 1) * 0.34 + 0.21
            if net == self.rail_net:
                self.box("m1", x - 0.105, min(self.rail[1], -0.16), x + 0.105, max(self.rail[1], top))
            elif self.bars or net in self.bar_nets:
                self.box("m1", x - 0.105, -0.62, x + 0.105, top)
            else:
                self.box("m1", x - 0.105, -0.16, x + 0.105, top)
                self.box("v1", x - 0.095, 0.02, x + 0.095, 0.21)
                self.box("m2", x - 0.1, -0.03, x + 0.1, 0.26, net)
                stub(self.column_channel, net, x, self.y(0.115), -self.side)
        joined = [(x, net) for x, net in zip(xc, columns) if self.bars or net in self.bar_nets]
        if joined:
            # of two middle columns the outer one, so a stick and its mirror image match
            middle, net = max(joined[(len(joined) - 1) // 2], joined[len(joined) // 2], key=lambda item: (abs(item[0]), item[0]))
            if bar_stub is not None:
                middle = snap(bar_stub)
            # one Metal1 bar joins the columns of the net, under the stubs of the others
            self.box("m1", min(joined[0][0], middle) - 0.105, -0.64, max(joined[-1][0], middle) + 0.105, -0.34)
            self.box("v1", middle - 0.095, -0.585, middle + 0.095, -0.395)
            self.box("m2", middle - 0.1, -0.635, middle + 0.1, -0.345, net)
            stub(self.column_channel, net, middle, self.y(-0.49), -self.side)

        # gates
        edge = height if bar_depth is None else bar_depth
        for k, x in enumerate(xg):
            reach = 0.18 if gates[k] in through else 0.24 if gate_mode == "bar" else 0.48
            self.box("poly", x, -0.18, x + l, edge + reach)
        if gate_mode == "bar":
            return xg, width
        groups = []
        # With the rail beyond the gates, a rail column runs out between the pads,
        # so a gate next to one takes a narrow pad moved away from it.
        far_rail = self.rail[0] > 0
        for k, net in enumerate(gates):
            if net in through:
                continue
            shift = 0.0
            if far_rail and columns[k] == self.rail_net:
                shift = 0.14
            if far_rail and columns[k + 1] == self.rail_net:
                assert not shift, (columns, gates)
                shift = -0.14
            if groups and groups[-1][0] == net and not shift and not groups[-1][2] and xg[k - 1] + l / 2 in groups[-1][1]:
                groups[-1][1].append(xg[k] + l / 2)
            else:
                groups.append((net, [xg[k] + l / 2], shift))
        for net, centres, shift in groups:
            if shift:
                x = centres[0] + shift
                self.box("poly", x - 0.15, edge + 0.18, x + 0.15, edge + 0.48)
                self.box("cont", x - 0.08, edge + 0.25, x + 0.08, edge + 0.41)
                self.box("m1", x - 0.105, edge + 0.18, x + 0.105, edge + 0.63)
                self.box("v1", x - 0.095, edge + 0.235, x + 0.095, edge + 0.425)
                self.box("m2", x - 0.1, edge + 0.185, x + 0.1, edge + 0.475, net)
                stub(self.gate_channel, net, x, self.y(edge + 0.33), self.side)
                continue
            half = max(0.15, l / 2)
            tie = None
            if net == self.rail_net and net in (columns[0], columns[-1]):
                tie = xc[0] if centres[0] == xg[0] + l / 2 and columns[0] == net else None
                if centres[-1] == xg[-1] + l / 2 and columns[-1] == net:
                    tie = xc[-1]
            if tie is not None:
                # A dummy gate on the rail goes to its own end column on Metal1, so
                # no supply track is needed in the gate channel.
                for x in centres:
                    self.box("poly", x - half, edge + 0.18, x + half, edge + 0.48)
                    self.box("cont", x - 0.08, edge + 0.25, x + 0.08, edge + 0.41)
                top = first + (count - 1) * 0.34 + 0.21
                self.box("m1", tie - 0.105, top - 0.1, tie + 0.105, edge + 0.48)
                self.box("m1", min(tie - 0.105, centres[0] - half), edge + 0.18,
                         max(tie + 0.105, centres[-1] + half), edge + 0.48)
                continue
            for x in centres:
                self.box("poly", x - half, edge + 0.18, x + half, edge + 0.48)
                self.box("cont", x - 0.08, edge + 0.25, x + 0.08, edge + 0.41)
            self.box("m1", centres[0] - half, edge + 0.18, centres[-1] + half, edge + 0.48)
            x = centres[len(centres) // 2]
            self.box("v1", x - 0.095, edge + 0.235, x + 0.095, edge + 0.425)
            self.box("m2", x - 0.1, edge + 0.185, x + 0.1, edge + 0.475, net)
            stub(self.gate_channel, net, x, self.y(edge + 0.33), self.side)
        return xg, width

    def finish(self, strap_x):
        # supply rail over its tie, reaching the strap at strap_x
        x0, x1 = min(self.x_min - 0.5, strap_x - 0.3), max(self.x_max + 0.5, strap_x + 0.3)
        self.box("m1", x0, self.rail[0], x1, self.rail[1])
        lo, hi = self.x_min - 0.4, self.x_max + 0.4
        middle = sum(self.rail) / 2
        self.box("activ", lo, middle - 0.15, hi, middle + 0.15)
        count = int((hi - lo - 0.16) // 0.36)
        start = lo + (hi - lo - count * 0.36 + 0.2) / 2
        for k in range(count):
            x = start + k * 0.36
            self.box("cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
        self.box("v1", strap_x - 0.095, middle - 0.095, strap_x + 0.095, middle + 0.095)
        if self.kind == "n":
            self.box("psd", lo - 0.18, middle - 0.33, hi + 0.18, middle + 0.33)
        else:
            self.box("psd", self.x_min - 0.18, -0.30, self.x_max + 0.18, self.reach + 0.30)
            self.box("nwell", min(lo - 0.24, self.x_min - 0.31), middle - 0.39,
                     max(hi + 0.24, self.x_max + 0.31), self.reach + 0.31)
            if middle > 0:
                self.box("nwell", min(lo - 0.24, self.x_min - 0.31), -0.31, max(hi + 0.24, self.x_max + 0.31), middle + 0.39)


def tracks_and_links(channels, links, strap):
    """Draw every track (channel: [(y, nets)]) and link ((net, x, channels)), with their vias."""
    level_of = {}
    for channel, rows in channels.items():
        for y, nets in rows:
            for net in nets:
                assert (channel, net) not in level_of, (channel, net)
                level_of[(channel, net)] = y
    spans = defaultdict(list)
    for (channel, net), xs in stubs.items():
        if (channel, net) in OWN_STUBS:
            continue
        if (channel, net) not in level_of:
            raise SystemExit(f"no track for {net} in channel {channel}")
        spans[(channel, net)] += xs

    # Metal2 stubs, at least 0.75 um long for the minimum area
    # Stubs of one net that nearly meet on a track share one via.
    placed = defaultdict(list)
    for channel, net, x, y, direction in stub_ends:
        if (channel, net) in OWN_STUBS:
            continue
        yt = level_of[(channel, net)]
        assert (yt - y) * direction > 0, (channel, net, x, y, yt)
        far = yt + 0.145 * direction
        if abs(far - y) < 0.6:
            far = y + 0.6 * direction
        box("m2", x - 0.1, y, x + 0.1, far, net)
        near = [other for other in placed[(channel, net)] if abs(x - other) < 0.42]
        if near:
            box("m2", min(x, near[0]) - 0.1, yt - 0.145, max(x, near[0]) + 0.1, yt + 0.145, net)
        else:
            via("v2", x, yt)
            placed[(channel, net)].append(x)
    for net, x, names in links:
        ys = [level_of[(channel, net)] for channel in names]
        box("m4", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145, net)
        for channel, y in zip(names, ys):
            spans[(channel, net)].append(x)
            via("v3", x, y)
    for (channel, net), y in level_of.items():
        if channel == "M":
            continue
        xs = spans[(channel, net)]
        if net in strap:
            xs.append(strap[net])
            via("v2", strap[net], y)
        assert xs, (channel, net)
        x0, x1 = min(xs) - 0.145, max(xs) + 0.145
        if x1 - x0 < 0.8:
            middle = (x0 + x1) / 2
            x0, x1 = middle - 0.4, middle + 0.4
        box("m3", x0, y - 0.1, x1, y + 0.1, net)
    return level_of


def clash(layer, space):
    """Pieces of different nets on one routing layer closer than space, from this script's own records."""
    pieces = sorted(shapes[layer], key=lambda piece: piece[1])
    found = []
    for i, (net, x0, y0, x1, y1) in enumerate(pieces):
        for other, u0, v0, u1, v1 in pieces[i + 1:]:
            if u0 >= x1 + space:
                break
            if other != net and v0 < y1 + space - 1e-6 and y0 < v1 + space - 1e-6 and u0 < x1 + space - 1e-6:
                found.append((layer, net, other, (x0, y0), (u0, v0)))
    return found


def sign_of(x):
    return 1 if x > 0 else -1


def mirror_nets(nets):
    swap = {"DP": "DN", "DN": "DP", "XP": "XN", "XN": "XP", "OUTP": "OUTN", "OUTN": "OUTP",
            "GP": "GN", "GN": "GP", "INP": "INN", "INN": "INP", "CALP": "CALN", "CALN": "CALP",
            "OPB": "ONB", "ONB": "OPB", "OPA": "ONA", "ONA": "OPA"}
    return [swap.get(net, net) for net in reversed(nets)]


def width_of(gates, w, l):
    gap = 0.14 if w < 0.3 else 0.11
    return 2 * (gap + 0.23) + len(gates) * l + (len(gates) - 1) * (0.16 + 2 * gap)


def pair_of(x_left, row, columns, gates, w, l, through=()):
    """A stick on the right and its mirror image on the left."""
    width = width_of(gates, w, l)
    row.stick(x_left, columns, gates, w, l, through=through)
    row.stick(-x_left - width, mirror_nets(columns), mirror_nets(gates), w, l, through=through)
    return width


def driver_stick(bit, supply, finger_w, count):
    trim, tb, ta = f"TRIM{bit}", f"TB{bit}", f"TA{bit}"
    if count == 1:
        return [tb, supply, ta], [trim, tb]
    columns = [supply if k % 2 == 0 else tb for k in range(count + 1)]
    columns += [ta if k % 2 == 0 else supply for k in range(count)]
    return columns, [trim] * count + [tb] * count


def buffer_row(row, supply, mux, widths, driver_gates):
    """One side of the input mux, the second output inverters, the DEC drivers and keepers, the mode buffer."""
    pair_of(0.2, row, *mux, widths["mux"], LMIN)
    x = 0.2 + width_of(["G"] * 8, widths["mux"], LMIN) + 0.4
    x += pair_of(x, row, [supply, "OPA"], ["OPB"], widths["second"], LMIN) + 0.4
    row.stick(x, ["DEC", supply, "DECB"], driver_gates, widths["drivers"], LMIN)
    mode = width_of(["G"] * 2, widths["mode"], LMIN)
    row.stick(-x - mode, ["CALENB", supply, "CALENA"], ["CALEN", "CALENB"], widths["mode"], LMIN)
    x += width_of(["G"] * 2, widths["drivers"], LMIN) + 0.4
    row.stick(x, ["DEC", supply, "DECB"], ["DECB", "DEC"], 0.3, 0.5)


def levels(base, names, pitch=0.5):
    """Tracks of a channel, 0.5 um apart from base upwards: [(y, nets)]."""
    return [(base + pitch * k, nets) for k, nets in enumerate(names)]


def build():
    channels, links = {}, []
    top = lambda channel: channels[channel][-1][0]

    # trim drivers: PMOS row over channel A, NMOS row under channel C
    # Each stick's TB and TA columns stand where channel C has room between
    # the trim units' stubs, which come down into C from the T1 row.
    bits = [4, 3, 2, 1, 0]
    driver_x = {4: -6.91, 3: 0.52, 2: 4.38, 1: 6.71, 0: 8.53}

    channels["A"] = levels(0.3, [[f"TB{b}" for b in bits], [f"TA{b}" for b in bits]])
    p0 = Row("p", top("A") + 0.6, +1, "A", "B", "VDD")
    for b in bits:
        columns, gates = driver_stick(b, "VDD", *DRIVER_P[b])
        p0.stick(driver_x[b], columns, gates, DRIVER_P[b][0], LMIN)
    channels["B"] = levels(p0.edge + p0.reach + 0.8, [[f"TRIM{b}" for b in bits], [f"TB{b}" for b in bits]])
    n0_reach = max(max(DRIVER_N[b][0], 0.3) for b in bits)
    n0 = Row("n", top("B") + 0.8 + n0_reach, -1, "B", "C", "VSS")
    for b in bits:
        columns, gates = driver_stick(b, "VSS", *DRIVER_N[b])
        n0.stick(driver_x[b], columns, gates, DRIVER_N[b][0], LMIN)
    channels["C"] = levels(n0.edge + 0.6, [["TA1"], ["TA4"], ["TB1"], ["TB2"], ["TA2"], ["TA3"],
                                           ["TA0"], ["TB0"], ["TB3"], ["TB4"]])
    links += [("TB4", -6.6, "ABC"), ("TA4", -4.0, "AC"), ("TB3", 0.2, "ABC"), ("TA3", 2.2, "AC"),
              ("TB2", 5.0, "ABC"), ("TA2", 5.55, "AC"), ("TB1", 7.2, "ABC"), ("TA1", 7.88, "AC"),
              ("TB0", 9.0, "ABC"), ("TA0", 9.75, "AC")]

    # trim array: two rows about the DP/DN crossing, P units lower left and upper right
    # Each unit column is two strips under one poly finger, so a bit's units share a
    # short gate and the poly bars are half as long.
    strips = 2
    height = 2 * UNIT[0] + 0.21
    t1 = Row("n", top("C") + 0.75, +1, "C", "M", "VSS", bars=True)
    e1 = t1.edge + height
    t2 = Row("n", e1 + 1.5 + height, -1, "M", "D", "VSS", bars=True)
    e2 = t2.edge - height
    slots, x = [], 1.1
    for size in (1, 1, 1, 2, 4):
        width = width_of([0] * size, *UNIT)
        slots.append((x, max(width, width_of([0], *HALF_UNIT))))
        x += slots[-1][1] + 0.3
    lower = [("TB0", "TA0", 1, 1, UNIT)]
    upper = [("CALENA", "CALENB", 1, 1, HALF_UNIT)]
    for sticks in (lower, upper):
        sticks += [(f"TB{b}", f"TA{b}", TRIM_FINGERS[b], TRIM_STRIPS[b], UNIT) for b in (1, 2, 3, 4)]
    outer = {}
    for row, sticks, left_net in ((t1, lower, 0), (t2, upper, 1)):
        for (x0, slot), names in zip(slots, sticks):
            size, count, (w, l) = names[2], names[3], names[4]
            width = width_of([0] * size, w, l)
            start = x0 + (slot - width) / 2
            left, right = names[left_net], names[1 - left_net]
            row.stick(-start - width, [left] * (size + 1), ["G"] * size, w, l, "bar", count, height)
            row.stick(start, [right] * (size + 1), ["G"] * size, w, l, "bar", count, height)
            outer[row] = start + width
    for row, edge, sign in ((t1, e1, +1), (t2, e2, -1)):
        y0, y1 = edge + sign * 0.08, edge + sign * 0.24
        reach = outer[row] - 0.34 + 0.0
        box("poly", -reach, y0, -0.6, y1)
        box("poly", 0.6, y0, reach, y1)
        for x in (-0.75, 0.75):
            box("poly", x - 0.15, edge + sign * 0.08, x + 0.15, edge + sign * 0.38)
            box("cont", x - 0.08, edge + sign * 0.15, x + 0.08, edge + sign * 0.31)
            box("m1", x - 0.15, edge + sign * 0.08, x + 0.15, edge + sign * 0.38)
            via("v1", x, edge + sign * 0.23)
    y_low, y_up = e1 + 0.23, e2 - 0.23
    # DP on Metal2 from lower left to upper right, DN on Metal3 the other way
    box("m2", -0.95, y_low - 0.1, -0.0, y_low + 0.1, "DP")
    box("m2", -0.2, y_low - 0.1, 0.0, y_up + 0.1, "DP")
    box("m2", -0.2, y_up - 0.1, 0.95, y_up + 0.1, "DP")
    for x, y in ((-0.75, y_up), (0.75, y_low)):
        box("m2", x - 0.19, y - 0.19, x + 0.19, y + 0.19, "DN")
        via("v2", x, y)
    box("m3", -2.045, y_up - 0.1, 0.2, y_up + 0.1, "DN")
    box("m3", 0.0, y_low - 0.1, 0.2, y_up + 0.1, "DN")
    box("m3", 0.0, y_low - 0.1, 0.95, y_low + 0.1, "DN")
    via("v2", 0.62, y_up)
    box("m3", 0.62 - 0.19, y_up - 0.19, 0.62 + 0.19, y_up + 0.19, "DP")
    box("m3", 0.62, y_up - 0.1, 2.045, y_up + 0.1, "DP")
    channels["M"] = [(y_up, ["DP", "DN"])]
    for b in (1, 2, 3, 4):
        for net in (f"TA{b}", f"TB{b}"):
            links.append((net, stubs[("D", net)][0], "CD"))
    rows = [p0, n0, t1, t2]

    # pair row: XXP at the middle of the pair, XLD and XXN inside the end dummies, tail switch halves
    channels["D"] = levels(t2.edge + 0.77, [["TA1", "TA2", "TA3", "TA4", "TB1", "TB2", "TB3", "TB4"],
                                            ["CALENB"], ["CALENA"], ["TAILB"], ["TAIL"], [], [], ["DP"], [], ["DN"]])
    base = top("D") + 0.6
    pr = Row("n", base, +1, "D", "E", "VSS", bar_nets=["TAIL"])
    pair_columns = ["VSS", "DP", "DP", "DP", "TAIL", "DN", "TAIL", "DN", "DN", "DN", "DN", "TAIL", "DN", "TAIL",
                    "DP", "DP", "VSS"]
    pair_gates = ["VSS", "VSS", "VSS", "GP", "GN", "GN", "GN", "GP", "GP", "GP", "GN", "GN", "GN", "GP", "GN", "VSS"]
    # XLD has one finger more than XXN, so the stick sits half a pitch left to keep XMP and XMN centred
    pitch = PAIR[1] + 0.16 + 0.22
    width = width_of(pair_gates, *PAIR)
    pr.stick(-width / 2 - pitch / 2, pair_columns, pair_gates, *PAIR)
    x = width / 2 + pitch / 2 + 0.4
    # XMD on the right with its image on the left
    pr.stick(x - pitch, ["TAIL", "TAIL"], ["GP"], 0.27, 0.2)
    pr.stick(-x - width_of(["GP"], 0.27, 0.2), ["VSS", "VSS"], ["VSS"], 0.27, 0.2)
    x += width_of(["GP"], 0.27, 0.2) + 0.4
    # the tail switch in 1 um fingers keeps the row low, so the DP and DN links to the cascodes are short
    pair_of(x, pr, ["TAILB", "TAIL", "TAILB", "TAIL", "TAILB"], ["CLK"] * 4, 1.0, LMIN)
    rows.append(pr)
    channels["E"] = levels(pr.edge + pr.reach + 0.8, [["CLK"], ["GN"], ["GP"], ["VDD"]], pitch=0.6)

    # first output inverters at the middle, latch and cascodes outside them
    # The gates on OUTP and OUTN leave both rows toward channel K as poly lines,
    # each shared by the NMOS below and the PMOS above, and both rows have their
    # rail and tie on the far side, so channel K holds only the short wiring of
    # the latch.
    outputs = ("OUTP", "OUTN")
    far_rail = (1.73, 2.33)
    k = Row("n", top("E") + 2.05, -1, "E", "K", "VSS", bar_nets=["XP", "XN"], rail=far_rail)
    buffer = width_of(["G"] * 2, 0.3, LMIN)
    gate_x, _ = k.stick(-buffer / 2, ["ONB", "VSS", "OPB"], ["OUTN", "OUTP"], 0.3, LMIN, through=outputs)
    latch_x = 1.06
    # the XP reset drain in the row above stands at xp_x, and XP's bar reaches out under it
    reset_x = latch_x + width_of(["G"], 1.0, LMIN) + 0.4
    xp_x = reset_x + 0.15 + 2 * (LMIN + 0.38)
    cascode = width_of(["G"] * 3, 1.0, LMIN)
    k.stick(latch_x, ["OUTN", "XP", "DP", "XP"], ["OUTP", "VDD", "VDD"], 1.0, LMIN, through=outputs, bar_stub=xp_x)
    k.stick(-latch_x - cascode, ["XN", "DN", "XN", "OUTP"], ["VDD", "VDD", "OUTN"], 1.0, LMIN, through=outputs,
            bar_stub=-xp_x)
    rows.append(k)

    # OUTN's bar under OUTP's, both in Metal1 between the rows, and the reset
    # drains joined on Metal3 at one level between the bars, so OUTP and OUTN
    # pass the XP and XN bars alike
    bar_y = {"OUTN": k.edge + 1.05, "OUTP": k.edge + 1.75}
    reset_y = k.edge + 1.4
    channels["K"] = [(k.edge + 0.45, ["DP", "DN"]), (k.edge + 2.0, ["ONB", "OPB"])]
    # one line each from the trim crossing past the pair drains to the cascodes
    links += [("DP", 1.9, "MDK"), ("DN", -1.9, "MDK")]

    r = Row("p", k.edge + 2.25, +1, "K", "F", "VDD", rail=far_rail)
    r.stick(-buffer / 2, ["ONB", "VDD", "OPB"], ["OUTN", "OUTP"], 0.4, LMIN, through=outputs)
    pair_of(latch_x, r, ["OUTN", "VDD"], ["OUTP"], 1.0, LMIN, outputs)
    x = reset_x + pair_of(reset_x, r, ["OUTN", "VDD", "XP"], ["CLK"] * 2, 0.5, LMIN) + 0.4
    pair_of(x, r, ["VDD", "DP"], ["CLK"], 0.5, LMIN)
    rows.append(r)

    # gate lines with their pads on the bars, drain stubs onto the bars
    latch_gate = latch_x + 0.34
    lines = [(gate_x[0], "OUTN"), (gate_x[1], "OUTP"), (latch_gate, "OUTP"), (-latch_gate - LMIN, "OUTN")]
    ends = {"OUTP": [], "OUTN": []}
    for x, net in lines:
        box("poly", x, k.edge, x + LMIN, r.edge)
        centre, y = x + LMIN / 2, bar_y[net]
        box("poly", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
        box("cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        ends[net].append(centre)
    drain = latch_x + 0.15
    for channel, net, x, y, direction in [item for item in stub_ends if item[:2] in OWN_STUBS]:
        if net in ("XP", "XN"):
            # straight across to the reset drain above
            box("m2", x - 0.1, y, x + 0.1, r.edge + 0.115, net)
            continue
        levels_reached = (bar_y[net], reset_y) if abs(x) < drain + 0.01 else (reset_y,)
        end = max(levels_reached) if direction > 0 else min(levels_reached)
        box("m2", x - 0.1, y, x + 0.1, end + 0.145 * direction, net)
        if abs(x) > drain + 0.01:
            via("v2", x, reset_y)
            box("m3", min(x, sign_of(x) * drain) - 0.145, reset_y - 0.1, max(x, sign_of(x) * drain) + 0.145, reset_y + 0.1, net)
        elif direction > 0:
            via("v1", x, bar_y[net])
            via("v2", x, reset_y)
            ends[net].append(x)
    for net, xs in ends.items():
        box("m1", min(xs) - 0.15, bar_y[net] - 0.15, max(xs) + 0.15, bar_y[net] + 0.15, net)

    # the mux nets take the levels next to LN, so its stubs run side by side only briefly
    channels["F"] = levels(r.edge + r.reach + 0.8, [["CLK"], ["CALENA"], ["CALENB"], ["ONA", "DEC"],
                                                    ["DECB", "OPA"], ["GP", "GN"], ["INP", "INN"], ["CALP", "CALN"]], pitch=0.5)

    # input mux, mode and output buffers, set-reset latch: NMOS under PMOS
    ln = Row("n", top("F") + 0.6, +1, "F", "G", "VSS")
    buffer_row(ln, "VSS", (["INN", "GN", "CALN", "GN", "INN"], ["CALENB", "CALENA", "CALENA", "CALENB"]),
               {"mux": 1.0, "second": 0.5, "drivers": 0.8, "mode": 0.3}, ["OPB", "ONB"])
    rows.append(ln)
    channels["G"] = levels(ln.edge + ln.reach + 0.8, [["CALEN", "DEC"], ["ONB"],
                                                      ["CALENB", "OPB"], ["ONA"], ["CALENA", "OPA", "DECB"]], pitch=0.8)
    lp_reach = 1.6
    lp = Row("p", top("G") + 0.8 + lp_reach, -1, "G", "H", "VDD")
    buffer_row(lp, "VDD", (["INN", "GN", "INN", "GN", "CALN", "GN", "CALN", "GN", "INN"],
                           ["CALENA"] * 3 + ["CALENB"] * 4 + ["CALENA"]),
               {"mux": 1.0, "second": 0.3, "drivers": 1.6, "mode": 0.6}, ["ONA", "OPA"])
    rows.append(lp)
    channels["H"] = levels(lp.edge + 0.6, [["INP", "INN", "ONA", "DEC"], ["GP", "GN", "DECB"],
                                           ["CALP", "CALN", "OPA"], ["CALENB"], ["CALENA"], ["TAILB"]], pitch=0.8)

    # tail bias device
    tl = Row("n", top("H") + 0.6, +1, "H", "I", "VSS")
    columns = ["VSS" if k % 2 == 0 else "TAILB" for k in range(9)]
    tl.stick(-width_of(["VBN"] * 8, 4.0, 0.5) / 2, columns, ["VBN"] * 8, 4.0, 0.5)
    rows.append(tl)
    channels["I"] = [(tl.edge + tl.reach + 0.8, ["VBN"])]
    links += [("TAILB", 8.6, "DH"), ("CLK", 6.3, "EF"),
              ("GP", -3.3, "EFH"), ("GN", 3.3, "EFH"), ("INP", -0.35, "FH"), ("INN", 0.35, "FH"),
              ("CALP", -2.3, "FH"), ("CALN", 2.3, "FH"), ("CALENA", -8.1, "DFGH"), ("CALENB", -7.5, "DFGH"),
              ("OPB", 5.4, "KG"), ("OPA", 6.85, "FGH"), ("ONB", -5.4, "KG"), ("ONA", -6.85, "FGH"),
              ("DEC", 8.0, "FGH"), ("DECB", 10.0, "FGH")]
    return channels, links, rows




PORT_LABELS = {"INP": "H", "INN": "H", "CALP": "H", "CALN": "H", "CALEN": "G", "CLK": "E", "VBN": "I",
               "TRIM0": "B", "TRIM1": "B", "TRIM2": "B", "TRIM3": "B", "TRIM4": "B", "DEC": "H"}


def main():
    channels, links, rows = build()

    # supply straps: VSS on the left, VDD on the right, each over every rail of its net
    left = min(row.x_min for row in rows) - 1.5
    right = max(row.x_max for row in rows) + 1.5
    strap = {"VSS": left, "VDD": right}
    for row in rows:
        row.finish(strap[row.rail_net])
    for net, x in strap.items():
        ys = [row.y(sum(row.rail) / 2) for row in rows if row.rail_net == net]
        ys += [y for rows_ in channels.values() for y, nets in rows_ if net in nets]
        box("m2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3, net)
        label("m2", x, (min(ys) + max(ys)) / 2, net)
    level_of = tracks_and_links(channels, links, strap)

    for net, channel in PORT_LABELS.items():
        xs = stubs[(channel, net)]
        label("m3", xs[0], level_of[(channel, net)], net)

    found = clash("m2", 0.21) + clash("m3", 0.21) + clash("m4", 0.21)
    for item in found:
        print("clash:", *item)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("cmp_t140", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(OUT)
    print(f"{OUT}: {cell.bounding_box()}")
    if found:
        sys.exit(1)


if __name__ == "__main__":
    main()
