import itertools
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL, TGO, Canvas, um  # noqa: E402

# FLOORPLAN
# Sink rows, one letter a site: 3: XM3_k stack, 4: XM4_k stack, B: XMB3 or XMB4 stack,
# C: the class-AB NMOS pair XMABN and XMFN. Each of 3, 4 and B is point-symmetric about
# the centre site, so the sinks and their references share one centroid.
SINK_ROWS = ["34B34", "43C34", "43B43"]
# Input pair rows of two-finger units, A: M1 (inn, na), B: M2 (inp, gn). The centroids
# agree along x and differ by a fifteenth of the row pitch along y.
PAIR_ROWS = ["ABABABABABABABA", "BABABABABABABAB"]
PAIR_NETS = {"A": ("inn", "na"), "B": ("inp", "gn")}
# Source resistors from the bottom, in the same point-symmetric order
RESISTORS = ["s3", "s4", "s4", "sb", "s3", "s3", "s4"]

TRUNKS = ["vss", "vdd", "tail", "ib", "nb", "na", "gn", "gp", "ma", "inp", "inn", "vabp", "vabn",
          "s3", "s4", "sb"]
PORTS = ["inp", "inn", "gp", "gn", "ib", "vabp", "vabn", "vdd", "vss"]

# GEOMETRY (um)
W = 10.0
W_AB = 7.5                   # class-AB fingers, so that XMABN, XMFN and XMABP keep one density
SPACE = 0.38                 # diffusion between abutted gates
GAP = 1.2                    # between the diffusions of neighbouring sites
TAP_GAP = 1.2                # tap activ to device activ
RAIL_GAP = 1.3               # device activ to the tap above, past the gate rail
PTAP_L, NTAP_L = 0.78, 1.0
WELL_GAP = 3.0               # NWell edge to the nearest tap outside it
TRACK_W = 0.3
PAD = 0.39
CUT = 0.19
TRACK0, TRACK_PITCH = 0.8, 1.1   # M2 tracks over the activ
TRUNK_PITCH = 0.9
RES_L = 376.5
RES_PITCH = 2.5

# M2 track of each net over a row's activ
SINK_TRACKS = {"na": 0, "gn": 1, "gp": 2, "ma": 3, "s3": 4, "s4": 5, "sb": 6, "a": 7, "b": 8}
PAIR_TRACKS = {"tail": 1, "na": 4, "gn": 7}
MIRROR_TRACKS = {"m7a": 1, "m8a": 1, "pa": 3, "pb": 3, "gp": 5}
TAIL_TRACKS = {"tail": 1, "nb": 3, "gn": 4, "gp": 5}

canvas = Canvas("bril_opamp_ccii")
layout, top = canvas.layout, canvas.top
layer, rect, square, label, place = canvas.layer, canvas.rect, canvas.square, canvas.label, canvas.place
stack_numbers = itertools.count()
buses = {}       # (net, y) -> x extent of the vias on that M2 track
tap_lines = []   # (net, y, x) of tap rows, taken on Metal1 to the trunks


# ROUTING PRIMITIVES
def touch(net, x, y):
    low, high = buses.get((net, y), (x, x))
    buses[(net, y)] = (min(low, x), max(high, x))


def connect(net, x, y):
    square(M1, x, y, PAD)
    square(VIA1, x, y, CUT)
    touch(net, x, y)


def track(y, net, tracks):
    return y + TRACK0 + tracks[net] * TRACK_PITCH


def strip_up(x, y, w):
    rect(M1, x - 0.08, y + w, x + 0.08, y + w + 0.74)


def strip_down(x, y, tap_top):
    rect(M1, x - 0.08, tap_top, x + 0.08, y)


def rail(net, x0, x1, y, w, side):
    middle = y + w + 0.58 if side == "top" else y - 0.58
    rect(M1, x0, middle - 0.16, x1, middle + 0.16)
    square(VIA1, x1 - 0.2, middle, CUT)
    touch(net, x1 - 0.2, middle)


# DEVICES
# Every gate is its own ng=1 PCell, abutted at L + 0.38 so that neighbours share one contacted
# diffusion. The PCell leaves the gate uncontacted, so the poly is extended and contacted above
# the activ (side "top") or below it toward the tap (side "bottom").
def width(lengths):
    return sum(lengths) + SPACE * len(lengths) + 0.3


def chain(pcell, x, y, w, lengths):
    strips, lefts = [x + 0.15], []
    for length in lengths:
        place(pcell, x, y, w=um(w), l=um(length), ng="1")
        lefts.append(x + 0.34)
        x += length + SPACE
        strips.append(x + 0.15)
    return strips, lefts, x + 0.3


def gate(left, length, y, w, side):
    if side == "top":
        rect(POLY, left, y + w, left + length, y + w + 0.9)
        contacts_y = y + w + 0.5
    else:
        rect(POLY, left, y - 0.9, left + length, y)
        contacts_y = y - 0.66
    offsets = [0.92 + 2 * k for k in range(max(1, round(length / 2)))]
    for offset in offsets:
        rect(CONT, left + offset, contacts_y, left + offset + 0.16, contacts_y + 0.16)
    return left + offsets[0] - 0.05, left + offsets[-1] + 0.21


def gates(lefts, lengths, y, w, side):
    spans = [gate(left, length, y, w, side) for left, length in zip(lefts, lengths)]
    return spans[0][0], spans[-1][1]


def dummy(pcell, x, y, w, length, count, tap_top):
    strips, lefts, right = chain(pcell, x, y, w, [length] * count)
    gates(lefts, [length] * count, y, w, "bottom")
    for strip in strips:
        strip_down(strip, y, tap_top)
    rect(M1, strips[0] - 0.08, tap_top, strips[-1] + 0.08, y - 0.42)
    return right


def tap(net, x0, x1, y, height):
    name = "ntap1" if net != "vss" else "ptap1"
    place(name, x0, y, w=um(round(x1 - x0, 2)), l=um(height))
    tap_lines.append((net, y + height / 2, x1))
    return y + height


# ROWS
def sink_stack(x, y, outer, source, index):
    strips, lefts, right = chain("nmosHV", x, y, W, [10.0] * 6)
    nets = [outer, "a", "b", source, "b", "a", outer]
    for strip, net in zip(strips, nets):
        if net == "nb":
            strip_up(strip, y, W)
        elif net in "ab":
            connect(f"{net}{index}", strip, track(y, net, SINK_TRACKS))
        else:
            connect(net, strip, track(y, net, SINK_TRACKS))
    return right, gates(lefts, [10.0] * 6, y, W, "top")


def class_ab_pair(x, y, tap_top):
    x = dummy("nmosHV", x, y, W_AB, 6.0, 1, tap_top) + GAP
    spans = []
    for nets in (["gp", "gn", "gp"], ["ma", "na", "ma", "na", "ma"]):
        strips, lefts, right = chain("nmosHV", x, y, W_AB, [6.0] * (len(nets) - 1))
        for strip, net in zip(strips, nets):
            connect(net, strip, track(y, net, SINK_TRACKS))
        spans.append(gates(lefts, [6.0] * (len(nets) - 1), y, W_AB, "bottom"))
        x = right + GAP
    rail("vabn", spans[0][0], spans[1][1], y, W_AB, "bottom")
    return dummy("nmosHV", x, y, W_AB, 6.0, 1, tap_top)


def sink_row(sites, x, y, tap_top):
    stack_width = width([10.0] * 6)
    x = dummy("nmosHV", x, y, W, 10.0, 2, tap_top) + GAP
    rail_x0 = rail_x1 = None
    for site in sites:
        if site == "C":
            inner = 2 * width([6.0]) + width([6.0] * 2) + width([6.0] * 4) + 3 * GAP
            class_ab_pair(x + (stack_width - inner) / 2, y, tap_top)
            x += stack_width + GAP
            continue
        outer, source = {"3": ("na", "s3"), "4": ("gn", "s4"), "B": ("nb", "sb")}[site]
        right, (x0, x1) = sink_stack(x, y, outer, source, next(stack_numbers))
        rail_x0 = x0 if rail_x0 is None else rail_x0
        rail_x1 = x1
        x = right + GAP
    rail("nb", rail_x0, rail_x1, y, W, "top")
    return dummy("nmosHV", x, y, W, 10.0, 2, tap_top)


def pair_row(row, sites, x, y, tap_top):
    lengths = [10.0] * (2 * len(sites) + 2)
    strips, lefts, right = chain("pmosHV", x, y, W, lengths)
    spans = {"inn": [], "inp": []}

    # end dummies share the outer tail diffusion, gate and both sides on tail
    for end in (0, -1):
        gate(lefts[end], 10.0, y, W, "bottom")
        pair = strips[:2] if end == 0 else strips[-2:]
        for strip in pair:
            strip_down(strip, y, tap_top)
        rect(M1, pair[0] - 0.08, tap_top, pair[1] + 0.08, y - 0.42)

    for unit, site in enumerate(sites):
        gate_net, drain_net = PAIR_NETS[site]
        first = 1 + 2 * unit
        side = "top" if gate_net == "inn" else "bottom"
        for k in (first, first + 1):
            spans[gate_net].append(gate(lefts[k], 10.0, y, W, side))
        connect(drain_net, strips[first + 1], track(y, drain_net, PAIR_TRACKS))
    for strip in strips[1:-1:2]:
        connect("tail", strip, track(y, "tail", PAIR_TRACKS))

    rail("inn", spans["inn"][0][0], spans["inn"][-1][1], y, W, "top")
    rail("inp", spans["inp"][0][0], spans["inp"][-1][1], y, W, "bottom")
    return right


def mirror_row(x, y, tap_top):
    x = dummy("pmosHV", x, y, W, 2.0, 2, tap_top) + GAP
    half = [("m7a", 10.0)] * 5 + [("pa", 10.0)] * 5 + [("ma", 2.0)] * 5
    lengths = [length for _, length in reversed(half)] + [length for _, length in half]
    strips, lefts, right = chain("pmosHV", x, y, W, lengths)

    # strip nets outward from the shared vdd strip in the middle
    def side_nets(inner, middle, drain):
        return ["vdd", inner, "vdd", inner, "vdd", inner, middle, inner, middle, inner, middle,
                drain, middle, drain, middle, drain]

    nets = list(reversed(side_nets("m7a", "pa", "ma"))) + side_nets("m8a", "pb", "gp")[1:]
    for strip, net in zip(strips, nets):
        if net == "vdd":
            strip_down(strip, y, tap_top)
        elif net == "ma":
            strip_up(strip, y, W)
        else:
            connect(net, strip, track(y, net, MIRROR_TRACKS))
    x1 = gates(lefts, lengths, y, W, "top")[1]
    rail("ma", strips[0] - 0.08, x1, y, W, "top")
    return dummy("pmosHV", right + GAP, y, W, 2.0, 2, tap_top)


def tail_row(x, y, tap_top):
    x = dummy("pmosHV", x, y, W, 10.0, 2, tap_top) + GAP
    spans = []
    for nets in (["tail", "vdd", "tail"], ["nb", "vdd", "ib"], ["tail", "vdd", "tail"]):
        strips, lefts, right = chain("pmosHV", x, y, W, [10.0, 10.0])
        for strip, net in zip(strips, nets):
            if net == "vdd":
                strip_down(strip, y, tap_top)
            elif net == "ib":
                strip_up(strip, y, W)
            else:
                connect(net, strip, track(y, net, TAIL_TRACKS))
        spans.append(gates(lefts, [10.0, 10.0], y, W, "top"))
        x = right + GAP
    rail("ib", spans[0][0], spans[-1][1], y, W, "top")

    nets = ["gn", "gp", "gn", "gp", "gn"]
    strips, lefts, right = chain("pmosHV", x, y, W_AB, [6.0] * 4)
    for strip, net in zip(strips, nets):
        connect(net, strip, track(y, net, TAIL_TRACKS))
    x0, x1 = gates(lefts, [6.0] * 4, y, W_AB, "bottom")
    rail("vabp", x0, x1, y, W_AB, "bottom")
    return dummy("pmosHV", right + GAP, y, W_AB, 6.0, 2, tap_top)


def resistor(net, x, y):
    cell = place("rhigh", x, y, rotation=1, w="1u", l=um(RES_L), b="0")
    trans = pya.DTrans(1, False, x, y)
    pads = [trans * shape.dbbox() for shape in cell.shapes(layer(M1)).each()]
    pads.sort(key=lambda box: box.center().x)
    left, right = pads[0].center(), pads[-1].center()
    connect(net, right.x, right.y)
    return left, right.x


# PLACEMENT
# Rows from the bottom: resistors, sinks, input pair (tail well), bias and mirror (vdd well).
# Each row has its tap below it, under the bottom gate rail, where its dummies tie down.
TAP_LEFT = -0.5
TAP_RIGHT = 2 * width([10.0] * 2) + 5 * width([10.0] * 6) + 6 * GAP + 0.5  # the sink rows, the widest
PAIR_WIDTH = width([10.0] * 32)
MIRROR_WIDTH = 2 * width([2.0] * 2) + width([2.0] * 10 + [10.0] * 20) + 2 * GAP
TAIL_WIDTH = 4 * width([10.0] * 2) + width([6.0] * 4) + width([6.0] * 2) + 5 * GAP


def centred(row_width):
    return (TAP_RIGHT - 0.5 - row_width) / 2


def device_rows(rows, y, net, tap_height):
    for draw in rows:
        tap_bottom = y
        y = tap(net, TAP_LEFT, TAP_RIGHT, y, tap_height) + TAP_GAP
        draw(y, tap_bottom + tap_height - 0.1)
        y += W + RAIL_GAP
    return tap(net, TAP_LEFT, TAP_RIGHT, y, tap_height)


# resistors, vss ends on the left
y = tap("vss", TAP_LEFT, TAP_RIGHT, 0.0, PTAP_L)
vss_ends, resistor_ends = [], []
for k, net in enumerate(RESISTORS):
    left, right = resistor(net, 1.5 + RES_L, y + 1.5 + k * RES_PITCH)
    vss_ends.append(left)
    resistor_ends.append(right)
y += 1.5 + len(RESISTORS) * RES_PITCH
tgo_bottom = y - 0.7
y = tap("vss", TAP_LEFT, TAP_RIGHT, y, PTAP_L) - PTAP_L
rect(M1, vss_ends[0].x - 0.2, PTAP_L / 2, vss_ends[0].x + 0.2, y + PTAP_L / 2)
for point in vss_ends:
    rect(M1, point.x - 0.3, point.y - 0.2, point.x + 0.3, point.y + 0.2)

# sinks
y = device_rows([lambda y0, tap_top, sites=sites: sink_row(sites, 0.0, y0, tap_top)
                 for sites in reversed(SINK_ROWS)], y, "vss", PTAP_L)

# input pair
y += WELL_GAP + 1.0
tail_well_bottom = y - 1.0
y = device_rows([lambda y0, tap_top, row=row: pair_row(row, PAIR_ROWS[row], centred(PAIR_WIDTH), y0, tap_top)
                 for row in (1, 0)], y, "tail", NTAP_L)
tail_well_top = y + 1.0

# bias, tail and mirror
y += 2.0 + WELL_GAP
vdd_well_bottom = y - 1.0
y = device_rows([lambda y0, tap_top: tail_row(centred(TAIL_WIDTH), y0, tap_top),
                 lambda y0, tap_top: mirror_row(centred(MIRROR_WIDTH), y0, tap_top)], y, "vdd", NTAP_L)
vdd_well_top = y + 1.0

rect(NWELL, TAP_LEFT - 1.0, tail_well_bottom, TAP_RIGHT + 1.0, tail_well_top)
rect(NWELL, TAP_LEFT - 1.0, vdd_well_bottom, TAP_RIGHT + 1.0, vdd_well_top)
rect(TGO, TAP_LEFT - 1.5, tgo_bottom, TAP_RIGHT + 1.5, vdd_well_top + 0.5)

# CHANNEL
channel = max(resistor_ends + [TAP_RIGHT]) + 2.0
trunk_x = {net: channel + k * TRUNK_PITCH for k, net in enumerate(TRUNKS)}
trunk_y = {net: [] for net in TRUNKS}

for (net, y), (low, high) in buses.items():
    if net in trunk_x:
        high = trunk_x[net]
        square(VIA2, high, y, CUT)
        trunk_y[net].append(y)
    rect(M2, low - 0.2, y - TRACK_W / 2, high + 0.2, y + TRACK_W / 2)

for net, y, x in tap_lines:
    x1 = trunk_x[net]
    rect(M1, x - 1.0, y - TRACK_W / 2, x1 + 0.2, y + TRACK_W / 2)
    square(M1, x1, y, PAD)
    square(VIA1, x1, y, CUT)
    square(M2, x1, y, PAD)
    square(VIA2, x1, y, CUT)
    trunk_y[net].append(y)

for net, points in trunk_y.items():
    x = trunk_x[net]
    rect(M3, x - TRACK_W / 2, min(points) - 0.3, x + TRACK_W / 2, max(points) + 0.3)
    if net in PORTS:
        label(M3, x, max(points), net)

output = os.environ.get("GDS", "build/layout/bril_opamp_ccii.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"bril_opamp_ccii: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
