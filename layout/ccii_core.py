import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from canvas import ACTIV, POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL, TGO, Canvas, um  # noqa: E402

# SITE MAP
# One letter a site, columns c0 c1 c2, row 0 at the top. A: X pair, B: copy,
# D: dummy, M: mirror input unit, O: mirror output unit, C: mirror cascode
# (over c0 and c1), c: output cascode (last slot of c1), .: empty.
PAIR_ROWS = ["DBA", "BAB", "ABA", "ABA", "BAB", "ABD"]
MIRROR_ROWS = ["C.D"] + ["MMM"] * 5 + ["MOM"] + ["MMM"] * 5 + ["Dc."]
# MP3CAS (83 um long) does not fit the PMOS columns, so it is drawn as two ng=4 halves in
# parallel on the two rows above the mirror. LVS merges them into the schematic's ng=8 device.
SITES = {"n": PAIR_ROWS + MIRROR_ROWS, "p": PAIR_ROWS + ["C.."] + MIRROR_ROWS}

BLOCKS = {
    "n": dict(pcell="nmosHV", w=10.0, series=4, row=13.2, tap="ptap1", tap_l=0.78, cascode_ng=8,
              supply="vss", gate="gn", copy="dn2", mirror="an", output="cn", cascode_gate="dp2"),
    "p": dict(pcell="pmosHV", w=8.5, series=2, row=12.5, tap="ntap1", tap_l=1.0, cascode_ng=4,
              supply="vdd", gate="gp", copy="dp2", mirror="ap", output="cp", cascode_gate="dn2"),
}

# GEOMETRY (um)
L = 10.0
PITCH = L + 0.38             # abutted devices share one contacted diffusion
STRIP = 0.07                 # source/drain Metal1 strip from the activ edge
CASCODE_FINGER = 8.0         # 64 um in eight fingers
OUTPUT_CASCODE_W = 2.0
TAP_TOP = 1.2                # tap activ top below the device activ
TRACK_W = 0.3
PAD = 0.39
CUT = 0.19
B0_TRACKS = (0.5, 1.25, 2.0)
B2_TRACKS = (0.75, 1.5, 2.25)  # from the end of c1
X0 = 2.8
GAP = 3.0                    # between columns, equal on both sides of c1 to keep the centroids exact
EDGE = 1.8
BLOCK_GAP = 4.0
STUB_Y = {0: 5.0, 1: 3.0, 2: 7.0}  # drain stub height in each column

canvas = Canvas("bril_ccii_core")
layout, top = canvas.layout, canvas.top
layer, rect, square, label, place = canvas.layer, canvas.rect, canvas.square, canvas.label, canvas.place
segments = {}


# ROUTING PRIMITIVES
def via1(x, y):
    square(M1, x, y, PAD)
    square(VIA1, x, y, CUT)


def touch(net, x, y):
    low, high = segments.get((net, x), (y, y))
    segments[(net, x)] = (min(low, y), max(high, y))


def stub(net, strip_x, y, track_x):
    rect(M1, strip_x, y - PAD / 2, track_x, y + PAD / 2)
    via1(track_x, y)
    touch(net, track_x, y)


def rail_tap(net, track_x, y):
    square(VIA1, track_x, y, CUT)
    touch(net, track_x, y)


def stack(x, y):
    via1(x, y)
    square(M2, x, y, PAD)
    square(VIA2, x, y, CUT)


# DEVICES
# At L = 10 um the PCell leaves the gate uncontacted. The poly is extended and contacted
# above the activ, or below it toward the tap for dummies, so that a gate rail can pass over them.
def devices(block, x, y, count, gate_top, w=None, ng=1):
    w = w or block["w"]
    place(block["pcell"], x, y, w=um(w * ng), l=um(L), ng=str(ng))
    slots = count if ng == 1 else ng
    if ng == 1:
        for k in range(1, count):
            place(block["pcell"], x + k * PITCH, y, w=um(w), l=um(L), ng="1")
    for k in range(slots):
        left = x + k * PITCH + 0.34
        if gate_top:
            rect(POLY, left, y + w, left + L, y + w + 0.9)
            contacts_y = y + w + 0.5
        else:
            rect(POLY, left, y - 0.9, left + L, y)
            contacts_y = y - 0.66
        for offset in (0.92, 2.92, 4.92, 6.92, 8.92):
            rect(CONT, left + offset, contacts_y, left + offset + 0.16, contacts_y + 0.16)
    return [x + j * PITCH + STRIP + 0.08 for j in range(slots + 1)]


def strip_up(x, y, w):
    rect(M1, x - 0.08, y + w, x + 0.08, y + w + 0.74)


def strip_down(x, y, tap_top):
    rect(M1, x - 0.08, tap_top, x + 0.08, y)


def rail(y, w, x0, x1):
    rect(M1, x0, y + w + 0.42, x1, y + w + 0.74)
    return y + w + 0.58


# BLOCK
def draw_block(kind, origin):
    block = BLOCKS[kind]
    w, n = block["w"], block["series"]
    unit = n * PITCH
    column_x = [origin + X0 + c * (unit + 0.3 + GAP) for c in range(3)]
    b0 = [origin + t for t in B0_TRACKS]
    b2 = [column_x[1] + unit + 0.3 + t for t in B2_TRACKS]
    right = column_x[2] + unit + 0.3 + EDGE
    supply_x = right - EDGE + 1.0
    pair_nets = {"A": "x", "B": block["copy"]}
    tap_rows = []

    last = len(SITES[kind]) - 1
    pair_rows = len(PAIR_ROWS)
    for row, sites in enumerate(SITES[kind]):
        y = (last - row) * block["row"] + 2.5
        tap_top = y - TAP_TOP
        place(block["tap"], origin + 0.1, tap_top - block["tap_l"],
              w=um(round(right - origin - 0.2, 2)), l=um(block["tap_l"]))
        tap_m1 = tap_top - 0.1
        tap_rows.append(tap_top - block["tap_l"] / 2)

        if sites[0] == "C":
            strips = devices(block, column_x[0], y, 1, True, w=CASCODE_FINGER, ng=block["cascode_ng"])
            for j, x in enumerate(strips):
                if j % 2 == 0:
                    strip_up(x, y, CASCODE_FINGER)
                else:
                    via1(x, y + 4.0)
            rect(M2, b0[2] - TRACK_W / 2, y + 4.0 - TRACK_W / 2, strips[-2] + PAD / 2, y + 4.0 + TRACK_W / 2)
            touch(block["mirror"], b0[2], y + 4.0)
            rail_y = rail(y, CASCODE_FINGER, column_x[0], b2[2] + 0.2)
            rail_tap(block["cascode_gate"], b2[2], rail_y)

        if any(site in "ABMO" for site in sites):
            net = block["gate"] if row < pair_rows else block["mirror"]
            track = b0[0] if row < pair_rows else b0[2]
            rail_y = rail(y, w, track - 0.2, column_x[2] + unit)
            rail_tap(net, track, rail_y)

        for c, site in enumerate(sites):
            if site in "C.":
                continue
            x = column_x[c]
            if site == "c":
                slot = column_x[1] + (n - 1) * PITCH
                left, right_strip = devices(block, slot, y, 1, True, w=OUTPUT_CASCODE_W)
                stub(block["output"], right_strip, y + 1.0, b2[0])
                stack(left, y + 1.0)
                touch("z", left, y + 1.0)
                rail_y = rail(y, OUTPUT_CASCODE_W, slot + 0.3, b2[2] + 0.2)
                rail_tap(block["cascode_gate"], b2[2], rail_y)
                continue

            strips = devices(block, x, y, n, site != "D")
            drain, source = (strips[-1], strips[0]) if c == 1 else (strips[0], strips[-1])
            strip_down(source, y, tap_m1)
            if site == "D":
                strip_down(drain, y, tap_m1)
                rect(M1, strips[0] - 0.08, tap_m1, strips[-1] + 0.08, y - 0.42)
            elif site == "M":
                strip_up(drain, y, w)
            else:
                net = block["output"] if site == "O" else pair_nets[site]
                if c == 0:
                    track = b0[1] if net == "x" else b0[2]
                else:
                    track = b2[0] if net in ("x", block["output"]) else b2[1]
                stub(net, drain, y + STUB_Y[c], track)

    for y in tap_rows:
        rail_tap(block["supply"], supply_x, y)
    return dict(b0=b0, b2=b2, supply=supply_x, right=right, top=last * block["row"] + 2.5 + w + 0.74,
                bottom=tap_rows[-1] - 1.0)


# PLACEMENT
nmos = draw_block("n", 0.0)
pmos_origin = nmos["right"] + BLOCK_GAP
pmos = draw_block("p", pmos_origin)
top_y = max(nmos["top"], pmos["top"])
bottom_y = min(nmos["bottom"], pmos["bottom"])

rect(NWELL, pmos_origin - 1.0, bottom_y - 0.2, pmos["right"] + 1.0, top_y + 1.0)
rect(TGO, -0.5, bottom_y - 0.7, pmos["right"] + 1.5, top_y + 1.5)

# STRAPS AND PORTS
straps = {"x": top_y + 1.0, "dn2": top_y + 1.9, "dp2": top_y + 2.8}
for net, y in straps.items():
    xs = [x for (name, x) in segments if name == net]
    for x in xs:
        square(VIA2, x, y, CUT)
        touch(net, x, y)
    rect(M3, min(xs) - 0.2, y - TRACK_W / 2, max(xs) + 0.2, y + TRACK_W / 2)
label(M3, (nmos["right"] + pmos_origin) / 2, straps["x"], "x")

for block, gate in ((nmos, "gn"), (pmos, "gp")):
    touch(gate, block["b0"][0], top_y + 0.4)
    label(M2, block["b0"][0], top_y + 0.4, gate)
label(M2, nmos["supply"], nmos["bottom"] + 1.0, "vss")
label(M2, pmos["supply"], pmos["bottom"] + 1.0, "vdd")

z_points = [x for (name, x) in segments if name == "z"]
z_y = segments[("z", z_points[0])][0]
rect(M3, min(z_points) - PAD / 2, z_y - TRACK_W / 2, max(z_points) + PAD / 2, z_y + TRACK_W / 2)
label(M3, (nmos["right"] + pmos_origin) / 2, z_y, "z")

# TRACKS
for (net, x), (low, high) in segments.items():
    if net != "z":
        rect(M2, x - TRACK_W / 2, low - 0.2, x + TRACK_W / 2, high + 0.2)

output = os.environ.get("GDS", "build/layout/bril_ccii_core.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
box = top.dbbox()
print(f"bril_ccii_core: {box.width():.2f} um x {box.height():.2f} um = {box.width() * box.height():.0f} um2")
