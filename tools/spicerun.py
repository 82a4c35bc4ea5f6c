"""Running ngspice decks from the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


def bench_environment(argv=None):
    """Header, cell netlist, run folder, supply and corner of a command bench.

    Under signoff these come from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
    SIGNOFF_CORNER. Outside it, every one must be given as --header, --netlist, --dir, --vdd and
    --corner, so that a development run never picks up a default by accident.
    """
    argv = sys.argv[1:] if argv is None else argv
    options = {}
    for item in argv:
        match = re.fullmatch(r"--(header|netlist|dir|vdd|corner)=(.+)", item)
        if not match:
            raise SystemExit(f"unknown argument {item!r}")
        options[match.group(1)] = match.group(2)
    values = {}
    for key in ("header", "netlist", "dir", "vdd", "corner"):
        value = options.get(key, os.environ.get(f"SIGNOFF_{key.upper()}"))
        if not value:
            raise SystemExit(f"no {key}: set SIGNOFF_{key.upper()} or give --{key}=...")
        values[key] = value
    values["vdd"] = float(values["vdd"])
    for key in ("header", "netlist"):
        if not Path(values[key]).is_file():
            raise SystemExit(f"{key} file {values[key]} does not exist")
    values["dir"] = Path(values["dir"]).resolve()
    values["dir"].mkdir(parents=True, exist_ok=True)
    return values


def kit_cell(name):
    """Text of one standard cell's subcircuit from the PDK's sky130_fd_sc_hd netlist."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{name} is not in {library}")
    return match.group(0) + "\n"


def run(deck, folder, name, timeout=None):
    """Write deck to folder/name.sp, run ngspice in batch mode and return the log text.

    Raises SimulationError when ngspice exits non-zero or its log shows an error.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=timeout,
        )
    text = log_path.read_text(errors="replace")
    fatal = [line for line in text.splitlines()
             if re.search(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                          r"could not find a valid modelname|unknown subckt|singular matrix",
                          line, re.IGNORECASE)]
    if result.returncode != 0 or fatal:
        tail = "\n".join(fatal[:5] or text.splitlines()[-10:])
        raise SimulationError(f"ngspice run {name} failed (exit {result.returncode}):\n{tail}")
    return text
