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

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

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


def probe_ring(netlist):
    """The ring with its starving nodes brought out as ports, as subcircuit ring_probe."""
    ports, body = subcircuit(netlist, "ring")
    found = {node for line in body for node in element_nodes(line)}
    missing = [node for node in INNER_NODES if node not in found]
    if missing:
        raise measure.MeasurementError(f"the ring has no node {', '.join(missing)}")
    return "\n".join([".subckt ring_probe " + " ".join(ports + INNER_NODES), *body, ".ends ring_probe"]) + "\n"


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
    lines += [".control", "set num_threads=1", "option method=trap", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames",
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
    lines += [".control", "set num_threads=1", "option method=trap", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {Path(folder) / (name + '.dat')} " + " ".join(saved),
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


def check_devices(spectra, netlist, blocks):
    """Raise unless every MOSFET and resistor of the blocks has a noise vector."""
    for block in blocks:
        _, body = subcircuit(netlist, block)
        for line in body:
            name = line.split()[0].lower()
            if name.startswith("x") and ("fet" in line or "res_" in line) and f"x{block}.{name}" not in spectra:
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


def pump_current(env, folder, icp):
    """Up and down current of the trimmed code alone, from the characterisation's pump run,
    which starts from the settled bias cell."""
    results, _ = characterise.measure_pump(env, folder, codes=[icp])
    return results


def loop_parameters(env, icp):
    """Pump current at icp, C_prop, C_par and C_int, and the hold time, each from its own run."""
    folder = env["dir"]
    currents = pump_current(env, folder / "pump", icp)
    capacitances, _ = characterise.measure_capacitance(env, folder / "capacitance")
    hold_folder = folder / "hold"
    hold_folder.mkdir(parents=True, exist_ok=True)
    parameters = {"i_cp": 0.5 * (currents[f"i_up[{icp}]"] + currents[f"i_dn[{icp}]"]),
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


def budget(found, loop_values, kvco, temperature):
    """Free-running and closed-loop S_phi of every device and group on the output grid."""
    f0 = loop.TARGET
    count = int(round(OUTPUT_DECADE * math.log10(OUTPUT_RANGE[1] / OUTPUT_RANGE[0]))) + 1
    grid = np.logspace(math.log10(OUTPUT_RANGE[0]), math.log10(OUTPUT_RANGE[1]), count)
    frequency = found["frequency"]
    sources = {}
    for device, (flicker, white) in found["ring"].items():
        sources[("ring", device)] = tuple(noise.timing_phase_noise(resample(frequency, rate, grid), grid, f0)
                                          for rate in (flicker, white))
    for key, (flicker, white) in found["vccs"].items():
        block, device = key.split(".", 1)
        sources[("vccs_bias", device)] = tuple(noise.frequency_phase_noise(resample(frequency, part, grid), grid)
                                               for part in (flicker, white))
    variance = noise.ktc_step_variance(loop_values["c_prop"], loop_values["c_par"], loop_values["c_int"], temperature)
    sources[("loop_filter", "c_prop")] = (np.zeros_like(grid),
                                          kvco ** 2 * noise.held_spectrum(variance, PERIOD, grid) / grid ** 2)
    gain = noise.loop_gain(grid, loop_values["i_cp"], kvco, DIVIDE, loop_values["c_prop"], loop_values["c_par"],
                           loop_values["c_int"], loop_values["t_hold"])
    shaping = noise.high_pass(gain)
    return grid, sources, shaping


def jitter(grid, spectrum):
    return noise.rms_jitter(grid, spectrum, loop.TARGET, *BAND)


def figure_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def write_csv(path, grid, groups, shaping):
    names = list(groups)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "closed_total_dbc_hz"] + [f"closed_{name}_dbc_hz" for name in names]
                        + ["free_total_dbc_hz"] + [f"free_{name}_dbc_hz" for name in names])
        free_total = sum(groups.values())
        rows = [grid, noise.dbc_per_hz(free_total * shaping)]
        rows += [noise.dbc_per_hz(groups[name] * shaping) for name in names]
        rows += [noise.dbc_per_hz(free_total)] + [noise.dbc_per_hz(groups[name]) for name in names]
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

    # Spectra by device, group and loop
    grid, sources, shaping = budget(found, loop_values, kvco, temperature)
    groups = {}
    for (group, _), parts in sources.items():
        groups[group] = groups.get(group, 0.0) + parts[0] + parts[1]
    total_free = sum(groups.values())
    total = total_free * shaping
    write_csv(env["dir"] / "phase_noise.csv", grid, groups, shaping)

    # Device contributions, closed loop
    contributions = {}
    for (group, device), (flicker, white) in sources.items():
        if device in contributions:
            raise measure.MeasurementError(f"two noise sources are named {device}")
        flicker_jitter = jitter(grid, np.maximum(flicker * shaping, 1e-300))
        white_jitter = jitter(grid, np.maximum(white * shaping, 1e-300))
        contributions[device] = (group, math.hypot(flicker_jitter, white_jitter),
                                 100 * flicker_jitter ** 2 / (flicker_jitter ** 2 + white_jitter ** 2))
    ranked = sorted(contributions, key=lambda device: -contributions[device][1])
    for device in ranked[:12]:
        group, value, share = contributions[device]
        progress(f"{group} {device}: {value * 1e12:.3f} ps, flicker {share:.0f} %")

    # Figures
    measure.print_figure("jitter_ps", jitter(grid, total) * 1e12)
    for group, spectrum in groups.items():
        measure.print_figure(f"jitter_{group}_ps", jitter(grid, spectrum * shaping) * 1e12)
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
