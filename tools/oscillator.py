"""Oscillator runs: vccs, ring and obuf with their loads, forced control voltage."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import spicerun

# Each run starts from an operating point with the ring held, and vbp and vbn then settle with a
# time constant of 4 to 9 ns, the longest at low vctrl and 125 C. Three cycles are read after a
# settling time of SLOW_SKIP at 0.6 V falling linearly to SKIP at 1.2 V, and at least
# SETTLE_CYCLES periods at the slowest expected frequency. Against the mean frequency over 60 to
# 400 ns they read within 0.09% at bands 0, 4 and 7 and 0.6 to 1.2 V of tt (27 and 125 C),
# ss_hot and ff_cold, where twelve cycles after 20 ns read up to 0.26% high at 0.6 V and 125 C
# (scratch runs h_cpu/settle, schematic). The top bands read 0.06 to 0.10% low either way, from
# a drift of the band switches' plates with a time constant of about 80 ns.
SKIP = 20e-9
SLOW_SKIP = 35e-9
SKIP_RANGE = (0.6, 1.2)
SETTLE_CYCLES = 10
CYCLES = 3
STEPS_PER_CYCLE = 50
LEAST_STEPS = 45
FIRST_GUESS = 800e6
WIDE_MARGINS = (1.7, 0.45)
TIGHT_MARGINS = (1.05, 0.92)
SUPPLIES = ("vccs", "ring", "obuf", "bias", "load")
CELLS = {"bias", "vccs", "ring", "obuf", "dmc23"}
KV_DEFAULT = 2
# The frequency is read on ph0, whose slow edges cross vdd/2 a few ps from where the time steps
# put them. clk_out's 60 ps edges fall between two steps, which scatters its periods by 0.26 %
# at 400 MHz against 0.01 % for ph0 (run h_osc/exp b0ph, schematic).
PHASE_COLUMN = "v(ph0)"
COLUMNS = ["v(clk_out)", PHASE_COLUMN, "i(vib)"] + [f"i(vdd_{block})" for block in SUPPLIES]


def defined_cells(path):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def check_netlist(netlist):
    missing = CELLS - defined_cells(netlist)
    if missing:
        raise spicerun.SimulationError(f"the netlist lacks {', '.join(sorted(missing))}")


def controls(vdd, band, kv):
    """Static controls, each from a DC level through 1 kohm."""
    levels = {"pd": 0, "phi1": 0, "phi2": 0, "out_en": 1, "bypass": 0, "ref_clk": 0,
              "div_p": 0, "div_mod": 0}
    for bit in range(3):
        levels[f"band{bit}"] = (band >> bit) & 1
    for bit in range(2):
        levels[f"kv{bit}"] = (kv >> bit) & 1
    lines = []
    for name, level in levels.items():
        lines.append(f"vc_{name} c_{name} 0 {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} 1k")
    return lines


def netlist_lines(env, header, band, vctrl, kv):
    """Every line of an oscillator deck up to its control section."""
    vdd = env["vdd"]
    lines = ["* Oscillator run", f".include {header}", f".include {env['netlist']}",
             spicerun.kit_cell("sky130_fd_sc_hd__clkbuf_16")]

    # Supplies, one per block so that each current can be read
    for block in SUPPLIES:
        lines.append(f"vdd_{block} vdd_{block} 0 {vdd}")
    lines += controls(vdd, band, kv)
    lines.append(f"vctl vctrl 0 {vctrl}")

    # Bias cell, its other outputs loaded like the pump's diodes
    lines.append("xbias vdd_bias 0 pd phi1 phi2 ib_cp ib_ugb ib_vccs_sink bias")
    lines.append("vib ib_vccs ib_vccs_sink 0")
    for pin in ("ib_cp", "ib_ugb"):
        lines.append(f"xld_{pin} {pin} {pin} vdd_load vdd_load sky130_fd_pr__pfet_01v8 "
                     "w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58")

    # Oscillator
    lines.append("xvccs vdd_vccs 0 vctrl kv0 kv1 ib_vccs pd vbp vbn vccs")
    lines.append("xring vdd_ring 0 vbp vbn band0 band1 band2 ph0 ph1 ph2 ring")
    lines.append("xobuf vdd_obuf 0 ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco obuf")

    # Loads: first divider cell dividing by 2, the output buffer cell and 50 fF
    lines.append("xdiv vdd_load 0 clk_vco div_p div_mod div_out div_mod_out dmc23")
    lines.append("cdiv div_out 0 5f")
    lines.append("xclkbuf clk_out 0 0 vdd_load vdd_load clk_out_buffered sky130_fd_sc_hd__clkbuf_16")
    lines.append("cout clk_out 0 50f")

    # Start the ring away from its balanced point
    lines.append(f".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0")
    return lines


def control_lines(runs):
    """A control section with one transient a run, each (vctrl, step, stop, data).

    Runs after the first set the control voltage with alter, so one ngspice process measures
    every level of a band.
    """
    # KLU read the same frequency within 0.002% as the default sparse solver, in about 10% less
    # CPU (scratch runs h_cpu/settle/klu_*, schematic)
    lines = [".control", "set num_threads=1", "option method=trap", "option klu", "set wr_singlescale",
             "set wr_vecnames"]
    for index, (vctrl, step, stop, data) in enumerate(runs):
        if index:
            lines += ["destroy all", f"alter vctl dc={vctrl}"]
        lines += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {data} " + " ".join(COLUMNS)]
    return lines + [".endc", ".end"]


def deck(env, header, band, vctrl, kv, step, stop, data):
    """Transient deck of one point, writing clk_out, ph0 and the supply currents to data."""
    lines = netlist_lines(env, header, band, vctrl, kv) + control_lines([(vctrl, step, stop, data)])
    return "\n".join(lines) + "\n"


def series_deck(env, header, band, kv, runs):
    """Transient deck of several control voltages of one band, one run each."""
    lines = netlist_lines(env, header, band, runs[0][0], kv) + control_lines(runs)
    return "\n".join(lines) + "\n"


def header_at(env, temp, folder):
    """The corner's header with its temperature set to temp, written into folder."""
    if temp is None:
        return env["header"]
    text = Path(env["header"]).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise spicerun.SimulationError(f"the header has {count} .temp lines, one expected")
    path = Path(folder) / f"header_t{temp:g}.spice"
    path.write_text(text)
    return path


def point_name(band, vctrl, kv=KV_DEFAULT, temp=None):
    name = f"band{band}_v{int(round(vctrl * 1000)):04d}_kv{kv}"
    return name if temp is None else f"{name}_t{temp:g}"


def settling(vctrl):
    """Settling time before the read cycles at a control voltage."""
    low, high = SKIP_RANGE
    share = min(1.0, max(0.0, (vctrl - low) / (high - low)))
    return SLOW_SKIP + (SKIP - SLOW_SKIP) * share


def sizing(expected, margins, vctrl=SKIP_RANGE[1]):
    """Time step, stop time and settling time of a run for a frequency expected within margins."""
    fast, slow = margins
    step = 1 / (STEPS_PER_CYCLE * fast * expected)
    skip = max(settling(vctrl), SETTLE_CYCLES / (slow * expected))
    stop = skip + (CYCLES + 1.5) / (slow * expected)
    return step, stop, skip


def analyse(data, vdd, step, skip=SKIP):
    """Figures of one run after its settling time, or the frequency seen when the run is too
    short or too coarse.

    Returns (result, seen): result is None when the run needs repeating.
    """
    wave = measure.read_wrdata(data, COLUMNS)
    time = wave["time"]
    late = time > skip
    half = vdd / 2

    # Frequency on the ring phase, whose slow edges cross the level cleanly
    rises = measure.crossings(time[late], wave[PHASE_COLUMN][late], half, "rise")
    if len(rises) < 2:
        return None, None
    seen = measure.frequency(rises)
    if len(rises) < CYCLES + 1 or 1 / (seen * step) < LEAST_STEPS:
        return None, seen

    # Duty cycle and supply currents over the same whole cycles
    inside = late & (time >= rises[0]) & (time <= rises[-1])
    output = wave["v(clk_out)"][inside]
    clock_rises = measure.crossings(time[inside], output, half, "rise")
    clock_falls = measure.crossings(time[inside], output, half, "fall")
    currents = {key: -measure.average(time, wave[key], rises[0], rises[-1]) for key in COLUMNS[2:]}
    currents["i(vib)"] = -currents["i(vib)"]
    return {"frequency": seen, "duty": measure.duty_cycle(clock_rises, clock_falls),
            "currents": currents, "steps": 1 / (seen * step)}, seen


def run_point(env, folder, band, vctrl, kv=KV_DEFAULT, temp=None, expected=None, margins=None):
    """Frequency, duty cycle and supply currents of one band at one control voltage.

    The first run is sized from expected within margins (tight when not given), or for 800 MHz
    with wide margins when expected is not given; a run with too few cycles or steps a cycle is
    repeated, sized from what it measured.
    Returns a dict with frequency (Hz), duty (%), currents (A by supply name) and steps.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header_at(env, temp, folder)
    name = point_name(band, vctrl, kv, temp)
    data = folder / f"{name}.dat"
    margins = WIDE_MARGINS if expected is None else margins or TIGHT_MARGINS
    expected = expected or FIRST_GUESS
    for attempt in range(3):
        step, stop, skip = sizing(expected, margins, vctrl)
        spicerun.run(deck(env, header, band, vctrl, kv, step, stop, data), folder, name)
        result, seen = analyse(data, env["vdd"], step, skip)
        if result:
            return result
        expected = seen or expected * margins[1] / 2
        margins = TIGHT_MARGINS
    raise measure.MeasurementError(f"{name}: too few cycles or steps a cycle after three runs "
                                   f"(last seen {expected / 1e6:.1f} MHz)")


def run_series(env, folder, band, kv, temp, levels, margins=None):
    """Several control voltages of one band in one ngspice process.

    levels holds (vctrl, expected) pairs, expected in Hz or None, and margins those of
    run_point. A level whose run turns out too short or too coarse is repeated on its own by
    run_point. Returns {vctrl: result}.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header_at(env, temp, folder)
    runs = []
    skips = {}
    for vctrl, expected in levels:
        step, stop, skips[vctrl] = sizing(expected or FIRST_GUESS,
                                          margins or TIGHT_MARGINS if expected else WIDE_MARGINS, vctrl)
        runs.append((vctrl, step, stop, folder / f"{point_name(band, vctrl, kv, temp)}.dat"))
    name = f"band{band}_kv{kv}" + ("" if temp is None else f"_t{temp:g}") + "_series"
    spicerun.run(series_deck(env, header, band, kv, runs), folder, name)

    # Check each level, and repeat a short or coarse one from the frequency it showed
    results = {}
    for vctrl, step, stop, data in runs:
        result, seen = analyse(data, env["vdd"], step, skips[vctrl])
        if result is None:
            result = run_point(env, folder / point_name(band, vctrl, kv, temp), band, vctrl, kv, temp, seen)
        results[vctrl] = result
    return results


def run_points(env, points, workers, folder=None, estimate=None, report=None, margins=None):
    """Run many points, the levels of one band, kv and temperature in one series.

    points holds (band, vctrl, kv, temp) tuples. estimate(band, vctrl, kv, temp), when given,
    sizes the first run within margins (tight when not given). report(point, result) is called
    as each point ends. A lone point runs in its own folder as before; a series runs in a folder
    of its own.
    Returns {point: result}.
    """
    check_netlist(env["netlist"])
    base = Path(folder or env["dir"])
    groups = {}
    for point in points:
        groups.setdefault((point[0], point[2], point[3]), []).append(point)

    def job(group):
        band, kv, temp = group[0][0], group[0][2], group[0][3]
        levels = [(point[1], estimate(*point) if estimate else None) for point in group]
        if len(group) == 1:
            vctrl, guess = levels[0]
            found = {vctrl: run_point(env, base / point_name(band, vctrl, kv, temp), band, vctrl, kv,
                                      temp, guess, margins)}
        else:
            series = f"band{band}_kv{kv}" + ("" if temp is None else f"_t{temp:g}")
            found = run_series(env, base / series, band, kv, temp, levels, margins)
        results = {point: found[point[1]] for point in group}
        if report:
            for point in group:
                report(point, results[point])
        return results

    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(job, group) for group in groups.values()]
        merged = {}
        for future in futures:
            merged.update(future.result())
    return {point: merged[point] for point in points}
