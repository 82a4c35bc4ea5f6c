"""Phase noise and jitter budget."""

import math
from pathlib import Path

import numpy as np

import loopmodel

BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 200
LEAST_POINTS = 3


class NoiseError(ValueError):
    """A spectrum, sensitivity or loop that cannot give the noise figure asked for."""


# Spectra and the jitter integral

def check_spectrum(frequency, density, low, high):
    """Raise unless the spectrum is finite, positive, on rising frequencies and covers low..high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError("frequency and density must be 1-D arrays of one length")
    if len(frequency) < LEAST_POINTS:
        raise NoiseError(f"a spectrum needs {LEAST_POINTS} points or more, it has {len(frequency)}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rise")
    if np.any(density <= 0):
        raise NoiseError("the spectral density must be positive")
    if not 0 < low < high:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")


def integrate(frequency, density, low, high, points_per_decade=POINTS_PER_DECADE):
    """Integral of a spectral density from low to high.

    The density is interpolated as straight lines in log-log between its samples, which holds
    any power law exactly, onto points_per_decade log-spaced points, and summed by the
    trapezoid rule.
    """
    check_spectrum(frequency, density, low, high)
    count = max(2, int(math.ceil(points_per_decade * math.log10(high / low))) + 1)
    grid = np.logspace(math.log10(low), math.log10(high), count)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def rms_jitter(frequency, s_phi, f0, low, high):
    """rms timing jitter in seconds, sqrt(integral of S_phi df) / (2 pi f0)."""
    if not (math.isfinite(f0) and f0 > 0):
        raise NoiseError(f"carrier {f0!r} Hz is not positive")
    return math.sqrt(integrate(frequency, s_phi, low, high)) / (2 * math.pi * f0)


def read_spectrum(path):
    """Frequency (Hz) and S_phi (rad^2/Hz) from a text file of two columns, # starting a comment."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseError(f"{path} line {number}: two columns expected, got {line!r}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError as error:
            raise NoiseError(f"{path} line {number}: not a number in {line!r}") from error
    if len(rows) < LEAST_POINTS:
        raise NoiseError(f"{path} holds {len(rows)} points, {LEAST_POINTS} or more are needed")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def dbc_per_hz(s_phi):
    """Single-sideband phase noise L(f) in dBc/Hz from the one-sided S_phi."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(~np.isfinite(s_phi)) or np.any(s_phi <= 0):
        raise NoiseError("S_phi must be finite and positive to give dBc/Hz")
    return 10 * np.log10(s_phi / 2)


# Impulse sensitivity

def isf_curve(phases, shifts, charge):
    """Periodic ISF h(phase) in seconds per coulomb from kicks of one charge.

    phases are fractions of the cycle at which the kicks landed, shifts the timing shifts
    that they left (positive when the edges come later). The curve interpolates linearly
    between the sorted kicks and wraps around the cycle.
    """
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    shifts = np.asarray(shifts, dtype=float)
    if phases.shape != shifts.shape or len(phases) < 2:
        raise NoiseError("the ISF needs two or more kicks, each with a phase and a shift")
    if not (np.all(np.isfinite(shifts)) and charge != 0 and math.isfinite(charge)):
        raise NoiseError("a kick's shift or charge is not finite")
    order = np.argsort(phases)
    x = phases[order]
    y = shifts[order] / charge
    if np.any(np.diff(x) <= 0):
        raise NoiseError("two kicks landed at one phase")
    x = np.concatenate(([x[-1] - 1.0], x, [x[0] + 1.0]))
    y = np.concatenate(([y[-1]], y, [y[0]]))

    def curve(phase):
        return np.interp(np.mod(np.asarray(phase, dtype=float), 1.0), x, y)

    return curve


def timing_rate(isf, flicker, white):
    """One-sided spectrum (1/Hz) of the rate of timing shift from one cyclostationary source.

    isf holds h_k (s/C) at K bias points evenly spread over the cycle, flicker the flicker
    current spectrum S_fl,k(f) (A^2/Hz) at those points, shape (K, frequencies), and white
    the white current level S_w,k (A^2/Hz), shape (K,).

    A source whose noise follows the cycle, i(t) = a(t) n(t), shifts the timing at the rate
    h(t) a(t) n(t). Near DC only the mean of h a lets slow (flicker) noise through, while
    white noise is also folded down from every harmonic of the carrier, so it enters through
    the mean square of h a (Parseval). Taking a = sqrt(S_k) for each part,

        S_rate(f) = (mean_k h_k sqrt(S_fl,k(f)))^2 + mean_k h_k^2 S_w,k.

    This is the usual cyclostationary form (mean of ISF times modulation for flicker, rms for
    white) with the flicker and white parts given their own modulation. Where the flicker
    part has the same shape over the cycle it equals the form with one total spectrum,
    (mean h sqrt S(f))^2 + mean h^2 S_w - (mean h sqrt S_w)^2.
    """
    isf = np.asarray(isf, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    white = np.asarray(white, dtype=float)
    if isf.ndim != 1 or flicker.ndim != 2 or flicker.shape[0] != len(isf) or white.shape != isf.shape:
        raise NoiseError("isf (K,), flicker (K, F) and white (K,) do not match")
    for name, value in (("isf", isf), ("flicker", flicker), ("white", white)):
        if not np.all(np.isfinite(value)):
            raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(flicker < 0) or np.any(white < 0):
        raise NoiseError("a noise spectrum is negative")
    coherent = np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    folded = np.mean(isf ** 2 * white)
    return coherent + folded


def timing_phase_noise(rate, frequency, f0):
    """S_phi (rad^2/Hz) of the carrier f0 from the spectrum of the rate of timing shift.

    The timing shift is the integral of the rate, S_dt = S_rate / (2 pi f)^2, and the phase
    is 2 pi f0 times the timing shift.
    """
    frequency = np.asarray(frequency, dtype=float)
    return (f0 / frequency) ** 2 * np.asarray(rate, dtype=float)


def frequency_phase_noise(s_frequency, frequency):
    """S_phi (rad^2/Hz) from a frequency noise spectrum S_df (Hz^2/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(s_frequency, dtype=float) / frequency ** 2


# Loop filter and loop

def ktc_step_variance(c_prop, c_par, c_int, temperature):
    """Variance (V^2) of the step on vctrl that the kT/C charge left on C_prop at its reset gives.

    The reset leaves a charge of variance k T C_prop on C_prop, a voltage source of kT/C_prop in
    series with it, which divides onto vctrl through C_par and C_int.
    """
    kelvin = temperature + 273.15
    share = c_prop * c_int / ((c_prop + c_par) * c_int + c_prop * c_par)
    return BOLTZMANN * kelvin / c_prop * share ** 2


def held_spectrum(variance, period, frequency):
    """One-sided spectrum (V^2/Hz) of independent samples of one variance, each held for a period."""
    frequency = np.asarray(frequency, dtype=float)
    return 2 * variance * period * np.sinc(frequency * period) ** 2


def loop_gain(frequency, i_cp, kvco, divide, c_prop, c_par, c_int, t_hold):
    """Open-loop gain G(f) of the charge-pump loop from the loop model."""
    loopmodel.loop_figures(i_cp, kvco, divide, c_prop, c_par, c_int, t_hold)
    return loopmodel.open_loop(frequency, i_cp, kvco, divide, c_prop, c_par, c_int, t_hold)


def high_pass(gain):
    """|1 - H|^2 = |1/(1 + G)|^2, the loop's shaping of noise that enters at the oscillator."""
    return np.abs(1 / (1 + np.asarray(gain))) ** 2



def low_pass(gain):
    """|H|^2 = |G/(1 + G)|^2, the loop's shaping of noise that enters at the reference input."""
    gain = np.asarray(gain)
    return np.abs(gain / (1 + gain)) ** 2


# Sources at the reference input

def gated_current(fractions, flicker, white):
    """One-sided spectrum (A^2/Hz) of one device's current noise that flows in part of each period.

    fractions holds the fraction of the period that each state lasts, flicker (S, F) and white
    (S, F) the device's spectra in those states. Slow noise passes through the mean of the gate,
    white noise through its mean square, as in timing_rate:

        S(f) = (sum_s d_s sqrt(S_fl,s(f)))^2 + sum_s d_s S_w,s(f).
    """
    fractions = np.asarray(fractions, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    white = np.atleast_2d(np.asarray(white, dtype=float))
    if fractions.ndim != 1 or flicker.shape != white.shape or flicker.shape[0] != len(fractions):
        raise NoiseError("fractions (S,), flicker (S, F) and white (S, F) do not match")
    for name, value in (("fractions", fractions), ("flicker", flicker), ("white", white)):
        if not np.all(np.isfinite(value)):
            raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(fractions < 0) or np.sum(fractions) > 1:
        raise NoiseError(f"the on-time fractions {fractions} do not fit in one period")
    if np.any(flicker < 0) or np.any(white < 0):
        raise NoiseError("a noise spectrum is negative")
    return np.sum(fractions[:, None] * np.sqrt(flicker), axis=0) ** 2 + np.sum(fractions[:, None] * white, axis=0)


def pump_input_phase(s_current, i_cp):
    """S_phi (rad^2/Hz) at the detector input that gives the pump current noise s_current (A^2/Hz).

    The detector and pump turn a phase error into a mean current of I_CP/(2 pi) per radian.
    """
    if not (math.isfinite(i_cp) and i_cp > 0):
        raise NoiseError(f"pump current {i_cp!r} A is not positive")
    return np.asarray(s_current, dtype=float) * (2 * math.pi / i_cp) ** 2


def edge_timing(flicker, white, current, window, rate):
    """One-sided spectrum (s^2/Hz) of the timing of an edge that repeats at rate.

    A noise current i into a node that a switching current I carries through the ramp moves its
    crossing by the charge that i adds over the ramp's window, divided by I. Slow noise gives
    (window/I)^2 S_fl(f). White noise gives an independent error of variance S_w window/(2 I^2)
    at each edge, which spread over 0 to rate/2 is the flat S_w window/(I^2 rate).
    """
    for name, value in (("current", current), ("window", window), ("rate", rate)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"edge {name} {value!r} is not positive")
    flicker = np.asarray(flicker, dtype=float)
    white = np.asarray(white, dtype=float)
    if not (np.all(np.isfinite(flicker)) and np.all(np.isfinite(white))):
        raise NoiseError("an edge's noise spectrum is not finite")
    if np.any(flicker < 0) or np.any(white < 0):
        raise NoiseError("an edge's noise spectrum is negative")
    return (window / current) ** 2 * flicker + white * window / (current ** 2 * rate)


def timing_phase(s_timing, f0):
    """S_phi (rad^2/Hz) of a carrier f0 whose edges move by a timing noise s_timing (s^2/Hz)."""
    return (2 * math.pi * f0) ** 2 * np.asarray(s_timing, dtype=float)


def profile_phase_noise(profile, frequency):
    """S_phi (rad^2/Hz) from a table of (offset Hz, L dBc/Hz), straight in L against log offset.

    Beyond the table's ends the end values hold.
    """
    table = np.asarray(profile, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise NoiseError("a phase noise profile is a table of two or more (offset, dBc/Hz) rows")
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError("the profile's offsets must be positive and rise, its levels finite")
    if np.any(table[:, 1] >= 0):
        raise NoiseError("a profile level of 0 dBc/Hz or more is not phase noise")
    level = np.interp(np.log(np.asarray(frequency, dtype=float)), np.log(table[:, 0]), table[:, 1])
    return 2 * 10 ** (level / 10)
