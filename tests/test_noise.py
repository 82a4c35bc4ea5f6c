"""Noise budget arithmetic."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise  # noqa: E402

CASES = Path(__file__).parent / "cases"
F0 = 800e6
LOW, HIGH = 10e3, 25e6


def line(amplitude, power, points=31):
    frequency = np.logspace(3, 9, points)
    return frequency, amplitude / frequency ** power


# Integrator against closed forms

def test_inverse_square_line():
    amplitude = 1e-2
    frequency, s_phi = line(amplitude, 2)
    expected = math.sqrt(amplitude * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0)
    print(f"1/f^2: {noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH) * 1e15:.3f} fs, "
          f"closed form {expected * 1e15:.3f} fs")
    assert noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH) == pytest.approx(expected, rel=0.005)


def test_inverse_cube_line():
    amplitude = 3e3
    frequency, s_phi = line(amplitude, 3)
    expected = math.sqrt(amplitude / 2 * (1 / LOW ** 2 - 1 / HIGH ** 2)) / (2 * math.pi * F0)
    assert noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH) == pytest.approx(expected, rel=0.005)


def test_coarse_grid_keeps_a_power_law():
    frequency, s_phi = line(1e-2, 2, points=7)
    fine_frequency, fine = line(1e-2, 2, points=601)
    assert noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH) == pytest.approx(
        noise.rms_jitter(fine_frequency, fine, F0, LOW, HIGH), rel=1e-3)


def test_twice_the_density_is_root_two_the_jitter():
    frequency, s_phi = line(1e-2, 2)
    ratio = noise.rms_jitter(frequency, 2 * s_phi, F0, LOW, HIGH) / noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH)
    assert ratio == pytest.approx(math.sqrt(2), rel=1e-9)


def test_spectrum_file_line():
    frequency, s_phi = noise.read_spectrum(CASES / "noise_line.txt")
    expected = math.sqrt(1e-2 * (1 / LOW - 1 / HIGH)) / (2 * math.pi * F0)
    assert noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("name", ["noise_short.txt", "noise_garbled.txt", "noise_columns.txt"])
def test_bad_spectrum_file_raises(name):
    with pytest.raises(noise.NoiseError):
        frequency, s_phi = noise.read_spectrum(CASES / name)
        noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH)


@pytest.mark.parametrize("name", ["noise_nan.txt", "noise_narrow.txt"])
def test_spectrum_that_cannot_be_integrated_raises(name):
    frequency, s_phi = noise.read_spectrum(CASES / name)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(frequency, s_phi, F0, LOW, HIGH)


def test_missing_spectrum_file_raises():
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / "noise_missing.txt")


@pytest.mark.parametrize("change", ["negative", "falling", "zero_carrier"])
def test_bad_arrays_raise(change):
    frequency, s_phi = line(1e-2, 2)
    carrier = F0
    if change == "negative":
        s_phi[5] = -s_phi[5]
    elif change == "falling":
        frequency = frequency[::-1]
    else:
        carrier = 0.0
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter(frequency, s_phi, carrier, LOW, HIGH)


# ISF arithmetic

def test_constant_isf_white_noise():
    isf = np.full(16, 2e3)
    white = np.full(16, 4e-24)
    frequency = np.logspace(4, 7, 4)
    rate = noise.timing_rate(isf, np.zeros((16, 4)), white)
    assert rate == pytest.approx(np.full(4, 2e3 ** 2 * 4e-24), rel=1e-12)
    s_phi = noise.timing_phase_noise(rate, frequency, F0)
    assert s_phi[1] == pytest.approx(F0 ** 2 * 2e3 ** 2 * 4e-24 / 1e5 ** 2, rel=1e-12)


def test_flicker_through_the_mean_white_through_the_rms():
    # Half a cycle at +h and half at -h: flicker cancels, white does not
    isf = np.array([1e3] * 8 + [-1e3] * 8)
    flicker = np.tile(1e-20 / np.array([1e4, 1e5]), (16, 1))
    white = np.full(16, 1e-24)
    assert noise.timing_rate(isf, flicker, np.zeros(16)) == pytest.approx([0.0, 0.0], abs=1e-40)
    assert noise.timing_rate(isf, np.zeros((16, 2)), white) == pytest.approx([1e-18, 1e-18], rel=1e-12)

    # Noise on for the positive half alone: the flicker mean is half of h sqrt(S)
    gated = flicker * np.array([1.0] * 8 + [0.0] * 8)[:, None]
    expected = (0.5 * 1e3) ** 2 * flicker[0]
    assert noise.timing_rate(isf, gated, np.zeros(16)) == pytest.approx(expected, rel=1e-12)


def test_isf_curve_wraps_and_scales():
    curve = noise.isf_curve([0.9, 0.1, 0.5], [1e-12, 3e-12, -1e-12], 0.5e-15)
    assert float(curve(0.1)) == pytest.approx(6e3)
    assert float(curve(0.0)) == pytest.approx(4e3)
    assert float(curve(1.3)) == pytest.approx(float(curve(0.3)))


def test_isf_with_one_kick_raises():
    with pytest.raises(noise.NoiseError):
        noise.isf_curve([0.2], [1e-12], 0.5e-15)


def test_frequency_noise_to_phase():
    assert noise.frequency_phase_noise([1e4], [1e5])[0] == pytest.approx(1e-6)


# Loop filter and loop

def test_ktc_with_no_parasitic_is_kt_over_c():
    assert noise.ktc_step_variance(1e-12, 0.0, 1e-9, 27.0) == pytest.approx(
        noise.BOLTZMANN * 300.15 / 1e-12, rel=1e-3)


def test_held_samples_keep_their_variance():
    period = 20e-9
    frequency = np.linspace(1.0, 50 / period, 200001)
    power = np.trapezoid(noise.held_spectrum(3e-8, period, frequency), frequency)
    assert power == pytest.approx(3e-8, rel=0.02)


def test_loop_passes_oscillator_noise_far_out_and_stops_it_in_band():
    frequency = np.array([1e3, 1e8])
    gain = noise.loop_gain(frequency, 14e-6, 605e6, 16, 1.03e-12, 0.63e-12, 36.5e-12, 18e-9)
    shaping = noise.high_pass(gain)
    assert shaping[0] < 1e-4
    assert shaping[1] == pytest.approx(1.0, abs=0.02)


def test_loop_passes_reference_noise_in_band_and_stops_it_far_out():
    frequency = np.array([1e3, 1e8])
    gain = noise.loop_gain(frequency, 14e-6, 605e6, 16, 1.03e-12, 0.63e-12, 36.5e-12, 18e-9)
    shaping = noise.low_pass(gain)
    assert shaping[0] == pytest.approx(1.0, abs=1e-3)
    assert shaping[1] < 1e-3
    assert shaping + noise.high_pass(gain) == pytest.approx([1.0, 1.0], abs=0.05)


# Pump current noise at the detector input

def test_white_pump_noise_in_band():
    # 4e-24 A^2/Hz on 2% of the time through 14 uA: N^2 d S (2 pi / I)^2 in band
    frequency = np.array([1e3, 2e3])
    white = np.full((1, 2), 4e-24)
    current = noise.gated_current([0.02], np.zeros((1, 2)), white)
    s_input = noise.pump_input_phase(current, 14e-6)
    gain = noise.loop_gain(frequency, 14e-6, 605e6, 16, 1.03e-12, 0.63e-12, 36.5e-12, 18e-9)
    output = 16 ** 2 * s_input * noise.low_pass(gain)
    expected = 10 * math.log10(16 ** 2 * 0.02 * 4e-24 * (2 * math.pi / 14e-6) ** 2 / 2)
    print(f"pump in band: {noise.dbc_per_hz(output)[0]:.2f} dBc/Hz, closed form {expected:.2f} dBc/Hz")
    assert noise.dbc_per_hz(output)[0] == pytest.approx(expected, abs=0.01)


def test_gated_flicker_goes_with_the_square_of_the_on_time():
    flicker = np.array([[1e-20, 1e-21], [1e-20, 1e-21]])
    zero = np.zeros_like(flicker)
    assert noise.gated_current([0.2, 0.1], flicker, zero) == pytest.approx(0.09 * flicker[0], rel=1e-12)
    assert noise.gated_current([0.2, 0.1], zero, flicker) == pytest.approx(0.3 * flicker[0], rel=1e-12)


def test_twice_the_pump_current_is_a_quarter_of_the_phase_noise():
    assert noise.pump_input_phase([1e-24], 28e-6)[0] == pytest.approx(noise.pump_input_phase([1e-24], 14e-6)[0] / 4)


@pytest.mark.parametrize("change", ["over_a_period", "negative", "nan", "shape"])
def test_bad_gated_current_raises(change):
    fractions, flicker, white = [0.02, 0.01], np.zeros((2, 3)), np.full((2, 3), 1e-24)
    if change == "over_a_period":
        fractions = [0.7, 0.4]
    elif change == "negative":
        fractions = [0.02, -0.01]
    elif change == "nan":
        white[1, 2] = math.nan
    else:
        white = white[:1]
    with pytest.raises(noise.NoiseError):
        noise.gated_current(fractions, flicker, white)


def test_pump_current_must_be_positive():
    with pytest.raises(noise.NoiseError):
        noise.pump_input_phase([1e-24], 0.0)


# Edge timing

def test_known_edge_jitter_gives_a_known_flat_phase_noise():
    # White noise over the window that gives 1 ps rms on each 50 MHz edge: S_w window / (2 I^2) = 1e-24
    current, window, rate, sigma = 1e-4, 1e-10, 50e6, 1e-12
    white = 2 * sigma ** 2 * current ** 2 / window
    frequency = np.logspace(0, math.log10(rate / 2), 50)
    s_timing = noise.edge_timing(np.zeros(50), np.full(50, white), current, window, rate)
    assert s_timing == pytest.approx(np.full(50, 2 * sigma ** 2 / rate), rel=1e-12)
    assert math.sqrt(noise.integrate(frequency, s_timing, 1.0, rate / 2)) == pytest.approx(sigma, rel=1e-6)

    # At 800 MHz, N = 16 times the reference phase: (2 pi 800 MHz)^2 2 sigma^2 / f_ref
    s_phi = noise.timing_phase(s_timing, 16 * rate)
    expected = 10 * math.log10((2 * math.pi * 16 * rate) ** 2 * 2 * sigma ** 2 / rate / 2)
    print(f"1 ps per edge: {noise.dbc_per_hz(s_phi)[0]:.2f} dBc/Hz, closed form {expected:.2f} dBc/Hz")
    assert noise.dbc_per_hz(s_phi)[0] == pytest.approx(expected, abs=1e-9)
    assert noise.timing_phase([1.0], 16 * rate)[0] == pytest.approx(256 * noise.timing_phase([1.0], rate)[0])


def test_slow_edge_noise_is_charge_over_current():
    flicker = np.array([1e-20, 1e-22])
    s_timing = noise.edge_timing(flicker, np.zeros(2), 50e-6, 200e-12, 50e6)
    assert s_timing == pytest.approx((200e-12 / 50e-6) ** 2 * flicker, rel=1e-12)


@pytest.mark.parametrize("change", ["current", "window", "rate", "negative", "nan"])
def test_bad_edge_raises(change):
    arguments = {"flicker": np.full(3, 1e-22), "white": np.full(3, 1e-24), "current": 1e-4, "window": 1e-10,
                 "rate": 50e6}
    if change in ("current", "window", "rate"):
        arguments[change] = 0.0
    elif change == "negative":
        arguments["white"][1] = -1e-24
    else:
        arguments["flicker"][0] = math.nan
    with pytest.raises(noise.NoiseError):
        noise.edge_timing(**arguments)


# Crystal profile

def test_flat_profile_integrates_to_a_known_jitter():
    frequency = np.logspace(3, 8, 11)
    s_phi = noise.profile_phase_noise([(1e2, -150.0), (1e8, -150.0)], frequency)
    expected = math.sqrt(2e-15 * (20e6 - 12e3)) / (2 * math.pi * 50e6)
    found = noise.rms_jitter(frequency, s_phi, 50e6, 12e3, 20e6)
    print(f"-150 dBc/Hz from 12 kHz to 20 MHz at 50 MHz: {found * 1e15:.1f} fs, closed form {expected * 1e15:.1f} fs")
    assert found == pytest.approx(expected, rel=1e-3)


def test_profile_file_integrates_to_a_known_jitter():
    # -100 dBc/Hz at 1 kHz falling 20 dB a decade to 100 kHz, flat beyond
    offsets, levels = noise.read_spectrum(CASES / "noise_xo_profile.txt")
    frequency = np.logspace(3, 7, 81)
    s_phi = noise.profile_phase_noise(np.column_stack([offsets, levels]), frequency)
    expected = 2e-10 * 1e6 * (1 / 1e3 - 1 / 1e5) + 2e-14 * (1e7 - 1e5)
    assert noise.integrate(frequency, s_phi, 1e3, 1e7) == pytest.approx(expected, rel=1e-3)
    assert noise.profile_phase_noise(np.column_stack([offsets, levels]), [1e2, 1e8]) == pytest.approx([2e-10, 2e-14])


@pytest.mark.parametrize("name", ["noise_xo_falling.txt", "noise_xo_positive.txt", "noise_xo_garbled.txt"])
def test_bad_profile_file_raises(name):
    with pytest.raises(noise.NoiseError):
        offsets, levels = noise.read_spectrum(CASES / name)
        noise.profile_phase_noise(np.column_stack([offsets, levels]), [1e4])


def test_profile_of_one_row_raises():
    with pytest.raises(noise.NoiseError):
        noise.profile_phase_noise([(1e4, -150.0)], [1e4])


# Bench pieces: on-time and switching paths

def bench():
    path = Path(__file__).resolve().parents[1] / "benches/noise.py"
    spec = importlib.util.spec_from_file_location("noise_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", ["up_weaker", "dn_weaker"])
def test_weaker_side_stays_on_alone(order):
    widths = {"up": 600e-12, "dn": 500e-12} if order == "up_weaker" else {"up": 500e-12, "dn": 600e-12}
    currents = (14e-6, 15e-6) if order == "up_weaker" else (15e-6, 14e-6)
    overlap, fractions = bench().pump_fractions(widths, *currents)
    weak, strong = ("up", "dn") if order == "up_weaker" else ("dn", "up")
    assert overlap == pytest.approx(500e-12)
    assert fractions["both"] == pytest.approx(500e-12 / 20e-9)
    assert fractions[weak] == pytest.approx(500e-12 * (15 / 14 - 1) / 20e-9)
    assert fractions[strong] == 0.0


def ramp_chain(delays, slopes, level=0.9):
    """Traces of nodes that cross level at the given times, alternately falling and rising."""
    time = np.linspace(0.0, 10e-9, 10001)
    traces = {}
    for number, (delay, slope) in enumerate(zip(delays, slopes)):
        sign = -1 if number % 2 == 0 else 1
        traces[("xb", f"n{number}")] = np.clip(level + sign * slope * (time - delay), 0.0, 1.8)
    return time, lambda key: traces[key]


def test_path_stages_read_each_crossing_and_slew():
    time, trace = ramp_chain([2e-9, 2.3e-9, 2.9e-9], [10e9, 4e9, 20e9])
    stages = bench().path_stages(time, trace, "xb", ("n0", "n1", "n2"), "fall", 1e-9, 0.9)
    assert [stage[0] for stage in stages] == ["n0", "n1", "n2"]
    assert [stage[1] for stage in stages] == pytest.approx([2e-9, 2.3e-9, 2.9e-9], abs=1e-13)
    assert [stage[2] for stage in stages] == pytest.approx([-10e9, 4e9, -20e9], rel=1e-6)


def test_path_with_a_stage_that_does_not_switch_raises():
    time, trace = ramp_chain([2e-9, 2.3e-9, 2.9e-9], [10e9, 0.0, 20e9])
    with pytest.raises(bench().measure.MeasurementError):
        bench().path_stages(time, trace, "xb", ("n0", "n1", "n2"), "fall", 1e-9, 0.9)


def test_path_with_the_wrong_output_edge_raises():
    time, trace = ramp_chain([2e-9, 2.3e-9, 2.9e-9], [10e9, 4e9, 20e9])
    with pytest.raises(bench().measure.MeasurementError):
        bench().path_stages(time, trace, "xb", ("n0", "n1", "n2"), "rise", 1e-9, 0.9)
