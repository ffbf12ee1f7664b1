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
# Ringing is counted as turns of a node by more than 5 mV. A clean power-up turns a
# few times as the hold releases, and an oscillation of some MHz turns hundreds of times.
TURN_BAND = 0.005  # V
A1_NODES = {"out": "out", "gp1": "xdut.xfilt.xpath.gp1", "gn1": "xdut.xfilt.xpath.gn1"}


def reversals(times, values, band, start):
    """Turns of a waveform after start by more than band from its last extreme, each as (time, extreme)."""
    if len(times) != len(values) or len(times) < 2:
        raise trim.MeasurementError("waveform is empty or its columns differ in length")
    if not times[0] <= start < times[-1]:
        raise trim.MeasurementError("the reversal count starts outside the waveform")
    found, direction, extreme = [], 0, None
    for time, value in zip(times, values):
        if time < start:
            continue
        if extreme is None:
            extreme = (time, value)
        elif direction == 0:
            if abs(value - extreme[1]) > band:
                direction, extreme = (1 if value > extreme[1] else -1), (time, value)
        elif (value - extreme[1]) * direction > 0:
            extreme = (time, value)
        elif (extreme[1] - value) * direction > band:
            found.append(extreme)
            direction, extreme = -direction, (time, value)
    return found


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
    cosim = trim.cosim_text(root, folder)
    deck = trim.deck(header, netlist, trim.level_text(root), cosim, body(), trim.harness(True, True, bias_scale))
    trim.run_ngspice(folder, "powerup", deck)
    wave = trim.read_table(folder / "powerup.txt")
    time = wave["time"]

    release = trim.first_rise(time, wave["v(rst_n)"], vddd / 2)
    done_at = trim.first_rise(time, wave["v(done)"], vddd / 2, after=release)
    surge, surge_at = trim.largest_mean(time, [-current for current in wave["i(vdd)"]], trim.SURGE_WINDOW)
    figures = {"idd_surge_ma": surge * 1e3, "idd_surge_at_us": surge_at * 1e6, "done_us": done_at * 1e6}
    for name, node in A1_NODES.items():
        figures[f"turns_{name}"] = len(reversals(time, wave[f"v({node})"], TURN_BAND, SETTLED_FROM))
    return figures


def main():
    return trim.print_figures("powerup", measure)


if __name__ == "__main__":
    sys.exit(main())
