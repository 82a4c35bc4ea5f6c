#!/usr/bin/env python3
"""Step-response measurements of the loop."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

LEAST_CYCLES = 40
SHORT_CYCLES = 10
WORST_FIT = 0.02


def simulate(gain, zero, cycles, initial, drift=0.0, offset=0.0):
    """Per-cycle phase error of a sampled type-II loop with filter gain (z - zero) / (z - 1).

    gain is the fraction of a phase error that the next cycle removes, so the proportional path
    removes gain * zero and the integral path gain * (1 - zero). drift is the phase that the
    oscillator adds each cycle at the start (positive when the feedback falls further behind),
    offset a static error added to every cycle.
    """
    basis = responses(gain, zero, cycles)
    return initial * basis[:, 0] + drift * basis[:, 1] + offset


def responses(gain, zero, cycles):
    """Responses to a unit initial error and to a unit initial drift, one column each."""
    keep = 1.0 - gain
    integral = gain * (1 - zero)
    out = []
    for error, drift in ((1.0, 0.0), (0.0, 1.0)):
        column = []
        for _ in range(cycles):
            column.append(error)
            error, drift = keep * error + drift, drift - integral * error
        out.append(column)
    return np.array(out).T


def stable(gain, zero):
    """True when both poles of the closed loop lie inside the unit circle."""
    roots = np.roots([1.0, gain - 2.0, 1.0 - gain * zero])
    return bool(np.all(np.abs(roots) < 1.0))


def check(errors, least=LEAST_CYCLES):
    values = np.asarray(errors, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise measure.MeasurementError(f"a step response needs {least} cycles or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("the step response holds a value that is not finite")
    if values[0] == 0:
        raise measure.MeasurementError("the step response starts at zero, so it has no step")
    return values


def fit(errors, least=LEAST_CYCLES):
    """Gain, zero, drift and static offset of the sampled loop that best predicts each next cycle.

    Each cycle's change of the phase error is fitted as -Kp e_k - Ki (e_0 + ... + e_k), plus a
    constant and a ramp that carry the oscillator's frequency error and a static offset, by
    linear least squares. Fitting the one-step changes keeps one odd cycle (the oscillator's lag
    after the first pump pulse) from bending the whole fit, and the ramp keeps a static offset
    from biasing the gain. A response shorter than LEAST_CYCLES (down to least) starts at its
    own lock point, so it is fitted by the two paths alone, from its second change on: over a
    few cycles a constant or a ramp cannot be told from the integral path, nor the odd first
    cycle from the gain. Its drift and offset are returned as zero. The fit fails on a response
    that is too short or not finite, on a loop that is not stable, and on a prediction worse
    than 2% of the step in rms.
    """
    values = check(errors, least)
    step = abs(values[0])
    change = np.diff(values)
    long_response = len(values) >= LEAST_CYCLES
    columns = [-values[:-1], -np.cumsum(values)[:-1]]
    if long_response:
        columns += [np.ones(len(change)), np.arange(1, len(values), dtype=float)]
    basis = np.column_stack(columns)
    if not long_response:
        basis, change = basis[1:], change[1:]
    solution, _, rank, _ = np.linalg.lstsq(basis, change, rcond=None)
    if rank < basis.shape[1]:
        raise measure.MeasurementError("the step response does not move enough to fit a loop")
    proportional, integral = solution[:2]
    constant, ramp = solution[2:] if long_response else (0.0, 0.0)
    rms = float(np.sqrt(np.mean((basis @ solution - change) ** 2)))
    gain = proportional + integral
    if not (integral > 0 and proportional > 0):
        raise measure.MeasurementError(f"the fitted paths are not positive (proportional {proportional:.4g}, "
                                       f"integral {integral:.4g})")
    zero = proportional / gain
    if not stable(gain, zero):
        raise measure.MeasurementError(f"the fitted loop (gain {gain:.4g}, zero {zero:.4g}) is not stable")
    if rms > WORST_FIT * step:
        raise measure.MeasurementError(f"a second-order loop predicts the response only to {rms / step * 100:.1f}% "
                                       "of the step in rms")
    offset = ramp / integral
    return {"gain": float(gain), "zero": float(zero), "drift": float(constant - proportional * offset),
            "offset": float(offset), "rms": rms}


def gain_error_pct(model, transistors):
    """Difference of two fitted gains in percent of the transistors' gain, as a magnitude."""
    if not transistors["gain"] > 0:
        raise measure.MeasurementError("the transistors' fitted gain is not positive")
    return 100.0 * abs(model["gain"] - transistors["gain"]) / transistors["gain"]


def damping(gain, zero):
    """Damping factor of the closed loop that a fitted gain and zero give.

    The poles of z^2 + (gain - 2) z + (1 - gain zero) are mapped to s = ln(z)/T, and the
    factor is -(s1 + s2)/(2 sqrt(s1 s2)), which holds for a complex pair and for two real poles
    alike and does not depend on T.
    """
    if not (math.isfinite(gain) and math.isfinite(zero) and gain > 0 and 0 < zero < 1):
        raise measure.MeasurementError(f"no damping for gain {gain!r} and zero {zero!r}")
    if not stable(gain, zero):
        raise measure.MeasurementError(f"the loop of gain {gain:.4g} and zero {zero:.4g} is not stable")
    poles = np.roots([1.0, gain - 2.0, 1.0 - gain * zero]).astype(complex)
    if np.any((np.abs(poles.imag) < 1e-12) & (poles.real <= 0)):
        raise measure.MeasurementError(f"the loop of gain {gain:.4g} and zero {zero:.4g} has a pole on the "
                                       "negative axis, which no continuous loop has")
    s = np.log(poles)
    value = complex(-(s[0] + s[1]) / (2 * np.sqrt(s[0] * s[1])))
    if not (abs(value.imag) < 1e-9 * max(1.0, abs(value.real)) and value.real > 0):
        raise measure.MeasurementError(f"the loop of gain {gain:.4g} and zero {zero:.4g} gives damping {value!r}")
    return value.real


def damping_error_pct(model, transistors):
    """Difference of the damping of two fits in percent of the transistors' damping, as a magnitude.

    Damping is compared rather than the zero, since it weighs the gain and the zero together as
    the overshoot and the phase margin do, while the zero alone sits within 2% of 0.94 in every
    fit and hides a gain error.
    """
    reference = damping(transistors["gain"], transistors["zero"])
    return 100.0 * abs(damping(model["gain"], model["zero"]) - reference) / reference


def step_difference_pct(model, transistors, step, least=LEAST_CYCLES):
    """Largest per-cycle difference of two step responses in percent of the step.

    Compares the cycles that both responses hold, which must be least or more.
    """
    model = check(model, least)
    transistors = check(transistors, least)
    if not (math.isfinite(step) and step != 0):
        raise measure.MeasurementError("the step must be finite and not zero")
    cycles = min(len(model), len(transistors))
    return 100.0 * measure.largest_magnitude(model[:cycles] - transistors[:cycles]) / abs(step)


def centred_counts(reference, output):
    """Output edges in each reference interval, with the intervals moved clear of output edges.

    The intervals start half an output period from the mean phase of the output edges against
    the reference edges, so an output edge that sits on a reference edge cannot move between
    intervals on a few picoseconds of phase. A real slip of a cycle still shows as N - 1 or
    N + 1.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(reference) < 2:
        raise measure.MeasurementError("counting needs at least two reference edges")
    inside = output[(output >= reference[0]) & (output <= reference[-1])]
    if len(inside) < 2:
        raise measure.MeasurementError("counting needs output edges between the reference edges")
    period = float(np.median(np.diff(inside)))
    following = np.clip(np.searchsorted(output, reference), 0, len(output) - 1)
    angles = 2 * np.pi * (output[following] - reference) / period
    phase = period * math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) / (2 * np.pi)
    starts = reference + phase - period / 2
    if not (output[0] < starts[0] and starts[-1] < output[-1]):
        raise measure.MeasurementError("the output edges do not cover every counting interval")
    return measure.counts_per_cycle(starts, output)


def read_errors(path, column):
    """One column of a lock.csv file in picoseconds, returned in seconds.

    Reading stops at the first empty cell, so a shorter model response may end a column early.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if not rows or column not in rows[0]:
        raise measure.MeasurementError(f"{path} has no column {column}")
    values = []
    for number, row in enumerate(rows, start=2):
        text = (row.get(column) or "").strip()
        if not text:
            break
        try:
            values.append(float(text) * 1e-12)
        except ValueError as error:
            raise measure.MeasurementError(f"{path} line {number}: {text!r} is not a number") from error
    return check(values)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: stepfit.py lock.csv")
    fits = {}
    for name, column in (("transistors", "phase_error_ps"), ("model", "model_error_ps")):
        try:
            errors = read_errors(sys.argv[1], column)
        except measure.MeasurementError as error:
            print(f"{name}: {error}", flush=True)
            continue
        fits[name] = fit(errors)
        result = fits[name]
        print(f"{name}: gain {result['gain']:.4f}, zero {result['zero']:.4f}, drift "
              f"{result['drift'] * 1e12:+.2f} ps a cycle, offset {result['offset'] * 1e12:+.2f} ps, "
              f"rms {result['rms'] * 1e12:.2f} ps", flush=True)
    if "transistors" not in fits:
        raise SystemExit("no transistor response to fit")
    if "model" in fits:
        print(f"gain difference {gain_error_pct(fits['model'], fits['transistors']):.1f}%", flush=True)
        print(f"damping {damping(fits['transistors']['gain'], fits['transistors']['zero']):.3f} transistors, "
              f"{damping(fits['model']['gain'], fits['model']['zero']):.3f} model, difference "
              f"{damping_error_pct(fits['model'], fits['transistors']):.1f}%", flush=True)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        raise SystemExit(f"stepfit failed: {error}")
