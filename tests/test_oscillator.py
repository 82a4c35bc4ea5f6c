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
    print("a run that ends as many cycles after its settling time as are read, one rise short")
    path = tmp_path / "run.dat"
    step = 1 / (50 * 500e6)
    write_run(path, 500e6, 50, oscillator.SKIP + oscillator.CYCLES / 500e6, step)
    result, seen = oscillator.analyse(path, VDD, step)
    assert result is None
    assert seen == pytest.approx(500e6, rel=1e-5)


def test_analyse_reads_only_after_the_settling_time(tmp_path):
    print("a ring 2 % fast for its first 30 ns, read after 20 and after 30 ns")
    path = tmp_path / "run.dat"
    step = 1 / (50 * 500e6)
    time = np.arange(0.0, 45e-9, step)
    phase = np.where(time < 30e-9, 1.02 * time * 500e6, 1.02 * 30e-9 * 500e6 + (time - 30e-9) * 500e6)
    ph0 = VDD / 2 * (1 - np.cos(2 * np.pi * phase))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + oscillator.COLUMNS) + "\n")
        clock = np.where(phase % 1.0 < 0.5, VDD, 0.0)
        for row in zip(time, clock, ph0, *[np.zeros_like(time)] * 6):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    settled, _ = oscillator.analyse(path, VDD, step, 30e-9)
    early, _ = oscillator.analyse(path, VDD, step, 20e-9)
    assert settled["frequency"] == pytest.approx(500e6, rel=1e-5)
    assert early["frequency"] > 500e6 * 1.005


def test_sizing_settles_for_a_time_or_a_number_of_cycles():
    print("runs sized for 300 MHz and 1 GHz at 0.6, 0.9 and 1.2 V")
    slow = oscillator.TIGHT_MARGINS[1]
    fast = oscillator.TIGHT_MARGINS[0]
    cases = ((1e9, 1.2, oscillator.SKIP), (1e9, 0.6, oscillator.SLOW_SKIP),
             (1e9, 0.9, (oscillator.SKIP + oscillator.SLOW_SKIP) / 2), (1e9, 1.5, oscillator.SKIP),
             (300e6, 1.2, oscillator.SETTLE_CYCLES / (slow * 300e6)))
    for expected, vctrl, skip in cases:
        step, stop, settle = oscillator.sizing(expected, oscillator.TIGHT_MARGINS, vctrl)
        assert settle == pytest.approx(skip)
        assert step == pytest.approx(1 / (oscillator.STEPS_PER_CYCLE * fast * expected))
        # the slowest expected ring still shows the cycles that the reading needs
        assert (stop - settle) * slow * expected == pytest.approx(oscillator.CYCLES + 1.5)
    assert oscillator.SLOW_SKIP > oscillator.SKIP
    assert oscillator.sizing(300e6, oscillator.TIGHT_MARGINS)[2] > 30e-9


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

    def series(env, folder, band, kv, temp, levels, margins=None):
        calls.append(("series", band, [level for level, _ in levels]))
        return {level: {"frequency": band * 1e9 + level} for level, _ in levels}

    def single(env, folder, band, vctrl, kv=2, temp=None, expected=None, margins=None):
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


def test_run_point_sizes_its_first_run_within_the_given_margins(monkeypatch, tmp_path):
    print("a lone point expected at 400 MHz within 1.5 and 0.6")
    runs = []

    def fake_run(deck, folder, name):
        runs.append(deck)

    def fake_analyse(data, vdd, step, skip):
        return {"frequency": 400e6, "duty": 50.0, "currents": {}, "steps": 50.0}, 400e6

    monkeypatch.setattr(oscillator.spicerun, "run", fake_run)
    monkeypatch.setattr(oscillator, "analyse", fake_analyse)
    monkeypatch.setattr(oscillator, "deck", lambda env, header, band, vctrl, kv, step, stop, data:
                        f"tran {step:.4e} {stop:.4e}")
    env = {"vdd": VDD, "header": "h", "netlist": "n"}
    oscillator.run_point(env, tmp_path, 0, 0.6, expected=400e6, margins=(1.5, 0.6))
    oscillator.run_point(env, tmp_path, 0, 0.6, expected=400e6)
    wide, tight = (oscillator.sizing(400e6, margins, 0.6)
                   for margins in ((1.5, 0.6), oscillator.TIGHT_MARGINS))
    assert runs == [f"tran {wide[0]:.4e} {wide[1]:.4e}", f"tran {tight[0]:.4e} {tight[1]:.4e}"]
