"""Tests of the linear loop model, the Python tuning curves and the model harness's output."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import loopmodel  # noqa: E402
import modelrun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table_params(step=1.09, gain=0.57, drift=-3e-4, temps=(-40.0, 27.0, 125.0)):
    """Parameters of a linear tuning table like the model's defaults."""
    params = {"vco_temps": len(temps), "vco_points": 5, "vco_scale": 1.0, "vctrl_min": 0.0,
              "vctrl_max": 1.8, "temp_corner": 27.0, "vdda": 1.8, "tap_low": 5 / 12, "tap_mid": 0.5,
              "tap_high": 7 / 12}
    for index, temp in enumerate(temps):
        params[f"vco_temp[{index}]"] = temp
    for point in range(5):
        params[f"vco_vctrl[{point}]"] = 0.6 + 0.15 * point
        for code in range(4):
            params[f"kv_ratio[{code}][{point}]"] = 1.0 if code == 2 else 0.5
    for index, temp in enumerate(temps):
        for band in range(8):
            for point in range(5):
                vctrl = 0.6 + 0.15 * point
                params[f"vco_freq[{index}][{band}][{point}]"] = (540e6 * step ** band * (1 + gain * (vctrl - 0.9))
                                                                 * (1 + drift * (temp - 27.0)))
    return params


# Tuning curves

def test_tuning_matches_the_table_and_its_slope():
    tuning = loopmodel.Tuning(table_params())
    assert tuning.frequency(3, 0.9) == pytest.approx(540e6 * 1.09 ** 3)
    assert tuning.frequency(3, 0.97) == pytest.approx(540e6 * 1.09 ** 3 * (1 + 0.57 * 0.07))
    assert tuning.gain(3, 0.97) == pytest.approx(540e6 * 1.09 ** 3 * 0.57)
    assert tuning.gain(3, 1.3) == pytest.approx(540e6 * 1.09 ** 3 * 0.57)


def test_tuning_temperature_and_kv():
    tuning = loopmodel.Tuning(table_params())
    middle = 540e6 * 1.09 ** 3
    assert tuning.frequency(3, 0.9, temp=76.0) == pytest.approx(middle * (1 - 3e-4 * 49))
    assert tuning.frequency(3, 0.9, temp=150.0) == pytest.approx(middle * (1 - 3e-4 * 98))
    assert tuning.frequency(3, 0.9, kv=0) == pytest.approx(0.5 * middle)


def test_tuning_inverse():
    tuning = loopmodel.Tuning(table_params())
    vctrl = tuning.vctrl_for(3, 700e6)
    assert tuning.frequency(3, vctrl) == pytest.approx(700e6, rel=1e-9)
    with pytest.raises(loopmodel.LoopError):
        tuning.vctrl_for(0, 5e9)


def test_tuning_refuses_a_kv_code_not_measured():
    params = table_params()
    params["kv_codes"] = 4
    for code in (0, 1, 3):
        for point in range(5):
            del params[f"kv_ratio[{code}][{point}]"]
    tuning = loopmodel.Tuning(params)
    assert tuning.frequency(3, 0.9) == pytest.approx(540e6 * 1.09 ** 3)
    with pytest.raises(loopmodel.LoopError, match="kv = 3"):
        tuning.frequency(3, 0.9, kv=3)


def test_tuning_bad_tables_fail():
    params = table_params()
    params["vco_vctrl[2]"] = 0.7
    with pytest.raises(loopmodel.LoopError):
        loopmodel.Tuning(params)
    params = table_params()
    del params["vco_freq[0][7][4]"]
    with pytest.raises(loopmodel.LoopError):
        loopmodel.Tuning(params)


# Calibration

def test_trim_picks_the_nearest_band_either_side():
    # N = 14 targets 700 MHz; bands 3 and 4 sit 9% apart around it
    params = table_params()
    middle = 540e6 * 1.09 ** 3
    params["vco_scale"] = 700e6 / (middle * 1.06)
    assert loopmodel.trim(loopmodel.Tuning(params), params, 14)["band"] == 4
    params["vco_scale"] = 700e6 / (middle * 1.03)
    assert loopmodel.trim(loopmodel.Tuning(params), params, 14)["band"] == 3


def test_trim_counts_and_code():
    params = table_params()
    result = loopmodel.trim(loopmodel.Tuning(params), params, 14)
    frequency = 540e6 * 1.09 ** 3
    low = round(frequency * (1 + 0.57 * (0.75 - 0.9)) * 512 * 20e-9 / 14)
    high = round(frequency * (1 + 0.57 * (1.05 - 0.9)) * 512 * 20e-9 / 14)
    assert (result["count_low"], result["count_high"]) == (low, high)
    assert result["icp"] == min(range(8), key=lambda code: abs((4 + code) * (high - low) - 614))
    assert not result["cal_fail"]
    assert loopmodel.trim(loopmodel.Tuning(params), params, 14, target=2 * 614)["icp"] == 7


@pytest.mark.parametrize("counts, first, kept", [
    ([400, 440, 480, 500, 530, 580, 630, 690], 4, 3),
    ([400, 440, 480, 500, 530, 580, 630, 690], 1, 3),
    ([400, 440, 480, 505, 525, 580, 630, 690], 6, 3),
    ([400, 440, 480, 495, 525, 580, 630, 690], 6, 4),
    ([400, 440, 480, 490, 512, 580, 630, 690], 4, 4),
    ([520, 560, 600, 640, 680, 720, 760, 800], 4, 0),
    ([300, 320, 340, 360, 380, 400, 420, 440], 2, 7),
])
def test_search_band_follows_the_controller(counts, first, kept):
    asked = []

    def count_at(band):
        asked.append(band)
        return counts[band]
    band, seen = loopmodel.search_band(count_at, first)
    assert band == kept
    assert len(asked) == len(set(asked)) and set(seen) == set(asked)
    assert kept in asked and (kept == 0 or kept - 1 in asked or counts[kept] < 512)


def test_search_band_asks_only_the_bands_near_the_target():
    asked = []
    loopmodel.search_band(lambda band: asked.append(band) or [400, 440, 480, 500, 530, 580, 630, 690][band], 4)
    assert sorted(asked) == [3, 4]


def test_trim_code_nearest_span_and_lower_on_a_tie():
    assert loopmodel.trim_code(444, 562) == 1
    assert loopmodel.trim_code(400, 502) == 2
    assert loopmodel.trim_code(0, 68) == 5
    assert loopmodel.trim_code(0, 1) == 7


def test_trim_flags_an_unreachable_target():
    params = table_params()
    params["vco_scale"] = 0.5
    assert loopmodel.trim(loopmodel.Tuning(params), params, 16)["cal_fail"]


# Loop dynamics

def second_order(i_cp, kvco, divide, resistance, capacitance):
    """Bandwidth and phase margin of the textbook type-II loop."""
    natural = math.sqrt(i_cp * kvco / (divide * capacitance))
    damping = i_cp * kvco * resistance / divide / (2 * natural)
    a = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    low, high = 1e3, 1e9
    for _ in range(200):
        omega = math.sqrt(low * high)
        gain = natural ** 2 / omega ** 2 * math.hypot(1, omega * resistance * capacitance)
        low, high = (omega, high) if gain > 1 else (low, omega)
    margin = math.degrees(math.atan(low * resistance * capacitance))
    return bandwidth, margin


def test_loop_figures_match_the_second_order_loop_for_a_short_hold():
    t_hold = 1e-12
    c_prop = t_hold / 12.5e3
    figures = loopmodel.loop_figures(20e-6, 400e6, 14, c_prop, 0.0, 36e-12, t_hold)
    bandwidth, margin = second_order(20e-6, 400e6, 14, figures["r_eq_ohm"], 36e-12)
    assert figures["r_eq_ohm"] == pytest.approx(12.5e3, rel=1e-3)
    assert figures["bandwidth_hz"] == pytest.approx(bandwidth, rel=1e-3)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.05)


def test_hold_costs_phase_and_parasitic_costs_damping():
    base = loopmodel.loop_figures(20e-6, 400e6, 14, 1.45e-12, 0.0, 36e-12, 18.1e-9)
    held = base["phase_margin_deg"]
    short = loopmodel.loop_figures(20e-6, 400e6, 14, 1.45e-12 * 1e-3 / 18.1, 0.0, 36e-12, 1e-12)
    # The hold delays the proportional path only, which carries most of the gain at crossover
    delay = math.degrees(2 * math.pi * base["crossover_hz"] * 18.1e-9 / 2)
    assert 0.75 * delay < short["phase_margin_deg"] - held < delay
    loaded = loopmodel.loop_figures(20e-6, 400e6, 14, 1.45e-12, 0.9e-12, 36e-12, 18.1e-9)
    assert loaded["r_eq_ohm"] < 0.65 * base["r_eq_ohm"]
    assert loaded["phase_margin_deg"] < held - 10


def test_double_current_widens_the_loop():
    one = loopmodel.loop_figures(20e-6, 400e6, 14, 1.45e-12, 0.4e-12, 36e-12, 18.1e-9)
    two = loopmodel.loop_figures(40e-6, 400e6, 14, 1.45e-12, 0.4e-12, 36e-12, 18.1e-9)
    assert two["bandwidth_hz"] > 1.6 * one["bandwidth_hz"]
    assert two["phase_margin_deg"] > one["phase_margin_deg"]


@pytest.mark.parametrize("change", [{"i_cp": -20e-6}, {"kvco": math.nan}, {"c_par": -1e-12}, {"divide": 0}])
def test_loop_figures_bad_input_fails(change):
    args = {"i_cp": 20e-6, "kvco": 400e6, "divide": 14, "c_prop": 1.45e-12, "c_par": 0.4e-12,
            "c_int": 36e-12, "t_hold": 18.1e-9}
    args.update(change)
    with pytest.raises(loopmodel.LoopError):
        loopmodel.loop_figures(**args)


def test_segment_adds_its_lead_lag_to_the_integral_path():
    # C_f in parallel with r + C_s: Z = (1 + s r C_s) / (s (C_f + C_s) (1 + s r C_f C_s / (C_f + C_s)))
    i_cp, kvco, divide, c_prop, c_par, c_int, t_hold = 20e-6, 400e6, 14, 1.0e-12, 0.5e-12, 48e-12, 18.1e-9
    c_seg, r_seg = 12e-12, 10e3
    c_fixed = c_int - c_seg + c_par
    for frequency in (0.3e6, 1.3e6, 5e6):
        s = 2j * math.pi * frequency
        plain = loopmodel.open_loop(frequency, i_cp, kvco, divide, c_prop, c_par, c_int, t_hold)
        split = loopmodel.open_loop(frequency, i_cp, kvco, divide, c_prop, c_par, c_int, t_hold, c_seg, r_seg)
        expected = ((1 + s * r_seg * c_seg)
                    / (s * (c_fixed + c_seg) * (1 + s * r_seg * c_fixed * c_seg / (c_fixed + c_seg))))
        difference = (split - plain) * s * divide / (i_cp * kvco)
        assert difference == pytest.approx(expected - 1 / (s * (c_int + c_par)), rel=1e-9)


def test_segment_resistance_limits():
    args = (20e-6, 400e6, 14, 1.0e-12, 0.5e-12, 48e-12, 18.1e-9)
    whole = loopmodel.loop_figures(*args)
    assert loopmodel.loop_figures(*args, 12e-12, 0.0) == whole
    # Behind a very large resistance the segment drops out of the integral path; R_eq still
    # counts the whole C_int and differs by 0.4%
    open_segment = loopmodel.loop_figures(*args, 12e-12, 1e12)
    without = loopmodel.loop_figures(*args[:5], 36e-12, args[6])
    assert open_segment["bandwidth_hz"] == pytest.approx(without["bandwidth_hz"], rel=0.01)
    assert open_segment["phase_margin_deg"] == pytest.approx(without["phase_margin_deg"], abs=0.5)
    # A 250 ohm switch leaves the loop as it is, a 10 kohm one moves the bandwidth
    small = loopmodel.loop_figures(*args, 12e-12, 250.0)
    assert small["bandwidth_hz"] == pytest.approx(whole["bandwidth_hz"], rel=2e-3)
    assert small["phase_margin_deg"] == pytest.approx(whole["phase_margin_deg"], abs=0.1)
    assert loopmodel.loop_figures(*args, 12e-12, 10e3)["bandwidth_hz"] > 1.03 * whole["bandwidth_hz"]


@pytest.mark.parametrize("change", [{"c_seg": -1e-12}, {"c_seg": 48e-12}, {"r_seg": -1.0}, {"r_seg": math.nan}])
def test_loop_figures_bad_segment_fails(change):
    args = {"i_cp": 20e-6, "kvco": 400e6, "divide": 14, "c_prop": 1.0e-12, "c_par": 0.5e-12,
            "c_int": 48e-12, "t_hold": 18.1e-9, "c_seg": 12e-12, "r_seg": 250.0}
    args.update(change)
    with pytest.raises(loopmodel.LoopError):
        loopmodel.loop_figures(**args)


def test_trimmed_loop_at_both_cint_sel_codes():
    params = target_params()
    tuning = loopmodel.Tuning(params)
    vctrl = tuning.vctrl_for(4, 14 * loopmodel.F_REF)
    narrow = loopmodel.trimmed_loop(tuning, params, 14, 4, 3, vctrl)
    wide = loopmodel.trimmed_loop(tuning, params, 14, 4, 3, vctrl, cint_sel=1, r_seg=0.0)
    expected = loopmodel.loop_figures(narrow["i_cp"], narrow["kvco"], 14, 1.0e-12, 0.45e-12, 48e-12,
                                      loopmodel.hold_time(params))
    assert wide["bandwidth_hz"] == pytest.approx(expected["bandwidth_hz"], rel=1e-12)
    assert wide["bandwidth_hz"] < narrow["bandwidth_hz"]
    assert wide["phase_margin_deg"] > narrow["phase_margin_deg"]


def test_trimmed_loop_takes_the_held_capacitance():
    params = target_params()
    tuning = loopmodel.Tuning(params)
    vctrl = tuning.vctrl_for(4, 14 * loopmodel.F_REF)
    figures = loopmodel.trimmed_loop(tuning, params, 14, 4, 3, vctrl)
    held = loopmodel.loop_figures(figures["i_cp"], figures["kvco"], 14, 1.0e-12, 0.45e-12, 36e-12,
                                  loopmodel.hold_time(params))
    small_signal = loopmodel.loop_figures(figures["i_cp"], figures["kvco"], 14, 1.0e-12, 0.3e-12, 36e-12,
                                          loopmodel.hold_time(params))
    assert figures["phase_margin_deg"] == pytest.approx(held["phase_margin_deg"], rel=1e-12)
    assert figures["phase_margin_deg"] != pytest.approx(small_signal["phase_margin_deg"], rel=1e-3)
    del params["c_par_hold"]
    with pytest.raises(loopmodel.LoopError):
        loopmodel.trimmed_loop(tuning, params, 14, 4, 3, vctrl)


@pytest.mark.parametrize("case", ["no_resistance", "no_segment", "bad_code"])
def test_trimmed_loop_missing_input_fails(case):
    params = target_params()
    tuning = loopmodel.Tuning(params)
    vctrl = tuning.vctrl_for(4, 14 * loopmodel.F_REF)
    options = {"cint_sel": 1, "r_seg": 250.0}
    if case == "no_resistance":
        options["r_seg"] = None
    elif case == "no_segment":
        del params["c_int_seg"]
    else:
        options["cint_sel"] = 2
    with pytest.raises(loopmodel.LoopError):
        loopmodel.trimmed_loop(tuning, params, 14, 4, 3, vctrl, **options)


def test_loop_extremes_known_answer():
    figures = [{"bandwidth_hz": 1.3e6, "phase_margin_deg": 61.0}, {"bandwidth_hz": 1.9e6, "phase_margin_deg": 57.5},
               {"bandwidth_hz": 1.1e6, "phase_margin_deg": 66.0}]
    assert loopmodel.loop_extremes(figures) == (1.1e6, 1.9e6, 57.5)
    assert loopmodel.loop_extremes(iter(figures[:1])) == (1.3e6, 1.3e6, 61.0)


@pytest.mark.parametrize("figures", [[], [{"bandwidth_hz": 1.3e6}], [{"bandwidth_hz": "wide", "phase_margin_deg": 60}],
                                     [{"bandwidth_hz": math.nan, "phase_margin_deg": 60.0}],
                                     [{"bandwidth_hz": -1e6, "phase_margin_deg": 60.0}]])
def test_loop_extremes_garbled_input_fails(figures):
    with pytest.raises(loopmodel.LoopError):
        loopmodel.loop_extremes(figures)


def test_hold_time():
    assert loopmodel.hold_time({"t_ref_pfd": 2.0e-9, "t_rst_rise": 0.1e-9}) == pytest.approx(18.1e-9)


# Harness output

def test_parse_figures():
    figures = modelrun.parse_figures((CASES / "model_harness_good.log").read_text())
    assert figures["band"] == 3 and figures["vctrl"] == 0.9017 and figures["done"] == 1


@pytest.mark.parametrize("name", ["model_harness_unfinished.log", "model_harness_garbled.log"])
def test_parse_figures_bad_log_fails(name):
    with pytest.raises(modelrun.ModelError):
        modelrun.parse_figures((CASES / name).read_text())


@pytest.mark.parametrize("tops", [(modelrun.STEP,), (modelrun.HARNESS, "model_other")])
def test_build_refuses_unknown_or_missing_harness(tops, tmp_path, monkeypatch):
    monkeypatch.setattr(modelrun.shutil, "which", lambda name: "/usr/bin/" + name)
    with pytest.raises(modelrun.ModelError, match="cannot build"):
        modelrun.build(tmp_path, tops=tops)


def test_read_step_trace():
    reference, feedback, vctrl = modelrun.read_step_trace(CASES / "model_step_trace.txt")
    assert reference == [1.0e-07, 1.2e-07]
    assert feedback == [1.0012e-07, 1.2008e-07, 1.4001e-07]
    assert vctrl == [0.9, 0.901]


@pytest.mark.parametrize("name", ["model_step_garbled.txt", "no_such_file.txt"])
def test_read_step_trace_bad_file_fails(name):
    with pytest.raises(modelrun.ModelError):
        modelrun.read_step_trace(CASES / name)


# Ramp starts and the trim target

def test_half_band_scales_land_either_side_of_the_band_search_boundary():
    params = table_params()
    tuning = loopmodel.Tuning(params)
    for divide in (12, 14, 16):
        scales = loopmodel.half_band_scales(tuning, params, divide, 27.0, 0.005)
        assert scales["above"] < scales["below"]
        picked = []
        for variant in ("above", "below"):
            params["vco_scale"] = scales[variant]
            picked.append(loopmodel.trim(loopmodel.Tuning(params), params, divide)["band"])
        params["vco_scale"] = 1.0
        assert picked[0] == picked[1] + 1


def test_half_band_scales_refuse_falling_bands():
    params = table_params(step=0.95)
    with pytest.raises(loopmodel.LoopError):
        loopmodel.half_band_scales(loopmodel.Tuning(params), params, 14, 27.0, 0.005)


def target_params():
    params = table_params()
    params.update({"t_ref_pfd": 2.0e-9, "t_rst_rise": 0.1e-9, "c_prop": 1.0e-12, "c_par": 0.3e-12,
                   "c_par_hold": 0.45e-12, "c_int": 36e-12, "c_int_seg": 12e-12})
    for code in range(8):
        params[f"i_up[{code}]"] = params[f"i_dn[{code}]"] = (4 + code) * 2.86e-6
    return params


def test_target_window_brackets_the_trim_and_moves_with_the_current():
    params = target_params()
    tuning = loopmodel.Tuning(params)
    good, centre = loopmodel.target_window(tuning, params, range(12, 17), range(200, 2001, 10), (1e6, 2e6), 50)
    assert good and good[0] < centre < good[-1]
    # A third more pump current asks for a third fewer counts to give the same loop
    for code in range(8):
        params[f"i_up[{code}]"] *= 1.3
        params[f"i_dn[{code}]"] *= 1.3
    stronger, centre_stronger = loopmodel.target_window(tuning, params, range(12, 17), range(200, 2001, 10),
                                                        (1e6, 2e6), 50)
    assert centre_stronger == pytest.approx(centre / 1.3, rel=0.1)


def test_target_window_with_the_segment_is_inside_the_window_without():
    params = target_params()
    tuning = loopmodel.Tuning(params)
    alone, _ = loopmodel.target_window(tuning, params, range(12, 17), range(200, 2001, 10), (1e6, 2e6), 50)
    both, _ = loopmodel.target_window(tuning, params, range(12, 17), range(200, 2001, 10), (1e6, 2e6), 50,
                                      r_seg=250.0)
    assert both and set(both) <= set(alone)
    # The wider C_int lowers every bandwidth, so the lowest targets drop out
    assert both[0] > alone[0]


def test_target_window_leaves_out_a_failed_calibration():
    params = target_params()
    params["vco_scale"] = 0.5
    assert loopmodel.target_window(loopmodel.Tuning(params), params, range(12, 17), range(200, 2001, 10),
                                   (1e6, 2e6), 50) == ([], None)
