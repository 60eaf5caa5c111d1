#!/usr/bin/env python3
"""Layout of pll_cp (both charge pumps and their dump amplifiers) for IHP SG13G2, written with gdstk."""

import sys
from pathlib import Path

import gdstk

# GDS layers of the kit (libs.tech/klayout/tech/sg13g2.map)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

GRID = 0.005
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
LANE_WIDTH = 0.3
PORTS = ["up", "upb", "dn", "dnb", "vc", "vx", "icp", "en", "vdd", "vss"]

cell = gdstk.Cell("pll_cp")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(layer, x, y):
    square(layer, x, y, 0.19)


def cuts(x, y0, y1, layer=CONT, size=0.16, space=0.18):
    """Column of cuts centred on x, filling y0..y1."""
    count = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    start = (y0 + y1) / 2 - (count * (size + space) - space) / 2
    for index in range(count):
        y = start + index * (size + space)
        box(layer, x - size / 2, y, x + size / 2, y + size)


# Multi-finger MOS

class Strip:
    """One diffusion shared by fingers: columns[i] is the net left of finger i, gates[i] its gate net.

    Fingers whose gate is the strip's first gate net hang from a poly bar above the diffusion, with a Metal1
    strap; the others hang from a bar below, which ends in a contact right of the diffusion.
    """

    def __init__(self, columns, gates, length, width):
        assert len(columns) == len(gates) + 1
        self.columns, self.gates = columns, gates
        self.length, self.width = length, width
        self.pitch = length + 0.38
        self.top_net = gates[0]
        self.bottom_net = next((net for net in gates if net != gates[0]), None)
        self.activ_width = 0.30 + (len(columns) - 1) * self.pitch

    @property
    def span(self):
        return 0.44 + self.activ_width + (0.45 if self.bottom_net else 0.0)

    def draw(self, x, bottom, connect):
        """connect(net, x, y_top, width) asks the row for a Metal1 column from y_top down to the net's track."""
        left = x + 0.44
        top = bottom + self.width
        right = left + self.activ_width
        box(ACTIV, left, bottom, right, top)

        centres = [left + 0.15 + index * self.pitch for index in range(len(self.columns))]
        for net, centre in zip(self.columns, centres):
            cuts(centre, bottom + 0.07, top - 0.07)
            count = max(1, int((self.width - 0.14 + 0.18) / 0.34 + 1e-6))
            contact_top = (bottom + top) / 2 + (count * 0.34 - 0.18) / 2
            connect(net, centre, contact_top + 0.05, 0.22)

        for index, net in enumerate(self.gates):
            gate_left = centres[index] + 0.19
            if net == self.top_net:
                box(GATPOLY, gate_left, bottom - 0.18, gate_left + self.length, top + 0.66)
                cuts_x = gate_left + self.length / 2
                box(CONT, cuts_x - 0.08, top + 0.43, cuts_x + 0.08, top + 0.59)
            else:
                box(GATPOLY, gate_left, bottom - 0.66, gate_left + self.length, top + 0.18)

        top_gates = [centres[i] + 0.19 + self.length / 2 for i, net in enumerate(self.gates) if net == self.top_net]
        box(GATPOLY, top_gates[0] - 0.15, top + 0.36, top_gates[-1] + 0.15, top + 0.66)
        box(METAL1, left - 0.44, top + 0.40, top_gates[-1] + 0.13, top + 0.62)
        connect(self.top_net, left - 0.31, top + 0.62, 0.26)

        if self.bottom_net:
            tap = right + 0.30
            bottom_gates = [centres[i] + 0.19 + self.length / 2 for i, net in enumerate(self.gates)
                            if net != self.top_net]
            box(GATPOLY, bottom_gates[0] - 0.15, bottom - 0.66, tap + 0.15, bottom - 0.36)
            box(CONT, tap - 0.08, bottom - 0.59, tap + 0.08, bottom - 0.43)
            connect(self.bottom_net, tap, bottom - 0.38, 0.26)
        return top


def fingers(drain, gate, source, count):
    """A plain device: source and drain alternate, source at both ends for an even count."""
    columns = [source if index % 2 == 0 else drain for index in range(count + 1)]
    return columns, [gate] * count


def pair(drain_a, drain_b, source, gate_a, gate_b, count):
    """Two devices interdigitated ABBA around a common source, count fingers each."""
    columns, gates = [drain_a], []
    for _ in range(count // 2):
        columns += [source, drain_b, source, drain_a]
        gates += [gate_a, gate_b, gate_b, gate_a]
    return columns, gates


def join(*parts):
    columns, gates = list(parts[0][0]), list(parts[0][1])
    for part_columns, part_gates in parts[1:]:
        assert columns[-1] == part_columns[0], (columns[-1], part_columns[0])
        columns += part_columns[1:]
        gates += part_gates
    return columns, gates


def dummy(rail, length, width):
    return Strip([rail, rail], [rail], length, width)


def strip(part, length, width=4.0):
    return Strip(part[0], part[1], length, width)


# Guard and tap stripes

def tap_stripe(x0, x1, y, kind):
    """Substrate (p) or well (n) tie along a row: diffusion, contacts every 0.5 um, Metal1."""
    box(ACTIV, x0, y, x1, y + 0.5)
    count = int((x1 - x0 - 0.2) / 0.5)
    for index in range(count):
        cx = x0 + 0.25 + index * 0.5
        box(CONT, cx - 0.08, y + 0.17, cx + 0.08, y + 0.33)
    box(METAL1, x0, y + 0.10, x1, y + 0.40)
    if kind == "p":
        box(PSD, x0 - 0.10, y - 0.10, x1 + 0.10, y + 0.60)


# MIM capacitor

def cmim(x, y, size):
    """cap_cmim as the kit's cell draws it: MIM on Metal5, Vmim array, TopMetal1 over the vias."""
    box(MIM, x, y, x + size, y + size)
    count = int((size - 0.72 + 0.84) / 1.26 + 1e-6)
    offset = snap((size - (count * 1.26 - 0.84 + 0.72)) / 2)
    for row in range(count):
        for column in range(count):
            vx = x + offset + 0.36 + column * 1.26
            vy = y + offset + 0.36 + row * 1.26
            box(VMIM, vx, vy, vx + 0.42, vy + 0.42)
    low = offset + 0.36 - 0.42
    high = offset + 0.36 + (count - 1) * 1.26 + 0.42 + 0.42
    box(TOPMETAL1, x + low, y + low, x + high, y + high)
    return (x + low, y + low, x + high, y + high)


# Placement: rows top to bottom, each with its strips, its track order (None: as the columns ask; None within the
# list leaves a track empty) and an x offset
# Every row gets dummies at both ends. The pump rows put the CP1 unit between two pairs of CP2 units, and the
# switch rows space their two gate tracks two tracks apart and keep them off the output tracks with an empty
# track and a grounded one between.

P, N = "p", "n"
SWITCH_ROWS = ("pump_p_switches", "pump_n_switches")
rows = [
    ("amp_sources_1", P, [
        strip(join(fingers("f2pl", "pbias", "vdd", 16), fingers("f1pl", "pbias", "vdd", 8),
                   fingers("f2pt", "pbias", "vdd", 16)), 1.0)], None, 0.0),
    ("amp_sources_2", P, [
        strip(join(fingers("f2pt", "pbias", "vdd", 16), fingers("f1pt", "pbias", "vdd", 8),
                   fingers("f1pr", "pbias", "vdd", 8), fingers("f2pr", "pbias", "vdd", 16)), 1.0)], None, 0.0),
    ("amp_sources_3", P, [
        strip(join(fingers("f2pr", "pbias", "vdd", 16), fingers("p0", "pbias", "vdd", 8),
                   fingers("f2pl", "pbias", "vdd", 16)), 1.0)], None, 0.0),
    ("p_bias", P, [
        strip(fingers("pbias", "pcas", "p0", 8), 0.5),
        strip(fingers("pcas", "pcas", "vdd", 3), 2.0),
        strip(fingers("ncas", "pcas", "vdd", 3), 2.0),
        strip(fingers("enb", "en", "vdd", 1), 0.13, 0.3),
        strip(fingers("pbias", "en", "vdd", 1), 0.13, 0.3),
        strip(fingers("pcas", "en", "vdd", 1), 0.13, 0.3)], None, 0.0),
    ("amp_p_cascodes", P, [
        strip(fingers("f2o", "pcas", "f2pl", 16), 0.5),
        strip(fingers("dump2", "pcas", "f2pr", 16), 0.5),
        strip(fingers("f1o", "pcas", "f1pl", 8), 0.5),
        strip(fingers("dump1", "pcas", "f1pr", 8), 0.5),
        strip(fingers("dump2", "pcas", "f2pr", 16), 0.5),
        strip(fingers("f2o", "pcas", "f2pl", 16), 0.5)], None, 0.0),
    ("amp_p_pair_1", P, [
        strip(pair("f2nl", "f2nr", "f2pt", "vx", "dump2", 16), 1.0)], None, 0.0),
    ("amp_p_pair_2", P, [
        strip(pair("f2nl", "f2nr", "f2pt", "vx", "dump2", 16), 1.0),
        strip(pair("f1nl", "f1nr", "f1pt", "vc", "dump1", 8), 1.0)], None, 0.0),
    ("pump_sources", P, [
        strip(join(*[fingers(net, "pbias", "vdd", 8) for net in ("u2s", "u2s", "u1s", "u2s", "u2s")]), 1.0)],
     None, 0.0),
    ("pump_p_cascodes", P, [
        strip(join(fingers("u2c", "pcas", "u2s", 8), fingers("u2c", "pcas", "u2s", 8)), 0.5),
        strip(fingers("u1c", "pcas", "u1s", 8), 0.5),
        strip(join(fingers("u2c", "pcas", "u2s", 8), fingers("u2c", "pcas", "u2s", 8)), 0.5)], None, 9.5),
    ("pump_p_switches", P, [
        strip(pair("vx", "dump2", "u2c", "upb", "up", 2), 0.13, 2.4),
        strip((["vc", "u1c", "dump1"], ["upb", "up"]), 0.13, 2.4),
        strip(pair("vx", "dump2", "u2c", "upb", "up", 2), 0.13, 2.4)],
     ["up", None, None, "upb", None, "vss", "vc", "u1c", "dump1", "vx", "u2c", "dump2", "vdd"], 24.0),
    ("pump_n_switches", N, [
        strip(pair("vx", "dump2", "d2c", "dn", "dnb", 2), 0.13, 1.2),
        strip((["vc", "d1c", "dump1"], ["dn", "dnb"]), 0.13, 1.2),
        strip(pair("vx", "dump2", "d2c", "dn", "dnb", 2), 0.13, 1.2)],
     ["dn", None, None, "dnb", None, "vss", "vc", "d1c", "dump1", "vx", "d2c", "dump2"], 24.0),
    ("pump_n_cascodes", N, [
        strip(join(fingers("d2c", "ncas", "d2s", 8), fingers("d2c", "ncas", "d2s", 8)), 1.0),
        strip(fingers("d1c", "ncas", "d1s", 8), 1.0),
        strip(join(fingers("d2c", "ncas", "d2s", 8), fingers("d2c", "ncas", "d2s", 8)), 1.0)], None, 0.0),
    ("pump_sinks", N, [
        strip(join(*[fingers(net, "nbias", "vss", 4) for net in ("d2s", "d2s", "d1s", "d2s", "d2s")]), 2.0)],
     None, 0.0),
    ("amp_n_pairs", N, [
        strip(pair("f2pl", "f2pr", "f2nt", "vx", "dump2", 16), 1.0),
        strip(pair("f1pl", "f1pr", "f1nt", "vc", "dump1", 4), 1.0)], None, 0.0),
    ("amp_tails", N, [
        strip(join(*[fingers(net, "nbias", "vss", 4) for net in ("f2nt", "f2nt", "f1nt", "f2nt", "f2nt")]), 2.0)],
     None, 0.0),
    ("amp_n_cascodes_1", N, [
        strip(fingers("f2o", "ncas", "f2nl", 16), 1.0),
        strip(fingers("dump2", "ncas", "f2nr", 16), 1.0),
        strip(fingers("f1o", "ncas", "f1nl", 8), 1.0)], None, 0.0),
    ("amp_n_cascodes_2", N, [
        strip(fingers("dump2", "ncas", "f2nr", 16), 1.0),
        strip(fingers("f2o", "ncas", "f2nl", 16), 1.0),
        strip(fingers("dump1", "ncas", "f1nr", 8), 1.0)], None, 0.0),
    ("amp_mirrors", N, [
        strip(join(fingers("f2nl", "f2o", "vss", 8), fingers("f2nr", "f2o", "vss", 8),
                   fingers("f2nr", "f2o", "vss", 8), fingers("f2nl", "f2o", "vss", 8)), 1.0),
        strip(join(fingers("f1nl", "f1o", "vss", 2), fingers("f1nr", "f1o", "vss", 4),
                   fingers("f1nl", "f1o", "vss", 2)), 1.0)], None, 0.0),
    ("n_bias", N, [
        strip(fingers("nbias", "ncas", "n0", 8), 1.0),
        strip(fingers("pbias", "ncas", "n1", 8), 1.0),
        strip(join(fingers("n0", "nbias", "vss", 4), fingers("n1", "nbias", "vss", 4),
                   fingers("pcas", "nbias", "vss", 4)), 2.0)], None, 0.0),
    ("n_bias_small", N, [
        strip(fingers("ncas", "ncas", "vss", 1), 2.0),
        strip(fingers("icp", "en", "nbias", 1), 0.13),
        strip(fingers("enb", "en", "vss", 1), 0.13, 0.3),
        strip(fingers("nbias", "enb", "vss", 1), 0.13, 0.3),
        strip(fingers("ncas", "enb", "vss", 1), 0.13, 0.3)], None, 0.0),
]

# Metal3 lanes of the nets that leave their row, by x (um from the rows' left edge)
# The pump's lanes sit over the CP1 stacks; nets of the P and N halves that never share a row share a lane.
LANES = {
    "en": 4.2, "enb": 5.0, "icp": 5.8,
    "pbias": 7.0, "pcas": 7.8, "nbias": 8.6, "ncas": 9.4,
    "f2pl": 11.0, "f2pr": 11.8, "f2nl": 12.6, "f2nr": 13.4, "f2o": 14.2, "f2pt": 15.0, "f2nt": 15.8,
    "u2s": 24.2, "d2s": 24.2, "u2c": 25.0, "d2c": 25.0,
    "vx": 25.8, "dump2": 26.6,
    "shield": 27.4,
    "vc": 28.2, "dump1": 29.0, "u1s": 29.8, "d1s": 29.8, "u1c": 30.6, "d1c": 30.6,
    "f1pl": 33.4, "f1pr": 34.2, "f1nl": 35.0, "f1nr": 35.8, "f1o": 36.6, "f1pt": 37.4, "f1nt": 38.2,
    "p0": 39.8,
}


def build():
    x0 = 0.0
    y = 0.0
    placed = []
    row_right = 0.0
    well_top = well_bottom = None
    net_rows = {}

    for name, kind, strips, order, offset in rows:
        rail = "vdd" if kind == P else "vss"
        full = [dummy(rail, strips[0].length, strips[0].width)] + strips + [dummy(rail, strips[-1].length,
                                                                                 strips[-1].width)]
        # The switch rows keep their gate lines away from the tap stripe and the dummies' rail columns.
        gap, clearance = (0.8, 0.5) if name in SWITCH_ROWS else (0.3, 0.0)
        row_x1 = x0 + offset + 0.6 + sum(s.span + gap for s in full) + 0.3
        top_width = max(s.width for s in full)
        activ_bottom = y - 1.5 - clearance - top_width
        tap_y = activ_bottom + top_width + 1.0 + clearance

        # columns asked for while drawing, joined to tracks below
        requests = []

        def connect(net, cx, y_top, width, requests=requests):
            requests.append((net, cx, y_top, width))

        cursor = x0 + offset + 0.6
        for s in full:
            s.draw(cursor, activ_bottom, connect)
            cursor += s.span + gap

        nets = []
        for net, *_ in requests:
            if net not in nets:
                nets.append(net)
        if rail not in nets:
            nets.append(rail)
        if not order:
            order = nets
        assert set(nets) <= set(order), (name, set(nets) - set(order))
        track_y = {net: activ_bottom - 1.11 - index * TRACK_PITCH for index, net in enumerate(order) if net}
        nets = [net for net in order if net]

        spans = {net: [] for net in nets}
        for net, cx, y_top, width in requests:
            ty = track_y[net]
            box(METAL1, cx - width / 2, ty - 0.15, cx + width / 2, y_top)
            via(VIA1, cx, ty)
            spans[net].append(cx)

        # tap stripe and its rail columns at both ends
        tap_stripe(x0, row_x1, tap_y, "n" if kind == P else "p")
        for cx in (x0 + 0.15, row_x1 - 0.15):
            box(METAL1, cx - 0.15, track_y[rail] - 0.15, cx + 0.15, tap_y + 0.4)
            via(VIA1, cx, track_y[rail])
            spans[rail].append(cx)

        for net in nets:
            placed.append((name, net, track_y[net], spans[net]))
            net_rows.setdefault(net, []).append(name)

        if kind == P:
            box(PSD, x0 + 0.3, activ_bottom - 0.3, row_x1 - 0.3, activ_bottom + top_width + 0.3)
            well_top = tap_y + 0.74 if well_top is None else well_top
            well_bottom = activ_bottom - 0.8
        row_right = max(row_right, row_x1)
        y = track_y[nets[-1]] - 0.15 - 0.45

    block_right = row_right
    rails = {"vss": [x0 - 1.0, block_right + 1.0], "vdd": [x0 - 1.8, block_right + 1.8]}
    box(NWELL, x0 - 0.6, well_bottom, row_right + 0.6, well_top)

    # tracks, lanes and rails
    lane_y = {}
    for name, net, ty, xs in placed:
        points = list(xs)
        if net in rails:
            points += rails[net]
            for rx in rails[net]:
                via(VIA2, rx, ty)
        elif net in LANES and (len(net_rows[net]) > 1 or net in PORTS or net.startswith("dump")):
            lx = x0 + LANES[net]
            points.append(lx)
            via(VIA2, lx, ty)
            lane_y.setdefault(net, []).append(ty)
        if not points:
            continue
        box(METAL2, min(points) - 0.2, ty - TRACK_WIDTH / 2, max(points) + 0.2, ty + TRACK_WIDTH / 2)

    for net, ys in lane_y.items():
        lx = x0 + LANES[net]
        box(METAL3, lx - LANE_WIDTH / 2, min(ys) - 0.3, lx + LANE_WIDTH / 2, max(ys) + 0.3)
    top = 0.5
    bottom = y
    for net, xs in rails.items():
        for rx in xs:
            box(METAL3, rx - 0.2, bottom, rx + 0.2, top)

    # grounded lane between the CP2 and CP1 output lanes
    lx = x0 + LANES["shield"]
    ys = lane_y["vx"]
    box(METAL3, lx - LANE_WIDTH / 2, min(ys) - 0.3, lx + LANE_WIDTH / 2, max(ys) + 0.3)
    for name, net, ty, xs in placed:
        if net == "vss" and min(ys) - 0.3 <= ty <= max(ys) + 0.3:
            via(VIA2, lx, ty)

    # dump capacitors right of the rows: dump1 on top, dump2's four below, one Metal5 bottom plate on vss
    cap_x = block_right + 6.0
    cap_top = -2.0
    plates = []
    for index in range(5):
        plates.append(cmim(cap_x, cap_top - 14.0 - index * 16.0, 14.0))
    plate_bottom = cap_top - 14.0 - 4 * 16.0 - 0.6
    box(METAL5, cap_x - 0.6, plate_bottom, cap_x + 14.6, cap_top + 0.6)
    for vy in [plate_bottom + 0.5 + 1.0 * k for k in range(6)]:
        via(VIA4, cap_x - 0.3, vy)
        via(VIA3, rails["vss"][1], vy)
    box(METAL4, rails["vss"][1] - 0.3, plate_bottom + 0.2, cap_x, plate_bottom + 5.8)
    box(METAL5, rails["vss"][1] - 0.3, plate_bottom + 0.2, cap_x, plate_bottom + 5.8)
    for vy in [plate_bottom + 0.5 + 1.0 * k for k in range(6)]:
        via(VIA4, rails["vss"][1] + 0.6, vy)

    # top plates: TopMetal1 tabs to a spine left of the plate, TopVia1 to a Metal5 island, down to Metal4
    spine_x0, spine_x1 = cap_x - 4.6, cap_x - 2.6
    for net, members in (("dump1", [0]), ("dump2", [1, 2, 3, 4])):
        tops = [plates[i] for i in members]
        mid = [(p[1] + p[3]) / 2 for p in tops]
        for p, my in zip(tops, mid):
            box(TOPMETAL1, spine_x0, my - 1.0, p[0] + 0.5, my + 1.0)
        box(TOPMETAL1, spine_x0, min(mid) - 1.0, spine_x1, max(mid) + 1.0)
        cy = mid[0]
        box(TOPVIA1, spine_x0 + 0.79, cy - 0.21, spine_x0 + 1.21, cy + 0.21)
        box(METAL5, spine_x0 + 0.2, cy - 0.6, spine_x0 + 1.8, cy + 0.6)
        for dx in (0.55, 1.45):
            via(VIA4, spine_x0 + dx, cy)
        lx = x0 + LANES[net]
        box(METAL4, lx - 0.3, cy - 0.4, spine_x0 + 1.8, cy + 0.4)
        via(VIA3, lx, cy)
        ys = lane_y[net]
        if not (min(ys) <= cy <= max(ys)):
            lo, hi = min(ys + [cy]), max(ys + [cy])
            box(METAL3, lx - LANE_WIDTH / 2, lo - 0.2, lx + LANE_WIDTH / 2, hi + 0.2)

    # port labels on the lanes and rails, or on the track of a port that stays in its row
    for net in PORTS:
        if net in rails:
            point, layer = (rails[net][0], (top + bottom) / 2), METAL3
        elif net in lane_y:
            point, layer = (x0 + LANES[net], lane_y[net][0]), METAL3
        else:
            ty, xs = next((ty, xs) for _, n, ty, xs in placed if n == net)
            point, layer = ((min(xs) + max(xs)) / 2, ty), METAL2
        cell.add(gdstk.Label(net, (snap(point[0]), snap(point[1])), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    return placed


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colours = {ACTIV: "#2e8b57", GATPOLY: "#d62728", METAL1: "#1f77b4", METAL2: "#9467bd", METAL3: "#ff7f0e",
               NWELL: "#bcbd22", TOPMETAL1: "#7f7f7f", MIM: "#17becf", METAL4: "#8c564b"}
    figure, axes = plt.subplots(figsize=(5, 7), dpi=100)
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in colours:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, lw=0, fc=colours[key], alpha=0.35))
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("pll_cp (generated by layout/pll_cp.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pll_cp.gds")
    build()
    library = gdstk.Library("pll_cp", unit=1e-6, precision=1e-9)
    library.add(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    if len(sys.argv) > 2:
        plot(sys.argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main())
