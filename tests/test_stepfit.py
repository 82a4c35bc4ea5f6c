"""Tests of the loop-gain fit to step responses."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402
import stepfit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1.25e-9


def response(gain, zero=0.955, cycles=60, drift=-8e-12, offset=2e-12):
    return stepfit.simulate(gain, zero, cycles, STEP, drift=drift, offset=offset)


# Known answers

def test_first_correction_is_gain_times_error():
    errors = stepfit.simulate(0.2, 0.9, 3, 1e-9)
    assert errors[1] == pytest.approx(0.8e-9)
    assert errors[2] == pytest.approx(0.8e-9 - 0.2 * 0.8e-9 - 0.02e-9)


def test_drift_moves_a_zero_error():
    errors = stepfit.simulate(0.2, 0.9, 3, 0.0, drift=5e-12)
    assert errors[1] == pytest.approx(5e-12)


def test_fit_recovers_gain_zero_drift_and_offset():
    result = stepfit.fit(response(0.13, offset=57e-12))
    assert result["gain"] == pytest.approx(0.13, rel=1e-6)
    assert result["zero"] == pytest.approx(0.955, abs=1e-6)
    assert result["drift"] == pytest.approx(-8e-12, rel=1e-4)
    assert result["offset"] == pytest.approx(57e-12, rel=1e-4)


def test_fit_recovers_gain_under_edge_noise():
    noisy = response(0.13) + np.random.default_rng(7).normal(0.0, 3e-12, 60)
    assert stepfit.fit(noisy)["gain"] == pytest.approx(0.13, rel=0.03)


def test_fit_recovers_a_low_damping_loop():
    result = stepfit.fit(response(0.08, zero=0.9))
    assert result["gain"] == pytest.approx(0.08, rel=0.01)
    assert result["zero"] == pytest.approx(0.9, abs=0.002)


def test_fit_does_not_depend_on_the_record_length():
    gains = [stepfit.fit(response(0.1, cycles=cycles))["gain"] for cycles in (40, 50, 60)]
    assert max(gains) / min(gains) == pytest.approx(1.0, abs=1e-6)


def test_gain_one_and_a_half_times_is_caught_in_both_orders():
    nominal = stepfit.fit(response(0.13))
    high = stepfit.fit(response(0.195))
    assert stepfit.gain_error_pct(high, nominal) == pytest.approx(50.0, abs=2.0)
    assert stepfit.gain_error_pct(nominal, high) == pytest.approx(33.3, abs=1.5)


def test_step_difference_in_both_orders():
    transistors = response(0.13)
    model = transistors.copy()
    model[7] += 100e-12
    assert stepfit.step_difference_pct(model, transistors, STEP) == pytest.approx(8.0)
    assert stepfit.step_difference_pct(transistors, model, STEP) == pytest.approx(8.0)


def test_step_difference_catches_a_swapped_sign():
    transistors = response(0.13)
    assert stepfit.step_difference_pct(-transistors, transistors, STEP) > 150


def test_step_difference_uses_common_cycles():
    transistors = response(0.13, cycles=60)
    model = response(0.13, cycles=45)
    assert stepfit.step_difference_pct(model, transistors, STEP) == pytest.approx(0.0, abs=1e-9)


def test_read_good_file():
    transistors = stepfit.read_errors(CASES / "loop_lock_good.csv", "phase_error_ps")
    model = stepfit.read_errors(CASES / "loop_lock_good.csv", "model_error_ps")
    assert len(transistors) == 60
    assert transistors[0] == pytest.approx(1251.5e-12)
    transistor_fit = stepfit.fit(transistors)
    model_fit = stepfit.fit(model)
    assert transistor_fit["gain"] == pytest.approx(0.12, rel=0.02)
    assert model_fit["gain"] == pytest.approx(0.11, rel=0.02)
    assert stepfit.gain_error_pct(model_fit, transistor_fit) == pytest.approx(8.3, abs=1.5)


# Inputs that must fail

def test_too_short_fails():
    with pytest.raises(measure.MeasurementError, match="cycles or more"):
        stepfit.fit(response(0.13)[:stepfit.LEAST_CYCLES - 1])


def test_short_file_fails():
    with pytest.raises(measure.MeasurementError, match="cycles or more"):
        stepfit.read_errors(CASES / "loop_lock_short.csv", "phase_error_ps")


def test_garbled_file_fails():
    with pytest.raises(measure.MeasurementError, match="not a number"):
        stepfit.read_errors(CASES / "loop_lock_garbled.csv", "phase_error_ps")


def test_missing_file_and_column_fail():
    with pytest.raises(measure.MeasurementError):
        stepfit.read_errors(CASES / "no_such_file.csv", "phase_error_ps")
    with pytest.raises(measure.MeasurementError, match="no column"):
        stepfit.read_errors(CASES / "loop_lock_good.csv", "no_such_column")


def test_not_finite_fails():
    errors = response(0.13)
    errors[12] = np.nan
    with pytest.raises(measure.MeasurementError, match="not finite"):
        stepfit.fit(errors)


def test_noise_without_a_step_fails():
    noise = np.random.default_rng(3).normal(0.0, 100e-12, 60)
    with pytest.raises(measure.MeasurementError):
        stepfit.fit(noise)


def test_diverging_response_fails():
    errors = STEP * 1.08 ** np.arange(60)
    with pytest.raises(measure.MeasurementError):
        stepfit.fit(errors)


def test_step_difference_of_short_response_fails():
    with pytest.raises(measure.MeasurementError):
        stepfit.step_difference_pct(response(0.13)[:5], response(0.13), STEP)


# Counts per reference cycle

def edges_at(ratio, cycles=10, phase=0.0, jitter=0.0, seed=5):
    """Reference edges 20 ns apart and output edges at ratio times the reference frequency."""
    reference = 20e-9 * np.arange(cycles + 1) + 100e-9
    period = 20e-9 / ratio
    output = 60e-9 + phase + period * np.arange(int((cycles + 4) * ratio))
    output += np.random.default_rng(seed).normal(0.0, jitter, len(output))
    return reference, output


def test_counts_with_an_edge_on_the_reference():
    reference, output = edges_at(16, phase=0.0, jitter=3e-12)
    assert list(measure.counts_per_cycle(reference, output)) != [16] * 10
    assert list(stepfit.centred_counts(reference, output)) == [16] * 10


def test_counts_catch_a_fast_and_a_slow_output():
    reference, output = edges_at(16.15, phase=300e-12)
    assert max(stepfit.centred_counts(reference, output)) == 17
    reference, output = edges_at(15.85, phase=300e-12)
    assert min(stepfit.centred_counts(reference, output)) == 15


def test_counts_without_output_fail():
    reference, output = edges_at(16)
    with pytest.raises(measure.MeasurementError):
        stepfit.centred_counts(reference, output[output < 150e-9])
    with pytest.raises(measure.MeasurementError):
        stepfit.centred_counts(reference[:1], output)


def test_short_fit_recovers_gain_and_zero_in_either_order():
    for gain, zero in ((0.12, 0.94), (0.09, 0.92)):
        # The first change is off by 40 ps, as the oscillator's lag after the first pulse
        errors = [1.25e-9]
        for cycle in range(15):
            change = -gain * zero * errors[-1] - gain * (1 - zero) * sum(errors)
            errors.append(errors[-1] + change + (40e-12 if cycle == 0 else 0.0))
        result = stepfit.fit(errors, stepfit.SHORT_CYCLES)
        assert result["gain"] == pytest.approx(gain, rel=1e-6)
        assert result["zero"] == pytest.approx(zero, rel=1e-6)
        assert result["drift"] == 0 and result["offset"] == 0


def test_short_fit_needs_its_least_cycles():
    errors = stepfit.simulate(0.12, 0.94, stepfit.SHORT_CYCLES - 1, 1.25e-9)
    with pytest.raises(measure.MeasurementError):
        stepfit.fit(errors, stepfit.SHORT_CYCLES)
    with pytest.raises(measure.MeasurementError):
        stepfit.fit(stepfit.simulate(0.12, 0.94, 20, 1.25e-9))


def loop_with_damping(zeta, natural=0.2):
    """Gain and zero of the sampled loop whose poles are exp(s T) of a continuous loop with
    damping zeta and natural frequency natural / T."""
    poles = np.roots([1.0, 2 * zeta * natural, natural ** 2]).astype(complex)
    z = np.exp(poles)
    gain = float((2 - (z[0] + z[1])).real)
    return gain, float(((1 - z[0] * z[1]) / gain).real)


@pytest.mark.parametrize("zeta", [0.45, 0.7, 1.6])
def test_damping_of_a_known_loop(zeta):
    gain, zero = loop_with_damping(zeta)
    assert stepfit.damping(gain, zero) == pytest.approx(zeta, rel=1e-9)


def test_damping_of_the_typical_settling_fit():
    # Gain 0.1108 and zero 0.9374 map to s = (-0.0376 +- 0.0452j) / T
    assert stepfit.damping(0.1108, 0.9374) == pytest.approx(0.641, abs=0.001)


def test_damping_falls_as_the_zero_falls():
    assert stepfit.damping(0.11, 0.93) < stepfit.damping(0.11, 0.95)


def test_damping_difference_in_both_orders():
    low, high = ({"gain": gain, "zero": zero} for gain, zero in (loop_with_damping(0.6), loop_with_damping(0.75)))
    assert stepfit.damping_error_pct(high, low) == pytest.approx(25.0, rel=1e-6)
    assert stepfit.damping_error_pct(low, high) == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("gain, zero", [(2.5, 0.9), (0.1, 1.0), (0.1, -0.2), (-0.1, 0.9), (math.nan, 0.9),
                                        (1.9, 0.9)])
def test_damping_of_a_bad_loop_fails(gain, zero):
    with pytest.raises(measure.MeasurementError):
        stepfit.damping(gain, zero)


def test_damping_of_a_bad_fit_fails():
    generator = np.random.default_rng(3)
    with pytest.raises(measure.MeasurementError):
        result = stepfit.fit(1e-9 * generator.normal(size=60))
        stepfit.damping(result["gain"], result["zero"])
