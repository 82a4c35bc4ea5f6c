#!/usr/bin/env python3
"""Closed-loop lock bench of the clock generator on transistors."""

import csv
import math
import re
import resource
import sys
import time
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
SETTLE_DECK = ROOT / "benches/loop_settle.spice"
F_REF = 50e6
PERIOD = 1 / F_REF
DIVIDE = 16
TARGET = DIVIDE * F_REF
STEP = 1.25e-9
FIRST_BANDS = (3, 4)
BAND_RATIO = 1.14
RELATIVE_GAIN = 0.6
WORKERS = 1
CODES = {"kv": oscillator.KV_DEFAULT, "cint_sel": 0}
DESIGN_ICP = 3

# Run lengths in reference cycles
BIAS_CYCLES = 150
SETTLE_CYCLES = 150
SETTLE_LEAD = 4
LAST_CYCLES = 10
FULL_CYCLES = 60

# Every node of the bias cell must repeat to this over the last period of its settling run
STEADY_CHANGE = 0.2e-3

# Transistor run: the ring starts at t = 0 and the first feedback edge after FREE_START gets
# the step. The divider's first period after its start can be short, and the ring's frequency
# rises by 2% over its first 30 ns, so frequencies are read after FREQUENCY_FROM and three
# periods go by first. They are read over whole divider cycles, because single clk_vco periods
# swing by about 1000 ppm with the divider's pattern.
FREE_START = 3 * PERIOD + 3e-9
PROBE_STOP = FREE_START + PERIOD + 2e-9
FREQUENCY_FROM = 30e-9
REFERENCE_DELAY = 5e-9

# The count windows of the last cycles are centred on the mean output phase, so the transistor
# run must go on until its last cycles keep within this share of half an output period of
# their mean, and ten more for the count
COUNT_SPREAD = 0.8

# The divider stand-in holds fb_clk low for three output cycles, as the model's divider does
DIVIDER_LOW_CYCLES = 3

# Start every ring phase low. A phase forced high leaves the floating band capacitors of its
# stage at the bottom of their swing, and they take microseconds to recover.
RING_START = {"xcore.ph0": 0.0, "xcore.ph1": 0.0, "xcore.ph2": 0.0}

VECTORS = ["v(ref_clk)", "v(xcore.ref_pfd)", "v(fb_clk)", "v(clk_vco)", "v(vctrl)", "v(vint)",
           "i(vdd_core)"]
SETTLE_VECTORS = ["v(ref_clk)", "v(xcore.ref_pfd)", "v(fb_clk)", "v(vctrl)", "v(vint)", "v(xcore.ib_cp)"]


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


def corner_window(env):
    """The precharge ladder's low, middle and high taps at the corner, in volts."""
    taps = characterise.measure_vset(env, env["dir"] / "vset")
    window = characterise.window_levels(taps, env["vdd"])
    progress(f"ladder taps at this corner: {window[0]:.3f}, {window[1]:.3f} and {window[2]:.3f} V")
    return window


def choose_codes(env, workers):
    """Band, pump code, preset vctrl and the oscillator samples as the controller would see them
    at N = 16.

    The band search and the gain trim run on oscillator runs with vctrl forced to the ladder's
    taps at the corner, as counts over COUNT_CYCLES reference periods. The preset comes from the
    quadratic through the chosen band's frequencies at the three taps.
    """
    rules = controller_parameters()
    cycles = rules["COUNT_CYCLES"]
    window = corner_window(env)
    search_vctrl = window[1]
    frequencies = {}
    wanted = list(FIRST_BANDS)
    for round_number in range(8):
        estimate = band_estimate(frequencies) if frequencies else None
        found = oscillator_points(env, [(band, search_vctrl) for band in wanted], workers, f"search{round_number}",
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
    ends = oscillator_points(env, [(band, vctrl) for vctrl in (window[0], window[2])], workers, "window",
                             lambda _, vctrl: frequencies[band] * (1 + RELATIVE_GAIN * (vctrl - search_vctrl)))
    samples = {vctrl: frequency for (_, vctrl), frequency in ends.items()}
    low, high = (count_of(samples[vctrl], cycles) for vctrl in (window[0], window[2]))
    if not low <= cycles <= high:
        raise measure.MeasurementError(f"calibration would fail: counts {low} and {high} at the window ends "
                                       f"do not hold the target {cycles}")
    icp = trimmed_icp(low, high, rules["TRIM_TARGET"])
    samples[search_vctrl] = frequencies[band]
    preset, gain = preset_voltage(samples, TARGET)
    progress(f"trim counts {low} and {high}, icp {icp}; preset vctrl {preset:.4f} V, "
             f"oscillator gain {gain / 1e6:.0f} MHz/V there")
    return {"band": band, "icp": icp, "preset": preset, "gain": gain, "samples": samples, "window": window}


def choose_preset(env, workers):
    """Band, pump code, preset vctrl and oscillator gain there, as the controller would set them."""
    codes = choose_codes(env, workers)
    return codes["band"], codes["icp"], codes["preset"], codes["gain"]


def codes_from_table(params):
    """Band, pump code, preset and oscillator samples from the characterisation's own table.

    The characterisation runs every band at the corner over the calibration window, so the band
    search and the gain trim read its table at the ladder's taps exactly as choose_codes reads its
    oscillator runs.
    """
    rules = controller_parameters()
    cycles = rules["COUNT_CYCLES"]
    if int(params.get("vco_temps", 0)) != 1:
        raise measure.MeasurementError("the loop bench reads a table of the corner's temperature alone")
    window = characterise.window_levels(params, params["vdda"])
    points = [float(params[f"vco_vctrl[{index}]"]) for index in range(int(params["vco_points"]))]

    def frequency(band, vctrl):
        matches = [index for index, level in enumerate(points) if abs(level - vctrl) < 1e-9]
        if len(matches) != 1:
            raise measure.MeasurementError(f"the oscillator table has no point at {vctrl} V")
        return float(params[f"vco_freq[0][{band}][{matches[0]}]"])

    middle = {band: frequency(band, window[1]) for band in range(8)}
    band = search_band({key: count_of(value, cycles) for key, value in middle.items()}, cycles)
    samples = {vctrl: frequency(band, vctrl) for vctrl in window}
    low, high = (count_of(samples[vctrl], cycles) for vctrl in (window[0], window[2]))
    if not low <= cycles <= high:
        raise measure.MeasurementError(f"calibration would fail: counts {low} and {high} at the window ends "
                                       f"do not hold the target {cycles}")
    icp = trimmed_icp(low, high, rules["TRIM_TARGET"])
    preset, gain = preset_voltage(samples, TARGET)
    progress(f"band {band} kept by the search (count {count_of(middle[band], cycles)} against {cycles}), trim "
             f"counts {low} and {high}, icp {icp}; preset vctrl {preset:.4f} V, oscillator gain {gain / 1e6:.0f} "
             "MHz/V there")
    return {"band": band, "icp": icp, "preset": preset, "gain": gain, "samples": samples, "window": window}


# Decks

def render(env, deck, parameters, state, control=None, options=None):
    """A bench deck with its parameters set and its includes pointed at this run's files.

    control replaces the lines between .control and .endc, options the deck's .options line.
    """
    lines = Path(deck).read_text().splitlines(keepends=True)
    for name, value in parameters.items():
        pattern = re.compile(rf"(\b{name}\s*=\s*)\S+")
        found = [index for index, line in enumerate(lines) if line.startswith(".param") and pattern.search(line)]
        if len(found) != 1:
            raise spicerun.SimulationError(f"{Path(deck).name} sets parameter {name} {len(found)} times, not once")
        lines[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{value:.9g}", lines[found[0]])
    if options is not None:
        found = [index for index, line in enumerate(lines) if line.startswith(".options")]
        if len(found) != 1:
            raise spicerun.SimulationError(f"{Path(deck).name} has {len(found)} .options lines, not one")
        lines[found[0]] = options + "\n"
    if control is not None:
        try:
            first, last = lines.index(".control\n"), lines.index(".endc\n")
        except ValueError:
            raise spicerun.SimulationError(f"{Path(deck).name} has no .control block") from None
        lines[first + 1:last] = [line + "\n" for line in control]
    text = "".join(lines)
    includes = {
        "header.spice": [env["header"]],
        "cells.spice": [env["netlist"]],
        "clkbuf_16.spice": [env["dir"] / "clkbuf_16.spice"],
        "state.spice": [state],
        "../circuits/divider.spice": [ROOT / "circuits/divider.spice"],
        "../circuits/pll_core.spice": [ROOT / "circuits/pll_core.spice"],
        "../benches/loop_oscillator.spice": [ROOT / "benches/loop_oscillator.spice"],
    }
    for name, paths in includes.items():
        line = f".include {name}\n"
        if line in text:
            text = text.replace(line, "".join(f".include {path}\n" for path in paths))
    if ".include state.spice" in text or f".include {state}\n" not in text:
        raise spicerun.SimulationError(f"{Path(deck).name} does not include its state file")
    return text


def write_state(path, initial):
    """Initial conditions of a run, one .ic line a node."""
    lines = ["* Initial conditions"] + [f".ic v({node})={value:.9g}" for node, value in initial.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def phase_of(times):
    """Mean position of periodic edges within the reference period, as a time in [0, PERIOD)."""
    times = np.asarray(times, dtype=float)
    if len(times) == 0:
        raise measure.MeasurementError("no edges to take a phase from")
    angles = 2 * np.pi * times / PERIOD
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean / (2 * np.pi) * PERIOD) % PERIOD


# Oscillator and divider stand-in

def standin_fit(samples, preset):
    """Frequency, slope and curvature at preset of the quadratic through the oscillator samples."""
    voltages = sorted(samples)
    if len(voltages) != 3:
        raise measure.MeasurementError(f"the stand-in is fitted to three oscillator samples, got {samples}")
    curve = np.polyfit(voltages, [samples[vctrl] for vctrl in voltages], 2)
    return {"f_preset": float(np.polyval(curve, preset)), "gain": float(np.polyval(np.polyder(curve), preset)),
            "curve": float(curve[0])}


def standin_frequency(fit, preset, vctrl):
    """Output frequency of the stand-in at vctrl once released."""
    offset = vctrl - preset
    return fit["f_preset"] + fit["gain"] * offset + fit["curve"] * offset ** 2


def standin_parameters(fit, preset):
    return {"v_preset": preset, "f_target": TARGET, "f_preset": fit["f_preset"], "gain": fit["gain"],
            "curve": fit["curve"], "duty": 1 - DIVIDER_LOW_CYCLES / DIVIDE}


# Bias settling run

def settle_codes(codes):
    """The codes that the settling deck takes: the stand-in holds the band."""
    return {name: value for name, value in codes.items() if not name.startswith("band")}


BIAS_DECK = """\
* pll bias cell settling
.include {header}
.include {netlist}
.subckt xtal_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xtal_buffer
vdd_core vdda 0 {vdd}
vdd_bench vbench 0 {vdd}
vref xtal 0 pulse(0 {vdd} {delay} 100p 100p 9.9n 20n)
xref vbench 0 xtal ref_clk xtal_buffer
cw_ref ref_clk 0 20f
vc_pd c_pd 0 0
rc_pd c_pd pd 1k
xnocg vdda 0 ref_clk ref_pfd rst rstb phi1 phi2 nocg
xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs bias
* Detector input and reset switch gates as loads of nocg
cld_ref_pfd ref_pfd 0 5f
cld_rst rst 0 10f
cld_rstb rstb 0 10f
* Bias outputs into diodes, as the pump and vccs take them
xld_cp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xld_ugb ib_ugb ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=58.32 ps=58.32
xld_vccs ib_vccs ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=7.25 as=10.875 pd=51.16 ps=76.74
.options method=trap trtol=1 klu
.control
set num_threads=1
set filetype=ascii
tran 50p {stop:.6e} {start:.6e} 500p
write bias.raw
quit
.endc
.end
"""


def settle_bias(env):
    """The bias cell and nocg alone, run until the bias cell's servo has settled.

    An operating point cannot find the switched-capacitor reference's steady state, and from it
    the servo and the pump's 11 pF on ib_cp take 2.4 to 2.8 us to settle. The servo does not
    depend on what ib_cp drives, so this small run settles it, and the loop runs start from its
    nodes with their operating point giving ib_cp. It ends on a whole number of reference
    periods, so that each loop run continues its reference, and it returns every node of the
    bias cell at that instant, which must repeat to STEADY_CHANGE over the last period, and the
    phase of ref_pfd within the period.
    """
    stop = BIAS_CYCLES * PERIOD
    text = BIAS_DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"], delay=REFERENCE_DELAY,
                            stop=stop, start=stop - 2 * PERIOD)
    spicerun.run(text, env["dir"], "bias")
    data = measure.read_ascii_raw(env["dir"] / "bias.raw")
    time = data["time"]
    if not np.isclose(time[-1], stop, rtol=0, atol=1e-15):
        raise measure.MeasurementError(f"the bias settling run ends at {time[-1]:.6e} s, not {stop:.6e} s")
    state, moving = {}, []
    for name, values in data.items():
        if not name.startswith("v(xbias."):
            continue
        change = values[-1] - np.interp(stop - PERIOD, time, values)
        if abs(change) > STEADY_CHANGE:
            moving.append(f"{name} {change * 1e3:+.2f} mV")
        state["xcore." + name[2:-1]] = float(values[-1])
    if moving:
        raise measure.MeasurementError(f"the bias cell has not settled after {BIAS_CYCLES} cycles: {', '.join(moving)}")
    reference = measure.crossings(time, data["v(ref_pfd)"], env["vdd"] / 2, "rise")
    if len(reference) < 2:
        raise measure.MeasurementError("the bias settling run shows no ref_pfd edges in its last periods")
    return {"state": state, "reference": phase_of(reference)}


def standin_delay(vdd, duty, sharp=150.0, shaping=100e-12):
    """Time from a whole cycle of the stand-in's phase to its fb_clk crossing vdd / 2.

    The edge of the tanh is filtered by the 10 ohm and 10 pF of loop_oscillator.spice, and the
    1 kohm into the detector's gates adds a few picoseconds more, which this leaves out.
    """
    rate = TARGET / DIVIDE
    step = 0.1e-12
    time = np.arange(-PERIOD / 4, PERIOD / 4, step)
    drive = vdd / 2 * (1 + np.tanh(sharp * (np.cos(2 * np.pi * (time * rate - duty / 2)) - np.cos(np.pi * duty))))
    shaped = np.empty_like(drive)
    shaped[0] = drive[0]
    decay = math.exp(-step / shaping)
    for index in range(1, len(drive)):
        shaped[index] = drive[index] + (shaped[index - 1] - drive[index]) * decay
    crossing = measure.crossings(time, shaped, vdd / 2, "rise")
    if len(crossing) != 1:
        raise measure.MeasurementError(f"the stand-in's edge crosses {len(crossing)} times")
    return float(crossing[0])


# Settling run

def settling_run(env, codes, preset, fit, bias):
    """The loop with the stand-in from the lag step until it has settled.

    The stand-in's phase at the start is set so that fb_clk lags ref_pfd by STEP at the first
    comparison, SETTLE_LEAD periods in, from the phase of ref_pfd in the bias settling run.
    """
    vdd = env["vdd"]
    codes = settle_codes(codes)
    reference = bias["reference"] + SETTLE_LEAD * PERIOD
    wanted = reference + STEP

    # Move the stand-in's phase so that its edge falls at the wanted time
    feedback_rate = TARGET / DIVIDE
    delay = standin_delay(vdd, standin_parameters(fit, preset)["duty"])
    start_phase = (-(wanted - delay) * feedback_rate) % 1.0
    enable_at = reference - PERIOD / 2
    release_at = enable_at - 5e-9
    stop = reference + (SETTLE_CYCLES + 0.5) * PERIOD
    state_path = env["dir"] / "state_settle.spice"
    write_state(state_path, {**bias["state"], "vctrl": preset, "vint": preset, "xstandin.phase": start_phase})
    parameters = {**codes, **standin_parameters(fit, preset), "ref_high_at_start": 0, "t_ref": REFERENCE_DELAY,
                  "t_release": release_at, "t_enable": enable_at, "t_stop": stop}
    progress(f"settling run: stand-in delay {delay * 1e12:.0f} ps, first comparison at {reference * 1e9:.3f} ns, "
             f"{SETTLE_CYCLES} cycles")
    spicerun.run(render(env, SETTLE_DECK, parameters, state_path), env["dir"], "settle")
    data = measure.read_wrdata(env["dir"] / "waves.txt", SETTLE_VECTORS)
    (env["dir"] / "waves.txt").rename(env["dir"] / "settle_waves.txt")
    reference_edges = edges(data, "v(xcore.ref_pfd)", vdd)
    reference_edges = reference_edges[reference_edges > enable_at]
    errors = measure.phase_errors(reference_edges, edges(data, "v(fb_clk)", vdd))
    if len(errors) < SETTLE_CYCLES:
        raise measure.MeasurementError(f"the settling run measured {len(errors)} cycles, not {SETTLE_CYCLES}")
    time = data["time"]
    last = time >= time[-1] - PERIOD
    released = float(np.interp(release_at, time, data["v(vctrl)"]))
    return {
        "errors": errors,
        "reference": reference_edges[:len(errors)],
        "vctrl": [float(np.interp(edge, time, data["v(vctrl)"])) for edge in reference_edges[:len(errors)]],
        "vint_end": float(np.mean(data["v(vint)"][last])),
        "vctrl_end": float(np.mean(data["v(vctrl)"][last])),
        "offset": standin_frequency(fit, preset, released) - TARGET,
    }


# Transistor run

def run_loop(env, name, parameters, state):
    spicerun.run(render(env, DECK, parameters, state), env["dir"], name)
    data = measure.read_wrdata(env["dir"] / "waves.txt", VECTORS)
    (env["dir"] / "waves.txt").rename(env["dir"] / f"{name}_waves.txt")
    return data


def whole_cycles_frequency(outputs, start, end=math.inf):
    """Output frequency over the last whole divider cycles between start and end."""
    outputs = np.asarray(outputs, dtype=float)
    inside = outputs[(outputs > start) & (outputs <= end)]
    periods = (len(inside) - 1) // DIVIDE * DIVIDE
    if periods < DIVIDE:
        raise measure.MeasurementError(f"{len(inside)} output edges from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                                       f"fewer than one divider cycle")
    return periods / (inside[-1] - inside[-1 - periods])


def free_run(env, parameters, state):
    """Feedback edge of the free-running whole core after FREE_START, the last ref_pfd edge, the
    core's frequency and the output cycles for which fb_clk is low."""
    data = run_loop(env, "free", {**parameters, "t_stop": PROBE_STOP, "t_release": 2 * PROBE_STOP,
                                  "t_enable": 2 * PROBE_STOP}, state)
    vdd = env["vdd"]
    feedback = edges(data, "v(fb_clk)", vdd)
    reference = edges(data, "v(xcore.ref_pfd)", vdd)
    outputs = edges(data, "v(clk_vco)", vdd)
    after = feedback[feedback > FREE_START]
    if len(after) == 0 or len(reference) == 0:
        raise measure.MeasurementError("no feedback or ref_pfd edge in the free-running run")
    earlier = feedback[feedback < after[0]]
    if len(earlier) and earlier[-1] > after[0] - STEP - 0.6 * PERIOD:
        raise measure.MeasurementError(f"the free-running divider gives fb_clk edges at {earlier[-1] * 1e9:.3f} and "
                                       f"{after[0] * 1e9:.3f} ns, too close for the detector to be enabled between")
    falls = measure.crossings(data["time"], data["v(fb_clk)"], vdd / 2, "fall")
    lows = [fall for fall in falls if fall < after[0]]
    frequency = whole_cycles_frequency(outputs, FREQUENCY_FROM)
    low_cycles = (after[0] - lows[-1]) * frequency if lows else math.nan
    return after[0], reference[-1], frequency, low_cycles


def transistor_cycles(errors):
    """Reference cycles that the transistor run needs: its last LAST_CYCLES + 1 comparisons must
    keep within COUNT_SPREAD of half an output period of their mean, judged on the settling run."""
    errors = np.asarray(errors, dtype=float)
    limit = COUNT_SPREAD / (2 * TARGET)
    for first in range(len(errors) - LAST_CYCLES):
        window = errors[first:first + LAST_CYCLES + 1]
        if np.max(np.abs(window - np.mean(window))) < limit:
            return max(first + LAST_CYCLES + 1, LAST_CYCLES + 1)
    raise measure.MeasurementError("the settling run never keeps its errors within the count windows")


def transistor_run(env, codes, state, vint_start, fit, cycles, clock):
    """The whole core on transistors from the lock point with the lag step.

    A free run finds the feedback edge and the core's frequency at vint_start, which is moved
    by that frequency's error so that the run starts at the transistors' own lock point. The
    model starts from the free run's frequency carried to the new start along the stand-in's
    curve. The run's own clk_vco before the release is printed beside it but not used: vctrl
    sits 1 to 3 mV above vint after each reset by an amount that differs from run to run, and
    it read +819 and -400 ppm in two runs from one start at ff_cold, while the transistor
    response after the release followed the model best when started between 0 and 300 ppm
    (runs h_model/base_loop_ff and new_loop_ff, extracted pump).
    """
    gain = fit["gain"]
    vdd = env["vdd"]
    (env["dir"] / "clkbuf_16.spice").write_text("* Output load cell\n" + spicerun.kit_cell("sky130_fd_sc_hd__clkbuf_16"))
    state_path = env["dir"] / "state_transistor.spice"
    write_state(state_path, {**RING_START, **state, "vctrl": vint_start, "vint": vint_start})
    parameters = {**codes, "v_preset": vint_start, "ref_high_at_start": 0, "t_ref": REFERENCE_DELAY}
    feedback_edge, reference_edge, frequency, low_cycles = free_run(env, parameters, state_path)
    offset = frequency - TARGET
    progress(f"whole core free-running at {frequency / 1e6:.4f} MHz, {offset / TARGET * 1e6:+.0f} ppm from the "
             f"target, fb_clk low for {low_cycles:.2f} output cycles ({clock})")

    # Move the start by the core's own frequency error, and the feedback edge with it
    start = vint_start - offset / gain
    feedback_edge *= frequency / TARGET
    write_state(state_path, {**RING_START, **state, "vctrl": start, "vint": start})
    parameters["v_preset"] = start

    # Place the reference so that the feedback lags by the step at the first comparison
    wanted = feedback_edge - STEP
    shift = (wanted - reference_edge) % PERIOD
    delay = (REFERENCE_DELAY + shift) % PERIOD
    enable_at = wanted - PERIOD / 2
    release_at = enable_at - 5e-9
    stop = wanted + cycles * PERIOD + 5e-9
    high = 1 if delay > PERIOD / 2 else 0
    progress(f"transistor run from vint {start:.4f} V: feedback edge expected at {feedback_edge * 1e9:.3f} ns, "
             f"{cycles} cycles")
    data = run_loop(env, "transistor", {**parameters, "ref_high_at_start": high,
                                        "t_ref": delay - high * PERIOD / 2, "t_release": release_at,
                                        "t_enable": enable_at, "t_stop": stop}, state_path)
    reference = edges(data, "v(xcore.ref_pfd)", vdd)
    reference = reference[reference > enable_at]
    errors = measure.phase_errors(reference, edges(data, "v(fb_clk)", vdd))
    if len(errors) < cycles:
        raise measure.MeasurementError(f"the transistor run measured {len(errors)} cycles, not {cycles}")
    crystal = edges(data, "v(ref_clk)", vdd)
    outputs = edges(data, "v(clk_vco)", vdd)
    shift = start - vint_start
    start_offset = offset + gain * shift + fit["curve"] * shift ** 2
    own = whole_cycles_frequency(outputs, FREQUENCY_FROM, release_at) - TARGET
    progress(f"transistor run starts at {start_offset / TARGET * 1e6:+.1f} ppm from the target by the free run; its "
             f"own clk_vco reads {own / TARGET * 1e6:+.0f} ppm before the release ({clock})")
    return {
        "errors": errors,
        "reference": reference[:len(errors)],
        "vctrl": [float(data["v(vctrl)"][data["time"] <= edge][-1]) for edge in reference[:len(errors)]],
        "counts": stepfit.centred_counts(crystal[-LAST_CYCLES - 1:], outputs),
        "power": vdd * measure.average(data["time"], -data["i(vdd_core)"], crystal[-LAST_CYCLES - 1], crystal[-1]),
        "offset": start_offset,
        "own_offset": own,
        "start": start,
    }


# Model

def model_side(env, folder, executable):
    """Characterisation at the corner and the model's calibration at N = 16."""
    # The loop runs at kv = 2 alone, so the other codes' ratios are not measured
    params = characterise.characterise(env, folder / "characterise", 1, kv_points=False,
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


def compare(env, model, band, icp, run, name, least):
    """Model's response to the same step with the same codes, and the fitted loop gains."""
    errors = run["errors"]
    start = model_vctrl(model["params"], band, CODES["kv"], TARGET)
    response = modelrun.step_response(model["executable"], env["dir"] / f"model_{name}", model["path"], DIVIDE,
                                      band, icp, CODES["kv"], CODES["cint_sel"], start, float(errors[0]),
                                      len(errors), frequency_offset=run["offset"])
    if len(response["errors"]) < len(errors):
        raise measure.MeasurementError(f"the model gave {len(response['errors'])} cycles for {len(errors)}")
    fits = {side: stepfit.fit(values, least) for side, values in (("run", errors), ("model", response["errors"]))}
    for side, result in fits.items():
        progress(f"{name} {side} fit: gain {result['gain']:.4f}, zero {result['zero']:.4f}, drift "
                 f"{result['drift'] * 1e12:+.2f} ps a cycle, offset {result['offset'] * 1e12:+.2f} ps, "
                 f"rms {result['rms'] * 1e12:.2f} ps")
    dampings = {side: stepfit.damping(result["gain"], result["zero"]) for side, result in fits.items()}
    damping_pct = stepfit.damping_error_pct(fits["model"], fits["run"])
    progress(f"{name} damping: run {dampings['run']:.3f}, model {dampings['model']:.3f}, difference "
             f"{damping_pct:.1f}%")
    return {"response": response,
            "step_pct": stepfit.step_difference_pct(response["errors"], errors, errors[0], least),
            "gain_pct": stepfit.gain_error_pct(fits["model"], fits["run"]),
            "damping": dampings, "damping_pct": damping_pct}


def write_csv(path, run, model=None):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["cycle", "time_ns", "phase_error_ps", "vctrl_v"]
        if model is not None:
            header += ["model_error_ps", "model_vctrl_v"]
        writer.writerow(header)
        for cycle, (edge, error, level) in enumerate(zip(run["reference"], run["errors"], run["vctrl"])):
            row = [cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.2f}", f"{level:.5f}"]
            if model is not None:
                inside = cycle < len(model["errors"])
                row += [f"{model['errors'][cycle] * 1e12:.2f}" if inside else "",
                        f"{model['vctrl'][cycle]:.5f}" if inside else ""]
            writer.writerow(row)


# Bench

def main(argv=None, **overrides):
    env = spicerun.bench_environment(argv)
    env.update(overrides)
    clock = Clock()
    progress(f"loop bench at {env['corner']}, vdd = {env['vdd']} V, N = {DIVIDE}, run folder {env['dir']}")
    executable = modelrun.build(env["dir"] / "model" / "build")
    model = model_side(env, env["dir"] / "model", executable)
    progress(f"model built and characterised ({clock})")

    # Take band, pump code and preset from the oscillator table, and fit the stand-in to it
    chosen = codes_from_table(model["params"])
    band, icp, preset, gain = (chosen[key] for key in ("band", "icp", "preset", "gain"))
    fit = standin_fit(chosen["samples"], preset)
    codes = code_bits(band, icp, CODES["kv"], CODES["cint_sel"])
    progress(f"codes band {band}, icp {icp}, kv {CODES['kv']}, cint_sel {CODES['cint_sel']}; stand-in "
             f"{fit['f_preset'] / 1e6:.3f} MHz at {preset:.4f} V, {fit['gain'] / 1e6:.1f} MHz/V, curvature "
             f"{fit['curve'] / 1e6:.1f} MHz/V2 ({clock})")

    # Settle the bias, then the loop with the stand-in, then the whole core on transistors
    bias = settle_bias(env)
    progress(f"bias cell settled: {len(bias['state'])} nodes carried, ref_pfd at {bias['reference'] * 1e9:.3f} ns "
             f"in the period ({clock})")
    settle = settling_run(env, codes, preset, fit, bias)
    progress(f"settling run done: vctrl {settle['vctrl_end']:.4f} V, vint {settle['vint_end']:.4f} V at the end "
             f"({clock})")
    cycles = transistor_cycles(settle["errors"])
    transistor = transistor_run(env, codes, bias["state"], settle["vint_end"], fit, cycles, clock)

    # Compare the model with both runs
    calibration = model["calibration"]
    if calibration["cal_fail"] or (calibration["band"], calibration["icp"]) != (band, icp):
        progress(f"note: the model's calibration keeps band {calibration['band']}, icp {calibration['icp']}, "
                 f"cal_fail {int(calibration['cal_fail'])}; the comparison uses the transistor codes")
    settle_model = compare(env, model, band, icp, settle, "settle", stepfit.LEAST_CYCLES)
    transistor_model = compare(env, model, band, icp, transistor, "transistor", stepfit.SHORT_CYCLES)
    write_csv(env["dir"] / "lock.csv", settle, settle_model["response"])
    write_csv(env["dir"] / "transistor_lock.csv", transistor, transistor_model["response"])
    for name, run, compared in (("settling", settle, settle_model), ("transistor", transistor, transistor_model)):
        step = 5 if name == "settling" else 1
        for cycle in range(0, len(run["errors"]), step):
            progress(f"{name} run cycle {cycle}: phase error {run['errors'][cycle] * 1e12:8.1f} ps, model "
                     f"{compared['response']['errors'][cycle] * 1e12:8.1f} ps, vctrl {run['vctrl'][cycle]:.4f} V")

    # Figures, each from the run that the specification gives it
    settle_errors, errors = settle["errors"], transistor["errors"]
    progress(f"settling run (stand-in oscillator and divider, run folder {env['dir']}, files settle.*): "
             "settled_error_ps, settle_initial_error_ps, and the settle_ comparison figures")
    progress("transistor run (every block on transistors, files transistor.*): initial_error_ps, count_error, "
             "correction_sign, power_mw, and the transistor_ comparison figures")
    measure.print_figure("initial_error_ps", errors[0] * 1e12)
    measure.print_figure("settle_initial_error_ps", settle_errors[0] * 1e12)
    measure.print_figure("settled_error_ps", measure.largest_magnitude(settle_errors[-LAST_CYCLES:]) * 1e12)
    measure.print_figure("count_error", measure.largest_magnitude(transistor["counts"] - DIVIDE))
    measure.print_figure("correction_sign", measure.correction_sign(errors))
    measure.print_figure("power_mw", transistor["power"] * 1e3)
    measure.print_figure("transistor_start_ppm", transistor["offset"] / TARGET * 1e6)
    measure.print_figure("transistor_release_ppm", transistor["own_offset"] / TARGET * 1e6)
    measure.print_figure("settle_step_error_pct", settle_model["step_pct"])
    measure.print_figure("transistor_step_error_pct", transistor_model["step_pct"])
    measure.print_figure("step_error_pct", max(settle_model["step_pct"], transistor_model["step_pct"]))
    measure.print_figure("settle_loop_gain_error_pct", settle_model["gain_pct"])
    measure.print_figure("transistor_loop_gain_error_pct", transistor_model["gain_pct"])
    measure.print_figure("loop_gain_error_pct", max(settle_model["gain_pct"], transistor_model["gain_pct"]))
    for name, compared in (("settle", settle_model), ("transistor", transistor_model)):
        measure.print_figure(f"{name}_damping_run", compared["damping"]["run"])
        measure.print_figure(f"{name}_damping_model", compared["damping"]["model"])
        measure.print_figure(f"{name}_damping_error_pct", compared["damping_pct"])
    measure.print_figure("damping_error_pct", max(settle_model["damping_pct"], transistor_model["damping_pct"]))
    progress(f"band {band}, icp {icp}, preset {preset:.4f} V, transistor run from {transistor['start']:.4f} V, "
             f"{len(errors)} cycles ({clock})")
    return settle_errors, errors


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, modelrun.ModelError,
            characterise.CharacterisationError, loopmodel.LoopError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
