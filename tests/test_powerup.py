import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import powerup  # noqa: E402
import trim  # noqa: E402


def waveform(amplitude, frequency, slope, end=20e-6, step=2e-9):
    times = [index * step for index in range(int(end / step) + 1)]
    return times, [slope * time + amplitude * math.sin(2 * math.pi * frequency * time) for time in times]


def test_ripple_reads_the_amplitude_of_an_oscillation_on_a_slew():
    times, values = waveform(0.1, 12.8e6, 0.3e6)
    assert powerup.ripple(times, values, 1e-6, 10e-6) == pytest.approx(0.1, rel=0.05)


def test_ripple_of_a_slew_alone_is_nearly_zero():
    times, values = waveform(0.0, 12.8e6, 0.3e6)
    assert powerup.ripple(times, values, 1e-6, 10e-6) < 1e-4


def test_ripple_ignores_an_oscillation_before_the_start():
    times, values = waveform(0.1, 12.8e6, 0.0)
    quiet = [value if time < 8e-6 else 0.0 for time, value in zip(times, values)]
    assert powerup.ripple(times, quiet, 1e-6, 10e-6) < 1e-6
    assert powerup.ripple(times, quiet, 1e-6, 5e-6) > 0.05


def test_ripple_fails_on_a_short_or_garbled_waveform():
    with pytest.raises(trim.MeasurementError):
        powerup.ripple([0, 1e-6], [0, 0, 0], 1e-6, 0)
    with pytest.raises(trim.MeasurementError):
        powerup.ripple([0, 1e-6, 2e-6], [0, 0, 0], 1e-6, 5e-6)
