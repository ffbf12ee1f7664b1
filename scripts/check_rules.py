#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# LAYERS (SG13G2 layer map)
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
NEEDED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

# RULES
TIE_DISTANCE = 20.0
SPACING = [  # name, layer, line wider than, parallel run above, least space (um)
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [rule for n in range(2, 6) for rule in (
    (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6),
)] + [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]
CIRCLE_POINTS = 128  # a vertex every 2.8 degrees, 6 nm short of a true circle at 20 um


class RuleError(Exception):
    pass


def read(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"can't read {path}: {error}") from None
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if cell_name:
        tops = [cell for cell in tops if cell.name == cell_name]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: expected one top cell{' named ' + cell_name if cell_name else ''}, found {names}")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(db.LayerInfo(*spec))
    if index is None:
        return None
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# LATCH-UP: N+ OUTSIDE NWELL TO THE NEAREST SUBSTRATE TIE
def tie_distance(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD) or db.Region()
    nwell = region(layout, cell, NWELL) or db.Region()
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    def uncovered(distance_um):
        return nplus - ties.minkowski_sum(circle(distance_um / dbu))

    violations = uncovered(TIE_DISTANCE).count()
    low, high = 0.0, max(1.0, (nplus + ties).bbox().to_dtype(dbu).perimeter() / 2)
    while not uncovered(high).is_empty():
        high *= 2
    while high - low > 0.001:
        middle = (low + high) / 2
        low, high = (middle, high) if not uncovered(middle).is_empty() else (low, middle)
    return violations, high


# WIDE-LINE SPACING
def wide_spacing(layout, cell, layer_name, width, run, space):
    """Violations and the least space found beside a wide line, searching to twice the rule."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer_name])
    if metal is None or metal.is_empty():
        return None
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(2 * space / dbu), min_projection=round(run / dbu) + 1)
    distances = {}
    for pair in pairs.each():
        distances[frozenset((str(pair.first), str(pair.second)))] = pair.distance() * dbu
    limit = round(space / dbu)
    violations = sum(1 for value in distances.values() if round(value / dbu) < limit)
    return violations, min(distances.values(), default=None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS, measured apart from the kit's deck")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, where the file holds more than one")
    options = parser.parse_args(argv)

    try:
        layout, cell = read(options.gds, options.cell)
        for name, spec in NEEDED.items():
            if region(layout, cell, spec) is None:
                raise RuleError(f"{options.gds}: layer {name} ({spec[0]}/{spec[1]}) is missing")
    except RuleError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2

    failed = False
    print(f"{'rule':8} {'violations':>10} {'worst (um)':>11} {'limit (um)':>11}")
    violations, worst = tie_distance(layout, cell)
    failed |= violations > 0
    print(f"{'LU.b':8} {violations:>10} {worst:>11.3f} {'max ' + format(TIE_DISTANCE, 'g'):>11}")
    for name, layer_name, width, run, space in SPACING:
        found = wide_spacing(layout, cell, layer_name, width, run, space)
        if found is None:
            print(f"{name:8} {'not drawn':>10}")
            continue
        violations, worst = found
        failed |= violations > 0
        shown = f"{worst:.3f}" if worst is not None else f"> {2 * space:g}"
        print(f"{name:8} {violations:>10} {shown:>11} {'min ' + format(space, 'g'):>11}")
    print("check_rules: FAIL" if failed else "check_rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
