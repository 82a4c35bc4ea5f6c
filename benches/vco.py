#!/usr/bin/env python3
"""Tuning curves of the oscillator with its loads."""

import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import characterise  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

BANDS = tuple(range(8))
RANGE_ENDS = (0.6, 1.2)
KV = oscillator.KV_DEFAULT
WORKERS = 1

# Typical-corner tuning, used only to size the time step and the run length. The two extreme
# points are run first, sized from the estimate within EXTREME_MARGINS, and their measured ratio
# to the estimate sizes the other runs. Band 0 at 0.75 V and the band step are those of run
# h_ring/vco_tt (schematic).
TYPICAL_BAND0 = 400e6
TYPICAL_BAND_STEP = 1.14
TYPICAL_SLOPE = 0.8
# The extreme points run at 0.66 to 1.39 times the estimate from ss_hot to ff_cold at both
# temperature ends (scratch runs h_cpu/extremes, schematic), so one run sized within these margins
# serves every corner. Sized for 800 MHz with wide margins, both ran twice at tt (run
# h_cpu/vco_tt_before).
EXTREME_MARGINS = (1.5, 0.6)


def progress(text):
    print(f"# {text}", flush=True)


def estimate(band, vctrl):
    """Rough typical frequency of a band at a control voltage, in Hz."""
    return TYPICAL_BAND0 * TYPICAL_BAND_STEP ** band * (1 + TYPICAL_SLOPE * (vctrl - 0.75))


def report(point, result):
    band, vctrl, _, _ = point
    progress(f"band {band} vctrl {vctrl:.2f} V: {result['frequency'] / 1e6:8.2f} MHz, "
             f"{result['steps']:.0f} steps a cycle, duty {result['duty']:.1f} %")


def main():
    env = spicerun.bench_environment()
    progress(f"oscillator bench at {env['corner']}, vdd = {env['vdd']} V, run folder {env['dir']}")

    # Calibration window at the ladder's own taps for this supply and temperature
    taps = characterise.measure_vset(env, env["dir"] / "vset")
    low_tap, _, high_tap = characterise.window_levels(taps, env["vdd"])
    window = (low_tap, high_tap)
    levels = (RANGE_ENDS[0], low_tap, high_tap, RANGE_ENDS[1])
    progress(f"calibration window {low_tap:.3f} to {high_tap:.3f} V from the ladder")

    # Run the slowest and the fastest point first, then size the others from their ratio
    extremes = [(BANDS[0], levels[0], KV, None), (BANDS[-1], levels[-1], KV, None)]
    results = oscillator.run_points(env, extremes, WORKERS, report=report, margins=EXTREME_MARGINS,
                                    estimate=lambda band, vctrl, kv, temp: estimate(band, vctrl))
    low, high = (results[point]["frequency"] / estimate(*point[:2]) for point in extremes)
    progress(f"this corner runs at {low:.2f} to {high:.2f} times the typical estimate")

    def scaled(band, vctrl, kv, temp):
        return (low + (high - low) * band / BANDS[-1]) * estimate(band, vctrl)

    others = [(band, vctrl, KV, None) for band in BANDS for vctrl in levels
              if (band, vctrl, KV, None) not in results]
    results.update(oscillator.run_points(env, others, WORKERS, estimate=scaled, report=report))
    table = {band: {} for band in BANDS}
    details = {}
    for (band, vctrl, _, _), result in results.items():
        table[band][vctrl] = result["frequency"] / 1e6
        details[(band, vctrl)] = (result["duty"], result["currents"])

    # Tuning table as comments and as a file for the plot
    print("# band " + " ".join(f"{vctrl:9.3f} V" for vctrl in levels), flush=True)
    for band in BANDS:
        print(f"# {band:4d} " + " ".join(f"{table[band][vctrl]:7.1f} MHz" for vctrl in levels),
              flush=True)
    with open(env["dir"] / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_mhz"])
        for band in BANDS:
            for vctrl in levels:
                writer.writerow([band, vctrl, f"{table[band][vctrl]:.3f}"])

    # Gain of the band nearest 800 MHz at the middle of the window
    span = high_tap - low_tap
    middle = {band: (table[band][low_tap] + table[band][high_tap]) / 2 for band in BANDS}
    nearest = min(BANDS, key=lambda band: abs(middle[band] - 800))
    gain = (table[nearest][high_tap] - table[nearest][low_tap]) / span
    duty, currents = details[(nearest, high_tap)]
    progress(f"band {nearest} is nearest 800 MHz in the middle of the window")
    for band in BANDS[:-1]:
        progress(f"band {band} to {band + 1}: step {100 * (middle[band + 1] / middle[band] - 1):.1f} %, "
                 f"window {table[band][high_tap] / table[band][low_tap]:.3f}")
    progress(f"at band {nearest}, {high_tap:.3f} V: duty {duty:.1f} %, supply "
             + ", ".join(f"{block} {currents[f'i(vdd_{block})'] * 1e6:.0f} uA" for block in oscillator.SUPPLIES)
             + f", ib_vccs {currents['i(vib)'] * 1e6:.2f} uA")
    for band in BANDS:
        progress(f"band {band} gain {(table[band][high_tap] - table[band][low_tap]) / span:.0f} MHz/V")

    figures = measure.band_figures(table, window=window, ends=RANGE_ENDS)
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
