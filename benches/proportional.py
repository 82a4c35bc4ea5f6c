#!/usr/bin/env python3
"""Proportional path of the loop filter."""

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import characterise  # noqa: E402
import loopmodel  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

NOMINAL_ICP = 3


def progress(text):
    print(f"# {text}", flush=True)


def cpu_seconds():
    """CPU time of the script and of the runs it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    env = spicerun.bench_environment()
    folder = env["dir"]
    started = time.time()
    progress(f"proportional path at {env['corner']}, vdd = {env['vdd']} V, run folder {folder}")

    # Filter capacitances
    capacitances, _ = characterise.measure_capacitance(env, folder / "capacitance", levels=(characterise.MIDDLE,))
    progress("C_prop {:.4f} pF, C_par {:.1f} fF, C_int {:.2f} pF ({:.0f} s of CPU)".format(
        capacitances["c_prop"] * 1e12, capacitances["c_par"] * 1e15, capacitances["c_int"] * 1e12, cpu_seconds()))

    # Pump current of the nominal code
    currents, info = characterise.measure_pump(env, folder / "pump", codes=[NOMINAL_ICP])
    up, down = currents[f"i_up[{NOMINAL_ICP}]"], currents[f"i_dn[{NOMINAL_ICP}]"]
    i_cp = 0.5 * (up + down)
    progress(f"icp {NOMINAL_ICP}: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, ib_cp settled to "
             f"{info['ib_cp_drift_uv']:+.0f} uV ({cpu_seconds():.0f} s of CPU)")

    # Hold of the proportional step, from the comparison to the reset of C_prop
    timing = characterise.measure_timing(env, folder / "timing")
    hold = loopmodel.hold_time(timing)
    progress(f"ref_pfd {timing['t_ref_pfd'] * 1e9:.4f} ns and rst {timing['t_rst_rise'] * 1e9:.4f} ns after "
             f"ref_clk, hold {hold * 1e9:.4f} ns ({cpu_seconds():.0f} s of CPU)")

    # Equivalent resistance of the held step
    r_eq = loopmodel.proportional_resistance(capacitances["c_prop"], capacitances["c_par"],
                                             capacitances["c_int"], hold)
    measure.print_figure("r_eq_kohm", r_eq / 1e3)
    measure.print_figure("i_cp_ua", i_cp * 1e6)
    measure.print_figure("icp_r_eq_mv", i_cp * r_eq * 1e3)
    progress(f"proportional path done in {time.time() - started:.0f} s, {cpu_seconds():.0f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, loopmodel.LoopError, measure.MeasurementError,
            spicerun.SimulationError) as error:
        print(f"proportional path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
