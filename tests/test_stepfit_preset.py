"""Tests of the loop bench's preset: the controller's band search and gain trim."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Band search

def test_count_of_the_target_is_the_window():
    assert loop.count_of(800e6, 512) == 512
    assert loop.count_of(799.9e6, 512) == 511


def test_search_keeps_the_nearer_band_in_both_orders():
    assert loop.search_band({3: 500, 4: 530}, 512) == 3
    assert loop.search_band({3: 490, 4: 520}, 512) == 4


def test_search_keeps_the_upper_band_on_a_tie():
    assert loop.search_band({3: 500, 4: 524}, 512) == 4


def test_search_at_the_ends():
    assert loop.search_band({0: 530, 1: 580}, 512) == 0
    assert loop.search_band({6: 450, 7: 500}, 512) == 7


def test_search_needs_the_band_below():
    assert loop.search_band({4: 530, 5: 580}, 512) is None
    assert loop.search_band({3: 450, 4: 480}, 512) is None


def test_search_fails_on_bands_that_do_not_rise():
    with pytest.raises(measure.MeasurementError, match="do not rise"):
        loop.search_band({3: 530, 4: 500}, 512)


def test_next_bands_step_towards_the_target():
    assert loop.next_bands({3: 725.8e6, 4: 790.7e6}, 800e6) == [5]
    assert loop.next_bands({3: 900e6, 4: 1000e6}, 800e6) == [1, 2]
    assert loop.next_bands({2: 700e6, 5: 900e6}, 800e6) == [3, 4]


# Gain trim

def test_trim_picks_the_nearest_code_in_both_orders():
    # (4 + 5) * 70 = 630 and (4 + 6) * 70 = 700 against 614
    assert loop.trimmed_icp(480, 550, 614) == 5
    # (4 + 2) * 100 = 600 and (4 + 3) * 100 = 700
    assert loop.trimmed_icp(470, 570, 614) == 2
    # (4 + 3) * 88 = 616 and (4 + 2) * 88 = 528
    assert loop.trimmed_icp(470, 558, 614) == 3


def test_trim_ends():
    assert loop.trimmed_icp(400, 600, 614) == 0
    assert loop.trimmed_icp(500, 520, 614) == 7


def test_controller_parameters_are_read_from_the_controller():
    values = loop.controller_parameters()
    assert values["COUNT_CYCLES"] > 0 and values["TRIM_TARGET"] > 0


def test_controller_without_the_parameters_fails():
    with pytest.raises(measure.MeasurementError, match="TRIM_TARGET"):
        loop.controller_parameters(CASES / "loop_ctrl_without_trim.sv")
    with pytest.raises(measure.MeasurementError):
        loop.controller_parameters(CASES / "no_such_file.sv")


# Preset voltage

def test_preset_on_a_quadratic():
    def curve(vctrl):
        return 790e6 + 600e6 * (vctrl - 0.9) - 300e6 * (vctrl - 0.9) ** 2

    samples = {vctrl: curve(vctrl) for vctrl in (0.75, 0.9, 1.05)}
    preset, gain = loop.preset_voltage(samples, 800e6)
    assert curve(preset) == pytest.approx(800e6, abs=1.0)
    assert gain == pytest.approx(600e6 - 600e6 * (preset - 0.9), rel=1e-6)


def test_preset_outside_the_window_fails():
    samples = {0.75: 700e6, 0.9: 750e6, 1.05: 790e6}
    with pytest.raises(measure.MeasurementError, match="outside"):
        loop.preset_voltage(samples, 800e6)


def test_preset_on_a_falling_curve_fails():
    samples = {0.75: 820e6, 0.9: 800e6, 1.05: 780e6}
    with pytest.raises(measure.MeasurementError, match="rising"):
        loop.preset_voltage(samples, 800e6)
