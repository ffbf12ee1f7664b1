#!/usr/bin/env python3
"""Long records of the real-number model: THD against amplitude and frequency, and a 1 s noise record against .noise."""
import argparse
import math
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy

import model
import trim
from trim import MeasurementError

AMPLITUDES_VPP = (0.25, 0.5, 1.0, 1.5, 2.0)
FREQUENCIES_HZ = (5, 10, 20, 50, 100, 200)
THD_AMPLITUDE_VPP, THD_FREQUENCY_HZ = 1.0, 20
HARMONICS = 9
SINE_STEP = 10e-6
SINE_PERIODS = 4
NOISE_STEP = 20e-6
NOISE_LENGTH = 1.0
NOISE_SEED = 11
BANDS_PER_DECADE = 3


def thd_db(samples, periods, harmonics=HARMONICS):
    """THD of a record of whole periods, from the DFT bins of the harmonics."""
    spectrum = numpy.fft.rfft(samples - numpy.mean(samples))
    levels = [abs(spectrum[periods * order]) for order in range(1, harmonics + 1) if periods * order < len(spectrum)]
    if len(levels) < 3 or levels[0] <= 0:
        raise MeasurementError("the record holds too few harmonics")
    return 20 * math.log10(math.sqrt(sum(level ** 2 for level in levels[1:])) / levels[0])


def sine_thd(folder, parameters, amplitude_vpp, frequency):
    name = f"sine_{amplitude_vpp:g}vpp_{frequency:g}hz"
    record = folder / f"{name}.txt"
    model.run_model(folder, parameters, ["+bril_quiet", f"+sine={record}", f"+sine_amplitude={amplitude_vpp / 2:g}",
                                          f"+sine_frequency={frequency:g}", f"+sine_periods={SINE_PERIODS}",
                                          f"+record_step={SINE_STEP:g}"], name)
    samples = numpy.loadtxt(record)
    expected = round(SINE_PERIODS / (frequency * SINE_STEP))
    if abs(len(samples) - expected) > 1:
        raise MeasurementError(f"{record} holds {len(samples)} samples, not {expected}")
    return thd_db(samples, SINE_PERIODS)


def band_densities(samples, step, edges):
    """Mean density in each band from the periodogram of the whole record, in V/rtHz."""
    spectrum = numpy.fft.rfft(samples - samples.mean())
    frequencies = numpy.fft.rfftfreq(len(samples), step)
    density = 2 * numpy.abs(spectrum) ** 2 * step / len(samples)
    found = []
    for low, high in zip(edges, edges[1:]):
        inside = (frequencies >= low) & (frequencies < high)
        if not inside.any():
            raise MeasurementError(f"no bin between {low:g} and {high:g} Hz")
        found.append(math.sqrt(density[inside].mean()))
    return found


def spice_band_densities(frequencies, densities, edges):
    """Mean density of the .noise spectrum in each band, from its rms over the band."""
    return [model.band_rms(frequencies, densities, (low, high)) / math.sqrt(high - low) for low, high in zip(edges, edges[1:])]


def write_record(path, run, figures, thd_amplitude, thd_frequency, noise_rows, totals):
    lines = [
        "# Model records",
        "",
        f"Made by `make model-records` (scripts/model_records.py) on {datetime.now(timezone.utc):%Y-%m-%d} from the model "
        f"parameters of the run {run}, which the model bench wrote at tt with the extracted CCII- core.",
        f"In that run the model calibrated to code {figures['code_model']:.0f} and the transistors to code "
        f"{figures['code_transistor']:.0f}, and the cutoffs differed by {figures['fc_error_pct']:.3f}%.",
        "",
        "## THD",
        "",
        "The model's only nonlinearity is the static one fitted to the DC transfer (k2 and k3), so these records",
        "show what that part gives. The thd bench of the transistors reads about -65 dB at 1.0 Vpp and 20 Hz",
        "(tt, extracted core), well above the model, because the transistors' distortion at 20 Hz is not static.",
        "We keep the model's figures as they are and don't use them as a THD prediction.",
        "",
        f"| Amplitude (Vpp) | THD at {THD_FREQUENCY_HZ} Hz (dB) |",
        "|---|---|",
        *(f"| {amplitude:g} | {value:.1f} |" for amplitude, value in thd_amplitude),
        "",
        f"| Frequency (Hz) | THD at {THD_AMPLITUDE_VPP:g} Vpp (dB) |",
        "|---|---|",
        *(f"| {frequency:g} | {value:.1f} |" for frequency, value in thd_frequency),
        "",
        "## Noise",
        "",
        f"A {NOISE_LENGTH:g} s record of the model's output at a {NOISE_STEP * 1e6:g} us step (seed {NOISE_SEED}), with the input",
        "held at mid-supply, against the .noise spectrum of the same run. Densities are band means, in nV/rtHz.",
        "",
        "| Band (Hz) | Model | .noise | Model over .noise (dB) |",
        "|---|---|---|---|",
        *(f"| {low:.3g} to {high:.3g} | {model_level * 1e9:.1f} | {spice_level * 1e9:.1f} | "
          f"{20 * math.log10(model_level / spice_level):+.2f} |" for low, high, model_level, spice_level in noise_rows),
        "",
        f"Over 1 Hz to 10 kHz the record holds {totals[0] * 1e6:.2f} uVrms and .noise {totals[1] * 1e6:.2f} uVrms "
        f"({(totals[0] / totals[1] - 1) * 100:+.1f}%).",
        "",
    ]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench, holding model_params.txt, noise.txt and command.log")
    parser.add_argument("--work", type=Path, default=Path("build/model_records"))
    parser.add_argument("--out", type=Path, default=Path("doc/model_records.md"))
    options = parser.parse_args()
    try:
        parameters = (options.run / "model_params.txt").resolve()
        if not parameters.exists():
            raise MeasurementError(f"{parameters} does not exist")
        figures = {}
        for line in (options.run / "command.log").read_text().split("\n"):
            words = line.split(" = ")
            if len(words) == 2:
                figures[words[0].strip()] = float(words[1])
        for name in ("code_model", "code_transistor", "fc_error_pct"):
            if name not in figures:
                raise MeasurementError(f"the run's log holds no {name}")
        options.work.mkdir(parents=True, exist_ok=True)
        work = options.work.resolve()
        # The model bench compiles its testbench only where none is, so a stale one goes first.
        (work / "model_tb.vvp").unlink(missing_ok=True)

        thd_amplitude = [(amplitude, sine_thd(work, parameters, amplitude, THD_FREQUENCY_HZ)) for amplitude in AMPLITUDES_VPP]
        thd_frequency = [(frequency, sine_thd(work, parameters, THD_AMPLITUDE_VPP, frequency)) for frequency in FREQUENCIES_HZ]

        record = work / "noise_record.txt"
        model.run_model(work, parameters, [f"+bril_seed={NOISE_SEED}", f"+record={record}", f"+record_step={NOISE_STEP:g}",
                                           f"+record_length={NOISE_LENGTH:g}"], "noise_record")
        samples = numpy.loadtxt(record)
        edges = [10 ** (index / BANDS_PER_DECADE) for index in range(0, 4 * BANDS_PER_DECADE + 1)]
        spice = trim.read_table(options.run / "noise.txt")
        model_levels = band_densities(samples, NOISE_STEP, edges)
        spice_levels = spice_band_densities(spice["frequency"], spice["onoise_spectrum"], edges)
        rows = [(low, high, m, s) for low, high, m, s in zip(edges, edges[1:], model_levels, spice_levels)]
        totals = (model.record_rms(record, NOISE_STEP, (1.0, 10e3)),
                  model.band_rms(spice["frequency"], spice["onoise_spectrum"], (1.0, 10e3)))
        write_record(options.out, options.run, figures, thd_amplitude, thd_frequency, rows, totals)
    except (MeasurementError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(f"model_records: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
