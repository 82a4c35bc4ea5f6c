#!/usr/bin/env python3
"""Tuning curves of the oscillator with its loads."""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
BANDS = tuple(range(8))
LEVELS = (0.6, 0.75, 1.05, 1.2)
KV = {"kv0": 0, "kv1": 1}
SKIP = 20e-9
CYCLES = 20
STEPS_PER_CYCLE = 50
PARALLEL = 1

# Typical-corner tuning, used only to size the time step and the run length. The corners
# run from 0.7 to 1.4 times these values, so the two extreme points are run first with wide
# margins, and their measured ratio to the estimate sizes the other runs.
TYPICAL_BAND0 = 470e6
TYPICAL_BAND_STEP = 1.118
TYPICAL_SLOPE = 0.8
WIDE_MARGINS = (1.25, 0.65)
TIGHT_MARGINS = (1.05, 0.92)

SUPPLIES = ("vccs", "ring", "obuf", "bias", "load")


def progress(text):
    print(f"# {text}", flush=True)


def estimate(band, vctrl):
    """Rough typical frequency of a band at a control voltage, in Hz."""
    return TYPICAL_BAND0 * TYPICAL_BAND_STEP ** band * (1 + TYPICAL_SLOPE * (vctrl - 0.75))


def defined_cells(path):
    """Names of the subcircuits that a netlist file defines."""
    names = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def controls(vdd, band):
    """Static controls, each from a DC level through 1 kohm."""
    levels = {"pd": 0, "phi1": 0, "phi2": 0, "out_en": 1, "bypass": 0, "ref_clk": 0,
              "div_p": 0, "div_mod": 0, **KV}
    for bit in range(3):
        levels[f"band{bit}"] = (band >> bit) & 1
    lines = []
    for name, level in levels.items():
        lines.append(f"vc_{name} c_{name} 0 {vdd if level else 0}")
        lines.append(f"rc_{name} c_{name} {name} 1k")
    return lines


def deck(env, includes, band, vctrl, expected, margins, data):
    vdd = env["vdd"]
    fast, slow = margins
    step = 1 / (STEPS_PER_CYCLE * fast * expected)
    stop = SKIP + (CYCLES + 1.5) / (slow * expected)
    lines = ["* Oscillator bench", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {path}" for path in includes]
    lines.append(spicerun.kit_cell("sky130_fd_sc_hd__clkbuf_16"))

    # Supplies, one per block so that each current can be read
    for block in SUPPLIES:
        lines.append(f"vdd_{block} vdd_{block} 0 {vdd}")
    lines += controls(vdd, band)
    lines.append(f"vctl vctrl 0 {vctrl}")

    # Bias cell with its other outputs loaded like the pump's diodes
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
    return "\n".join(lines) + "\n", step


def run_point(env, includes, band, vctrl, expected, margins):
    """Frequency, duty cycle and supply currents of one band at one control voltage."""
    name = f"band{band}_v{int(round(vctrl * 100)):03d}"
    data = env["dir"] / f"{name}.dat"
    names = ["v(clk_out)", "i(vib)"] + [f"i(vdd_{block})" for block in SUPPLIES]
    half = env["vdd"] / 2
    for _ in range(2):
        text, step = deck(env, includes, band, vctrl, expected, margins, data)
        spicerun.run(text, env["dir"], name)
        wave = measure.read_wrdata(data, names)
        time = wave["time"]
        late = time > SKIP
        rises = measure.crossings(time[late], wave["v(clk_out)"][late], half, "rise")
        falls = measure.crossings(time[late], wave["v(clk_out)"][late], half, "fall")
        if len(rises) >= CYCLES + 1:
            break
        # Too slow for the estimate: run once more, sized from what was seen
        seen = measure.frequency(rises) if len(rises) >= 2 else expected / 2
        progress(f"{name}: {max(len(rises) - 1, 0)} cycles, running again for {seen / 1e6:.0f} MHz")
        expected = seen
        margins = TIGHT_MARGINS
    if len(rises) < CYCLES + 1:
        raise measure.MeasurementError(f"{name}: {len(rises) - 1} cycles after {SKIP * 1e9:.0f} ns, "
                                       f"{CYCLES} needed")
    frequency = measure.frequency(rises)
    duty = measure.duty_cycle(rises, falls)
    currents = {}
    for key in ["i(vib)"] + [f"i(vdd_{block})" for block in SUPPLIES]:
        currents[key] = -measure.average(time, wave[key], rises[0], rises[-1])
    currents["i(vib)"] = -currents["i(vib)"]
    progress(f"band {band} vctrl {vctrl:.2f} V: {frequency / 1e6:8.2f} MHz over {len(rises) - 1} cycles, "
             f"{1 / (frequency * step):.0f} steps a cycle, duty {duty:.1f} %")
    return frequency, duty, currents


def main():
    env = spicerun.bench_environment()
    progress(f"oscillator bench at {env['corner']}, vdd = {env['vdd']} V, run folder {env['dir']}")

    missing = {"bias", "vccs", "ring", "obuf", "dmc23"} - defined_cells(env["netlist"])
    if missing:
        raise spicerun.SimulationError(f"the netlist lacks {', '.join(sorted(missing))}")
    includes = []

    # Run the slowest and the fastest point first, then size the others from their ratio
    extremes = [(BANDS[0], LEVELS[0]), (BANDS[-1], LEVELS[-1])]
    results = {}
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {point: pool.submit(run_point, env, includes, *point, estimate(*point), WIDE_MARGINS)
                for point in extremes}
        results.update({point: job.result() for point, job in jobs.items()})
        low, high = (results[point][0] / estimate(*point) for point in extremes)
        progress(f"this corner runs at {low:.2f} to {high:.2f} times the typical estimate")
        jobs = {}
        for band in BANDS:
            ratio = low + (high - low) * band / BANDS[-1]
            for vctrl in LEVELS:
                if (band, vctrl) not in results:
                    jobs[(band, vctrl)] = pool.submit(run_point, env, includes, band, vctrl,
                                                      ratio * estimate(band, vctrl), TIGHT_MARGINS)
        results.update({point: job.result() for point, job in jobs.items()})
    table = {band: {} for band in BANDS}
    details = {}
    for (band, vctrl), (frequency, duty, currents) in results.items():
        table[band][vctrl] = frequency / 1e6
        details[(band, vctrl)] = (duty, currents)

    # Tuning table as comments and as a file for the plot
    print("# band " + " ".join(f"{vctrl:9.2f} V" for vctrl in LEVELS), flush=True)
    for band in BANDS:
        print(f"# {band:4d} " + " ".join(f"{table[band][vctrl]:7.1f} MHz" for vctrl in LEVELS),
              flush=True)
    with open(env["dir"] / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_mhz"])
        for band in BANDS:
            for vctrl in LEVELS:
                writer.writerow([band, vctrl, f"{table[band][vctrl]:.3f}"])

    # Gain of the band nearest 800 MHz at the middle of the window
    middle = {band: (table[band][0.75] + table[band][1.05]) / 2 for band in BANDS}
    nearest = min(BANDS, key=lambda band: abs(middle[band] - 800))
    gain = (table[nearest][1.05] - table[nearest][0.75]) / 0.3
    duty, currents = details[(nearest, 1.05)]
    progress(f"band {nearest} is nearest 800 MHz at 0.9 V")
    progress(f"at band {nearest}, 1.05 V: duty {duty:.1f} %, supply "
             + ", ".join(f"{block} {currents[f'i(vdd_{block})'] * 1e6:.0f} uA" for block in SUPPLIES)
             + f", ib_vccs {currents['i(vib)'] * 1e6:.2f} uA")
    for band in BANDS:
        progress(f"band {band} gain {(table[band][1.05] - table[band][0.75]) / 0.3:.0f} MHz/V")

    figures = measure.band_figures(table)
    measure.print_figure("f_low_mhz", figures["f_low"])
    measure.print_figure("f_high_mhz", figures["f_high"])
    measure.print_figure("overlap_pct", figures["overlap_pct"])
    measure.print_figure("f_cal_low_mhz", figures["f_cal_low"])
    measure.print_figure("f_cal_high_mhz", figures["f_cal_high"])
    measure.print_figure("cal_overlap_pct", figures["cal_overlap_pct"])
    measure.print_figure("kvco_mhz_per_v", gain)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, OSError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
