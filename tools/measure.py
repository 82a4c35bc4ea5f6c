"""Waveform measurements for the clock generator benches."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


# Data files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by 'time' (the scale) and each name.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasurementError(f"{path} is empty")
    if not rows:
        raise MeasurementError(f"{path} has a header but no data")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasurementError(f"{path} line {number}: {len(row)} columns, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: non-numeric data ({error})") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: data holds nan or inf")
    columns = {}
    lowered = [name.lower() for name in header]
    columns["time"] = data[:, 0]
    for name in names:
        key = name.lower()
        if key not in lowered[1:]:
            raise MeasurementError(f"{path}: no column {name} (has {', '.join(header)})")
        columns[name] = data[:, lowered.index(key, 1)]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasurementError(f"{path}: scale is not monotonic")
    return columns


def read_ascii_raw(path):
    """Read an ngspice ASCII raw file of one real analysis into a dict of numpy arrays."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    header = {}
    position = 0
    while position < len(lines) and lines[position] != "Variables:":
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: no variable or point count in the header") from error
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path}: only real data is read, flags are {header.get('Flags')!r}")
    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    position += 1 + count
    if position >= len(lines) or lines[position] != "Values:":
        raise MeasurementError(f"{path}: no Values section")
    numbers = " ".join(lines[position + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasurementError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path}: non-numeric value ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path}: point indices are not in order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


# Edges

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated.

    edge is 'rise' or 'fall'. A sample exactly on the level counts once.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, first=0):
    """Mean frequency in Hz from a series of rising-edge times, skipping the first edges."""
    edges = np.asarray(edges, dtype=float)[first:]
    if len(edges) < 2:
        raise MeasurementError("frequency needs at least two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(rises, falls):
    """Mean high time over the period, in percent, from whole cycles that start on a rise."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) < 2:
        raise MeasurementError("duty cycle needs at least two rising edges")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasurementError(f"cycle at {start:.4e} s has {len(inside)} falling edges")
        highs.append((inside[0] - start) / (end - start))
    return 100.0 * float(np.mean(highs))


# Loop figures

def phase_errors(reference, feedback, period=None):
    """Feedback edge minus reference edge, one value per reference edge, in seconds.

    Each reference edge is paired with the nearest feedback edge. Positive means that the
    feedback is late. Reference edges with no feedback edge within half a period are dropped
    at the ends of the record and are an error elsewhere. The period is taken from the
    reference edges unless it is given.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < (1 if period else 2) or len(feedback) < 1:
        raise MeasurementError("phase error needs reference edges and a feedback edge")
    if period is None:
        period = float(np.median(np.diff(reference)))
    errors = []
    for position, edge in enumerate(reference):
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        error = nearest - edge
        if abs(error) > period / 2:
            if position in (0, len(reference) - 1):
                continue
            raise MeasurementError(f"no feedback edge within half a period of {edge:.4e} s")
        errors.append(error)
    return np.array(errors)


def counts_per_cycle(reference, output):
    """Output edges in each interval between successive reference edges."""
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(reference) < 2:
        raise MeasurementError("counting needs at least two reference edges")
    starts = np.searchsorted(output, reference[:-1], side="left")
    ends = np.searchsorted(output, reference[1:], side="left")
    return ends - starts


def correction_sign(errors):
    """1 when the first change of the phase error opposes the initial error, else -1.

    Zero is returned for no change at all, which also fails a row that asks for 1.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2:
        raise MeasurementError("the correction needs two phase errors")
    if errors[0] == 0:
        raise MeasurementError("the initial phase error is zero, so no correction is defined")
    change = errors[1] - errors[0]
    if change == 0:
        return 0
    return 1 if change * errors[0] < 0 else -1


def zero_by_interpolation(x0, y0, x1, y1):
    """x where the straight line through (x0, y0) and (x1, y1) crosses zero."""
    if x0 == x1:
        raise MeasurementError("interpolation needs two distinct abscissae")
    if y0 == y1:
        raise MeasurementError("interpolation needs two distinct ordinates")
    for number in (x0, y0, x1, y1):
        if not math.isfinite(number):
            raise MeasurementError("interpolation got a value that is not finite")
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def zero_of_samples(abscissae, ordinates):
    """x where sampled y crosses zero, from the bracketing pair of neighbours.

    Samples must be in rising order of x. With no sign change, the line through the pair at the
    end nearer zero is extrapolated. Returns (x, extrapolated).
    """
    x = np.asarray(abscissae, dtype=float)
    y = np.asarray(ordinates, dtype=float)
    if len(x) < 2 or len(x) != len(y):
        raise MeasurementError("a zero needs two or more samples of equal count")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("samples must be in rising order of x")
    for index in range(len(x) - 1):
        if y[index] == 0:
            return float(x[index]), False
        if y[index] * y[index + 1] < 0:
            return zero_by_interpolation(x[index], y[index], x[index + 1], y[index + 1]), False
    if y[-1] == 0:
        return float(x[-1]), False
    index = 0 if abs(y[0]) < abs(y[-1]) else len(x) - 2
    return zero_by_interpolation(x[index], y[index], x[index + 1], y[index + 1]), True


def largest_magnitude(values):
    """Largest absolute value of a list, which must not be empty."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick the largest from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return float(np.max(np.abs(values)))


def average(time, value, start, end):
    """Time average of a sampled waveform between start and end, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError(f"window {start:.4e} to {end:.4e} s is outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return float(area / (end - start))


# Tuning curves

def band_figures(table, window=(0.75, 1.05), ends=(0.6, 1.2)):
    """Figures of a set of tuning curves.

    table maps band number to {vctrl: frequency}. Bands must run from slowest to fastest.
    Returns f_low, f_high (lowest and highest frequency over the control range), overlap_pct
    (least overlap of adjacent bands over the control range), f_cal_low, f_cal_high (the same
    ends over the calibration window) and cal_overlap_pct.
    """
    if len(table) < 2:
        raise MeasurementError("band figures need at least two bands")
    bands = sorted(table)
    if bands != list(range(len(bands))):
        raise MeasurementError(f"bands must be numbered from 0 without gaps, got {bands}")
    for band in bands:
        for vctrl in (*window, *ends):
            if vctrl not in table[band]:
                raise MeasurementError(f"band {band} has no point at vctrl = {vctrl} V")
            value = table[band][vctrl]
            if not (math.isfinite(value) and value > 0):
                raise MeasurementError(f"band {band} at {vctrl} V: frequency {value!r} is not positive")
        if table[band][ends[1]] <= table[band][ends[0]]:
            raise MeasurementError(f"band {band} does not rise with vctrl")

    def overlap(low_v, high_v):
        worst = math.inf
        for slow, fast in zip(bands[:-1], bands[1:]):
            top = table[slow][high_v]
            bottom = table[fast][low_v]
            if table[fast][low_v] <= table[slow][low_v]:
                raise MeasurementError(f"band {fast} is not faster than band {slow}")
            worst = min(worst, 100.0 * (top - bottom) / bottom)
        return worst

    return {
        "f_low": min(table[band][ends[0]] for band in bands),
        "f_high": max(table[band][ends[1]] for band in bands),
        "overlap_pct": overlap(*ends),
        "f_cal_low": min(table[band][window[0]] for band in bands),
        "f_cal_high": max(table[band][window[1]] for band in bands),
        "cal_overlap_pct": overlap(*window),
    }


# Output

def print_figure(name, value, digits=6):
    """Print a figure as 'name = number', the form the signoff benches read."""
    if not math.isfinite(value):
        raise MeasurementError(f"figure {name} is not finite: {value!r}")
    print(f"{name} = {value:.{digits}g}", flush=True)
