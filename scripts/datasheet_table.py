#!/usr/bin/env python3
"""Writes the datasheet's table of electrical characteristics from the values of a sign-off run."""
import argparse
import csv
import re
import sys
from pathlib import Path

START = "<!-- electrical characteristics: written by scripts/datasheet_table.py -->"
END = "<!-- end of electrical characteristics -->"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Rows of the datasheet: the specification's row, its words, the limit as printed, the
# scale and unit, the digits, and the side of a bound (typ is the worst figure at tt)
ROWS = (
    ("cutoff_trimmed", "Cutoff after trim", "94 to 106 Hz", 1, "Hz", 2, None),
    ("cutoff_trimmed_mismatch", "Cutoff after trim, 20 mismatch samples at tt", "94 to 106 Hz", 1, "Hz", 2, None),
    ("calibration_cycles", "Clock cycles from reset release to done", "200 at most", 1, "", 0, "max"),
    ("code_held", "Transitions after done", "0", 1, "", 0, "max"),
    ("noise_corners", "Output noise, 0.5 Hz to 10 kHz", "10 at tt, 13 uVrms", 1, "uVrms", 2, "max"),
    ("noise_advantage", "Noise advantage over a plain active-RC filter, at tt", "2.2 dB at least", 1, "dB", 2, "min"),
    ("thd", "THD at 1.0 Vpp, 20 Hz", "-50 dB at most", 1, "dB", 1, "max"),
    ("offset_untrimmed", "Output offset, mean +- 3 sigma of 30 samples at tt", "+-20 mV", 1, "mV", 2, None),
    ("pm_filter", "Phase margin, filter loop, at out = vdd/2 and vdd/2 +- 1 V", "55 deg at least", 1, "deg", 1, "min"),
    ("pm_ccii", "Phase margin, CCII- loop, at 0 and +-1.2 uA into X", "55 deg at least", 1, "deg", 1, "min"),
    ("virtual_ground", "X excursion on 1 V steps", "50 mV at most", 1, "mV", 1, "max"),
    ("no_clipping", "Peak output slope times tau on 1 V steps", "0.9 at least", 1, "", 3, "min"),
    ("supply_current", "Supply current after calibration, at tt", "160 uA at most", 1, "uA", 1, "max"),
    ("powerup_current", "Largest 1 us mean of the vdd current, power-up to en's return", "0.5 mA at most", 1, "mA", 3, "max"),
    ("powerdown_current", "Supply current with en low", "1 uA at most", 1, "uA", 3, "max"),
    ("powerdown_return", "Return of out within 10 mV after en rises, after 0.5 ms with en low", "8 ms at most", 1, "ms", 2, "max"),
    ("ccii_ix", "X pair quiescent current", "7.5 to 12.5 nA", 1, "nA", 2, None),
    ("ccii_ratio_n", "32:1 ratio, N path, at 100 nA", "31.68 to 32.32", 1, "", 2, None),
    ("ccii_ratio_p", "32:1 ratio, P path, at 100 nA", "31.68 to 32.32", 1, "", 2, None),
    ("ccii_mirror_pole", "Mirror pole", "2 kHz at least", 1e-3, "kHz", 2, "min"),
    ("model_cutoff", "Model cutoff against the transistors", "3% at most", 1, "%", 3, "max"),
    ("model_noise", "Model noise against .noise", "10% at most", 1, "%", 1, "max"),
    ("model_step", "Model step slope against the transistors", "5% at most", 1, "%", 2, "max"),
)


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (KeyError, ValueError):
                raise ValueError(f"{path}: unreadable line {record}") from None
    return values


def table(values, run):
    lines = [f"Figures of {run}. Min and max are taken over the corners, the operating points and, where the row has "
             "them, the mismatch samples. Typ is the worst figure at tt. The drawn leaves (the CCII- core and both op-amps "
             "with their Miller cells and A1's output pair) are simulated from their extracted netlists and the other "
             "blocks from their schematics, and the model rows compare the real-number model with those.",
             "",
             "| Characteristic | Limit | Min | Typ | Max | Unit |",
             "|---|---|---|---|---|---|"]
    for row, words, limit, scale, unit, digits, bound in ROWS:
        if row not in values:
            raise ValueError(f"the run holds no row {row}")
        found = values[row]
        numbers = [value * scale for _, value in found]
        typical = [value * scale for where, value in found if where == "tt"]
        if len(typical) > 1 and bound is None:
            raise ValueError(f"row {row} has {len(typical)} figures at tt and no side to pick the worst")
        worst = {"min": min, "max": max, None: lambda figures: figures[0]}[bound]
        typ = f"{worst(typical):.{digits}f}" if typical else ""
        lines.append(f"| {words} | {limit} | {min(numbers):.{digits}f} | {typ} | {max(numbers):.{digits}f} | {unit} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="words naming the run, for the table's first line")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    options = parser.parse_args()
    try:
        text = options.datasheet.read_text()
        if START not in text or END not in text:
            raise ValueError(f"{options.datasheet} has no place marked for the table")
        new = table(read_values(options.values), options.run)
        text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: f"{START}\n{new}\n{END}", text, flags=re.S)
        options.datasheet.write_text(text)
    except (ValueError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
