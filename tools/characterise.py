"""Parameters of the real-number model, measured on the transistor blocks at one corner."""

import math
import re
import threading
from pathlib import Path

import numpy as np

import measure
import oscillator
import spicerun

PERIOD = 20e-9
EDGE = 100e-12
BANDS = 8
ICP_CODES = 8
KV_DEFAULT = 2
KV_BAND = 4
# The oscillator table runs at the corner's own ladder taps (window_levels); these levels stand
# for them where no taps are given
WINDOW_POINTS = (0.75, 0.9, 1.05)
RANGE_ENDS = (0.6, 1.2)
SHAPE_BANDS = (0, 2, 5, BANDS - 1)
END_BANDS = (0, BANDS - 1)
MIDDLE = 0.9
RELATIVE_GAIN = 0.57
BAND_STEP = 1.14

# Pump run: reference cycles of each part. From its operating point the bias takes about 150
# cycles to bring the pump current within 0.1%, because its servo starts at a rail and ib_cp
# carries 11 pF of unit gates on 2.86 uA. The model's pump run starts instead from the servo
# state of a short run of the bias alone. The bias alone settles within 0.2 mV in 80 cycles at
# tt and 120 at ss_hot, and ib_cp then moves by 0.6 mV and comes back within 0.04 mV in 65
# cycles at ss_hot (runs h_model/bias_pre, bias_pre_ss and ibcp_ss, extracted pump).
SETTLE_CYCLES = 100
STARTED_SETTLE_CYCLES = 70
BIAS_CYCLES = 150
BIAS_CHECK_CYCLES = 20
BIAS_NODES = ("gate", "gate_filt", "hold", "cp_mirror")
BIAS_DRIFT = 0.5e-3
IB_CP_CHECK_CYCLES = 10
IB_CP_DRIFT = 0.1e-3
# Codes 0 to 5 read the same within 0.05% after 6 idle cycles as after 12, codes 6 and 7
# within 0.3% (same runs)
IDLE_CYCLES = 12
STARTED_IDLE_CYCLES = 6
PULSE_CYCLES = 4
SWITCH_OFFSET = 5e-9
WINDOW_SHIFT = 2e-9
SLOPE_LEVELS = (0.6, 1.2)
SLOPE_CODE = 3
CHARGE_CAPACITANCE = 1e-12

# Timing run: fb_clk lags, then leads, the delayed reference by about this much
TIMING_CYCLES = 4
TIMING_OFFSETS = (3.0e-9, 1.0e-9)

# Kick run: fb_clk meets ref_pfd every cycle and lags by KICK_LAG once, at KICK_CYCLE, and a
# run without the lag is the baseline. The run stops while the cycle after still holds.
# The charge per nanosecond of lag is not constant (1.2 times I_up at 0.3 ns, 0.8 times at 1 ns,
# tt, icp 3), which the model does not carry; 1 ns is a typical lag of the loop's first cycles.
KICK_CYCLE = 2
KICK_LAG = 1.0e-9
KICK_CODE = 3
KICK_SETTLE = 0.5e-9
KICK_MARGIN = 0.2e-9
KICK_READ = 10e-9

AC_FREQUENCY = 1e5
AC_LEVELS = (0.75, 0.9, 1.05)
# The segment's switch is read at 10 MHz, where its resistance is a few tenths of the
# segment's reactance and the real part clears the junctions' conductance
SEGMENT_FREQUENCY = 1e7
VSET_TEST_CURRENT = 1e-6

CLOCK_BUFFER = """\
* Clock source buffer
.subckt clock_buffer vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clock_buffer
"""

CELLS = {"bias", "nocg", "pfd", "pump", "cint", "vset", "vccs", "ring", "obuf", "dmc23"}


class CharacterisationError(RuntimeError):
    """A characterisation run or table that cannot give a model parameter."""


# Parameter files

def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def write_params(params, path):
    """Write parameters as 'name value' lines, one a line."""
    lines = ["# Model parameters of pll_model (pll_params package)"]
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacterisationError(f"parameter {name} = {value!r} is not a finite number")
        lines.append(f"{name} {format_value(value)}")
    Path(path).write_text("\n".join(lines) + "\n")


NAME = re.compile(r"[a-z_]+(\[\d+\])*$")
NUMBER = re.compile(r"[0-9.eE+-]+$")


def read_params(path):
    """Read a parameter file as the model does: name and number a line, # starts a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    params = {}
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or not NAME.match(words[0]) or not NUMBER.match(words[1]):
            raise CharacterisationError(f"{path} line {number}: not a name and a number: {line!r}")
        try:
            params[words[0]] = float(words[1])
        except ValueError as error:
            raise CharacterisationError(f"{path} line {number}: bad number {words[1]!r}") from error
    return params


# ngspice output

def printed(text):
    """Values of 'name = number' lines that ngspice's print writes, by name."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w()\[\].]*) = ([-+0-9.eE]+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, run):
    """The named printed values; a missing one is an error."""
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError(f"{run}: ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]


def corner_temperature(header):
    """Temperature set by the corner's header."""
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise CharacterisationError(f"{header} has {len(found)} .temp lines, one expected")
    return float(found[0])


def check_netlist(netlist):
    missing = CELLS - oscillator.defined_cells(netlist)
    if missing:
        raise CharacterisationError(f"the netlist lacks {', '.join(sorted(missing))}")


# Deck pieces

def deck_head(env, title):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}", CLOCK_BUFFER,
            f"vdd vdda 0 {env['vdd']}"]


def static_controls(vdd, levels):
    """Controls from DC levels through 1 kohm, as the controller's drivers."""
    lines = []
    for name, level in levels.items():
        lines.append(f"vc_{name} c_{name} 0 dc {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} 1k")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def steps(initial, changes, edge=EDGE):
    """PWL points of a level that changes at the given (time, level) pairs."""
    points = [(0.0, initial)]
    for time, level in changes:
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return points


def reference_clock(vdd, running=True):
    """50 MHz crystal waveform through the source buffer and 20 fF of wire, rising at 0."""
    if running:
        source = f"vrefsrc refsrc 0 pulse({vdd} 0 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})"
    else:
        source = f"vrefsrc refsrc 0 dc {vdd}"
    return [source, "xrefbuf vdda 0 refsrc ref_clk clock_buffer", "cref ref_clk 0 20f"]


def core_blocks(detector=True, loads=True):
    """Reference side, detector and pump; with loads, also the filter, the ladder and the vccs
    that sit on vctrl and vint."""
    lines = ["xnocg vdda 0 ref_clk ref_pfd rst rstb phi1 phi2 nocg",
             "xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs bias",
             "xpump vdda 0 up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint pump"]
    if detector:
        lines.append("xpfd vdda 0 ref_pfd fb_clk en up upb dn dnb pfd")
    else:
        # ref_pfd loaded by the detector's input gates
        lines.append("cld_ref_pfd ref_pfd 0 5f")
    if loads:
        lines += ["xcint vdda 0 vint cint_sel cint",
                  "xvset vdda 0 pre_en pre_sel0 pre_sel1 vctrl vint vset",
                  "xvccs vdda 0 vctrl kv0 kv1 ib_vccs pd vbp vbn vccs"]
    else:
        # ib_vccs loaded like the vccs input diode
        lines.append("xld_vccs ib_vccs ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 "
                     "ad=7.25 as=10.875 pd=51.16 ps=76.74")
    return lines


# Pump currents

def pump_cases(slopes=True, codes=None):
    """Every code, or the codes given, at the middle of the range, and with slopes one code at
    both ends."""
    cases = [(code, MIDDLE) for code in (range(ICP_CODES) if codes is None else codes)]
    if slopes:
        cases += [(SLOPE_CODE, level) for level in SLOPE_LEVELS]
    return cases


def pump_schedule(cases=None, settle=SETTLE_CYCLES, idle=IDLE_CYCLES):
    """Segments (kind, icp, vctrl, first cycle) of the pump run, and its length.

    Each code is set and held idle for idle cycles, long enough for ib_cp to recover from
    the switching of the legs, then up is held on for PULSE_CYCLES, then dn. The first
    segment starts after settle cycles.
    """
    segments = []
    cycle = settle
    for code, level in cases or pump_cases():
        for kind, length in (("idle", idle), ("up", PULSE_CYCLES), ("dn", PULSE_CYCLES)):
            segments.append((kind, code, level, cycle))
            cycle += length
    return segments, cycle


def bias_loads():
    """Diode loads on the bias outputs, sized like the inputs that they feed."""
    return ["xld_ib_cp ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58",
            "xld_ib_ugb ib_ugb ib_ugb vdda vdda sky130_fd_pr__pfet_01v8 w=28 l=2 nf=4 ad=8.12 as=8.12 "
            "pd=58.32 ps=58.32",
            "xld_vccs ib_vccs ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 "
            "ad=7.25 as=10.875 pd=51.16 ps=76.74"]


def bias_deck(env, folder):
    """The bias cell and nocg on the running reference, with loads in place of the pump."""
    vdd = env["vdd"]
    lines = deck_head(env, "Bias start-up") + reference_clock(vdd)
    lines += ["xnocg vdda 0 ref_clk ref_pfd rst rstb phi1 phi2 nocg", "cld_ref_pfd ref_pfd 0 5f",
              "xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs bias"]
    lines += bias_loads() + static_controls(vdd, {"pd": 0})
    probes = " ".join(f"v(xbias.{node})" for node in BIAS_NODES)
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran 20p {BIAS_CYCLES * PERIOD:.6e} 0 1n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder) / 'bias.dat'} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_state(wave, cycles=BIAS_CYCLES, check=BIAS_CHECK_CYCLES, drift=BIAS_DRIFT):
    """Servo node voltages at the end of the last cycle, the phase at which a run starts,
    {node: V}. Each must have moved less than drift since check cycles earlier.
    """
    time = wave["time"]
    if not (time[0] <= (cycles - check) * PERIOD and time[-1] >= cycles * PERIOD * (1 - 1e-9)):
        raise CharacterisationError(f"the bias record ends at {time[-1]:.4e} s, before cycle {cycles}")
    state = {}
    for node in BIAS_NODES:
        values = wave[f"v(xbias.{node})"]
        last = float(np.interp(cycles * PERIOD, time, values))
        earlier = float(np.interp((cycles - check) * PERIOD, time, values))
        if not abs(last - earlier) < drift:
            raise CharacterisationError(f"bias node {node} moved {(last - earlier) * 1e3:+.2f} mV over the "
                                        f"last {check} cycles of {cycles}")
        state[node] = float(last)
    return state


def settled_bias(env, folder):
    """Servo state of the bias at the corner from a run of the bias alone, for pump_deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.run(bias_deck(env, folder), folder, "bias")
    names = [f"v(xbias.{node})" for node in BIAS_NODES]
    return bias_state(measure.read_wrdata(folder / "bias.dat", names))


def pump_deck(env, folder, cases=None, start=None, idle=IDLE_CYCLES):
    """Pump run over the cases, writing q_ctrl and v(ib_cp) to pump.dat; start, from
    settled_bias, shortens the settling to STARTED_SETTLE_CYCLES.

    The charge that the vctrl source takes is integrated by a current-controlled source into
    CHARGE_CAPACITANCE. Post-processing integ() of the spiky source current put 0.11 uA more
    into every up current and 0.11 uA less into every down current at tt (run
    h_model/pump_cmp12, extracted pump); their mean is the same.
    """
    vdd = env["vdd"]
    settle = STARTED_SETTLE_CYCLES if start else SETTLE_CYCLES
    segments, total = pump_schedule(cases, settle, idle)
    lines = deck_head(env, "Pump currents") + reference_clock(vdd) + core_blocks(detector=False, loads=False)
    lines += static_controls(vdd, {"pd": 0})

    # Detector outputs held by sources through 1 kohm, switching mid-cycle clear of rst
    def at(cycle):
        return cycle * PERIOD + SWITCH_OFFSET
    for pin, kind, active in (("up", "up", 1), ("upb", "up", 0), ("dn", "dn", 1), ("dnb", "dn", 0)):
        changes = [(at(first), vdd * (active if name == kind else 1 - active)) for name, _, _, first in segments]
        lines.append(f"vc_{pin} c_{pin} 0 {pwl(steps(vdd * (1 - active), changes))}")
        lines.append(f"rc_{pin} c_{pin} {pin} 1k")
    idle = [(at(first), code, level) for name, code, level, first in segments if name == "idle"]
    for bit in range(3):
        points = steps(0.0, [(time, vdd * ((code >> bit) & 1)) for time, code, _ in idle])
        lines.append(f"vc_icp{bit} c_icp{bit} 0 {pwl(points)}")
        lines.append(f"rc_icp{bit} c_icp{bit} icp{bit} 1k")

    # vctrl and vint held at the level of each segment
    level_points = pwl(steps(MIDDLE, [(time, level) for time, _, level in idle], 1e-9))
    lines += [f"vctl vctrl 0 {level_points}", f"vint_src vint 0 {level_points}"]

    # Charge of the vctrl source, held at zero until the record starts
    record = (settle - 1 - IB_CP_CHECK_CYCLES) * PERIOD
    lines += ["fcharge 0 qctl vctl 1", f"cq qctl 0 {CHARGE_CAPACITANCE:g}",
              "sqhold qctl 0 qhold 0 charge_hold", f"vqhold qhold 0 pwl(0 1 {record:.6e} 1 {record + 1e-12:.6e} 0)",
              ".model charge_hold sw(vt=0.5 vh=0.1 ron=1 roff=1e16)"]
    if start:
        lines.append(".ic " + " ".join(f"v(xbias.{node})={value:.6g}" for node, value in start.items()))
    stop = total * PERIOD + SWITCH_OFFSET
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran 20p {stop:.6e} {record:.6e} 1n",
              f"let q_ctrl = {CHARGE_CAPACITANCE:g} * v(qctl)", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder) / 'pump.dat'} q_ctrl v(ib_cp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_current(time, charge, start, end):
    """Average current from an integrated charge between two times."""
    if not time[0] <= start < end <= time[-1]:
        raise CharacterisationError(f"window {start:.4e} to {end:.4e} s is outside the record")
    return float((np.interp(end, time, charge) - np.interp(start, time, charge)) / (end - start))


def pump_currents(time, charge, segments):
    """Up and down current of each code and vctrl, {(icp, vctrl): (I_up, I_dn)}.

    The source that holds vctrl takes the pump's current, so the up current is the rise of
    its charge. The window is the whole cycles of a segment after its first, ending before
    the switches move.
    """
    currents = {}
    for kind, code, level, first in segments:
        if kind == "idle":
            continue
        start = (first + 1) * PERIOD + WINDOW_SHIFT
        end = (first + PULSE_CYCLES) * PERIOD + WINDOW_SHIFT
        current = window_current(time, charge, start, end)
        value = current if kind == "up" else -current
        if not value > 0:
            raise CharacterisationError(f"icp {code} at {level} V: {kind} current {value!r} is not positive")
        pair = currents.setdefault((code, level), [None, None])
        pair[0 if kind == "up" else 1] = value
    return {key: tuple(pair) for key, pair in currents.items()}


def settling_drift(time, level, settle=STARTED_SETTLE_CYCLES, check=IB_CP_CHECK_CYCLES):
    """Change of a level's cycle average over the last check cycles of the settling."""
    last = measure.average(time, level, (settle - 1) * PERIOD, settle * PERIOD)
    earlier = measure.average(time, level, (settle - 1 - check) * PERIOD, (settle - check) * PERIOD)
    return float(last - earlier)


def measure_pump(env, folder, slopes=False, codes=None, start=None):
    """Steady current of each code, or of the codes given, with each switch held on, and with
    slopes its change at the ends of the linear range for one code. start, from settled_bias,
    saves the run of the bias alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = start or settled_bias(env, folder)
    cases = pump_cases(slopes, codes)
    segments, _ = pump_schedule(cases, STARTED_SETTLE_CYCLES, STARTED_IDLE_CYCLES)
    spicerun.run(pump_deck(env, folder, cases, start, STARTED_IDLE_CYCLES), folder, "pump")
    wave = measure.read_wrdata(folder / "pump.dat", ["q_ctrl", "v(ib_cp)"])

    # ib_cp must have come to rest before the first code is measured
    drift = settling_drift(wave["time"], wave["v(ib_cp)"])
    if not abs(drift) < IB_CP_DRIFT:
        raise CharacterisationError(f"ib_cp moved {drift * 1e3:+.3f} mV over the last {IB_CP_CHECK_CYCLES} "
                                    f"cycles of the pump run's settling")
    currents = pump_currents(wave["time"], wave["q_ctrl"], segments)
    results = {}
    for code, level in cases:
        if level == MIDDLE:
            results[f"i_up[{code}]"], results[f"i_dn[{code}]"] = currents[(code, MIDDLE)]
    info = {f"bias_{node}_mv": value * 1e3 for node, value in start.items()}
    info["ib_cp_drift_uv"] = drift * 1e6
    if slopes:
        middle = currents[(SLOPE_CODE, MIDDLE)]
        for level in SLOPE_LEVELS:
            for index, kind in enumerate(("up", "dn")):
                info[f"i_{kind}_v{int(round(level * 1000)):04d}_pct"] = 100 * (currents[(SLOPE_CODE, level)][index]
                                                                           / middle[index] - 1)
    return results, info


# Reset, delayed reference and detector reset

def timing_deck(env, folder):
    vdd = env["vdd"]
    # Sources hold vctrl and vint, so the filter, ladder and vccs loads are left out
    lines = deck_head(env, "Reset and detector timing") + reference_clock(vdd) + core_blocks(loads=False)
    lines += static_controls(vdd, {"pd": 0, "en": 1, "icp0": 1, "icp1": 1, "icp2": 0})
    # The buffer inverts, so the source falls where fb_clk is to rise
    points = [(0.0, vdd)]
    for cycle in range(1, 1 + 2 * TIMING_CYCLES):
        offset = TIMING_OFFSETS[0] if cycle <= TIMING_CYCLES else TIMING_OFFSETS[1]
        rise = cycle * PERIOD + offset
        points += [(rise, vdd), (rise + EDGE, 0.0), (rise + PERIOD / 2, 0.0), (rise + PERIOD / 2 + EDGE, vdd)]
    lines += [f"vfbsrc fbsrc 0 {pwl(points)}", "xfbbuf vdda 0 fbsrc fb_clk clock_buffer", "cfb fb_clk 0 10f",
              f"vctl vctrl 0 {MIDDLE}", f"vint_src vint 0 {MIDDLE}"]
    stop = (2 + 2 * TIMING_CYCLES) * PERIOD
    # A step limit of 20 ps on every step cost twice the time of trtol=1 with 500 ps, which
    # keeps the steps short only around the edges; both read the delays within 2.4 ps of a
    # 10 ps limit (runs h_model/timing_exp and timing_exp2, extracted pump, tt).
    lines += [".control", "set num_threads=1", "option method=trap trtol=1", "option klu",
              f"tran 20p {stop:.6e} 0 500p",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder) / 'timing.dat'} v(ref_clk) v(ref_pfd) v(rst) v(fb_clk) v(up) v(dn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delays_after(starts, edges):
    """Delay of the first edge after each start that has one, within a period."""
    edges = np.asarray(edges, dtype=float)
    delays = []
    for start in starts:
        later = edges[(edges > start) & (edges < start + PERIOD)]
        if len(later):
            delays.append(later[0] - start)
    return np.array(delays)


def pulse_widths(rises, falls):
    """Width of each pulse from its rise to the next fall."""
    falls = np.asarray(falls, dtype=float)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    return np.array(widths)


def timing_figures(wave, half):
    """nocg delays after ref_clk rises and the detector's reset delay.

    The first cycle is skipped because it still carries nocg's start-up state. While fb_clk
    lags, dn is the shortest pulse; while it leads, up is; both last the reset delay.
    """
    time = wave["time"]
    edges = {name: {kind: measure.crossings(time, wave[f"v({name})"], half, kind) for kind in ("rise", "fall")}
             for name in ("ref_clk", "ref_pfd", "rst", "fb_clk", "up", "dn")}
    reference = edges["ref_clk"]["rise"]
    reference = reference[reference > 0.5 * PERIOD]
    figures = {}
    for name, source, kind in (("t_rst_rise", "rst", "rise"), ("t_rst_fall", "rst", "fall"),
                               ("t_ref_pfd", "ref_pfd", "rise")):
        delays = delays_after(reference, edges[source][kind])
        if len(delays) < 3:
            raise CharacterisationError(f"{name}: {len(delays)} edges after ref_clk")
        figures[name] = float(np.median(delays))
    boundary = (1 + TIMING_CYCLES) * PERIOD
    lagging = [rise for rise in edges["dn"]["rise"] if PERIOD < rise < boundary]
    leading = [rise for rise in edges["up"]["rise"] if boundary < rise]
    dn_widths = pulse_widths(lagging, edges["dn"]["fall"])
    up_widths = pulse_widths(leading, edges["up"]["fall"])
    if len(dn_widths) < 2 or len(up_widths) < 2:
        raise CharacterisationError(f"detector reset: {len(dn_widths)} dn and {len(up_widths)} up pulses")
    figures["t_pfd_reset"] = float(0.5 * (np.median(dn_widths) + np.median(up_widths)))
    return figures


def measure_timing(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.run(timing_deck(env, folder), folder, "timing")
    names = ["v(ref_clk)", "v(ref_pfd)", "v(rst)", "v(fb_clk)", "v(up)", "v(dn)"]
    return timing_figures(measure.read_wrdata(folder / "timing.dat", names), env["vdd"] / 2)


# Capacitance on vctrl and vint

def capacitance_deck(env, levels=AC_LEVELS):
    """Small-signal currents of sources on vctrl and vint at each vctrl level, which must
    include MIDDLE, with rst low and every switch open."""
    vdd = env["vdd"]
    lines = deck_head(env, "Capacitance of the control node") + reference_clock(vdd, running=False)
    lines += core_blocks()
    lines += static_controls(vdd, {"pd": 0, "en": 0, "pre_en": 0, "pre_sel0": 0, "pre_sel1": 0,
                                   "kv0": 0, "kv1": 1, "icp0": 1, "icp1": 1, "icp2": 0, "fb_clk": 0})
    lines += ["vc_cint_sel c_cint_sel 0 dc 0", "rc_cint_sel c_cint_sel cint_sel 1k",
              f"vctl vctrl 0 dc {MIDDLE} ac 0", f"vint_src vint 0 dc {MIDDLE} ac 0"]
    omega = 2 * math.pi * AC_FREQUENCY
    control = [".control", "set num_threads=1", "op", "let leak_ctrl = i(vctl)", "let leak_int = i(vint_src)",
               "print leak_ctrl leak_int"]
    for level in levels:
        tag = int(round(level * 1000))
        control += [f"alter vctl dc={level}", f"alter vint_src dc={level}", "alter vctl ac=1",
                    "alter vint_src ac=0", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"let ctrl_total_{tag} = -imag(i(vctl))/{omega:.9e}",
                    f"let prop_{tag} = imag(i(vint_src))/{omega:.9e}",
                    f"print ctrl_total_{tag} prop_{tag}"]
    control += [f"alter vctl dc={MIDDLE}", f"alter vint_src dc={MIDDLE}", "alter vctl ac=0", "alter vint_src ac=1"]
    for select in (0, 1):
        control += [f"alter vc_cint_sel dc={vdd if select else 0}",
                    f"ac lin 3 {AC_FREQUENCY:g} {SEGMENT_FREQUENCY:g}", "let current = i(vint_src)",
                    f"let int_total_{select} = -imag(current[0])/{omega:.9e}",
                    f"let seg_re_{select} = real(current[2])", f"let seg_im_{select} = imag(current[2])",
                    f"let seg_freq_{select} = real(frequency[2])",
                    f"print int_total_{select} seg_re_{select} seg_im_{select} seg_freq_{select}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def capacitances(values, run="capacitance", levels=AC_LEVELS):
    """C_prop, C_par and C_int from the small-signal source currents."""
    middle = int(round(MIDDLE * 1000))
    total, c_prop = need(values, [f"ctrl_total_{middle}", f"prop_{middle}"], run)
    int_total = need(values, ["int_total_0", "int_total_1"], run)
    result = {"c_prop": c_prop, "c_par": total - c_prop, "c_int": int_total[0] - c_prop,
              "c_int_seg": int_total[1] - int_total[0]}
    for name, value in list(result.items()):
        if not (math.isfinite(value) and value > 0):
            raise CharacterisationError(f"{name} = {value!r} from the small-signal run is not positive")
    result["leak_vctrl"], result["leak_vint"] = need(values, ["leak_ctrl", "leak_int"], run)
    info = {}
    for level in levels:
        tag = int(round(level * 1000))
        total, prop = need(values, [f"ctrl_total_{tag}", f"prop_{tag}"], run)
        info[f"c_par_v{tag:04d}_ff"] = (total - prop) * 1e15
    return result, info


def segment_resistance(values, run="capacitance"):
    """Series resistance and capacitance of the C_int segment from the source currents at
    SEGMENT_FREQUENCY with cint_sel at 0 and 1. The difference is the admittance of the segment
    alone, 1/(R + 1/(j w C)), since vint_src's current is the negative of the admittance."""
    real_0, imag_0, real_1, imag_1 = need(values, ["seg_re_0", "seg_im_0", "seg_re_1", "seg_im_1"], run)
    for frequency in need(values, ["seg_freq_0", "seg_freq_1"], run):
        if not abs(frequency / SEGMENT_FREQUENCY - 1) < 1e-6:
            raise CharacterisationError(f"{run}: the segment was read at {frequency!r} Hz, not {SEGMENT_FREQUENCY:g}")
    admittance = -complex(real_1 - real_0, imag_1 - imag_0)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag) and admittance.imag > 0):
        raise CharacterisationError(f"{run}: the segment's admittance {admittance!r} is not capacitive")
    impedance = 1 / admittance
    resistance = impedance.real
    capacitance = -1 / (2 * math.pi * SEGMENT_FREQUENCY * impedance.imag)
    if not resistance > 0:
        raise CharacterisationError(f"{run}: the segment's series resistance {resistance!r} is not positive")
    return resistance, capacitance


def measure_capacitance(env, folder, levels=AC_LEVELS):
    """C_prop, C_par, C_int and C_int_seg, and C_par at each level and the segment's series
    resistance and zero for information."""
    if MIDDLE not in levels:
        raise CharacterisationError(f"the capacitance levels {levels} leave out {MIDDLE} V")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = spicerun.run(capacitance_deck(env, levels), folder, "capacitance")
    values = printed(text)
    result, info = capacitances(values, levels=levels)
    resistance, _ = segment_resistance(values)
    info["r_int_seg_ohm"] = resistance
    info["f_int_seg_zero_mhz"] = 1 / (2 * math.pi * resistance * result["c_int_seg"]) / 1e6
    return result, info


# Held step and reset pedestal of one pump pulse

def kick_deck(env, folder, timing, start):
    """Detector, pump and filter with its loads on the running reference, with fb_clk from a
    source that meets ref_pfd every cycle (still.dat), then again with the source changed to
    lag by KICK_LAG at KICK_CYCLE (kick.dat). One ngspice session runs both, because reading
    the models takes longer than either transient."""
    vdd = env["vdd"]
    lines = deck_head(env, "Pump kick") + reference_clock(vdd) + core_blocks()
    lines += static_controls(vdd, {"pd": 0, "en": 1, "pre_en": 0, "pre_sel0": 0, "pre_sel1": 0, "kv0": 0, "kv1": 1,
                                   "cint_sel": 0, **{f"icp{bit}": (KICK_CODE >> bit) & 1 for bit in range(3)}})

    # The buffer inverts, so the source falls where fb_clk is to rise
    def feedback(lag):
        points = [(0.0, vdd)]
        for cycle in range(KICK_CYCLE + 2):
            rise = cycle * PERIOD + timing["t_ref_pfd"] + (lag if cycle == KICK_CYCLE else 0.0)
            points += [(rise - EDGE, vdd), (rise, 0.0), (rise + PERIOD / 3, 0.0), (rise + PERIOD / 3 + EDGE, vdd)]
        return points

    lines += [f"vfbsrc fbsrc 0 {pwl(feedback(0.0))}", "xfbbuf vdda 0 fbsrc fb_clk clock_buffer", "cfb fb_clk 0 10f"]
    lines.append(".ic " + " ".join(f"v(xbias.{node})={value:.6g}" for node, value in start.items())
                 + f" v(vctrl)={MIDDLE} v(vint)={MIDDLE}")
    stop = (KICK_CYCLE + 1) * PERIOD + timing["t_ref_pfd"] + KICK_READ + KICK_SETTLE
    run = f"tran 20p {stop:.6e} 0 200p"
    probes = "v(vctrl) v(vint) v(ref_pfd)"
    kick = " ".join(f"{t:.9e} {v:.6g}" for t, v in feedback(KICK_LAG))
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              run, f"wrdata {Path(folder) / 'still.dat'} {probes}", f"alter @vfbsrc[pwl] = [ {kick} ]", run,
              f"wrdata {Path(folder) / 'kick.dat'} {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_figures(wave, still, half, timing, capacitance):
    """C_par as the held step shows it, from one kick against the same cycles of a run without
    it (still), so that the start's own settling cancels.

    The model holds a charge Q on vctrl as Q/(C_par + C_s), C_s being C_prop in series with
    C_int, and leaves Q/(C_par + C_int) after the reset, so the held step and the level after
    the reset give Q and C_par. Each level is the mean over a cycle's hold, clear of the
    pulse and of the reset. The pedestal, the difference of vctrl and vint in the next hold
    over the difference that was held, is given for information.
    """
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref_pfd)"], half, "rise")
    reference = reference[reference > 0.5 * PERIOD]
    if len(reference) < KICK_CYCLE + 1:
        raise CharacterisationError(f"the kick run shows {len(reference)} ref_pfd edges")
    hold_end = PERIOD - timing["t_ref_pfd"] + timing["t_rst_rise"] - KICK_MARGIN

    def hold(run, cycle, name):
        edge = reference[cycle - 1]
        end = edge + (KICK_READ if cycle == KICK_CYCLE + 1 else hold_end)
        return measure.average(run["time"], run[name], edge + KICK_LAG + KICK_SETTLE, end)

    def change(cycle, name):
        return hold(wave, cycle, name) - hold(still, cycle, name)

    step, step_int = change(KICK_CYCLE, "v(vctrl)"), change(KICK_CYCLE, "v(vint)")
    after, after_int = change(KICK_CYCLE + 1, "v(vctrl)"), change(KICK_CYCLE + 1, "v(vint)")
    if not (step > 10 * after_int > 0 and step > step_int):
        raise CharacterisationError(f"the kick held {step * 1e3:.3f} mV on vctrl and left {after_int * 1e3:.3f} mV "
                                    "on vint, not a pump pulse")
    c_prop, c_int = capacitance["c_prop"], capacitance["c_int"]
    series = c_prop * c_int / (c_prop + c_int)
    charge = (c_int - series) / (1 / after_int - 1 / step)
    c_par_hold = charge / step - series
    pedestal = (after - after_int) / (step - step_int)
    if not (c_par_hold > 0 and math.isfinite(pedestal)):
        raise CharacterisationError(f"the kick gives C_par {c_par_hold!r} F and a pedestal of {pedestal!r}")
    info = {"kick_charge_fc": charge * 1e15, "kick_step_mv": step * 1e3, "kick_after_mv": after_int * 1e3,
            "kick_pedestal": pedestal}
    return {"c_par_hold": c_par_hold}, info


def measure_kick(env, folder, timing, capacitance, start=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = start or settled_bias(env, folder)
    spicerun.run(kick_deck(env, folder, timing, start), folder, "kick")
    waves = [measure.read_wrdata(folder / f"{name}.dat", ["v(vctrl)", "v(vint)", "v(ref_pfd)"])
             for name in ("kick", "still")]
    return kick_figures(*waves, env["vdd"] / 2, timing, capacitance)


# Ladder taps

def vset_deck(env):
    vdd = env["vdd"]
    lines = deck_head(env, "Precharge ladder taps")
    lines += ["xvset vdda 0 pre_en pre_sel0 pre_sel1 vctrl vint vset",
              "xcint vdda 0 vint cint_sel cint"]
    lines += static_controls(vdd, {"pre_en": 1, "cint_sel": 0})
    lines += ["vc_pre_sel0 c_pre_sel0 0 dc 0", "rc_pre_sel0 c_pre_sel0 pre_sel0 1k",
              "vc_pre_sel1 c_pre_sel1 0 dc 0", "rc_pre_sel1 c_pre_sel1 pre_sel1 1k",
              "itest_ctrl 0 vctrl dc 0", "itest_int 0 vint dc 0"]
    control = [".control", "set num_threads=1"]
    for name, sel0, sel1 in (("low", 1, 0), ("mid", 0, 0), ("high", 0, 1)):
        control += [f"alter vc_pre_sel0 dc={vdd * sel0}", f"alter vc_pre_sel1 dc={vdd * sel1}", "op",
                    f"let tap_{name} = v(vctrl)", f"let tapi_{name} = v(vint)", f"print tap_{name} tapi_{name}"]
    control += ["alter vc_pre_sel0 dc=0", "alter vc_pre_sel1 dc=0",
                f"alter itest_ctrl dc={VSET_TEST_CURRENT}", f"alter itest_int dc={VSET_TEST_CURRENT}", "op",
                "let loaded_mid = (v(vctrl) + v(vint))/2", "print loaded_mid"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def ladder(values, vdd, run="vset"):
    """Tap fractions of vdda and the Thevenin resistance of the merged nodes."""
    taps = dict(zip(("low", "mid", "high"), need(values, ["tap_low", "tap_mid", "tap_high"], run)))
    (loaded,) = need(values, ["loaded_mid"], run)
    if not taps["low"] < taps["mid"] < taps["high"]:
        raise CharacterisationError(f"ladder taps {taps} do not rise")
    resistance = (loaded - taps["mid"]) / (2 * VSET_TEST_CURRENT)
    if not resistance > 0:
        raise CharacterisationError(f"ladder resistance {resistance!r} is not positive")
    result = {f"tap_{name}": value / vdd for name, value in taps.items()}
    result["r_vset"] = resistance
    return result


def measure_vset(env, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = spicerun.run(vset_deck(env), folder, "vset")
    return ladder(printed(text), env["vdd"])


# Oscillator tables

def window_levels(taps, vdd):
    """The ladder's low, middle and high tap voltages, from their fractions of vdd, to 1 mV."""
    levels = tuple(round(taps[f"tap_{name}"] * vdd, 3) for name in ("low", "mid", "high"))
    if not RANGE_ENDS[0] < levels[0] < levels[1] < levels[2] < RANGE_ENDS[1]:
        raise CharacterisationError(f"the ladder taps {levels} do not lie inside the range {RANGE_ENDS}")
    return levels


def vctrl_points(window=WINDOW_POINTS):
    return (RANGE_ENDS[0], *window, RANGE_ENDS[1])


def oscillator_points(temps, corner_temp, kv_points=True, window=WINDOW_POINTS):
    """Points to run, temperatures None for the corner's own, in the order of their stages.

    At the corner: every band over the calibration window, band by band from KV_BAND outward,
    then SHAPE_BANDS at the ends of the linear range. At each other temperature: SHAPE_BANDS
    at 0.90 V, and the end bands at the ends of the range. With kv_points, the other kv codes
    at one band. Each stage can then size its runs from the points of the stages before it.
    """
    order = sorted(range(BANDS), key=lambda band: (abs(band - KV_BAND), band))
    middle = window[1]
    levels = (middle,) + tuple(vctrl for vctrl in window if vctrl != middle)
    points = [(band, vctrl, KV_DEFAULT, None) for band in order for vctrl in levels]
    points += [(band, vctrl, KV_DEFAULT, None) for band in SHAPE_BANDS for vctrl in RANGE_ENDS]
    for temp in other_temps(temps, corner_temp):
        for band in SHAPE_BANDS:
            levels = (RANGE_ENDS[0], middle, RANGE_ENDS[1]) if band in END_BANDS else (middle,)
            points += [(band, vctrl, KV_DEFAULT, temp) for vctrl in levels]
    if kv_points:
        points += [(KV_BAND, vctrl, kv, None) for kv in range(4) if kv != KV_DEFAULT
                   for vctrl in (window[0], window[2])]
    return points


STAGE_FOLDERS = ("window", "ends", "temperatures", "kv")


def oscillator_stage(point, window=WINDOW_POINTS):
    """0 for the corner's calibration window, 1 for its range ends, 2 for the other
    temperatures and 3 for the other kv codes."""
    band, vctrl, kv, temp = point
    if kv != KV_DEFAULT:
        return 3
    if temp is not None:
        return 2
    return 0 if vctrl in window else 1


def other_temps(temps, corner_temp):
    """Temperatures other than the corner's, rising, without repeats."""
    found = sorted({float(temp) for temp in temps if temp is not None and float(temp) != corner_temp})
    return found


def estimator(results, lock, middle_level=MIDDLE):
    """First-run size of a point from the points already measured."""

    def estimate(band, vctrl, kv, temp):
        with lock:
            known = dict(results)
        same = sorted((point[1], value) for point, value in known.items()
                      if point[0] == band and point[2] == kv and point[3] == temp)
        if len(same) >= 2:
            nearest = sorted(same, key=lambda item: abs(item[0] - vctrl))[:2]
            (v0, f0), (v1, f1) = sorted(nearest)
            return f0 + (vctrl - v0) * (f1 - f0) / (v1 - v0)
        if same:
            v0, f0 = same[0]
            return f0 * (1 + RELATIVE_GAIN * (vctrl - v0))
        for other in (band - 1, band + 1):
            match = known.get((other, vctrl, kv, temp))
            if match:
                return match * BAND_STEP ** (band - other)
        corner = known.get((band, vctrl, kv, None))
        if corner and temp is not None:
            # The corner's value, drifted as the nearest band already run at temp
            drifts = [(abs(point[0] - band), value / known[(point[0], vctrl, kv, None)])
                      for point, value in known.items()
                      if point[1:] == (vctrl, kv, temp) and (point[0], vctrl, kv, None) in known]
            return corner * min(drifts)[1] if drifts else corner
        for point, value in known.items():
            if point[:3] == (band, vctrl, kv):
                return value
        match = known.get((band, vctrl, KV_DEFAULT, temp))
        if match:
            return match

        # The band's middle from the nearest band there, shaped like the nearest band known at
        # both levels
        middles = [(abs(point[0] - band), point[0], value) for point, value in known.items()
                   if point[1:] == (middle_level, kv, temp)]
        if not middles:
            return None
        _, other, value = min(middles)
        middle = value * BAND_STEP ** (band - other)
        shapes = [(abs(point[0] - band), value / known[(point[0], middle_level, kv, temp)])
                  for point, value in known.items()
                  if point[1:] == (vctrl, kv, temp) and (point[0], middle_level, kv, temp) in known]
        if shapes:
            return middle * min(shapes)[1]
        return middle * (1 + RELATIVE_GAIN * (vctrl - middle_level))

    return estimate


def measure_oscillator(env, folder, points, workers, progress, window=WINDOW_POINTS):
    """Frequency of each point, {point: Hz}. The first point runs alone, sized for any band,
    and sizes the others; then each stage runs, where the points of one band, kv and
    temperature share an ngspice process. The range ends come after the window, so that they
    are sized from their own band: a neighbour's shape missed band 7 at 0.6 V by 20% at
    ff_cold (run h_model/ff1, extracted)."""
    results = {}
    lock = threading.Lock()

    def report(point, result):
        with lock:
            results[point] = result["frequency"]
        progress(f"oscillator band {point[0]} vctrl {point[1]:.2f} kv {point[2]} "
                 f"temp {'corner' if point[3] is None else f'{point[3]:g}'}: {result['frequency'] / 1e6:.1f} MHz")

    estimate = estimator(results, lock, window[1])
    oscillator.run_points(env, points[:1], 1, folder, estimate, report)
    for stage in sorted({oscillator_stage(point, window) for point in points[1:]}):
        batch = [point for point in points[1:] if oscillator_stage(point, window) == stage]
        oscillator.run_points(env, batch, workers, Path(folder) / STAGE_FOLDERS[stage], estimate, report)
    missing = [point for point in points if point not in results]
    if missing:
        raise CharacterisationError(f"{len(missing)} oscillator points gave no frequency, first {missing[0]}")
    return results


def temperature_ratio(frequencies, temp, band, vctrl, window=WINDOW_POINTS):
    """Frequency at temp over that at the corner, for any band and vctrl.

    The ratio at the middle tap is measured on SHAPE_BANDS and interpolated between them by the
    logarithm of the corner frequency there. Its change along vctrl is measured on the end
    bands, interpolated between them by band number, and taken linearly along vctrl.
    """
    middle_level = window[1]
    end_points = (RANGE_ENDS[0], middle_level, RANGE_ENDS[1])

    def corner(band_number):
        return frequencies[(band_number, middle_level, KV_DEFAULT, None)]

    ratios = [frequencies[(shape, middle_level, KV_DEFAULT, temp)] / corner(shape) for shape in SHAPE_BANDS]
    middle = float(np.interp(math.log(corner(band)), [math.log(corner(shape)) for shape in SHAPE_BANDS], ratios))
    shapes = []
    for end in END_BANDS:
        levels = np.array(end_points)
        values = np.array([frequencies[(end, level, KV_DEFAULT, temp)] / frequencies[(end, level, KV_DEFAULT, None)]
                           for level in end_points])
        values /= values[1]
        slope_low = (values[1] - values[0]) / (levels[1] - levels[0])
        slope_high = (values[2] - values[1]) / (levels[2] - levels[1])
        if vctrl <= levels[1]:
            shapes.append(values[1] + (vctrl - levels[1]) * slope_low)
        else:
            shapes.append(values[1] + (vctrl - levels[1]) * slope_high)
    weight = (band - END_BANDS[0]) / (END_BANDS[1] - END_BANDS[0])
    return middle * (shapes[0] + weight * (shapes[1] - shapes[0]))


def corner_frequency(frequencies, band, vctrl, middle_level=MIDDLE):
    """Frequency at the corner temperature. Bands outside SHAPE_BANDS take their ratio to
    the middle tap at the ends of the range from the shape bands, interpolated by the logarithm
    of the frequency at the middle tap."""
    if (band, vctrl, KV_DEFAULT, None) in frequencies:
        return frequencies[(band, vctrl, KV_DEFAULT, None)]
    middles = [math.log(frequencies[(shape, middle_level, KV_DEFAULT, None)]) for shape in SHAPE_BANDS]
    ratios = [frequencies[(shape, vctrl, KV_DEFAULT, None)] / frequencies[(shape, middle_level, KV_DEFAULT, None)]
              for shape in SHAPE_BANDS]
    middle = frequencies[(band, middle_level, KV_DEFAULT, None)]
    return middle * float(np.interp(math.log(middle), middles, ratios))


def oscillator_tables(frequencies, temps, corner_temp, kv_points=True, window=WINDOW_POINTS):
    """vco_* and kv_* parameters from the measured frequencies. Without kv_points, only the
    default kv code's ratio is written, and kv_codes tells the model so."""
    others = other_temps(temps, corner_temp)
    table_temps = sorted(others + [corner_temp])
    points = vctrl_points(window)
    kv_levels = (window[0], window[2])
    params = {"vco_scale": 1.0, "vco_temps": len(table_temps), "vco_points": len(points)}
    for index, temp in enumerate(table_temps):
        params[f"vco_temp[{index}]"] = temp
    for index, vctrl in enumerate(points):
        params[f"vco_vctrl[{index}]"] = vctrl
    if any(np.diff([frequencies[(shape, window[1], KV_DEFAULT, None)] for shape in SHAPE_BANDS]) <= 0):
        raise CharacterisationError(f"the bands do not rise at {window[1]} V")
    for band in range(BANDS):
        row = [corner_frequency(frequencies, band, vctrl, window[1]) for vctrl in points]
        if np.any(np.diff(row) <= 0):
            raise CharacterisationError(f"band {band} does not rise with vctrl at the corner: {row}")
        for index, temp in enumerate(table_temps):
            for point, vctrl in enumerate(points):
                value = row[point]
                if temp != corner_temp:
                    value *= temperature_ratio(frequencies, temp, band, vctrl, window)
                params[f"vco_freq[{index}][{band}][{point}]"] = value
    codes = range(4) if kv_points else (KV_DEFAULT,)
    params["kv_codes"] = sum(1 << kv for kv in codes)
    for kv in codes:
        if kv == KV_DEFAULT:
            ratios = [1.0, 1.0]
        else:
            ratios = [frequencies[(KV_BAND, vctrl, kv, None)] / frequencies[(KV_BAND, vctrl, KV_DEFAULT, None)]
                      for vctrl in kv_levels]
        for point, vctrl in enumerate(points):
            value = ratios[0] + (vctrl - kv_levels[0]) * (ratios[1] - ratios[0]) / (kv_levels[1] - kv_levels[0])
            if not value > 0:
                raise CharacterisationError(f"kv {kv} ratio at {vctrl} V is {value!r}")
            params[f"kv_ratio[{kv}][{point}]"] = value
    return params


# Whole characterisation

def characterise(env, folder, workers, temps=(None,), progress=None, details=None, kv_points=True):
    """Measure every model parameter at the corner of env; returns the parameters by name.

    temps lists the temperatures of the oscillator table, None standing for the corner's own.
    Without kv_points the gain ratios of the kv codes other than the default are left out, and
    the model stops if one of them is selected.
    The block runs go one at a time, then the oscillator points on workers ngspice processes,
    one run folder each. Figures that the model does not use go into details when a dict is
    given.
    """
    progress = progress or (lambda text: print(f"# {text}", flush=True))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    check_netlist(env["netlist"])
    corner_temp = corner_temperature(env["header"])
    block_runs = {"pump": measure_pump, "timing": measure_timing, "capacitance": measure_capacitance,
                  "kick": measure_kick}

    # Ladder taps first, since the oscillator table runs at them
    found = measure_vset(env, folder / "vset")
    progress("vset: " + ", ".join(f"{key} = {value:.4g}" for key, value in found.items()))
    window = window_levels(found, float(env["vdd"]))
    points = oscillator_points(temps, corner_temp, kv_points, window)
    progress(f"characterisation at {env['corner']}, {corner_temp:g} C: window {window[0]:.3f}, {window[1]:.3f} and "
             f"{window[2]:.3f} V, {len(block_runs) + 1} block runs and {len(points)} oscillator points on "
             f"{workers} workers")

    # Blocks, one run at a time; the pump and kick runs start from one run of the bias alone
    information = {}
    start = settled_bias(env, folder / "bias")
    for name, run in block_runs.items():
        if name == "pump":
            result = run(env, folder / name, start=start)
        elif name == "kick":
            result = run(env, folder / name, found, found, start)
        else:
            result = run(env, folder / name)
        if isinstance(result, tuple):
            result, info = result
            information.update(info)
        shown = {**result, **info} if name == "kick" else result
        progress(f"{name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in shown.items()))
        found.update(result)

    # Oscillator points
    frequencies = measure_oscillator(env, folder / "oscillator", points, workers, progress, window)

    params = {"vdda": float(env["vdd"]), "temp_corner": corner_temp}
    params.update({key: found[key] for key in ("t_rst_rise", "t_rst_fall", "t_ref_pfd", "t_pfd_reset")})
    for code in range(ICP_CODES):
        params[f"i_up[{code}]"] = found[f"i_up[{code}]"]
        params[f"i_dn[{code}]"] = found[f"i_dn[{code}]"]
    params.update({key: found[key] for key in ("leak_vctrl", "leak_vint", "c_prop", "c_par", "c_par_hold",
                                               "c_int", "c_int_seg")})
    params.update({"vctrl_min": 0.0, "vctrl_max": float(env["vdd"]), "vctrl_start": 0.0, "vint_start": 0.0})
    params.update({key: found[key] for key in ("tap_low", "tap_mid", "tap_high", "r_vset")})
    params.update(oscillator_tables(frequencies, temps, corner_temp, kv_points, window))
    params.update({"vco_edges": 1, "div_low_cycles": 3})
    if details is not None:
        details.update(information)
    return params
