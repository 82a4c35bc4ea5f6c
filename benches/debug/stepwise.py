#!/usr/bin/env python3
"""Close the loop on behavioural stand-ins, then swap in transistor blocks one group at a time.

Debugging aid, not a signoff bench. Example, from the project root:
    python3 benches/debug/stepwise.py --header=HEADER.spice --dir=RUNS --vdd=1.8 --corner=tt \
        [--steps=0,1,2] [--f0=800e6 --kvco=450e6 --v0=0.9]
It writes one core file and one run folder per step and prints the phase error every ten cycles.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))

import loop  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
LEAVES = ["bias", "nocg", "pfd", "pump", "cint", "vset", "vccs", "ring", "obuf", "dmc23", "divctl"]

# Swap order: each step turns one more group into transistors
GROUPS = [
    ("behavioural", []),
    ("pfd", ["pfd"]),
    ("nocg", ["nocg"]),
    ("bias and pump", ["bias", "pump"]),
    ("cint and vset", ["cint", "vset"]),
    ("divider", ["divider"]),
    ("oscillator", ["oscillator"]),
]

INSTANCES = {
    "nocg": "xnocg vdda vssa ref_clk ref_pfd rst rstb phi1 phi2 {cell}",
    "bias": "xbias vdda vssa pd phi1 phi2 ib_cp ib_ugb ib_vccs {cell}",
    "pfd": "xpfd vdda vssa ref_pfd fb_clk cp_en up upb dn dnb {cell}",
    "pump": "xpump vdda vssa up upb dn dnb rst rstb icp0 icp1 icp2 ib_cp ib_ugb vctrl vint {cell}",
    "cint": "xcint vdda vssa vint cint_sel {cell}",
    "vset": "xvset vdda vssa pre_en pre_sel0 pre_sel1 vctrl vint {cell}",
    "divider": "xdiv vdda vssa clk_vco p0 p1 p2 p3 div_ext fb_clk {cell}",
}
OSCILLATOR = """\
xvccs vdda vssa vctrl kv0 kv1 ib_vccs pd vbp vbn vccs
xring vdda vssa vbp vbn band0 band1 band2 ph0 ph1 ph2 ring
xobuf vdda vssa ph0 ph1 ph2 ref_clk out_en bypass clk_out clk_vco obuf"""
OSCILLATOR_STANDIN = ("xvco vdda vssa vctrl kv0 kv1 ib_vccs pd band0 band1 band2 ref_clk out_en bypass "
                      "clk_out clk_vco vco_b f0={f0} kvco={kvco} v0={v0}")


def core_text(transistor, oscillator):
    header = Path(ROOT / "circuits/pll_core.spice").read_text()
    ports = re.search(r"^\.subckt pll_core(.*?)\n(?!\+)", header, re.MULTILINE | re.DOTALL).group(1)
    lines = ["* Debugging core", f".subckt pll_core{ports}"]
    for group, line in INSTANCES.items():
        lines.append(line.format(cell=group if group in transistor else f"{group}_b"))
    lines.append(OSCILLATOR if "oscillator" in transistor else OSCILLATOR_STANDIN.format(**oscillator))
    lines += [".ends pll_core", ""]
    return "\n".join(lines)


def main():
    options = {}
    passed = []
    for item in sys.argv[1:]:
        match = re.fullmatch(r"--(steps|f0|kvco|v0)=(.+)", item)
        if match:
            options[match.group(1)] = match.group(2)
        else:
            passed.append(item)
    steps = [int(step) for step in options.get("steps", "0,1,2,3,4,5,6").split(",")]
    oscillator = {key: options.get(key, default) for key, default in
                  (("f0", "800e6"), ("kvco", "450e6"), ("v0", "0.9"))}
    folder = next(Path(item.split("=", 1)[1]) for item in passed if item.startswith("--dir="))
    folder.mkdir(parents=True, exist_ok=True)

    # Collect every leaf that exists into one netlist, with the stand-ins
    netlist = folder / "cells.spice"
    parts = [(ROOT / "benches/debug/standins.spice").read_text()]
    for leaf in LEAVES:
        path = ROOT / f"circuits/{leaf}.spice"
        if path.exists():
            parts.append(path.read_text())
    netlist.write_text("\n".join(parts))

    transistor = []
    for step, (name, groups) in enumerate(GROUPS):
        transistor = transistor + groups
        if step not in steps:
            continue
        run = folder / f"step{step}"
        run.mkdir(exist_ok=True)
        core = run / "core.spice"
        core.write_text(core_text(transistor, oscillator))
        print(f"step {step}: {name} on transistors ({', '.join(transistor) or 'none'})", flush=True)
        arguments = [item for item in passed if not item.startswith("--dir=")]
        arguments += [f"--dir={run}", f"--netlist={netlist}"]
        try:
            levels = [ROOT / "circuits/divider.spice"] if "divider" in transistor else []
            settings = {"core": core, "levels": levels, "no_model": True}
            if "oscillator" not in transistor:
                # Preset the stand-in oscillator from its own tuning line
                vctrl = float(oscillator["v0"]) + (loop.TARGET - float(oscillator["f0"])) / float(oscillator["kvco"])
                settings.update(start_nodes={"xcore.xvco.x": 1, "xcore.xvco.y": 0}, preset=(4, vctrl))
            errors = loop.main(arguments, **settings)
        except (measure.MeasurementError, spicerun.SimulationError, SystemExit) as error:
            print(f"step {step}: failed: {error}", flush=True)
            continue
        print(f"step {step}: initial {errors[0] * 1e12:.0f} ps, last ten within "
              f"{measure.largest_magnitude(errors[-10:]) * 1e12:.1f} ps", flush=True)


if __name__ == "__main__":
    main()
