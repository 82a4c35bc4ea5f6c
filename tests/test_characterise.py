"""Tests of the model characterisation's measurement code."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import characterise as ch  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# Parameter files

def test_read_params_reads_names_numbers_and_comments():
    params = ch.read_params(CASES / "model_params_good.txt")
    assert params == {"c_prop": 1.45e-12, "i_up[3]": 2.0e-05, "vco_freq[1][3][4]": 7.5e8,
                      "kv_ratio[0][2]": 0.8}


@pytest.mark.parametrize("name", ["model_params_extra.txt", "model_params_garbled.txt",
                                  "model_params_badname.txt", "no_such_file.txt"])
def test_read_params_bad_file_fails(name):
    with pytest.raises(ch.CharacterisationError):
        ch.read_params(CASES / name)


def test_write_then_read_params(tmp_path):
    params = {"c_par": 4.15e-13, "vco_points": 5, "vco_vctrl[0]": 0.6}
    ch.write_params(params, tmp_path / "params.txt")
    assert ch.read_params(tmp_path / "params.txt") == params


def test_write_params_refuses_nan(tmp_path):
    with pytest.raises(ch.CharacterisationError):
        ch.write_params({"c_par": math.nan}, tmp_path / "params.txt")


def test_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models\n.temp 125\n.param vdd=1.71\n")
    assert ch.corner_temperature(header) == 125.0
    header.write_text("* ss\n.include models\n")
    with pytest.raises(ch.CharacterisationError):
        ch.corner_temperature(header)


# ngspice output

def test_printed_values_and_missing_name():
    text = "No. of Data Rows : 1\nctrl_total_900 = 1.865755e-12\nprop_900 = 1.450444e-12\n"
    values = ch.printed(text)
    assert values == {"ctrl_total_900": 1.865755e-12, "prop_900": 1.450444e-12}
    with pytest.raises(ch.CharacterisationError, match="int_total_0"):
        ch.need(values, ["int_total_0"], "capacitance")


def capacitance_values(c_prop=1.45e-12, c_par=0.4e-12, c_int=36e-12, c_seg=12e-12):
    values = {"leak_ctrl": 2e-12, "leak_int": -1e-12}
    for tag in (750, 900, 1050):
        values[f"ctrl_total_{tag}"] = c_par + c_prop + tag * 1e-17
        values[f"prop_{tag}"] = c_prop
    values["int_total_0"] = c_int + c_prop
    values["int_total_1"] = c_int + c_seg + c_prop
    return values


def test_capacitances_known_answer():
    result, info = ch.capacitances(capacitance_values())
    assert result["c_prop"] == pytest.approx(1.45e-12)
    assert result["c_par"] == pytest.approx(0.4e-12 + 9e-15)
    assert result["c_int"] == pytest.approx(36e-12)
    assert result["c_int_seg"] == pytest.approx(12e-12)
    assert result["leak_vctrl"] == 2e-12 and result["leak_vint"] == -1e-12
    assert info["c_par_v0750_ff"] == pytest.approx(407.5)
    assert info["c_par_v1050_ff"] == pytest.approx(410.5)


def test_capacitances_at_the_middle_alone():
    values = {key: value for key, value in capacitance_values().items() if not key.endswith(("_750", "_1050"))}
    result, info = ch.capacitances(values, levels=(ch.MIDDLE,))
    assert result["c_par"] == pytest.approx(0.4e-12 + 9e-15)
    assert list(info) == ["c_par_v0900_ff"]
    with pytest.raises(ch.CharacterisationError, match="ctrl_total_750"):
        ch.capacitances(values)


def test_capacitances_negative_fails():
    values = capacitance_values()
    values["prop_900"] = -1.45e-12
    with pytest.raises(ch.CharacterisationError):
        ch.capacitances(values)


def test_ladder_known_answer():
    values = {"tap_low": 0.75, "tap_mid": 0.9, "tap_high": 1.05, "loaded_mid": 0.9 + 2e-6 * 2500}
    result = ch.ladder(values, 1.8)
    assert result["tap_low"] == pytest.approx(0.75 / 1.8)
    assert result["tap_high"] == pytest.approx(1.05 / 1.8)
    assert result["r_vset"] == pytest.approx(2500)


def test_ladder_taps_out_of_order_fail():
    values = {"tap_low": 1.05, "tap_mid": 0.9, "tap_high": 0.75, "loaded_mid": 0.905}
    with pytest.raises(ch.CharacterisationError):
        ch.ladder(values, 1.8)


# Pump

def pump_charge(up, down, leak=0.0):
    """Charge of the held vctrl source through a pump run with the given currents by code."""
    segments, total = ch.pump_schedule()
    time = np.linspace(0, (total + 1) * ch.PERIOD, (total + 1) * 40 + 1)
    current = np.full_like(time, leak)
    for kind, code, level, first in segments:
        if kind == "idle":
            continue
        inside = (time >= first * ch.PERIOD + ch.SWITCH_OFFSET) & (time < (first + ch.PULSE_CYCLES) * ch.PERIOD
                                                                   + ch.SWITCH_OFFSET)
        current[inside] += up[code] if kind == "up" else -down[code]
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    return time, charge, segments


def test_pump_currents_known_answer():
    up = [(4 + code) * 2.9e-6 for code in range(8)]
    down = [(4 + code) * 2.8e-6 for code in range(8)]
    time, charge, segments = pump_charge(up, down)
    currents = ch.pump_currents(time, charge, segments)
    for code in range(8):
        assert currents[(code, ch.MIDDLE)][0] == pytest.approx(up[code], rel=1e-3)
        assert currents[(code, ch.MIDDLE)][1] == pytest.approx(down[code], rel=1e-3)


def test_pump_currents_swapped_direction_fails():
    up = [(4 + code) * 2.9e-6 for code in range(8)]
    time, charge, segments = pump_charge(up, up)
    with pytest.raises(ch.CharacterisationError, match="not positive"):
        ch.pump_currents(time, -charge, segments)


def test_pump_schedule_starts_after_the_settling_and_idles_as_asked():
    segments, total = ch.pump_schedule([(1, ch.MIDDLE), (5, 0.6)], settle=40, idle=6)
    assert segments[0] == ("idle", 1, ch.MIDDLE, 40)
    assert [segment[0] for segment in segments] == ["idle", "up", "dn"] * 2
    assert segments[1][3] == 46 and segments[3] == ("idle", 5, 0.6, 46 + 2 * ch.PULSE_CYCLES)
    assert total == 40 + 2 * (6 + 2 * ch.PULSE_CYCLES)


def test_pump_deck_starts_the_bias_from_the_given_state():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    started = ch.pump_deck(env, "/tmp", [(1, ch.MIDDLE)], {"gate": 0.8093, "hold": 0.657}, idle=6)
    assert ".ic v(xbias.gate)=0.8093 v(xbias.hold)=0.657" in started
    record = (ch.STARTED_SETTLE_CYCLES - 1 - ch.IB_CP_CHECK_CYCLES) * ch.PERIOD
    assert f"tran 20p {(ch.STARTED_SETTLE_CYCLES + 6 + 2 * ch.PULSE_CYCLES) * ch.PERIOD + ch.SWITCH_OFFSET:.6e} " \
        f"{record:.6e} 1n" in started
    plain = ch.pump_deck(env, "/tmp", [(1, ch.MIDDLE)])
    assert ".ic" not in plain
    assert f"{(ch.SETTLE_CYCLES - 1 - ch.IB_CP_CHECK_CYCLES) * ch.PERIOD:.6e} 1n" in plain


def bias_wave(final, start=None, tau=6 * ch.PERIOD, cycles=ch.BIAS_CYCLES):
    time = np.linspace(0, cycles * ch.PERIOD, cycles * 20 + 1)
    wave = {"time": time}
    for index, node in enumerate(ch.BIAS_NODES):
        begin = final[index] + 0.3 if start is None else start[index]
        wave[f"v(xbias.{node})"] = final[index] + (begin - final[index]) * np.exp(-time / tau)
    return wave


def test_bias_state_reads_the_end_of_the_run():
    final = [0.81, 0.8095, 0.657, 0.609]
    state = ch.bias_state(bias_wave(final))
    assert list(state) == list(ch.BIAS_NODES)
    assert [state[node] for node in ch.BIAS_NODES] == pytest.approx(final, abs=1e-6)


def test_bias_state_still_moving_fails():
    with pytest.raises(ch.CharacterisationError, match="moved"):
        ch.bias_state(bias_wave([0.81, 0.8095, 0.657, 0.609], tau=30 * ch.PERIOD))


def test_bias_state_short_record_fails():
    with pytest.raises(ch.CharacterisationError, match="ends"):
        ch.bias_state(bias_wave([0.81, 0.8095, 0.657, 0.609], cycles=ch.BIAS_CYCLES - 5))


def test_settling_drift_of_a_ramp():
    time = np.linspace(0, 60 * ch.PERIOD, 6001)
    level = 0.6 - 2e-6 * time / ch.PERIOD
    drift = ch.settling_drift(time, level, settle=50, check=10)
    assert drift == pytest.approx(-20e-6, rel=1e-6)


# Timing

def pulse(time, rises, falls, high=1.8, edge=20e-12):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, high * np.clip(np.minimum((time - rise) / edge + 0.5, (fall - time) / edge + 0.5),
                                                 0, 1))
    return value


def timing_wave(t_rise=0.15e-9, t_fall=0.6e-9, t_pfd=2.2e-9, reset=0.4e-9):
    time = np.arange(0, 10 * ch.PERIOD, 2e-12)
    edges = np.arange(10) * ch.PERIOD + 50e-12
    lag, lead = ch.TIMING_OFFSETS
    wave = {"time": time, "v(ref_clk)": pulse(time, edges, edges + ch.PERIOD / 2),
            "v(rst)": pulse(time, edges + t_rise, edges + t_fall),
            "v(ref_pfd)": pulse(time, edges + t_pfd, edges + t_pfd + ch.PERIOD / 2)}
    fb = np.array([cycle * ch.PERIOD + (lag if cycle <= ch.TIMING_CYCLES else lead)
                   for cycle in range(1, 1 + 2 * ch.TIMING_CYCLES)])
    refs = edges[1:1 + 2 * ch.TIMING_CYCLES] + t_pfd
    later = np.maximum(fb, refs)
    wave["v(fb_clk)"] = pulse(time, fb, fb + ch.PERIOD / 2)
    wave["v(up)"] = pulse(time, refs, later + reset)
    wave["v(dn)"] = pulse(time, fb, later + reset)
    return wave


def test_timing_figures_known_answer():
    figures = ch.timing_figures(timing_wave(), 0.9)
    assert figures["t_rst_rise"] == pytest.approx(0.15e-9, abs=5e-12)
    assert figures["t_rst_fall"] == pytest.approx(0.6e-9, abs=5e-12)
    assert figures["t_ref_pfd"] == pytest.approx(2.2e-9, abs=5e-12)
    assert figures["t_pfd_reset"] == pytest.approx(0.4e-9, abs=5e-12)


def test_timing_figures_without_detector_pulses_fail():
    wave = timing_wave()
    wave["v(up)"] = np.zeros_like(wave["time"])
    with pytest.raises(ch.CharacterisationError):
        ch.timing_figures(wave, 0.9)


# Kick

KICK_TIMING = {"t_ref_pfd": 2.2e-9, "t_rst_rise": 0.15e-9}
KICK_CAPACITANCE = {"c_prop": 1.0e-12, "c_int": 36e-12}


def kick_waves(charge=15e-15, c_par=0.7e-12, pedestal=0.0, lag=ch.KICK_LAG):
    """A run without the kick and one where the model's filter takes charge at KICK_CYCLE: the
    held step until the reset, then the merged level plus the pedestal."""
    c_prop, c_int = KICK_CAPACITANCE["c_prop"], KICK_CAPACITANCE["c_int"]
    time = np.arange(0, (ch.KICK_CYCLE + 2) * ch.PERIOD, 5e-12)
    edges = np.arange(ch.KICK_CYCLE + 2) * ch.PERIOD + 2.3e-9
    base = 0.9 - 1e-4 * np.exp(-time / 30e-9)
    still = {"time": time, "v(vctrl)": base + 2e-3, "v(vint)": base.copy(),
             "v(ref_pfd)": pulse(time, edges, edges + ch.PERIOD / 2)}
    kick = {name: value.copy() for name, value in still.items()}
    determinant = c_par * c_int + c_par * c_prop + c_prop * c_int
    held = charge * (c_int + c_prop) / determinant, charge * c_prop / determinant
    merged = charge / (c_par + c_int)
    pulse_end = edges[ch.KICK_CYCLE] + lag + 0.3e-9
    reset = edges[ch.KICK_CYCLE + 1] - 2.2e-9 + 0.15e-9
    during = (time >= pulse_end) & (time < reset)
    after = time >= reset + 0.5e-9
    kick["v(vctrl)"][during] += held[0]
    kick["v(vint)"][during] += held[1]
    kick["v(vctrl)"][after] += merged + pedestal * (held[0] - held[1])
    kick["v(vint)"][after] += merged
    return kick, still


def test_kick_figures_known_answer():
    kick, still = kick_waves()
    result, info = ch.kick_figures(kick, still, 0.9, KICK_TIMING, KICK_CAPACITANCE)
    assert result["c_par_hold"] == pytest.approx(0.7e-12, rel=1e-6)
    assert info["kick_charge_fc"] == pytest.approx(15.0, rel=1e-6)
    assert info["kick_pedestal"] == pytest.approx(0.0, abs=1e-9)


def test_kick_figures_pedestal_and_a_larger_capacitance():
    kick, still = kick_waves(charge=20e-15, c_par=1.4e-12, pedestal=-0.15)
    result, info = ch.kick_figures(kick, still, 0.9, KICK_TIMING, KICK_CAPACITANCE)
    assert result["c_par_hold"] == pytest.approx(1.4e-12, rel=1e-6)
    assert info["kick_pedestal"] == pytest.approx(-0.15, rel=1e-6)


def test_kick_figures_without_a_kick_fail():
    _, still = kick_waves()
    with pytest.raises(ch.CharacterisationError):
        ch.kick_figures(still, still, 0.9, KICK_TIMING, KICK_CAPACITANCE)


def test_kick_figures_swapped_runs_fail():
    kick, still = kick_waves()
    with pytest.raises(ch.CharacterisationError):
        ch.kick_figures(still, kick, 0.9, KICK_TIMING, KICK_CAPACITANCE)


def test_kick_figures_short_record_fails():
    kick, still = kick_waves()
    keep = kick["time"] < (ch.KICK_CYCLE + 0.5) * ch.PERIOD
    kick = {name: value[keep] for name, value in kick.items()}
    with pytest.raises((ch.CharacterisationError, measure.MeasurementError)):
        ch.kick_figures(kick, still, 0.9, KICK_TIMING, KICK_CAPACITANCE)


def test_kick_deck_runs_both_schedules_in_one_session(tmp_path):
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.8}
    deck = ch.kick_deck(env, tmp_path, KICK_TIMING, {"gate": 0.9})
    assert deck.count("\ntran ") == 2 and "alter @vfbsrc[pwl]" in deck
    assert deck.index("still.dat") < deck.index("alter @vfbsrc") < deck.index("kick.dat")
    assert "v(xbias.gate)=0.9" in deck
    assert "vc_icp0 c_icp0 0 dc 1.8" in deck and "vc_icp2 c_icp2 0 dc 0" in deck


# Oscillator tables

def frequencies_for(temps, corner=27.0, drift=-3e-4, shape=0.1):
    """A table where the band sets 9% steps, the gain is 0.57/V and the drift is linear in
    temperature, steeper at high vctrl by shape per volt."""
    def frequency(band, vctrl, kv, temp):
        temp = corner if temp is None else temp
        gain = 0.57 * (1.0 + 0.5 * (kv - 2))
        base = 540e6 * 1.09 ** band * (1 + gain * (vctrl - 0.9))
        return base * (1 + drift * (temp - corner) * (1 + shape * (vctrl - 0.9)))
    return {point: frequency(*point) for point in ch.oscillator_points(temps, corner)}


def test_oscillator_tables_keep_the_corner_and_scale_the_ends():
    frequencies = frequencies_for((-40, None, 125))
    params = ch.oscillator_tables(frequencies, (-40, None, 125), 27.0)
    assert params["vco_temps"] == 3 and params["vco_points"] == 5
    assert [params[f"vco_temp[{index}]"] for index in range(3)] == [-40.0, 27.0, 125.0]
    corner = frequencies[(5, 1.05, 2, None)]
    assert params["vco_freq[1][5][3]"] == corner
    expected = corner * (1 - 3e-4 * 98 * (1 + 0.1 * 0.15))
    assert params["vco_freq[2][5][3]"] == pytest.approx(expected, rel=1e-9)


def test_oscillator_tables_kv_ratio():
    frequencies = frequencies_for((None,))
    params = ch.oscillator_tables(frequencies, (None,), 27.0)
    assert params["vco_temps"] == 1
    assert params["kv_ratio[2][1]"] == 1.0
    high = frequencies[(ch.KV_BAND, 1.05, 3, None)] / frequencies[(ch.KV_BAND, 1.05, 2, None)]
    low = frequencies[(ch.KV_BAND, 0.75, 3, None)] / frequencies[(ch.KV_BAND, 0.75, 2, None)]
    assert params["kv_ratio[3][1]"] == pytest.approx(low)
    assert params["kv_ratio[3][3]"] == pytest.approx(high)
    assert high > 1 > low


def test_oscillator_tables_without_kv_points_keep_the_default_code_alone():
    frequencies = frequencies_for((None,))
    points = ch.oscillator_points((None,), 27.0, kv_points=False)
    assert all(point[2] == ch.KV_DEFAULT for point in points)
    params = ch.oscillator_tables({point: frequencies[point] for point in points}, (None,), 27.0, kv_points=False)
    assert params["kv_codes"] == 1 << ch.KV_DEFAULT
    assert params["kv_ratio[2][3]"] == 1.0
    assert not any(name.startswith(("kv_ratio[0]", "kv_ratio[1]", "kv_ratio[3]")) for name in params)
    assert ch.oscillator_tables(frequencies, (None,), 27.0)["kv_codes"] == 15


def test_oscillator_tables_falling_band_fails():
    frequencies = frequencies_for((None,))
    frequencies[(2, 1.2, 2, None)] = frequencies[(2, 1.05, 2, None)] * 0.99
    with pytest.raises(ch.CharacterisationError, match="band 2"):
        ch.oscillator_tables(frequencies, (None,), 27.0)


def test_oscillator_tables_missing_point_fails():
    frequencies = frequencies_for((-40, None, 125))
    del frequencies[(7, 1.2, 2, 125.0)]
    with pytest.raises(KeyError):
        ch.oscillator_tables(frequencies, (-40, None, 125), 27.0)


def test_oscillator_points_skip_the_corner_temperature():
    points = ch.oscillator_points((-40, None, 125), 125.0)
    temps = {point[3] for point in points}
    assert temps == {None, -40.0}


def test_oscillator_points_keep_each_band_together_from_the_kv_band_out():
    points = ch.oscillator_points((-40, None, 125), 27.0)
    assert len(points) == 54 and len(set(points)) == 54
    assert points[0] == (ch.KV_BAND, ch.MIDDLE, ch.KV_DEFAULT, None)
    stages = [ch.oscillator_stage(point) for point in points]
    assert stages == sorted(stages) and set(stages) == {0, 1, 2, 3}
    groups = [(ch.oscillator_stage(point), point[0], point[2], point[3]) for point in points]
    runs = [group for index, group in enumerate(groups) if index == 0 or group != groups[index - 1]]
    assert len(runs) == len(set(runs))
    assert [band for stage, band, kv, temp in runs if stage == 0] == [4, 3, 5, 2, 6, 1, 7, 0]
    assert [band for stage, band, kv, temp in runs if stage == 1] == list(ch.SHAPE_BANDS)
    assert len(ch.oscillator_points((-40, None, 125), 125.0)) == 46


def test_measure_oscillator_missing_point_fails(monkeypatch, tmp_path):
    calls = []
    folders = []

    def run_points(env, points, workers, folder, estimate, report):
        calls.append(list(points))
        folders.append(folder)
        for point in points:
            if point != (4, 0.75, 2, None):
                report(point, {"frequency": 7e8})
    monkeypatch.setattr(ch.oscillator, "run_points", run_points)
    points = [(4, 0.9, 2, None), (4, 0.75, 2, None), (4, 1.05, 2, None)]
    with pytest.raises(ch.CharacterisationError, match="1 oscillator points"):
        ch.measure_oscillator({}, tmp_path, points, 1, lambda text: None)
    assert calls == [points[:1], points[1:]]
    assert folders == [tmp_path, tmp_path / "window"]
    assert [ch.oscillator_stage(point) for point in [(4, 0.6, 2, None), (4, 0.9, 2, 125.0), (4, 0.75, 0, None)]] \
        == [1, 2, 3]


def test_estimator_uses_neighbours():
    import threading
    results = {(3, 0.9, 2, None): 700e6, (3, 1.05, 2, None): 760e6}
    estimate = ch.estimator(results, threading.Lock())
    assert estimate(3, 1.2, 2, None) == pytest.approx(820e6)
    assert estimate(4, 0.9, 2, None) == pytest.approx(700e6 * ch.BAND_STEP)
    assert estimate(6, 0.6, 2, None) == pytest.approx(700e6 * ch.BAND_STEP ** 3 * (1 - 0.3 * ch.RELATIVE_GAIN))
    results[(4, 0.9, 2, None)] = 760e6
    results[(4, 0.6, 2, None)] = 570e6
    assert estimate(6, 0.6, 2, None) == pytest.approx(760e6 * ch.BAND_STEP ** 2 * 0.75)
    assert estimate(6, 0.6, 2, 125.0) is None
    results[(6, 0.6, 2, None)] = 800e6
    assert estimate(6, 0.6, 2, 125.0) == 800e6
    results[(4, 0.6, 2, 125.0)] = 570e6 * 0.9
    assert estimate(6, 0.6, 2, 125.0) == pytest.approx(720e6)


def test_corner_frequency_interpolates_the_range_ends_between_shape_bands():
    # The ratio of 1.2 V to 0.90 V falls linearly with the log of the band's frequency
    frequencies = {}
    for band in range(8):
        middle = 540e6 * 1.09 ** band
        frequencies[(band, 0.9, 2, None)] = middle
        frequencies[(band, 1.2, 2, None)] = middle * (1.25 - 0.1 * math.log(1.09 ** band))
    known = {point: value for point, value in frequencies.items() if point[1] == 0.9 or point[0] in ch.SHAPE_BANDS}
    for band in range(8):
        assert ch.corner_frequency(known, band, 1.2) == pytest.approx(frequencies[(band, 1.2, 2, None)], rel=1e-12)
