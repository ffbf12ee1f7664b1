import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL, TGO, Canvas, um  # noqa: E402

# GEOMETRY (um)
L = 1.0
W = 10.0                     # finger width of both devices
PITCH = L + 0.38             # abutted devices share one contacted diffusion
TAP_GAP = 1.2                # device activ to tap activ
ROW_GAP = 4.5                # NMOS activ top to PMOS activ bottom, gate rails between
PAD = 0.39
STRAP = 0.8                  # Metal2 over each source and drain strip
CUT = 0.19
VIA_STEP = 0.6
BUS_GAP = 0.6
LEAD = 2.5                   # gate rails run out to the left for the ports

canvas = Canvas("bril_outpair")
layout, top = canvas.layout, canvas.top
layer, rect, square, label, place = canvas.layer, canvas.rect, canvas.square, canvas.label, canvas.place


def steps(low, high):
    count = int((high - low) / VIA_STEP) + 1
    start = (low + high - (count - 1) * VIA_STEP) / 2
    return [start + k * VIA_STEP for k in range(count)]


# DEVICE CHAIN
# One dummy finger at each end shares the outer source diffusion. Gates of the real
# fingers are contacted on the rail side, the dummies' on the tap side, where they are
# tied to the supply with both their strips.
def chain(pcell, x, y, fingers, rail_side, tap_edge):
    place(pcell, x, y, w=um(W), l=um(L), ng="1")
    place(pcell, x + PITCH, y, w=um(W * fingers), l=um(L), ng=str(fingers))
    place(pcell, x + (fingers + 1) * PITCH, y, w=um(W), l=um(L), ng="1")
    strips = [x + j * PITCH + 0.15 for j in range(fingers + 3)]
    drains = range(2, fingers + 1, 2)
    rail_edge = y + W if rail_side > 0 else y
    tap_side = -rail_side
    device_edge = y if rail_side > 0 else y + W

    for k in range(fingers + 2):
        left = x + k * PITCH + 0.34
        side, edge = (rail_side, rail_edge) if 0 < k <= fingers else (tap_side, device_edge)
        rect(POLY, left, edge, left + L, edge + side * 0.9)
        for offset in (0.2, 0.64):
            rect(CONT, left + offset, edge + side * 0.5, left + offset + 0.16, edge + side * 0.66)
    rect(M1, strips[1] - 0.3, rail_edge + rail_side * 0.42, strips[-2] + 0.3, rail_edge + rail_side * 0.74)

    for j, strip in enumerate(strips):
        rect(M1, strip - 0.145, y + 0.1, strip + 0.145, y + W - 0.1)
        rect(M2, strip - STRAP / 2, y, strip + STRAP / 2, y + W)
        for via_y in steps(y + 0.3, y + W - 0.3):
            square(VIA1, strip, via_y, CUT)
        if j not in drains:
            rect(M1, strip - 0.08, device_edge, strip + 0.08, tap_edge)
    for pair in ((strips[0], strips[1]), (strips[-2], strips[-1])):
        rect(M1, pair[0] - 0.08, device_edge + tap_side * 0.42, pair[1] + 0.08, tap_edge)
    return [strips[j] for j in drains], [s for j, s in enumerate(strips) if j not in drains]


def bus_vias(strips, low, high):
    for strip in strips:
        for via_y in steps(low + 0.3, high - 0.3):
            square(VIA2, strip, via_y, CUT)


def tap(name, x0, x1, y, length):
    place(name, x0, y, w=um(round(x1 - x0, 2)), l=um(length))
    middle = y + length / 2
    for x in steps(x0 + 0.4, x1 - 0.4):
        square(M1, x, middle, PAD)
        square(VIA1, x, middle, CUT)
        square(VIA2, x, middle, CUT)
    rect(M2, x0 + 0.1, middle - PAD / 2, x1 - 0.1, middle + PAD / 2)


# PLACEMENT
n_fingers, p_fingers = 2, 4
p_width = (p_fingers + 2) * PITCH + 0.3
n_width = (n_fingers + 2) * PITCH + 0.3
x_p = LEAD
x_n = x_p + (p_width - n_width) / 2
left = x_p - LEAD

ptap_y = 0.3
y_n = ptap_y + 0.78 + TAP_GAP
y_p = y_n + W + ROW_GAP
ntap_y = y_p + W + TAP_GAP
top_y = ntap_y + 1.0

n_drains, n_supply = chain("nmosHV", x_n, y_n, n_fingers, +1, ptap_y + 0.68)
p_drains, p_supply = chain("pmosHV", x_p, y_p, p_fingers, -1, ntap_y + 0.1)
tap("ptap1", x_p, x_p + p_width, ptap_y, 0.78)
tap("ntap1", x_p, x_p + p_width, ntap_y, 1.0)

rect(NWELL, x_p - 1.0, y_p - 1.2, x_p + p_width + 1.0, top_y + 1.0)
rect(TGO, x_p - 0.7, ptap_y - 0.5, x_p + p_width + 0.7, top_y + 1.3)

# WIDE BUSES
# The pair carries milliamperes while A1 starts, so out, vdd and vss are whole Metal3
# plates over the fingers, each fed by vias along every strip.
n_middle, p_middle = y_n + W / 2, y_p + W / 2
rect(M3, x_p, ptap_y, x_p + p_width, n_middle - BUS_GAP / 2)
rect(M3, x_p, n_middle + BUS_GAP / 2, x_p + p_width, p_middle - BUS_GAP / 2)
rect(M3, x_p, p_middle + BUS_GAP / 2, x_p + p_width, top_y)
bus_vias(n_supply, y_n, n_middle - BUS_GAP / 2)
bus_vias(n_drains, n_middle + BUS_GAP / 2, y_n + W)
bus_vias(p_drains, y_p, p_middle - BUS_GAP / 2)
bus_vias(p_supply, p_middle + BUS_GAP / 2, y_p + W)

# PORTS
gn_y, gp_y = y_n + W + 0.58, y_p - 0.58
rect(M1, left + 0.2, gn_y - 0.16, n_supply[1], gn_y + 0.16)
rect(M1, left + 0.2, gp_y - 0.16, p_supply[1], gp_y + 0.16)
label(M1, left + 0.4, gn_y, "gn")
label(M1, left + 0.4, gp_y, "gp")
label(M3, x_p + p_width / 2, (n_middle + p_middle) / 2, "out")
label(M3, x_p + p_width / 2, ptap_y + 1.0, "vss")
label(M3, x_p + p_width / 2, top_y - 1.0, "vdd")

output = os.environ.get("GDS", "build/layout/bril_outpair.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"bril_outpair: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
