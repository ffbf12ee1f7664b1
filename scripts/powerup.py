#!/usr/bin/env python3
"""Powers the whole IP up through its calibration and reports the vdd current and any ringing of A1."""
import os
import sys
from pathlib import Path

import trim

# The supplies ramp over 10 us and reset is released at 12 us, so the record holds
# the ramp, the start-up hold and the calibration up to done with 20 us to spare.
END = 115e-6
LARGEST_STEP = 50e-9
SETTLED_FROM = 10e-6
# Ringing is read as the largest distance of a node from its own 1 us running mean,
# which a slew of the node barely moves and an oscillation of tens of MHz sets.
RIPPLE_WINDOW = 1e-6
OUTPUT_BAND = 0.01  # V
A1_NODES = {"out": "out", "gp1": "xdut.xfilt.xpath.gp1", "gn1": "xdut.xfilt.xpath.gn1"}


def ripple(times, values, window, start):
    """Largest distance of a waveform from its mean over the window centred on each point after start."""
    integral_at = trim.integrator(times, values)
    if not times[0] <= start < times[-1] - window:
        raise trim.MeasurementError("the ripple window lies outside the waveform")
    largest = 0.0
    for time, value in zip(times, values):
        if start + window / 2 <= time <= times[-1] - window / 2:
            mean = (integral_at(time + window / 2) - integral_at(time - window / 2)) / window
            largest = max(largest, abs(value - mean))
    return largest


def body():
    probes = ["v(rst_n)", "v(done)", "i(vdd)", *(f"v({node})" for node in A1_NODES.values())]
    return "\n".join([f"save {' '.join(probes)}", f"tran 20n {END:g} 0 {LARGEST_STEP:g}",
                      f"wrdata powerup.txt {' '.join(probes)}"])


def measure(environment):
    root = Path.cwd()
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vddd = float(environment["SIGNOFF_VDDD"])
    bias_scale = float(environment.get("SIGNOFF_IBIAS_SCALE", "1"))
    cosim = (root / "cells/bril_ctrl_cosim.spice").read_text().replace("$ROOT", str(root))
    deck = trim.deck(header, netlist, trim.level_text(root), cosim, body(), trim.harness(True, True, bias_scale))
    trim.run_ngspice(folder, "powerup", deck)
    wave = trim.read_table(folder / "powerup.txt")
    time = wave["time"]

    release = trim.first_rise(time, wave["v(rst_n)"], vddd / 2)
    done_at = trim.first_rise(time, wave["v(done)"], vddd / 2, after=release)
    surge, surge_at = trim.largest_mean(time, [-current for current in wave["i(vdd)"]], trim.SURGE_WINDOW)
    out = wave["v(out)"]
    settle = trim.return_time(time, out, SETTLED_FROM, trim.value_at(time, out, done_at), OUTPUT_BAND)
    figures = {"idd_surge_ma": surge * 1e3, "idd_surge_at_us": surge_at * 1e6, "done_us": done_at * 1e6,
               "out_settle_us": (SETTLED_FROM + settle) * 1e6}
    for name, node in A1_NODES.items():
        figures[f"ripple_{name}_mv"] = ripple(time, wave[f"v({node})"], RIPPLE_WINDOW, SETTLED_FROM) * 1e3
    return figures


def main():
    return trim.print_figures("powerup", measure)


if __name__ == "__main__":
    sys.exit(main())
