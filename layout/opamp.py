import os
import sys
from collections import defaultdict

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL, TGO, Canvas, um  # noqa: E402

# GEOMETRY (um)
CONTACT_PITCH = 0.38         # added to L between the strips of abutted fingers
GAP = 2.0                    # activ to activ between units of a row
TAP_TOP = 1.2                # tap activ top below the device activ
TAP_L = {"n": 0.78, "p": 1.0}
TRACK_W = 0.3
TRACK_PITCH = 0.8
PAD = 0.39
CUT = 0.19
SPINE_X0 = 1.0
ROW_X0 = 4.0                 # right of the last spine
CHANNEL_MIN = 3.0
WELL_CHANNEL_MIN = 6.0       # a channel that an NWell edge crosses
RES_PITCH = 2.4
RES_GAP = 14.0               # between the two resistor groups, for their stubs


PORTS = ["inp", "inn", "gp", "gn", "ib", "vabp", "vabn", "vdd", "vss"]

canvas = Canvas("bril_opamp")
layout, top = canvas.layout, canvas.top
layer, rect, square, label, pcell = canvas.layer, canvas.rect, canvas.square, canvas.label, canvas.pcell


def place(name, trans, **params):
    cell = canvas.pcell(name, **params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def via1(x, y):
    square(M1, x, y, PAD)
    square(VIA1, x, y, CUT)


# DEVICES
# A unit is a chain of devices that share their end diffusions. Each device is
# (w per finger, l, ng, gate, strip nets from left to right); gate None makes a
# dummy, whose strips and gate all go to the row's tap.
def mos(w, l, gate, *nets):
    return dict(w=w, l=l, ng=len(nets) - 1, gate=gate, nets=list(nets))


def fingers(w, l, ng, gate, first, second):
    return mos(w, l, gate, *[first if j % 2 == 0 else second for j in range(ng + 1)])


def dummy(w, l, ng=1):
    return mos(w, l, None, *[None] * (ng + 1))


def unit_width(unit):
    return sum(d["ng"] * (d["l"] + CONTACT_PITCH) for d in unit) + 0.30


def gate_contacts(l):
    offsets = []
    while 0.92 + 2 * len(offsets) + 0.16 <= l - 0.2:
        offsets.append(0.92 + 2 * len(offsets))
    return offsets or [l / 2 - 0.08]


def draw_unit(kind, unit, x, y, tap_net, tap_m1, stubs):
    pcell_name = "nmosHV" if kind == "n" else "pmosHV"
    w = unit[0]["w"]
    is_dummy = unit[0]["gate"] is None
    strip_x = []
    strip_net = []
    polys = []
    left = x
    for device in unit:
        l, ng = device["l"], device["ng"]
        place(pcell_name, pya.DTrans(left, y), w=um(w * ng), l=um(l), ng=str(ng))
        for j in range(ng + 1):
            sx = left + 0.15 + j * (l + CONTACT_PITCH)
            if strip_x and abs(strip_x[-1] - sx) < 1e-6:
                assert strip_net[-1] == device["nets"][j], (strip_net[-1], device["nets"][j])
                continue
            strip_x.append(sx)
            strip_net.append(device["nets"][j])
        for j in range(ng):
            polys.append((left + 0.34 + j * (l + CONTACT_PITCH), l))
        left += ng * (l + CONTACT_PITCH)

    # gate poly, contacted above the activ, or below it toward the tap for dummies
    for poly_x, l in polys:
        if is_dummy:
            rect(POLY, poly_x, y - 0.9, poly_x + l, y)
            contact_y = y - 0.66
        else:
            rect(POLY, poly_x, y + w, poly_x + l, y + w + 0.9)
            contact_y = y + w + 0.5
        for offset in gate_contacts(l):
            rect(CONT, poly_x + offset, contact_y, poly_x + offset + 0.16, contact_y + 0.16)

    if is_dummy:
        rect(M1, strip_x[0] - 0.08, tap_m1, strip_x[-1] + 0.08, y - 0.42)
        for sx in strip_x:
            rect(M1, sx - 0.08, tap_m1, sx + 0.08, y)
        return

    first_poly, last_poly = polys[0], polys[-1]
    rail_y = y + w + 0.58
    rect(M1, first_poly[0], y + w + 0.42, last_poly[0] + last_poly[1], y + w + 0.74)
    gate_x = first_poly[0] + first_poly[1] / 2
    via1(gate_x, rail_y)
    stubs[unit[0]["gate"]].append((gate_x, rail_y))

    for sx, net in zip(strip_x, strip_net):
        if net == tap_net:
            rect(M1, sx - 0.08, tap_m1, sx + 0.08, y)
        elif routed(net):
            pad_y = y + w - 0.35
            via1(sx, pad_y)
            stubs[net].append((sx, pad_y))


def pmos_unit(drain, gate):
    return [mos(10, 10, gate, "vdd", drain)]


def sink(name, drain, source):
    nets = [drain, f"{name}_1", f"{name}_2", source]
    return [mos(10, 10, "nb", nets[k], nets[k + 1]) for k in range(3)]


# ROWS, TOP TO BOTTOM
# The PMOS rows share the vdd well, except the input pair's, whose well is on tail.
# Tail row by drain: XMHP, XMT1-4, XMB1, XMTD, XMB2, XMT5-8, XMDP
TAIL_ROW = ["holdb", "tail", "tail", "tail", "tail", "ib", "tb", "nb", "tail", "tail", "tail", "tail", "hold"]
TAIL_GATE = {"holdb": "ib", "tail": "tb", "ib": "ib", "tb": "tb", "nb": "ib", "hold": "ib"}
tail_units = [[dummy(10, 10)]] + [pmos_unit(net, TAIL_GATE[net]) for net in TAIL_ROW] + [
    [dummy(10, 10)],
    [mos(10, 2, "vabp", "gp", "gn")],            # class-AB PMOS
    [mos(1, 1, "holdb", "vdd", "gp")],
    [mos(1, 1, "holdb", "vdd", "vabp")],
    [dummy(1, 1)],
]

mirror_units = [
    [dummy(10, 10)],
    [fingers(10, 10, 5, "ma", "vdd", "m7a"), fingers(10, 10, 5, "ma", "m7a", "pa"), fingers(10, 2, 5, "ma", "pa", "ma")],
    [fingers(10, 2, 5, "ma", "gp", "pb"), fingers(10, 10, 5, "ma", "pb", "m8a"), fingers(10, 10, 5, "ma", "m8a", "vdd")],
    [dummy(10, 10)],
]

PAIR = {"A": fingers(10, 5, 10, "inn", "tail", "na"), "B": fingers(10, 5, 10, "inp", "tail", "gn")}
pair_rows = [[[dummy(10, 5, 2)]] + [[PAIR[site]] for site in sites] + [[dummy(10, 5, 2)]]
             for sites in ("ABBA", "BAAB", "ABBA")]

# Sink sites: 3 and 4 the folding sinks, B their reference, T the tail reference, H the hold copies
SINK_SITES = ["43HBH34", "344T334"]
SINK_NETS = {"3": ("na", "s3"), "4": ("gn", "s4"), "B": ("nb", "sb"), "T": ("tb", "str"), "H": ("hold", "sd")}
sink_rows = []
for row, sites in enumerate(SINK_SITES):
    stacks = [sink(f"stack{row}_{k}", *SINK_NETS[site]) for k, site in enumerate(sites)]
    sink_rows.append([[dummy(10, 10)]] + stacks + [[dummy(10, 10)]])

ROWS = [
    dict(name="tail", kind="p", tap="vdd", units=tail_units),
    dict(name="mirror", kind="p", tap="vdd", units=mirror_units),
] + [dict(name=f"pair{k}", kind="p", tap="tail", units=units) for k, units in enumerate(pair_rows)] + [
    dict(name=f"sink{k}", kind="n", tap="vss", units=units) for k, units in enumerate(sink_rows)]

# Resistor groups, bottom to top, with the s3 and s4 units on one centroid. The left group
# has vss at its left ends, the right group at its right ends.
RES_LEFT = ["s3", "s4", "s4", "sb", "s3", "s3", "s4"]
RES_RIGHT = ["s4", "s3", "sd", "str", "sd", "s3", "s4"]
RES_PARAMS = dict(w="1u", l="105.9u", b="0", ps="0.18u")

# The remaining NMOS stand right of the resistors, on the resistors' tap and channel.
misc_row = dict(name="misc", kind="n", tap="vss", units=[
    [mos(10, 2, "vabn", "na", "ma")],            # XMFN
    [mos(5, 2, "vabn", "gn", "gp")],             # class-AB NMOS
    [mos(1, 1, "hold", "vss", "holdb")],
    [mos(1, 1, "hold", "vss", "gn")],
    [mos(1, 1, "hold", "vss", "vabn")],
    [dummy(1, 1)],
])


# NETS TO WIRE
# Strip nets that occur once are shared diffusions inside a series stack and get no wire.
def terminals(row):
    found = []
    for unit in row["units"]:
        if unit[0]["gate"] is None:
            continue
        found.append(unit[0]["gate"])
        last = None
        for device in unit:
            nets = device["nets"][1:] if last is not None else device["nets"]
            found += [net for net in nets if net != row["tap"]]
            last = device["nets"][-1]
    return found


count = defaultdict(int)
for row in ROWS + [misc_row]:
    for net in terminals(row):
        count[net] += 1
for net in RES_LEFT + RES_RIGHT:
    count[net] += 1


def routed(net):
    return net is not None and (count[net] > 1 or net in PORTS)


channel_nets = [sorted({net for net in terminals(row) if routed(net)}) for row in ROWS]
channel_nets.append(sorted(set(RES_LEFT + RES_RIGHT) | {net for net in terminals(misc_row) if routed(net)}))
seen_in = defaultdict(int)
for nets in channel_nets:
    for net in nets:
        seen_in[net] += 1
spine_nets = [net for net in PORTS if net not in ("vdd", "vss")]
spine_nets += sorted(net for net in seen_in if seen_in[net] > 1 and net not in spine_nets and net not in ("vdd", "vss", "tail"))
spine_nets += ["tail", "vdd", "vss"]
spine_x = {net: SPINE_X0 + k * TRACK_PITCH for k, net in enumerate(spine_nets)}
row_x0 = SPINE_X0 + len(spine_nets) * TRACK_PITCH + ROW_X0


# FLOORPLAN, BOTTOM UP
def channel_height(nets, minimum=CHANNEL_MIN):
    return max(minimum, len(nets) * TRACK_PITCH + 1.0)


tracks = []              # (net, y) of every track that meets a spine
taps = []                # (net, centre y)


def tap_row(kind, bottom, right, net):
    length = TAP_L[kind]
    place("ptap1" if kind == "n" else "ntap1", pya.DTrans(0.1, bottom), w=um(round(right - 0.2, 2)), l=um(length))
    taps.append((net, bottom + length / 2))
    return bottom + length


res_cell = pcell("rhigh", **RES_PARAMS)
res_box = res_cell.dbbox()
res_length = res_box.height()
res_pads = [shape.dbbox() for shape in res_cell.shapes(layer(M1)).each()]

def row_width(units):
    return sum(unit_width(unit) for unit in units) + GAP * (len(units) - 1)


misc_x = row_x0 + 2 * res_length + RES_GAP + 2 * GAP
right = max([row_x0 + row_width(row["units"]) for row in ROWS] + [misc_x + row_width(misc_row["units"])]) + 1.5

# RESISTORS
res_stubs = defaultdict(list)
y = tap_row("n", 0.0, right, "vss")
res_bottom = y + 1.5
for group, nets in enumerate((RES_LEFT, RES_RIGHT)):
    x = row_x0 + group * (res_length + RES_GAP)
    outer = []
    for k, net in enumerate(nets):
        y0 = res_bottom + k * RES_PITCH
        turned = pya.DTrans(1, False, 0, 0) * res_box
        trans = pya.DTrans(1, False, x - turned.left, y0 - turned.bottom)
        top.insert(pya.DCellInstArray(res_cell.cell_index(), trans))
        pads = sorted((trans * pad for pad in res_pads), key=lambda box: box.left)
        inner_pad, outer_pad = (pads[1], pads[0]) if group == 0 else (pads[0], pads[1])
        outer.append(outer_pad)
        centre_y = inner_pad.center().y
        stub_x = inner_pad.right + 0.6 + k * TRACK_PITCH if group == 0 else inner_pad.left - 0.6 - k * TRACK_PITCH
        rect(M1, inner_pad.center().x, centre_y - TRACK_W / 2, stub_x, centre_y + TRACK_W / 2)
        via1(stub_x, centre_y)
        res_stubs[net].append((stub_x, centre_y))
    rect(M1, outer[0].left, y - 0.1, outer[0].right, outer[-1].top)
res_top = res_bottom + (len(RES_LEFT) - 1) * RES_PITCH + res_box.width()

x = misc_x
for unit in misc_row["units"]:
    draw_unit("n", unit, x, y + TAP_TOP, "vss", y - 0.1, res_stubs)
    x += unit_width(unit) + GAP


# CHANNELS
# Every terminal rises on Metal2 into the channel above its row, where each net has one
# Metal3 track. Metal2 spines left of the rows join the channels and the taps.
def channel(nets, base, points, minimum=CHANNEL_MIN):
    for k, net in enumerate(nets):
        track_y = base + 0.5 + k * TRACK_PITCH
        xs = []
        for x, y in points[net]:
            rect(M2, x - TRACK_W / 2, y - 0.2, x + TRACK_W / 2, track_y + 0.2)
            square(M2, x, track_y, PAD)
            square(VIA2, x, track_y, CUT)
            xs.append(x)
        if net in spine_x:
            xs.append(spine_x[net])
            tracks.append((net, track_y))
        rect(M3, min(xs) - 0.2, track_y - TRACK_W / 2, max(xs) + 0.2, track_y + TRACK_W / 2)
    return base + channel_height(nets, minimum)


bottom = channel(channel_nets[-1], res_top + 0.5, res_stubs)

# DEVICE ROWS
extent = {}
for index in reversed(range(len(ROWS))):
    row = ROWS[index]
    tap_top = tap_row(row["kind"], bottom, right, row["tap"])
    y = tap_top + TAP_TOP
    row_stubs = defaultdict(list)
    x = row_x0
    for unit in row["units"]:
        draw_unit(row["kind"], unit, x, y, row["tap"], tap_top - 0.1, row_stubs)
        x += unit_width(unit) + GAP
    row_top = y + max(unit[0]["w"] for unit in row["units"]) + 0.9
    extent[row["name"]] = (bottom, row_top)
    minimum = WELL_CHANNEL_MIN if row["name"] in ("pair0", "sink0") else CHANNEL_MIN
    bottom = channel(channel_nets[index], row_top + 0.5, row_stubs, minimum)

# WELLS AND THICK OXIDE
for first, last in (("mirror", "tail"), ("pair2", "pair0")):
    rect(NWELL, -1.0, extent[first][0] - 0.8, right + 1.0, extent[last][1] + 1.0)
rect(TGO, -1.5, -0.7, right + 1.5, extent["tail"][1] + 1.5)

# SPINES AND PORTS
for net, x in spine_x.items():
    ys = [y for name, y in tracks if name == net]
    for y in ys:
        square(M2, x, y, PAD)
        square(VIA2, x, y, CUT)
    for name, y in taps:
        if name == net:
            square(VIA1, x, y, CUT)
            ys.append(y)
    top_y = max(ys) + 0.2
    rect(M2, x - TRACK_W / 2, min(ys) - 0.2, x + TRACK_W / 2, top_y)
    if net in PORTS:
        label(M2, x, top_y - 0.15, net)

output = os.environ.get("GDS", "build/layout/bril_opamp.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"bril_opamp: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
