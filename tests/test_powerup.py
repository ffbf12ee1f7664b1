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


def test_an_oscillation_turns_twice_a_period():
    times, values = waveform(0.1, 12.8e6, 0.3e6)
    turns = powerup.reversals(times, values, 0.005, 10e-6)
    assert len(turns) == pytest.approx(2 * 12.8e6 * 10e-6, abs=2)


def test_a_slew_and_a_step_do_not_turn():
    times, values = waveform(0.0, 12.8e6, 0.3e6)
    assert powerup.reversals(times, values, 0.005, 10e-6) == []
    stepped = [0.0 if time < 13e-6 else 0.7 for time in times]
    assert powerup.reversals(times, stepped, 0.005, 10e-6) == []


def test_turns_below_the_band_and_before_the_start_are_ignored():
    times, values = waveform(0.002, 12.8e6, 0.0)
    assert powerup.reversals(times, values, 0.005, 10e-6) == []
    early = [value * 50 if time < 8e-6 else 0.0 for time, value in zip(times, values)]
    assert powerup.reversals(times, early, 0.005, 10e-6) == []
    assert len(powerup.reversals(times, early, 0.005, 5e-6)) > 50


def test_an_overshoot_turns_once_at_its_peak():
    times = [index * 1e-8 for index in range(2001)]
    values = [min(time, 12e-6) * 1e5 - max(0.0, time - 12e-6) * 2e4 for time in times]
    turns = powerup.reversals(times, values, 0.005, 10e-6)
    assert len(turns) == 1 and turns[0][0] == pytest.approx(12e-6) and turns[0][1] == pytest.approx(1.2)


def test_reversals_fail_on_a_short_or_garbled_waveform():
    with pytest.raises(trim.MeasurementError):
        powerup.reversals([0, 1e-6], [0, 0, 0], 0.005, 0)
    with pytest.raises(trim.MeasurementError):
        powerup.reversals([0, 1e-6, 2e-6], [0, 0, 0], 0.005, 5e-6)
