import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1, NWELL, TGO, Canvas, um  # noqa: E402

# GEOMETRY (um)
W = 10.0                     # finger width of every device
TAP_GAP = 1.2                # device activ to tap activ
WELL_GAP = 6.0               # between the vdd well's chain and the fb well's chain
PAD = 0.39
CUT = 0.19
VIA_STEP = 0.6
BUS_GAP = 0.6
CAP = 36.5
CAP_GAP = 2.0                # between units of one bank
BANK_GAP = 3.2               # between the two banks
CAP_ROWS = 5
LANDING = 3.0                # fb's via stack from Metal3 up to TopMetal1

canvas = Canvas("bril_miller_ccii")
layout, top = canvas.layout, canvas.top
layer, rect, square, label, place = canvas.layer, canvas.rect, canvas.square, canvas.label, canvas.place


def steps(low, high, step=VIA_STEP):
    count = int((high - low) / step) + 1
    start = (low + high - (count - 1) * step) / 2
    return [start + k * step for k in range(count)]


def via_array(spec, x, y, count, pitch, size=CUT):
    for dx in range(count):
        for dy in range(count):
            square(spec, x + (dx - (count - 1) / 2) * pitch, y + (dy - (count - 1) / 2) * pitch, size)


# DEVICE CHAIN
# One dummy at each end shares the outer source diffusion. Gates of the real devices are
# contacted above the activ, the dummies' below, where they are tied to the well's tap with
# both their strips. With units set, each real device is its own instance.
def chain(x, y, length, fingers, tap_edge, units=False):
    pitch = length + 0.38
    contacts = (0.2, 0.64) if length < 2 else (0.92, 2.92, 4.92, 6.92, 8.92)
    place("pmosHV", x, y, w=um(W), l=um(length), ng="1")
    if units:
        for k in range(fingers):
            place("pmosHV", x + (k + 1) * pitch, y, w=um(W), l=um(length), ng="1")
    else:
        place("pmosHV", x + pitch, y, w=um(W * fingers), l=um(length), ng=str(fingers))
    place("pmosHV", x + (fingers + 1) * pitch, y, w=um(W), l=um(length), ng="1")
    strips = [x + j * pitch + 0.15 for j in range(fingers + 3)]
    drains = range(2, fingers + 1, 2)

    for k in range(fingers + 2):
        left = x + k * pitch + 0.34
        real = 0 < k <= fingers
        edge, side = (y + W, 1) if real else (y, -1)
        rect(POLY, left, edge, left + length, edge + side * 0.9)
        for offset in contacts:
            rect(CONT, left + offset, edge + side * 0.5, left + offset + 0.16, edge + side * 0.66)
    rect(M1, strips[1] - 0.3, y + W + 0.42, strips[-2] + 0.3, y + W + 0.74)

    for j, strip in enumerate(strips):
        rect(M1, strip - 0.145, y + 0.1, strip + 0.145, y + W - 0.1)
        rect(M2, strip - PAD / 2, y, strip + PAD / 2, y + W)
        for via_y in steps(y + 0.3, y + W - 0.3):
            square(VIA1, strip, via_y, CUT)
        if j not in drains:
            rect(M1, strip - 0.08, tap_edge, strip + 0.08, y)
    for pair in ((strips[0], strips[1]), (strips[-2], strips[-1])):
        rect(M1, pair[0] - 0.08, tap_edge, pair[1] + 0.08, y - 0.42)

    middle = y + W / 2
    for j, strip in enumerate(strips):
        low, high = (middle + BUS_GAP / 2, y + W) if j in drains else (y, middle - BUS_GAP / 2)
        for via_y in steps(low + 0.3, high - 0.3):
            square(VIA2, strip, via_y, CUT)
    return strips[-1] + 0.15


def tap(x0, x1, y):
    place("ntap1", x0, y, w=um(round(x1 - x0, 2)), l="1u")
    middle = y + 0.5
    for x in steps(x0 + 0.4, x1 - 0.4):
        square(M1, x, middle, PAD)
        square(VIA1, x, middle, CUT)
        square(VIA2, x, middle, CUT)
    rect(M2, x0 + 0.1, middle - PAD / 2, x1 - 0.1, middle + PAD / 2)


# DEVICES
# The bias units sit in the vdd well, the follower in a well of its own tied to fb.
tap_y = 1.0
y = tap_y + 1.0 + TAP_GAP
bias_x = 1.5
bias_right = chain(bias_x, y, 10.0, 4, tap_y + 0.9, units=True)
follower_x = bias_right + WELL_GAP
follower_right = chain(follower_x, y, 1.0, 10, tap_y + 0.9)
tap(bias_x, bias_right, tap_y)
tap(follower_x, follower_right, tap_y)

for x0, x1 in ((bias_x, bias_right), (follower_x, follower_right)):
    rect(NWELL, x0 - 1.0, tap_y - 1.0, x1 + 1.0, y + W + 1.2)
    rect(TGO, x0 - 0.7, tap_y - 0.3, x1 + 0.7, y + W + 1.0)

# SUBSTRATE TIE
# vss ties the substrate under the banks, which would otherwise float in the extracted netlist.
substrate_x = follower_right + 2.5
place("ptap1", substrate_x, y, w="1u", l=um(W))
for via_y in steps(y + W / 2 + 0.6, y + W - 0.3):
    square(M1, substrate_x + 0.5, via_y, PAD)
    square(VIA1, substrate_x + 0.5, via_y, CUT)
    square(VIA2, substrate_x + 0.5, via_y, CUT)
rect(M2, substrate_x + 0.5 - PAD / 2, y + W / 2 + 0.4, substrate_x + 0.5 + PAD / 2, y + W - 0.1)

# SUPPLY AND FB BUSES
middle = y + W / 2
fb_x = (bias_right + follower_x) / 2
landing_y = y + W + 3.0
rect(M3, bias_x, tap_y, bias_right, middle - BUS_GAP / 2)
rect(M3, bias_x, middle + BUS_GAP / 2, fb_x + 0.75, y + W)
rect(M3, fb_x - 0.75, tap_y, follower_right, middle - BUS_GAP / 2)
rect(M3, follower_x, middle + BUS_GAP / 2, substrate_x + 1.0, y + W)
rect(M3, fb_x - 0.75, tap_y, fb_x + 0.75, landing_y)

# FB LANDING
square(M3, fb_x, landing_y, LANDING)
via_array(VIA3, fb_x, landing_y, 3, 0.5)
square(M4, fb_x, landing_y, LANDING)
via_array(VIA4, fb_x, landing_y, 3, 0.5)
square(M5, fb_x, landing_y, LANDING)
via_array(TOPVIA1, fb_x, landing_y, 2, 0.84, 0.42)
square(TOPMETAL1, fb_x, landing_y, LANDING)

# CAPACITOR BANKS
# gn's bank on the left, gp's on the right, mirrored about fb's landing. The top plates
# are all fb and share one TopMetal1 plate, the bottom plates are a Metal5 plate per bank.
bank_y = landing_y + LANDING / 2 + 1.5 + 0.6
bank_height = CAP_ROWS * CAP + (CAP_ROWS - 1) * CAP_GAP
banks = {"gn": fb_x - BANK_GAP / 2 - CAP, "gp": fb_x + BANK_GAP / 2}
for x in banks.values():
    for row in range(CAP_ROWS):
        place("cmim", x, bank_y + row * (CAP + CAP_GAP), w=um(CAP), l=um(CAP))
    rect(M5, x - 0.6, bank_y - 0.6, x + CAP + 0.6, bank_y + bank_height + 0.6)
rect(TOPMETAL1, banks["gn"] - 0.02, bank_y - 0.02, banks["gp"] + CAP + 0.02, bank_y + bank_height + 0.02)
rect(TOPMETAL1, fb_x - LANDING / 2, landing_y, fb_x + LANDING / 2, bank_y)

tab_y = bank_y + bank_height + 0.6
rect(M5, banks["gn"] - 0.6, tab_y - 0.1, banks["gn"] + 3.0, tab_y + 2.0)
rect(M5, banks["gp"] + CAP - 3.0, tab_y - 0.1, banks["gp"] + CAP + 0.6, tab_y + 2.0)

# PORTS
label(M5, banks["gn"] + 1.2, tab_y + 1.0, "gn")
label(M5, banks["gp"] + CAP - 1.2, tab_y + 1.0, "gp")
label(M1, bias_x + 12.0, y + W + 0.58, "ib")
label(M1, follower_right - 2.0, y + W + 0.58, "x")
label(M3, bias_x + 5.0, tap_y + 1.0, "vdd")
label(M3, follower_right - 2.0, y + W - 1.0, "vss")

output = os.environ.get("GDS", "build/layout/bril_miller_ccii.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"bril_miller_ccii: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
