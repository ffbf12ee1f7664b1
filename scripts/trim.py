#!/usr/bin/env python3
"""Calibrates the whole IP in a transient, then measures it with the code held on the same netlist."""
import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
FILTER_CAPACITANCE = 50e-12
CLOCK_PERIOD = 1e-6
CYCLES_AFTER_DONE = 20
# The controller is done 84 cycles after reset; the window holds the 20 cycles
# watched after done and 4 to spare. Reset is released once the supplies have ramped.
CALIBRATION_WINDOW = 108
RESET_RELEASE = 12e-6
LEVELS = ("cells/bril_filter.spice", "cells/bril_cal.spice", "cells/bril.spice")
REFERENCE = "cells/bril_reference.spice"

# Inner nets probed by the transient
CODE_NETS = [f"code{bit}" for bit in range(4, -1, -1)]
GATED_CLOCK = "xdut.xcal.gclk"
COMPARATOR = "xdut.xcal.cmp_h"

# The two runs are compared on bias levels that settle within the transient and
# that another mismatch draw moves by millivolts, far beyond the tolerance.
# vabn2 is left out: A2's class-AB stack moves it by 10 mV while X settles.
MISMATCH_PROBES = ("ibias", "xdut.xfilt.xpath.vabp2", "xdut.xfilt.xpath.xbias.pref")
PROBE_WINDOW = 10e-6
MISMATCH_TOLERANCE = 0.2e-3

# A mismatch sample needs only the code. Its transient keeps the devices that come
# first in the whole IP, the calibration chain and the bias, so that it draws the
# same mismatch as they do there: each level ends after the instance named here.
CALIBRATION_PREFIX = {"bril": "xfilt", "bril_filter_core": "xbias"}

# The idle current is averaged over the end of a short transient of the held
# state, which starts from its operating point and so has settled.
IDLE_WINDOW = (10e-6, 20e-6)

# POWER-DOWN
# At a corner the calibration transient goes on into a power-down and its return,
# so the whole IP calibrates once. The clock is a burst that stops a few cycles
# after the 20 watched after done, and costs no breakpoints after that. out settles
# with tau = 1.6 ms after calibration, so en falls about 5 tau after done, when out
# lies within about 1 mV of its final level, and returns 0.5 ms later. The record
# ends 8.5 ms after en rises, half a millisecond past the return bound of 5 tau.
CLOCK_BURST = 123
POWER_DOWN = (8e-3, 8.5e-3)
POWER_DOWN_END = 17e-3
ACTIVE_WINDOW = (7.8e-3, 8e-3)
DOWN_WINDOW = (8.3e-3, 8.5e-3)
RETURN_BAND = 0.01  # V
# The vdd current of power-up and of en's return is judged as 1 us means, which
# leave out the nanosecond edges of the calibration logic.
SURGE_WINDOW = 1e-6
DONE_HELD_FROM = 1e-3
# Steps of up to 25 us read the return within 0.01 ms of steps of up to 10 us
# (1.130 against 1.138 ms at tt, in the power-down deck of an earlier cut).
POWER_DOWN_STEP = 25e-6

# Noise groups, first match wins
NOISE_GROUPS = (
    ("vcm", r"\.xvcm\."),
    ("resistors", r"\.xfilt\..*\.xr(i|f)\d\."),
    ("mirrors", r"\.xfilt\..*\.xcore\.x(mn|mp)4"),
    ("a1", r"\.xfilt\..*\.(xa1|xmiller1|xout)\."),
    ("a2", r"\.xfilt\..*\.(xa2|xmiller2|xcore)\."),
    ("source", r"^rsrc$"),
)


class MeasurementError(Exception):
    pass


# WAVEFORM MEASUREMENTS

def crossings(times, values, level):
    """Times where a waveform crosses a level, each with its direction (+1 rising, -1 falling)."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("waveform is empty or its columns differ in length")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            time = times[index - 1] + share * (times[index] - times[index - 1])
            found.append((time, 1 if after >= 0 else -1))
    return found


def first_rise(times, values, level, after=0.0):
    for time, direction in crossings(times, values, level):
        if direction > 0 and time > after:
            return time
    raise MeasurementError("the signal never rises")


def edges_between(times, values, level, start, stop):
    return sum(1 for time, _ in crossings(times, values, level) if start < time <= stop)


def rising_edges_between(times, values, level, start, stop):
    return sum(1 for time, direction in crossings(times, values, level) if direction > 0 and start < time <= stop)


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasurementError(f"time {when:g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = (when - times[index - 1]) / span if span else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def average(times, values, start, stop):
    """Time average of a waveform over a window, by the trapezoid rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError("averaging window lies outside the waveform")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def integrator(times, values):
    """The running integral of a waveform by the trapezoid rule, as a function of time."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("waveform is empty or its columns differ in length")
    integral = [0.0]
    for index in range(1, len(times)):
        integral.append(integral[-1] + (times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2)

    def integral_at(when):
        index = bisect.bisect_left(times, when)
        if index == 0:
            return 0.0
        if index == len(times):
            return integral[-1]
        span = times[index] - times[index - 1]
        share = (when - times[index - 1]) / span if span else 0.0
        level = values[index - 1] + share * (values[index] - values[index - 1])
        return integral[index - 1] + (when - times[index - 1]) * (values[index - 1] + level) / 2

    return integral_at


def largest_mean(times, values, window):
    """The largest mean of a waveform over any window of the given length, and where that window starts.

    Windows start or end at each time point of the waveform.
    """
    integral_at = integrator(times, values)
    if not 0 < window <= times[-1] - times[0]:
        raise MeasurementError(f"a window of {window:g} s does not fit in the waveform")
    best = None
    for time in times:
        for start in (time, time - window):
            if times[0] <= start and start + window <= times[-1]:
                mean = (integral_at(start + window) - integral_at(start)) / window
                if best is None or mean > best[0]:
                    best = (mean, start)
    return best


def code_from_bits(levels, threshold):
    """The integer code from its bit levels, most significant first."""
    code = 0
    for level in levels:
        code = 2 * code + (1 if level > threshold else 0)
    return code


# FREQUENCY RESPONSE

def passband_gain_db(frequencies, gains_db):
    return gains_db[0]


def cutoff(frequencies, gains_db):
    """The -3 dB frequency against the lowest point, interpolated on a log frequency axis."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise MeasurementError("frequency response is empty or its columns differ in length")
    target = gains_db[0] - 3.0103
    for index in range(1, len(frequencies)):
        if gains_db[index] <= target < gains_db[index - 1]:
            share = (gains_db[index - 1] - target) / (gains_db[index - 1] - gains_db[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return 10 ** (low + share * (high - low))
    raise MeasurementError("the response never falls 3 dB")


# NOISE

def printed_vectors(text):
    """Vectors from ngspice's 'print line', each as name = ( values ), possibly over several lines."""
    vectors = {}
    for match in re.finditer(r"(?m)^(\S[^\n=]*?) = \(([^)]*)\)", text):
        try:
            vectors[match[1]] = [float(word) for word in match[2].split()]
        except ValueError:
            raise MeasurementError(f"vector {match[1]} holds a word that is no number") from None
    return vectors


def integrated_rms(frequencies, densities):
    """Root of the integral of a noise density (V/rtHz) over frequency, by the trapezoid rule on its square."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasurementError("noise spectrum is empty or its columns differ in length")
    area = sum((f1 - f0) * (d0 ** 2 + d1 ** 2) / 2
               for f0, f1, d0, d1 in zip(frequencies, frequencies[1:], densities, densities[1:]))
    return math.sqrt(area)


def device_totals(vectors):
    """Output noise of each device over the band, in V rms, from the spectra of ngspice's noise summary.

    ngspice's own integrated summary of an OSDI device can be wildly wrong, so the
    spectra are integrated here and must add up to the total spectrum.
    """
    frequencies, total = vectors.get("frequency"), vectors.get("onoise_spectrum")
    if not frequencies or not total:
        raise MeasurementError("the noise run printed no frequency or total spectrum")
    names = [name[len("onoise_"):] for name in vectors
             if name.startswith("onoise_") and " " not in name and name != "onoise_spectrum"]
    devices = [name for name in names if not any(other != name and name.startswith(other + "_") for other in names)]
    for index, level in enumerate(total):
        summed = math.sqrt(sum(vectors["onoise_" + device][index] ** 2 for device in devices))
        if abs(summed - level) > 0.02 * level:
            raise MeasurementError(f"device spectra add up to {summed:.3g} V/rtHz at {frequencies[index]:g} Hz, not {level:.3g}")
    return {device: integrated_rms(frequencies, vectors["onoise_" + device]) for device in devices}


def core_mirror_devices(netlist):
    """Instances of bril_ccii_core whose gate is a 32:1 mirror's diode node (an or ap).

    The extracted core numbers its devices afresh, so the output mirrors are found
    by their gate net rather than by name.
    """
    found, inside = set(), False
    for line in netlist.lower().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "bril_ccii_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 2 and words[0][0] in "xm" and words[2] in ("an", "ap"):
            found.add(words[0])
    return found


def group_noise(totals, mirrors=()):
    """Root sum square of the device totals in each noise group, in V rms."""
    groups = list(NOISE_GROUPS)
    if mirrors:
        extracted = r"\.xfilt\..*\.xcore\.(" + "|".join(sorted(mirrors)) + r")\."
        groups.insert(2, ("mirrors", extracted))
    squares = {group: 0.0 for group, _ in NOISE_GROUPS}
    squares["other"] = 0.0
    for name, value in totals.items():
        path = name.split(".", 1)[1] if "." in name else name
        group = next((group for group, pattern in groups if re.search(pattern, "." + path) or re.search(pattern, name)), "other")
        squares[group] += value ** 2
    return {group: math.sqrt(square) for group, square in squares.items()}


def floor_uv(kelvin):
    return math.sqrt(2 * BOLTZMANN * kelvin / FILTER_CAPACITANCE) * 1e6


# FILES

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    text = Path(path).read_text() if Path(path).exists() else ""
    rows = [line.split() for line in text.strip().split("\n") if line.strip()]
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds no table")
    names = rows[0]
    columns = {name: [] for name in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise MeasurementError(f"{path}: a row has {len(row)} columns, not {len(names)}")
        try:
            for name, word in zip(names, row):
                columns[name].append(float(word))
        except ValueError:
            raise MeasurementError(f"{path}: '{' '.join(row)}' is not a row of numbers") from None
    return columns


def level_text(root, files=LEVELS):
    text = ""
    for relative in files:
        text += (root / relative).read_text() + "\n"
    return text.replace("$ROOT", str(root))


def truncated(text, stops):
    """The netlist with each named subcircuit cut after the instance that ends its prefix."""
    lines, current, cutting, dropping, found = [], None, False, False, set()
    for line in text.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head.startswith("+"):
            if not dropping:
                lines.append(line)
            continue
        dropping = False
        if head == ".subckt":
            current, cutting = words[1].lower(), False
        elif head == ".ends":
            current, cutting = None, False
        elif cutting and head and not head.startswith("*"):
            dropping = True
            continue
        elif current in stops and head == stops[current]:
            cutting = True
            found.add(current)
        lines.append(line)
    missing = set(stops) - found
    if missing:
        raise MeasurementError(f"no subcircuit {', '.join(sorted(missing))} ends with the instance named for it")
    return "\n".join(lines)


# CO-SIMULATION
# Lines of an ngspice log that say the controller's co-simulator did not load. ngspice
# 45 then runs on with the controller's outputs stuck low, or waits on Icarus forever.
COSIM_FAILURES = (
    r"Unable to open input file",
    r"\.vvp:\d+: ",
    r"VVP input file .* can not be run",
    r"Icarus shim failed",
    r"Cannot open shared library",
    r"d_cosim failed to load",
    r"no entry function in",
    r"mismatched XSPICE/co-simulator \w+ counts",
)
LOG_POLL = 1.0  # s


def cosim_text(root, folder, source="cells/bril_ctrl_cosim.spice"):
    """The co-simulated controller's subcircuit, with each sim_args file linked into the run folder.

    ngspice lower-cases every netlist line, sim_args included, so an absolute path with
    capitals names no file. The link has a lower-case name relative to the run folder,
    which is ngspice's working directory.
    """
    text = (root / source).read_text()

    def linked(match):
        controller = Path(match[1].replace("$ROOT", str(root)))
        if not controller.is_file():
            raise MeasurementError(f"the co-simulated controller {controller} is missing (make rtl)")
        link = folder / controller.name.lower()
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(controller.resolve())
        return f'sim_args=["{link.name}"]'

    text, count = re.subn(r'sim_args=\["([^"]+)"\]', linked, text)
    if not count:
        raise MeasurementError(f"{source} names no controller in sim_args")
    return text


def cosim_failure(text):
    """The first line of a log that says the co-simulator did not load, or None."""
    for line in text.split("\n"):
        if any(re.search(pattern, line) for pattern in COSIM_FAILURES):
            return line.strip()
    return None


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)

    # Watch the log while ngspice runs, and stop it at the first co-simulator load
    # failure rather than at signoff's time-out.
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    offset, failure = 0, None
    try:
        while failure is None:
            try:
                process.wait(timeout=LOG_POLL)
                break
            except subprocess.TimeoutExpired:
                pass
            if log.exists():
                with log.open("rb") as handle:
                    handle.seek(offset)
                    chunk = handle.read()
                failure = cosim_failure(chunk.decode(errors="replace"))
                offset += chunk.rfind(b"\n") + 1
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()

    text = log.read_text(errors="replace") if log.exists() else ""
    failure = failure or cosim_failure(text)
    if failure:
        raise MeasurementError(f"the controller's co-simulator did not load in {path}: {failure}")
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if process.returncode or bad:
        raise MeasurementError(f"ngspice failed on {path}: {bad[0] if bad else 'exit code ' + str(process.returncode)}")
    return text


# DECKS

def harness(transient, power_down=False, bias_scale=1.0, settled=None):
    """Sources and load around the IP, equal in both decks but for the supplies' ramps and ground.

    The held deck puts ground at mid-supply, so that rshunt, which the operating
    point of the whole IP needs, returns to the level of the signal path and draws
    nothing from it. The transient keeps ground at vss, because the controller's
    bridges are referred to ground. With the power-down, the bias source has a
    supply of its own, so that Vdd and Vddd carry only the IP's current, and the
    clock is a burst.
    """
    ramp = "pwl(0 0 10u {level})" if transient else "dc {level}"
    reset = f"pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 5e-9:g} {{vddd}})" if transient else "dc {vddd}"
    ground = "Vss vss 0 0" if transient else "Vss vss 0 {-vdd/2}"
    clock = "pulse(0 {vddd} 0 5n 5n 495n 1u)" if transient else "dc 0"
    enable = ramp.format(level="{vddd}")
    current = f"{bias_scale:g}u"
    bias = f"Ibias vdd ibias dc {current}"
    if power_down:
        clock = f"pulse(0 {{vddd}} 0 5n 5n 495n 1u {CLOCK_BURST})"
        down, up = POWER_DOWN
        enable = f"pwl(0 0 10u {{vddd}} {down:g} {{vddd}} {down + 5e-9:g} 0 {up:g} 0 {up + 5e-9:g} {{vddd}})"
        bias = f"Vbias bias_supply vss pwl(0 0 10u {{vdd}})\nIbias bias_supply ibias dc {current}"
    # The held deck's operating point starts from the state that the transient ended
    # in: A1's start-up hold released, and the mismatch probes at their settled
    # levels. Without the probes' guess, two mismatch samples failed in gmin and
    # source stepping and fell back to ngspice's 10 us transient operating point,
    # which left A2's bias off (tt, sample 10) or still charging on its 28 nA (tt,
    # sample 11, vabp2 0.68 V off). The guess is released once the point is found,
    # so same_draw still compares the held circuit's own solution.
    guess = ""
    if not transient:
        guess = ".nodeset v(xdut.xfilt.xpath.xa1.hold)={-vdd/2+0.1} v(xdut.xfilt.xpath.xa1.holdb)={vdd/2}\n"
        guess += "".join(f"+ v({probe})={{{level:.6f}-vdd/2}}\n" for probe, level in zip(MISMATCH_PROBES, settled or ()))
    return f"""
* SUPPLIES AND BIAS
{ground}
Vdd vdd vss {ramp.format(level='{vdd}')}
Vddd vddd vss {ramp.format(level='{vddd}')}
{bias}

* SIGNAL SOURCE AND LOAD
Vsrc source vss {ramp.format(level='{vdd/2}')} ac 1
Rsrc source in 10k
Cload out vss 20p
Rload out vss 1meg

* LOGIC PINS
Vclk clock_source vss {clock}
Rclk clock_source clk 100
Vrst reset_source vss {reset}
Rrst reset_source rst_n 100
Ven enable_source vss {enable}
Ren enable_source en 100
Ccode4 code4 vss 50f
Ccode3 code3 vss 50f
Ccode2 code2 vss 50f
Ccode1 code1 vss 50f
Ccode0 code0 vss 50f
Cdone done vss 50f

Xdut in out ibias clk rst_n en code4 code3 code2 code1 code0 done vdd vddd vss bril
{guess}"""


def reference_harness(bias_scale=1.0):
    """The plain active-RC filter of equal capacitance, alone, with ground at mid-supply."""
    return f"""
Vss vss 0 {{-vdd/2}}
Vdd vdd vss {{vdd}}
Vcm vcm vss {{vdd/2}}
Ibias vdd ibias dc {bias_scale:g}u
Vsrc source vss {{vdd/2}} ac 1
Rsrc source in 10k
Cload out vss 20p
Rload out vss 1meg
Xreference in out vcm ibias vdd vss bril_reference
"""


def held_controller(code):
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    lines = [".subckt bril_ctrl_dig clk rst_n en cmp code4 code3 code2 code1 code0 done chg_start chg_stop dis cal_en gclk vddd vss"]
    lines += [f"Vcode{4 - index} code{4 - index} vss {{{bit}*vddd}}" for index, bit in enumerate(bits)]
    lines += ["Vdone done vss {vddd}", "Vstart chg_start vss 0", "Vstop chg_stop vss 0", "Vdis dis vss {vddd}",
              "Vcal cal_en vss 0", "Vgclk gclk vss 0", ".ends bril_ctrl_dig"]
    return "\n".join(lines) + "\n"


def deck(header, netlist, levels, controller, body, around):
    return "\n".join([
        "* BRIL trim", f".include {header}", f".include {netlist}", levels, controller, around,
        ".control", "set wr_vecnames", "set wr_singlescale", body, ".endc", ".end", ""])


def transient_body(end, power_down=False):
    probes = ["v(clk)", "v(rst_n)", "v(done)", *(f"v({net})" for net in CODE_NETS), f"v({GATED_CLOCK})", f"v({COMPARATOR})",
              "i(vdd)", "i(vddd)", *(f"v({probe})" for probe in MISMATCH_PROBES)]
    if power_down:
        probes += ["v(out)", "v(en)"]
    largest = POWER_DOWN_STEP if power_down else 250e-9
    return "\n".join([f"save {' '.join(probes)}", f"tran 20n {end:g} 0 {largest:g}", f"wrdata transient.txt {' '.join(probes)}"])


def held_body(corner):
    """Noise and the idle current at a corner, .ac always, and the mismatch probes from the first operating point."""
    probes = [f"let probe{index} = v({probe}, vss)\necho \"probe{index} = $&probe{index}\"" for index, probe in enumerate(MISMATCH_PROBES)]
    lines = ["set keepopinfo"]
    if corner:
        lines += ["noise v(out) Vsrc dec 20 0.5 10k 1", "print line onoise_total", "setplot op1", *probes,
                  "setplot noise1", "print line all", "wrdata noise.txt onoise_spectrum"]
    lines += ["ac dec 50 0.5 10k"]
    if not corner:
        lines += ["setplot op1", *probes, "setplot ac1"]
    lines += ["let gain_db = db(v(out))", "wrdata ac.txt gain_db"]
    if corner:
        lines += ["save i(vdd) i(vddd)", f"tran 0.5u {IDLE_WINDOW[1]:g} 0 0.5u",
                  f"meas tran idle_vdd avg i(vdd) from={IDLE_WINDOW[0]:g} to={IDLE_WINDOW[1]:g}",
                  f"meas tran idle_vddd avg i(vddd) from={IDLE_WINDOW[0]:g} to={IDLE_WINDOW[1]:g}",
                  "let idle = -(idle_vdd + idle_vddd)", "echo \"idle = $&idle\""]
    return "\n".join(lines)


def reference_body():
    return "\n".join(["noise v(out) Vsrc dec 20 0.5 10k", "let reference_total = onoise_total",
                      "echo \"reference_total = $&reference_total\"", "setplot noise1",
                      "wrdata reference_noise.txt onoise_spectrum"])


def logged(text, name):
    match = re.search(rf"(?m)^{name} = (\S+)", text)
    if not match:
        raise MeasurementError(f"ngspice printed no {name}")
    return float(match[1])


# MAIN

def calibration(wave, vdd, vddd):
    """Cycles to done, transitions after done and the code, from the calibration transient."""
    time = wave["time"]
    release = first_rise(time, wave["v(rst_n)"], vddd / 2)
    done_at = first_rise(time, wave["v(done)"], vddd / 2, after=release)
    cycles = rising_edges_between(time, wave["v(clk)"], vddd / 2, release, done_at)
    watch_end = done_at + CYCLES_AFTER_DONE * CLOCK_PERIOD
    if watch_end > time[-1]:
        raise MeasurementError("the transient ends before 20 cycles after done")
    toggles = sum(edges_between(time, wave[f"v({net})"], vddd / 2, done_at, watch_end) for net in CODE_NETS)
    toggles += edges_between(time, wave[f"v({GATED_CLOCK})"], vddd / 2, done_at, watch_end)
    toggles += edges_between(time, wave[f"v({COMPARATOR})"], vdd / 2, done_at, watch_end)
    code = code_from_bits([value_at(time, wave[f"v({net})"], watch_end) for net in CODE_NETS], vddd / 2)
    return cycles, toggles, code


def return_time(times, values, start, level, band):
    """Time after start until a waveform stays within band of level, or the rest of the record if it never does."""
    last = None
    for time, value in zip(times, values):
        if time > start and abs(value - level) > band:
            last = time
    if last is None:
        return 0.0
    return last - start


def power_down(wave, vddd):
    """Supply current with en high and low, the code and done through power-down, and the return of out."""
    time = wave["time"]
    supply = [-(a + b) for a, b in zip(wave["i(vdd)"], wave["i(vddd)"])]
    down, up = POWER_DOWN
    codes = [code_from_bits([value_at(time, wave[f"v({net})"], when) for net in CODE_NETS], vddd / 2)
             for when in (down - PROBE_WINDOW, up - PROBE_WINDOW, time[-1])]
    done_low = min(value for when, value in zip(time, wave["v(done)"]) if when >= DONE_HELD_FROM)
    level = value_at(time, wave["v(out)"], down)
    surge, surge_at = largest_mean(time, [-current for current in wave["i(vdd)"]], SURGE_WINDOW)
    return {"idd_on_ua": average(time, supply, *ACTIVE_WINDOW) * 1e6,
            "idd_surge_ma": surge * 1e3, "idd_surge_at_us": surge_at * 1e6,
            "idd_pd_ua": average(time, supply, *DOWN_WINDOW) * 1e6,
            "code_change": abs(codes[1] - codes[0]) + abs(codes[2] - codes[0]),
            "done_held": int(done_low > vddd / 2),
            "return_ms": return_time(time, wave["v(out)"], up, level, RETURN_BAND) * 1e3}


def same_draw(settled, text):
    """Fails unless the held run shows the levels of the transient's end, probe by probe."""
    for index, level in enumerate(settled):
        held = logged(text, f"probe{index}")
        if abs(held - level) > MISMATCH_TOLERANCE:
            raise MeasurementError(f"{MISMATCH_PROBES[index]} is {held:.5f} V with the code held but {level:.5f} V after "
                                   "calibration, so the two runs did not simulate the same circuit and mismatch draw")


def measure(environment):
    root = Path.cwd()
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd, vddd = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDDD"])
    kelvin = float(environment["SIGNOFF_TEMP"]) + 273.15
    # Records of the bias range run with --at ibias_scale=N
    bias_scale = float(environment.get("SIGNOFF_IBIAS_SCALE", "1"))
    corner = not environment.get("SIGNOFF_SEED")
    # Record runs outside CI ask for the noise of each mismatch sample too.
    noise = corner or environment.get("BRIL_SAMPLE_NOISE") == "1"
    levels = level_text(root)
    cosim = cosim_text(root, folder)

    # CALIBRATION
    # A corner calibrates the whole IP and goes on into the power-down; a mismatch
    # sample calibrates only what sets its code.
    end = POWER_DOWN_END if corner else RESET_RELEASE + CALIBRATION_WINDOW * CLOCK_PERIOD
    calibrated = levels if corner else truncated(levels, CALIBRATION_PREFIX)
    run_ngspice(folder, "transient", deck(header, netlist, calibrated, cosim, transient_body(end, corner), harness(True, corner, bias_scale)))
    wave = read_table(folder / "transient.txt")
    cycles, toggles, code = calibration(wave, vdd, vddd)
    last = POWER_DOWN[0] if corner else wave["time"][-1]
    settled = [average(wave["time"], wave[f"v({probe})"], last - PROBE_WINDOW, last) for probe in MISMATCH_PROBES]

    # CODE HELD
    text = run_ngspice(folder, "held", deck(header, netlist, levels, held_controller(code), held_body(noise), harness(False, bias_scale=bias_scale, settled=settled)))
    same_draw(settled, text)
    response = read_table(folder / "ac.txt")
    gain = passband_gain_db(response["frequency"], response["gain_db"])
    fc = cutoff(response["frequency"], response["gain_db"])
    if not noise:
        return {"fc_hz": fc, "code": code, "gain_db": gain}

    # NOISE AND IDLE CURRENT
    totals = device_totals(printed_vectors(text))
    vn = logged(text, "onoise_total")
    idd = logged(text, "idle")
    mirrors = core_mirror_devices(Path(netlist).read_text())
    groups = {f"vn_{group}_uv": value * 1e6 for group, value in group_noise(totals, mirrors).items()}
    if not corner:
        return {"fc_hz": fc, "code": code, "gain_db": gain, "vn_uv": vn * 1e6, "idd_ua": idd * 1e6} | groups
    reference_text = run_ngspice(folder, "reference", deck(header, netlist, level_text(root, (REFERENCE,)), "",
                                                          reference_body(), reference_harness(bias_scale)))
    reference = logged(reference_text, "reference_total")

    works = int(cycles <= 200 and abs(gain) <= 0.5 and abs(fc - 100) <= 10)
    figures = {"works": works, "fc_hz": fc, "gain_db": gain, "cal_cycles": cycles, "toggles_after_done": toggles,
               "code": code, "idd_ua": idd * 1e6, "vn_uv": vn * 1e6, "vn_reference_uv": reference * 1e6,
               "advantage_db": 20 * math.log10(reference / vn), "floor_uv": floor_uv(kelvin)}
    return figures | power_down(wave, vddd) | groups


def print_figures(command, measure, errors=(MeasurementError, KeyError, OSError)):
    """Runs a command bench's measurement and prints its figures, or its error and 1."""
    try:
        figures = measure(os.environ)
    except errors as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return print_figures("trim", measure)


if __name__ == "__main__":
    sys.exit(main())
