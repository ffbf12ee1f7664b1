import math
import os
import re
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def square_wave(period, cycles, high=1.2, step=10e-9):
    times, values = [], []
    for index in range(int(cycles * period / step) + 1):
        time = index * step
        times.append(time)
        values.append(high if (time % period) < period / 2 else 0.0)
    return times, values


def first_order(fc, points=200):
    frequencies = [0.5 * 10 ** (index * 4.3 / points) for index in range(points + 1)]
    gains = [-10 * math.log10(1 + (frequency / fc) ** 2) for frequency in frequencies]
    return frequencies, gains


def test_rising_edges_of_a_clock():
    times, values = square_wave(1e-6, 11)
    assert trim.rising_edges_between(times, values, 0.6, 0.7e-6, 10.2e-6) == 10
    assert trim.edges_between(times, values, 0.6, 0.7e-6, 10.2e-6) == 19


def test_first_rise_ignores_a_falling_edge():
    times = [0, 1, 2, 3, 4, 5]
    values = [1.2, 1.2, 0, 0, 1.2, 1.2]
    assert trim.first_rise(times, values, 0.6) == pytest.approx(3.5)
    assert trim.first_rise(times, values, 0.6, after=0) == pytest.approx(3.5)


def test_first_rise_fails_on_a_flat_signal():
    with pytest.raises(trim.MeasurementError):
        trim.first_rise([0, 1, 2], [0, 0, 0], 0.6)


def test_cutoff_of_a_known_pole():
    for fc in (50, 100, 200):
        assert trim.cutoff(*first_order(fc)) == pytest.approx(fc, rel=0.005)


def test_cutoff_needs_a_fall():
    frequencies, _ = first_order(100)
    with pytest.raises(trim.MeasurementError):
        trim.cutoff(frequencies, [0.0] * len(frequencies))


def test_average_of_a_ramp_and_a_step():
    times = [0, 1, 2, 3, 4]
    assert trim.average(times, [0, 1, 2, 3, 4], 0, 4) == pytest.approx(2)
    assert trim.average(times, [0, 0, 10, 10, 10], 1, 3) == pytest.approx(7.5)
    with pytest.raises(trim.MeasurementError):
        trim.average(times, [0, 0, 0, 0, 0], 1, 6)


def test_code_is_read_most_significant_bit_first():
    assert trim.code_from_bits([1.2, 0, 0, 0, 0], 0.6) == 16
    assert trim.code_from_bits([0, 1.2, 1.2, 1.2, 0], 0.6) == 14
    assert trim.code_from_bits([0, 0, 0, 0, 1.2], 0.6) == 1


def spectra(devices, frequencies=(1.0, 2.0, 3.0)):
    total = [math.sqrt(sum(level ** 2 for level in devices.values()))] * len(frequencies)
    lines = [f"frequency = ( {' '.join(str(f) for f in frequencies)} )", f"onoise_spectrum = ( {' '.join(str(v) for v in total)}", ")"]
    for name, level in devices.items():
        lines.append(f"onoise_{name} = ( {' '.join(str(level) for _ in frequencies)} )")
        lines.append(f"onoise_{name}_flicker = ( {' '.join('0' for _ in frequencies)} )")
    return "\n".join(lines) + "\n"


def test_noise_groups_add_as_root_sum_square():
    devices = {
        "n.xdut.xvcm.xru1.nr1": 3e-6,
        "n.xdut.xfilt.xpath.xri1.xrf1.nr1": 4e-6,
        "n.xdut.xcal.xseg.xrf1.nr1": 2e-6,
        "n.xdut.xfilt.xpath.xcore.xmn4a.nsg13_hv_nmos": 1e-6,
        "n.xdut.xfilt.xpath.xcore.xmn3_1a.nsg13_hv_nmos": 2e-6,
        "rsrc": 1e-7,
    }
    totals = trim.device_totals(trim.printed_vectors(spectra(devices)))
    assert len(totals) == 6
    assert totals["rsrc"] == pytest.approx(1e-7 * math.sqrt(2))
    groups = trim.group_noise(totals)
    band = math.sqrt(2)
    assert groups["vcm"] == pytest.approx(3e-6 * band)
    assert groups["resistors"] == pytest.approx(4e-6 * band)
    assert groups["mirrors"] == pytest.approx(1e-6 * band)
    assert groups["a2"] == pytest.approx(2e-6 * band)
    assert groups["other"] == pytest.approx(2e-6 * band)


def test_device_spectra_must_add_up():
    text = spectra({"r1": 1e-6, "r2": 1e-6}).replace("onoise_r2 = ( 1e-06", "onoise_r2 = ( 5e-06")
    with pytest.raises(trim.MeasurementError):
        trim.device_totals(trim.printed_vectors(text))


def test_integrated_noise_of_a_white_and_a_pink_density():
    frequencies = [10 ** (index / 100) for index in range(401)]
    assert trim.integrated_rms(frequencies, [1e-8] * len(frequencies)) == pytest.approx(1e-8 * math.sqrt(9999), rel=1e-6)
    pink = [1e-7 / math.sqrt(f) for f in frequencies]
    assert trim.integrated_rms(frequencies, pink) == pytest.approx(1e-7 * math.sqrt(math.log(1e4)), rel=1e-3)


def test_floor_at_27_c():
    assert trim.floor_uv(300.15) == pytest.approx(12.87, abs=0.02)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(trim.MeasurementError):
        trim.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 1\n1 nan-ish\n2 3\n")
    with pytest.raises(trim.MeasurementError):
        trim.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(out)\n0 1\n1\n2 3\n")
    with pytest.raises(trim.MeasurementError):
        trim.read_table(short)
    good = tmp_path / "good.txt"
    good.write_text(" time v(out)\n 0 1\n 1 2\n")
    assert trim.read_table(good)["v(out)"] == [1.0, 2.0]


def test_logged_figure_must_be_printed():
    assert trim.logged("x\nprobe0 = 1.65\n", "probe0") == pytest.approx(1.65)
    with pytest.raises(trim.MeasurementError):
        trim.logged("probe0_extra = 1\n", "probe0")



LEVELS = """.subckt top a b vss
Xfirst a m vss first
+ w=1u
Xsecond m b vss second
Xthird b vss third
+ l=2u
* WIRE LOAD
C1 b vss 1p
.ends top
.subckt other a vss
Xkept a vss kept
.ends other
"""


def test_truncated_keeps_the_prefix_of_a_level():
    text = trim.truncated(LEVELS, {"top": "xsecond"})
    assert "Xfirst a m vss first\n+ w=1u\nXsecond m b vss second" in text
    assert "Xthird" not in text and "l=2u" not in text and "C1 b" not in text
    assert "* WIRE LOAD" in text and ".ends top" in text and "Xkept a vss kept" in text


def test_truncated_keeps_the_continuation_of_the_last_instance():
    text = trim.truncated(LEVELS, {"top": "xfirst"})
    assert "+ w=1u" in text and "Xsecond" not in text


def test_truncated_fails_on_a_missing_instance():
    with pytest.raises(trim.MeasurementError):
        trim.truncated(LEVELS, {"top": "xfourth"})
    with pytest.raises(trim.MeasurementError):
        trim.truncated(LEVELS, {"missing": "xfirst"})


def test_same_draw_catches_another_draw():
    levels = [1.2, 2.0, 2.5]
    printed = "".join(f"probe{index} = {level}\n" for index, level in enumerate(levels))
    trim.same_draw([level + 0.0001 for level in levels], printed)
    trim.same_draw([level - 0.0001 for level in levels], printed)
    with pytest.raises(trim.MeasurementError):
        trim.same_draw(levels[:1] + [2.0003] + levels[2:], printed)
    with pytest.raises(trim.MeasurementError):
        trim.same_draw(levels, printed.replace("probe2 = 2.5\n", ""))


def test_held_deck_starts_from_the_settled_probes():
    text = trim.harness(False, settled=[0.61, 1.9055, 2.58])
    guesses = re.findall(r"v\(([\w.]+)\)=\{([-\d.]+)-vdd/2\}", text)
    assert guesses == [(probe, level) for probe, level in zip(trim.MISMATCH_PROBES, ("0.610000", "1.905500", "2.580000"))]
    assert "nodeset" not in trim.harness(True, settled=[0.61, 1.9055, 2.58])


def test_real_levels_have_the_calibration_prefix():
    root = Path(__file__).resolve().parents[1]
    text = trim.truncated(trim.level_text(root), trim.CALIBRATION_PREFIX)
    assert "Xbias" in text and "Xcal" in text
    assert "Xa2" not in text and "Xvcm" not in text


def test_mirrors_of_the_extracted_core_are_found_by_gate():
    netlist = """.subckt bril_opamp inp inn gp gn ib vabp vabn vdd vss
X9 an an vss vss sg13_hv_nmos w=1u l=1u
.ends bril_opamp
.subckt bril_ccii_core x z gp gn vdd vss
X0 vdd gp n1 vdd sg13_hv_pmos w=8.5u l=10u
X1 n2 an n3 vss sg13_hv_nmos w=10u l=10u
X12 vdd ap n4 vdd sg13_hv_pmos w=8.5u l=10u
X6 cp dn2 z vdd sg13_hv_pmos w=2u l=10u
.ends bril_ccii_core
"""
    mirrors = trim.core_mirror_devices(netlist)
    assert mirrors == {"x1", "x12"}
    band = math.sqrt(2)
    devices = {
        "n.xdut.xfilt.xpath.xcore.x1.nsg13_hv_nmos": 1e-6,
        "n.xdut.xfilt.xpath.xcore.x12.nsg13_hv_pmos": 1e-6,
        "n.xdut.xfilt.xpath.xcore.x0.nsg13_hv_pmos": 2e-6,
    }
    groups = trim.group_noise(trim.device_totals(trim.printed_vectors(spectra(devices))), mirrors)
    assert groups["mirrors"] == pytest.approx(math.sqrt(2) * 1e-6 * band)
    assert groups["a2"] == pytest.approx(2e-6 * band)


def test_a_core_without_mirror_gates_gives_no_mirror_group():
    assert trim.core_mirror_devices(".subckt bril_ccii_core x z gp gn vdd vss\nX0 vdd gp n1 vdd p w=1u l=1u\n.ends\n") == set()


# POWER-DOWN

def test_return_time_is_the_last_excursion_after_start():
    times = [index * 1e-4 for index in range(200)]
    values = [0.0 if time < 0.5e-2 else (0.02 if time < 0.6e-2 else 0.005) for time in times]
    assert trim.return_time(times, values, 0.5e-2, 0.0, 0.01) == pytest.approx(0.6e-2 - 1e-4 - 0.5e-2)
    assert trim.return_time(times, [0.0] * len(times), 0.5e-2, 0.0, 0.01) == 0.0


def test_return_time_of_a_filter_that_never_returns_is_the_rest_of_the_record():
    times = [index * 1e-4 for index in range(171)]
    values = [0.0 if time < 8e-3 else 0.1 for time in times]
    assert trim.return_time(times, values, 8.5e-3, 0.0, 0.01) == pytest.approx(17e-3 - 8.5e-3)


def power_down_wave(code_during=14, done_drop=False):
    times = [index * 5e-6 for index in range(3401)]
    wave = {"time": times, "v(out)": [], "v(done)": [], "i(vdd)": [], "i(vddd)": []}
    for bit in range(5):
        wave[f"v(code{bit})"] = []
    for time in times:
        down = trim.POWER_DOWN[0] + 20e-6 <= time < trim.POWER_DOWN[1] + 20e-6  # the current follows en late
        code = code_during if down else 14
        for bit in range(5):
            wave[f"v(code{bit})"].append(1.2 if code >> bit & 1 else 0.0)
        wave["v(done)"].append(0.0 if done_drop and down else 1.2)
        wave["i(vdd)"].append(-10e-9 if down else -60e-6)
        wave["i(vddd)"].append(-1e-9 if down else -5e-6)
        wave["v(out)"].append(1.65 - (0.02 if trim.POWER_DOWN[1] <= time < trim.POWER_DOWN[1] + 1e-3 else 0.0))
    return wave


def test_power_down_figures_of_a_held_code():
    figures = trim.power_down(power_down_wave(), 1.2)
    assert figures["idd_on_ua"] == pytest.approx(65.0)
    assert figures["idd_pd_ua"] == pytest.approx(0.011)
    assert figures["code_change"] == 0
    assert figures["done_held"] == 1
    assert figures["return_ms"] == pytest.approx(1.0, abs=0.01)


def test_power_down_sees_a_code_that_moves_and_done_that_drops():
    figures = trim.power_down(power_down_wave(code_during=15, done_drop=True), 1.2)
    assert figures["code_change"] == 1
    assert figures["done_held"] == 0



# LARGEST 1 US MEAN

def pulse(start, width, height, end=20e-6, step=0.05e-6):
    times = [index * step for index in range(int(end / step) + 1)]
    values = [height if start <= time < start + width else 0.0 for time in times]
    return times, values


def test_largest_mean_of_a_wide_pulse_is_its_height():
    times, values = pulse(5e-6, 3e-6, 2e-3)
    mean, start = trim.largest_mean(times, values, 1e-6)
    assert mean == pytest.approx(2e-3, rel=1e-6)
    assert 5e-6 - 1e-9 <= start <= 7e-6


def test_largest_mean_of_a_narrow_pulse_is_its_charge_over_the_window():
    times, values = pulse(5e-6, 0.2e-6, 2e-3)
    mean, _ = trim.largest_mean(times, values, 1e-6)
    assert mean == pytest.approx(0.4e-3, rel=0.05)


def test_largest_mean_picks_the_larger_of_two_pulses_in_both_orders():
    early = pulse(3e-6, 2e-6, 1e-3)
    late = pulse(12e-6, 2e-6, 1.5e-3)
    first = [a + b for a, b in zip(early[1], late[1])]
    mean, start = trim.largest_mean(early[0], first, 1e-6)
    assert mean == pytest.approx(1.5e-3, rel=1e-6) and start > 10e-6
    swapped = [a + b for a, b in zip(pulse(3e-6, 2e-6, 1.5e-3)[1], pulse(12e-6, 2e-6, 1e-3)[1])]
    mean, start = trim.largest_mean(early[0], swapped, 1e-6)
    assert mean == pytest.approx(1.5e-3, rel=1e-6) and start < 6e-6


def test_largest_mean_fails_on_a_short_or_garbled_waveform():
    with pytest.raises(trim.MeasurementError):
        trim.largest_mean([0, 0.5e-6], [1, 1], 1e-6)
    with pytest.raises(trim.MeasurementError):
        trim.largest_mean([0, 1e-6, 2e-6], [1, 1], 1e-6)
    with pytest.raises(trim.MeasurementError):
        trim.largest_mean([], [], 1e-6)
# CO-SIMULATION

def checkout(root, controller=True):
    (root / "cells").mkdir(parents=True)
    (root / "cells/bril_ctrl_cosim.spice").write_text((ROOT / "cells/bril_ctrl_cosim.spice").read_text())
    if controller:
        (root / "build/rtl").mkdir(parents=True)
        (root / "build/rtl/bril_ctrl.vvp").write_text("#! vvp\n")


def test_cosim_names_the_controller_without_capitals(tmp_path):
    root = tmp_path / "BrilCaps/Main"
    folder = root / "build/signoff/bril.sim.trim/spec/trim/TT"
    checkout(root)
    folder.mkdir(parents=True)
    for _ in range(2):
        text = trim.cosim_text(root, folder)
        sim_args = re.findall(r'sim_args=\["([^"]+)"\]', text)
        assert len(sim_args) == 1
        assert sim_args[0] == sim_args[0].lower() and not Path(sim_args[0]).is_absolute()
        assert (folder / sim_args[0]).resolve() == (root / "build/rtl/bril_ctrl.vvp").resolve()
        assert "$ROOT" not in text and "d_cosim" in text and ".ends bril_ctrl_dig" in text


def test_cosim_fails_on_a_missing_controller(tmp_path):
    root, folder = tmp_path / "Main", tmp_path / "run"
    checkout(root, controller=False)
    folder.mkdir()
    with pytest.raises(trim.MeasurementError, match="bril_ctrl.vvp"):
        trim.cosim_text(root, folder)


def test_cosim_fails_without_sim_args(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/bril_ctrl_cosim.spice").write_text(".subckt bril_ctrl_dig clk\n.ends bril_ctrl_dig\n")
    with pytest.raises(trim.MeasurementError, match="sim_args"):
        trim.cosim_text(tmp_path, tmp_path)


def test_every_load_failure_is_caught():
    lines = [line for line in (CASES / "cosim_load_failures.log").read_text().split("\n") if line.strip()]
    assert len(lines) == 6
    for line in lines:
        assert trim.cosim_failure(f"Using SPARSE 1.3 as Direct Linear Solver\n{line}\n\nInitial Transient Solution\n") == line


CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: * bril trim

Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
xdut.xcal.gclk                               0
a.xdut.xcal.xctrl.aout#branch_1_10               0

No. of Data Rows : 9489
Note: Simulation executed from .control section
"""


def test_a_clean_log_passes():
    assert trim.cosim_failure(CLEAN_LOG) is None


def fake_ngspice(folder, log_text, then):
    """An ngspice stand-in that writes a log and then either exits or sleeps."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat > \"$3\" <<'LOG'\n{log_text}LOG\n{then}\n")
    script.chmod(0o755)


def test_run_stops_ngspice_at_a_load_failure(tmp_path, monkeypatch):
    failure = (CASES / "cosim_load_failures.log").read_text().split("\n")[0]
    fake_ngspice(tmp_path / "bin", f"Circuit: * bril trim\n{failure}\n", "exec sleep 60")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    start = time.monotonic()
    with pytest.raises(trim.MeasurementError, match="Unable to open input file"):
        trim.run_ngspice(tmp_path, "transient", "* deck\n")
    assert time.monotonic() - start < 10


def test_run_checks_the_log_after_ngspice_ends(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", "Instance: a.x1.actrl   Message: d_cosim failed to load simulation binary ivlng.\n", "exit 0")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(trim.MeasurementError, match="did not load"):
        trim.run_ngspice(tmp_path, "transient", "* deck\n")


def test_run_returns_a_clean_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", CLEAN_LOG, "exit 0")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert "No. of Data Rows" in trim.run_ngspice(tmp_path, "transient", "* deck\n")
