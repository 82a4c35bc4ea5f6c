"""Tests of the gate bench's pulse widths, bypass checks and sources."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import gate  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["v(clk_out)", "v(ref_clk)"]


def square(edges, stop, high=1.8, edge=20e-12):
    """Samples of a wave that starts low and toggles at each edge time."""
    time, value = [0.0], [0.0]
    level = 0
    for moment in edges:
        time += [moment, moment + edge]
        value += [level * high, (1 - level) * high]
        level = 1 - level
    time.append(stop)
    value.append(level * high)
    return np.array(time), np.array(value)


# Pulse widths

def test_widths_of_a_clean_clock():
    period = 1.25e-9
    edges = [0.1e-9 + k * period / 2 for k in range(20)]
    time, value = square(edges, 14e-9)
    highs, lows = gate.pulse_widths(time, value, 0.9, 0.0, 14e-9)
    assert len(highs) == 10 and len(lows) == 9
    assert np.allclose(highs, period / 2) and np.allclose(lows, period / 2)


def test_a_runt_is_the_shortest_high():
    edges = [1e-9, 1.6e-9, 2.2e-9, 2.3e-9, 3.0e-9, 3.6e-9]
    time, value = square(edges, 5e-9)
    highs, lows = gate.pulse_widths(time, value, 0.9, 0.0, 5e-9)
    assert highs.min() == pytest.approx(0.1e-9)
    assert lows.min() == pytest.approx(0.6e-9)


def test_pulses_cut_by_the_span_are_left_out():
    edges = [1e-9, 2e-9, 3e-9, 4e-9]
    time, value = square(edges, 5e-9)
    highs, lows = gate.pulse_widths(time, value, 0.9, 1.5e-9, 5e-9)
    assert len(highs) == 1 and len(lows) == 1


def test_an_empty_span_raises():
    time, value = square([1e-9, 2e-9], 3e-9)
    with pytest.raises(measure.MeasurementError):
        gate.pulse_widths(time, value, 0.9, 10e-9, 11e-9)


# Bypass checks

def test_a_following_clock_passes():
    wave = measure.read_wrdata(CASES / "gate_bypass_good.txt", COLUMNS)
    assert gate.bypass_check(wave, 0.9, "good", 0.5e-9, 60e-9) == 0


def test_a_stuck_output_fails():
    wave = measure.read_wrdata(CASES / "gate_bypass_stuck.txt", COLUMNS)
    assert gate.bypass_check(wave, 0.9, "stuck", 0.5e-9, 60e-9) == 1


def test_a_garbled_record_raises():
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(CASES / "gate_bypass_garbled.txt", COLUMNS)


def test_an_extra_edge_fails():
    reference = np.array([1e-9, 21e-9, 41e-9])
    output = np.array([1.4e-9, 10e-9, 21.4e-9, 41.4e-9])
    with pytest.raises(gate.Failure):
        gate.follows(reference, output, 0.0, 50e-9)


def test_a_late_edge_fails():
    reference = np.array([1e-9, 21e-9])
    output = np.array([1.4e-9, 24e-9])
    with pytest.raises(gate.Failure):
        gate.follows(reference, output, 0.0, 30e-9)


def test_a_span_without_reference_edges_raises():
    with pytest.raises(measure.MeasurementError):
        gate.follows(np.array([1e-9]), np.array([1.4e-9]), 5e-9, 10e-9)


# Sources and schedule

def test_phase_edges_alternate_at_the_frequency():
    edges = gate.phase_edges([(0.0, 1e9)], 10.2e-9, 0.0)
    times = np.array([time for time, _ in edges])
    levels = [level for _, level in edges]
    assert np.allclose(np.diff(times), 0.5e-9)
    assert levels[:4] == [0, 1, 0, 1]


def test_phases_lag_by_a_third():
    ph0 = gate.phase_edges([(0.0, 1e9)], 5e-9, 0.0)
    ph2 = gate.phase_edges([(0.0, 1e9)], 5e-9, 1 / 3)
    rises0 = [time for time, level in ph0 if level == 1]
    rises2 = [time for time, level in ph2 if level == 1]
    assert rises0[0] == pytest.approx(1e-9)
    assert rises2[0] == pytest.approx(1e-9 / 3)


def test_phase_runs_on_across_a_frequency_step():
    edges = gate.phase_edges([(0.0, 1e9), (2.25e-9, 2e9)], 4e-9, 0.0)
    times = [time for time, _ in edges]
    assert times[:6] == pytest.approx([0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.375e-9, 2.625e-9])


def test_control_delays_stay_in_the_controller_range():
    delays = [gate.control_delay(period) for period in range(100)]
    assert min(delays) >= 0.2e-9 and max(delays) <= 1.0e-9
    assert max(delays) - min(delays) > 0.7e-9


def test_bypass_holds_through_each_window():
    changes = [period for period, name, _ in gate.SWEEP_CONTROLS if name == "bypass"]
    for _, first, end in gate.SWEEP_WINDOWS:
        assert not any(first <= period < end for period in changes)


# Partial swings

def test_a_partial_swing_is_a_runt():
    time = np.array([0, 1, 1.1, 1.2, 1.3, 3, 3.1, 4, 4.1, 5]) * 1e-9
    value = np.array([0, 0, 0.7, 0.7, 0, 0, 1.8, 1.8, 0, 0])
    highs, lows = gate.runts(time, value, 0.18, 1.62, 0.0, 5e-9)
    assert len(highs) == 1 and len(lows) == 0
    assert highs[0] == pytest.approx(0.2486e-9, rel=0.01)


def test_full_swings_give_no_runts():
    time, value = square([1e-9, 2e-9, 3e-9, 4e-9], 5e-9)
    highs, lows = gate.runts(time, value, 0.18, 1.62, 0.0, 5e-9)
    assert len(highs) == 0 and len(lows) == 0


def test_phase_terms_put_every_edge_on_a_half_cycle():
    print("edges of ph1 against the phase of a three-part plan")
    plan = [(0.0, 800e6), (10e-9, 600e6), (15e-9, 1250e6)]
    terms = gate.phase_terms(plan, 30e-9)
    assert [term[2] for term in terms] == [800e6, 600e6, 1250e6]
    assert terms[1][1] == pytest.approx(8.0) and terms[2][1] == pytest.approx(11.0)
    for time, level in gate.phase_edges(plan, 30e-9, 2 / 3):
        cycles = gate.phase_at(time, terms) - 2 / 3
        # a rise on a whole cycle after the offset, a fall half a cycle later
        assert cycles % 1.0 == pytest.approx(0.0 if level else 0.5, abs=1e-6) or \
            (level and cycles % 1.0 == pytest.approx(1.0, abs=1e-6))


def test_phase_source_holds_its_first_level_and_names_every_part():
    print("behavioural source of ph0")
    plan = [(0.0, 800e6), (10e-9, 600e6)]
    text = gate.phase_source("bph0", "ph0_src", plan, 20e-9, 0.0, 1.8, 150e-12)
    source = text.splitlines()[-1]
    assert source.startswith("bph0 ph0_src 0 v={time<")
    # ph0 starts high, as the PWL source did, and falls first
    first_fall = gate.phase_edges(plan, 20e-9, 0.0)[0]
    assert first_fall[1] == 0 and "? 1.8 :" in source
    assert "800000000" in text and "600000000" in text and "(t<1e-08 ?" in text
