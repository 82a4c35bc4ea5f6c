#!/usr/bin/env python3
"""Static phase error bench of the detector and pump."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 20e-9
EDGE = 100e-12
VCTRL_LEVELS = (0.6, 0.9, 1.2)
ICP_CODES = (0, 7)
# Two phases bracket every zero met so far (133 ps at most), and the net charge is linear in
# phase across them, so the zero is interpolated between them; a zero outside is extrapolated
# and reported
PHASE_STEP = 150e-12
PHASES = (-PHASE_STEP, PHASE_STEP)

# Schedule in reference cycles
# The bias pins are fed from sources and the operating point starts ib_cp settled, so two
# cycles lead into the first case. After a step of vctrl the net charge a cycle comes within
# 0.015 fC (1 ps at icp = 0) of its settled value by the fourth cycle, and after a code change
# by the third (scratch run h_pump/e/A_tt, extracted pump, every cycle on the grid), so the
# first phase of a case is measured in that cycle and settles in the last cycle of the change.
# Against a settling cycle of its own, no zero moved by more than 0.9 ps at tt and in two
# mismatch samples (runs h_cpu/pump_tt_before and h_cpu/pump_tt, extracted pump).
BIAS_CYCLES = 2
IB_CP_DRIFT = 0.1e-3
# An operating point that needed gmin stepping once left ib_cp 1.8 mV off (run lead.pump_ffc2),
# which its 11 pF of unit gates take about 9 cycles a time constant to recover. A run whose ib_cp
# fails the check is made again with this lead-in.
LONG_BIAS_CYCLES = 30
STEP_CYCLES = 3
CODE_CYCLES = 2
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
WINDOW_OFFSET = 12e-9

# Time steps
# Breakpoints every GRID_STEP over the active parts of each measured cycle. The settling cycle
# before it runs on coarse steps, which moved no zero by more than 0.3 ps at tt (scratch runs
# h_pump/e/B_tt and C_tt), because vint is held and carries no step error into the measured
# cycle.
GRID_STEP = 40e-12
MAX_STEP = 1e-9
SKEW_STEP = 20e-12
# Grid windows: the C_prop reset after the reference edge, and the detector edges and pump
# pulses, which follow the feedback edge at the corner's skew
RESET_WINDOW = (0.0, 1.0e-9)
PULSE_WINDOW = (-0.55e-9, 1.45e-9)
# The net charge is integrated by current-controlled sources into 1 pF, so that it uses the
# simulator's own integration. Post-processing integ() of the spiky holding current read up
# to 27 ps of phase off at a 20 ps grid and 150 ps at a 50 ps grid.
CHARGE_CAPACITANCE = 1e-12
BLOCKS = {
    "nocg": "ref_clk ref_pfd rst rstb phi1 phi2",
    "pfd": "ref_pfd fb_clk en up upb dn dnb",
    "pump": "up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint",
    "cint": "vint cint_sel",
    "vset": "pre_en pre_sel0 pre_sel1 vctrl vint",
    "vccs": "vctrl kv0 kv1 ib_vccs pd vbp vbn",
}
# Bias currents at the bias cell's design values: the unit current is 7/22 of vdda on
# C_ref = 100 fF at the reference rate, the amplifier and vccs currents are 10 uA each
IB_CP_PER_VOLT = 7 / 22 * 100e-15 / PERIOD
IB_FIXED = {"ib_ugb": 10e-6, "ib_vccs": 10e-6}
BIAS_RESISTANCE = 200e6
BIAS_CAPACITANCE = 20e-15
PHASE_LOAD = 20e-15
STATIC_LEVELS = {"pd": 0, "en": 1, "pre_en": 0, "pre_sel0": 0, "pre_sel1": 0,
                 "cint_sel": 0, "kv0": 0, "kv1": 1}

CLOCK_BUFFER = """\
* Clock source buffer
.subckt clock_buffer vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_buffer
"""


def progress(text):
    print(f"# {text}", flush=True)


def schedule(bias_cycles=BIAS_CYCLES):
    """Segments of the run, (vctrl, icp, phase, first cycle) in order, and the cycle count.

    Each control voltage is visited once, with both current codes, so that vctrl steps twice.
    A segment is its settling cycles and then its measured cycles.
    """
    segments = []
    cycle = bias_cycles
    for vctrl in VCTRL_LEVELS:
        for icp in ICP_CODES:
            if segments:
                cycle += (STEP_CYCLES if vctrl != segments[-1][0] else CODE_CYCLES) - SETTLE_CYCLES
            for phase in PHASES:
                segments.append((vctrl, icp, phase, cycle))
                cycle += SETTLE_CYCLES + MEASURE_CYCLES
    return segments, cycle


def pwl(points):
    """ngspice pwl() text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def step_source(name, node, changes):
    """A level that steps at the given (time, level) pairs, 100 ps transitions."""
    points = [(0.0, changes[0][1])]
    for start, level in changes[1:]:
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + 100e-12, level)]
    return f"{name} {node} 0 {pwl(points)}"


def case_changes(segments):
    """(time, vctrl, icp) at the start and wherever the case changes.

    A change falls WINDOW_OFFSET into a cycle, in the quiet part after the pulses, and leaves
    STEP_CYCLES (new vctrl, code back to the first) or CODE_CYCLES whole cycles before the
    segment's measured cycle, the last of them at the segment's phase.
    """
    changes = [(0.0, segments[0][0], segments[0][1])]
    for previous, segment in zip(segments, segments[1:]):
        if segment[:2] == previous[:2]:
            continue
        cycles = STEP_CYCLES if segment[0] != previous[0] else CODE_CYCLES
        measured = segment[3] + SETTLE_CYCLES
        changes.append(((measured - cycles - 1) * PERIOD + WINDOW_OFFSET, segment[0], segment[1]))
    return changes


def feedback_edges(segments, total, skew):
    """Falling edges of the ideal feedback source, one a cycle, at the phase of its segment."""
    points = [(0.0, 1.0)]
    index = 0
    for cycle in range(total):
        while index + 1 < len(segments) and segments[index + 1][3] <= cycle:
            index += 1
        fall = cycle * PERIOD + skew + segments[index][2]
        rise = fall + PERIOD / 2
        points += [(fall, 1.0), (fall + EDGE, 0.0), (rise, 0.0), (rise + EDGE, 1.0)]
    return points


def timing_grid(segments, skew):
    """Breakpoints every GRID_STEP over the active parts of each measured cycle.

    The edges of ref_pfd, fb_clk and the pump pulses come nanoseconds after the last source
    breakpoint, where ngspice would take long steps and blur the phase. At tt the zeros at 40 ps
    agree with those at 10 ps within 2 ps, and at 80 ps two of them moved by 3.5 ps (scratch
    run h_pump/e/E_tt).
    """
    points = [(0.0, 0.0)]
    value = 0.0
    windows = (RESET_WINDOW, (skew + PULSE_WINDOW[0], skew + PULSE_WINDOW[1]))
    for segment in segments:
        first = segment[3] + SETTLE_CYCLES
        for cycle in range(first, first + MEASURE_CYCLES):
            for begin, end in windows:
                start = cycle * PERIOD + begin
                for step in range(int(round((end - begin) / GRID_STEP)) + 1):
                    value = 1.0 - value
                    points.append((start + step * GRID_STEP, value))
    return points


def deck(header, netlist, vdd, segments, total, skew, folder):
    """The transient deck with every case in one run."""
    lines = ["* Pump bench", f".include {header}", f".include {netlist}", CLOCK_BUFFER]
    lines += [f"vdd vdda 0 {vdd}", "vss vssa 0 0"]

    lines.append("* reference and feedback clocks")
    lines.append(f"vrefsrc refsrc 0 pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})")
    lines.append("xrefbuf vdda vssa refsrc ref_clk clock_buffer")
    lines.append("cref ref_clk 0 20f")
    edges = [(t, v * vdd) for t, v in feedback_edges(segments, total, skew)]
    lines.append(f"vfbsrc fbsrc 0 {pwl(edges)}")
    lines.append("xfbbuf vdda vssa fbsrc fb_clk clock_buffer")
    lines.append("cfb fb_clk 0 10f")

    changes = case_changes(segments)
    lines.append("* controls through 1 kohm")
    for name, level in STATIC_LEVELS.items():
        lines.append(f"vc_{name} c_{name} 0 {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} 1k")
    for bit in range(3):
        levels = [(time, vdd * ((icp >> bit) & 1)) for time, _, icp in changes]
        lines.append(step_source(f"vc_icp{bit}", f"c_icp{bit}", levels))
        lines.append(f"rc_icp{bit} c_icp{bit} icp{bit} 1k")

    lines.append("* bias currents with the output resistance and capacitance of the bias cell")
    for node, current in (("ib_cp", IB_CP_PER_VOLT * vdd), *IB_FIXED.items()):
        lines.append(f"i_{node} {node} 0 {current:.6g}")
        lines.append(f"r_{node} {node} 0 {BIAS_RESISTANCE:g}")
        lines.append(f"c_{node} {node} 0 {BIAS_CAPACITANCE:g}")
    lines.append("* switch gates of the bias cell on the nocg phases")
    for node in ("phi1", "phi2"):
        lines.append(f"c_{node} {node} 0 {PHASE_LOAD:g}")

    # A free vint took tens of cycles after each step of vctrl to reach its offset of 10 to
    # 50 uV, and the charge it drew through the reset gate moved the zeros by up to 34 ps
    # (run h_pump/old_ff_cold at vctrl = 0.6 V, icp = 0, 4 cycles after the preset, against
    # scratch run h_pump/e/A_ffc, extracted pump). Held at vctrl, vint hands the charge of
    # every reset to its own source, and the two sources together take the net charge.
    lines.append("* control voltage and vint held at the same level")
    levels = [(time, vctrl) for time, vctrl, _ in changes]
    lines.append(step_source("vctl", "vctrl", levels))
    lines.append(step_source("vintl", "vint", levels))
    # The integrator is shorted for the operating point. With a 1e15 ohm bleed instead, the
    # source's DC current left about 1e5 V on it, and in a run whose operating point needed
    # true gmin stepping it drifted by 0.66 uA
    lines.append("* net charge that the two sources take")
    lines.append("fcharge 0 qctl vctl 1")
    lines.append("fcharge_int 0 qctl vintl 1")
    lines.append(f"cq qctl 0 {CHARGE_CAPACITANCE:g}")
    lines.append("sqstart qctl 0 qstart 0 charge_start")
    lines.append("vqstart qstart 0 pwl(0 1 1p 1 2p 0)")
    lines.append(".model charge_start sw(vt=0.5 vh=0.1 ron=1 roff=1e16)")

    lines.append("* time-step grid over the reset and the comparison of every measured cycle")
    lines.append(f"vgrid grid 0 {pwl(timing_grid(segments, skew))}")
    lines.append("rgrid grid 0 1meg")

    lines.append("* blocks, each on its own supply source")
    for block, pins in BLOCKS.items():
        lines.append(f"vdd_{block} vdd_{block} 0 {vdd}")
        lines.append(f"x{block} vdd_{block} vssa {pins} {block}")

    # KLU gave the same zeros within 0.1 ps as the default sparse solver, in about two
    # thirds of the time (scratch runs h_pump/e/D_tt and K_tt)
    start = max(0, segments[0][3] - 2) * PERIOD
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran 10p {total * PERIOD:.6e} {start:.6e} {MAX_STEP:.3e}",
              f"let charge = {CHARGE_CAPACITANCE:g} * (v(qctl) - v(qctl)[0])",
              *[f"let supply_{block} = -i(vdd_{block})" for block in BLOCKS],
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {folder / 'pump.dat'} v(ref_pfd) v(fb_clk) v(ib_cp) charge "
              + " ".join(f"supply_{block}" for block in BLOCKS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def skew_deck(header, netlist, vdd, folder, step=5e-12):
    """A short run of the clock paths alone, for the delay of ref_pfd behind the feedback input."""
    lines = ["* Pump bench clock skew", f".include {header}", f".include {netlist}", CLOCK_BUFFER,
             f"vdd vdda 0 {vdd}", "vss vssa 0 0",
             f"vrefsrc refsrc 0 pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "xrefbuf vdda vssa refsrc ref_clk clock_buffer", "cref ref_clk 0 20f",
             f"vfbsrc fbsrc 0 pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "xfbbuf vdda vssa fbsrc fb_clk clock_buffer", "cfb fb_clk 0 10f",
             "xnocg vdda vssa ref_clk ref_pfd rst rstb phi1 phi2 nocg",
             f"vc_en en 0 {vdd}",
             "xpfd vdda vssa ref_pfd fb_clk en up upb dn dnb pfd",
             ".control", "set num_threads=1", "option method=trap",
             f"tran {step:g} {3 * PERIOD:.6e}",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {folder / 'skew.dat'} v(ref_pfd) v(fb_clk) v(up) v(dn) v(rst)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_drift(time, ib_cp, segments):
    """Change of mean ib_cp between the last lead-in cycle and the first measured cycle.

    Both cycles run at the first phase, so a settled bias gives the same mean.
    """
    cycles = (segments[0][3] - 1, segments[0][3] + SETTLE_CYCLES)
    levels = [measure.average(time, ib_cp, cycle * PERIOD, (cycle + 1) * PERIOD) for cycle in cycles]
    return levels[1] - levels[0]


def segment_results(time, charge, reference, feedback, segments):
    """Measured phase at the detector pins and net charge a cycle, keyed by (vctrl, icp, phase).

    The window of a measured cycle runs from WINDOW_OFFSET in the cycle before to the same
    point of the cycle, so it holds the reference edge, the reset and the pulses of the cycle.
    """
    results = {}
    for vctrl, icp, phase, first in segments:
        begin = (first + SETTLE_CYCLES - 1) * PERIOD + WINDOW_OFFSET
        end = begin + MEASURE_CYCLES * PERIOD
        if begin < time[0] or end > time[-1]:
            raise measure.MeasurementError(f"window {begin:.4e} to {end:.4e} s is outside the record")
        net = (np.interp(end, time, charge) - np.interp(begin, time, charge)) / MEASURE_CYCLES
        inside = reference[(reference > begin) & (reference < end)]
        if len(inside) != MEASURE_CYCLES:
            raise measure.MeasurementError(f"{len(inside)} ref_pfd edges in a window of {MEASURE_CYCLES}")
        measured = float(np.mean(measure.phase_errors(inside, feedback, PERIOD)))
        results[(vctrl, icp, phase)] = (measured, float(net))
    return results


def case_zeros(results):
    """Zero of the net charge and the pump current from the slope, for every vctrl and icp.

    Returns (tag, zero, current, extrapolated) in the order of VCTRL_LEVELS and ICP_CODES.
    """
    cases = []
    for vctrl in VCTRL_LEVELS:
        for icp in ICP_CODES:
            points = [results[(vctrl, icp, phase)] for phase in PHASES]
            phases = [p for p, _ in points]
            charges = [q for _, q in points]
            zero, extrapolated = measure.zero_of_samples(phases, charges)
            current = (charges[-1] - charges[0]) / (phases[-1] - phases[0])
            cases.append((f"v{int(round(vctrl * 10)):02d}_icp{icp}", zero, current, extrapolated))
    return cases


def main():
    env = spicerun.bench_environment()
    header, netlist, folder, vdd = env["header"], env["netlist"], env["dir"], env["vdd"]
    half = vdd / 2
    progress(f"pump bench at {env['corner']}, vdd = {vdd} V, run folder {folder}")

    # Measure the reference path delay
    # The delay only places the feedback edges and the grid, and the phases are read from the
    # main run, so a 20 ps step is enough (1669.3 against 1664.1 ps at 5 ps, ff_cold, scratch run
    # h_pump/e/D_ffc and run h_pump/old_ff_cold).
    spicerun.run(skew_deck(header, netlist, vdd, folder, SKEW_STEP), folder, "skew")
    data = measure.read_wrdata(folder / "skew.dat", ["v(ref_pfd)", "v(fb_clk)", "v(up)", "v(dn)", "v(rst)"])
    reference = measure.crossings(data["time"], data["v(ref_pfd)"], half, "rise")
    feedback = measure.crossings(data["time"], data["v(fb_clk)"], half, "rise")
    # skip the first cycle, whose edge still carries the start-up state of nocg
    skew = float(np.mean(measure.phase_errors(reference, feedback)[1:]))
    progress(f"ref_pfd lags the feedback input by {-skew * 1e12:.1f} ps")
    up_rise = measure.crossings(data["time"], data["v(up)"], half, "rise")
    up_fall = measure.crossings(data["time"], data["v(up)"], half, "fall")
    if len(up_rise) < 2 or len(up_fall) < 2:
        raise measure.MeasurementError("no up pulses in the skew run")

    # Run every case in one session, so one mismatch draw serves them all
    supplies = [f"supply_{block}" for block in BLOCKS]
    for bias_cycles in (BIAS_CYCLES, LONG_BIAS_CYCLES):
        segments, total = schedule(bias_cycles)
        progress(f"{len(segments)} segments, {total} reference cycles")
        spicerun.run(deck(header, netlist, vdd, segments, total, -skew, folder), folder, "pump")
        data = measure.read_wrdata(folder / "pump.dat", ["v(ref_pfd)", "v(fb_clk)", "v(ib_cp)", "charge",
                                                         *supplies])

        # Check that the bias had settled
        drift = bias_drift(data["time"], data["v(ib_cp)"], segments)
        progress(f"ib_cp moved {drift * 1e3:+.3f} mV up to the first measurement")
        if abs(drift) <= IB_CP_DRIFT:
            break
        progress(f"more than {IB_CP_DRIFT * 1e3:g} mV: the bias has not settled")
    else:
        raise measure.MeasurementError(f"ib_cp moved {drift * 1e3:+.3f} mV up to the first measurement "
                                       f"after {LONG_BIAS_CYCLES} cycles: the bias has not settled")
    time = data["time"]
    reference = measure.crossings(time, data["v(ref_pfd)"], half, "rise")
    feedback = measure.crossings(time, data["v(fb_clk)"], half, "rise")

    # Charge per cycle and phase at the detector pins
    results = segment_results(time, data["charge"], reference, feedback, segments)
    for (vctrl, icp, _), (measured, charge) in results.items():
        progress(f"vctrl {vctrl} V icp {icp} phase {measured * 1e12:+7.1f} ps charge {charge * 1e15:+8.3f} fC")

    # Zero of the net charge and the pump currents from the slopes
    errors = []
    for tag, zero, current, extrapolated in case_zeros(results):
        if extrapolated:
            progress(f"{tag}: the zero lies outside the phases, extrapolating")
        measure.print_figure(f"phase_error_{tag}_ps", zero * 1e12)
        measure.print_figure(f"current_{tag}_ua", current * 1e6)
        errors.append(zero)

    for block in BLOCKS:
        average = measure.average(time, data[f"supply_{block}"], time[0], time[-1])
        measure.print_figure(f"supply_{block}_ua", average * 1e6)
    measure.print_figure("phase_error_ps", measure.largest_magnitude(errors) * 1e12)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
