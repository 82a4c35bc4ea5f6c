#!/usr/bin/env python3
"""Phase noise and jitter estimate of the locked loop."""

import csv
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

# tools goes first, because benches holds this file under the name of tools/noise.py
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import characterise  # noqa: E402
import loop  # noqa: E402
import loopmodel  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import oscillator  # noqa: E402
import pump  # noqa: E402
import spicerun  # noqa: E402

PERIOD = loop.PERIOD
DIVIDE = loop.DIVIDE
BAND = (10e3, 25e6)
WORKERS = 1

# Ring nodes that are kicked and pinned, by type, with the stage number appended
STAGES = 3
NODE_TYPES = ("ph", "src_n", "src_p")
INNER_NODES = [f"{kind}{stage}" for kind in ("src_p", "src_n") for stage in range(STAGES)]
PINNED_NODES = [f"ph{stage}" for stage in range(STAGES)] + INNER_NODES
RECEIVER_NODES = {"ph0", "ph1", "ph2", "q0", "q1", "q2"}

# Start push into ph0: current, edge and length
START_PUSH = (200e-6, 10e-12, 250e-12)

# Free run that sets the bias lines and the kick times
FREE_CYCLES = 30
FREE_STEPS = 100

# Kicks: 0.5 fC in 10 ps, one every KICK_SPACING cycles after START_CYCLES
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 2e-12
KICKS = {"ph": 15, "src_n": 12, "src_p": 12}
START_CYCLES = 14
KICK_SPACING = 4
STEPS_PER_CYCLE = 250
# A kick is read from the mean timing difference of every edge over the two cycles before the
# next one, and is taken as settled when those two cycles agree within SETTLED of its shift or
# SETTLED_FLOOR. Single edges scatter by about 10 fs once the copies are picoseconds apart,
# from the interpolation of the crossings between time steps.
SETTLED = 0.1
SETTLED_FLOOR = 30e-15

# Bias steps for the oscillator's sensitivity to vbp and vbn
BIAS_STEP = 5e-3
BIAS_CYCLES = 8
BIAS_SETTLE = 2
GAIN_AGREEMENT = 0.2

# Device noise
SNAPSHOTS = 32
NOISE_DECADE = 5
NOISE_RANGE = (1e3, 1e9)
OUTPUT_DECADE = 20
# The loop model holds below half the reference, where the band ends too
OUTPUT_RANGE = (1e3, 25e6)
TOP_DEVICES = 5

# Switching paths, each from its first stage to the output edge that the loop uses, and the
# time after which that edge is taken. The reference and detector paths take the second
# reference edge, at PERIOD. The 2/3 chain starts at a phase set by its operating point, so
# the record holds a whole output period after the divider's start.
EDGE_BLOCKS = {"xnocg": "nocg", "xpfd": "pfd", "xcell1": "dmc23", "xctl": "divctl"}
SUPPLIES = ("vdda", "vssa")
PATHS = (("reference", "xnocg", ("clk_b", "clk", *(f"delay{stage}" for stage in range(1, 9)), "pfd_b", "ref_pfd"),
          "rise", 0.5 * PERIOD),
         ("detector", "xpfd", ("r1", "upi", "up_p1", "upb"), "fall", 0.5 * PERIOD),
         ("detector", "xpfd", ("f1", "dni", "dn_n1", "dn"), "rise", 0.5 * PERIOD),
         ("divider", "xcell1", ("mod_b", "mod_out"), "rise", 0.4 * PERIOD),
         ("divider", "xctl", ("out_b", "fb_clk"), "rise", 0.4 * PERIOD))
EDGE_CYCLES = 1
EDGE_RECORD = (0.25 * PERIOD, 1.5 * PERIOD)
EDGE_STEP = 25e-12
STAGE_GAP = 3e-9
MIN_EDGE_CURRENT = 1e-9
FEEDBACK_DELAY = 2e-9
FEEDBACK_LOAD = 10e-15
FIN_EDGE = 50e-12

# Pump states (up, dn) and the stand-in resistances swept for the bias servo
PUMP_STATES = {"both": (1, 1), "up": (1, 0), "dn": (0, 1)}
SERVO_NODES = ("hold", "gate_filt")
STAND_IN = np.logspace(4.5, 6.5, 17)

OSCILLATOR_GROUPS = ("ring", "vccs_bias", "loop_filter")

# Assumed input profile of a typical catalogue 50 MHz crystal oscillator, (offset Hz, dBc/Hz)
CRYSTAL = ((1e2, -105.0), (1e3, -130.0), (1e4, -145.0), (1e5, -150.0), (1e6, -153.0), (1e7, -155.0))


def progress(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Netlist pieces

def subcircuit(netlist, name):
    """Ports and element lines of a subcircuit, continuation lines joined."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = None
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = [word for word in words[2:] if "=" not in word]
            continue
        if inside is not None:
            if words[0].lower().startswith(".ends"):
                return inside, body
            if not words[0].startswith("*"):
                body.append(line.split(";", 1)[0].rstrip())
    raise measure.MeasurementError(f"the netlist defines no subcircuit {name}")


def element_nodes(line):
    """Node-like words of an element line: every word after the name without an '='."""
    return [word for word in line.split()[1:] if "=" not in word]


def probe_cell(netlist, name, nodes):
    """A subcircuit with inner nodes brought out as ports, as subcircuit <name>_probe."""
    ports, body = subcircuit(netlist, name)
    found = {node for line in body for node in element_nodes(line)}
    missing = [node for node in nodes if node not in found]
    if missing:
        raise measure.MeasurementError(f"{name} has no node {', '.join(missing)}")
    return "\n".join([f".subckt {name}_probe " + " ".join(ports + list(nodes)), *body, f".ends {name}_probe"]) + "\n"


def probe_ring(netlist):
    """The ring with its starving nodes brought out as ports, as subcircuit ring_probe."""
    return probe_cell(netlist, "ring", INNER_NODES)


def receivers(netlist):
    """obuf's phase receivers and the gates that they drive, as subcircuit receivers.

    The rest of obuf sits behind them and would make the ring runs eight times as long.
    """
    ports, body = subcircuit(netlist, "obuf")
    kept = [line for line in body if RECEIVER_NODES & set(element_nodes(line))]
    if not any("ph0" in element_nodes(line) for line in kept):
        raise measure.MeasurementError("no obuf element touches ph0")
    return "\n".join([".subckt receivers vdda vssa ph0 ph1 ph2", *kept, ".ends receivers"]) + "\n"


def ring_devices(netlist):
    """Drain and source of each MOSFET of the ring, by instance name."""
    _, body = subcircuit(netlist, "ring")
    devices = {}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x") and "fet" in line:
            devices[words[0].lower()] = (words[1], words[3])
    return devices


def band_controls(vdd, band):
    return characterise.static_controls(vdd, {f"band{bit}": (band >> bit) & 1 for bit in range(3)})


def ring_instance(tag, bias_p, bias_n):
    """A ring with its receivers, started from every phase low with a push on ph0.

    Every phase low is a symmetric state, from which two copies would break out at times set
    by rounding, so the push starts them both the same way. A phase started high would leave
    the floating band capacitors of its stage at the bottom of their swing for microseconds.
    """
    nodes = " ".join(f"{node}_{tag}" for node in ["ph0", "ph1", "ph2"] + INNER_NODES)
    push = characterise.pwl([(0.0, 0.0), (START_PUSH[1], START_PUSH[0]), (START_PUSH[2], START_PUSH[0]),
                             (START_PUSH[2] + START_PUSH[1], 0.0)])
    return [f"xring_{tag} vdda 0 {bias_p} {bias_n} band0 band1 band2 {nodes} ring_probe",
            f"xrx_{tag} vdda 0 ph0_{tag} ph1_{tag} ph2_{tag} receivers",
            f"istart_{tag} 0 ph0_{tag} {push}"]


# Free run on the vccs and bias cell

def free_run(env, folder, band, vctrl, probe, loads):
    """Period and the mean vbp and vbn of the ring on its own bias."""
    vdd = env["vdd"]
    step = 1 / (FREE_STEPS * loop.TARGET)
    stop = FREE_CYCLES / loop.TARGET
    lines = ["* Ring on the vccs, free run", f".include {env['header']}", f".include {env['netlist']}", probe,
             loads, f"vdd vdda 0 {vdd}", f"vctl vctrl 0 {vctrl}"]
    lines += characterise.static_controls(vdd, {"pd": 0, "phi1": 0, "phi2": 0, "kv0": oscillator.KV_DEFAULT & 1,
                                                "kv1": oscillator.KV_DEFAULT >> 1})
    lines += band_controls(vdd, band)
    lines += ["xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs bias",
              "xvccs vdda 0 vctrl kv0 kv1 ib_vccs pd vbp vbn vccs"]
    for pin in ("ib_cp", "ib_ugb"):
        lines.append(f"xld_{pin} {pin} {pin} vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines += ring_instance("f", "vbp", "vbn")
    lines.append(".ic " + " ".join(f"v(ph{stage}_f)=0" for stage in range(STAGES)))
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder) / 'free.dat'} v(ph0_f) v(ph1_f) v(ph2_f) v(vbp) v(vbn)", ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, "free")
    wave = measure.read_wrdata(Path(folder) / "free.dat", ["v(ph0_f)", "v(ph1_f)", "v(ph2_f)", "v(vbp)", "v(vbn)"])
    time_axis = wave["time"]
    rises = measure.crossings(time_axis, wave["v(ph0_f)"], vdd / 2, "rise")
    late = rises[rises > 0.5 * stop]
    if len(late) < 5:
        raise measure.MeasurementError(f"the free run has {len(late)} rising edges of ph0 in its second half")
    period = float(np.mean(np.diff(late)))
    bias = {name: measure.average(time_axis, wave[f"v({name})"], late[0], late[-1]) for name in ("vbp", "vbn")}
    return {"period": period, **bias}


# Kicks

def kick_plan(held):
    """(node type, stage, planned phase, start time) of every kick, the types taking turns.

    The three stages are identical, so each type's kicks rotate over the stages and fill one
    ISF curve for that type, with the phase counted from the kicked stage's own ph rising edge.
    """
    queues = {kind: [(kind, index % STAGES, (index + 0.5) / count) for index in range(count)]
              for kind, count in KICKS.items()}
    order = []
    while any(queues.values()):
        for kind in NODE_TYPES:
            if queues[kind]:
                order.append(queues[kind].pop(0))
    plan = []
    period = held["period"]
    first = held["edge"] + held["period"] * math.ceil((START_CYCLES * period - held["edge"]) / period)
    for number, (kind, stage, phase) in enumerate(order):
        start = first + held["offsets"][stage] + (number * KICK_SPACING + phase) * period - KICK_WIDTH / 2
        plan.append((kind, stage, phase, start))
    return plan


def kick_source(node, starts, charge):
    current = charge / KICK_WIDTH
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        points += [(start, 0.0), (start + KICK_EDGE, current), (start + KICK_WIDTH, current),
                   (start + KICK_WIDTH + KICK_EDGE, 0.0)]
    return f"ik_{node} 0 {node}_k {characterise.pwl(points)}"


def bias_source(name, level, start, period):
    """The kicked copy's bias line, stepped by BIAS_STEP for BIAS_CYCLES from start."""
    points = characterise.steps(level, [(start, level + BIAS_STEP), (start + BIAS_CYCLES * period, level)])
    return f"v{name}_k {name}_k 0 {characterise.pwl(points)}"


def held_deck(env, folder, band, free, probe, loads, plan=None):
    """Ring runs on held bias lines: the quiet copy alone, or with plan its kicked twin too.

    The bias lines are held at the free run's mean, so that the copies share no bias node and
    a kick does not reach the quiet copy. The vccs's own noise reaches the ring through the
    gains on vbp and vbn instead, which the kicked copy's bias lines give by a step after the
    kicks.
    """
    vdd = env["vdd"]
    period = free["period"]
    step = period / STEPS_PER_CYCLE
    lines = [f"* Ring on held bias lines{', kicked' if plan else ''}", f".include {env['header']}",
             f".include {env['netlist']}", probe, loads, f"vdd vdda 0 {vdd}"]
    lines += band_controls(vdd, band)

    # Quiet copy
    lines += [f"vbp_q vbp_q 0 {free['vbp']:.6f}", f"vbn_q vbn_q 0 {free['vbn']:.6f}"]
    lines += ring_instance("q", "vbp_q", "vbn_q")
    tags = "q"
    steps_at = {}

    # Kicked copy with its kicks and bias steps
    if plan:
        kicks_end = plan[-1][3] + KICK_SPACING * period
        steps_at = {"vbp": kicks_end, "vbn": kicks_end + BIAS_CYCLES * period}
        stop = steps_at["vbn"] + BIAS_CYCLES * period
        tags = "qk"
        lines += [bias_source(name, free[name], steps_at[name], period) for name in ("vbp", "vbn")]
        lines += ring_instance("k", "vbp_k", "vbn_k")
        for kind in NODE_TYPES:
            for stage in range(STAGES):
                starts = [start for node_kind, node_stage, _, start in plan if (node_kind, node_stage) == (kind, stage)]
                if starts:
                    lines.append(kick_source(f"{kind}{stage}", starts, KICK_CHARGE))
    else:
        stop = (START_CYCLES + 1) * period
    lines.append(".ic " + " ".join(f"v(ph{stage}_{tag})=0" for stage in range(STAGES) for tag in tags))
    saved = [f"v(ph{stage}_{tag})" for tag in tags for stage in range(STAGES)] + [f"v({node}_q)" for node in INNER_NODES]
    name = "isf" if plan else "held"
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder) / (name + '.dat')} " + " ".join(saved),
              ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, name)
    return measure.read_wrdata(Path(folder) / f"{name}.dat", saved), steps_at


def held_timing(wave, level):
    """Period, a late ph0 rising edge and each stage's delay after it, on held bias lines."""
    rises = [measure.crossings(wave["time"], wave[f"v(ph{stage}_q)"], level, "rise") for stage in range(STAGES)]
    late = rises[0][rises[0] > wave["time"][-1] / 2]
    if len(late) < 4:
        raise measure.MeasurementError(f"the held run has {len(late)} rising edges of ph0 in its second half")
    period = float(np.mean(np.diff(late)))
    offsets = []
    for stage in range(STAGES):
        after = rises[stage][rises[stage] >= late[0]]
        if not len(after):
            raise measure.MeasurementError(f"ph{stage} does not rise after ph0 in the held run")
        offsets.append(float(after[0] - late[0]) % period)
    return {"period": period, "edge": float(late[0]), "offsets": offsets}


def edge_table(wave, tag, level):
    """Rising and falling edges of every phase of one copy, as (kind, stage) -> times."""
    return {(kind, stage): measure.crossings(wave["time"], wave[f"v(ph{stage}_{tag})"], level, kind)
            for stage in range(STAGES) for kind in ("rise", "fall")}


def timing_difference(quiet, kicked, start, end):
    """Edges of the kicked copy less those of the quiet one, between start and end."""
    differences = []
    for key, edges in quiet.items():
        other = kicked[key]
        if abs(len(edges) - len(other)) > 1:
            raise measure.MeasurementError(f"the copies have {len(edges)} and {len(other)} {key} edges")
        count = min(len(edges), len(other))
        delta = other[:count] - edges[:count]
        inside = (edges[:count] > start) & (edges[:count] < end)
        differences += list(delta[inside])
    differences = np.array(differences)
    if len(differences) < 2 * STAGES:
        raise measure.MeasurementError(f"only {len(differences)} edges between {start:.4e} and {end:.4e} s")
    return differences


def stage_phase(rises, moment):
    """Fraction of the cycle from the last rising edge before moment."""
    before = rises[rises <= moment]
    after = rises[rises > moment]
    if not len(before) or not len(after):
        raise measure.MeasurementError(f"no whole cycle around {moment:.4e} s")
    return float((moment - before[-1]) / (after[0] - before[-1]))


def read_kicks(wave, plan, period, level):
    """Measured phase and timing shift of every kick, by node type."""
    quiet = edge_table(wave, "q", level)
    kicked = edge_table(wave, "k", level)
    moments = [start for _, _, _, start in plan] + [plan[-1][3] + KICK_SPACING * period]
    levels = []
    for moment in moments:
        early = np.mean(timing_difference(quiet, kicked, moment - 2 * period, moment - period))
        late = np.mean(timing_difference(quiet, kicked, moment - period, moment))
        levels.append((float(0.5 * (early + late)), float(late - early)))
    if abs(levels[0][0]) > SETTLED_FLOOR:
        raise measure.MeasurementError(f"the copies differ by {levels[0][0] * 1e15:.1f} fs before the first kick")
    worst = 0.0
    found = {kind: ([], []) for kind in NODE_TYPES}
    for number, (kind, stage, _, start) in enumerate(plan):
        shift = levels[number + 1][0] - levels[number][0]
        drift = abs(levels[number + 1][1])
        if not math.isfinite(shift) or drift > max(SETTLED * abs(shift), SETTLED_FLOOR):
            raise measure.MeasurementError(f"kick {number} at {kind}{stage}: shift {shift * 1e15:.2f} fs has not "
                                           f"settled, it moved {drift * 1e15:.2f} fs in the last cycle")
        worst = max(worst, drift)
        phase = stage_phase(quiet[("rise", stage)], start + (KICK_WIDTH + KICK_EDGE) / 2)
        found[kind][0].append(phase)
        found[kind][1].append(shift)
    return found, worst


def bias_gain(wave, steps_at, period, level):
    """Frequency change per volt on vbp and vbn, from the slope of the timing difference."""
    quiet = measure.crossings(wave["time"], wave["v(ph0_q)"], level, "rise")
    kicked = measure.crossings(wave["time"], wave["v(ph0_k)"], level, "rise")
    count = min(len(quiet), len(kicked))
    quiet, kicked = quiet[:count], kicked[:count]
    gains = {}
    for name, start in steps_at.items():
        inside = (quiet > start + BIAS_SETTLE * period) & (quiet < start + BIAS_CYCLES * period)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasurementError(f"{np.count_nonzero(inside)} edges to read the {name} step")
        slope = np.polyfit(quiet[inside], kicked[inside] - quiet[inside], 1)[0]
        gains[name] = -slope / period / BIAS_STEP
    return gains


def measure_isf(env, folder, band, free, probe, loads):
    folder = Path(folder)
    level = env["vdd"] / 2
    wave, _ = held_deck(env, folder, band, free, probe, loads)
    held = held_timing(wave, level)
    plan = kick_plan(held)
    wave, steps_at = held_deck(env, folder, band, free, probe, loads, plan)
    period = held["period"]
    kicks, spread = read_kicks(wave, plan, period, level)
    gains = bias_gain(wave, steps_at, period, level)
    curves = {kind: noise.isf_curve(phases, shifts, KICK_CHARGE) for kind, (phases, shifts) in kicks.items()}

    # Snapshots of the quiet copy over the cycle before the first kick
    rises = {stage: measure.crossings(wave["time"], wave[f"v(ph{stage}_q)"], level, "rise") for stage in range(STAGES)}
    first = rises[0][rises[0] < plan[0][3] - period][-1]
    snapshots = []
    for moment in first + (np.arange(SNAPSHOTS) + 0.5) / SNAPSHOTS * period:
        voltages = {node: float(np.interp(moment, wave["time"], wave[f"v({node}_q)"])) for node in PINNED_NODES}
        isf = {node: float(curves[node[:-1]](stage_phase(rises[int(node[-1])], moment))) for node in PINNED_NODES}
        snapshots.append({"voltages": voltages, "isf": isf})
    return {"period": period, "kicks": kicks, "spread": spread, "gains": gains, "snapshots": snapshots}


# Device noise

def noise_deck(env, folder, band, vctrl, free, gains, snapshots, probe):
    """One session of .noise runs: the pinned ring at every snapshot, then the vccs and bias cell.

    The ring's nodes are held by sources, and the currents into the starving nodes are summed
    by current-controlled sources. Every ring device touches exactly one starving node, so each
    one's contribution there is its own drain noise current. The vccs and bias cell drive a
    second ring, held at the first snapshot as a load, and their output is the frequency noise
    K_p v(vbp) + K_n v(vbn) in MHz.
    """
    vdd = env["vdd"]
    sweep = f"dec {NOISE_DECADE} {NOISE_RANGE[0]:g} {NOISE_RANGE[1]:g} 1"
    lines = ["* Device noise of the ring and the vccs", f".include {env['header']}", f".include {env['netlist']}",
             probe, ".options sparse", f"vdd vdda 0 {vdd}"]
    lines += band_controls(vdd, band)

    # Pinned ring
    nodes = " ".join(f"{node}_n" for node in ["ph0", "ph1", "ph2"] + INNER_NODES)
    lines += [f"vbp_n vbp_n 0 {free['vbp']:.6f}", f"vbn_n vbn_n 0 {free['vbn']:.6f} ac 1",
              f"xring_n vdda 0 vbp_n vbn_n band0 band1 band2 {nodes} ring_probe"]
    for node in PINNED_NODES:
        lines.append(f"vpin_{node} {node}_n 0 dc {snapshots[0]['voltages'][node]:.6f}")
    below = "0"
    for node in INNER_NODES:
        lines.append(f"hsum_{node} sum_{node} {below} vpin_{node} 1")
        below = f"sum_{node}"
    ring_output = below

    # vccs and bias cell on a held ring
    lines += [f"vctl vctrl 0 dc {vctrl:.6f} ac 1"]
    lines += characterise.static_controls(vdd, {"pd": 0, "phi1": 0, "phi2": 0, "kv0": oscillator.KV_DEFAULT & 1,
                                                "kv1": oscillator.KV_DEFAULT >> 1})
    lines += ["xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs bias",
              "xvccs vdda 0 vctrl kv0 kv1 ib_vccs pd vbp vbn vccs"]
    for pin in ("ib_cp", "ib_ugb"):
        lines.append(f"xld_{pin} {pin} {pin} vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    nodes = " ".join(f"{node}_b" for node in ["ph0", "ph1", "ph2"] + INNER_NODES)
    lines.append(f"xring_b vdda 0 vbp vbn band0 band1 band2 {nodes} ring_probe")
    for node in PINNED_NODES:
        lines.append(f"vload_{node} {node}_b 0 dc {snapshots[0]['voltages'][node]:.6f}")
    lines += [f"efreq_p freq_p 0 vbp 0 {gains['vbp'] / 1e6:.6g}", f"efreq_n freq freq_p vbn 0 {gains['vbn'] / 1e6:.6g}"]

    control = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, snapshot in enumerate(snapshots):
        control += [f"alter vpin_{node} dc={value:.6f}" for node, value in snapshot["voltages"].items()]
        control += [f"noise v({ring_output}) vbn_n {sweep}", "setplot noise1",
                    f"write {Path(folder) / f'ring{index:02d}.raw'}", "destroy all"]
    control += [f"noise v(freq) vctl {sweep}", "setplot noise1", f"write {Path(folder) / 'vccs.raw'}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def device_spectra(path, blocks):
    """Total and flicker noise (squared output units per Hz) of each device of the given blocks.

    ngspice names a MOSFET's parts onoise.m.<path>.<model>[.<part>] and a resistor's
    onoise_r.<path>.<body or head>[_<part>]; the parts of one instance are summed.
    """
    raw = measure.read_ascii_raw(path)
    if "frequency" not in raw:
        raise measure.MeasurementError(f"{path} holds no frequency scale")
    totals, flicker = {}, {}
    for name, values in raw.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        parts = name[len("onoise") + 1:].split(".")
        if len(parts) < 4 or parts[1] not in blocks:
            continue
        last = parts[-1]
        if last == "1overf":
            key, table = ".".join(parts[1:-2]), flicker
        elif last.endswith("_1overf"):
            key, table = ".".join(parts[1:-1]), flicker
        elif re.search(r"_(thermal|shot)$", last) or (parts[0] == "m" and len(parts) > 4):
            continue
        else:
            key, table = ".".join(parts[1:-1]), totals
        table[key] = table.get(key, 0.0) + values ** 2
    if not totals:
        raise measure.MeasurementError(f"{path} holds no noise contribution of {', '.join(sorted(blocks))}")
    missing = [key for key in totals if key not in flicker]
    if missing:
        raise measure.MeasurementError(f"{path} has no flicker part for {', '.join(missing[:3])}")
    for key in totals:
        if not (np.all(np.isfinite(totals[key])) and np.all(np.isfinite(flicker[key]))):
            raise measure.MeasurementError(f"{path}: the noise of {key} is not finite")
    return raw["frequency"], totals, flicker


def ring_rates(folder, snapshots, devices):
    """Rate of timing shift from each ring device, split into flicker and white parts."""
    frequency = None
    spectra = []
    for index in range(len(snapshots)):
        path = Path(folder) / f"ring{index:02d}.raw"
        found, totals, flicker = device_spectra(path, {"xring_n"})
        path.unlink()
        if frequency is not None and not np.array_equal(found, frequency):
            raise measure.MeasurementError(f"{path} has another frequency grid")
        frequency = found
        spectra.append((totals, flicker))
    rates = {}
    for device, (drain, source) in devices.items():
        key = f"xring_n.{device}"
        if key not in spectra[0][0]:
            raise measure.MeasurementError(f"the ring's .noise runs have no vector for {device}")
        isf = np.array([snapshot["isf"].get(source, 0.0) - snapshot["isf"].get(drain, 0.0) for snapshot in snapshots])
        flicker = np.array([parts[1][key] for parts in spectra])
        white = np.array([parts[0][key][-1] - parts[1][key][-1] for parts in spectra])
        zero = np.zeros_like(flicker)
        rates[device] = (noise.timing_rate(isf, flicker, np.zeros_like(white)),
                         noise.timing_rate(isf, zero, np.maximum(white, 0.0)))
    return frequency, rates


def check_devices(spectra, netlist, blocks, instance=None):
    """Raise unless every MOSFET and resistor of the blocks has a noise vector."""
    for block in blocks:
        _, body = subcircuit(netlist, block)
        for line in body:
            name = line.split()[0].lower()
            key = f"{instance or 'x' + block}.{name}"
            if name.startswith("x") and ("fet" in line or "res_" in line) and key not in spectra:
                raise measure.MeasurementError(f"the .noise run has no vector for {block} {name}")


def vccs_spectra(folder, netlist):
    """Frequency noise (Hz^2/Hz) of each vccs and bias device, flicker and white, and the gain from vctrl."""
    path = Path(folder) / "vccs.raw"
    frequency, totals, flicker = device_spectra(path, {"xvccs", "xbias"})
    check_devices(totals, netlist, ("vccs", "bias"))
    raw = measure.read_ascii_raw(path)
    path.unlink()
    gain = float(raw["onoise_spectrum"][0] / raw["inoise_spectrum"][0]) * 1e6
    spectra = {key: (flicker[key] * 1e12, (totals[key] - flicker[key]) * 1e12) for key in totals}
    return frequency, spectra, gain


# Switching paths of the reference, the detector and the divider

def block_nodes(netlist, name):
    """Ports of a subcircuit without the supplies, and its inner nodes that drive a gate."""
    ports, body = subcircuit(netlist, name)
    gates = []
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x") and "fet" in line and len(words) > 5 and words[2] not in gates:
            gates.append(words[2])
    signal_ports = [port for port in ports if port not in SUPPLIES]
    inner = [node for node in gates if node not in ports]
    return ports, signal_ports, inner, body


def probe_block(netlist, name):
    """A subcircuit with its gate-driving inner nodes brought out as ports, as <name>_probe."""
    ports, _, inner, body = block_nodes(netlist, name)
    return "\n".join([f".subckt {name}_probe " + " ".join(ports + inner), *body, f".ends {name}_probe"]) + "\n"


def divider_chain():
    """Four 2/3 cells and divctl at N = 16, as in the divider, its output loaded like fb_clk."""
    return ["xcell1 vdda 0 fin 0 mod_in_1 fout_1 mod_out_1 dmc23",
            "xcell2 vdda 0 fout_1 0 mod_in_2 fout_2 mod_in_1 dmc23",
            "xcell3 vdda 0 fout_2 0 mod_in_3 fout_3 mod_in_2 dmc23",
            "xcell4 vdda 0 fout_3 0 vdda fout_4 mod_out_4 dmc23",
            "xctl vdda 0 mod_out_1 mod_in_2 mod_in_3 mod_out_4 vdda fb_div divctl",
            f"cld_fb_div fb_div 0 {FEEDBACK_LOAD:g}"]


def instance_nets(lines, instance, ports):
    """Top-level net of each port of one instance line."""
    for line in lines:
        words = line.split()
        if words[0] == instance:
            if len(words) - 2 != len(ports):
                raise measure.MeasurementError(f"{instance} has {len(words) - 2} connections for {len(ports)} ports")
            return dict(zip(ports, words[1:-1]))
    raise measure.MeasurementError(f"the edge run has no instance {instance}")


def edge_deck(env, icp, vctrl):
    """Reference, detector with the pump as its load, and the 2/3 chain on a clock at N f_ref.

    The feedback source lags the reference source by about nocg's delay to ref_pfd, so both
    detector inputs switch close together as in lock. The bias cell is left out, because the
    pump only loads the detector here and the servo would not settle in a few cycles anyway.
    """
    vdd = env["vdd"]
    lines = characterise.deck_head(env, "Switching points of the reference, detector and divider")
    lines += characterise.reference_clock(vdd) + [line for line in characterise.core_blocks(detector=True, loads=False)
                                                  if line.split()[0] not in ("xbias", "xld_vccs")]
    points = [(0.0, vdd)]
    for cycle in range(EDGE_CYCLES + 1):
        fall = cycle * PERIOD + FEEDBACK_DELAY
        points += [(fall, vdd), (fall + characterise.EDGE, 0.0), (fall + PERIOD / 2, 0.0),
                   (fall + PERIOD / 2 + characterise.EDGE, vdd)]
    lines += [f"vfbsrc fbsrc 0 {characterise.pwl(points)}", "xfbbuf vdda 0 fbsrc fb_clk clock_buffer",
              f"cfb fb_clk 0 {FEEDBACK_LOAD:g}"]
    output_period = PERIOD / DIVIDE
    lines += [f"vfinsrc finsrc 0 pulse({vdd} 0 0 {FIN_EDGE:g} {FIN_EDGE:g} {output_period / 2 - FIN_EDGE:.6e} "
              f"{output_period:.6e})", "xfinbuf vdda 0 finsrc fin clock_buffer"]
    lines += divider_chain()
    codes = {f"icp{bit}": (icp >> bit) & 1 for bit in range(3)}
    lines += characterise.static_controls(vdd, {"pd": 0, "en": 1, **codes})
    lines += [f"vctl vctrl 0 {vctrl:.6f}", f"vint_src vint 0 {vctrl:.6f}"]
    return lines


def edge_run(env, folder, icp, vctrl):
    """Waveforms of every signal node of the blocks on the switching paths."""
    netlist = env["netlist"]
    lines = edge_deck(env, icp, vctrl)
    vectors = {}
    for instance, name in EDGE_BLOCKS.items():
        ports, signal_ports, inner, _ = block_nodes(netlist, name)
        nets = instance_nets(lines, instance, ports)
        for node in signal_ports:
            vectors[(instance, node)] = nets[node]
        for node in inner:
            vectors[(instance, node)] = f"{instance}.{node}"
    saved = sorted({net for net in vectors.values() if net not in ("0", "vdda")})
    start, stop = EDGE_RECORD
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"tran {EDGE_STEP:g} {stop:.6e} {start:.6e} {EDGE_STEP:g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {Path(folder) / 'edges.dat'} " + " ".join(f"v({net})" for net in saved), ".endc", ".end"]
    spicerun.run("\n".join(lines) + "\n", folder, "edges")
    wave = measure.read_wrdata(Path(folder) / "edges.dat", [f"v({net})" for net in saved])
    (Path(folder) / "edges.dat").unlink()
    constant = {"0": 0.0, "vdda": env["vdd"]}

    def trace(key):
        net = vectors[key]
        if net in constant:
            return np.full_like(wave["time"], constant[net])
        return wave[f"v({net})"]

    return wave["time"], trace, vectors


def crossing_slopes(time, values, level):
    """Times and slopes of every crossing of level, either way."""
    above = values >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    slopes = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    times = time[index] + (level - values[index]) / slopes
    return times, slopes


def path_stages(time, trace, instance, nodes, edge, after, level):
    """Crossing time and slope of each node of a path, for the first output edge after a time.

    The output's edge is found first, and each node before it is taken at its last crossing
    before the next node's, so the stages are those of one event.
    """
    times, slopes = crossing_slopes(time, trace((instance, nodes[-1])), level)
    wanted = (times > after) & ((slopes > 0) if edge == "rise" else (slopes < 0))
    if not np.any(wanted):
        raise measure.MeasurementError(f"{instance}.{nodes[-1]} has no {edge} edge after {after:.4e} s")
    found = [(nodes[-1], float(times[wanted][0]), float(slopes[wanted][0]))]
    for node in reversed(nodes[:-1]):
        times, slopes = crossing_slopes(time, trace((instance, node)), level)
        later = found[0][1]
        before = (times < later) & (times > later - STAGE_GAP)
        if not np.any(before):
            raise measure.MeasurementError(f"{instance}.{node} does not switch within {STAGE_GAP * 1e9:g} ns "
                                           f"before {found[0][0]}")
        found.insert(0, (node, float(times[before][-1]), float(slopes[before][-1])))
    return found


def pulse_width(time, values, level, start, active):
    """Width of the first pulse to the active level that starts at start."""
    times, slopes = crossing_slopes(time, values, level)
    ending = times[(times > start + 1e-15) & ((slopes < 0) if active == "high" else (slopes > 0))]
    if not len(ending):
        raise measure.MeasurementError(f"the pulse from {start:.4e} s does not end in the record")
    return float(ending[0] - start)


def switching_points(env, folder, icp, vctrl):
    """Snapshots of every stage of the switching paths, and the pump's overlap at lock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = env["vdd"] / 2
    time, trace, vectors = edge_run(env, folder, icp, vctrl)
    stages = []
    for group, instance, nodes, edge, after in PATHS:
        for node, moment, slope in path_stages(time, trace, instance, nodes, edge, after, level):
            voltages = {key[1]: float(np.interp(moment, time, trace(key))) for key in vectors if key[0] == instance}
            stages.append({"group": group, "instance": instance, "node": node, "time": moment,
                           "slope": slope, "slew": abs(slope), "voltages": voltages})

    # Up and down on-time, from the falls of upb and the rises of dn on the paths
    up_start = next(stage["time"] for stage in stages if (stage["instance"], stage["node"]) == ("xpfd", "upb"))
    dn_start = next(stage["time"] for stage in stages if (stage["instance"], stage["node"]) == ("xpfd", "dn"))
    widths = {"up": pulse_width(time, trace(("xpfd", "upb")), level, up_start, "low"),
              "dn": pulse_width(time, trace(("xpfd", "dn")), level, dn_start, "high")}
    if max(widths.values()) > PERIOD / 4:
        raise measure.MeasurementError(f"pump pulses of {widths['up'] * 1e9:.2f} and {widths['dn'] * 1e9:.2f} ns "
                                       f"are not those of a detector near lock")
    return stages, widths


def edge_noise_deck(env, folder, stages):
    """Pinned blocks and one .noise run at each stage's crossing, its node's current the output."""
    vdd = env["vdd"]
    netlist = env["netlist"]
    sweep = f"dec {NOISE_DECADE} {NOISE_RANGE[0]:g} {NOISE_RANGE[1]:g} 1"
    lines = ["* Device noise at the switching points", f".include {env['header']}", f".include {netlist}",
             ".options sparse", f"vdd vdda 0 {vdd}"]
    pins = {}
    for instance, name in EDGE_BLOCKS.items():
        ports, signal_ports, inner, _ = block_nodes(netlist, name)
        lines.append(probe_block(netlist, name))
        nets = {node: ("vdda" if node == "vdda" else "0") for node in ports if node in SUPPLIES}
        first = next((stage for stage in stages if stage["instance"] == instance), None)
        if first is None:
            continue
        for node in signal_ports + inner:
            nets[node] = f"{instance}_{node}"
            pins[(instance, node)] = f"vp_{instance}_{node}"
            lines.append(f"vp_{instance}_{node} {instance}_{node} 0 dc {first['voltages'][node]:.6f} ac 1")
        lines.append(f"{instance} " + " ".join(nets[node] for node in ports + inner) + f" {name}_probe")
    for stage in stages:
        pin = pins[(stage["instance"], stage["node"])]
        lines.append(f"h_{pin} out_{pin} 0 {pin} 1")

    control = [".control", "set num_threads=1", "set filetype=ascii"]
    for index, stage in enumerate(stages):
        pin = pins[(stage["instance"], stage["node"])]
        control += [f"alter {pins[(stage['instance'], node)]} dc={value:.6f}"
                    for node, value in stage["voltages"].items()]
        control += ["op", f"write {Path(folder) / f'edge{index:02d}_op.raw'}", "destroy all",
                    f"noise v(out_{pin}) {pin} {sweep}", "setplot noise1",
                    f"write {Path(folder) / f'edge{index:02d}.raw'}", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n", pins


def edge_spectra(env, folder, stages, grid):
    """Timing noise (s^2/Hz) of each stage on the output grid, flicker and white."""
    folder = Path(folder)
    deck, pins = edge_noise_deck(env, folder, stages)
    spicerun.run(deck, folder, "edge_noise")
    timing = {}
    for index, stage in enumerate(stages):
        operating = measure.read_ascii_raw(folder / f"edge{index:02d}_op.raw")
        key = f"i({pins[(stage['instance'], stage['node'])]})"
        if key not in operating:
            raise measure.MeasurementError(f"the operating point at {stage['node']} has no {key}")
        # A source's current is positive into its + node, so a rising node's devices push it positive
        current = float(operating[key][0]) * math.copysign(1.0, stage["slope"])
        frequency, totals, flicker = device_spectra(folder / f"edge{index:02d}.raw", {stage["instance"]})
        for name in (f"edge{index:02d}_op.raw", f"edge{index:02d}.raw"):
            (folder / name).unlink()
        check_devices(totals, env["netlist"], (EDGE_BLOCKS[stage["instance"]],), stage["instance"])
        total = sum(totals.values())
        slow = sum(flicker.values())
        if not np.all(total > 0):
            raise measure.MeasurementError(f"no device noise reaches {stage['instance']}.{stage['node']}")
        if not current > MIN_EDGE_CURRENT:
            raise measure.MeasurementError(f"{stage['instance']}.{stage['node']} carries {current * 1e6:.3f} uA "
                                           f"along its edge at its crossing, no switching current")
        window = env["vdd"] / 2 / stage["slew"]
        zero = np.zeros_like(grid)
        flicker_part = noise.edge_timing(resample(frequency, slow, grid), zero, current, window, loop.F_REF)
        white_part = noise.edge_timing(zero, resample(frequency, np.maximum(total - slow, 0.0), grid), current,
                                       window, loop.F_REF)
        stage.update(current=current, window=window)
        timing[(stage["group"], f"{EDGE_BLOCKS[stage['instance']]}.{stage['node']}")] = (flicker_part, white_part)
    return timing


# Pump and its unit current at the on-state

def bias_probe(netlist):
    """The bias cell with its servo's hold and gate_filt nodes brought out, as bias_probe."""
    return probe_cell(netlist, "bias", SERVO_NODES)


def pump_deck(env, icp, vctrl, resistance):
    """Bias cell and pump at the lock point, a resistor standing in for the reference's switched capacitor.

    With phi1 and phi2 held, the servo would find no path from hold, so the resistor carries
    the servo current that the switched capacitor draws. Its thermal noise 4kT/R is that of the
    capacitor's two kT/C samples a cycle, 4kT C f_ref.
    """
    vdd = env["vdd"]
    lines = ["* Pump and bias cell at the on-state", f".include {env['header']}", f".include {env['netlist']}",
             bias_probe(env["netlist"]), ".options sparse", f"vdd vdda 0 {vdd}"]
    levels = {"pd": 0, "phi1": 0, "phi2": 0, "rst": 0, "rstb": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels.update({f"icp{bit}": (icp >> bit) & 1 for bit in range(3)})
    lines += characterise.static_controls(vdd, levels)
    lines += ["xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs " + " ".join(SERVO_NODES) + " bias_probe",
              f"rsc {SERVO_NODES[0]} 0 {resistance:.6g}",
              "xld_vccs ib_vccs ib_vccs vdda vdda sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=4 "
              "ad=7.25 as=10.875 pd=51.16 ps=76.74",
              "xpump vdda 0 up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint pump",
              f"vctl vctrl 0 dc {vctrl:.6f} ac 1", f"vint_src vint 0 dc {vctrl:.6f}", "hpump ipump 0 vctl 1"]
    return lines


def servo_resistance(env, folder, target):
    """Stand-in resistance that puts gate_filt where the running servo settles.

    The sweep loads the bias cell with the diodes of its inputs, as the characterisation's
    bias run does, because operating points of the whole pump cost twenty times as much.
    """
    vdd = env["vdd"]
    lines = ["* Servo stand-in sweep", f".include {env['header']}", f".include {env['netlist']}",
             bias_probe(env["netlist"]), f"vdd vdda 0 {vdd}"]
    lines += characterise.static_controls(vdd, {"pd": 0, "phi1": 0, "phi2": 0})
    lines += ["xbias vdda 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs " + " ".join(SERVO_NODES) + " bias_probe",
              f"rsc {SERVO_NODES[0]} 0 {STAND_IN[0]:.6g}", *characterise.bias_loads()]
    control = [".control", "set num_threads=1"]
    for value in STAND_IN:
        control += [f"alter rsc = {value:.6g}", "op", f"print v({SERVO_NODES[1]})", "destroy all"]
    log = spicerun.run("\n".join(lines + control + [".endc", ".end"]) + "\n", folder, "servo")
    found = [float(value) for value in re.findall(rf"^v\({SERVO_NODES[1]}\)\s*=\s*(\S+)", log, re.MULTILINE)]
    if len(found) != len(STAND_IN):
        raise measure.MeasurementError(f"the servo sweep printed {len(found)} of {len(STAND_IN)} points")
    levels = np.array(found)
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("gate_filt does not rise with the stand-in resistance")
    if not levels[0] < target < levels[-1]:
        raise measure.MeasurementError(f"gate_filt of the running servo, {target:.4f} V, is outside "
                                       f"{levels[0]:.4f} to {levels[-1]:.4f} V of the sweep")
    return float(np.exp(np.interp(target, levels, np.log(STAND_IN))))


def pump_noise(env, folder, icp, vctrl, gate_filt):
    """Current noise (A^2/Hz) into vctrl of each pump and bias device, with both switches on and
    with each alone, and the stand-in resistance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    resistance = servo_resistance(env, folder, gate_filt)
    vdd = env["vdd"]
    sweep = f"dec {NOISE_DECADE} {NOISE_RANGE[0]:g} {NOISE_RANGE[1]:g} 1"
    lines = pump_deck(env, icp, vctrl, resistance)
    control = [".control", "set num_threads=1", "set filetype=ascii"]
    for state, (up, dn) in PUMP_STATES.items():
        control += [f"alter vc_up dc={vdd * up}", f"alter vc_upb dc={vdd * (1 - up)}",
                    f"alter vc_dn dc={vdd * dn}", f"alter vc_dnb dc={vdd * (1 - dn)}",
                    f"noise v(ipump) vctl {sweep}", "setplot noise1", f"write {folder / f'pump_{state}.raw'}",
                    "destroy all"]
    spicerun.run("\n".join(lines + control + [".endc", ".end"]) + "\n", folder, "pump_noise")
    spectra = {}
    frequency = None
    for state in PUMP_STATES:
        path = folder / f"pump_{state}.raw"
        found, totals, flicker = device_spectra(path, {"xpump", "xbias"})
        raw = measure.read_ascii_raw(path)
        stand_in = [name for name in raw if name.startswith("onoise") and name.endswith("rsc")]
        if len(stand_in) != 1:
            raise measure.MeasurementError(f"{path} has {len(stand_in)} noise vectors of the stand-in resistor")
        totals["xbias.c_ref"] = raw[stand_in[0]] ** 2
        flicker["xbias.c_ref"] = np.zeros_like(found)
        path.unlink()
        if frequency is not None and not np.array_equal(found, frequency):
            raise measure.MeasurementError(f"{path} has another frequency grid")
        frequency = found
        spectra[state] = (totals, flicker)
    check_devices(spectra["both"][0], env["netlist"], ("pump", "bias"))
    for state, (totals, _) in spectra.items():
        if not np.all(sum(totals.values()) > 0):
            raise measure.MeasurementError(f"no device noise reaches vctrl with the pump's {state} state")
    return frequency, spectra, resistance


def pump_fractions(widths, i_up, i_dn):
    """Fraction of the period with both switches on, and with up or dn alone, at lock.

    The detector's reset ends both pulses together, so the shorter pulse is its reset delay,
    the overlap. The charge a cycle balances, I_up t_up = I_dn t_dn, so the weaker side stays
    on alone for the overlap times the ratio less one. Leakage and the reset's charge are left
    out of this offset.
    """
    overlap = min(widths.values())
    fractions = {"both": overlap / PERIOD, "up": 0.0, "dn": 0.0}
    if i_up < i_dn:
        fractions["up"] = overlap * (i_dn / i_up - 1) / PERIOD
    else:
        fractions["dn"] = overlap * (i_up / i_dn - 1) / PERIOD
    return overlap, fractions


def pump_sources(frequency, spectra, fractions, i_cp, grid):
    """S_phi at the detector input of each pump and bias device, flicker and white."""
    states = list(PUMP_STATES)
    sources = {}
    for key in spectra["both"][0]:
        block, device = key.split(".", 1)
        flicker = np.array([resample(frequency, spectra[state][1][key], grid) for state in states])
        total = np.array([resample(frequency, spectra[state][0][key], grid) for state in states])
        white = np.maximum(total - flicker, 0.0)
        weights = [fractions[state] for state in states]
        zero = np.zeros_like(flicker)
        parts = (noise.gated_current(weights, flicker, zero), noise.gated_current(weights, zero, white))
        group, name = ("pump", f"pump.{device}") if block == "xpump" else ("bias_pump", f"ib_cp.{device}")
        sources[(group, name)] = tuple(noise.pump_input_phase(part, i_cp) for part in parts)
    return sources


# Loop parameters

def hold_time(env, folder):
    """Time from the comparison to the next reset of C_prop, from the short clock-path run.

    The run is the pump bench's, where rst drives no pump, which moves the hold by picoseconds
    in 18 ns.
    """
    vdd = env["vdd"]
    spicerun.run(pump.skew_deck(env["header"], env["netlist"], vdd, folder), folder, "skew")
    data = measure.read_wrdata(Path(folder) / "skew.dat", ["v(ref_pfd)", "v(rst)"])
    comparisons = measure.crossings(data["time"], data["v(ref_pfd)"], vdd / 2, "rise")
    resets = measure.crossings(data["time"], data["v(rst)"], vdd / 2, "rise")
    leads = characterise.delays_after(resets, comparisons)
    leads = leads[1:] if len(leads) > 1 else leads
    if not len(leads):
        raise measure.MeasurementError("no ref_pfd edge follows a reset in the clock-path run")
    return PERIOD - float(np.median(leads))


def pump_current(env, folder, icp, start):
    """Up and down current of the trimmed code alone, from the characterisation's pump run,
    which starts from the settled bias cell, and the servo's gate_filt there."""
    results, info = characterise.measure_pump(env, folder, codes=[icp], start=start)
    key = f"bias_{SERVO_NODES[1]}_mv"
    if key not in info:
        raise measure.MeasurementError(f"the pump run reports no {key}")
    return results, info[key] / 1e3


def loop_parameters(env, icp):
    """Pump current at icp, C_prop, C_par and C_int, and the hold time, each from its own run.

    C_par is the characterisation's c_par_hold, the capacitance that a held pump pulse sees, as
    the model and its loop figures take it.
    """
    folder = env["dir"]
    start = characterise.settled_bias(env, folder / "bias")
    currents, gate_filt = pump_current(env, folder / "pump", icp, start)
    capacitances, _ = characterise.measure_capacitance(env, folder / "capacitance")
    timing = characterise.measure_timing(env, folder / "timing")
    kick, _ = characterise.measure_kick(env, folder / "kick", timing, capacitances, start)
    capacitances = {**capacitances, "c_par": kick["c_par_hold"]}
    hold_folder = folder / "hold"
    hold_folder.mkdir(parents=True, exist_ok=True)
    parameters = {"i_cp": 0.5 * (currents[f"i_up[{icp}]"] + currents[f"i_dn[{icp}]"]),
                  "i_up": currents[f"i_up[{icp}]"], "i_dn": currents[f"i_dn[{icp}]"], "gate_filt": gate_filt,
                  "t_hold": hold_time(env, hold_folder)}
    parameters.update({key: capacitances[key] for key in ("c_prop", "c_par", "c_int")})
    progress("loop: I_CP {:.2f} uA, C_prop {:.3f} pF, C_par {:.1f} fF, C_int {:.2f} pF, hold {:.3f} ns".format(
        parameters["i_cp"] * 1e6, parameters["c_prop"] * 1e12, parameters["c_par"] * 1e15,
        parameters["c_int"] * 1e12, parameters["t_hold"] * 1e9))
    return parameters


# Oscillator noise

def oscillator_noise(env, band, vctrl):
    """ISF, bias gains and device noise of the ring at the lock point."""
    folder = env["dir"] / "ring"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = env["netlist"]
    probe, loads, devices = probe_ring(netlist), receivers(netlist), ring_devices(netlist)
    free = free_run(env, folder, band, vctrl, probe, loads)
    progress(f"ring on the vccs: {1 / free['period'] / 1e6:.1f} MHz, vbp {free['vbp']:.4f} V, vbn {free['vbn']:.4f} V")
    isf = measure_isf(env, folder, band, free, probe, loads)
    progress(f"{sum(len(phases) for phases, _ in isf['kicks'].values())} kicks of {KICK_CHARGE * 1e15:g} fC read, "
             f"each settled within {isf['spread'] * 1e15:.1f} fs; ring on held bias {1 / isf['period'] / 1e6:.1f} MHz, "
             f"gain {isf['gains']['vbp'] / 1e6:.0f} MHz/V on vbp and {isf['gains']['vbn'] / 1e6:.0f} MHz/V on vbn")
    for kind, (phases, shifts) in isf["kicks"].items():
        ordered = sorted(zip(phases, shifts))
        progress(f"ISF at {kind}: " + " ".join(f"{phase:.2f}:{shift / KICK_CHARGE:+.0f}" for phase, shift in ordered)
                 + " (phase:s/C)")
    spicerun.run(noise_deck(env, folder, band, vctrl, free, isf["gains"], isf["snapshots"], probe), folder, "noise")
    frequency, rates = ring_rates(folder, isf["snapshots"], devices)
    vccs_frequency, vccs, gain = vccs_spectra(folder, netlist)
    if not np.array_equal(frequency, vccs_frequency):
        raise measure.MeasurementError("the ring and vccs .noise runs have different frequency grids")
    return {"frequency": frequency, "ring": rates, "vccs": vccs, "gain": gain, "isf": isf}


# Budget

def resample(frequency, values, grid):
    """A spectrum on another grid, straight lines in log-log between samples."""
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, floor))))


def output_grid():
    count = int(round(OUTPUT_DECADE * math.log10(OUTPUT_RANGE[1] / OUTPUT_RANGE[0]))) + 1
    return np.logspace(math.log10(OUTPUT_RANGE[0]), math.log10(OUTPUT_RANGE[1]), count)


def reference_side(env, icp, vctrl, loop_values, grid):
    """S_phi at the detector input of the pump, its unit current, the reference path, the
    crystal, the detector and the divider, by device or stage."""
    folder = env["dir"] / "edges"
    started = cpu_seconds()
    stages, widths = switching_points(env, folder, icp, vctrl)
    overlap, fractions = pump_fractions(widths, loop_values["i_up"], loop_values["i_dn"])
    progress(f"pump pulses at the switches {widths['up'] * 1e12:.0f} ps up and {widths['dn'] * 1e12:.0f} ps dn, "
             f"overlap {overlap * 1e12:.0f} ps; on-time at lock {100 * fractions['both']:.3f} % both, "
             f"{100 * fractions['up']:.3f} % up alone, {100 * fractions['dn']:.3f} % dn alone")
    frequency, spectra, resistance = pump_noise(env, env["dir"] / "pump_noise", icp, vctrl, loop_values["gate_filt"])
    progress(f"servo stand-in {resistance / 1e3:.1f} kohm for gate_filt {loop_values['gate_filt']:.4f} V")
    inputs = pump_sources(frequency, spectra, fractions, loop_values["i_cp"], grid)
    for key, parts in edge_spectra(env, folder, stages, grid).items():
        inputs[key] = tuple(noise.timing_phase(part, loop.F_REF) for part in parts)
    for stage in stages:
        progress(f"{stage['group']} {EDGE_BLOCKS[stage['instance']]}.{stage['node']}: crossing at "
                 f"{stage['time'] * 1e9:.3f} ns, slew {stage['slew'] / 1e9:.2f} V/ns, {stage['current'] * 1e6:.1f} uA "
                 f"over {stage['window'] * 1e12:.0f} ps")
    inputs[("crystal", "xo")] = (np.zeros_like(grid), noise.profile_phase_noise(CRYSTAL, grid))
    progress(f"pump, reference path, detector and divider runs: {(cpu_seconds() - started) / 60:.2f} min CPU")
    return inputs


def budget(found, loop_values, kvco, temperature, inputs, grid):
    """S_phi of every device at the output, before the loop's shaping and closed-loop.

    Oscillator sources are shaped by |1/(1 + G)|^2. Sources at the detector input are
    multiplied by N^2 and shaped by |G/(1 + G)|^2.
    """
    f0 = loop.TARGET
    frequency = found["frequency"]
    before = {}
    for device, (flicker, white) in found["ring"].items():
        before[("ring", device)] = tuple(noise.timing_phase_noise(resample(frequency, rate, grid), grid, f0)
                                         for rate in (flicker, white))
    for key, (flicker, white) in found["vccs"].items():
        block, device = key.split(".", 1)
        before[("vccs_bias", device)] = tuple(noise.frequency_phase_noise(resample(frequency, part, grid), grid)
                                              for part in (flicker, white))
    variance = noise.ktc_step_variance(loop_values["c_prop"], loop_values["c_par"], loop_values["c_int"], temperature)
    before[("loop_filter", "c_prop")] = (np.zeros_like(grid),
                                         kvco ** 2 * noise.held_spectrum(variance, PERIOD, grid) / grid ** 2)
    gain = noise.loop_gain(grid, loop_values["i_cp"], kvco, DIVIDE, loop_values["c_prop"], loop_values["c_par"],
                           loop_values["c_int"], loop_values["t_hold"])
    closed = {key: tuple(part * noise.high_pass(gain) for part in parts) for key, parts in before.items()}
    for key, parts in inputs.items():
        if key[0] in OSCILLATOR_GROUPS:
            raise measure.MeasurementError(f"input source {key[1]} is in an oscillator group")
        before[key] = tuple(DIVIDE ** 2 * part for part in parts)
        closed[key] = tuple(part * noise.low_pass(gain) for part in before[key])
    return before, closed


def jitter(grid, spectrum):
    return noise.rms_jitter(grid, spectrum, loop.TARGET, *BAND)


def figure_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def group_sums(sources):
    groups = {}
    for (group, _), (flicker, white) in sources.items():
        groups[group] = groups.get(group, 0.0) + flicker + white
    return groups


def write_csv(path, grid, closed, before):
    """Closed-loop spectra by group, the free-running oscillator by group, and the sources at
    the detector input times N^2 before the loop's shaping."""
    names = list(closed)
    oscillator = [name for name in names if name in OSCILLATOR_GROUPS]
    inputs = [name for name in names if name not in OSCILLATOR_GROUPS]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "closed_total_dbc_hz"] + [f"closed_{name}_dbc_hz" for name in names]
                        + ["free_total_dbc_hz"] + [f"free_{name}_dbc_hz" for name in oscillator]
                        + [f"input_{name}_dbc_hz" for name in inputs])
        rows = [grid, noise.dbc_per_hz(sum(closed.values()))]
        rows += [noise.dbc_per_hz(closed[name]) for name in names]
        rows += [noise.dbc_per_hz(sum(before[name] for name in oscillator))]
        rows += [noise.dbc_per_hz(before[name]) for name in oscillator + inputs]
        for values in zip(*rows):
            writer.writerow([f"{values[0]:.6g}"] + [f"{value:.3f}" for value in values[1:]])


def main():
    env = spicerun.bench_environment()
    started = time.monotonic()
    progress(f"noise bench at {env['corner']}, vdd = {env['vdd']} V, run folder {env['dir']}")
    progress("the jitter is an estimate from the impulse sensitivity function and device noise, not a noise "
             "simulation: ngspice's devices are silent in transient")
    temperature = characterise.corner_temperature(env["header"])

    # Lock point by the controller's rules at N = 16
    band, icp, vlock, kvco = loop.choose_preset(env, WORKERS)
    progress(f"lock point: band {band}, icp {icp}, vctrl {vlock:.4f} V, K_VCO {kvco / 1e6:.0f} MHz/V "
             f"({cpu_seconds() / 60:.1f} min CPU)")

    # Loop blocks, then the ring runs, one process at a time
    loop_values = loop_parameters(env, icp)
    found = oscillator_noise(env, band, vlock)
    progress(f"gain through the bias lines {found['gain'] / 1e6:.0f} MHz/V against {kvco / 1e6:.0f} MHz/V "
             f"from the tuning curve ({cpu_seconds() / 60:.1f} min CPU)")

    # Check the bias-line gains and the vccs deck against the tuning curve
    if abs(found["gain"] / kvco - 1) > GAIN_AGREEMENT:
        raise measure.MeasurementError(f"vctrl reaches the ring at {found['gain'] / 1e6:.0f} MHz/V through the "
                                       f"bias-line gains, the tuning curve gives {kvco / 1e6:.0f} MHz/V")
    figures = loopmodel.loop_figures(loop_values["i_cp"], kvco, DIVIDE, loop_values["c_prop"], loop_values["c_par"],
                                     loop_values["c_int"], loop_values["t_hold"])
    progress(f"loop at N = {DIVIDE}: bandwidth {figures['bandwidth_hz'] / 1e6:.3f} MHz, phase margin "
             f"{figures['phase_margin_deg']:.1f} deg")

    # Pump, reference path, crystal, detector and divider at the detector input
    grid = output_grid()
    inputs = reference_side(env, icp, vlock, loop_values, grid)

    # Spectra by device, group and loop
    before, closed = budget(found, loop_values, kvco, temperature, inputs, grid)
    groups = group_sums(closed)
    groups_before = group_sums(before)
    total = sum(groups.values())
    total_free = sum(groups_before[group] for group in OSCILLATOR_GROUPS)
    write_csv(env["dir"] / "phase_noise.csv", grid, groups, groups_before)

    # Device contributions, closed loop
    contributions = {}
    for (group, device), (flicker, white) in closed.items():
        if device in contributions:
            raise measure.MeasurementError(f"two noise sources are named {device}")
        flicker_jitter = jitter(grid, np.maximum(flicker, 1e-300))
        white_jitter = jitter(grid, np.maximum(white, 1e-300))
        contributions[device] = (group, math.hypot(flicker_jitter, white_jitter),
                                 100 * flicker_jitter ** 2 / (flicker_jitter ** 2 + white_jitter ** 2))
    ranked = sorted(contributions, key=lambda device: -contributions[device][1])
    bias_devices = [key.split(".", 1)[1] for key in found["vccs"] if key.startswith("xbias.")]
    bias_spectrum = sum(sum(closed[("vccs_bias", device)]) for device in bias_devices)
    progress(f"vccs_bias holds the bias cell's {len(bias_devices)} devices through ib_vccs, "
             f"{jitter(grid, np.maximum(bias_spectrum, 1e-300)) * 1e12:.3f} ps of it")
    for device in ranked[:12]:
        group, value, share = contributions[device]
        progress(f"{group} {device}: {value * 1e12:.3f} ps, flicker {share:.0f} %")

    # Figures
    measure.print_figure("jitter_ps", jitter(grid, total) * 1e12)
    for group, spectrum in groups.items():
        measure.print_figure(f"jitter_{group}_ps", jitter(grid, np.maximum(spectrum, 1e-300)) * 1e12)
    for offset, label in ((1e5, "100k"), (1e6, "1m")):
        measure.print_figure(f"pn_{label}_dbc_hz", float(noise.dbc_per_hz(resample(grid, total, [offset]))[0]))
        measure.print_figure(f"pn_free_{label}_dbc_hz", float(noise.dbc_per_hz(resample(grid, total_free, [offset]))[0]))
    measure.print_figure("bandwidth_mhz", figures["bandwidth_hz"] / 1e6)
    measure.print_figure("kvco_mhz_per_v", kvco / 1e6)
    named = {device for device in contributions if contributions[device][0] == "ring" and
             re.fullmatch(r"x(ps|ip|in|ns)\d", device)} | set(ranked[:TOP_DEVICES])
    for device in sorted(named, key=lambda device: -contributions[device][1]):
        _, value, share = contributions[device]
        measure.print_figure(f"jitter_{figure_name(device)}_ps", value * 1e12)
        measure.print_figure(f"flicker_share_{figure_name(device)}_pct", share)
    progress(f"noise bench done: ngspice {cpu_seconds() / 60:.1f} min CPU, {(time.monotonic() - started) / 60:.1f} min wall")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, characterise.CharacterisationError,
            loopmodel.LoopError, noise.NoiseError, OSError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
