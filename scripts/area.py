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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core-drawn-um2", type=float, required=True, help="drawn area of bril_ccii_core")
    parser.add_argument("netlists", nargs="+")
    options = parser.parse_args()
    try:
        cells = parse(options.netlists)
        blocks = ["bril_filter", "bril_cal", "bril_vcm", "bril_ccii_core"]
        areas = {block: device_area(cells, block) for block in blocks}
        whole = device_area(cells, "bril")
    except (ValueError, KeyError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    packing = options.core_drawn_um2 / areas["bril_ccii_core"]
    print("| Block | Device footprints (um2) |")
    print("|---|---|")
    for block in blocks:
        print(f"| {block} | {areas[block]:,.0f} |")
    print(f"| bril (whole IP) | {whole:,.0f} |")
    print()
    print(f"core_packing = {packing:.2f}")
    print(f"ip_estimate_um2 = {whole * packing:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
