#!/usr/bin/env python3
"""Divider count bench."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
TEMPLATE = ROOT / "benches/divider.spice"
DIVIDES = (12, 13, 14, 15, 16)
FREQUENCIES = (0.5e9, 1.5e9)
# Counting starts at the third fb_clk rise. From its operating point the divider counted 8
# instead of 16 for its first two periods at ff_cold, 125 C (CI run of commit 76a1b49,
# schematic), and every period from the third on counts N. Each case runs to a quarter period
# past the last measured rise.
SETTLE_PERIODS = 3
MEASURE_PERIODS = 2
GUARD_PERIODS = 0.25
STEPS_PER_CYCLE = 50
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


def case_deck(template, header, netlist, divide, frequency, periods=(SETTLE_PERIODS, MEASURE_PERIODS)):
    """The hand-run deck set to one case, on the corner's header and cell netlist.

    periods holds the settling and measured fb_clk periods, which set the run's length.
    """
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
        elif stripped.startswith((".temp", ".meas")) or re.match(r"\.param\s+vdd\s*=", stripped):
            continue
        elif re.match(r"\.param\s+fin\s*=", stripped):
            lines.append(f".param fin={frequency:.6g} divide={divide}")
            found["point"] += 1
        elif re.match(r"\.param\s+settle_periods\s*=", stripped):
            # the run ends a quarter period after the measured ones, so these set its length
            lines.append(f".param settle_periods={periods[0]} measure_periods={periods[1]}")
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


def frequency_deck(template, header, netlist, vdd, frequency, divides, names):
    """Every divide ratio at one input frequency, one transient each in one ngspice process.

    Each run starts from its own operating point, as a run of its own would. names holds the
    wrdata file of each ratio.
    """
    lines = case_deck(template, header, netlist, divides[0], frequency).splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise measure.MeasurementError("the divider deck has no control section")
    lines = lines[:lines.index(".control")] + lines[lines.index(".endc") + 1:]
    if lines[-1].strip().lower() != ".end":
        raise measure.MeasurementError("the divider deck does not close with .end")

    step = 1 / (STEPS_PER_CYCLE * frequency)
    # KLU gave the same counts and fb_clk widths within 0.01 ps as the default sparse solver, in
    # about four fifths of the time (scratch runs h_cpu/divider_klu, 1.5 GHz at tt, 125 C)
    control = [".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames"]
    for divide, name in zip(divides, names):
        stop = (SETTLE_PERIODS + MEASURE_PERIODS + GUARD_PERIODS) * divide / frequency
        for pin, level in divider_pins(divide).items():
            control.append(f"alter vc_{pin} dc={level * vdd:g}")
        control += [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                    f"wrdata {name} " + " ".join(COLUMNS), "destroy all"]
    control += ["quit", ".endc"]
    return "\n".join(lines[:-1] + control + [".end"]) + "\n"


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


def case_tag(divide, frequency):
    return f"n{divide}_f{int(round(frequency / 1e6))}"


def run_case(env, template, divide, frequency, periods):
    """One case on its own, for a case whose first fb_clk rise came too late for its series."""
    folder = env["dir"] / case_tag(divide, frequency)
    folder.mkdir(parents=True, exist_ok=True)
    deck = case_deck(template, env["header"], env["netlist"], divide, frequency, periods)
    spicerun.run(deck, folder, "divider")
    return measure_case(folder / "divider.dat", env["vdd"])


def run_frequency(env, template, frequency):
    """Every divide ratio at one frequency in one ngspice process. Returns {divide: result}."""
    folder = env["dir"] / f"f{int(round(frequency / 1e6))}"
    folder.mkdir(parents=True, exist_ok=True)
    names = [f"{case_tag(divide, frequency)}.dat" for divide in DIVIDES]
    deck = frequency_deck(template, env["header"], env["netlist"], env["vdd"], frequency, DIVIDES, names)
    spicerun.run(deck, folder, "divider")
    results = {}
    for divide, name in zip(DIVIDES, names):
        try:
            results[divide] = measure_case(folder / name, env["vdd"])
        except measure.MeasurementError as error:
            # Repeat a case that ended short with two more periods, and fail on anything else
            if "periods after settling" not in str(error):
                raise
            progress(f"{case_tag(divide, frequency)}: {error}, repeated with a longer run")
            results[divide] = run_case(env, template, divide, frequency,
                                       (SETTLE_PERIODS, MEASURE_PERIODS + 2))
    return results


def main():
    env = spicerun.bench_environment()
    progress(f"divider bench at {env['corner']}, vdd = {env['vdd']} V, run folder {env['dir']}")
    template = TEMPLATE.read_text()

    # Run every ratio at each frequency, one ngspice process a frequency
    results = {}
    for frequency in FREQUENCIES:
        for divide, result in run_frequency(env, template, frequency).items():
            results[(divide, frequency)] = result
            progress(f"{case_tag(divide, frequency)}: counts {' '.join(str(c) for c in result['counts'])}")

    # Per-case figures
    for (divide, frequency), result in results.items():
        tag = case_tag(divide, frequency)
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
