"""Tests of the pump cell bench's schedule and charge measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pump_cell  # noqa: E402

PERIOD = pump_cell.PERIOD


def test_schedule_gives_each_phase_its_cycles():
    phases, firsts = pump_cell.schedule()
    cycles = pump_cell.SETTLE_CYCLES + pump_cell.MEASURE_CYCLES
    assert len(firsts) == len(pump_cell.PHASES)
    assert len(phases) == pump_cell.WARMUP_CYCLES + cycles * len(pump_cell.PHASES)
    for first, phase in zip(firsts, pump_cell.PHASES):
        assert phases[first:first + cycles] == [phase] * cycles


def test_late_down_pulse_widens_up():
    up, down = pump_cell.pulse_intervals([100e-12])
    assert up[0][1] == down[0][1]
    assert (up[0][1] - up[0][0]) - (down[0][1] - down[0][0]) == pytest.approx(100e-12)
    assert down[0][0] - up[0][0] == pytest.approx(100e-12)


def test_early_down_pulse_widens_down():
    up, down = pump_cell.pulse_intervals([0.0, -200e-12])
    assert up[0] == down[0]
    assert up[1][0] - down[1][0] == pytest.approx(200e-12)
    assert down[1][0] == pytest.approx(PERIOD + pump_cell.PULSE_START)
    assert down[1][1] - down[1][0] == pytest.approx(pump_cell.OVERLAP + 200e-12)


def test_idle_high_wave_falls_when_active():
    points = pump_cell.pulses([(1e-9, 2e-9)], 1.8, idle_high=True)
    assert points[0] == (0.0, 1.8)
    assert [value for _, value in points[1:]] == [1.8, 0.0, 0.0, 1.8]
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))


def record(cycles, charge_per_cycle, drift_per_cycle):
    """A settled record in which the holders take part of each cycle's charge and vint drifts."""
    time = np.linspace(0.0, cycles * PERIOD, cycles * 200 + 1)
    vint = 0.9 + drift_per_cycle * time / PERIOD
    held = charge_per_cycle * time / PERIOD - pump_cell.CINT * (vint - vint[0])
    return {"time": time, "charge": held, "v(vint)": vint}


def test_net_charge_adds_the_charge_stored_on_cint():
    phases, firsts = pump_cell.schedule()
    data = record(len(phases), 2e-15, 1e-4)
    charges = pump_cell.net_charges(data, firsts)
    assert charges == pytest.approx([2e-15] * len(firsts), rel=1e-6)


def test_net_charge_window_outside_record_fails():
    phases, firsts = pump_cell.schedule()
    data = record(len(phases) - 1, 2e-15, 0.0)
    with pytest.raises(measure.MeasurementError):
        pump_cell.net_charges(data, firsts)


def pulse_record(cycles, skip=None):
    """Up and down waves with one pulse a cycle, leaving out the pulse of cycle skip."""
    time = np.linspace(0.0, cycles * PERIOD, cycles * 400 + 1)
    inside = (time % PERIOD > 3e-9) & (time % PERIOD < 4e-9)
    if skip is not None:
        inside &= (time // PERIOD) != skip
    wave = np.where(inside, 1.8, 0.0)
    return {"time": time, "v(up)": wave, "v(dn)": wave}


def test_pulse_check_passes_one_pulse_a_cycle():
    phases, firsts = pump_cell.schedule()
    pump_cell.check_pulses(pulse_record(len(phases)), firsts, 0.9)


def test_pulse_check_fails_on_a_missing_pulse():
    phases, firsts = pump_cell.schedule()
    measured = firsts[2] + pump_cell.SETTLE_CYCLES
    with pytest.raises(measure.MeasurementError):
        pump_cell.check_pulses(pulse_record(len(phases), skip=measured), firsts, 0.9)


def test_deck_runs_klu_at_tight_reltol_from_the_last_warmup_cycle():
    phases, _ = pump_cell.schedule()
    text = pump_cell.deck("header.spice", "cells.spice", 1.8, 0.9, 5, phases, "v09_icp5")
    assert f"option reltol={pump_cell.RELTOL:g}" in text
    assert "option klu" in text
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    _, _, stop, start, step = tran.split()
    assert float(stop) == pytest.approx(len(phases) * PERIOD)
    assert float(start) == pytest.approx((pump_cell.WARMUP_CYCLES - 1) * PERIOD)
    assert float(step) == pytest.approx(pump_cell.MAX_STEP)
    levels = [line.split()[-1] for line in text.splitlines() if line.startswith("v_icp")]
    assert levels == ["1.8", "0", "1.8"]
