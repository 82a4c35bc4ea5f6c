#!/usr/bin/env python3
"""Divider count bench."""

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
TEMPLATE = ROOT / "benches/divider.spice"
DIVIDES = (12, 13, 14, 15, 16)
FREQUENCIES = (0.5e9, 1.5e9)
SETTLE_PERIODS = 3
MEASURE_PERIODS = 3
WORKERS = 2
CELLS = ("obuf", "dmc23", "divctl")
COLUMNS = ("v(clk_vco)", "v(fb_clk)", "i(vdd_div)")


def progress(text):
    print(f"# {text}", flush=True)


def divider_pins(divide):
    """Levels of p0 to p3 and div_ext for a divide ratio.

    N = 8 + p[2:0] with div_ext = 0 covers 12 to 15, and N = 16 + p with div_ext = 1 gives 16.
    """
    if 12 <= divide <= 15:
        code, extend = divide - 8, 0
    elif divide == 16:
        code, extend = 0, 1
    else:
        raise ValueError(f"divide ratio {divide} is outside 12 to 16")
    pins = {f"p{bit}": (code >> bit) & 1 for bit in range(4)}
    pins["div_ext"] = extend
    return pins


def case_deck(template, header, netlist, divide, frequency):
    """The hand-run deck set to one case, on the corner's header and cell netlist."""
    lines = []
    found = {"lib": 0, "divider": 0, "point": 0, "pins": 0, "periods": 0}
    for line in template.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".lib"):
            lines += [f".include {header}", f".include {netlist}"]
            found["lib"] += 1
        elif stripped.startswith(".include"):
            name = Path(line.split()[1]).stem
            if name == "divider":
                lines.append(f".include {ROOT / 'circuits/divider.spice'}")
                found["divider"] += 1
            elif name not in CELLS:
                raise measure.MeasurementError(f"the divider deck includes an unknown file: {line}")
        elif stripped.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", stripped):
            continue
        elif re.match(r"\.param\s+fin\s*=", stripped):
            lines.append(f".param fin={frequency:.6g} divide={divide}")
            found["point"] += 1
        elif re.match(r"\.param\s+settle_periods\s*=", stripped):
            # the run ends two periods after the measured ones, so these set its length
            lines.append(f".param settle_periods={SETTLE_PERIODS} measure_periods={MEASURE_PERIODS}")
            found["periods"] += 1
        elif re.match(r"\.param\s+p0\s*=", stripped):
            pins = divider_pins(divide)
            lines.append(".param " + " ".join(f"{name}={level}" for name, level in pins.items()))
            found["pins"] += 1
        else:
            lines.append(line)
    for key, count in found.items():
        if count != 1:
            raise measure.MeasurementError(f"the divider deck has {count} {key} lines, one expected")
    return "\n".join(lines) + "\n"


def period_counts(feedback_rises, clock_rises, settle, periods):
    """Input clock rises in each fb_clk period, from the settle-th fb_clk rise on.

    At least periods whole periods must follow the settling time.
    """
    feedback_rises = np.asarray(feedback_rises, dtype=float)
    if settle < 1:
        raise ValueError("settling must skip at least the first fb_clk rise")
    measured = feedback_rises[settle - 1:]
    if len(measured) < periods + 1:
        raise measure.MeasurementError(
            f"{max(len(measured) - 1, 0)} fb_clk periods after settling, {periods} needed")
    return measure.counts_per_cycle(measured, clock_rises)


def pulse_widths(rises, falls, start):
    """Shortest high and low times over whole periods that begin at or after start."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise measure.MeasurementError("pulse widths need two rising edges after the start")
    highs, lows = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise measure.MeasurementError(f"period at {begin:.4e} s has {len(inside)} falling edges")
        highs.append(inside[0] - begin)
        lows.append(end - inside[0])
    return min(highs), min(lows)


def count_error(counts):
    """Largest |count - N| over every case, from {(N, frequency): counts}."""
    if not counts:
        raise measure.MeasurementError("no cases to judge")
    worst = 0
    for (divide, _), values in counts.items():
        values = np.asarray(values)
        if values.size == 0:
            raise measure.MeasurementError(f"N = {divide} has no counted periods")
        worst = max(worst, int(np.max(np.abs(values - divide))))
    return worst


def analyse(data, vdd):
    """Counts, fb_clk pulse widths and divider supply current of one case."""
    time = data["time"]
    half = vdd / 2
    feedback_rises = measure.crossings(time, data["v(fb_clk)"], half, "rise")
    feedback_falls = measure.crossings(time, data["v(fb_clk)"], half, "fall")
    clock_rises = measure.crossings(time, data["v(clk_vco)"], half, "rise")
    counts = period_counts(feedback_rises, clock_rises, SETTLE_PERIODS, MEASURE_PERIODS)
    start = feedback_rises[SETTLE_PERIODS - 1]
    end = feedback_rises[-1]
    high, low = pulse_widths(feedback_rises, feedback_falls, start)
    supply = -measure.average(time, data["i(vdd_div)"], start, end)
    return {"counts": counts, "high": high, "low": low, "supply": supply}


def measure_case(path, vdd):
    """Figures of one case from its wrdata file."""
    return analyse(measure.read_wrdata(path, COLUMNS), vdd)


def run_case(env, template, divide, frequency):
    tag = f"n{divide}_f{int(round(frequency / 1e6))}"
    folder = env["dir"] / tag
    folder.mkdir(parents=True, exist_ok=True)
    deck = case_deck(template, env["header"], env["netlist"], divide, frequency)
    spicerun.run(deck, folder, "divider")
    return tag, measure_case(folder / "divider.dat", env["vdd"])


def main():
    env = spicerun.bench_environment()
    progress(f"divider bench at {env['corner']}, vdd = {env['vdd']} V, run folder {env['dir']}")
    template = TEMPLATE.read_text()
    cases = [(divide, frequency) for frequency in FREQUENCIES for divide in DIVIDES]

    # Run every case, two at a time
    progress(f"{len(cases)} cases on {WORKERS} workers")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run_case, env, template, *case) for case in cases}
        results = {}
        for case, future in futures.items():
            tag, result = future.result()
            results[case] = result
            progress(f"{tag}: counts {' '.join(str(c) for c in result['counts'])}")

    # Per-case figures
    for (divide, frequency), result in results.items():
        tag = f"n{divide}_f{int(round(frequency / 1e6))}"
        errors = np.abs(np.asarray(result["counts"]) - divide)
        measure.print_figure(f"count_error_{tag}", float(np.max(errors)))
        measure.print_figure(f"fb_high_{tag}_ns", result["high"] * 1e9)
        measure.print_figure(f"fb_low_{tag}_ns", result["low"] * 1e9)
        measure.print_figure(f"supply_{tag}_ua", result["supply"] * 1e6)

    # Worst over the cases
    measure.print_figure("count_error", count_error({case: r["counts"] for case, r in results.items()}))
    measure.print_figure("fb_high_min_ns", min(r["high"] for r in results.values()) * 1e9)
    measure.print_figure("fb_low_min_ns", min(r["low"] for r in results.values()) * 1e9)
    measure.print_figure("supply_max_ua", max(r["supply"] for r in results.values()) * 1e6)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
