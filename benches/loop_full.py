#!/usr/bin/env python3
"""Closed loop on transistors alone, 60 reference cycles from the lag step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
from loop import characterise, loopmodel, measure, modelrun, progress, spicerun, stepfit  # noqa: E402


def main():
    env = spicerun.bench_environment()
    clock = loop.Clock()
    progress(f"whole-transistor loop at {env['corner']}, vdd = {env['vdd']} V, N = {loop.DIVIDE}, "
             f"{loop.FULL_CYCLES} cycles, run folder {env['dir']}")
    executable = modelrun.build(env["dir"] / "model" / "build")
    model = loop.model_side(env, env["dir"] / "model", executable)

    # Start from the controller's preset with the bias settled, as the settling run does
    chosen = loop.codes_from_table(model["params"])
    band, icp, preset, gain = (chosen[key] for key in ("band", "icp", "preset", "gain"))
    codes = loop.code_bits(band, icp, loop.CODES["kv"], loop.CODES["cint_sel"])
    bias = loop.settle_bias(env)
    progress(f"codes band {band}, icp {icp}, preset {preset:.4f} V, bias settled ({clock})")
    run = loop.transistor_run(env, codes, bias["state"], preset, gain, loop.FULL_CYCLES, clock)

    # Compare with the model over the whole run
    compared = loop.compare(env, model, band, icp, run, "full", stepfit.LEAST_CYCLES)
    loop.write_csv(env["dir"] / "lock.csv", run, compared["response"])
    for cycle in range(0, len(run["errors"]), 5):
        progress(f"cycle {cycle}: phase error {run['errors'][cycle] * 1e12:8.1f} ps, model "
                 f"{compared['response']['errors'][cycle] * 1e12:8.1f} ps, vctrl {run['vctrl'][cycle]:.4f} V")
    errors = run["errors"]
    measure.print_figure("initial_error_ps", errors[0] * 1e12)
    measure.print_figure("settled_error_ps", measure.largest_magnitude(errors[-loop.LAST_CYCLES:]) * 1e12)
    measure.print_figure("count_error", measure.largest_magnitude(run["counts"] - loop.DIVIDE))
    measure.print_figure("correction_sign", measure.correction_sign(errors))
    measure.print_figure("power_mw", run["power"] * 1e3)
    measure.print_figure("step_error_pct", compared["step_pct"])
    measure.print_figure("loop_gain_error_pct", compared["gain_pct"])
    progress(f"done ({clock})")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spicerun.SimulationError, modelrun.ModelError,
            characterise.CharacterisationError, loopmodel.LoopError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
