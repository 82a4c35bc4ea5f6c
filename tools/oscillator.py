"""Oscillator runs: vccs, ring and obuf with their loads, forced control voltage."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import spicerun

SKIP = 20e-9
CYCLES = 12
STEPS_PER_CYCLE = 50
LEAST_STEPS = 45
FIRST_GUESS = 800e6
WIDE_MARGINS = (1.7, 0.45)
TIGHT_MARGINS = (1.05, 0.92)
SUPPLIES = ("vccs", "ring", "obuf", "bias", "load")
CELLS = {"bias", "vccs", "ring", "obuf", "dmc23"}
KV_DEFAULT = 2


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


def deck(env, header, band, vctrl, kv, step, stop, data):
    """Transient deck of one point, writing clk_out and the supply currents to data."""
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
    lines += [".control", "set num_threads=1", "option method=trap",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} v(clk_out) i(vib) " + " ".join(f"i(vdd_{block})" for block in SUPPLIES),
              ".endc", ".end"]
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


def run_point(env, folder, band, vctrl, kv=KV_DEFAULT, temp=None, expected=None):
    """Frequency, duty cycle and supply currents of one band at one control voltage.

    The first run is sized from expected (800 MHz with wide margins when not given); a run
    with too few cycles or steps a cycle is repeated, sized from what it measured.
    Returns a dict with frequency (Hz), duty (%), currents (A by supply name) and steps.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header_at(env, temp, folder)
    name = point_name(band, vctrl, kv, temp)
    data = folder / f"{name}.dat"
    names = ["v(clk_out)", "i(vib)"] + [f"i(vdd_{block})" for block in SUPPLIES]
    half = env["vdd"] / 2
    margins = WIDE_MARGINS if expected is None else TIGHT_MARGINS
    expected = expected or FIRST_GUESS
    for attempt in range(3):
        fast, slow = margins
        step = 1 / (STEPS_PER_CYCLE * fast * expected)
        stop = SKIP + (CYCLES + 1.5) / (slow * expected)
        spicerun.run(deck(env, header, band, vctrl, kv, step, stop, data), folder, name)
        wave = measure.read_wrdata(data, names)
        time = wave["time"]
        late = time > SKIP
        rises = measure.crossings(time[late], wave["v(clk_out)"][late], half, "rise")
        falls = measure.crossings(time[late], wave["v(clk_out)"][late], half, "fall")
        seen = measure.frequency(rises) if len(rises) >= 2 else expected * slow / 2
        if len(rises) >= CYCLES + 1 and 1 / (seen * step) >= LEAST_STEPS:
            break
        expected = seen
        margins = TIGHT_MARGINS
    else:
        raise measure.MeasurementError(f"{name}: {len(rises) - 1} cycles at {1 / (seen * step):.0f} "
                                       f"steps a cycle after three runs")
    frequency = measure.frequency(rises)
    currents = {key: -measure.average(time, wave[key], rises[0], rises[-1]) for key in names[1:]}
    currents["i(vib)"] = -currents["i(vib)"]
    return {"frequency": frequency, "duty": measure.duty_cycle(rises, falls), "currents": currents,
            "steps": 1 / (frequency * step)}


def run_points(env, points, workers, folder=None, estimate=None, report=None):
    """Run many points in parallel workers, each point in its own run folder.

    points holds (band, vctrl, kv, temp) tuples. estimate(band, vctrl, kv, temp), when given,
    sizes the first run. report(point, result) is called as each point ends.
    Returns {point: result}.
    """
    check_netlist(env["netlist"])
    base = Path(folder or env["dir"])

    def job(point):
        band, vctrl, kv, temp = point
        guess = estimate(*point) if estimate else None
        result = run_point(env, base / point_name(band, vctrl, kv, temp), band, vctrl, kv, temp, guess)
        if report:
            report(point, result)
        return result

    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = {point: pool.submit(job, point) for point in points}
        return {point: future.result() for point, future in futures.items()}
