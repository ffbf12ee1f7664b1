import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5, TOPVIA1, TOPMETAL1, Canvas, um  # noqa: E402

# GEOMETRY (um)
PAD = 0.39
CUT = 0.19
CAP = 36.5
CAP_GAP = 2.0                # between units of one bank
BANK_GAP = 3.2               # between the two banks
COLUMNS, ROWS = 3, 4         # of each bank
LANDING = 3.0                # via stack from Metal1 up to TopMetal1
OFFSET = 5.0                 # of each resistor and landing from the centre line
RES_W, RES_L = 1.0, 17.6

canvas = Canvas("bril_miller")
layout, top = canvas.layout, canvas.top
layer, rect, square, label, place = canvas.layer, canvas.rect, canvas.square, canvas.label, canvas.place


def via_array(spec, x, y, count, pitch, size=CUT):
    for dx in range(count):
        for dy in range(count):
            square(spec, x + (dx - (count - 1) / 2) * pitch, y + (dy - (count - 1) / 2) * pitch, size)


def landing(x, y):
    for metal, via in ((M1, VIA1), (M2, VIA2), (M3, VIA3), (M4, VIA4)):
        square(metal, x, y, LANDING)
        via_array(via, x, y, 3, 0.5)
    square(M5, x, y, LANDING)
    via_array(TOPVIA1, x, y, 2, 0.84, 0.42)
    square(TOPMETAL1, x, y, LANDING)


# NULLING RESISTORS
# Both run upward from out, each to the landing of its bank's top plates.
centre = 3 * CAP + 2 * CAP_GAP + BANK_GAP / 2 + 0.6
tap_y = 0.3
res_y = tap_y + 0.78 + 2.5
ends = []
for side in (-1, 1):
    x = centre + side * OFFSET - RES_W / 2
    resistor = place("rhigh", x, res_y, w=um(RES_W), l=um(RES_L), b="0")
    pads = sorted((shape.dbbox() for shape in resistor.each_shape(layer(M1))), key=lambda box: box.bottom)
    ends.append([pad.moved(pya.DVector(x, res_y)) for pad in pads])

land_y = res_y + RES_L + 3.0
for side, (_, high) in zip((-1, 1), ends):
    x = centre + side * OFFSET
    landing(x, land_y)
    rect(M1, high.left, high.bottom, high.right, land_y)
rect(M1, ends[0][0].left, ends[0][0].bottom, ends[1][0].right, ends[0][0].top)
place("ptap1", centre - OFFSET - 3.0, tap_y, w=um(2 * OFFSET + 6.0), l="0.78u")

# CAPACITOR BANKS
# zp's bank (bottom plates gp) on the left, zn's (gn) on the right, mirrored about
# the centre line. Each bank has a Metal5 plate under and a TopMetal1 plate over its units.
bank_y = land_y + LANDING / 2 + 1.5 + 0.6
bank_width = COLUMNS * CAP + (COLUMNS - 1) * CAP_GAP
bank_height = ROWS * CAP + (ROWS - 1) * CAP_GAP
banks = {"gp": (centre - BANK_GAP / 2 - bank_width, -1), "gn": (centre + BANK_GAP / 2, 1)}
for x0, side in banks.values():
    for column in range(COLUMNS):
        for row in range(ROWS):
            place("cmim", x0 + column * (CAP + CAP_GAP), bank_y + row * (CAP + CAP_GAP), w=um(CAP), l=um(CAP))
    rect(M5, x0 - 0.6, bank_y - 0.6, x0 + bank_width + 0.6, bank_y + bank_height + 0.6)
    rect(TOPMETAL1, x0 - 0.02, bank_y - 0.02, x0 + bank_width + 0.02, bank_y + bank_height + 0.02)
    x = centre + side * OFFSET
    rect(TOPMETAL1, x - LANDING / 2, land_y, x + LANDING / 2, bank_y)

tab_y = bank_y + bank_height + 0.6
gp_x, gn_x = banks["gp"][0], banks["gn"][0] + bank_width
rect(M5, gp_x - 0.6, tab_y - 0.1, gp_x + 3.0, tab_y + 2.0)
rect(M5, gn_x - 3.0, tab_y - 0.1, gn_x + 0.6, tab_y + 2.0)

# PORTS
label(M5, gp_x + 1.2, tab_y + 1.0, "gp")
label(M5, gn_x - 1.2, tab_y + 1.0, "gn")
label(M1, centre, ends[0][0].center().y, "out")
label(M1, centre, tap_y + 0.39, "vss")

output = os.environ.get("GDS", "build/layout/bril_miller.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"bril_miller: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
