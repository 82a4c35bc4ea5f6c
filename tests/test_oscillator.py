"""Tests of the oscillator runs' measurement and decks."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import oscillator  # noqa: E402

VDD = 1.8


def write_run(path, frequency, duty, stop, step, supply=-100e-6):
    """A wrdata file of a ring at frequency: ph0 a sine, clk_out a square of the given duty."""
    time = np.arange(0.0, stop, step)
    phase = (time * frequency) % 1.0
    ph0 = VDD / 2 * (1 + np.sin(2 * np.pi * time * frequency - np.pi / 2))
    clock = np.where(phase < duty / 100, VDD, 0.0)
    columns = [clock, ph0, np.full_like(time, -10e-6)] + [np.full_like(time, supply)] * 5
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + oscillator.COLUMNS) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_analyse_reads_frequency_duty_and_currents(tmp_path):
    print("a 500 MHz ring with a 40 % clock")
    path = tmp_path / "run.dat"
    step = 1 / (50 * 500e6)
    write_run(path, 500e6, 40, oscillator.SKIP + 14 / 500e6, step)
    result, seen = oscillator.analyse(path, VDD, step)
    assert result["frequency"] == pytest.approx(500e6, rel=1e-5)
    assert seen == pytest.approx(500e6, rel=1e-5)
    # 40 %, not 60 %: the high time starts on the rise
    assert result["duty"] == pytest.approx(40, abs=1.5)
    assert result["currents"]["i(vdd_ring)"] == pytest.approx(100e-6)
    assert result["currents"]["i(vib)"] == pytest.approx(-10e-6)
    assert result["steps"] == pytest.approx(50, rel=1e-3)


def test_analyse_asks_for_a_longer_run(tmp_path):
    print("a run that ends after six cycles")
    path = tmp_path / "run.dat"
    step = 1 / (50 * 500e6)
    write_run(path, 500e6, 50, oscillator.SKIP + 6 / 500e6, step)
    result, seen = oscillator.analyse(path, VDD, step)
    assert result is None
    assert seen == pytest.approx(500e6, rel=1e-5)


def test_analyse_asks_for_a_finer_run(tmp_path):
    print("a run at 30 steps a cycle")
    path = tmp_path / "run.dat"
    step = 1 / (50 * 500e6)
    write_run(path, 500e6, 50, oscillator.SKIP + 20 / 500e6, step)
    result, seen = oscillator.analyse(path, VDD, 1 / (30 * 500e6))
    assert result is None


def test_analyse_of_a_missing_or_garbled_run_fails(tmp_path):
    print("a missing and a garbled run")
    with pytest.raises(measure.MeasurementError):
        oscillator.analyse(tmp_path / "none.dat", VDD, 1e-11)
    path = tmp_path / "garbled.dat"
    path.write_text("time v(clk_out)\n0 0\n1e-9 x\n")
    with pytest.raises(measure.MeasurementError):
        oscillator.analyse(path, VDD, 1e-11)


def test_series_control_sets_each_level_before_its_run():
    print("a series of three levels")
    runs = [(0.6, 3e-11, 5e-8, "a.dat"), (0.75, 2e-11, 4e-8, "b.dat"), (1.2, 1e-11, 3e-8, "c.dat")]
    lines = oscillator.control_lines(runs)
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 3
    assert lines[trans[0]] == "tran 3.0000e-11 5.0000e-08 0 3.0000e-11"
    assert "alter vctl dc=0.75" in lines[trans[0]:trans[1]]
    assert "alter vctl dc=1.2" in lines[trans[1]:trans[2]]
    assert not any(line.startswith("alter") for line in lines[:trans[0]])
    assert lines[trans[2] + 1].startswith("wrdata c.dat v(clk_out) v(ph0)")


def test_run_points_groups_the_levels_of_a_band(monkeypatch, tmp_path):
    print("four points of two bands")
    calls = []

    def series(env, folder, band, kv, temp, levels):
        calls.append(("series", band, [level for level, _ in levels]))
        return {level: {"frequency": band * 1e9 + level} for level, _ in levels}

    def single(env, folder, band, vctrl, kv=2, temp=None, expected=None):
        calls.append(("point", band, [vctrl]))
        return {"frequency": band * 1e9 + vctrl}

    monkeypatch.setattr(oscillator, "run_series", series)
    monkeypatch.setattr(oscillator, "run_point", single)
    monkeypatch.setattr(oscillator, "check_netlist", lambda netlist: None)
    points = [(3, 1.2, 2, None), (0, 0.6, 2, None), (3, 0.6, 2, None)]
    results = oscillator.run_points({"netlist": "n", "dir": tmp_path}, points, 1)
    assert sorted(calls) == [("point", 0, [0.6]), ("series", 3, [1.2, 0.6])]
    for point in points:
        assert results[point]["frequency"] == point[0] * 1e9 + point[1]
    assert list(results) == points
