#!/usr/bin/env python3
"""Fits the real-number model to the transistors at one corner, then calibrates both and compares their cutoffs."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import trim
from trim import MeasurementError

CLOCK_PERIOD = 1e-6
CHARGE_CYCLES = 4
RESET_RELEASE = 5e-6
CALIBRATION_END = 100e-6
FIT_CODES = (0, 31)  # the calibrated code is held out of the fit
REPLICA_CODES = (0, 14, 31)
DC_SWEEP = (-1.0, 1.0, 0.5)  # V about mid-supply
COMPARATOR_SPAN = 0.03  # V each side of the threshold
COMPARATOR_STEP = 4.001e-6  # s, middle of the 10 mV input step

# Steps: the step bench's edge (1 V in 100 us) at the calibrated code, and a
# whole-swing edge in 1 us at code 0, the largest current that the class-AB path sees.
# The fast edge rings for about 10 us while A2 catches X, so its slope is averaged
# over the 20 us after that.
STEP_EDGE_START = 10e-6
SLOW_EDGE, SLOW_END, SLOW_GRID = 100e-6, 116e-6, 0.25e-6
FAST_EDGE, FAST_END, FAST_GRID = 1e-6, 41e-6, 0.2e-6
FAST_WINDOW = (21e-6, 41e-6)

# Model runs
MODEL_SOURCES = ("model/bril_model.sv", "rtl/bril_ctrl.sv", "benches/model_tb.sv")
MODEL_STEP = 10e-6
RECORD_STEP = 40e-6
RECORD_LENGTH = 2.0
NOISE_BAND = (1.0, 10e3)  # Hz, where a 2 s record resolves the spectrum
MODEL_SEED = 7


# FITS

def linear_fit(xs, ys):
    """Least-squares line through the points, as (intercept, slope)."""
    if len(xs) != len(ys) or len(xs) < 2 or len(set(xs)) < 2:
        raise MeasurementError("a line needs two distinct points")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return mean_y - slope * mean_x, slope


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small square system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasurementError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                share = rows[row][column] / rows[column][column]
                rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def least_squares(columns, targets, weights=None):
    """Coefficients of the columns that best give the targets, by the normal equations."""
    weights = weights or [1.0] * len(targets)
    size = len(columns)
    normal = [[sum(w * a * b for w, a, b in zip(weights, columns[i], columns[j])) for j in range(size)] for i in range(size)]
    right = [sum(w * a * t for w, a, t in zip(weights, columns[i], targets)) for i in range(size)]
    return solve(normal, right)


def tau_law(codes, cutoffs):
    """tau(code) = tau0 + slope * code from cutoffs in Hz, and the largest miss of the line in %."""
    if len(codes) != len(cutoffs) or any(fc <= 0 for fc in cutoffs):
        raise MeasurementError("the code law needs one positive cutoff per code")
    taus = [1 / (2 * math.pi * fc) for fc in cutoffs]
    tau0, slope = linear_fit(codes, taus)
    residual = max(abs((tau0 + slope * code) / tau - 1) for code, tau in zip(codes, taus)) * 100
    return tau0, slope, residual


def law_miss(tau0, slope, code, cutoff):
    """Miss of the tau law at a code, against the cutoff measured there, in %."""
    if cutoff <= 0:
        raise MeasurementError("the cutoff at the held-out code is not positive")
    return abs((tau0 + slope * code) * 2 * math.pi * cutoff - 1) * 100


def replica_law(codes, crossings, ratio):
    """Replica tau per code from the times at which C_r reaches the threshold ratio of vdd."""
    if not 0 < ratio < 1:
        raise MeasurementError(f"threshold ratio {ratio:g} lies outside 0 to 1")
    if len(codes) != len(crossings) or any(time <= 0 for time in crossings):
        raise MeasurementError("the replica law needs one positive crossing time per code")
    taus = [time / -math.log(1 - ratio) for time in crossings]
    tau0, slope = linear_fit(codes, taus)
    residual = max(abs((tau0 + slope * code) / tau - 1) for code, tau in zip(codes, taus)) * 100
    return tau0, slope, residual


def transfer_fit(inputs, outputs):
    """gain, offset and the model's k2 and k3 from the DC transfer about mid-supply."""
    if len(inputs) != len(outputs) or len(inputs) < 4:
        raise MeasurementError("the DC transfer needs four points or more")
    offset, gain, square, cube = least_squares([[1.0] * len(inputs), inputs, [x * x for x in inputs], [x ** 3 for x in inputs]],
                                               outputs)
    if abs(gain) < 0.1:
        raise MeasurementError(f"DC gain {gain:g} is no filter's")
    return {"gain": gain, "offset_v": offset, "k2_per_v": square / gain ** 2, "k3_per_v2": cube / gain ** 3}


def noise_shape(frequency, cutoff):
    """Power shapes of the model's four noise sources at a frequency: low-passed white and 1/f, broadband white and 1/f."""
    lowpass = 1 / (1 + (frequency / cutoff) ** 2)
    return (lowpass, lowpass / frequency, 1.0, 1 / frequency)


NOISE_NAMES = ("noise_lp_white_v_rthz", "noise_lp_flicker_v_rthz", "noise_bb_white_v_rthz", "noise_bb_flicker_v_rthz")


def noise_fit(frequencies, densities, cutoff):
    """Densities of the four sources that best give the spectrum in relative terms, none negative.

    Every subset of the sources is fitted and the best one without a negative power kept,
    which is the non-negative least-squares answer for four unknowns.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 8 or min(densities) <= 0 or min(frequencies) <= 0:
        raise MeasurementError("the noise spectrum is short or holds a non-positive value")
    powers = [density ** 2 for density in densities]
    shapes = [noise_shape(frequency, cutoff) for frequency in frequencies]
    weights = [1 / power ** 2 for power in powers]
    best = None
    for mask in range(1, 16):
        chosen = [index for index in range(4) if mask >> index & 1]
        columns = [[shape[index] for shape in shapes] for index in chosen]
        try:
            values = least_squares(columns, powers, weights)
        except MeasurementError:
            continue
        if min(values) < 0:
            continue
        full = [0.0] * 4
        for index, value in zip(chosen, values):
            full[index] = value
        error = sum(w * (sum(a * b for a, b in zip(full, shape)) - power) ** 2 for w, shape, power in zip(weights, shapes, powers))
        if best is None or error < best[0]:
            best = (error, full)
    if best is None:
        raise MeasurementError("no non-negative fit of the noise spectrum")
    return dict(zip(NOISE_NAMES, (math.sqrt(power) for power in best[1])))


def band_rms(frequencies, densities, band):
    """rms of a density over a band, by the trapezoid rule on its square on a log-spaced grid."""
    low, high = band
    if frequencies[0] > low or frequencies[-1] < high:
        raise MeasurementError(f"the spectrum does not span {low:g} to {high:g} Hz")
    points = [(f, d) for f, d in zip(frequencies, densities) if low < f < high]
    points = [(low, log_interpolated(frequencies, densities, low)), *points, (high, log_interpolated(frequencies, densities, high))]
    return trim.integrated_rms([f for f, _ in points], [d for _, d in points])


def log_interpolated(frequencies, densities, frequency):
    """A density between two points of the spectrum, on log scales of both."""
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= frequency <= frequencies[index]:
            share = math.log(frequency / frequencies[index - 1]) / math.log(frequencies[index] / frequencies[index - 1])
            return densities[index - 1] * (densities[index] / densities[index - 1]) ** share
    raise MeasurementError(f"{frequency:g} Hz lies outside the spectrum")


def peak_slope(times, values, grid):
    """Largest slope of a waveform either way, on a uniform grid, by differences over one grid step."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasurementError("the step waveform is empty or its columns differ in length")
    if any(abs((t1 - t0) - grid) > 0.01 * grid for t0, t1 in zip(times, times[1:])):
        raise MeasurementError("the step waveform is not on its uniform grid")
    return max(abs(v1 - v0) / grid for v0, v1 in zip(values, values[1:]))


def mean_slope(times, values, window):
    """Magnitude of the average slope over a window."""
    start, stop = window
    return abs(trim.value_at(times, values, stop) - trim.value_at(times, values, start)) / (stop - start)


def error_pct(model, reference):
    return abs(model / reference - 1) * 100


# DECKS

def filter_deck(header, netlist, levels, code):
    """Cutoff per code, then at the transistors' code the DC transfer, noise and the slow step, then the fast step at code 0."""
    analyses = []
    for fit_code in sorted({*FIT_CODES, code}):
        analyses += [f"alterparam code = {fit_code}", "reset", "ac dec 50 1 1k", "let gain_db = db(v(out))",
                     f"wrdata ac_code{fit_code}.txt gain_db", "destroy all"]
    low, high, step = DC_SWEEP
    analyses += [f"alterparam code = {code}", "reset",
                 f"dc Vsrc {low} {high} {step}", "let out_v = v(out)", "wrdata dc.txt out_v", "destroy all",
                 "noise v(out) Vsrc dec 20 0.5 20k", "setplot noise1", "wrdata noise.txt onoise_spectrum", "destroy all",
                 "alterparam slow = 1", "reset",
                 f"tran {SLOW_GRID:g} {SLOW_END:g} 0 {SLOW_GRID:g}", f"linearize v(out)", "wrdata slow.txt v(out)", "destroy all",
                 "alterparam slow = 0", "alterparam fast = 1", "alterparam code = 0", "reset",
                 f"tran {FAST_GRID:g} {FAST_END:g} 0 {FAST_GRID:g}", "linearize v(out)", "wrdata fast.txt v(out)"]
    slow_end = STEP_EDGE_START + SLOW_EDGE
    fast_end = STEP_EDGE_START + FAST_EDGE
    return "\n".join([
        "* BRIL model fit, filter", f".include {header}", f".include {netlist}", levels,
        ".param code = 0", ".param slow = 0", ".param fast = 0",
        trim.level_text(Path.cwd(), ("benches/supply.inc", "benches/code.inc")),
        "* SOURCE AND LOAD",
        "* Three sources in series: the small-signal and DC source, the step bench's edge and a whole-swing edge.",
        "Vsrc src1 0 dc 0 ac 1",
        f"Vslow src2 src1 pwl(0 0 {STEP_EDGE_START:g} 0 {slow_end:g} {{slow}})",
        f"Vfast source src2 pwl(0 {{-fast}} {STEP_EDGE_START:g} {{-fast}} {fast_end:g} {{fast}})",
        "Rsrc source in 10k", "Cload out vss 20p", "Rload out vss 1meg",
        "Xfilt in out vcm ibias en_h en_hb icmp c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd vss bril_filter",
        "Xvcm vcm en_h en_hb vdd vss bril_vcm",
        "XMD icmp icmp vss vss sg13_hv_nmos w=2u l=4u",
        ".control", "set wr_vecnames", "set wr_singlescale", "save v(out)", *analyses, ".endc", ".end", ""])


def calibration_deck(header, netlist, levels, cosim):
    """The calibration chain with its controller co-simulated and the real bias for its comparator."""
    probes = " ".join(["v(done)", *(f"v(code{bit})" for bit in range(4, -1, -1)), "v(xcal.cr)", "v(xcal.vth)", "v(rst_n)"])
    return "\n".join([
        "* BRIL model fit, calibration", f".include {header}", f".include {netlist}", levels, cosim,
        "* SUPPLIES, CLOCK, RESET AND ENABLE",
        "Vdd vdd 0 {vdd}", "Vddd vddd 0 {vddd}", "Ibias vdd ibias dc 1u",
        "Vclk clock_source 0 pulse(0 {vddd} 0.5u 5n 5n 495n 1u)", "Rclk clock_source clk 100",
        f"Vrst reset_source 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 5e-9:g} {{vddd}})", "Rrst reset_source rst_n 100",
        "Ven enable_source 0 {vddd}", "Ren enable_source en 100",
        "* The bias loads its op-amp outputs as A1's and A2's tails would.",
        "Xbias ibias en_h en_hb ib1 ib2 vabp1 vabn1 vabp2 vabn2 icmp vdd 0 bril_bias",
        "XMB1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u", "XMB2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u",
        "Xcal clk rst_n en code4 code3 code2 code1 code0 done en_h en_hb c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 icmp vdd vddd 0 bril_cal",
        *(f"Ccode{bit} code{bit} 0 50f" for bit in range(5)), "Cdone done 0 50f",
        ".control", "set wr_vecnames", "set wr_singlescale", f"save {probes}",
        f"tran 20n {CALIBRATION_END:g} 0 250n", f"wrdata calibration.txt {probes}", ".endc", ".end", ""])


def replica_deck(header, netlist):
    """C_r charged once at each code from a discharged start, then the comparator's trip point and delay."""
    runs = []
    for code in REPLICA_CODES:
        runs += [f"alterparam code = {code}", "reset", "tran 10n 20u 0 10n", f"wrdata replica_code{code}.txt v(cr) v(vth) v(start)",
                 "destroy all"]
    runs += ["op", "let vth_op = v(vth)", "echo \"vth_level = $&vth_op\"", "destroy all",
             f"dc Vin {-COMPARATOR_SPAN} {COMPARATOR_SPAN} 0.0005", "wrdata trip.txt v(cmp_out)", "destroy all",
             "tran 5n 8u 0 5n", "wrdata delay.txt v(cmp_out)"]
    return "\n".join([
        "* BRIL model fit, replica and comparator", f".include {header}", f".include {netlist}",
        ".param code = 14",
        ".param b4={floor(code/16)}", ".param b3={floor(code/8)-2*floor(code/16)}", ".param b2={floor(code/4)-2*floor(code/8)}",
        ".param b1={floor(code/2)-2*floor(code/4)}", ".param b0={code-2*floor(code/2)}",
        "Vdd vdd 0 {vdd}", "Ibias vdd ibias dc 1u",
        *(f"Vc{bit} c{bit} 0 {{vdd*b{bit}}}" for bit in range(5)),
        *(f"Vcb{bit} cb{bit} 0 {{vdd*(1-b{bit})}}" for bit in range(5)),
        "* REPLICA",
        "* One charge from 5 us after a discharge, with the divider on.",
        "Vstart start 0 pwl(0 0 5u 0 5.002u {vdd})", "Vstopb stopb 0 {vdd}", "Vdis dis 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)",
        "Ven en 0 {vdd}", "Venb enb 0 0",
        "Xseg vdd seg c4 c3 c2 c1 c0 cb4 cb3 cb2 cb1 cb0 vdd 0 bril_rseg",
        "Xrep seg cr vth start stopb dis en enb vdd 0 bril_replica",
        "* COMPARATOR",
        "* Its inverting input holds the divider's level; the other is swept about it, then stepped",
        "* by 10 mV each way. The input grows 10 mV above the threshold at 4 us.",
        "Xbias ibias en en_b ib1 ib2 vabp1 vabn1 vabp2 vabn2 icmp vdd 0 bril_bias",
        "Venbias en_b 0 0",
        "XMB1 ib1 ib1 0 0 sg13_hv_nmos w=2u l=4u", "XMB2 ib2 ib2 0 0 sg13_hv_nmos w=2u l=4u",
        "Eref ref 0 vth 0 1",
        "Vin cmp_in ref dc 0 pwl(0 -0.01 4u -0.01 4.002u 0.01)",
        "Xcmp cmp_in ref cmp_out en enb icmp vdd 0 bril_comparator",
        ".control", "set wr_vecnames", "set wr_singlescale", *runs, ".endc", ".end", ""])


def run_model(folder, parameters, arguments, name):
    """Runs the model's testbench and returns what it printed."""
    binary = folder / "model_tb.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *MODEL_SOURCES], capture_output=True, text=True)
        if compiled.returncode:
            raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    log = folder / f"{name}.log"
    done = subprocess.run(["vvp", "-n", str(binary), f"+bril_params={parameters}", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    log.write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout or "error" in done.stdout.lower():
        raise MeasurementError(f"the model's testbench failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def printed(text, name):
    match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
    if not match:
        raise MeasurementError(f"the model's testbench printed no {name}")
    try:
        return float(match[1])
    except ValueError:
        raise MeasurementError(f"{name} = {match[1]} is no number") from None


def record_rms(path, step, band):
    """rms of a record over a frequency band, from its periodogram."""
    import numpy
    text = Path(path).read_text() if Path(path).exists() else ""
    try:
        samples = numpy.array([float(line) for line in text.split()])
    except ValueError:
        raise MeasurementError(f"{path} holds a word that is no number") from None
    if len(samples) < 1000:
        raise MeasurementError(f"{path} holds {len(samples)} samples")
    spectrum = numpy.fft.rfft(samples - samples.mean())
    frequencies = numpy.fft.rfftfreq(len(samples), step)
    power = 2 * numpy.abs(spectrum) ** 2 / len(samples) ** 2
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return float(numpy.sqrt(power[inside].sum()))


def parameter_text(parameters):
    return "".join(f"{name} {value:.9g}\n" for name, value in parameters.items())


# MAIN

def transistor_code(wave, vddd):
    time = wave["time"]
    if trim.first_rise(time, wave["v(done)"], vddd / 2) > time[-1]:
        raise MeasurementError("done never rose")
    return trim.code_from_bits([wave[f"v(code{bit})"][-1] for bit in range(4, -1, -1)], vddd / 2)


def measure(environment):
    root = Path.cwd()
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    vdd, vddd = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDDD"])
    cosim = trim.cosim_text(root, folder)

    # TRANSISTORS CALIBRATE
    trim.run_ngspice(folder, "calibration", calibration_deck(header, netlist, trim.level_text(root, ("cells/bril_cal.spice",)), cosim))
    code = transistor_code(trim.read_table(folder / "calibration.txt"), vddd)

    # FILTER
    levels = trim.level_text(root, ("cells/bril_filter.spice",))
    trim.run_ngspice(folder, "filter", filter_deck(header, netlist, levels, code))
    cutoffs = {}
    for fit_code in sorted({*FIT_CODES, code}):
        response = trim.read_table(folder / f"ac_code{fit_code}.txt")
        cutoffs[fit_code] = trim.cutoff(response["frequency"], response["gain_db"])
    tau0, tau_slope, _ = tau_law(list(FIT_CODES), [cutoffs[fit_code] for fit_code in FIT_CODES])
    law_residual = law_miss(tau0, tau_slope, code, cutoffs[code])
    transfer = trim.read_table(folder / "dc.txt")
    static = transfer_fit(transfer[next(iter(transfer))], transfer["out_v"])
    noise = trim.read_table(folder / "noise.txt")
    sources = noise_fit(noise["frequency"], noise["onoise_spectrum"], cutoffs[code])
    slow, fast = trim.read_table(folder / "slow.txt"), trim.read_table(folder / "fast.txt")
    slow_slope = peak_slope(slow["time"], slow["v(out)"], SLOW_GRID)
    fast_slope = mean_slope(fast["time"], fast["v(out)"], FAST_WINDOW)

    # REPLICA AND COMPARATOR
    text = trim.run_ngspice(folder, "replica", replica_deck(header, netlist))
    vth = trim.logged(text, "vth_level")
    crossings = []
    for replica_code in REPLICA_CODES:
        wave = trim.read_table(folder / f"replica_code{replica_code}.txt")
        start = trim.first_rise(wave["time"], wave["v(start)"], vdd / 2)
        crossings.append(trim.first_rise(wave["time"], [c - t for c, t in zip(wave["v(cr)"], wave["v(vth)"])], 0.0) - start)
    tau_r0, tau_r_slope, replica_residual = replica_law(list(REPLICA_CODES), crossings, vth / vdd)
    trip = trim.read_table(folder / "trip.txt")
    offset = trim.first_rise(trip[next(iter(trip))], trip["v(cmp_out)"], vdd / 2, after=-math.inf)
    step = trim.read_table(folder / "delay.txt")
    delay = trim.first_rise(step["time"], step["v(cmp_out)"], vdd / 2) - COMPARATOR_STEP

    # PARAMETERS
    parameters = {"vdd_v": vdd, **static, "tau0_s": tau0, "tau_slope_s": tau_slope, "slew_v_per_s": fast_slope,
                  "tau_r0_s": tau_r0, "tau_r_slope_s": tau_r_slope, "vth_ratio": vth / vdd, "cmp_offset_v": offset,
                  "cmp_delay_s": delay, **sources, "step_s": MODEL_STEP}
    (folder / "model_params.txt").write_text(parameter_text(parameters))

    # MODEL CALIBRATES, STEPS AND RECORDS NOISE
    quiet = run_model(folder, folder / "model_params.txt", ["+bril_quiet", f"+slow_edge={SLOW_EDGE:g}",
                                                             f"+slow_grid={SLOW_GRID:g}"], "model_steps")
    model_code = int(printed(quiet, "code"))
    model_slope = printed(quiet, "slow_peak_slope")
    run_model(folder, folder / "model_params.txt", [f"+bril_seed={MODEL_SEED}", f"+record={folder / 'record.txt'}",
                                                     f"+record_step={RECORD_STEP:g}", f"+record_length={RECORD_LENGTH:g}"],
              "model_record")
    vn_model = record_rms(folder / "record.txt", RECORD_STEP, NOISE_BAND)
    vn_spice = band_rms(noise["frequency"], noise["onoise_spectrum"], NOISE_BAND)

    # COMPARISON
    fc_model = 1 / (2 * math.pi * (tau0 + tau_slope * model_code))
    tau_transistor = 1 / (2 * math.pi * cutoffs[code])
    ratio_model = model_slope * (tau0 + tau_slope * model_code)
    ratio_transistor = slow_slope * tau_transistor
    return {"fc_error_pct": error_pct(fc_model, cutoffs[code]), "fc_model_hz": fc_model, "fc_transistor_hz": cutoffs[code],
            "code_model": model_code, "code_transistor": code, "code_law_residual_pct": law_residual,
            "replica_law_residual_pct": replica_residual, "vn_model_uv": vn_model * 1e6, "vn_spice_uv": vn_spice * 1e6,
            "noise_error_pct": error_pct(vn_model, vn_spice), "peak_ratio_model": ratio_model,
            "peak_ratio_transistor": ratio_transistor, "step_error_pct": error_pct(ratio_model, ratio_transistor),
            "slew_v_per_ms": fast_slope * 1e-3, "cmp_offset_mv": offset * 1e3, "cmp_delay_ns": delay * 1e9}


def main():
    return trim.print_figures("model", measure, (MeasurementError, KeyError, OSError, subprocess.TimeoutExpired))


if __name__ == "__main__":
    sys.exit(main())
