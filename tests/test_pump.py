"""Tests of the pump bench's schedule, sources and charge measurement."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pump  # noqa: E402

PERIOD = pump.PERIOD
LENGTH = pump.SETTLE_CYCLES + pump.MEASURE_CYCLES
SKEW = 2.2e-9


def test_schedule_visits_every_case_once_with_vctrl_outermost():
    segments, total = pump.schedule()
    keys = [segment[:3] for segment in segments]
    assert len(keys) == len(set(keys)) == len(pump.VCTRL_LEVELS) * len(pump.ICP_CODES) * len(pump.PHASES)
    levels = [segment[0] for segment in segments]
    assert sum(1 for a, b in zip(levels, levels[1:]) if a != b) == len(pump.VCTRL_LEVELS) - 1
    assert total == segments[-1][3] + LENGTH


def test_schedule_leaves_the_settling_cycles_of_each_change():
    segments, _ = pump.schedule()
    assert segments[0][3] == pump.BIAS_CYCLES
    for previous, segment in zip(segments, segments[1:]):
        # the first phase of a case settles in the last cycles of its change
        if segment[0] != previous[0]:
            expected = pump.STEP_CYCLES - pump.SETTLE_CYCLES
        elif segment[1] != previous[1]:
            expected = pump.CODE_CYCLES - pump.SETTLE_CYCLES
        else:
            expected = 0
        assert segment[3] - previous[3] - LENGTH == expected


def test_changes_come_in_the_quiet_time_before_their_cycles():
    segments, _ = pump.schedule()
    changes = pump.case_changes(segments)
    assert changes[0] == (0.0, pump.VCTRL_LEVELS[0], pump.ICP_CODES[0])
    assert len(changes) == len(pump.VCTRL_LEVELS) * len(pump.ICP_CODES)
    previous = changes[0]
    for time, vctrl, icp in changes[1:]:
        assert time % PERIOD == pytest.approx(pump.WINDOW_OFFSET)
        first = next(segment[3] for segment in segments if segment[:2] == (vctrl, icp))
        measured = first + pump.SETTLE_CYCLES
        cycles = pump.STEP_CYCLES if vctrl != previous[1] else pump.CODE_CYCLES
        assert measured * PERIOD - time == pytest.approx(cycles * PERIOD + PERIOD - pump.WINDOW_OFFSET)
        if vctrl != previous[1]:
            assert icp == pump.ICP_CODES[0]
        previous = (time, vctrl, icp)


def test_feedback_edges_follow_the_phase_of_their_segment():
    segments = [(0.6, 0, -150e-12, 2), (0.6, 0, 150e-12, 4)]
    points = pump.feedback_edges(segments, 6, SKEW)
    falls = [t for (t, v), (_, after) in zip(points[1:], points[2:]) if v == 1.0 and after == 0.0]
    phases = [-150e-12] * 4 + [150e-12] * 2
    assert falls == pytest.approx([cycle * PERIOD + SKEW + phase for cycle, phase in enumerate(phases)])


def test_grid_covers_the_windows_of_measured_cycles_only():
    segments, _ = pump.schedule()
    points = pump.timing_grid(segments, SKEW)
    times = np.array([t for t, _ in points[1:]])
    assert np.all(np.diff(times) > 0)
    cycles = set(np.floor(times / PERIOD + 1e-9).astype(int))
    assert cycles == {segment[3] + pump.SETTLE_CYCLES for segment in segments}
    offsets = times - np.floor(times / PERIOD + 1e-9) * PERIOD
    slack = 1e-15
    in_reset = (offsets >= pump.RESET_WINDOW[0] - slack) & (offsets <= pump.RESET_WINDOW[1] + slack)
    in_pulses = ((offsets >= SKEW + pump.PULSE_WINDOW[0] - slack)
                 & (offsets <= SKEW + pump.PULSE_WINDOW[1] + slack))
    assert np.all(in_reset | in_pulses)
    assert np.count_nonzero(in_pulses) > np.count_nonzero(in_reset) > 0


def pwl_levels(text, name):
    """Values of a pwl source line of the deck, one per breakpoint."""
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    numbers = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(value) for value in numbers[1::2]]


def test_deck_holds_vint_with_vctrl_and_sums_both_charges():
    segments, total = pump.schedule()
    text = pump.deck("header.spice", "cells.spice", 1.8, segments, total, SKEW, Path("run"))
    levels = pwl_levels(text, "vctl")
    assert levels == pwl_levels(text, "vintl")
    assert sorted(set(levels)) == list(pump.VCTRL_LEVELS)
    assert "fcharge 0 qctl vctl 1" in text
    assert "fcharge_int 0 qctl vintl 1" in text
    assert "option klu" in text
    assert "\nspreset" not in text
    code_bits = [pwl_levels(text, f"vc_icp{bit}") for bit in range(3)]
    assert all(sorted(set(bits)) == [0.0, 1.8] for bits in code_bits)


def synthetic_record(segments, total, zeros, current):
    """Edges and a charge staircase in which each case's net charge is current * (phase - zero).

    The charge of a cycle is delivered over 1 ns after its reference edge, and every cycle
    outside a segment takes the phase of the segment before it. Settling cycles carry 1 fC
    more, so that a window on the wrong cycle shows.
    """
    reference = np.arange(total) * PERIOD + SKEW
    phases = np.zeros(total)
    charges = np.zeros(total)
    index = 0
    for cycle in range(total):
        while index + 1 < len(segments) and segments[index + 1][3] <= cycle:
            index += 1
        vctrl, icp, phase, _ = segments[index]
        phases[cycle] = phase
        charges[cycle] = current * (phase - zeros[(vctrl, icp)])
        if segments[index][3] <= cycle < segments[index][3] + pump.SETTLE_CYCLES:
            charges[cycle] += 1e-15
    time = np.linspace(0.0, total * PERIOD, total * 200 + 1)
    delivered = np.clip((time[:, None] - reference[None, :]) / 1e-9, 0.0, 1.0)
    charge = delivered @ charges
    return time, charge, reference, reference + phases


def case_zero_table(segments):
    return {(vctrl, icp): (10e-12 * (1 + index)) * (-1) ** index
            for index, (vctrl, icp) in enumerate(dict.fromkeys(segment[:2] for segment in segments))}


def test_segment_results_read_each_case_charge_and_phase():
    segments, total = pump.schedule()
    zeros = case_zero_table(segments)
    time, charge, reference, feedback = synthetic_record(segments, total, zeros, 14e-6)
    results = pump.segment_results(time, charge, reference, feedback, segments)
    for (vctrl, icp, phase), (measured, net) in results.items():
        assert measured == pytest.approx(phase, abs=1e-15)
        assert net == pytest.approx(14e-6 * (phase - zeros[(vctrl, icp)]), rel=1e-6)


def test_case_zeros_give_known_zeros_and_current():
    segments, total = pump.schedule()
    zeros = case_zero_table(segments)
    time, charge, reference, feedback = synthetic_record(segments, total, zeros, 14e-6)
    cases = pump.case_zeros(pump.segment_results(time, charge, reference, feedback, segments))
    assert [tag for tag, _, _, _ in cases] == ["v06_icp0", "v06_icp7", "v09_icp0", "v09_icp7",
                                               "v12_icp0", "v12_icp7"]
    for (tag, zero, current, extrapolated), expected in zip(cases, zeros.values()):
        assert zero == pytest.approx(expected, abs=1e-15), tag
        assert current == pytest.approx(14e-6, rel=1e-6)
        assert not extrapolated
    worst = measure.largest_magnitude([zero for _, zero, _, _ in cases])
    assert worst == pytest.approx(max(abs(value) for value in zeros.values()))


def test_segment_results_fail_on_a_missing_reference_edge():
    segments, total = pump.schedule()
    time, charge, reference, feedback = synthetic_record(segments, total, case_zero_table(segments), 14e-6)
    measured = segments[3][3] + pump.SETTLE_CYCLES
    with pytest.raises(measure.MeasurementError):
        pump.segment_results(time, charge, np.delete(reference, measured), feedback, segments)


def test_segment_results_fail_on_a_short_record():
    segments, total = pump.schedule()
    time, charge, reference, feedback = synthetic_record(segments, total, case_zero_table(segments), 14e-6)
    keep = time < (total - 1) * PERIOD
    with pytest.raises(measure.MeasurementError):
        pump.segment_results(time[keep], charge[keep], reference, feedback, segments)


@pytest.mark.parametrize("bias_cycles", [pump.BIAS_CYCLES, pump.LONG_BIAS_CYCLES])
def test_bias_drift_is_the_rise_of_ib_cp_up_to_the_first_measurement(bias_cycles):
    segments, total = pump.schedule(bias_cycles)
    assert segments[0][3] == bias_cycles
    time = np.linspace(0.0, total * PERIOD, total * 200 + 1)
    ib_cp = 0.627 + 1e-3 * time / PERIOD
    drift = pump.bias_drift(time, ib_cp, segments)
    assert drift == pytest.approx((pump.SETTLE_CYCLES + 1) * 1e-3, rel=1e-6)
    assert pump.bias_drift(time, 0.627 - 1e-3 * time / PERIOD, segments) < 0
    assert pump.bias_drift(time, np.full_like(time, 0.627), segments) == pytest.approx(0.0, abs=1e-12)


def test_long_lead_in_only_delays_the_schedule():
    short, short_total = pump.schedule()
    long, long_total = pump.schedule(pump.LONG_BIAS_CYCLES)
    shift = pump.LONG_BIAS_CYCLES - pump.BIAS_CYCLES
    assert long_total - short_total == shift
    assert [segment[:3] + (segment[3] - shift,) for segment in long] == short
