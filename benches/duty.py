#!/usr/bin/env python3
"""Output duty cycle bench."""

import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import oscillator  # noqa: E402
import spicerun  # noqa: E402

TARGET = 800e6
TOLERANCE = 0.05
KV = oscillator.KV_DEFAULT
FIRST_BAND = 4
FIRST_VCTRL = 0.9
CONTROL_RANGE = (0.6, 1.2)
# Typical band step and relative gain, used only until two points of one band give the slope
BAND_STEP = 1.14
RELATIVE_GAIN = 0.8
ATTEMPTS = 4
# The duty is read after SETTLE and must agree with the window before it. The restorer in obuf
# settles within 0.1 points by 50 ns in every sample (run h_obuf/mcf70, schematic). Its loop
# turns the simulator's timing error on fast edges into duty, which at 50 steps a cycle wanders
# by up to 0.4 points (run h_obuf/mcf1), so this run takes 70 steps a cycle.
SETTLE = 50e-9
MEASURE_CYCLES = 16
SETTLED_PCT = 0.3
STEPS_PER_CYCLE = 70


def progress(text):
    print(f"# {text}", flush=True)


def next_point(band, vctrl, frequency, slope):
    """Band and control voltage expected to give TARGET from the last point.

    The band is kept while the control voltage it needs stays inside the control range.
    slope is in Hz/V, or None for the typical gain.
    """
    slope = slope or RELATIVE_GAIN * frequency
    if slope <= 0:
        raise measure.MeasurementError(f"band {band} does not rise with vctrl")
    wanted = vctrl + (TARGET - frequency) / slope
    if CONTROL_RANGE[0] <= wanted <= CONTROL_RANGE[1]:
        return band, round(wanted, 4)
    moved = min(7, max(0, band + round(math.log(TARGET / frequency) / math.log(BAND_STEP))))
    if moved == band:
        raise measure.MeasurementError(f"band {band} at {frequency / 1e6:.0f} MHz cannot reach 800 MHz")
    estimate = frequency * BAND_STEP ** (moved - band)
    wanted = vctrl + (TARGET - estimate) / (RELATIVE_GAIN * estimate)
    return moved, round(min(CONTROL_RANGE[1], max(CONTROL_RANGE[0], wanted)), 4)


def duty_between(time, value, half, start, stop):
    """Duty cycle in percent of the whole cycles between start and stop."""
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], value[inside], half, "rise")
    falls = measure.crossings(time[inside], value[inside], half, "fall")
    return measure.duty_cycle(rises, falls), len(rises) - 1


def settled_duty(env, folder, band, vctrl, frequency):
    """Duty cycle and frequency of clk_out once the ring has settled."""
    folder.mkdir(parents=True, exist_ok=True)
    step = 1 / (STEPS_PER_CYCLE * frequency)
    window = MEASURE_CYCLES / frequency
    stop = SETTLE + window + 1 / frequency
    data = folder / "settled.dat"
    deck = oscillator.deck(env, env["header"], band, vctrl, KV, step, stop, data)
    spicerun.run(deck, folder, "settled")
    names = ["v(clk_out)", "i(vib)"] + [f"i(vdd_{block})" for block in oscillator.SUPPLIES]
    wave = measure.read_wrdata(data, names)
    time, value = wave["time"], wave["v(clk_out)"]
    half = env["vdd"] / 2
    if time[-1] < stop * 0.999:
        raise measure.MeasurementError(f"the settled run stopped at {time[-1]:.4e} s")

    # Compare the measured window with the one before it
    duty, cycles = duty_between(time, value, half, SETTLE, stop)
    before, _ = duty_between(time, value, half, SETTLE - window, SETTLE)
    progress(f"duty {before:.2f} % before {SETTLE * 1e9:.0f} ns and {duty:.2f} % over the "
             f"{cycles} cycles after")
    if cycles < 10:
        raise measure.MeasurementError(f"only {cycles} cycles measured")
    if abs(duty - before) > SETTLED_PCT:
        raise measure.MeasurementError(f"the duty cycle moved {duty - before:+.2f} % across "
                                       f"{SETTLE * 1e9:.0f} ns, so it has not settled")
    inside = time >= SETTLE
    rises = measure.crossings(time[inside], value[inside], half, "rise")
    return duty, measure.frequency(rises)


def main():
    env = spicerun.bench_environment()
    oscillator.check_netlist(env["netlist"])
    folder = env["dir"]
    progress(f"duty bench at {env['corner']}, vdd = {env['vdd']} V, run folder {folder}")

    # Measure at the typical setting first, which lands near 800 MHz at tt and in every sample
    band, vctrl = FIRST_BAND, FIRST_VCTRL
    try:
        duty, frequency = settled_duty(env, folder / "settled", band, vctrl, TARGET)
        progress(f"band {band} vctrl {vctrl:.3f} V: {frequency / 1e6:.1f} MHz")
    except measure.MeasurementError as error:
        progress(f"band {band} vctrl {vctrl:.3f} V gave no settled duty cycle ({error}), searching")
        frequency = None

    # Otherwise find band and vctrl for 800 MHz in short runs, then measure there
    if frequency is None or abs(frequency / TARGET - 1) > TOLERANCE:
        previous = None
        if frequency is not None:
            previous = (band, vctrl, frequency)
            band, vctrl = next_point(band, vctrl, frequency, None)
        for attempt in range(ATTEMPTS):
            result = oscillator.run_point(env, folder / f"search{attempt}", band, vctrl, KV,
                                          expected=TARGET if previous else None)
            frequency = result["frequency"]
            progress(f"band {band} vctrl {vctrl:.3f} V: {frequency / 1e6:.1f} MHz")
            if abs(frequency / TARGET - 1) <= TOLERANCE:
                break
            slope = None
            if previous and previous[0] == band and previous[1] != vctrl:
                slope = (frequency - previous[2]) / (vctrl - previous[1])
            previous = (band, vctrl, frequency)
            band, vctrl = next_point(band, vctrl, frequency, slope)
        else:
            raise measure.MeasurementError(f"no point within {TOLERANCE * 100:.0f} % of 800 MHz "
                                           f"after {ATTEMPTS} runs")
        duty, frequency = settled_duty(env, folder / "settled_target", band, vctrl, frequency)

    measure.print_figure("duty_pct", duty)
    measure.print_figure("frequency_mhz", frequency / 1e6)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, OSError) as error:
        print(f"# error: {error}", flush=True)
        sys.exit(1)
