"""Control ripple, reference spur and the range of the gain trim."""

import math
import re

import numpy as np

import measure

# Gain trim codes and their weight: the pump current is (4 + icp) units
TRIM_CODES = 8
TRIM_OFFSET = 4


def window_samples(time, value, frequency, start, cycles, points_per_cycle):
    """value resampled at the middles of points_per_cycle equal steps of each whole cycle from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles < 2:
        raise measure.MeasurementError("a drift or fundamental needs at least two whole cycles")
    stop = start + cycles / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"window {start:.4e} to {stop:.4e} s is outside the record "
                                       f"{time[0]:.4e} to {time[-1]:.4e} s")
    grid = start + (np.arange(cycles * points_per_cycle) + 0.5) / (points_per_cycle * frequency)
    return grid, np.interp(grid, time, value)


def cycle_drift(time, value, frequency, start, cycles, points_per_cycle=4000):
    """Change a cycle of the cycle means of value, by a straight line through them."""
    _, sampled = window_samples(time, value, frequency, start, cycles, points_per_cycle)
    means = sampled.reshape(cycles, points_per_cycle).mean(axis=1)
    return float(np.polyfit(np.arange(cycles), means, 1)[0])


def fundamental(time, value, frequency, start, cycles, points_per_cycle=4000, drift=None):
    """Phasor of the component of value at frequency over whole cycles from start, and the drift a cycle.

    The waveform is resampled on a uniform grid. A straight line through the means of the
    cycles is taken off first, so a slow drift does not leak into the fundamental, while a
    periodic waveform, whose cycle means are equal, keeps every harmonic. A drift given from
    a quieter node of the same run is taken off in its place.
    """
    grid, sampled = window_samples(time, value, frequency, start, cycles, points_per_cycle)

    # Remove the drift of the cycle means
    if drift is None:
        drift = cycle_drift(time, value, frequency, start, cycles, points_per_cycle)
    position = (grid - start) * frequency - cycles / 2
    sampled = sampled - drift * position

    angle = 2 * math.pi * frequency * (grid - start)
    cosine = 2 * np.mean(sampled * np.cos(angle))
    sine = 2 * np.mean(sampled * np.sin(angle))
    return complex(cosine, -sine), float(drift)


def phasor_at_zero_drift(first, second):
    """Phasor where the drift is zero, on the line through two (phasor, drift) pairs.

    Both the drift and the step that the net charge leaves on C_prop are linear in the
    feedback phase, so the phasor of a run without net charge lies on that line.
    """
    (phasor_a, drift_a), (phasor_b, drift_b) = first, second
    if drift_a == drift_b:
        raise measure.MeasurementError("two runs with equal drift cannot place the zero")
    weight = -drift_a / (drift_b - drift_a)
    return phasor_a + weight * (phasor_b - phasor_a), weight


def zero_drift_point(runs):
    """Phase and phasor of zero drift from runs {phase: (phasor, drift)}, and whether it was extrapolated.

    The zero is interpolated between the neighbouring phases whose drifts change sign, or else
    extrapolated along the two runs of least drift.
    """
    if len(runs) < 2:
        raise measure.MeasurementError("the zero drift needs two runs or more")
    phases = sorted(runs)
    for low, high in zip(phases, phases[1:]):
        if runs[low][1] * runs[high][1] <= 0:
            phasor, weight = phasor_at_zero_drift(runs[low], runs[high])
            return low + weight * (high - low), phasor, False
    low, high = sorted(sorted(phases, key=lambda phase: abs(runs[phase][1]))[:2])
    phasor, weight = phasor_at_zero_drift(runs[low], runs[high])
    return low + weight * (high - low), phasor, True


def spur_dbc(gain, amplitude, f_ref):
    """Sideband of narrow-band FM: gain in Hz/V, amplitude of the control ripple in V."""
    if not gain > 0:
        raise measure.MeasurementError(f"oscillator gain {gain!r} is not positive")
    if not amplitude > 0:
        raise measure.MeasurementError(f"ripple amplitude {amplitude!r} is not positive")
    return 20 * math.log10(gain * amplitude / (2 * f_ref))


def trim_span_range(trim_target):
    """Count spans over which the code nearest the trim target lies inside 0 to 7.

    Code c is nearer than c - 1 when (2c + 7) times the span is at most twice the target.
    Below the lower end code 8 would be nearer, above the upper end code -1, so the trim
    is pinned at a code end and the loop gain leaves its half-step band.
    """
    low = 2 * trim_target / (2 * TRIM_CODES + 2 * TRIM_OFFSET - 1)
    high = 2 * trim_target / (2 * TRIM_OFFSET - 1)
    return low, high


def span_per_gain(count_cycles, window, divide, f_ref):
    """Count span per Hz/V of oscillator gain across the calibration window."""
    return (window[1] - window[0]) * count_cycles / (divide * f_ref)


def gain_range(trim_target, count_cycles, window, divide, f_ref):
    """Oscillator gains in Hz/V whose count span keeps the trim inside its codes."""
    scale = span_per_gain(count_cycles, window, divide, f_ref)
    low, high = trim_span_range(trim_target)
    return low / scale, high / scale


def sequencer_parameters(text):
    """Default parameters of the sequencer module, from its source text."""
    values = {}
    for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text):
        values[name] = int(value)
    for name in ("COUNT_CYCLES", "TRIM_TARGET"):
        if name not in values:
            raise measure.MeasurementError(f"the sequencer sets no parameter {name}")
    return values


def final_state(data, prefixes, skip=()):
    """Voltage of every node at the end of a record, for the .ic lines of the next run.

    data is an ASCII raw read by measure.read_ascii_raw. Nodes are the names v(NODE) whose
    NODE starts with one of the prefixes and is not in skip. A run that ends on a whole
    reference period leaves the state in which the next run, started at time zero, begins.
    """
    state = {}
    for name, values in data.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith(prefixes) and node not in skip and "#" not in node:
            state[node] = float(values[-1])
    if not state:
        raise measure.MeasurementError("the record holds no node voltage")
    return state


def merged_spans(starts, length):
    """(begin, end) spans of the given length from each start, overlapping ones merged, in time order."""
    if not length > 0:
        raise measure.MeasurementError(f"span length {length!r} is not positive")
    merged = []
    for begin in sorted(float(start) for start in starts):
        if merged and begin <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], begin + length)
        else:
            merged.append([begin, begin + length])
    return [tuple(span) for span in merged]
