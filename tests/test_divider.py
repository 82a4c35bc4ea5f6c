"""Tests of the divider bench's counting."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import divider  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def edges(first, period, count):
    return first + period * np.arange(count)


# Pin mapping

@pytest.mark.parametrize("divide, pins", [
    (12, {"p0": 0, "p1": 0, "p2": 1, "p3": 0, "div_ext": 0}),
    (13, {"p0": 1, "p1": 0, "p2": 1, "p3": 0, "div_ext": 0}),
    (15, {"p0": 1, "p1": 1, "p2": 1, "p3": 0, "div_ext": 0}),
    (16, {"p0": 0, "p1": 0, "p2": 0, "p3": 0, "div_ext": 1}),
])
def test_pins_follow_the_mapping(divide, pins):
    assert divider.divider_pins(divide) == pins


@pytest.mark.parametrize("divide", [11, 17])
def test_pins_outside_the_range_fail(divide):
    with pytest.raises(ValueError):
        divider.divider_pins(divide)


# Counting

def test_counts_of_a_known_ratio():
    clock = edges(0.1e-9, 1e-9, 200)
    feedback = edges(0.35e-9, 13e-9, 14)
    counts = divider.period_counts(feedback, clock, settle=3, periods=8)
    assert len(counts) == 11
    assert np.all(counts == 13)


def test_counts_skip_the_settling_periods():
    clock = edges(0.1e-9, 1e-9, 200)
    # the first period is long, as after power-up
    feedback = np.concatenate(([0.35e-9], edges(20.35e-9, 12e-9, 12)))
    counts = divider.period_counts(feedback, clock, settle=3, periods=8)
    assert np.all(counts == 12)
    assert divider.period_counts(feedback, clock, settle=1, periods=8)[0] == 20


def test_too_few_periods_fail():
    clock = edges(0.1e-9, 1e-9, 200)
    feedback = edges(0.35e-9, 16e-9, 10)
    with pytest.raises(measure.MeasurementError, match="periods"):
        divider.period_counts(feedback, clock, settle=3, periods=8)


def test_no_feedback_edges_fail():
    with pytest.raises(measure.MeasurementError):
        divider.period_counts([], edges(0.1e-9, 1e-9, 100), settle=3, periods=8)


@pytest.mark.parametrize("order", [1, -1])
def test_count_error_takes_the_worst_case_in_either_order(order):
    cases = [((12, 1.5e9), [12, 12, 12]), ((13, 1.5e9), [13, 15, 13]), ((14, 0.5e9), [13, 14, 14])]
    assert divider.count_error(dict(cases[::order])) == 2


def test_count_error_of_exact_counts_is_zero():
    assert divider.count_error({(16, 0.5e9): [16] * 8, (12, 0.5e9): [12] * 8}) == 0


def test_count_error_without_counts_fails():
    with pytest.raises(measure.MeasurementError):
        divider.count_error({})
    with pytest.raises(measure.MeasurementError):
        divider.count_error({(12, 0.5e9): []})


# Pulse widths

def test_high_and_low_times_are_not_swapped():
    rises = edges(1e-9, 10e-9, 5)
    falls = rises + 3e-9
    high, low = divider.pulse_widths(rises, falls, start=0.0)
    assert high == pytest.approx(3e-9)
    assert low == pytest.approx(7e-9)


def test_a_runt_fall_fails():
    rises = edges(1e-9, 10e-9, 5)
    falls = np.sort(np.concatenate((rises + 3e-9, [22e-9])))
    with pytest.raises(measure.MeasurementError, match="falling edges"):
        divider.pulse_widths(rises, falls, start=0.0)


# Whole cases from wrdata files

def test_case_of_known_waveforms():
    result = divider.measure_case(CASES / "divider_n12.txt", 1.8)
    assert np.all(result["counts"] == 12)
    # 13 fb_clk rises, of which the first SETTLE_PERIODS - 1 are skipped
    assert len(result["counts"]) == 13 - divider.SETTLE_PERIODS
    assert result["high"] == pytest.approx(9e-9)
    assert result["low"] == pytest.approx(3e-9)
    assert result["supply"] == pytest.approx(50e-6)


def test_short_case_fails():
    with pytest.raises(measure.MeasurementError, match="periods"):
        divider.measure_case(CASES / "divider_short.txt", 1.8)


def test_garbled_case_fails():
    with pytest.raises(measure.MeasurementError):
        divider.measure_case(CASES / "divider_garbled.txt", 1.8)


def test_missing_case_fails():
    with pytest.raises(measure.MeasurementError):
        divider.measure_case(CASES / "divider_missing.txt", 1.8)


# Deck of one case

def test_case_deck_sets_the_point_and_the_corner_files():
    template = (ROOT / "benches/divider.spice").read_text()
    deck = divider.case_deck(template, "/corner/header.spice", "/corner/cells.spice", 13, 0.5e9)
    lines = deck.splitlines()
    assert ".include /corner/header.spice" in lines
    assert ".include /corner/cells.spice" in lines
    assert ".param fin=5e+08 divide=13" in lines
    assert ".param p0=1 p1=0 p2=1 p3=0 div_ext=0" in lines
    assert not any(line.startswith((".lib", ".temp", ".param vdd")) for line in lines)
    assert not any("obuf.spice" in line or "dmc23.spice" in line for line in lines)
    assert any(line.endswith("circuits/divider.spice") for line in lines)


def test_case_deck_without_its_model_line_fails():
    template = (ROOT / "benches/divider.spice").read_text()
    broken = "\n".join(line for line in template.splitlines() if not line.startswith(".lib"))
    with pytest.raises(measure.MeasurementError, match="lib"):
        divider.case_deck(broken, "h", "n", 16, 1.5e9)


# Deck of every ratio at one frequency

def test_frequency_deck_runs_each_ratio_from_its_own_pins():
    template = (ROOT / "benches/divider.spice").read_text()
    names = [f"n{divide}.dat" for divide in (12, 16)]
    deck = divider.frequency_deck(template, "h", "n", 1.8, 0.5e9, (12, 16), names)
    lines = deck.splitlines()
    trans = [line for line in lines if line.startswith("tran ")]
    assert len(trans) == 2
    # each run is (settle + measure + guard) periods of N input cycles, 50 steps a cycle
    for line, divide in zip(trans, (12, 16)):
        step, stop = float(line.split()[1]), float(line.split()[2])
        assert step == pytest.approx(40e-12, rel=1e-3)
        assert stop == pytest.approx(5.25 * divide * 2e-9, rel=1e-3)
    first, second = lines.index(trans[0]), lines.index(trans[1])
    assert "alter vc_p2 dc=1.8" in lines[:first] and "alter vc_div_ext dc=0" in lines[:first]
    assert "alter vc_p2 dc=0" in lines[first:second] and "alter vc_div_ext dc=1.8" in lines[first:second]
    assert lines.count(".control") == 1 and lines[-1] == ".end"
    assert not any(line.startswith(".meas") for line in lines)
    assert "wrdata n16.dat v(clk_vco) v(fb_clk) i(vdd_div)" in lines


def test_frequency_deck_without_a_control_section_fails():
    template = (ROOT / "benches/divider.spice").read_text()
    broken = template.replace(".control", "* no control")
    with pytest.raises(measure.MeasurementError, match="control"):
        divider.frequency_deck(broken, "h", "n", 1.8, 1.5e9, (12,), ["n12.dat"])
