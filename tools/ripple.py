"""Control ripple, reference spur and the range of the gain trim."""

import math
import re

import numpy as np

import measure

# Gain trim codes and their weight: the pump current is (4 + icp) units
TRIM_CODES = 8
TRIM_OFFSET = 4

# Labels of the spur's parts, and the share of the largest phasor by which their sum may miss
# the total. Both sides integrate the same piecewise-linear record, one by midpoints of 4000
# steps a cycle and one exactly, and they agreed within 2.1e-4 in every lock run (runs
# s_spur_tt2, s_spur_ss_hot and s_spur_ff_cold, schematic except the extracted pump).
PARTS = ("pedestal", "pulse", "rest")
SPLIT_TOLERANCE = 1e-3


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

    A phasor may be an array of them, such as a total and its parts, all taken at one weight.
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


def merged(spans):
    """(begin, end) spans with the overlapping ones joined, in time order."""
    joined = []
    for begin, end in sorted((float(begin), float(end)) for begin, end in spans):
        if joined and begin <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], end)
        else:
            joined.append([begin, end])
    return [tuple(span) for span in joined]


def merged_spans(starts, length):
    """(begin, end) spans of the given length from each start, overlapping ones merged, in time order."""
    if not length > 0:
        raise measure.MeasurementError(f"span length {length!r} is not positive")
    return merged((start, float(start) + length) for start in starts)


# Spur parts by time window

def high_spans(time, value, level):
    """(begin, end) spans in which value is at or above level, a span open at a record end closed there."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = list(measure.crossings(time, value, level, "rise"))
    falls = list(measure.crossings(time, value, level, "fall"))
    if value[0] >= level:
        rises.insert(0, time[0])
    if value[-1] >= level:
        falls.append(time[-1])
    return list(zip(rises, falls))


def split_windows(reset, pulses, settle):
    """Labelled windows (begin, end, label) of the reset and the pump pulses, each with its settling.

    reset and pulses are the spans in which the reset switch or the pump's switches are driven.
    A window runs on for settle after its drive ends, but no further than the next window's
    start. A pulse that overlaps a reset cannot be told from it, so it fails.
    """
    if not settle >= 0:
        raise measure.MeasurementError(f"settling time {settle!r} is negative")
    windows = sorted([(begin, end, "pedestal") for begin, end in merged(reset)]
                     + [(begin, end, "pulse") for begin, end in merged(pulses)])
    for first, second in zip(windows, windows[1:]):
        if second[0] < first[1]:
            raise measure.MeasurementError(
                f"the {first[2]} window from {first[0]:.4e} to {first[1]:.4e} s overlaps the {second[2]} window "
                f"from {second[0]:.4e} s")
    labelled = []
    for index, (begin, end, label) in enumerate(windows):
        following = windows[index + 1][0] if index + 1 < len(windows) else math.inf
        labelled.append((begin, min(end + settle, following), label))
    return labelled


def slope_phasor(time, value, omega, start, begin, end):
    """Integral of the slope of value times exp(-j omega (t - start)) from begin to end.

    value is taken as piecewise linear between its samples, whose slope is constant on each
    step, so every step integrates exactly.
    """
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, value)
    turns = np.exp(-1j * omega * (points - start))
    steps = np.diff(points)
    slopes = np.diff(values) / steps
    return complex(np.sum(slopes * (turns[:-1] - turns[1:])) / (1j * omega))


def split_fundamental(time, value, frequency, start, cycles, windows, drift, points_per_cycle=4000):
    """Fundamental of value as by fundamental(), and its parts from the labelled windows.

    Over whole cycles the fundamental X = 2/(K T) times the integral of v exp(-j w (t - start))
    equals 2/(j w K T) times the integral of dv/dt exp(-j w (t - start)), less the step
    v(stop) - v(start). The slope integral is split into the windows of each label in PARTS,
    and the rest of the time together with the end step goes to 'rest'. The drift is taken
    off first, as fundamental() does. Every cycle must hold the start of exactly one window
    of each label, and the parts must add to the total within SPLIT_TOLERANCE.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise measure.MeasurementError("time and value must be 1-D arrays of one length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasurementError("the record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("the record's time does not increase at every sample")
    total, _ = fundamental(time, value, frequency, start, cycles, points_per_cycle, drift)

    period = 1 / frequency
    stop = start + cycles * period
    for label in PARTS[:-1]:
        begins = np.array([begin for begin, _, name in windows if name == label])
        for cycle in range(cycles):
            low = start + cycle * period
            count = int(np.sum((begins >= low) & (begins < low + period)))
            if count != 1:
                raise measure.MeasurementError(f"cycle {cycle} from {low:.4e} s holds {count} {label} windows, not one")

    # Detrend as fundamental() does
    value = value - drift * ((time - start) * frequency - cycles / 2)
    omega = 2 * math.pi * frequency
    scale = 2 / (1j * omega * cycles * period)

    # Windows clipped to the cycles, the gaps between them to the rest
    parts = dict.fromkeys(PARTS, 0j)
    edge = start
    previous = -math.inf
    for begin, end, label in sorted(windows):
        if label not in PARTS[:-1]:
            raise measure.MeasurementError(f"a window has the label {label!r}, not one of {', '.join(PARTS[:-1])}")
        if begin < previous:
            raise measure.MeasurementError(f"the {label} window from {begin:.4e} s overlaps the one before it")
        previous = end
        begin, end = max(begin, start), min(end, stop)
        if end <= begin:
            continue
        if begin > edge:
            parts["rest"] += scale * slope_phasor(time, value, omega, start, edge, begin)
        parts[label] += scale * slope_phasor(time, value, omega, start, begin, end)
        edge = end
    if stop > edge:
        parts["rest"] += scale * slope_phasor(time, value, omega, start, edge, stop)
    ends = np.interp([start, stop], time, value)
    parts["rest"] -= scale * (ends[1] - ends[0])

    check_parts(total, parts)
    return total, parts


def check_parts(total, parts):
    """Fail unless the parts add to the total within SPLIT_TOLERANCE of the largest phasor."""
    error = abs(sum(parts.values()) - total)
    largest = max([abs(total)] + [abs(part) for part in parts.values()])
    if not error <= SPLIT_TOLERANCE * largest:
        raise measure.MeasurementError(f"the spur's parts add to {abs(sum(parts.values())) * 1e6:.3f} uV against a "
                                       f"total of {abs(total) * 1e6:.3f} uV, {error * 1e6:.3f} uV apart")
