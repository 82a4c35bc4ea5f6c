"""Tests of the waveform measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(frequency, duty, stop, delay=0.0, steps=200, high=1.8):
    """Square wave with straight edges of a tenth of a period."""
    period = 1.0 / frequency
    edge = period / 10
    time = np.linspace(0.0, stop, int(stop / period * steps) + 1)
    phase = ((time - delay) % period) / period
    rise = edge / period
    fall_start = duty
    value = np.where(phase < rise, phase / rise, 1.0)
    value = np.where(phase >= fall_start, np.clip(1.0 - (phase - fall_start) / rise, 0.0, 1.0), value)
    return time, high * value


# Data files

def test_read_wrdata_reads_columns():
    data = measure.read_wrdata(CASES / "wrdata_good.txt", ["v(a)", "v(b)"])
    assert list(data["time"]) == [0.0, 1e-9, 2e-9]
    assert list(data["v(b)"]) == [1.8, 0.9, 0.0]


def test_read_wrdata_missing_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "no_such_file.txt", ["v(a)"])


def test_read_wrdata_missing_column_fails():
    with pytest.raises(measure.MeasurementError, match="no column"):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["v(c)"])


def test_read_wrdata_garbled_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["v(a)"])


def test_read_wrdata_short_row_fails():
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_wrdata(CASES / "wrdata_short_row.txt", ["v(a)"])


def test_read_wrdata_empty_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "wrdata_empty.txt", ["v(a)"])


def test_read_ascii_raw_reads_every_vector():
    data = measure.read_ascii_raw(CASES / "raw_good.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "i(v1)", "v(x1.mid)"]
    assert data["time"][0] == pytest.approx(19.01e-9)
    # The subcircuit node sits halfway down the divider
    assert data["v(x1.mid)"] == pytest.approx(data["v(b)"] / 2)


def test_read_ascii_raw_wrong_point_count_fails():
    with pytest.raises(measure.MeasurementError, match="numbers"):
        measure.read_ascii_raw(CASES / "raw_short.txt")


def test_read_ascii_raw_complex_fails():
    with pytest.raises(measure.MeasurementError, match="real"):
        measure.read_ascii_raw(CASES / "raw_complex.txt")


def test_read_ascii_raw_missing_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_ascii_raw(CASES / "no_such_file.txt")


# Edges

def test_crossings_interpolates_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_crossings_rejects_mismatched_lengths():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_frequency_of_known_square():
    time, value = square(800e6, 0.5, 40e-9)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert measure.frequency(edges, first=2) == pytest.approx(800e6, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([1e-9])


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_of_known_square(duty):
    time, value = square(100e6, duty, 200e-9, delay=1.3e-9)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert measure.duty_cycle(rises, falls) == pytest.approx(100 * duty, abs=0.2)


def test_duty_cycle_missing_fall_fails():
    with pytest.raises(measure.MeasurementError):
        measure.duty_cycle([0.0, 1.0, 2.0], [0.5])


# Loop figures

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 20e-9
    late = reference + 1.25e-9
    early = reference - 0.3e-9
    assert measure.phase_errors(reference, late) == pytest.approx(np.full(10, 1.25e-9))
    assert measure.phase_errors(reference, early) == pytest.approx(np.full(10, -0.3e-9))


def test_phase_error_of_one_edge_with_a_given_period():
    assert measure.phase_errors([100e-9], [99.5e-9, 119.5e-9], 20e-9) == pytest.approx([-0.5e-9])
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([100e-9], [100e-9])


def test_phase_error_missing_edge_inside_record_fails():
    reference = np.arange(10) * 20e-9
    feedback = np.delete(reference + 1e-9, 5)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(reference, feedback)


def test_counts_per_cycle_counts_each_interval():
    reference = np.arange(5) * 20e-9
    output = np.arange(0, 80e-9, 1.25e-9) + 0.1e-9
    assert list(measure.counts_per_cycle(reference, output)) == [16, 16, 16, 16]


def test_counts_per_cycle_sees_a_missing_pulse():
    reference = np.arange(4) * 20e-9
    output = np.arange(0, 60e-9, 1.25e-9) + 0.1e-9
    output = np.delete(output, 20)
    assert list(measure.counts_per_cycle(reference, output)) == [16, 15, 16]


def test_correction_sign_right_and_wrong():
    assert measure.correction_sign([1.25e-9, 1.0e-9, 0.5e-9]) == 1
    assert measure.correction_sign([1.25e-9, 1.4e-9]) == -1
    assert measure.correction_sign([-1.0e-9, -0.8e-9]) == 1
    assert measure.correction_sign([-1.0e-9, -1.2e-9]) == -1
    assert measure.correction_sign([1.0e-9, 1.0e-9]) == 0


def test_correction_sign_needs_an_initial_error():
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign([0.0, 1e-12])
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign([1e-9])


def test_zero_by_interpolation_known_line():
    # y = 2 (x - 30)
    assert measure.zero_by_interpolation(10.0, -40.0, 50.0, 40.0) == pytest.approx(30.0)
    assert measure.zero_by_interpolation(50.0, 40.0, 10.0, -40.0) == pytest.approx(30.0)


def test_zero_by_interpolation_degenerate_fails():
    with pytest.raises(measure.MeasurementError):
        measure.zero_by_interpolation(1.0, 1.0, 1.0, 2.0)
    with pytest.raises(measure.MeasurementError):
        measure.zero_by_interpolation(1.0, 1.0, 2.0, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.zero_by_interpolation(1.0, math.nan, 2.0, 1.0)


def test_zero_of_samples_picks_the_bracketing_pair():
    # Charge falls with phase, crossing zero at 40 between the second and third samples
    phases = [-450.0, -150.0, 150.0, 450.0]
    charges = [30.0, 10.0, -6.0, -30.0]
    zero, extrapolated = measure.zero_of_samples(phases, charges)
    assert zero == pytest.approx(-150.0 + 10.0 * 300.0 / 16.0)
    assert not extrapolated
    zero, _ = measure.zero_of_samples(phases, [-value for value in charges])
    assert zero == pytest.approx(-150.0 + 10.0 * 300.0 / 16.0)


def test_zero_of_samples_extrapolates_from_the_nearer_end():
    zero, extrapolated = measure.zero_of_samples([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    assert extrapolated and zero == pytest.approx(-1.0)
    zero, extrapolated = measure.zero_of_samples([0.0, 1.0, 2.0], [-3.0, -2.0, -1.0])
    assert extrapolated and zero == pytest.approx(3.0)


def test_zero_of_samples_rejects_unsorted_and_short_input():
    with pytest.raises(measure.MeasurementError):
        measure.zero_of_samples([1.0, 0.0], [1.0, -1.0])
    with pytest.raises(measure.MeasurementError):
        measure.zero_of_samples([1.0], [1.0])


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude([-120.0, 40.0]) == 120.0
    assert measure.largest_magnitude([40.0, -120.0]) == 120.0
    assert measure.largest_magnitude([120.0, -40.0]) == 120.0


def test_largest_magnitude_empty_fails():
    with pytest.raises(measure.MeasurementError):
        measure.largest_magnitude([])


def test_average_of_a_pulse_train():
    # 1 mA for a quarter of each 20 ns period, as supply current pulses
    time, value = square(50e6, 0.25, 200e-9, steps=2000, high=1e-3)
    assert measure.average(time, value, 20e-9, 180e-9) == pytest.approx(0.25e-3, rel=2e-3)


def test_average_of_a_ramp_between_samples():
    assert measure.average([0.0, 10.0], [0.0, 10.0], 2.0, 4.0) == pytest.approx(3.0)


def test_average_outside_the_record_fails():
    with pytest.raises(measure.MeasurementError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# Tuning curves

def tuning_table(steps=1.08, gain=0.57, base=470e6):
    table = {}
    for band in range(8):
        centre = base * steps**band
        table[band] = {v: centre * (1 + gain * (v - 0.75)) for v in (0.6, 0.75, 1.05, 1.2)}
    return table


def test_band_figures_known_table():
    figures = measure.band_figures(tuning_table())
    base = 470e6
    assert figures["f_low"] == pytest.approx(base * (1 - 0.57 * 0.15))
    assert figures["f_high"] == pytest.approx(base * 1.08**7 * (1 + 0.57 * 0.45))
    assert figures["f_cal_low"] == pytest.approx(base)
    assert figures["f_cal_high"] == pytest.approx(base * 1.08**7 * (1 + 0.57 * 0.3))
    # Adjacent bands: slow at 1.2 V against fast at 0.6 V
    expected = 100 * ((1 + 0.57 * 0.45) / (1.08 * (1 - 0.57 * 0.15)) - 1)
    assert figures["overlap_pct"] == pytest.approx(expected)
    expected_cal = 100 * ((1 + 0.57 * 0.3) / 1.08 - 1)
    assert figures["cal_overlap_pct"] == pytest.approx(expected_cal)


def test_band_figures_picks_the_worst_pair_in_any_position():
    for wide in (0, 6):
        table = tuning_table()
        for band in range(wide + 1, 8):
            for vctrl in table[band]:
                table[band][vctrl] *= 1.2
        figures = measure.band_figures(table)
        expected = 100 * ((1 + 0.57 * 0.45) / (1.08 * 1.2 * (1 - 0.57 * 0.15)) - 1)
        assert figures["overlap_pct"] == pytest.approx(expected)


def test_band_figures_rejects_swapped_bands():
    table = tuning_table()
    table[3], table[4] = table[4], table[3]
    with pytest.raises(measure.MeasurementError):
        measure.band_figures(table)


def test_band_figures_rejects_missing_point():
    table = tuning_table()
    del table[2][1.05]
    with pytest.raises(measure.MeasurementError):
        measure.band_figures(table)


def test_band_figures_rejects_dead_band():
    table = tuning_table()
    table[5][0.6] = 0.0
    with pytest.raises(measure.MeasurementError):
        measure.band_figures(table)


# Output

def test_print_figure_format(capsys):
    measure.print_figure("phase_error_ps", 12.3456789)
    assert capsys.readouterr().out == "phase_error_ps = 12.3457\n"


def test_print_figure_rejects_nan():
    with pytest.raises(measure.MeasurementError):
        measure.print_figure("power_mw", math.nan)
