#!/usr/bin/env python3
"""Output gate and bypass bench."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

REF_PERIOD = 20e-9
REF_START = 5e-9
# 16.1 oscillator cycles a reference period walk the reference phase across a whole
# oscillator period every ten reference periods
OSC_RATIO = 16.1
CONTROL_DELAYS = (0.2e-9, 1.0e-9)
CONTROL_EDGE = 100e-12
REF_EDGE = 100e-12
PHASE_EDGE = 150e-12
SOURCE_RESISTANCE = 1e3
REF_RESISTANCE = 200
LIMIT_PULSE = 0.5e-9
RAIL_BAND = 0.1
# A bypassed clk_out edge follows its ref_clk edge by the receiver, gate, select and driver
LAG_RANGE = (0.0, 2.0e-9)
MAX_STEP = 25e-12

# Sweep schedule in reference periods: control changes as (period, signal, level), the
# oscillator frequency plan as (period, frequency) and the bypass windows as (name, first
# period, end period)
SWEEP_PERIODS = 24
SWEEP_CONTROLS = (
    [(period, "out_en", period % 2) for period in range(1, 7)]
    + [(7, "bypass", 1), (11, "bypass", 0), (11, "out_en", 1)]
    + [item for pair in range(2)
       for item in ((13 + 3 * pair, "bypass", 1), (15 + 3 * pair, "bypass", 0))]
    + [(19, "bypass", 1), (21, "out_en", 0), (23, "out_en", 1)]
)
SWEEP_PLAN = ((0, OSC_RATIO / REF_PERIOD), (21, 600e6), (22, 1250e6), (23, OSC_RATIO / REF_PERIOD))
SWEEP_WINDOWS = (("cal_fail, oscillator running, out_en low", 9, 11),
                 ("recalibration at 0.6 and 1.25 GHz, out_en falling and rising", 21, 24))
SWEEP_SEGMENTS = (("out_en toggling, bypass low", 1, 7),
                  ("bypass toggling, out_en low", 7, 11),
                  ("bypass toggling, out_en high", 11, 19),
                  ("bypass held, recalibration", 19, 24))

# Ring runs: the oscillator stopped by pd with the oscillator path open or set. Each run has
# its controls, a start with the ring running or stopped, and its bypass window.
RING_BAND = 4
RING_VCTRL = 0.9
# The ring runs judge only which ref_clk edges reach clk_out, so their step is coarse
RING_STEP = 100e-12
RING_RUNS = {
    "disable": {
        "about": "out_en falls a period before pd, as through GATE to OFF",
        "controls": [(1, "out_en", 0), (2, "pd", 1), (2, "bypass", 1)],
        "initial": {"out_en": 1, "bypass": 0, "pd": 0}, "window": (4, 6)},
    "reset": {
        "about": "out_en falls and pd rises together, as at a reset while locked",
        "controls": [(1, "out_en", 0), (1, "pd", 1), (2, "bypass", 1)],
        "initial": {"out_en": 1, "bypass": 0, "pd": 0}, "window": (5, 7)},
    "power_up": {
        "about": "ring stopped from the start, oscillator path holding 1",
        "controls": [(0, "bypass", 1)],
        "initial": {"out_en": 0, "bypass": 0, "pd": 1}, "window": (4, 6)},
}
# Oscillator path holding 1 in masters and slaves alike, whatever level co stops at
HELD_SET = {"fo1_m": 0, "fo1_qm": 1, "fo1_s": 0, "sync_osc": 1,
            "fo2_m": 0, "fo2_qm": 1, "fo2_s": 0, "gate_osc": 1}


class Failure(Exception):
    """A bypass check that did not pass."""


def progress(text):
    print(f"# {text}", flush=True)


# Schedule

def ref_edge(period):
    return REF_START + period * REF_PERIOD


def control_delay(period):
    """Delay of a control change after its ref_clk edge, spread over the controller's range."""
    low, high = CONTROL_DELAYS
    return low + (high - low) * ((period * 0.6180339887) % 1.0)


def control_levels(controls, names):
    """Transitions (time, level) of each control."""
    changes = {name: [] for name in names}
    for period, name, level in sorted(controls):
        changes[name].append((ref_edge(period) + control_delay(period), level))
    return changes


def phase_edges(plan, stop, offset):
    """Transitions (time, level) of one ring phase that lags ph0 by offset cycles.

    plan holds (start time, frequency) pairs in order. The phase runs on without a jump
    across each change of frequency.
    """
    edges = []
    phase = 0.0
    for index, (start, frequency) in enumerate(plan):
        end = plan[index + 1][0] if index + 1 < len(plan) else stop
        count = int(np.ceil(2 * (phase - offset)))
        while True:
            time = start + (offset + count / 2 - phase) / frequency
            if time >= end:
                break
            if time > 0:
                edges.append((time, 1 - count % 2))
            count += 1
        phase += frequency * (end - start)
    return edges


def phase_terms(plan, stop):
    """(start time, phase at start, frequency) of each part of a frequency plan up to stop."""
    terms = []
    phase = 0.0
    for index, (start, frequency) in enumerate(plan):
        end = plan[index + 1][0] if index + 1 < len(plan) else stop
        terms.append((start, phase, frequency))
        phase += frequency * (end - start)
    return terms


def phase_at(time, terms):
    """Oscillator phase in cycles at time, from phase_terms."""
    start, phase, frequency = [term for term in terms if term[0] <= time][-1]
    return phase + frequency * (time - start)


def phase_source(name, node, plan, stop, offset, vdd, edge):
    """A behavioural source for one ring phase, the same waveform as pwl() of phase_edges().

    The phase is high for the first half of each cycle after offset, with ramps of edge seconds
    centred on the crossings, and holds its first level until its first ramp. A behavioural
    source sets no breakpoints, where a PWL source adds steps at both corners of every ramp.
    """
    terms = phase_terms(plan, stop)
    edges = phase_edges(plan, stop, offset)
    initial = 1 - edges[0][1]
    phase = f"{terms[-1][1]:.12g}+{terms[-1][2]:.12g}*(t-{terms[-1][0]:.12g})"
    width = f"{edge * terms[-1][2]:.12g}"
    for index in range(len(terms) - 2, -1, -1):
        start, origin, frequency = terms[index]
        end = terms[index + 1][0]
        phase = f"(t<{end:.12g} ? {origin:.12g}+{frequency:.12g}*(t-{start:.12g}) : {phase})"
        width = f"(t<{end:.12g} ? {edge * frequency:.12g} : {width})"
    shifted = f"{name}_phase(t)-{offset:.12g}+{name}_width(t)/2"
    return "\n".join([
        f".func {name}_phase(t) {{{phase}}}",
        f".func {name}_width(t) {{{width}}}",
        f".func {name}_cycle(t) {{{shifted}-floor({shifted})}}",
        f"{name} {node} 0 v={{time<{edges[0][0] - edge / 2:.12g} ? {initial * vdd:g} : "
        f"{vdd:g}*ramp({name}_cycle(time), {name}_width(time))}}"])


def pwl(name, node, transitions, vdd, edge, initial=0):
    """A PWL voltage source with ramps of edge seconds, from (time, level) pairs."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, new in transitions:
        if new == level:
            continue
        start = max(time - edge / 2, points[-1][0] + edge / 100)
        points.append((start, level * vdd))
        points.append((start + edge, new * vdd))
        level = new
    body = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    lines = [f"{name} {node} 0 pwl("]
    words = body.split()
    for index in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[index:index + 12]))
    lines.append("+ )")
    return "\n".join(lines)


# Measurements

def pulse_widths(time, value, level, start, stop):
    """Widths of the whole high and low pulses between start and stop.

    A pulse counts when both of its crossings of level lie inside the span. Returns
    (highs, lows) as arrays of seconds.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError(f"no samples between {start:.4e} and {stop:.4e} s")
    rises = measure.crossings(time[inside], value[inside], level, "rise")
    falls = measure.crossings(time[inside], value[inside], level, "fall")
    edges = sorted([(edge, 1) for edge in rises] + [(edge, 0) for edge in falls])
    highs, lows = [], []
    for (first, kind), (second, other) in zip(edges[:-1], edges[1:]):
        if kind == other:
            raise measure.MeasurementError(f"two like crossings at {first:.4e} and {second:.4e} s")
        (highs if kind == 1 else lows).append(second - first)
    return np.array(highs), np.array(lows)


def runts(time, value, low, high, start, stop):
    """Widths of the excursions that leave one rail band and return without reaching the other.

    A high runt rises through low and falls back through low before it reaches high; a low runt
    is the mirror image. Returns (high runts, low runts) as arrays of seconds.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    found = {"high": [], "low": []}
    for name, level, other, sign in (("high", low, high, 1), ("low", high, low, -1)):
        leaves = measure.crossings(time[inside], value[inside], level, "rise" if sign > 0 else "fall")
        returns = measure.crossings(time[inside], value[inside], level, "fall" if sign > 0 else "rise")
        reaches = measure.crossings(time[inside], value[inside], other, "rise" if sign > 0 else "fall")
        for leave in leaves:
            later = returns[returns > leave]
            if len(later) == 0:
                break
            back = later[0]
            if not np.any((reaches > leave) & (reaches < back)):
                found[name].append(back - leave)
    return np.array(found["high"]), np.array(found["low"])


def follows(reference, output, start, stop, lag=LAG_RANGE):
    """Check that every output edge between start and stop follows one reference edge.

    Each reference edge in the span must have exactly one output edge within lag after it,
    and no other output edge may fall in the span, so no reference edge may lie within lag
    of stop. Raises Failure with the reason.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    wanted = reference[(reference >= start) & (reference < stop)]
    seen = output[(output >= start) & (output < stop)]
    if len(wanted) == 0:
        raise measure.MeasurementError(f"no reference edge between {start:.4e} and {stop:.4e} s")
    matched = 0
    for edge in wanted:
        near = seen[(seen > edge + lag[0]) & (seen <= edge + lag[1])]
        if len(near) != 1:
            raise Failure(f"{len(near)} clk_out edges after the ref_clk edge at {edge * 1e9:.2f} ns")
        matched += 1
    extra = len(seen) - matched
    if extra:
        raise Failure(f"{extra} clk_out edges that follow no ref_clk edge")
    return matched


def bypass_check(wave, half, name, start, stop):
    """One bypass window: both edges of clk_out follow ref_clk. Returns 1 on a failure."""
    time = wave["time"]
    try:
        counts = []
        for edge in ("rise", "fall"):
            reference = measure.crossings(time, wave["v(ref_clk)"], half, edge)
            output = measure.crossings(time, wave["v(clk_out)"], half, edge)
            counts.append(follows(reference, output, start, stop))
    except Failure as failure:
        progress(f"bypass check {name}: FAIL, {failure}")
        return 1
    progress(f"bypass check {name}: {counts[0]} rising and {counts[1]} falling edges follow ref_clk")
    return 0


# Decks

def loads(lines):
    """clk_out into a clkbuf_16 and 50 fF, clk_vco into the first divider cell."""
    lines.append(spicerun.kit_cell("sky130_fd_sc_hd__clkbuf_16"))
    lines.append("xdiv vdda 0 clk_vco div_p div_mod div_out div_mod_out dmc23")
    lines.append("cdiv div_out 0 5f")
    lines.append("xclkbuf clk_out 0 0 vdda vdda clk_out_buffered sky130_fd_sc_hd__clkbuf_16")
    lines.append("cout clk_out 0 50f")
    for name in ("div_p", "div_mod"):
        lines.append(f"rc_{name} {name} 0 1k")


def reference_clock(lines, vdd, stop):
    periods = int(np.ceil((stop - REF_START) / REF_PERIOD)) + 1
    lines.append(f"vref ref_src 0 pulse(0 {vdd} {REF_START - REF_EDGE / 2:.4e} {REF_EDGE:.3e} "
                 f"{REF_EDGE:.3e} {REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e} {periods})")
    lines.append(f"rref ref_src ref_clk {REF_RESISTANCE}")


def controls(lines, vdd, changes, initial=None):
    for name, transitions in changes.items():
        start = (initial or {}).get(name, 0)
        lines.append(pwl(f"vc_{name}", f"c_{name}", transitions, vdd, CONTROL_EDGE, start))
        lines.append(f"rc_{name} c_{name} {name} {SOURCE_RESISTANCE:g}")


def control_section(stop, data, columns, step=MAX_STEP):
    # KLU gave the same pulse widths within 0.001 ps as the default sparse solver, in 79 to 87% of
    # the CPU (scratch runs h_cpu/gate_klu, tt)
    return [".control", "set num_threads=1", "option method=trap", "option klu",
            f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {data} " + " ".join(columns), ".endc", ".end"]


def sweep_deck(env, data):
    """obuf driven by bench phase and clock sources, with its loads."""
    vdd = env["vdd"]
    stop = ref_edge(SWEEP_PERIODS)
    lines = ["* Output gate sweep", f".include {env['header']}", f".include {env['netlist']}"]
    lines.append(f"vdda vdda 0 {vdd}")

    # Drive the ring phases, ph2 a third and ph1 two thirds of a cycle behind ph0
    plan = [(ref_edge(period) if period else 0.0, frequency) for period, frequency in SWEEP_PLAN]
    lines.append(".func ramp(cycle, width) {cycle < width ? cycle/width : (cycle < 0.5 ? 1 : "
                 "(cycle < 0.5+width ? 1-(cycle-0.5)/width : 0))}")
    for name, offset in (("ph0", 0.0), ("ph1", 2 / 3), ("ph2", 1 / 3)):
        lines.append(phase_source(f"b{name}", f"{name}_src", plan, stop, offset, vdd, PHASE_EDGE))
        lines.append(f"r{name} {name}_src {name} {SOURCE_RESISTANCE:g}")
        lines.append(f"c{name} {name} 0 40f")

    reference_clock(lines, vdd, stop)
    controls(lines, vdd, control_levels(SWEEP_CONTROLS, ("out_en", "bypass")))
    lines.append("xobuf vdda 0 ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco obuf")
    loads(lines)

    columns = ["v(clk_out)", "v(ref_clk)", "v(out_en)", "v(bypass)", "v(ph0)", "v(xobuf.co)",
               "v(xobuf.gate_osc)", "v(xobuf.gate_ref)"]
    lines += control_section(stop, data, columns)
    return "\n".join(lines) + "\n", columns, stop


def ring_deck(env, run, data):
    """Bias, vccs, ring and obuf with its loads, pd and the enables from bench sources."""
    vdd = env["vdd"]
    stop = ref_edge(run["window"][1])
    lines = ["* Output gate with the ring stopped", f".include {env['header']}",
             f".include {env['netlist']}", f"vdda vdda 0 {vdd}"]

    # Hold the static controls and the control voltage
    levels = {"phi1": 0, "phi2": 0, "kv0": 0, "kv1": 1}
    levels.update({f"band{bit}": (RING_BAND >> bit) & 1 for bit in range(3)})
    for name, level in levels.items():
        lines.append(f"vc_{name} c_{name} 0 {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} {SOURCE_RESISTANCE:g}")
    lines.append(f"vctl vctrl 0 {RING_VCTRL}")

    # Add the bias cell with its other outputs loaded, the vccs and the ring
    lines.append("xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs bias")
    for pin in ("ib_cp", "ib_ugb"):
        lines.append(f"xld_{pin} {pin} {pin} vdda vdda sky130_fd_pr__pfet_01v8 "
                     "w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines.append("xvccs vdda 0 vctrl kv0 kv1 ib_vccs pd vbp vbn vccs")
    lines.append("xring vdda 0 vbp vbn band0 band1 band2 ph0 ph1 ph2 ring")

    reference_clock(lines, vdd, stop)
    controls(lines, vdd, control_levels(run["controls"], ("out_en", "bypass", "pd")), run["initial"])
    lines.append("xobuf vdda 0 ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco obuf")
    loads(lines)

    # Start the ring away from its balanced point, or hold the oscillator path set
    if run["initial"]["pd"]:
        lines.append(".ic " + " ".join(f"v(xobuf.{node})={level * vdd:g}"
                                       for node, level in HELD_SET.items()))
    else:
        lines.append(f".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0")
    columns = ["v(clk_out)", "v(ref_clk)", "v(out_en)", "v(bypass)", "v(pd)", "v(ph0)",
               "v(ph1)", "v(ph2)", "v(xobuf.co)", "v(xobuf.gate_osc)", "v(xobuf.gate_ref)"]
    lines += control_section(stop, data, columns, RING_STEP)
    return "\n".join(lines) + "\n", columns, stop


# Runs

def run_sweep(env, folder):
    """Shortest pulses on clk_out and the bypass windows of the sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "sweep.dat"
    deck, columns, stop = sweep_deck(env, data)
    spicerun.run(deck, folder, "sweep")
    wave = measure.read_wrdata(data, columns)
    half = env["vdd"] / 2
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise measure.MeasurementError(f"sweep stopped at {time[-1]:.4e} s")

    # Report the duty of co before the first enable
    first = min(period for period, _, _ in SWEEP_CONTROLS)
    inside = (time >= ref_edge(first) - REF_PERIOD) & (time <= ref_edge(first))
    duty = measure.duty_cycle(measure.crossings(time[inside], wave["v(xobuf.co)"][inside], half, "rise"),
                              measure.crossings(time[inside], wave["v(xobuf.co)"][inside], half, "fall"))
    progress(f"sweep: co duty {duty:.2f} % before the first enable")

    results = {"highs": [], "lows": []}
    for name, first, end in SWEEP_SEGMENTS:
        highs, lows = pulse_widths(time, wave["v(clk_out)"], half, ref_edge(first), ref_edge(end))
        if len(highs) == 0 or len(lows) == 0:
            raise measure.MeasurementError(f"{name}: clk_out shows no whole pulse")
        short = np.count_nonzero(np.concatenate((highs, lows)) < LIMIT_PULSE)
        progress(f"sweep, {name}: {len(highs)} high pulses, shortest high "
                 f"{highs.min() * 1e9:.3f} ns, low {lows.min() * 1e9:.3f} ns, {short} under 0.5 ns")

        # Count partial swings as pulses too, at the width where they leave the rail band
        high_runts, low_runts = runts(time, wave["v(clk_out)"], RAIL_BAND * env["vdd"],
                                      (1 - RAIL_BAND) * env["vdd"], ref_edge(first), ref_edge(end))
        if len(high_runts) or len(low_runts):
            progress(f"sweep, {name}: {len(high_runts)} high and {len(low_runts)} low partial swings")
            highs = np.concatenate((highs, high_runts))
            lows = np.concatenate((lows, low_runts))
        results["highs"].append(highs)
        results["lows"].append(lows)

    failures = 0
    for name, first, end in SWEEP_WINDOWS:
        failures += bypass_check(wave, half, name, ref_edge(first) - 1e-9, ref_edge(end) - 1e-9)
    results["failures"] = failures
    results["checks"] = len(SWEEP_WINDOWS)
    return results


def run_ring(env, folder, name):
    """One ring run and its bypass window. Returns 1 when the check fails."""
    run = RING_RUNS[name]
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.dat"
    deck, columns, stop = ring_deck(env, run, data)
    spicerun.run(deck, folder, name)
    wave = measure.read_wrdata(data, columns)
    if wave["time"][-1] < stop * 0.999:
        raise measure.MeasurementError(f"{name} stopped at {wave['time'][-1]:.4e} s")
    half = env["vdd"] / 2

    # Check that the ring ran before pd, or that the held state took
    if not run["initial"]["pd"]:
        end = min(ref_edge(period) for period, signal, _ in run["controls"] if signal == "pd")
        cycles = len(measure.crossings(wave["time"][wave["time"] < end],
                                       wave["v(xobuf.co)"][wave["time"] < end], half, "rise"))
        if cycles < 10:
            raise measure.MeasurementError(f"{name}: the ring ran only {cycles} cycles before pd")
    else:
        # The release on ref_clk acts in the first low half of ref_clk, so the held state is
        # read at the start
        held = wave["v(xobuf.gate_osc)"][0]
        cycles = len(measure.crossings(wave["time"], wave["v(xobuf.co)"], half, "rise"))
        if held < 0.9 * env["vdd"] or cycles:
            raise measure.MeasurementError(f"{name}: gate_osc at {held:.2f} V and {cycles} cycles "
                                           "of co, so the held state was not made")
    first, end = run["window"]
    level = wave["v(xobuf.gate_osc)"][wave["time"] >= ref_edge(first) - 1e-9][0]
    progress(f"{name}: {run['about']}, gate_osc at {level:.2f} V when the window opens")
    return bypass_check(wave, half, name, ref_edge(first) - 1e-9, ref_edge(end) - 1e-9)


def main():
    env = spicerun.bench_environment()
    oscillator.check_netlist(env["netlist"])
    folder = env["dir"]
    progress(f"gate bench at {env['corner']}, vdd = {env['vdd']} V, run folder {folder}")

    # Run the sweep and the ring runs one after another
    sweep = run_sweep(env, folder / "sweep")
    failures = sweep["failures"] + sum(run_ring(env, folder / name, name) for name in RING_RUNS)
    checks = sweep["checks"] + len(RING_RUNS)
    progress(f"{checks} bypass checks ran, {failures} failed")
    highs = np.concatenate(sweep["highs"])
    lows = np.concatenate(sweep["lows"])

    measure.print_figure("min_pulse_ns", min(highs.min(), lows.min()) * 1e9)
    measure.print_figure("min_high_ns", highs.min() * 1e9)
    measure.print_figure("min_low_ns", lows.min() * 1e9)
    measure.print_figure("bypass_failures", failures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, OSError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
