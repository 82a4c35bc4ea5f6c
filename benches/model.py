#!/usr/bin/env python3
"""Model bench."""

import math
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import characterise  # noqa: E402
import loopmodel  # noqa: E402
import measure  # noqa: E402
import modelrun  # noqa: E402
import spicerun  # noqa: E402

WORKERS = 1
DIVIDES = range(12, 17)
TEMP_ENDS = (-40.0, 125.0)
RAMP_S = 20e-3
SCALE_MARGIN = 0.005
BANDWIDTH = (1e6, 2e6)
PHASE_MARGIN = 50.0
TARGETS = range(300, 1501, 2)
CINT_SELECTS = (0, 1)


def progress(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    """CPU time of the script and of the runs it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def trimmed_loops(tuning, params, divide_results, cint_sel=0, r_seg=None):
    """Loop figures of each N from the band, icp and vctrl that the calibration reached."""
    loops = {}
    for divide, result in divide_results.items():
        if result["cal_fail"] or not result["locked"]:
            continue
        loops[divide] = loopmodel.trimmed_loop(tuning, params, divide, result["band"], result["icp"],
                                               result["vctrl"], cint_sel=cint_sel, r_seg=r_seg)
    return loops


def ramp_cases(tuning, params, folder):
    """Ramps: every N, from each temperature end, at the nominal oscillator and half a band
    step either side of the search voltage. Returns (name, divide, start, end, params file)."""
    cases = []
    base = dict(params)
    base["vco_edges"] = 0
    for divide in DIVIDES:
        for start, end in (TEMP_ENDS, TEMP_ENDS[::-1]):
            scales = {"nominal": 1.0}
            scales.update(loopmodel.half_band_scales(tuning, params, divide, start, SCALE_MARGIN))
            for variant, scale in scales.items():
                name = f"n{divide}_from{start:g}_{variant}"
                variant_params = dict(base)
                variant_params["vco_scale"] = scale
                path = folder / f"params_{name}.txt"
                characterise.write_params(variant_params, path)
                cases.append((name, divide, start, end, path))
    return cases


def main():
    env = spicerun.bench_environment()
    folder = env["dir"]
    started = time.time()
    progress(f"model bench at {env['corner']}, vdd = {env['vdd']} V, run folder {folder}")

    # Characterise the blocks at the corner and both temperature ends. The controller keeps kv
    # at its default in every run here, so the other codes' gain ratios are not measured.
    details = {}
    params = characterise.characterise(env, folder / "characterise", WORKERS, temps=(TEMP_ENDS[0], None, TEMP_ENDS[1]),
                                       details=details, kv_points=False)
    params_path = folder / "params.txt"
    characterise.write_params(params, params_path)
    progress(f"parameters in {params_path} after {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU; "
             + ", ".join(f"{key} {value:.4g}" for key, value in details.items()))
    tuning = loopmodel.Tuning(params)

    # Build the harness with the controller
    executable = modelrun.build(folder / "harness", tops=(modelrun.HARNESS,))
    progress(f"harness built after {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")

    # Calibrate from reset at every N at the corner's temperature
    calibrations = {divide: modelrun.calibrate(executable, folder / "calibrate", params_path, divide)
                    for divide in DIVIDES}
    for divide, result in calibrations.items():
        expected = loopmodel.trim(tuning, params, divide)
        progress(f"N = {divide}: band {result['band']}, icp {result['icp']}, counts {result['count_low']} and "
                 f"{result['count_high']}, cal_fail {int(result['cal_fail'])}, locked {int(result['locked'])} "
                 f"after {result['lock_time_s'] * 1e6:.1f} us at vctrl {result['vctrl']:.4f} V, highest "
                 f"{result['cal_fmax_hz'] / 1e6:.1f} MHz (curves predict band {expected['band']}, icp {expected['icp']})")

    # Linear loop of each N with the trimmed icp, at both cint_sel codes
    # The calibration does not depend on C_int, so the band, icp and vctrl reached with
    # cint_sel = 0 hold for cint_sel = 1 as well.
    if "r_int_seg_ohm" not in details:
        raise loopmodel.LoopError("the characterisation gave no series resistance of the C_int segment")
    r_seg = details["r_int_seg_ohm"]
    progress(f"C_int segment: {params['c_int_seg'] * 1e12:.2f} pF behind {r_seg:.0f} ohm, zero at "
             f"{1 / (2 * math.pi * r_seg * params['c_int_seg']) / 1e6:.1f} MHz")
    loops = {select: trimmed_loops(tuning, params, calibrations, select, r_seg) for select in CINT_SELECTS}
    for select, select_loops in loops.items():
        for divide, figures in select_loops.items():
            progress(f"N = {divide}, cint_sel {select}: I_CP {figures['i_cp'] * 1e6:.2f} uA, K_VCO "
                     f"{figures['kvco'] / 1e6:.1f} MHz/V, R_eq {figures['r_eq_ohm'] / 1e3:.2f} kohm, bandwidth "
                     f"{figures['bandwidth_hz'] / 1e6:.3f} MHz, phase margin {figures['phase_margin_deg']:.1f} deg, "
                     f"peaking {figures['peaking_db']:.2f} dB")
    good, centre = loopmodel.target_window(tuning, params, DIVIDES, TARGETS, BANDWIDTH, PHASE_MARGIN, r_seg)
    if good:
        progress(f"TRIM_TARGET from {good[0]} to {good[-1]} meets the bandwidth and phase margin rows at every N "
                 f"and both cint_sel codes")
    else:
        progress("no TRIM_TARGET meets the bandwidth and phase margin rows at every N and both cint_sel codes "
                 "at this corner")
    if centre is not None:
        progress(f"TRIM_TARGET {centre} centres the bandwidths on 1.41 MHz at this corner")

    # Temperature ramps from either end, with the controller
    ramp_folder = folder / "ramps"
    ramp_folder.mkdir(parents=True, exist_ok=True)
    cases = ramp_cases(tuning, params, ramp_folder)
    progress(f"{len(cases)} ramps of {RAMP_S * 1e3:g} ms, one at a time")

    def ramp(case):
        name, divide, start, end, path = case
        result = modelrun.ramp(executable, ramp_folder, path, divide, start, end, RAMP_S, name)
        progress(f"ramp {name}: band {int(result['band'])}, locked {int(result['locked'])}, cal_fail "
                 f"{int(result['cal_fail'])}, band changes {int(result.get('band_changes', 0))}, lock losses "
                 f"{int(result.get('lock_losses', 0))}, phase losses {int(result.get('phase_losses', 0))}, "
                 f"worst error {result.get('worst_error_s', math.nan) * 1e12:.1f} ps, vctrl "
                 f"{result.get('vctrl_low', math.nan):.3f} to {result.get('vctrl_high', math.nan):.3f} V")
        return result

    ramps = {case[0]: ramp(case) for case in cases}

    band_changes = 0
    lock_losses = 0
    margins = []
    for name, result in ramps.items():
        if not result["locked"] or result["cal_fail"]:
            lock_losses += 1
            continue
        band_changes += int(result["band_changes"])
        lock_losses += int(result["lock_losses"] + result["phase_losses"] + result["cal_fails"])
        margins.append(result["vctrl_margin_v"])

    # Calibration failures count as lock losses
    lock_losses += sum(1 for result in calibrations.values() if result["cal_fail"] or not result["locked"])
    highest = [result["cal_fmax_hz"] for result in calibrations.values()]
    highest += [result["cal_fmax_hz"] for name, result in ramps.items() if name.endswith("nominal")]

    # Figures
    measure.print_figure("cal_fmax_mhz", max(highest) / 1e6)
    # Worst of both cint_sel codes, then each code alone
    if loops[0]:
        every = [figures for select_loops in loops.values() for figures in select_loops.values()]
        narrowest, widest, margin = loopmodel.loop_extremes(every)
        measure.print_figure("bw_min_mhz", narrowest / 1e6)
        measure.print_figure("bw_max_mhz", widest / 1e6)
        measure.print_figure("pm_min_deg", margin)
        for select, select_loops in loops.items():
            narrowest, widest, margin = loopmodel.loop_extremes(select_loops.values())
            progress(f"cint_sel {select}: bandwidth {narrowest / 1e6:.3f} to {widest / 1e6:.3f} MHz, phase margin "
                     f"{margin:.1f} deg or more over N = {', '.join(str(divide) for divide in select_loops)}")
            measure.print_figure(f"bw_min_mhz_cint{select}", narrowest / 1e6)
            measure.print_figure(f"bw_max_mhz_cint{select}", widest / 1e6)
            measure.print_figure(f"pm_min_deg_cint{select}", margin)
    measure.print_figure("ramp_band_changes", band_changes)
    measure.print_figure("ramp_lock_losses", lock_losses)
    if margins:
        measure.print_figure("ramp_vctrl_margin_mv", min(margins) * 1e3)
    if good:
        measure.print_figure("trim_target_low", good[0])
        measure.print_figure("trim_target_high", good[-1])
    if centre is not None:
        measure.print_figure("trim_target_centre", centre)
    progress(f"model bench done in {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, loopmodel.LoopError, modelrun.ModelError,
            measure.MeasurementError, spicerun.SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
