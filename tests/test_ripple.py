"""Tests of the ripple, spur and gain trim range."""

import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402
import ripple  # noqa: E402
import spur  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 50e6


# Fundamental

def test_fundamental_of_a_sine():
    time = np.linspace(0, 10 / F_REF, 5001)
    value = 0.9 + 1e-4 * np.sin(2 * math.pi * F_REF * time + 0.3)
    phasor, drift = ripple.fundamental(time, value, F_REF, 2 / F_REF, 6)
    assert abs(phasor) == pytest.approx(1e-4, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.3 - math.pi / 2, abs=1e-3)
    assert abs(drift) < 1e-9


def test_fundamental_ignores_a_drift():
    time = np.linspace(0, 10 / F_REF, 5001)
    slope = 1e-5 * F_REF
    value = 0.9 + slope * time + 2e-5 * np.cos(2 * math.pi * F_REF * time)
    phasor, drift = ripple.fundamental(time, value, F_REF, 1 / F_REF, 8)
    assert abs(phasor) == pytest.approx(2e-5, rel=1e-3)
    assert drift == pytest.approx(1e-5, rel=1e-6)


def test_fundamental_of_a_held_step():
    # a step held from 10% to 100% of every period, as piecewise-linear samples
    period = 1 / F_REF
    time, value = [], []
    for cycle in range(12):
        start = cycle * period
        time += [start, start + 0.1 * period, start + 0.1 * period + 1e-12, start + period - 1e-12]
        value += [0.0, 0.0, 1e-3, 1e-3]
    phasor, _ = ripple.fundamental(np.array(time), np.array(value), F_REF, period, 10, points_per_cycle=20000)
    assert abs(phasor) == pytest.approx(2e-3 * math.sin(math.pi * 0.1) / math.pi, rel=1e-3)


def test_phasor_at_zero_drift_interpolates():
    phasor, weight = ripple.phasor_at_zero_drift((1e-5 + 2e-5j, -3e-6), (5e-5 - 2e-5j, 1e-6))
    assert weight == pytest.approx(0.75)
    assert phasor == pytest.approx(4e-5 - 1e-5j)


def test_phasor_at_zero_drift_with_equal_drifts_fails():
    with pytest.raises(measure.MeasurementError):
        ripple.phasor_at_zero_drift((1e-5, 1e-6), (2e-5, 1e-6))


def test_fundamental_outside_the_record_fails():
    time = np.linspace(0, 4 / F_REF, 401)
    with pytest.raises(measure.MeasurementError, match="outside"):
        ripple.fundamental(time, np.zeros_like(time), F_REF, 1 / F_REF, 4)


def test_fundamental_without_cycles_fails():
    time = np.linspace(0, 4 / F_REF, 401)
    with pytest.raises(measure.MeasurementError):
        ripple.fundamental(time, np.zeros_like(time), F_REF, 0.0, 0)


# Spur

def test_spur_of_a_known_ripple():
    # 500 MHz/V and 40 uV give a modulation index of 0.4e-3, sidebands at 0.2e-3
    assert ripple.spur_dbc(500e6, 40e-6, F_REF) == pytest.approx(20 * math.log10(2e-4))


def test_spur_without_ripple_fails():
    with pytest.raises(measure.MeasurementError):
        ripple.spur_dbc(500e6, 0.0, F_REF)


def test_spur_without_gain_fails():
    with pytest.raises(measure.MeasurementError):
        ripple.spur_dbc(float("nan"), 1e-5, F_REF)


# Gain trim

def sequencer():
    top = ripple.sequencer_parameters((ROOT / "rtl/pll_ctrl.sv").read_text())
    inner = ripple.sequencer_parameters((ROOT / "rtl/pll_sequencer.sv").read_text())
    assert all(inner[name] == top[name] for name in ("COUNT_CYCLES", "TRIM_TARGET"))
    return top


def test_trim_rule_reaches_the_nearest_code_inside_the_span_range():
    target = 819
    low, high = ripple.trim_span_range(target)
    for span in range(30, 340):
        code = loop.trimmed_icp(0, span, target)
        errors = {trial: abs((4 + trial) * span - target) for trial in range(-2, 11)}
        nearest = min(errors, key=errors.get)
        if low < span <= high:
            assert errors[code] == errors[nearest], span
        else:
            assert nearest not in range(8), span
            assert code in (0, 7), span


def test_trim_span_range_ends_where_the_code_is_pinned():
    low, high = ripple.trim_span_range(819)
    assert low == pytest.approx(1638 / 23)
    assert high == pytest.approx(1638 / 7)
    # just inside, the nearest code is inside 0 to 7; just outside it is beyond
    assert abs(11 * (low + 0.01) - 819) < abs(12 * (low + 0.01) - 819)
    assert abs(11 * (low - 0.01) - 819) > abs(12 * (low - 0.01) - 819)
    assert abs(4 * (high - 0.01) - 819) < abs(3 * (high - 0.01) - 819)
    assert abs(4 * (high + 0.01) - 819) > abs(3 * (high + 0.01) - 819)


def test_gain_range_at_n16():
    parameters = sequencer()
    low, high = ripple.gain_range(parameters["TRIM_TARGET"], parameters["COUNT_CYCLES"], (0.7, 1.1), 16, F_REF)
    assert low / 1e6 == pytest.approx(278.1, abs=0.1)
    assert high / 1e6 == pytest.approx(914.1, abs=0.1)


def test_kvco_row_matches_the_sequencer():
    # the row's bounds are the gain range rounded inward to whole MHz/V
    parameters = sequencer()
    low, high = ripple.gain_range(parameters["TRIM_TARGET"], parameters["COUNT_CYCLES"], (0.7, 1.1), 16, F_REF)
    rows = tomllib.loads((ROOT / "signoff/pll.toml").read_text())["spec"]
    row = [spec for spec in rows if spec["name"] == "kvco"]
    assert len(row) == 1
    assert row[0]["figure"] == "spur.kvco_mhz_per_v"
    assert row[0]["min"] == math.ceil(low / 1e6)
    assert row[0]["max"] == math.floor(high / 1e6)


def test_sequencer_without_trim_target_fails():
    text = (CASES / "loop_ctrl_without_trim.sv").read_text()
    with pytest.raises(measure.MeasurementError, match="TRIM_TARGET"):
        ripple.sequencer_parameters(text)


# Settled state

def test_final_state_takes_the_last_sample():
    time = np.linspace(0, 40e-9, 401)
    data = {
        "time": time,
        "v(xpump.vbuf)": np.full_like(time, 0.91),
        "v(xbias.hold)": 0.5 + 0.08 * np.sign(np.sin(2 * math.pi * F_REF * (time + 5e-9))),
        "v(c_en)": np.full_like(time, 1.8),
        "v(up)": np.zeros_like(time),
        "v(xpump.xmsup.msky130_fd_pr__pfet_01v8#dbody)": np.zeros_like(time),
        "i(vdd)": np.full_like(time, 1e-3),
    }
    state = ripple.final_state(data, ("xpump.", "xbias.", "up", "c_"), skip={"c_en"})
    assert state == {"xpump.vbuf": pytest.approx(0.91), "xbias.hold": pytest.approx(0.58), "up": 0.0}


def test_final_state_without_nodes_fails():
    time = np.linspace(0, 40e-9, 401)
    data = {"time": time, "i(vdd)": np.ones_like(time)}
    with pytest.raises(measure.MeasurementError, match="no node"):
        ripple.final_state(data, ("xpump.",))


# Time-step grid spans

def test_merged_spans_join_overlaps_in_either_order():
    expected = [[0.0, 3.5e-9], [5e-9, 7e-9]]
    assert np.allclose(ripple.merged_spans([0.0, 1.5e-9, 5e-9], 2e-9), expected, rtol=0, atol=1e-15)
    assert np.allclose(ripple.merged_spans([5e-9, 1.5e-9, 0.0], 2e-9), expected, rtol=0, atol=1e-15)


def test_merged_spans_keep_apart_spans_apart():
    spans = ripple.merged_spans([4e-9, 0.0], 2e-9)
    assert np.allclose(spans, [[0.0, 2e-9], [4e-9, 6e-9]], rtol=0, atol=1e-15)


def test_merged_spans_without_length_fail():
    with pytest.raises(measure.MeasurementError, match="not positive"):
        ripple.merged_spans([0.0], 0.0)


# Drift of the cycle means

def test_cycle_drift_of_a_ramp_under_a_periodic_wave_either_sign():
    time = np.linspace(0, 8 / F_REF, 8001)
    wave = 2e-3 * (np.sin(2 * math.pi * F_REF * time) + 0.3 * np.sin(4 * math.pi * F_REF * time))
    for slope in (4e-6, -7e-6):
        value = 0.9 + slope * F_REF * time + wave
        assert ripple.cycle_drift(time, value, F_REF, 2 / F_REF, 5) == pytest.approx(slope, rel=1e-4)


def test_fundamental_takes_off_the_drift_it_is_given():
    time = np.linspace(0, 8 / F_REF, 8001)
    sine = 1e-4 * np.sin(2 * math.pi * F_REF * time)
    value = 0.9 + 2e-5 * F_REF * time + sine
    phasor, drift = ripple.fundamental(time, value, F_REF, 1 / F_REF, 4, drift=2e-5)
    assert drift == 2e-5
    assert abs(phasor) == pytest.approx(1e-4, rel=1e-4)
    wrong, _ = ripple.fundamental(time, value, F_REF, 1 / F_REF, 4, drift=0.0)
    assert abs(wrong - phasor) > 5e-6


def test_cycle_drift_of_one_cycle_fails():
    time = np.linspace(0, 4 / F_REF, 401)
    with pytest.raises(measure.MeasurementError, match="two whole cycles"):
        ripple.cycle_drift(time, np.zeros_like(time), F_REF, 0.0, 1)


# Zero drift from several runs

def test_zero_drift_point_takes_the_bracketing_pair_in_any_order():
    runs = {2.0e-9: (1e-4 + 0j, -4e-6), 2.1e-9: (3e-4 + 0j, 3e-6), 2.05e-9: (2e-4 + 0j, -2e-6)}
    phase, phasor, extrapolated = ripple.zero_drift_point(runs)
    assert phase == pytest.approx(2.07e-9)
    assert phasor == pytest.approx(2.4e-4)
    assert not extrapolated
    reversed_runs = dict(reversed(list(runs.items())))
    assert ripple.zero_drift_point(reversed_runs)[0] == pytest.approx(2.07e-9)


def test_zero_drift_point_extrapolates_from_the_least_drift():
    runs = {2.0e-9: (1e-4 + 0j, -9e-6), 2.1e-9: (2e-4 + 0j, -4e-6), 2.05e-9: (5e-4 + 0j, -30e-6)}
    phase, phasor, extrapolated = ripple.zero_drift_point(runs)
    assert phase == pytest.approx(2.18e-9)
    assert phasor == pytest.approx(2.8e-4)
    assert extrapolated


def test_zero_drift_point_of_one_run_fails():
    with pytest.raises(measure.MeasurementError, match="two runs"):
        ripple.zero_drift_point({2e-9: (1e-4 + 0j, 1e-6)})


# Spur parts by time window

PERIOD = 1 / F_REF
OMEGA = 2 * math.pi * F_REF
VDD = 1.8


def pulse_train(cycles, edges, rise=1e-12):
    """Breakpoints of a wave that steps by each (time in the cycle, step) once a cycle, starting at 0."""
    time, value, level = [0.0], [0.0], 0.0
    for cycle in range(cycles):
        for offset, step in edges:
            middle = cycle * PERIOD + offset
            time += [middle - rise / 2, middle + rise / 2]
            value += [level, level + step]
            level += step
    time.append(cycles * PERIOD)
    value.append(level)
    return np.array(time), np.array(value)


def lock_record(cycles=6, reset=(0.2e-9, 0.7e-9), pulse=(2.0e-9, 2.4e-9), steps=((0.5e-9, 1e-3), (2.2e-9, -1e-3))):
    """Record of a lock run on one time scale: vctrl steps, rst, rstb, up and dn once a cycle."""
    waves = {
        "v(vctrl)": pulse_train(cycles, steps),
        "v(rst)": pulse_train(cycles, ((reset[0], VDD), (reset[1], -VDD)), rise=50e-12),
        "v(up)": pulse_train(cycles, ((pulse[0], VDD), (pulse[1], -VDD)), rise=50e-12),
        "v(dn)": pulse_train(cycles, ((pulse[0] + 0.05e-9, VDD), (pulse[1], -VDD)), rise=50e-12),
        "v(ref_pfd)": pulse_train(cycles, ((pulse[0] - 0.5e-9, VDD), (pulse[0] + 9.5e-9, -VDD)), rise=50e-12),
        "v(fb_clk)": pulse_train(cycles, ((pulse[0] - 0.45e-9, VDD), (pulse[0] + 9.55e-9, -VDD)), rise=50e-12),
    }
    time = np.unique(np.concatenate([wave[0] for wave in waves.values()]))
    record = {"time": time}
    for name, (breaks, values) in waves.items():
        record[name] = np.interp(time, breaks, values) + (0.9 if name == "v(vctrl)" else 0.0)
    record["v(rstb)"] = VDD - record["v(rst)"]
    return record


def spur_windows(record):
    return spur.spur_windows(record, VDD)


def step_phasor(step, offset):
    """Part of the fundamental from one step a cycle at offset in the cycle."""
    return 2 * step * np.exp(-1j * OMEGA * offset) / (1j * OMEGA * PERIOD)


def test_split_of_known_steps():
    record = lock_record()
    total, parts = ripple.split_fundamental(record["time"], record["v(vctrl)"], F_REF, 2 * PERIOD, 3,
                                            spur_windows(record), 0.0)
    assert parts["pedestal"] == pytest.approx(step_phasor(1e-3, 0.5e-9), rel=1e-6)
    assert parts["pulse"] == pytest.approx(step_phasor(-1e-3, 2.2e-9), rel=1e-6)
    assert abs(parts["rest"]) < 1e-10
    # a 1 mV pulse held 1.7 ns
    expected = 2e-3 * (np.exp(-1j * OMEGA * 0.5e-9) - np.exp(-1j * OMEGA * 2.2e-9)) / (1j * OMEGA * PERIOD)
    assert total == pytest.approx(expected, rel=1e-4)
    assert sum(parts.values()) == pytest.approx(total, rel=1e-4)


def test_bench_windows_follow_the_drives():
    # drives pass the level this far from the middles of their 50 ps edges
    lead = (0.5 - spur.DRIVE_LEVEL) * 50e-12
    windows = spur_windows(lock_record())
    first = [window for window in windows if window[0] < PERIOD]
    assert [label for _, _, label in first] == ["pedestal", "pulse"]
    (reset_begin, reset_end, _), (pulse_begin, pulse_end, _) = first
    assert reset_begin == pytest.approx(0.2e-9 - lead, abs=1e-15)
    # the pulse window opens with the earlier detector input and cuts the reset's settling short
    assert pulse_begin == pytest.approx(1.5e-9 - lead, abs=1e-15)
    assert reset_end == pulse_begin
    assert pulse_end == pytest.approx(2.4e-9 + lead + spur.SETTLE, abs=1e-15)


def test_settling_stops_at_the_next_window():
    windows = ripple.split_windows([(0.2e-9, 0.7e-9), (20.2e-9, 20.7e-9)], [(2.0e-9, 2.3e-9), (2.1e-9, 2.4e-9)], 1.5e-9)
    assert windows == [(0.2e-9, 2.0e-9, "pedestal"), (2.0e-9, 3.9e-9, "pulse"), (20.2e-9, 22.2e-9, "pedestal")]


def test_parts_add_to_the_total_with_ripple_and_drift():
    record = lock_record()
    time = record["time"]
    dense = np.union1d(time, np.linspace(0, time[-1], 30001))
    vctrl = np.interp(dense, time, record["v(vctrl)"]) + 2e-4 * np.sin(OMEGA * dense + 0.4)
    windows = spur_windows(record)
    total, parts = ripple.split_fundamental(dense, vctrl, F_REF, 2 * PERIOD, 3, windows, 0.0)
    assert sum(parts.values()) == pytest.approx(total, abs=1e-3 * abs(total))
    # the sine's slope is shared by the windows in proportion to their time
    assert abs(parts["rest"]) == pytest.approx(2e-4, rel=0.3)

    # a drift taken off leaves every part as it was
    drift = 5e-6
    drifting = vctrl + drift * F_REF * dense
    total_drift, parts_drift = ripple.split_fundamental(dense, drifting, F_REF, 2 * PERIOD, 3, windows, drift)
    assert total_drift == pytest.approx(total, abs=1e-9)
    for label in ripple.PARTS:
        assert parts_drift[label] == pytest.approx(parts[label], abs=1e-9)


def test_parts_of_an_unsettled_record_keep_its_end_step():
    # vctrl 20 uV higher at the end of each cycle, the drift not taken off
    record = lock_record(steps=((0.5e-9, 1e-3), (2.2e-9, -0.98e-3)))
    total, parts = ripple.split_fundamental(record["time"], record["v(vctrl)"], F_REF, 2 * PERIOD, 3,
                                            spur_windows(record), 0.0)
    assert sum(parts.values()) == pytest.approx(total, abs=1e-3 * abs(total))
    assert abs(parts["rest"]) > 1e-6


def test_windows_that_overlap_fail():
    with pytest.raises(measure.MeasurementError, match="overlaps"):
        ripple.split_windows([(0.2e-9, 0.7e-9)], [(0.6e-9, 1.0e-9)], 1e-9)


def test_split_without_a_reset_in_a_cycle_fails():
    record = lock_record()
    windows = [window for window in spur_windows(record) if not (window[2] == "pedestal"
                                                                 and 3 * PERIOD <= window[0] < 4 * PERIOD)]
    with pytest.raises(measure.MeasurementError, match="cycle 1 .* 0 pedestal windows"):
        ripple.split_fundamental(record["time"], record["v(vctrl)"], F_REF, 2 * PERIOD, 3, windows, 0.0)


def test_split_of_a_garbled_record_fails():
    record = lock_record()
    windows = spur_windows(record)
    time, vctrl = record["time"].copy(), record["v(vctrl)"].copy()
    repeated = time.copy()
    repeated[40] = repeated[39]
    with pytest.raises(measure.MeasurementError, match="does not increase"):
        ripple.split_fundamental(repeated, vctrl, F_REF, 2 * PERIOD, 3, windows, 0.0)
    vctrl[40] = math.nan
    with pytest.raises(measure.MeasurementError, match="nan"):
        ripple.split_fundamental(time, vctrl, F_REF, 2 * PERIOD, 3, windows, 0.0)
    with pytest.raises(measure.MeasurementError, match="one length"):
        ripple.split_fundamental(time, record["v(vctrl)"][:-1], F_REF, 2 * PERIOD, 3, windows, 0.0)


def test_split_of_a_short_record_fails():
    record = lock_record(cycles=4)
    with pytest.raises(measure.MeasurementError, match="outside the record"):
        ripple.split_fundamental(record["time"], record["v(vctrl)"], F_REF, 2 * PERIOD, 3, spur_windows(record), 0.0)
    with pytest.raises(measure.MeasurementError, match="two whole cycles"):
        ripple.split_fundamental(record["time"], record["v(vctrl)"], F_REF, 2 * PERIOD, 1, spur_windows(record), 0.0)


def test_parts_that_miss_the_total_fail():
    parts = {"pedestal": 3e-4 + 0j, "pulse": -1e-4 + 0j, "rest": 1e-6 + 0j}
    ripple.check_parts(2.01e-4 + 0j, parts)
    with pytest.raises(measure.MeasurementError, match="apart"):
        ripple.check_parts(2.1e-4 + 0j, parts)


def test_high_spans_close_at_the_record_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert ripple.high_spans(time, value, 0.5) == [(0.0, 1.5), (3.5, 5.0)]


def test_zero_drift_point_takes_parts_at_the_same_weight():
    runs = {0.0: (np.array([1e-4, 3e-4, -2e-4, 0.0]), -1e-6), 1.0: (np.array([3e-4, 3e-4, 0.0, 0.0]), 3e-6)}
    _, phasors, extrapolated = ripple.zero_drift_point(runs)
    assert not extrapolated
    assert np.allclose(phasors, [1.5e-4, 3e-4, -1.5e-4, 0.0], rtol=0, atol=1e-12)
    assert phasors[1:].sum() == pytest.approx(phasors[0])
