#!/usr/bin/env python3
"""Plots of the datasheet from the run folders of the trim and model benches at one corner."""
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

BOLTZMANN = 1.380649e-23
FILTER_CAPACITANCE = 50e-12
SIZE = (6.4, 3.6)
DPI = 100


def cumulative_rms(frequencies, densities):
    total, found = 0.0, [0.0]
    for f0, f1, d0, d1 in zip(frequencies, frequencies[1:], densities, densities[1:]):
        total += (f1 - f0) * (d0 ** 2 + d1 ** 2) / 2
        found.append(math.sqrt(total))
    return found


def noise_plot(trim_run, kelvin, out):
    bril = trim.read_table(trim_run / "noise.txt")
    reference = trim.read_table(trim_run / "reference_noise.txt")
    figure, (density, integrated) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for table, label in ((bril, "BRIL"), (reference, "plain active-RC, 50 pF")):
        frequencies, levels = table["frequency"], table["onoise_spectrum"]
        density.loglog(frequencies, [level * 1e9 for level in levels], label=label)
        integrated.semilogx(frequencies, [level * 1e6 for level in cumulative_rms(frequencies, levels)], label=label)
    floor = math.sqrt(2 * BOLTZMANN * kelvin / FILTER_CAPACITANCE) * 1e6
    integrated.axhline(floor, color="grey", linestyle="--", label=f"sqrt(2kT/C) = {floor:.1f} uV")
    density.set_xlabel("Frequency (Hz)")
    density.set_ylabel("Output noise (nV/rtHz)")
    integrated.set_xlabel("Upper band edge (Hz)")
    integrated.set_ylabel("Output noise from 0.5 Hz (uVrms)")
    density.legend(fontsize=7)
    integrated.legend(fontsize=7)
    for axis in (density, integrated):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def response_plot(model_run, out):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    files = sorted(model_run.glob("ac_code*.txt"), key=lambda path: int(path.stem[len("ac_code"):]))
    if not files:
        raise ValueError(f"{model_run} holds no ac_code*.txt")
    for path in files:
        table = trim.read_table(path)
        code = int(path.stem[len("ac_code"):])
        fc = trim.cutoff(table["frequency"], table["gain_db"])
        axis.semilogx(table["frequency"], table["gain_db"], label=f"code {code}: {fc:.1f} Hz")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_ylim(-20, 2)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def calibration_plot(model_run, vddd, out):
    table = trim.read_table(model_run / "calibration.txt")
    time = [value * 1e6 for value in table["time"]]
    codes = [trim.code_from_bits([table[f"v(code{bit})"][index] for bit in range(4, -1, -1)], vddd / 2)
             for index in range(len(time))]
    figure, (analog, digital) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), dpi=DPI, sharex=True)
    analog.plot(time, table["v(xcal.cr)"], label="C_r")
    analog.plot(time, table["v(xcal.vth)"], label="threshold")
    analog.set_ylabel("V")
    analog.legend(fontsize=8, loc="upper left")
    digital.step(time, codes, where="post", label="code")
    digital.plot(time, [10 * value / vddd for value in table["v(done)"]], label="done (x10)")
    digital.set_xlabel("Time (us)")
    digital.set_ylabel("Code")
    digital.legend(fontsize=8, loc="upper left")
    for axis in (analog, digital):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trim_run", type=Path, help="run folder of the trim bench")
    parser.add_argument("model_run", type=Path, help="run folder of the model bench")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()
    try:
        noise_plot(options.trim_run, options.temp + 273.15, options.out / "noise_spectrum.png")
        response_plot(options.model_run, options.out / "frequency_response.png")
        calibration_plot(options.model_run, options.vddd, options.out / "calibration_trace.png")
    except (trim.MeasurementError, ValueError, OSError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
