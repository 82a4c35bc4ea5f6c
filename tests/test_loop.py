"""Tests of the loop bench's stand-in fit, edge phases, run lengths and decks."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import loop  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402


def test_phase_of_periodic_edges():
    edges = 7.3e-9 + loop.PERIOD * np.arange(5)
    assert loop.phase_of(edges) == pytest.approx(7.3e-9, abs=1e-15)


def test_phase_of_edges_either_side_of_the_period_boundary():
    edges = np.array([0.1e-9, 19.9e-9 + loop.PERIOD, 0.3e-9 + 2 * loop.PERIOD])
    assert loop.phase_of(edges) == pytest.approx(0.1e-9, abs=1e-12)


def test_phase_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        loop.phase_of([])


def test_standin_fit_of_a_known_quadratic():
    def curve(vctrl):
        return 800e6 + 600e6 * (vctrl - 0.9) - 300e6 * (vctrl - 0.9) ** 2

    samples = {vctrl: curve(vctrl) for vctrl in (1.05, 0.75, 0.9)}
    fit = loop.standin_fit(samples, 0.95)
    assert fit["f_preset"] == pytest.approx(curve(0.95))
    assert fit["gain"] == pytest.approx(600e6 - 2 * 300e6 * 0.05)
    assert fit["curve"] == pytest.approx(-300e6)
    assert loop.standin_frequency(fit, 0.95, 1.0) == pytest.approx(curve(1.0))


def test_standin_fit_needs_three_samples():
    with pytest.raises(measure.MeasurementError):
        loop.standin_fit({0.75: 7e8, 1.05: 9e8}, 0.9)


def test_standin_delay_is_the_shaping_delay():
    # A sharp edge through 100 ps crosses half way after 100 ps * ln 2, plus the tanh's own
    # half rise, which is a few picoseconds
    delay = loop.standin_delay(1.8, 13 / 16)
    assert 69e-12 < delay < 85e-12
    assert loop.standin_delay(1.8, 13 / 16, shaping=200e-12) > 1.8 * delay


def standin_response(cycles, first, decay):
    errors = first * decay ** np.arange(cycles)
    return errors


def test_transistor_cycles_wait_for_the_slip():
    errors = standin_response(150, 1250e-12, 0.8)
    cycles = loop.transistor_cycles(errors)
    window = errors[cycles - loop.LAST_CYCLES - 1:cycles]
    assert np.max(np.abs(window - window.mean())) < loop.COUNT_SPREAD / (2 * loop.TARGET)
    earlier = errors[cycles - loop.LAST_CYCLES - 2:cycles - 1]
    assert np.max(np.abs(earlier - earlier.mean())) >= loop.COUNT_SPREAD / (2 * loop.TARGET)


def test_transistor_cycles_of_a_larger_step_are_more():
    small = loop.transistor_cycles(standin_response(150, 1250e-12, 0.8))
    large = loop.transistor_cycles(standin_response(150, 2500e-12, 0.8))
    assert large > small >= loop.LAST_CYCLES + 1


def test_transistor_cycles_fail_when_the_error_never_settles():
    errors = 1250e-12 * np.cos(np.arange(150) * np.pi)
    with pytest.raises(measure.MeasurementError):
        loop.transistor_cycles(errors)


def environment(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"header": header, "netlist": netlist, "dir": tmp_path}


def test_settle_deck_takes_its_parameters_and_state(tmp_path):
    env = environment(tmp_path)
    state = tmp_path / "state_settle.spice"
    text = loop.render(env, loop.SETTLE_DECK, {"v_preset": 0.91, "gain": 6.1e8, "t_stop": 3e-6}, state)
    assert ".param v_preset = 0.91\n" in text
    assert "gain = 610000000 " in text
    assert f".include {state}\n" in text
    assert f".include {env['netlist']}\n" in text
    assert f".include {loop.ROOT / 'benches/loop_oscillator.spice'}\n" in text
    assert ".include ../" not in text


def test_settle_deck_options_and_control_can_be_replaced(tmp_path):
    env = environment(tmp_path)
    text = loop.render(env, loop.SETTLE_DECK, {}, tmp_path / "s.spice", control=["op", "quit"],
                       options=".options method=trap")
    assert ".options method=trap\n" in text and "trtol" not in text.split(".options")[1].split("\n")[0]
    assert ".control\nop\nquit\n.endc\n" in text


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        loop.render(environment(tmp_path), loop.SETTLE_DECK, {"band0": 1}, tmp_path / "s.spice")


def test_settle_codes_drop_the_band():
    codes = loop.code_bits(5, 3, 2, 0)
    assert sorted(loop.settle_codes(codes)) == ["cint_sel", "icp0", "icp1", "icp2", "kv0", "kv1"]


def table(frequencies_at):
    """A one-temperature oscillator table as the characterisation writes it."""
    points = (0.6, 0.7, 0.9, 1.1, 1.2)
    params = {"vco_temps": 1, "vco_points": len(points), "vdda": 1.8, "tap_low": 7 / 18, "tap_mid": 9 / 18,
              "tap_high": 11 / 18}
    for index, vctrl in enumerate(points):
        params[f"vco_vctrl[{index}]"] = vctrl
        for band in range(8):
            params[f"vco_freq[0][{band}][{index}]"] = frequencies_at(band, vctrl)
    return params


def test_codes_from_table_follow_the_controller():
    rules = loop.controller_parameters()

    def frequency(band, vctrl):
        return 560e6 * 1.12 ** band * (1 + 0.6 * (vctrl - 0.9))

    chosen = loop.codes_from_table(table(frequency))
    counts = {band: loop.count_of(frequency(band, 0.9), rules["COUNT_CYCLES"]) for band in range(8)}
    assert chosen["band"] == loop.search_band(counts, rules["COUNT_CYCLES"])
    assert frequency(chosen["band"], chosen["preset"]) == pytest.approx(loop.TARGET, rel=1e-9)
    assert chosen["gain"] == pytest.approx(0.6 * 560e6 * 1.12 ** chosen["band"], rel=1e-6)
    low, high = (loop.count_of(frequency(chosen["band"], vctrl), rules["COUNT_CYCLES"]) for vctrl in (0.7, 1.1))
    assert chosen["icp"] == loop.trimmed_icp(low, high, rules["TRIM_TARGET"])


def test_codes_from_table_fail_when_no_band_holds_the_target():
    with pytest.raises(measure.MeasurementError):
        loop.codes_from_table(table(lambda band, vctrl: 400e6 * (1 + 0.01 * band) * (1 + 0.6 * (vctrl - 0.9))))


def test_codes_from_table_need_one_temperature():
    params = table(lambda band, vctrl: 800e6)
    params["vco_temps"] = 3
    with pytest.raises(measure.MeasurementError):
        loop.codes_from_table(params)


def patterned_edges(frequency, periods, swing=1e-3, start=30.2e-9):
    """Output edges whose periods follow the divider's pattern, +swing and -swing in turn, around
    1/frequency."""
    steps = [(1 + swing * (-1) ** index) / frequency for index in range(periods)]
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def test_whole_cycles_frequency_cancels_the_divider_pattern():
    outputs = patterned_edges(800.4e6, 2 * loop.DIVIDE + 5)
    assert loop.whole_cycles_frequency(outputs, 30e-9) == pytest.approx(800.4e6, rel=1e-9)
    assert measure.frequency(outputs) != pytest.approx(800.4e6, rel=1e-5)


def test_whole_cycles_frequency_ends_at_the_window_end():
    slow = patterned_edges(799e6, loop.DIVIDE, swing=0.0)
    fast = slow[-1] + np.arange(1, 3 * loop.DIVIDE) / 801e6
    outputs = np.concatenate((slow, fast))
    assert loop.whole_cycles_frequency(outputs, 30e-9, slow[-1]) == pytest.approx(799e6, rel=1e-9)
    assert loop.whole_cycles_frequency(outputs, slow[-1]) == pytest.approx(801e6, rel=1e-9)


def test_whole_cycles_frequency_under_one_divider_cycle_fails():
    with pytest.raises(measure.MeasurementError):
        loop.whole_cycles_frequency(patterned_edges(800e6, loop.DIVIDE - 1), 30e-9)
    with pytest.raises(measure.MeasurementError):
        loop.whole_cycles_frequency(patterned_edges(800e6, 40), 80e-9)
