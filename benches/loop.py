#!/usr/bin/env python3
"""Closed-loop lock bench of the clock generator on transistors."""

import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import numpy as np  # noqa: E402

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
F_REF = 50e6
PERIOD = 1 / F_REF
DIVIDE = 16
TARGET = DIVIDE * F_REF
STEP = 1.25e-9
LOCK_CYCLES = 100
SETTLE_CYCLES = 10
PRESETTLE = 2.5e-6
SLOW_FREE = {"ring", "obuf", "divider", "vco_b", "divider_b"}
# The oscillator runs with vctrl forced start only the bias from its settled state, because the
# pump's and vccs's nodes follow vctrl. The loop runs start every settled node at the preset.
BIAS_NODES = ("v(xcore.xbias.", "v(xcore.ib_")
SETTLED_NODES = ("v(xcore.",)
CODES = {"icp": 3, "kv": 2, "cint_sel": 0}

# Controller codes: N = 16 uses all four divider cells with p = 0000
DIVIDER_PINS = {"p0": 0, "p1": 0, "p2": 0, "p3": 0, "div_ext": 1}

DRIVERS = """\
* Crystal oscillator output buffer
.subckt xtal_buffer vdd vss in out
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends xtal_buffer
"""


def clock_source(delay, vdd):
    """50 MHz crystal waveform with rising edges at delay + k*PERIOD, in the state it has at t = 0."""
    delay %= PERIOD
    width = PERIOD / 2 - 100e-12
    if delay <= PERIOD / 2:
        return f"vref xtal 0 pulse(0 {vdd} {delay:.6e} 100p 100p {width:.6e} {PERIOD:.6e})"
    return f"vref xtal 0 pulse({vdd} 0 {delay - PERIOD / 2:.6e} 100p 100p {width:.6e} {PERIOD:.6e})"


def controls(vdd, levels, enable_at=None):
    """Static controller outputs through 1 kohm, cp_en rising at enable_at when given."""
    lines = []
    for name, level in levels.items():
        if name == "cp_en" and enable_at is not None:
            lines.append(f"vc_{name} c_{name} 0 pwl(0 0 {enable_at:.6e} 0 {enable_at + 100e-12:.6e} {vdd})")
        else:
            lines.append(f"vc_{name} c_{name} 0 dc {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} 1k")
    return "\n".join(lines)


def level_map(band, cp_en, pre_en=0):
    levels = {"pd": 0, "cp_en": cp_en, "pre_en": pre_en, "pre_sel0": 0, "pre_sel1": 0,
              "out_en": 1, "bypass": 0, "cint_sel": CODES["cint_sel"]}
    for bit in range(3):
        levels[f"band{bit}"] = (band >> bit) & 1
        levels[f"icp{bit}"] = (CODES["icp"] >> bit) & 1
    for bit in range(2):
        levels[f"kv{bit}"] = (CODES["kv"] >> bit) & 1
    levels.update(DIVIDER_PINS)
    return levels


def deck(env, band, stop, ref_delay, force_vctrl=None, preset=None, enable_at=None, release_at=None,
         save=None, state=None):
    vdd = env["vdd"]
    core = env.get("core", ROOT / "circuits/pll_core.spice")
    levels = level_map(band, cp_en=0 if enable_at is None else 1)
    pins = ("ref_clk pd cp_en pre_en pre_sel0 pre_sel1 band0 band1 band2 icp0 icp1 icp2 cint_sel "
            "kv0 kv1 p0 p1 p2 p3 div_ext out_en bypass clk_out clk_vco fb_clk vctrl vint")
    lines = [
        "* pll loop bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *[f".include {level}" for level in env.get("levels", [ROOT / "circuits/divider.spice"])],
        f".include {core}",
        spicerun.kit_cell("sky130_fd_sc_hd__clkbuf_16"),
        DRIVERS,
        "* Supplies: the core alone on vdda, so its current is the IP's power",
        "vdd_core vdda 0 {vdd}",
        "vdd_bench vbench 0 {vdd}",
        "* Reference clock: 50 MHz crystal through its buffer and 20 fF of wire",
        clock_source(ref_delay, vdd),
        "xref vbench 0 xtal ref_clk xtal_buffer",
        "cw_ref ref_clk 0 20f",
        controls(vdd, levels, enable_at),
        f"xcore vdda 0 {pins} pll_core",
        "* Output load: one clkbuf_16 and 50 fF",
        "xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16",
        "cload clk_out 0 50f",
    ]
    if force_vctrl is not None:
        lines.append(f"vforce vctrl 0 dc {force_vctrl}")
    if preset is not None:
        # Hold vctrl and vint at the preset until release, as an initial condition that lasts
        # while the bias and the pump's amplifier settle
        hold = "dc 1" if release_at is None else f"pwl(0 1 {release_at:.6e} 1 {release_at + 100e-12:.6e} 0)"
        lines += [
            f"vpreset preset 0 dc {preset}",
            f"vhold hold 0 {hold}",
            "s_hold_vctrl preset vctrl hold 0 sw_hold",
            "s_hold_vint preset vint hold 0 sw_hold",
            ".model sw_hold sw(vt=0.5 vh=0 ron=100 roff=1e15)",
        ]
    # Start the ring away from its balanced point
    initial = dict(env.get("start_nodes", {"xcore.ph0": 0, "xcore.ph1": vdd}))
    if preset is not None:
        initial.update({"vctrl": preset, "vint": preset})
    initial.update(state or {})
    lines += [f".ic v({node})={value:.6g}" for node, value in initial.items()]
    vectors = save or ["v(clk_out)"]
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran 10p {stop:.6e} 0 25p",
        f"wrdata waves.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_core(path):
    """The core without oscillator and divider, as subcircuit pll_settle."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if line.lower().startswith("x") and words and words[-1] in SLOW_FREE:
            continue
        lines.append(line.replace("pll_core", "pll_settle"))
    return "\n".join(lines) + "\n"


def settled_state(env, band, preset, prefixes):
    """Node voltages of the reference side, pump and vccs after they have settled.

    Runs the core without oscillator and divider, so that its time steps are long, with vctrl
    and vint forced to the preset and the detector off. Every node that is steady over
    the last reference period and whose name starts with one of the prefixes is returned.
    """
    vdd = env["vdd"]
    core = env.get("core", ROOT / "circuits/pll_core.spice")
    (env["dir"] / "settle_core.spice").write_text(settle_core(core))
    pins = ("ref_clk pd cp_en pre_en pre_sel0 pre_sel1 band0 band1 band2 icp0 icp1 icp2 cint_sel "
            "kv0 kv1 p0 p1 p2 p3 div_ext out_en bypass clk_out clk_vco fb_clk vctrl vint")
    stop = PRESETTLE
    lines = [
        "* pll bias and pump settling",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {env['dir'] / 'settle_core.spice'}",
        DRIVERS,
        "vdd_core vdda 0 {vdd}",
        "vdd_bench vbench 0 {vdd}",
        clock_source(5e-9, vdd),
        "xref vbench 0 xtal ref_clk xtal_buffer",
        "cw_ref ref_clk 0 20f",
        controls(vdd, level_map(band, cp_en=0)),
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
        f"tran 50p {stop:.6e} {stop - PERIOD:.6e} 200p uic",
        "write settle.raw",
        "quit",
        ".endc",
        ".end",
    ]
    spicerun.run("\n".join(lines) + "\n", env["dir"], "settle")
    data = measure.read_ascii_raw(env["dir"] / "settle.raw")
    state = {}
    for name, values in data.items():
        if name.startswith(prefixes) and np.ptp(values) < 5e-3:
            state[name[2:-1]] = float(np.mean(values))
    if not state:
        raise measure.MeasurementError("the settling run gave no steady node")
    return state


def oscillator_frequency(env, band, vctrl, tag):
    """clk_out frequency with vctrl forced, the loop open."""
    stop = 90e-9
    spicerun.run(deck(env, band, stop, 5e-9, force_vctrl=vctrl, state=env.get("state")), env["dir"], tag)
    data = measure.read_wrdata(env["dir"] / "waves.txt", ["v(clk_out)"])
    edges = measure.crossings(data["time"], data["v(clk_out)"], env["vdd"] / 2, "rise")
    edges = edges[edges > 30e-9]
    return measure.frequency(edges)


def choose_band(env):
    """Band whose frequency at 0.90 V is nearest the target, as the band search picks it.

    Starts at band 4 and steps towards the target until two neighbours bracket it.
    """
    seen = {}

    def frequency_of(band):
        if band not in seen:
            seen[band] = oscillator_frequency(env, band, 0.90, f"band{band}")
            print(f"# band {band} at 0.90 V: {seen[band] / 1e6:.1f} MHz", flush=True)
        return seen[band]

    band = 4
    while True:
        direction = 1 if frequency_of(band) < TARGET else -1
        neighbour = band + direction
        if not 0 <= neighbour <= 7:
            break
        if (frequency_of(neighbour) - TARGET) * (frequency_of(band) - TARGET) <= 0:
            break
        band = neighbour
    return min(seen, key=lambda key: abs(seen[key] - TARGET))


def preset_voltage(env, band):
    """Control voltage for the target in a band, by secant steps from the window ends."""
    points = [(0.75, oscillator_frequency(env, band, 0.75, "trim_low")),
              (1.05, oscillator_frequency(env, band, 1.05, "trim_high"))]
    for vctrl, frequency in points:
        print(f"# band {band} at {vctrl:.3f} V: {frequency / 1e6:.2f} MHz", flush=True)
    for attempt in range(2):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        guess = v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)
        guess = min(max(guess, 0.45), 1.35)
        frequency = oscillator_frequency(env, band, guess, f"preset{attempt}")
        print(f"# band {band} at {guess:.4f} V: {frequency / 1e6:.3f} MHz", flush=True)
        points.append((guess, frequency))
    (v0, f0), (v1, f1) = points[-2], points[-1]
    return v0 + (TARGET - f0) * (v1 - v0) / (f1 - f0)


def main(argv=None, **overrides):
    env = spicerun.bench_environment(argv)
    env.update(overrides)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# loop bench at {env['corner']}, vdd = {env['vdd']} V, N = {DIVIDE}", flush=True)

    # Settle the bias on its own, to start the oscillator runs from its steady state
    env["state"] = settled_state(env, 4, 0.90, BIAS_NODES)
    print(f"# {len(env['state'])} steady bias nodes taken from the first settling run", flush=True)

    # Choose band and preset vctrl
    band = choose_band(env)
    preset = preset_voltage(env, band)
    print(f"# preset band {band}, vctrl = vint = {preset:.4f} V", flush=True)

    # Settle bias, pump and filter at the preset, to start the loop runs from there
    state = settled_state(env, band, preset, SETTLED_NODES)
    print(f"# {len(state)} steady nodes taken from the second settling run", flush=True)

    # Find the free-running feedback phase with the detector disabled
    vectors = ["v(ref_clk)", "v(xcore.ref_pfd)", "v(fb_clk)", "v(clk_out)", "v(vctrl)", "v(vint)",
               "i(vdd_core)"]
    settle = SETTLE_CYCLES * PERIOD
    first_delay = 5e-9
    spicerun.run(deck(env, band, settle + 30e-9, first_delay, preset=preset, save=vectors,
                      state=state), env["dir"], "free")
    free = measure.read_wrdata(env["dir"] / "waves.txt", vectors)
    half = env["vdd"] / 2
    feedback = measure.crossings(free["time"], free["v(fb_clk)"], half, "rise")
    reference = measure.crossings(free["time"], free["v(xcore.ref_pfd)"], half, "rise")
    after = feedback[feedback > settle + 3e-9]
    if len(after) == 0 or len(reference) == 0:
        raise SystemExit("no feedback or reference edge in the free-running run")
    target_edge = after[0]
    wanted = target_edge - STEP
    shift = (wanted - reference[-1]) % PERIOD
    enable_at = wanted - PERIOD / 2
    release_at = enable_at - 5e-9
    print(f"# feedback edge at {target_edge * 1e9:.3f} ns, reference moved by {shift * 1e9:.3f} ns, "
          f"detector enabled at {enable_at * 1e9:.3f} ns", flush=True)

    # Close the loop from the lag step
    stop = wanted + LOCK_CYCLES * PERIOD + 5e-9
    spicerun.run(deck(env, band, stop, first_delay + shift, preset=preset, enable_at=enable_at,
                      release_at=release_at, save=vectors, state=state), env["dir"], "lock")
    data = measure.read_wrdata(env["dir"] / "waves.txt", vectors)
    reference = measure.crossings(data["time"], data["v(xcore.ref_pfd)"], half, "rise")
    feedback = measure.crossings(data["time"], data["v(fb_clk)"], half, "rise")
    reference = reference[reference > enable_at]
    errors = measure.phase_errors(reference, feedback)
    if len(errors) < LOCK_CYCLES - 2:
        raise SystemExit(f"only {len(errors)} reference cycles measured")
    crystal = measure.crossings(data["time"], data["v(ref_clk)"], half, "rise")
    outputs = measure.crossings(data["time"], data["v(clk_out)"], half, "rise")
    counts = measure.counts_per_cycle(crystal[-11:], outputs)
    power = env["vdd"] * measure.average(data["time"], -data["i(vdd_core)"], crystal[-11], crystal[-1])

    # Record the transient for the plot
    vctrl_at = [float(data["v(vctrl)"][data["time"] <= edge][-1]) for edge in reference[:len(errors)]]
    with open(env["dir"] / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "vctrl_v"])
        for cycle, (edge, error, vctrl) in enumerate(zip(reference, errors, vctrl_at)):
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.2f}", f"{vctrl:.5f}"])
    for cycle in range(0, len(errors), 10):
        print(f"# cycle {cycle}: phase error {errors[cycle] * 1e12:8.1f} ps, vctrl {vctrl_at[cycle]:.4f} V")

    measure.print_figure("initial_error_ps", errors[0] * 1e12)
    measure.print_figure("settled_error_ps", measure.largest_magnitude(errors[-10:]) * 1e12)
    measure.print_figure("count_error", measure.largest_magnitude(counts - DIVIDE))
    measure.print_figure("correction_sign", measure.correction_sign(errors))
    measure.print_figure("power_mw", power * 1e3)
    print(f"# band {band}, preset {preset:.4f} V, final vctrl {vctrl_at[-1]:.4f} V, "
          f"ngspice CPU {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.0f} s", flush=True)
    return errors


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
