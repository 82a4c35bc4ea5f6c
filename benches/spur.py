#!/usr/bin/env python3
"""Reference spur bench of the detector, pump and filter in lock."""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import pump  # noqa: E402
import ripple  # noqa: E402
import spicerun  # noqa: E402

F_REF = loop.F_REF
PERIOD = loop.PERIOD
EDGE = 100e-12
GAIN_STEP = 0.02
WORKERS = 1

# Run lengths in reference cycles
# From the operating point the servo of the bias cell starts with its gate at vdda. With the
# whole bench it settles in some 90 cycles at tt, but ib_cp and the pump's mirrors are still
# 3 mV off after 110 (run h_spurnoise/scratch_tt, schematic except the extracted pump). The bias
# cell therefore settles alone in a short run, whose last state starts every later run, and the
# pump's operating point is then already its running one. Alone it is still 0.5 mV off after
# 100 cycles at ss_hot (run h_spurnoise/bc_ss).
BIAS_CYCLES = 150
START_CYCLES = 4
SEARCH_SETTLE = 1
LOCK_SETTLE = 2
LOCK_CYCLES = 3
LEAK_SETTLE = 10
LEAK_CYCLES = 5

# A lock run stops this long after its last measured cycle
LOCK_TAIL = 1e-9

# Windows of the spur's parts
# A switch counts as driven while its control is more than 5% of vdda from rest, well clear of
# the 36 mV that other edges couple onto rst and the 22 mV onto dn (runs s_spur_tt2,
# s_spur_ss_hot and s_spur_ff_cold, schematic except the extracted pump). A window runs on for
# SETTLE after its drive ends, or up to the next window, so that the ringing of vctrl after the
# reset gate opens stays with the reset. SETTLE is the least gap that the nocg keeps between the
# end of rst and ref_pfd.
DRIVE_LEVEL = 0.05
SETTLE = 1e-9

# With vctrl and vint held, the zero lay 35 to 43 ps before the skew at every corner (runs
# h_spurnoise/spur_v3_tt, spur_v3_ss_hot and spur_v3_ff_cold, schematic except the extracted
# pump), so two phases bracket it and the lock runs place it exactly.
SEARCH_PHASES = (-100e-12, 50e-12)
LOCK_OFFSETS = (-30e-12, 30e-12)
WINDOW_OFFSET = 12e-9
GRID_STEP = 20e-12
GRID_SPAN = 2e-9

BLOCKS = {
    "bias": "pd phi1 phi2 ib_cp ib_ugb ib_vccs",
    "nocg": "ref_clk ref_pfd rst rstb phi1 phi2",
    "pfd": "ref_pfd fb_clk en up upb dn dnb",
    "pump": "up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint",
    "cint": "vint cint_sel",
    "vset": "pre_en pre_sel0 pre_sel1 vctrl vint",
    "vccs": "vctrl kv0 kv1 ib_vccs pd vbp vbn",
}
STATIC_LEVELS = {"pd": 0, "pre_en": 0, "pre_sel0": 0, "pre_sel1": 0, "cint_sel": 0,
                 "kv0": oscillator.KV_DEFAULT & 1, "kv1": oscillator.KV_DEFAULT >> 1}


def progress(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_note():
    return f"({cpu_seconds() / 60:.1f} min CPU)"


def feedback_source(phases, vdd):
    """pwl() of the feedback source with one falling edge a cycle, phases[cycle] late."""
    points = [(0.0, vdd)]
    for cycle, phase in enumerate(phases):
        fall = cycle * PERIOD + phase
        if fall <= 0:
            raise measure.MeasurementError(f"a feedback edge {phase * 1e12:.0f} ps late falls before the first reference edge")
        rise = fall + PERIOD / 2
        points += [(fall, vdd), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    return pump.pwl(points)


def timing_grid(cycles, skew):
    """Breakpoints every GRID_STEP over the reset and the comparison of the given cycles.

    The edges of ref_pfd and the pump pulses come nanoseconds after the last source
    breakpoint, where ngspice would take its longest steps and blur the phase.
    """
    starts = [cycle * PERIOD + offset for cycle in cycles for offset in (0.0, skew - GRID_SPAN / 4)]
    points = [(0.0, 0.0)]
    value = 0.0
    for begin, end in ripple.merged_spans(starts, GRID_SPAN):
        for step in range(int(round((end - begin) / GRID_STEP)) + 1):
            value = 1.0 - value
            points.append((begin + step * GRID_STEP, value))
    return pump.pwl(points)


def bias_deck(env, cycles):
    """Reference clock, nocg and bias cell alone, the bias outputs into diode loads."""
    vdd, folder = env["vdd"], env["dir"]
    lines = ["* Spur bench, bias settling", f".include {env['header']}", f".include {env['netlist']}",
             pump.CLOCK_BUFFER, f"vdd vdda 0 {vdd}", "vss vssa 0 0",
             f"vrefsrc refsrc 0 pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "xrefbuf vdda vssa refsrc ref_clk clock_buffer", "cref ref_clk 0 20f",
             "vc_pd c_pd 0 0", "rc_pd c_pd pd 1k",
             f"xnocg vdda vssa {BLOCKS['nocg']} nocg", f"xbias vdda vssa {BLOCKS['bias']} bias"]
    for pin in ("ib_cp", "ib_ugb", "ib_vccs"):
        lines.append(f"xld_{pin} {pin} {pin} vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    stop = cycles * PERIOD
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran 10p {stop:.6e} {stop - PERIOD:.6e} 1n",
              "set filetype=ascii", f"write {folder / 'bias.raw'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_bias(env):
    """Node voltages of the bias cell at the end of its settling run, on a period boundary."""
    spicerun.run(bias_deck(env, BIAS_CYCLES), env["dir"], "bias")
    raw = measure.read_ascii_raw(env["dir"] / "bias.raw")
    if abs(raw["time"][-1] - BIAS_CYCLES * PERIOD) > 1e-12:
        raise measure.MeasurementError(f"the bias run ends at {raw['time'][-1]:.6e} s, not on a period")
    state = ripple.final_state(raw, ("xbias.",))
    (env["dir"] / "bias.raw").unlink()
    for node in ("xbias.gate_filt", "xbias.cp_mirror", "xbias.hold"):
        if node not in state:
            raise measure.MeasurementError(f"the bias run has no node {node}")
    progress("bias cell settled: " + ", ".join(f"{node} {state[node] * 1e3:.1f} mV"
                                               for node in ("xbias.gate_filt", "xbias.cp_mirror", "xbias.hold")))
    return state


def deck(env, mode, vlock, icp, phases, save_from, state=None, grid=None, tag=None, stop=None, cint_sel=0):
    """Transient deck of the reference side, detector, pump, filter and vccs input.

    mode is 'search' (vctrl and vint held by sources, their charge recorded), 'lock' (vctrl and
    vint free) or 'leak' (vctrl and vint held, pump idle, reset open).
    """
    vdd, folder = env["vdd"], env["dir"]
    lines = [f"* Spur bench, {mode} run", f".include {env['header']}", f".include {env['netlist']}",
             pump.CLOCK_BUFFER, f"vdd vdda 0 {vdd}", "vss vssa 0 0"]

    # Reference and feedback clocks through buffers
    lines.append(f"vrefsrc refsrc 0 pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})")
    lines.append("xrefbuf vdda vssa refsrc ref_clk clock_buffer")
    lines.append("cref ref_clk 0 20f")
    lines.append(f"vfbsrc fbsrc 0 {feedback_source(phases, vdd)}")
    lines.append("xfbbuf vdda vssa fbsrc fb_clk clock_buffer")
    lines.append("cfb fb_clk 0 10f")

    # Static controls through 1 kohm
    levels = dict(STATIC_LEVELS, en=0 if mode == "leak" else 1, cint_sel=cint_sel)
    for bit in range(3):
        levels[f"icp{bit}"] = (icp >> bit) & 1
    if mode == "leak":
        levels.update({"rst": 0, "rstb": 1})
    for name, level in levels.items():
        lines.append(f"vc_{name} c_{name} 0 {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} 1k")

    # Blocks
    for block, pins in BLOCKS.items():
        if mode == "leak" and block == "nocg":
            pins = pins.replace(" rst rstb ", " rst_idle rstb_idle ")
        lines.append(f"x{block} vdda vssa {pins} {block}")

    # Held nodes
    if mode in ("search", "leak"):
        for node in ("vctrl", "vint"):
            lines += [f"vhold_{node} hold_{node} 0 {vlock}", f"rhold_{node} hold_{node} {node} 10"]
    initial = dict(state or {})
    initial.update({"vctrl": vlock, "vint": vlock})
    lines += [f".ic v({node})={value:.9g}" for node, value in initial.items()]
    if grid:
        lines += [f"vgrid grid 0 {grid}", "rgrid grid 0 1meg"]

    # Long steps while the bias settles, the grid sets them where the charge is measured
    # The lock runs need reltol = 1e-4, because at the default the fundamental of a ripple of
    # a few hundred microvolts on 0.9 V reads 40% low and the drift moves by 30 ps of phase.
    stop = stop or len(phases) * PERIOD
    longest = "50p" if mode == "lock" else "200p"
    accuracy = " reltol=1e-4" if mode == "lock" else ""
    lines += [".control", "set num_threads=1", f"option method=trap{accuracy}", "option klu",
              f"tran 10p {stop:.6e} {save_from:.6e} {longest}", "set wr_singlescale", "set wr_vecnames"]
    if mode == "search":
        lines += ["let charge = integ(i(vhold_vctrl) + i(vhold_vint))",
                  f"wrdata {folder / 'search.dat'} v(ref_pfd) v(fb_clk) charge",
                  "set filetype=ascii", f"write {folder / 'search.raw'}"]
    elif mode == "lock":
        lines.append(f"wrdata {folder / (tag + '.dat')} v(ref_pfd) v(fb_clk) v(vctrl) v(vint) v(up) v(dn) "
                     "v(rst) v(rstb)")
    else:
        lines += ["let leak_vctrl = i(vhold_vctrl)", "let leak_vint = i(vhold_vint)",
                  f"wrdata {folder / 'leak.dat'} leak_vctrl leak_vint"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Lock point and oscillator gain

def lock_point(env):
    """Band, pump code, lock vctrl and the ladder's taps at N = 16 by the controller's rules."""
    codes = loop.choose_codes(env, WORKERS)
    return codes["band"], codes["icp"], codes["preset"], codes["window"]


def oscillator_gain(env, band, vlock):
    """Gain in Hz/V of vccs and ring from two points GAIN_STEP either side of vlock."""
    points = [(band, round(vlock + sign * GAIN_STEP, 4)) for sign in (-1, 1)]
    found = loop.oscillator_points(env, points, WORKERS, "gain", lambda _, vctrl: loop.TARGET)
    low, high = (found[point] for point in points)
    if not high > low:
        raise measure.MeasurementError(f"the oscillator does not speed up with vctrl: {low:.6g} and {high:.6g} Hz")
    return (high - low) / (points[1][1] - points[0][1])


# Zero-charge phase

def search_schedule(skew):
    """Feedback phase of every cycle of the search run and its measured cycles."""
    phases = [skew + SEARCH_PHASES[0]] * START_CYCLES
    measured = []
    for phase in SEARCH_PHASES:
        phases += [skew + phase] * (SEARCH_SETTLE + 1)
        measured.append((phase, len(phases) - 1))
    return phases, measured


def zero_charge_phase(env, vlock, icp, skew, bias):
    """Feedback phase of zero net charge per cycle, and the settled node voltages.

    Both vctrl and vint are held, and the net charge is the sum through both sources. With vint
    free, it would take tens of cycles to settle below vctrl by the reset pedestal (3.8 mV at
    ff_cold), and its charge would swamp the pump's.
    """
    phases, measured = search_schedule(skew)
    save_from = (START_CYCLES - 1) * PERIOD

    # Grid every cycle from the first window on, because a window that starts in a cycle of
    # long steps and ends in one on the grid reads up to 5 fC off
    grid = timing_grid(range(measured[0][1] - 1, len(phases)), skew)
    spicerun.run(deck(env, "search", vlock, icp, phases, save_from, bias, grid=grid), env["dir"], "search")
    data = measure.read_wrdata(env["dir"] / "search.dat", ["v(ref_pfd)", "v(fb_clk)", "charge"])
    samples = []
    for phase, cycle in measured:
        begin = (cycle - 1) * PERIOD + WINDOW_OFFSET
        end = begin + PERIOD
        if end > data["time"][-1]:
            raise measure.MeasurementError("the search run ends before its last window")
        charge = np.interp(end, data["time"], data["charge"]) - np.interp(begin, data["time"], data["charge"])
        samples.append(charge)
        progress(f"feedback {phase * 1e12:+6.0f} ps from the skew: net charge {charge * 1e15:+.4f} fC a cycle")
    zero, extrapolated = measure.zero_of_samples(SEARCH_PHASES, samples)
    if extrapolated:
        progress("the zero lies outside the searched phases, extrapolating")

    # Keep the state at the end, a whole period, to start the next runs from
    raw = measure.read_ascii_raw(env["dir"] / "search.raw")
    if abs(raw["time"][-1] - len(phases) * PERIOD) > 1e-12:
        raise measure.MeasurementError(f"the search run ends at {raw['time'][-1]:.6e} s, not on a period")
    nets = {net for pins in BLOCKS.values() for net in pins.split()}
    prefixes = tuple(f"x{block}." for block in BLOCKS) + tuple(nets)
    controls = set(STATIC_LEVELS) | {"en", "icp0", "icp1", "icp2", "vctrl", "vint"}
    state = ripple.final_state(raw, prefixes, controls)
    (env["dir"] / "search.raw").unlink()
    return skew + zero, state


def skew_of_reference(env):
    """Delay of ref_pfd behind the feedback input, from the short clock-path run."""
    vdd = env["vdd"]
    spicerun.run(pump.skew_deck(env["header"], env["netlist"], vdd, env["dir"]), env["dir"], "skew")
    data = measure.read_wrdata(env["dir"] / "skew.dat", ["v(ref_pfd)", "v(fb_clk)"])
    reference = measure.crossings(data["time"], data["v(ref_pfd)"], vdd / 2, "rise")
    feedback = measure.crossings(data["time"], data["v(fb_clk)"], vdd / 2, "rise")
    return -float(np.mean(measure.phase_errors(reference, feedback)[1:]))


# Lock and leakage runs

def spur_windows(data, vdd):
    """Pedestal and pulse windows of a lock run.

    The reset is driven while rst is high or rstb low. A pulse window starts at the first
    rising edge on the detector's inputs after the reset (and within half a period), because
    vctrl moves by 0.1 mV through the detector and the pump's switches before up or dn rise
    (run s_spur_tt2, schematic except the extracted pump). It ends with the fall of the later
    of up and dn.
    """
    level = DRIVE_LEVEL * vdd
    time = data["time"]
    reset = ripple.merged(ripple.high_spans(time, data["v(rst)"], level)
                          + ripple.high_spans(time, vdd - data["v(rstb)"], level))
    outputs = ripple.merged(ripple.high_spans(time, data["v(up)"], level)
                            + ripple.high_spans(time, data["v(dn)"], level))
    inputs = np.sort(np.concatenate([measure.crossings(time, data[name], level, "rise")
                                     for name in ("v(ref_pfd)", "v(fb_clk)")]))
    pulses = []
    for begin, end in outputs:
        after = max([stop for _, stop in reset if stop <= begin] + [begin - PERIOD / 2])
        edges = inputs[(inputs > after) & (inputs <= begin)]
        pulses.append((edges[0] if len(edges) else begin, end))
    return ripple.split_windows(reset, pulses, SETTLE)


def lock_ripple(env, vlock, icp, phase, state, name):
    """Phasors of vctrl at f_ref (the total, then the parts in ripple.PARTS) and the drift of vint
    a cycle, with the feedback at phase.

    Every reset returns vctrl to vint, so both drift alike, but the cycle means of vctrl
    scatter by tens of microvolts with the time steps of its pulses and vint's do not.
    """
    total = LOCK_SETTLE + LOCK_CYCLES
    save_from = (LOCK_SETTLE - 1) * PERIOD
    lines = deck(env, "lock", vlock, icp, [phase] * (total + 1), save_from, state, tag=name,
                 stop=total * PERIOD + LOCK_TAIL)
    spicerun.run(lines, env["dir"], name)
    names = ["v(ref_pfd)", "v(fb_clk)", "v(vctrl)", "v(vint)", "v(up)", "v(dn)", "v(rst)", "v(rstb)"]
    data = measure.read_wrdata(env["dir"] / f"{name}.dat", names)
    start = LOCK_SETTLE * PERIOD
    drift = ripple.cycle_drift(data["time"], data["v(vint)"], F_REF, start, LOCK_CYCLES)
    windows = spur_windows(data, env["vdd"])
    phasor, parts = ripple.split_fundamental(data["time"], data["v(vctrl)"], F_REF, start, LOCK_CYCLES, windows,
                                             drift)
    inside = data["time"] >= start
    spread = float(np.ptp(data["v(vctrl)"][inside]))
    mean = measure.average(data["time"], data["v(vctrl)"], start, start + LOCK_CYCLES * PERIOD)
    half = env["vdd"] / 2
    reference = measure.crossings(data["time"], data["v(ref_pfd)"], half, "rise")
    feedback = measure.crossings(data["time"], data["v(fb_clk)"], half, "rise")
    errors = measure.phase_errors(reference[reference > start], feedback, PERIOD)
    progress(f"{name}: feedback {np.mean(errors) * 1e12:+.1f} ps at the detector, vctrl mean {mean:.4f} V, "
             f"peak to peak {spread * 1e3:.3f} mV, drift {drift * 1e6:+.2f} uV a cycle, "
             f"fundamental {abs(phasor) * 1e6:.3f} uV")
    cycle = [(begin - start, end - start, label) for begin, end, label in windows if start <= begin < start + PERIOD]
    progress(f"{name}: windows after the reference edge " + ", ".join(
        f"{label} {begin * 1e9:.3f} to {end * 1e9:.3f} ns" for begin, end, label in cycle) + "; parts " + ", ".join(
        f"{label} {phasor_text(parts[label])}" for label in ripple.PARTS))
    return np.array([phasor] + [parts[label] for label in ripple.PARTS]), drift


def phasor_text(phasor):
    return f"{abs(phasor) * 1e6:.3f} uV at {math.degrees(np.angle(phasor)):+.0f} deg"


def leakage(env, vlock, icp, state):
    """Mean currents into vctrl and vint held at vlock, pump idle and reset open, at the
    cint_sel code whose net leakage is larger.

    The run starts from the settled bias cell and the pump's operating point, which is its idle
    state, so that ib_cp and vbuf do not drift as they do after the pulses stop. With
    cint_sel = 1 the segment's switch has both its diffusions on vint.
    """
    total = LEAK_SETTLE + LEAK_CYCLES
    save_from = (LEAK_SETTLE - 1) * PERIOD
    worst = None
    for select in (0, 1):
        spicerun.run(deck(env, "leak", vlock, icp, [PERIOD / 4] * (total + 1), save_from, state, cint_sel=select),
                     env["dir"], f"leak_cint{select}")
        data = measure.read_wrdata(env["dir"] / "leak.dat", ["leak_vctrl", "leak_vint"])
        parts = {}
        for node in ("vctrl", "vint"):
            cycles = [measure.average(data["time"], data[f"leak_{node}"], cycle * PERIOD, (cycle + 1) * PERIOD)
                      for cycle in range(LEAK_SETTLE, total)]
            parts[node] = float(np.mean(cycles))
            progress(f"leakage onto {node} with cint_sel {select} by cycle: "
                     + " ".join(f"{value * 1e12:+.1f}" for value in cycles) + f" pA {cpu_note()}")
        (env["dir"] / "leak.dat").unlink()
        if worst is None or abs(parts["vctrl"] + parts["vint"]) > abs(worst["vctrl"] + worst["vint"]):
            worst = parts
    return worst


def main():
    env = spicerun.bench_environment()
    started = time.monotonic()
    progress(f"spur bench at {env['corner']}, vdd = {env['vdd']} V, run folder {env['dir']}")

    # Find the lock point as the controller would, and the gain there
    band, icp, vlock, window = lock_point(env)
    progress(f"lock point: band {band}, icp {icp}, vctrl {vlock:.4f} V {cpu_note()}")
    gain = oscillator_gain(env, band, vlock)
    measure.print_figure("kvco_mhz_per_v", gain / 1e6)
    rules = loop.controller_parameters()
    low, high = ripple.gain_range(rules["TRIM_TARGET"], rules["COUNT_CYCLES"], (window[0], window[2]), loop.DIVIDE,
                                 F_REF)
    progress(f"the gain trim keeps icp inside 0 to 7 from {low / 1e6:.1f} to {high / 1e6:.1f} MHz/V at N = {loop.DIVIDE} "
             f"{cpu_note()}")

    # Settle the bias cell, then search the zero-charge phase from there
    skew = skew_of_reference(env)
    progress(f"ref_pfd lags the feedback input by {skew * 1e12:.1f} ps")
    bias = settled_bias(env)
    phase, state = zero_charge_phase(env, vlock, icp, skew, bias)
    progress(f"zero net charge with the feedback {phase * 1e12:.1f} ps after the reference, "
             f"{len(state)} nodes carried to the next runs {cpu_note()}")

    # Place the zero by the drift of lock runs either side of the search's zero
    # A residual charge leaves a step on C_prop for most of the period, so the phasor is read
    # where a free vctrl stops drifting. Both the drift and the phasor are linear in the phase
    # there, and a third run is made only when the first two do not bracket the zero.
    runs = {}
    for index, offset in enumerate(LOCK_OFFSETS):
        runs[phase + offset] = lock_ripple(env, vlock, icp, phase + offset, state, f"lock{index}")
    zero, phasors, extrapolated = ripple.zero_drift_point(runs)
    if extrapolated:
        progress(f"zero drift expected with the feedback {zero * 1e12:.1f} ps after the reference")
        runs[zero] = lock_ripple(env, vlock, icp, zero, state, f"lock{len(runs)}")
        zero, phasors, extrapolated = ripple.zero_drift_point(runs)
        if extrapolated:
            progress("the zero drift lies outside the runs, extrapolating")
    phasor, parts = phasors[0], dict(zip(ripple.PARTS, phasors[1:]))
    ripple.check_parts(phasor, parts)
    amplitude = abs(phasor)
    progress(f"zero drift with the feedback {zero * 1e12:.1f} ps after the reference; "
             f"vctrl fundamental at {F_REF / 1e6:.0f} MHz there {phasor_text(phasor)}, parts "
             + ", ".join(f"{label} {phasor_text(parts[label])}" for label in ripple.PARTS) + f" {cpu_note()}")

    # Idle pump from the settled bias cell
    currents = leakage(env, vlock, icp, bias)
    measure.print_figure("ripple_uv", amplitude * 1e6)
    measure.print_figure("spur_dbc", ripple.spur_dbc(gain, amplitude, F_REF))
    for label in ripple.PARTS:
        measure.print_figure(f"spur_{label}_uv", abs(parts[label]) * 1e6)
        measure.print_figure(f"spur_{label}_dbc", ripple.spur_dbc(gain, abs(parts[label]), F_REF))
    measure.print_figure("leakage_vctrl_pa", currents["vctrl"] * 1e12)
    measure.print_figure("leakage_vint_pa", currents["vint"] * 1e12)
    measure.print_figure("leakage_na", abs(currents["vctrl"] + currents["vint"]) * 1e9)
    progress(f"ngspice {cpu_seconds() / 60:.1f} min CPU, {(time.monotonic() - started) / 60:.1f} min wall")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
