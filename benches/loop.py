#!/usr/bin/env python3
"""Closed-loop lock bench of the clock generator on transistors."""

import csv
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import numpy as np  # noqa: E402

import characterise  # noqa: E402
import loopmodel  # noqa: E402
import measure  # noqa: E402
import modelrun  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402
import stepfit  # noqa: E402

ROOT = spicerun.ROOT
DECK = ROOT / "benches/loop.spice"
F_REF = 50e6
PERIOD = 1 / F_REF
DIVIDE = 16
TARGET = DIVIDE * F_REF
STEP = 1.25e-9
SEARCH_VCTRL = 0.90
WINDOW = (0.75, 1.05)
FIRST_BANDS = (3, 4)
BAND_RATIO = 1.12
RELATIVE_GAIN = 0.6
WORKERS = 2
CODES = {"kv": oscillator.KV_DEFAULT, "cint_sel": 0}
DESIGN_ICP = 3

# Run lengths in reference cycles
FREE_CYCLES = 4
LOCK_CYCLES = 60
LAST_CYCLES = 10
FREQUENCY_CYCLES = 2

# Settling run of the core without oscillator and divider
PRESETTLE = 2.5e-6
SLOW_FREE = {"ring", "obuf", "divider", "vco_b", "divider_b"}
SETTLED_NODES = ("v(xcore.",)
STEADY_RIPPLE = 5e-3
STEADY_CHANGE = 0.2e-3

# Start every ring phase low. A phase forced high leaves the floating band capacitors of its
# stage at the bottom of their swing, and they take microseconds to recover.
RING_START = {"xcore.ph0": 0.0, "xcore.ph1": 0.0, "xcore.ph2": 0.0}

VECTORS = ["v(ref_clk)", "v(xcore.ref_pfd)", "v(fb_clk)", "v(clk_out)", "v(vctrl)", "v(vint)",
           "i(vdd_core)"]

SETTLE_DRIVERS = """\
.subckt xtal_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xtal_buffer
"""


class Clock:
    """Wall and ngspice CPU time since the bench started."""

    def __init__(self):
        self.wall = time.monotonic()
        self.cpu = self.children()

    @staticmethod
    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def __str__(self):
        return f"{(time.monotonic() - self.wall) / 60:.1f} min wall, {(self.children() - self.cpu) / 60:.1f} min CPU"


def progress(text):
    print(f"# {text}", flush=True)


def code_bits(band, icp, kv, cint_sel):
    bits = {"cint_sel": cint_sel}
    for bit in range(3):
        bits[f"band{bit}"] = (band >> bit) & 1
        bits[f"icp{bit}"] = (icp >> bit) & 1
    for bit in range(2):
        bits[f"kv{bit}"] = (kv >> bit) & 1
    return bits


def render(env, parameters):
    """The lock deck with its parameters set and its includes pointed at this run's files."""
    lines = DECK.read_text().splitlines(keepends=True)
    for name, value in parameters.items():
        pattern = re.compile(rf"(\b{name}\s*=\s*)\S+")
        found = [index for index, line in enumerate(lines) if line.startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            raise spicerun.SimulationError(f"{DECK.name} sets parameter {name} {len(found)} times, not once")
        lines[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", lines[found[0]])
    text = "".join(lines)
    levels = env.get("levels", [ROOT / "circuits/divider.spice"])
    includes = {
        "header.spice": [env["header"]],
        "cells.spice": [env["netlist"]],
        "../circuits/divider.spice": levels,
        "../circuits/pll_core.spice": [env.get("core", ROOT / "circuits/pll_core.spice")],
    }
    for name, paths in includes.items():
        line = f".include {name}\n"
        if line not in text:
            raise spicerun.SimulationError(f"{DECK.name} does not include {name}")
        text = text.replace(line, "".join(f".include {path}\n" for path in paths))
    return text


def write_state(env, state, preset):
    """Initial conditions of a loop run: settled core nodes, ring start and preset."""
    initial = dict(env.get("start_nodes") or RING_START)
    initial.update({"vctrl": preset, "vint": preset})
    initial.update(state)
    lines = ["* Initial conditions of the loop runs"]
    lines += [f".ic v({node})={value:.6g}" for node, value in initial.items()]
    (env["dir"] / "state.spice").write_text("\n".join(lines) + "\n")


def run_loop(env, name, parameters):
    spicerun.run(render(env, parameters), env["dir"], name)
    return measure.read_wrdata(env["dir"] / "waves.txt", VECTORS)


# Preset by the controller's rules

def controller_parameters(path=ROOT / "rtl/pll_ctrl.sv"):
    """COUNT_CYCLES and TRIM_TARGET as the controller's top module sets them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for name in ("COUNT_CYCLES", "TRIM_TARGET"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise measure.MeasurementError(f"{path} sets no parameter {name}")
        values[name] = int(match.group(1))
    return values


def count_of(frequency, cycles):
    """fb_clk edges counted over cycles reference periods at an oscillator frequency."""
    return int(frequency * cycles * PERIOD / DIVIDE)


def search_band(counts, target):
    """Band that the controller's search keeps, or None when the counts known cannot tell.

    The controller tries bands from 0 upward, stops at the first whose count reaches the
    target and steps back when the band below is nearer. Counts must rise with the band, so
    the band below the first that reaches the target decides it.
    """
    bands = sorted(counts)
    if any(counts[low] >= counts[high] for low, high in zip(bands[:-1], bands[1:])):
        raise measure.MeasurementError(f"band counts do not rise with the band: {counts}")
    reached = [band for band in bands if counts[band] >= target]
    if reached:
        first = reached[0]
        if first == 0:
            return 0
        if first - 1 not in counts:
            return None
        return first - 1 if counts[first - 1] + counts[first] > 2 * target else first
    return 7 if 7 in counts else None


def next_bands(frequencies, target):
    """Two bands to measure next, from the band ratio that the measured bands show."""
    bands = sorted(frequencies)
    ratio = BAND_RATIO
    if len(bands) >= 2:
        ratio = (frequencies[bands[-1]] / frequencies[bands[0]]) ** (1 / (bands[-1] - bands[0]))
    above = [band for band in bands if frequencies[band] >= target]
    anchor = above[0] if above else bands[-1]
    guess = anchor + math.log(target / frequencies[anchor]) / math.log(ratio)
    low = math.floor(guess)
    wanted = {min(max(band, 0), 7) for band in (low, low + 1)}
    step = -1 if above else 1
    wanted = {band for band in wanted if (band - anchor) * step > 0} - set(bands)
    if not wanted:
        wanted = {anchor + step} - set(bands)
    return sorted(band for band in wanted if 0 <= band <= 7)


def trimmed_icp(count_low, count_high, trim_target):
    """Pump code of the gain trim: (4 + icp) times the count span nearest trim_target."""
    span = count_high - count_low
    code = 0
    for trial in range(1, 8):
        if span <= (2 * trim_target) // (2 * trial + 7):
            code = trial
    return code


def preset_voltage(samples, target):
    """Control voltage and gain where the quadratic through three samples reaches target."""
    voltages = np.array(sorted(samples))
    frequencies = np.array([samples[vctrl] for vctrl in voltages])
    if len(voltages) != 3 or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError(f"three rising samples are needed, got {samples}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasurementError(f"{target / 1e6:.1f} MHz lies outside {frequencies[0] / 1e6:.1f} "
                                       f"to {frequencies[-1] / 1e6:.1f} MHz")
    curve = np.polyfit(voltages, frequencies, 2)
    roots = [root.real for root in np.roots(curve - [0, 0, target])
             if abs(root.imag) < 1e-9 and voltages[0] - 1e-9 <= root.real <= voltages[-1] + 1e-9]
    if len(roots) != 1:
        raise measure.MeasurementError(f"the tuning curve through {samples} reaches the target {len(roots)} times")
    return float(roots[0]), float(np.polyval(np.polyder(curve), roots[0]))


def oscillator_points(env, points, workers, tag, estimate=None):
    """Frequencies of (band, vctrl) points in parallel oscillator runs, one folder a round.

    estimate(band, vctrl), when given, sizes each point's first run.
    """
    wanted = [(band, vctrl, CODES["kv"], None) for band, vctrl in points]

    def report(point, result):
        progress(f"oscillator band {point[0]} at {point[1]:.3f} V: {result['frequency'] / 1e6:.2f} MHz")

    sizing = (lambda band, vctrl, kv, temp: estimate(band, vctrl)) if estimate else None
    results = oscillator.run_points(env, wanted, workers, folder=env["dir"] / "oscillator" / tag,
                                    estimate=sizing, report=report)
    return {point[:2]: result["frequency"] for point, result in results.items()}


def band_estimate(frequencies):
    """Frequency of any band at the search voltage, by the band ratio that the measured bands show."""
    bands = sorted(frequencies)
    ratio = BAND_RATIO
    if len(bands) >= 2:
        ratio = (frequencies[bands[-1]] / frequencies[bands[0]]) ** (1 / (bands[-1] - bands[0]))

    def estimate(band, vctrl):
        nearest = min(bands, key=lambda known: abs(known - band))
        return frequencies[nearest] * ratio ** (band - nearest)

    return estimate


def choose_preset(env, workers):
    """Band, pump code and preset vctrl as the controller would set them at N = 16.

    The band search and the gain trim run on oscillator runs with vctrl forced, as counts over
    COUNT_CYCLES reference periods. The preset comes from the quadratic through the chosen
    band's frequencies at the window ends and at the search voltage.
    """
    rules = controller_parameters()
    cycles = rules["COUNT_CYCLES"]
    frequencies = {}
    wanted = list(FIRST_BANDS)
    for round_number in range(8):
        estimate = band_estimate(frequencies) if frequencies else None
        found = oscillator_points(env, [(band, SEARCH_VCTRL) for band in wanted], workers, f"search{round_number}",
                                  estimate)
        frequencies.update({band: frequency for (band, _), frequency in found.items()})
        band = search_band({key: count_of(value, cycles) for key, value in frequencies.items()}, cycles)
        if band is not None:
            break
        wanted = next_bands(frequencies, TARGET)
        if not wanted:
            raise measure.MeasurementError(f"the band search cannot go on from {frequencies}")
    else:
        raise measure.MeasurementError("the band search did not end")
    progress(f"band {band} kept by the search ({cycles} cycles, count "
             f"{count_of(frequencies[band], cycles)} against {cycles})")

    # Trim at the window ends and preset between them
    ends = oscillator_points(env, [(band, vctrl) for vctrl in WINDOW], workers, "window",
                             lambda _, vctrl: frequencies[band] * (1 + RELATIVE_GAIN * (vctrl - SEARCH_VCTRL)))
    samples = {vctrl: frequency for (_, vctrl), frequency in ends.items()}
    low, high = (count_of(samples[vctrl], cycles) for vctrl in WINDOW)
    if not low <= cycles <= high:
        raise measure.MeasurementError(f"calibration would fail: counts {low} and {high} at the window ends "
                                       f"do not hold the target {cycles}")
    icp = trimmed_icp(low, high, rules["TRIM_TARGET"])
    samples[SEARCH_VCTRL] = frequencies[band]
    preset, gain = preset_voltage(samples, TARGET)
    progress(f"trim counts {low} and {high}, icp {icp}; preset vctrl {preset:.4f} V, "
             f"oscillator gain {gain / 1e6:.0f} MHz/V there")
    return band, icp, preset, gain


# Settled start

def settle_core(path):
    """The core without oscillator and divider, as subcircuit pll_settle."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line.lower().startswith("x") and words and words[-1] in SLOW_FREE:
            continue
        lines.append(line.replace("pll_core", "pll_settle"))
    return "\n".join(lines) + "\n"


def settled_state(env, codes, preset):
    """Node voltages of the reference side, pump and vccs after they have settled.

    Runs the core without oscillator and divider, so that its time steps are long, with vctrl
    and vint forced to the preset and the detector off. A node is returned when it is steady
    over the last reference period and its mean moved little from the period before. Slow
    nodes (the idle C_int segment's follower) are left to the loop run's operating point.
    """
    vdd = env["vdd"]
    core = env.get("core", ROOT / "circuits/pll_core.spice")
    (env["dir"] / "settle_core.spice").write_text(settle_core(core))
    levels = {"pd": 0, "cp_en": 0, "pre_en": 0, "pre_sel0": 0, "pre_sel1": 0, "out_en": 1, "bypass": 0,
              "p0": 0, "p1": 0, "p2": 0, "p3": 0, "div_ext": 1, **codes}
    pins = ("ref_clk pd cp_en pre_en pre_sel0 pre_sel1 band0 band1 band2 icp0 icp1 icp2 cint_sel "
            "kv0 kv1 p0 p1 p2 p3 div_ext out_en bypass clk_out clk_vco fb_clk vctrl vint")
    lines = [
        "* pll bias and pump settling",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {env['dir'] / 'settle_core.spice'}",
        SETTLE_DRIVERS,
        "vdd_core vdda 0 {vdd}",
        "vdd_bench vbench 0 {vdd}",
        f"vref xtal 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)",
        "xref vbench 0 xtal ref_clk xtal_buffer",
        "cw_ref ref_clk 0 20f",
    ]
    for name, level in levels.items():
        lines += [f"vc_{name} c_{name} 0 {vdd if level else 0}", f"rc_{name} c_{name} {name} 1k"]
    lines += [
        f"xcore vdda 0 {pins} pll_settle",
        "vfb fb_clk 0 0",
        "r_clk_out clk_out 0 1meg",
        "r_clk_vco clk_vco 0 1meg",
        f"vforce_vctrl vctrl 0 dc {preset}",
        f"vforce_vint vint 0 dc {preset}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        f"tran 50p {PRESETTLE:.6e} {PRESETTLE - 2 * PERIOD:.6e} 200p uic",
        "write settle.raw",
        "quit",
        ".endc",
        ".end",
    ]
    spicerun.run("\n".join(lines) + "\n", env["dir"], "settle")
    data = measure.read_ascii_raw(env["dir"] / "settle.raw")
    last = data["time"] >= PRESETTLE - PERIOD
    state = {}
    for name, values in data.items():
        if not name.startswith(SETTLED_NODES):
            continue
        change = np.mean(values[last]) - np.mean(values[~last])
        if np.ptp(values[last]) < STEADY_RIPPLE and abs(change) < STEADY_CHANGE:
            state[name[2:-1]] = float(np.mean(values[last]))
    if not state:
        raise measure.MeasurementError("the settling run gave no steady node")
    return state


# Loop figures

def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def free_run(env, parameters):
    """Feedback edge near the first comparison and the whole core's frequency at the preset."""
    first = FREE_CYCLES * PERIOD
    stop = first + 30e-9
    data = run_loop(env, "free", {**parameters, "t_stop": stop, "t_release": 2 * stop, "t_enable": 2 * stop})
    vdd = env["vdd"]
    feedback = edges(data, "v(fb_clk)", vdd)
    reference = edges(data, "v(xcore.ref_pfd)", vdd)
    outputs = edges(data, "v(clk_out)", vdd)
    after = feedback[feedback > first + 3e-9]
    if len(after) == 0 or len(reference) == 0:
        raise measure.MeasurementError("no feedback or reference edge in the free-running run")

    # Measure the whole core's frequency over the last reference cycles before the comparison
    window = outputs[(outputs > after[0] - FREQUENCY_CYCLES * PERIOD) & (outputs <= after[0])]
    frequency = measure.frequency(window)
    counts = stepfit.centred_counts(feedback[feedback > first - FREQUENCY_CYCLES * PERIOD], outputs)
    if len(counts) and measure.largest_magnitude(counts - DIVIDE) != 0:
        raise measure.MeasurementError(f"the free-running divider counts {list(counts)}, not {DIVIDE}")
    return after[0], reference[-1], frequency


def write_csv(path, reference, errors, vctrl, model=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["cycle", "time_ns", "phase_error_ps", "vctrl_v"]
        if model is not None:
            header += ["model_error_ps", "model_vctrl_v"]
        writer.writerow(header)
        for cycle, (edge, error, level) in enumerate(zip(reference, errors, vctrl)):
            row = [cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.2f}", f"{level:.5f}"]
            if model is not None:
                inside = cycle < len(model["errors"])
                row += [f"{model['errors'][cycle] * 1e12:.2f}" if inside else "",
                        f"{model['vctrl'][cycle]:.5f}" if inside else ""]
            writer.writerow(row)


def model_side(env, folder, workers, executable):
    """Characterisation at the corner and the model's calibration at N = 16."""
    params = characterise.characterise(env, folder / "characterise", workers,
                                       progress=lambda text: progress(f"model: {text}"))
    path = folder / "params.txt"
    characterise.write_params(params, path)
    calibration = modelrun.calibrate(executable, folder / "calibrate", path, DIVIDE)
    progress(f"model: calibration at N = {DIVIDE} keeps band {calibration['band']}, icp {calibration['icp']}, "
             f"cal_fail {int(calibration['cal_fail'])}, vctrl {calibration['vctrl']:.4f} V")
    return {"params": params, "path": path, "executable": executable, "calibration": calibration}


def model_vctrl(params, band, kv, target):
    """Control voltage at which the model's tuning table reaches target, by bisection."""
    tuning = loopmodel.Tuning(params)
    low, high = 0.3, 1.5
    if not tuning.frequency(band, low, kv) < target < tuning.frequency(band, high, kv):
        raise measure.MeasurementError(f"the model's band {band} does not reach {target / 1e6:.0f} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if tuning.frequency(band, middle, kv) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def transistor_loop(env, clock, band, icp, preset, gain):
    """Settling, free and lock runs of the whole core; returns the lock run's measurements."""
    vdd = env["vdd"]
    codes = code_bits(band, icp, CODES["kv"], CODES["cint_sel"])

    # Settle bias, pump and filter at the preset, to start the loop runs from there
    state = settled_state(env, codes, preset)
    write_state(env, state, preset)
    (env["dir"] / "clkbuf_16.spice").write_text("* Output load cell\n" + spicerun.kit_cell("sky130_fd_sc_hd__clkbuf_16"))
    progress(f"{len(state)} steady nodes from the settling run ({clock})")

    # Find the free-running feedback phase and the whole core's frequency
    parameters = {**codes, "v_preset": preset, "ref_high_at_start": 0, "t_ref": 5e-9}
    feedback_edge, reference_edge, frequency = free_run(env, parameters)
    offset = frequency - TARGET
    progress(f"whole core free-running at {frequency / 1e6:.4f} MHz, {offset / TARGET * 1e6:+.0f} ppm "
             f"from the target, {-offset / TARGET * PERIOD * 1e12:+.1f} ps a reference cycle ({clock})")
    if gain:
        progress(f"against the oscillator runs that is {offset / gain * 1e3:+.2f} mV of vctrl")

    # Move the preset by the whole core's own frequency error, and the feedback edge with it
    if gain:
        preset -= offset / gain
        feedback_edge *= frequency / TARGET
        parameters["v_preset"] = preset
        write_state(env, state, preset)
        progress(f"preset moved to {preset:.4f} V, feedback edge expected at {feedback_edge * 1e9:.3f} ns")

    # Place the reference so that the feedback lags by the step at the first comparison
    wanted = feedback_edge - STEP
    shift = (wanted - reference_edge) % PERIOD
    delay = (5e-9 + shift) % PERIOD
    enable_at = wanted - PERIOD / 2
    release_at = enable_at - 5e-9
    stop = wanted + LOCK_CYCLES * PERIOD + 5e-9
    progress(f"feedback edge at {feedback_edge * 1e9:.3f} ns, reference moved by {shift * 1e9:.3f} ns, "
             f"detector enabled at {enable_at * 1e9:.3f} ns")

    # Close the loop from the lag step
    high = 1 if delay > PERIOD / 2 else 0
    data = run_loop(env, "lock", {**parameters, "ref_high_at_start": high, "t_ref": delay - high * PERIOD / 2,
                                  "t_release": release_at, "t_enable": enable_at, "t_stop": stop})
    progress(f"lock run done ({clock})")
    reference = edges(data, "v(xcore.ref_pfd)", vdd)
    feedback = edges(data, "v(fb_clk)", vdd)
    reference = reference[reference > enable_at]
    errors = measure.phase_errors(reference, feedback)
    if len(errors) < LOCK_CYCLES:
        raise measure.MeasurementError(f"only {len(errors)} reference cycles measured")
    crystal = edges(data, "v(ref_clk)", vdd)
    outputs = edges(data, "v(clk_out)", vdd)

    # Measure the frequency that the loop starts from, before the preset is released
    start = outputs[(outputs > release_at - FREQUENCY_CYCLES * PERIOD) & (outputs <= release_at)]
    offset = measure.frequency(start) - TARGET
    progress(f"lock run starts at {offset / TARGET * 1e6:+.0f} ppm from the target, "
             f"{-offset / TARGET * PERIOD * 1e12:+.1f} ps a reference cycle")
    return {
        "errors": errors,
        "reference": reference[:len(errors)],
        "vctrl": [float(data["v(vctrl)"][data["time"] <= edge][-1]) for edge in reference[:len(errors)]],
        "counts": stepfit.centred_counts(crystal[-LAST_CYCLES - 1:], outputs),
        "power": vdd * measure.average(data["time"], -data["i(vdd_core)"], crystal[-LAST_CYCLES - 1], crystal[-1]),
        "offset": offset,
        "preset": preset,
    }


def compare(env, model, band, icp, loop):
    """Model's response to the same step with the same codes, and the fitted loop gains."""
    calibration = model["calibration"]
    if calibration["cal_fail"] or (calibration["band"], calibration["icp"]) != (band, icp):
        progress(f"note: the model's calibration keeps band {calibration['band']}, icp {calibration['icp']}, "
                 f"cal_fail {int(calibration['cal_fail'])}; the comparison uses the transistor run's codes")

    # Start the model at its own vctrl for the target, offset by the whole core's frequency error
    errors = loop["errors"]
    start = model_vctrl(model["params"], band, CODES["kv"], TARGET)
    response = modelrun.step_response(model["executable"], env["dir"] / "model_step", model["path"], DIVIDE,
                                      band, icp, CODES["kv"], CODES["cint_sel"], start, float(errors[0]),
                                      len(errors), frequency_offset=loop["offset"])
    if len(response["errors"]) < len(errors):
        raise measure.MeasurementError(f"the model gave {len(response['errors'])} cycles for {len(errors)}")
    progress(f"model: step from {response['start_vctrl']:.4f} V at {response['start_frequency'] / 1e6:.4f} MHz "
             f"({(response['start_frequency'] - TARGET - loop['offset']) / TARGET * 1e6:+.0f} ppm against "
             "the whole core)")
    fits = {name: stepfit.fit(values) for name, values in (("transistors", errors), ("model", response["errors"]))}
    for name, result in fits.items():
        progress(f"{name} fit: gain {result['gain']:.4f}, zero {result['zero']:.4f}, drift "
                 f"{result['drift'] * 1e12:+.2f} ps a cycle, offset {result['offset'] * 1e12:+.2f} ps, "
                 f"rms {result['rms'] * 1e12:.2f} ps")
    return response, fits


def main(argv=None, **overrides):
    env = spicerun.bench_environment(argv)
    env.update(overrides)
    clock = Clock()
    progress(f"loop bench at {env['corner']}, vdd = {env['vdd']} V, N = {DIVIDE}, run folder {env['dir']}")

    # Build the model first, because its two compiles take both of the bench's processes
    executable = None
    if not env.get("no_model"):
        executable = modelrun.build(env["dir"] / "model" / "build")
        progress(f"model built ({clock})")

    # Choose band, pump code and preset from the oscillator runs
    if "preset" in env:
        band, preset = env["preset"]
        icp, gain = DESIGN_ICP, None
    else:
        band, icp, preset, gain = choose_preset(env, WORKERS)
    progress(f"codes band {band}, icp {icp}, kv {CODES['kv']}, cint_sel {CODES['cint_sel']} ({clock})")

    # Characterise and calibrate the model beside the transistor runs, one worker each
    with ThreadPoolExecutor(1) as pool:
        model_future = None
        if executable:
            model_future = pool.submit(model_side, env, env["dir"] / "model", 1, executable)
        loop = transistor_loop(env, clock, band, icp, preset, gain)
        model = model_future.result() if model_future else None
    progress(f"transistor and model runs done ({clock})")

    # Record the transient for the plot, with the model's response to the same step
    errors = loop["errors"]
    response = None
    if model:
        response, fits = compare(env, model, band, icp, loop)
    write_csv(env["dir"] / "lock.csv", loop["reference"], errors, loop["vctrl"], response)
    for cycle in range(0, len(errors), 5):
        model_text = f", model {response['errors'][cycle] * 1e12:8.1f} ps" if response else ""
        progress(f"cycle {cycle}: phase error {errors[cycle] * 1e12:8.1f} ps{model_text}, vctrl {loop['vctrl'][cycle]:.4f} V")

    measure.print_figure("initial_error_ps", errors[0] * 1e12)
    measure.print_figure("settled_error_ps", measure.largest_magnitude(errors[-LAST_CYCLES:]) * 1e12)
    measure.print_figure("count_error", measure.largest_magnitude(loop["counts"] - DIVIDE))
    measure.print_figure("correction_sign", measure.correction_sign(errors))
    measure.print_figure("power_mw", loop["power"] * 1e3)
    if model:
        measure.print_figure("step_error_pct", stepfit.step_difference_pct(response["errors"], errors, errors[0]))
        measure.print_figure("loop_gain_error_pct", stepfit.gain_error_pct(fits["model"], fits["transistors"]))
    progress(f"band {band}, icp {icp}, preset {loop['preset']:.4f} V, final vctrl {loop['vctrl'][-1]:.4f} V ({clock})")
    return errors


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, modelrun.ModelError,
            characterise.CharacterisationError, loopmodel.LoopError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
