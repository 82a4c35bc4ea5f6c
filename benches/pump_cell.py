#!/usr/bin/env python3
"""Static phase error bench of the pump alone."""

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
PHASES = (-300e-12, -100e-12, 0.0, 100e-12, 300e-12)
WARMUP_CYCLES = 2
SETTLE_CYCLES = 1
MEASURE_CYCLES = 1
WINDOW_OFFSET = 12e-9
# The pulses and resets come from sources, whose breakpoints set the steps around them, so the
# quiet rest of the cycle runs at up to 1 ns. With KLU, 1 ns steps and 2 warm-up cycles in place
# of the default solver, 200 ps and 3 cycles, the 30 net charges at tt moved by 0.02 fC at most
# and the zeros by 0.4 ps at most (scratch run h_pump/e/P3_tt against run base/pump_cell,
# extracted pump).
MAX_STEP = 1e-9
# At the default reltol of 1e-3 the net charge scatters by about 0.05 fC with the time steps,
# which is 5 ps at icp = 0.
RELTOL = 1e-4

# Detector and reference timing, taken from the detector and nocg at tt
RESET_START = 0.1e-9
RESET_STOP = 0.7e-9
PULSE_START = 2.7e-9
OVERLAP = 410e-12

# Loads of the pump's analog pins
TAP_RESISTANCE = 2.3e3
CINT = 36e-12
# The bias cell's unit current is 7/22 of vdda on C_ref = 100 fF at 50 MHz
IB_CP_PER_VOLT = 7 / 22 * 100e-15 / PERIOD
IB_UGB = 10e-6
BIAS_RESISTANCE = 200e6
BIAS_CAPACITANCE = 20e-15
SOURCE_RESISTANCE = 1e3


def progress(text):
    print(f"# {text}", flush=True)


def mosfet(name, drain, gate, source, bulk, kind, width, length=0.15):
    """A kit transistor line with its diffusion areas and perimeters."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def pulse_driver(name, pull_down, pull_up):
    """The detector's true and complement output stage, with its final inverter sizes."""
    lines = [f".subckt {name} vdd vss in out outb",
             mosfet("xmn1", "n1", "in", "vss", "vss", "nfet", 0.84) + " ; first stage of the true path",
             mosfet("xmp1", "n1", "in", "vdd", "vdd", "pfet", 1.68),
             mosfet("xmno", "out", "n1", "vss", "vss", "nfet", pull_down) + " ; output stage as in pfd",
             mosfet("xmpo", "out", "n1", "vdd", "vdd", "pfet", pull_up),
             mosfet("xmtn", "p1", "vdd", "in", "vss", "nfet", 0.84) + " ; always-on pass gate, one inverter delay",
             mosfet("xmtp", "p1", "vss", "in", "vdd", "pfet", 1.68),
             mosfet("xmnbo", "outb", "p1", "vss", "vss", "nfet", pull_down) + " ; complement, same skew",
             mosfet("xmpbo", "outb", "p1", "vdd", "vdd", "pfet", pull_up),
             "cw_out out vss 5f", "cw_outb outb vss 5f", "cw_n1 n1 vss 2f", "cw_p1 p1 vss 2f",
             f".ends {name}"]
    return "\n".join(lines) + "\n"


def reset_driver():
    """The reset gate and rstb inverter of nocg."""
    lines = [".subckt reset_driver vdd vss start stop rst rstb",
             mosfet("xmna", "rst", "start", "vss", "vss", "nfet", 1) + " ; pull-downs as in nocg",
             mosfet("xmnb", "rst", "stop", "vss", "vss", "nfet", 1),
             mosfet("xmpa", "pull", "start", "vdd", "vdd", "pfet", 8) + " ; series pair as in nocg",
             mosfet("xmpb", "rst", "stop", "pull", "vdd", "pfet", 8),
             mosfet("xmnr", "rstb", "rst", "vss", "vss", "nfet", 2) + " ; rstb inverter as in nocg",
             mosfet("xmpr", "rstb", "rst", "vdd", "vdd", "pfet", 4),
             "cw_rst rst vss 5f", "cw_rstb rstb vss 5f", "cw_pull pull vss 2f",
             ".ends reset_driver"]
    return "\n".join(lines) + "\n"


def schedule():
    """Phase of every cycle of one run, and the first cycle of each measured phase."""
    phases = [PHASES[0]] * WARMUP_CYCLES
    firsts = []
    for phase in PHASES:
        firsts.append(len(phases))
        phases += [phase] * (SETTLE_CYCLES + MEASURE_CYCLES)
    return phases, firsts


def pwl(points):
    """ngspice pwl() text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def pulses(intervals, high, idle_high=False):
    """Points of a wave that is active over each (start, end) interval, with EDGE transitions."""
    idle, active = (high, 0.0) if idle_high else (0.0, high)
    points = [(0.0, idle)]
    for start, end in intervals:
        points += [(start, idle), (start + EDGE, active), (end, active), (end + EDGE, idle)]
    return points


def pulse_intervals(phases):
    """Up and down pulses of every cycle. A positive phase starts the down pulse later.

    Both pulses end together one overlap width after the later one starts, as the detector's
    reset does.
    """
    up, down = [], []
    for cycle, phase in enumerate(phases):
        start = cycle * PERIOD + PULSE_START
        end = start + abs(phase) + OVERLAP
        up.append((start + max(0.0, -phase), end))
        down.append((start + max(0.0, phase), end))
    return up, down


def deck(header, netlist, vdd, vctrl, icp, phases, name):
    """One transient run at a control voltage and current code, every phase in turn."""
    cycles = len(phases)
    up, down = pulse_intervals(phases)
    starts = [(cycle * PERIOD + RESET_START, cycle * PERIOD + PERIOD / 2) for cycle in range(cycles)]
    stops = [(cycle * PERIOD + RESET_STOP, cycle * PERIOD + PERIOD / 2 + RESET_STOP) for cycle in range(cycles)]

    lines = ["* Pump cell bench", f".include {header}", f".include {netlist}",
             pulse_driver("up_driver", 1.68, 1), pulse_driver("down_driver", 0.5, 3.36), reset_driver()]
    lines += [f"vdd_pump vdd_pump 0 {vdd}", f"vdd_drive vdd_drive 0 {vdd}", "vss vssa 0 0"]

    lines.append("* detector and reset drivers from sources through 1 kohm")
    waves = {"upi": pulses(up, vdd), "dni": pulses(down, vdd),
             "start": pulses(starts, vdd, idle_high=True), "stop": pulses(stops, vdd)}
    for node, points in waves.items():
        lines.append(f"v_{node} s_{node} 0 {pwl(points)}")
        lines.append(f"r_{node} s_{node} {node} {SOURCE_RESISTANCE:g}")
    lines.append("xupdrv vdd_drive vssa upi up upb up_driver")
    lines.append("xdndrv vdd_drive vssa dni dn dnb down_driver")
    lines.append("xrstdrv vdd_drive vssa start stop rst rstb reset_driver")

    lines.append("* current code through 1 kohm")
    for bit in range(3):
        level = vdd if (icp >> bit) & 1 else 0
        lines.append(f"v_icp{bit} s_icp{bit} 0 {level}")
        lines.append(f"r_icp{bit} s_icp{bit} icp{bit} {SOURCE_RESISTANCE:g}")

    lines.append("* bias currents with the output resistance and capacitance of the bias cell")
    for node, current in (("ib_cp", IB_CP_PER_VOLT * vdd), ("ib_ugb", IB_UGB)):
        lines.append(f"i_{node} {node} 0 {current:.6g}")
        lines.append(f"r_{node} {node} 0 {BIAS_RESISTANCE:g}")
        lines.append(f"c_{node} {node} 0 {BIAS_CAPACITANCE:g}")

    lines.append("* control voltage and vint held through the precharge tap resistance")
    lines.append(f"vhold_ctrl hold_ctrl 0 {vctrl}")
    lines.append(f"rhold_ctrl hold_ctrl vctrl {TAP_RESISTANCE:g}")
    lines.append(f"vhold_int hold_int 0 {vctrl}")
    lines.append(f"rhold_int hold_int vint {TAP_RESISTANCE:g}")
    lines.append(f"cint vint 0 {CINT:g}")

    lines.append("xpump vdd_pump vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint pump")

    start = (WARMUP_CYCLES - 1) * PERIOD
    lines += [".control", "set num_threads=1", "option method=trap", f"option reltol={RELTOL:g}", "option klu",
              f"tran 10p {cycles * PERIOD:.6e} {start:.6e} {MAX_STEP:.3e}",
              "let hold = i(vhold_ctrl) + i(vhold_int)",
              "let charge = integ(hold)",
              "let supply = -i(vdd_pump)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat charge v(vint) v(vctrl) supply v(up) v(dn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def net_charges(data, firsts):
    """Net charge per cycle into the held nodes, one value per phase.

    The charge that the holding sources take is corrected by the change of the charge on the
    integrating capacitor, which settles over many cycles through the tap resistance.
    """
    time = data["time"]
    results = []
    for first in firsts:
        begin = (first + SETTLE_CYCLES) * PERIOD + WINDOW_OFFSET - PERIOD
        end = begin + MEASURE_CYCLES * PERIOD
        if begin < time[0] or end > time[-1]:
            raise measure.MeasurementError(f"window {begin:.4e} to {end:.4e} s is outside the record")
        held = np.interp(end, time, data["charge"]) - np.interp(begin, time, data["charge"])
        stored = CINT * (np.interp(end, time, data["v(vint)"]) - np.interp(begin, time, data["v(vint)"]))
        results.append((held + stored) / MEASURE_CYCLES)
    return results


def check_pulses(data, firsts, half):
    """Every measured cycle must hold exactly one up and one down pulse at the pump."""
    time = data["time"]
    for first in firsts:
        begin = (first + SETTLE_CYCLES) * PERIOD
        end = begin + MEASURE_CYCLES * PERIOD
        for node in ("v(up)", "v(dn)"):
            edges = measure.crossings(time, data[node], half, "rise")
            count = np.count_nonzero((edges > begin) & (edges < end))
            if count != MEASURE_CYCLES:
                raise measure.MeasurementError(f"{count} {node} pulses in a window of {MEASURE_CYCLES} cycles")


def main():
    env = spicerun.bench_environment()
    header, netlist = Path(env["header"]).resolve(), Path(env["netlist"]).resolve()
    folder, vdd = env["dir"], env["vdd"]
    progress(f"pump cell bench at {env['corner']}, vdd = {vdd} V, run folder {folder}")
    phases, firsts = schedule()
    progress(f"{len(phases)} reference cycles a run, phases {', '.join(f'{p * 1e12:+.0f}' for p in PHASES)} ps")

    errors = []
    supplies = []
    for vctrl in VCTRL_LEVELS:
        for icp in ICP_CODES:
            tag = f"v{int(round(vctrl * 10)):02d}_icp{icp}"

            # Run every phase at one operating point
            spicerun.run(deck(header, netlist, vdd, vctrl, icp, phases, tag), folder, tag)
            data = measure.read_wrdata(folder / f"{tag}.dat", ["charge", "v(vint)", "v(vctrl)", "supply",
                                                               "v(up)", "v(dn)"])
            check_pulses(data, firsts, vdd / 2)
            charges = net_charges(data, firsts)
            for phase, charge in zip(PHASES, charges):
                progress(f"{tag} phase {phase * 1e12:+6.0f} ps charge {charge * 1e15:+8.4f} fC")

            # Find the zero and the currents on either side of it
            zero, extrapolated = measure.zero_of_samples(PHASES, charges)
            if extrapolated:
                progress(f"{tag}: the zero lies outside the phases, extrapolating")
            current_dn = (charges[1] - charges[0]) / (PHASES[1] - PHASES[0])
            current_up = (charges[-1] - charges[-2]) / (PHASES[-1] - PHASES[-2])
            mismatch = 200 * (current_up - current_dn) / (current_up + current_dn)
            measure.print_figure(f"phase_error_{tag}_ps", zero * 1e12)
            measure.print_figure(f"current_up_{tag}_ua", current_up * 1e6)
            measure.print_figure(f"current_dn_{tag}_ua", current_dn * 1e6)
            measure.print_figure(f"mismatch_{tag}_pct", mismatch)
            errors.append(zero)
            supplies.append(measure.average(data["time"], data["supply"], data["time"][0], data["time"][-1]))

    measure.print_figure("supply_pump_ua", max(supplies) * 1e6)
    measure.print_figure("phase_error_ps", measure.largest_magnitude(errors) * 1e12)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
