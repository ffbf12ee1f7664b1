#!/usr/bin/env python3
"""Device area of each BRIL block from its netlist, and an estimate of the whole IP's area."""
import argparse
import re
import sys
from pathlib import Path

# FOOTPRINTS
# One device in um2 from its drawn sizes in um. A MOS counts its gates and a 0.5 um
# contacted strip beside each; a MIM unit its plate and the 0.6 um space around it;
# a resistor its body and two contact heads.
def mos(w, l, ng):
    return (w / ng) * (ng * l + (ng + 1) * 0.5)


FOOTPRINTS = {
    "sg13_hv_nmos": mos,
    "sg13_hv_pmos": mos,
    "sg13_lv_nmos": mos,
    "sg13_lv_pmos": mos,
    "cap_cmim": lambda w, l, ng: (w + 0.6) * (l + 0.6),
    "rppd": lambda w, l, ng: w * (l + 2 * 0.8),
    "rhigh": lambda w, l, ng: w * (l + 2 * 0.8),
}
IGNORED = {"cparasitic"}
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}


def micrometres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text.lower())
    if not match:
        raise ValueError(f"'{text}' is no length")
    return float(match[1]) * SCALE[match[2]]


def parse(paths):
    """Subcircuits as {name: [(device or subcircuit, parameters)]}."""
    cells, current = {}, None
    for path in paths:
        lines = Path(path).read_text().split("\n")
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif head == ".ends":
                current = None
            elif current and head[0] == "x":
                positional = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                cells[current].append((positional[-1].lower(), parameters))
    return cells


def device_area(cells, name, memo=None):
    """Footprints summed over a subcircuit and everything under it, in um2."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    total = 0.0
    for kind, parameters in cells[name]:
        if kind in IGNORED:
            continue
        if kind in FOOTPRINTS:
            width, length = micrometres(parameters["w"]), micrometres(parameters["l"])
            total += FOOTPRINTS[kind](width, length, int(float(parameters.get("ng", "1"))))
        else:
            total += device_area(cells, kind, memo)
    memo[name] = total
    return total


def instances(cells, name, target):
    """How many times target is placed within name, at any depth."""
    if name == target:
        return 1
    return sum(instances(cells, kind, target) for kind, _ in cells.get(name, []) if kind in cells)


def drawn_areas(pairs):
    """{cell: um2} from NAME=UM2 words."""
    areas = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            areas[name.lower()] = float(value)
        except ValueError:
            raise ValueError(f"'{pair}' is not NAME=UM2") from None
    return areas


def estimate(cells, drawn, top="bril"):
    """Drawn area of the drawn leaves plus the rest's footprints scaled by the drawn leaves' packing."""
    whole = device_area(cells, top)
    counts = {name: instances(cells, top, name) for name in drawn}
    missing = [name for name, count in counts.items() if not count]
    if missing:
        raise ValueError(f"{', '.join(missing)} is not placed in {top}")
    footprints = sum(counts[name] * device_area(cells, name) for name in drawn)
    areas = sum(counts[name] * drawn[name] for name in drawn)
    packing = areas / footprints
    return areas + packing * (whole - footprints), packing, whole


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drawn", action="append", required=True, metavar="CELL=UM2", help="drawn area of a leaf, once for each drawn leaf")
    parser.add_argument("netlists", nargs="+")
    options = parser.parse_args()
    try:
        cells = parse(options.netlists)
        drawn = drawn_areas(options.drawn)
        blocks = ["bril_filter", "bril_cal", "bril_vcm"] + list(drawn)
        areas = {block: device_area(cells, block) for block in blocks}
        total, packing, whole = estimate(cells, drawn)
    except (ValueError, KeyError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("| Block | Device footprints (um2) | Drawn (um2) |")
    print("|---|---|---|")
    for block in blocks:
        print(f"| {block} | {areas[block]:,.0f} | {f'{drawn[block]:,.0f}' if block in drawn else ''} |")
    print(f"| bril (whole IP) | {whole:,.0f} | |")
    print()
    print(f"drawn_packing = {packing:.2f}")
    print(f"ip_estimate_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
