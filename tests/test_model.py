import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
from trim import MeasurementError  # noqa: E402

CASES = ROOT / "tests/cases"


# CODE LAW

def test_tau_law_of_known_cutoffs():
    tau0, slope = 1.2e-3, 30e-6
    codes = [0, 16, 31]
    cutoffs = [1 / (2 * math.pi * (tau0 + slope * code)) for code in codes]
    fitted0, fitted_slope, residual = model.tau_law(codes, cutoffs)
    assert fitted0 == pytest.approx(tau0, rel=1e-9)
    assert fitted_slope == pytest.approx(slope, rel=1e-9)
    assert residual < 1e-6


def test_tau_law_reports_a_bent_law():
    codes = [0, 16, 31]
    cutoffs = [130.0, 100.0, 60.0]
    assert model.tau_law(codes, cutoffs)[2] > 5


def test_law_miss_at_a_held_out_code():
    tau0, slope = 1.2e-3, 30e-6
    cutoff = 1 / (2 * math.pi * (tau0 + slope * 14))
    assert model.law_miss(tau0, slope, 14, cutoff) == pytest.approx(0.0, abs=1e-9)
    assert model.law_miss(tau0, slope, 14, cutoff * 1.02) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(MeasurementError):
        model.law_miss(tau0, slope, 14, 0.0)


def test_tau_law_refuses_a_missing_cutoff():
    with pytest.raises(MeasurementError):
        model.tau_law([0, 16, 31], [130.0, 0.0, 80.0])
    with pytest.raises(MeasurementError):
        model.tau_law([0, 16, 31], [130.0, 100.0])


# REPLICA

def test_replica_law_from_threshold_crossings():
    ratio = 0.613
    taus = [3.0e-6 + 75e-9 * code for code in (0, 14, 31)]
    crossings = [-tau * math.log(1 - ratio) for tau in taus]
    tau0, slope, residual = model.replica_law([0, 14, 31], crossings, ratio)
    assert tau0 == pytest.approx(3.0e-6, rel=1e-9)
    assert slope == pytest.approx(75e-9, rel=1e-9)
    assert residual < 1e-6


def test_replica_law_refuses_a_ratio_outside_the_supply():
    with pytest.raises(MeasurementError):
        model.replica_law([0, 14, 31], [3e-6, 4e-6, 5e-6], 1.2)


# DC TRANSFER

def test_transfer_of_an_inverting_filter_keeps_its_sign():
    gain, offset, k2, k3 = -0.99, -1e-3, 4e-4, 2e-3
    inputs = [index * 0.25 - 1 for index in range(9)]
    outputs = []
    for x in inputs:
        state = gain * x
        outputs.append(offset + state + k2 * state ** 2 + k3 * state ** 3)
    fit = model.transfer_fit(inputs, outputs)
    assert fit["gain"] == pytest.approx(gain, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(offset, abs=1e-12)
    assert fit["k2_per_v"] == pytest.approx(k2, rel=1e-6)
    assert fit["k3_per_v2"] == pytest.approx(k3, rel=1e-6)


def test_transfer_refuses_a_dead_output():
    with pytest.raises(MeasurementError):
        model.transfer_fit([-1, -0.5, 0, 0.5, 1], [0.0] * 5)


# NOISE

def spectrum(densities, cutoff):
    frequencies = [0.5 * 10 ** (index / 20) for index in range(87)]
    levels = [math.sqrt(sum(d ** 2 * shape for d, shape in zip(densities, model.noise_shape(f, cutoff))))
              for f in frequencies]
    return frequencies, levels


def test_noise_fit_finds_known_sources():
    densities = (540e-9, 1.0e-6, 35e-9, 1.0e-6)
    frequencies, levels = spectrum(densities, 100.0)
    fitted = model.noise_fit(frequencies, levels, 100.0)
    for name, density in zip(model.NOISE_NAMES, densities):
        assert fitted[name] == pytest.approx(density, rel=1e-3)


def test_noise_fit_leaves_out_an_absent_source():
    densities = (540e-9, 0.0, 35e-9, 1.0e-6)
    frequencies, levels = spectrum(densities, 100.0)
    fitted = model.noise_fit(frequencies, levels, 100.0)
    assert fitted["noise_lp_flicker_v_rthz"] < 1e-9
    assert fitted["noise_lp_white_v_rthz"] == pytest.approx(540e-9, rel=1e-3)


def test_noise_fit_refuses_a_negative_density():
    frequencies, levels = spectrum((540e-9, 1e-6, 35e-9, 1e-6), 100.0)
    levels[5] = -levels[5]
    with pytest.raises(MeasurementError):
        model.noise_fit(frequencies, levels, 100.0)


def test_band_rms_of_white_noise():
    frequencies = [0.5 * 10 ** (index / 20) for index in range(93)]
    assert model.band_rms(frequencies, [10e-9] * len(frequencies), (1.0, 10e3)) == pytest.approx(10e-9 * math.sqrt(9999), rel=1e-9)


def test_band_rms_needs_the_whole_band():
    frequencies = [0.5 * 10 ** (index / 20) for index in range(87)]
    with pytest.raises(MeasurementError):
        model.band_rms(frequencies, [10e-9] * len(frequencies), (1.0, 10e3))


def test_record_rms_of_a_sine(tmp_path):
    step, amplitude = 40e-6, 1e-3
    samples = [amplitude * math.sin(2 * math.pi * 100 * index * step) for index in range(50000)]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(f"{value:.9e}" for value in samples))
    assert model.record_rms(path, step, (1.0, 10e3)) == pytest.approx(amplitude / math.sqrt(2), rel=1e-3)
    assert model.record_rms(path, step, (200.0, 10e3)) < amplitude * 1e-3


def test_record_rms_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1e-3\n2e-3\nnoise\n" * 500)
    with pytest.raises(MeasurementError):
        model.record_rms(path, 40e-6, (1.0, 10e3))
    with pytest.raises(MeasurementError):
        model.record_rms(tmp_path / "missing.txt", 40e-6, (1.0, 10e3))


# STEPS

def test_peak_slope_either_way():
    grid = 0.25e-6
    times = [index * grid for index in range(400)]
    values = [1.0 - 600.0 * min(time, 50e-6) for time in times]
    assert model.peak_slope(times, values, grid) == pytest.approx(600.0, rel=1e-6)


def test_peak_slope_refuses_a_waveform_off_its_grid():
    times = [0, 0.25e-6, 0.5e-6, 1.0e-6]
    with pytest.raises(MeasurementError):
        model.peak_slope(times, [0, 1, 2, 3], 0.25e-6)


def test_mean_slope_of_a_ramp():
    times = [index * 1e-7 for index in range(500)]
    values = [2.0 - 1500.0 * time for time in times]
    assert model.mean_slope(times, values, (21e-6, 41e-6)) == pytest.approx(1500.0, rel=1e-9)


# COMPARISON

def test_error_is_a_magnitude_in_percent():
    assert model.error_pct(97.0, 100.0) == pytest.approx(3.0)
    assert model.error_pct(103.0, 100.0) == pytest.approx(3.0)


def test_printed_figure_must_be_a_number():
    assert model.printed("code = 14\n", "code") == 14
    with pytest.raises(MeasurementError):
        model.printed("code = x\n", "code")
    with pytest.raises(MeasurementError):
        model.printed("other = 1\n", "code")


# THE MODEL IN ICARUS

def run_model(tmp_path, parameters, *arguments):
    binary = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in model.MODEL_SOURCES)],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+bril_params={parameters}", *arguments], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


def test_model_calibrates_to_the_code_of_its_replica_law(tmp_path):
    # Replica tau 2.9 us + 70 ns per code against the threshold 0.613 vdd after 4 us:
    # tau_th = 4 us / -ln(0.387) = 4.214 us, so code 18 is the last short one.
    done = run_model(tmp_path, CASES / "model_params_known.txt", "+bril_quiet", "+slow_edge=100e-6", "+slow_grid=0.25e-6")
    assert done.returncode == 0, done.stdout
    assert model.printed(done.stdout, "code") == 18
    tau = 1.16e-3 + 18 * 0.028e-3
    linear_peak = (1 - math.exp(-100e-6 / tau)) / 100e-6
    assert model.printed(done.stdout, "slow_peak_slope") == pytest.approx(linear_peak, rel=2e-3)


def test_model_refuses_a_missing_parameter(tmp_path):
    lines = (CASES / "model_params_known.txt").read_text().split("\n")
    broken = tmp_path / "params.txt"
    broken.write_text("\n".join(line for line in lines if not line.startswith("tau0_s")))
    done = run_model(tmp_path, broken, "+bril_quiet")
    assert done.returncode != 0 or "FATAL" in done.stdout
    assert "missing" in done.stdout


def test_model_refuses_a_garbled_parameter(tmp_path):
    text = (CASES / "model_params_known.txt").read_text().replace("tau_slope_s 0.028e-3", "tau_slope_s fast")
    broken = tmp_path / "params.txt"
    broken.write_text(text)
    done = run_model(tmp_path, broken, "+bril_quiet")
    assert done.returncode != 0 or "FATAL" in done.stdout
    assert "unreadable" in done.stdout
