#!/usr/bin/env python3
"""Self-checking logic benches of the controller, with the model and alone, and its reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
TB = ROOT / "tb"

# Oscillator scale that leaves every band below N = 16 at the high tap
UNREACHABLE_SCALE = 0.5


class BenchError(RuntimeError):
    """A build, run or report that cannot give the bench's figures."""


def figure(text, name):
    """Integer figure printed once as 'name = value' in a simulation log."""
    matches = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if not matches:
        raise BenchError(f"no line '{name} = ...' in the log")
    if len(matches) > 1:
        raise BenchError(f"{len(matches)} lines '{name} = ...' in the log")
    value = matches[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def flag(text, name):
    """Figure that must be 0 or 1."""
    value = figure(text, name)
    if value not in (0, 1):
        raise BenchError(f"'{name} = {value}' is not 0 or 1")
    return value


def run(command, folder, name):
    """Run a build or simulation step in folder, keep its log and return the log text."""
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    failed = [line for line in text.splitlines() if "FAIL" in line]
    for line in failed[:10]:
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{name} exited with {result.returncode} (log {log_path}):\n{tail}")
    return text


def sources(folder):
    """SystemVerilog files of one folder, packages first."""
    files = sorted(folder.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog files in {folder}")
    packages = [path for path in files if re.search(r"^\s*package\b", path.read_text(), re.MULTILINE)]
    return packages + [path for path in files if path not in packages]


def check_tools():
    missing = [tool for tool in ("iverilog", "vvp", "verilator", "yosys")
               if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")


def lint(folder, files):
    """Verilator -Wall warnings of the controller; a crash or error raises."""
    log_path = folder / "lint.log"
    command = ["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl"] + [str(path) for path in files]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    warnings = len(re.findall(r"^%Warning", text, re.MULTILINE))
    errors = len(re.findall(r"^%Error", text, re.MULTILINE))
    if errors > warnings or (result.returncode != 0 and warnings == 0):
        raise BenchError(f"Verilator lint failed (exit {result.returncode}, log {log_path})")
    return warnings


def synthesise(folder, files):
    """Cell count of the controller in Yosys, None on a latch, a check finding or a crash."""
    script = (f"read_slang {' '.join(str(path) for path in files)} --top pll_ctrl; "
              "synth -top pll_ctrl; check -assert; stat")
    # Yosys once hung on ABC's completion with its temporary files in the run folder, so they
    # go to /tmp, as the machine's tool notes ask
    environment = dict(os.environ, TMPDIR="/tmp")
    log_path = folder / "synth.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["yosys", "-p", script], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = log_path.read_text(errors="replace")
    cells = re.findall(r"^\s+(\d+)\s+cells$", text, re.MULTILINE)
    if result.returncode != 0 or not cells:
        return None
    return int(cells[-1])


def icarus(folder, top, files, name):
    """Compile with Icarus and run; returns the simulation log."""
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top] + [str(path) for path in files]
    run(command, folder, f"{name}_build")
    return run(["vvp", "-n", str(binary)], folder, name)


def verilator(folder, top, files, name):
    """Build a Verilator binary on one core; returns its path."""
    objects = folder / f"{name}_obj"
    # Keep warnings of the model's sources from stopping the build; rtl/ is linted on its own
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", top,
               "-Mdir", str(objects), "-o", name] + [str(path) for path in files]
    run(command, folder, f"{name}_build")
    binary = folder / name
    if not (objects / name).is_file():
        raise BenchError(f"Verilator left no {name} in {objects}")
    shutil.copy2(objects / name, binary)
    # The object folder holds precompiled headers that no run reads again
    shutil.rmtree(objects)
    return binary


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        check_tools()
        rtl = sources(RTL)

        print("logic: Verilator lint of the controller with -Wall", flush=True)
        lint_warnings = lint(folder, rtl)
        print(f"logic: {lint_warnings} lint warnings", flush=True)

        print("logic: Yosys synthesis of the controller, no latch allowed", flush=True)
        cells = synthesise(folder, rtl)
        synthesis_failures = 1 if cells is None else 0
        if cells is None:
            print(f"logic: FAIL: synthesis or its checks failed (log {folder / 'synth.log'})",
                  flush=True)
        else:
            print(f"logic: synthesised with no latch, {cells} cells", flush=True)

        print("logic: reset test in Icarus", flush=True)
        text = icarus(folder, "reset_tb", rtl + [TB / "reset_tb.sv"], "reset")
        unknown = figure(text, "unknown_outputs")
        print(f"logic: {unknown} output bits unknown during or after reset", flush=True)

        print("logic: controller with the bench's oscillator in Icarus", flush=True)
        text = icarus(folder, "logic_unit_tb",
                      rtl + [TB / "logic_monitor.sv", TB / "logic_unit_tb.sv"], "unit")
        unit_failures = figure(text, "unit_failures")
        print(f"logic: {unit_failures} failed checks without the model", flush=True)

        print("logic: building the controller and the model in Verilator", flush=True)
        model = sources(MODEL)
        binary = verilator(folder, "logic_tb",
                           model + rtl + [TB / "logic_monitor.sv", TB / "logic_tb.sv"], "logic_tb")

        print("logic: closed loops around the model at its default parameters", flush=True)
        text = run([str(binary), "+case=loop"], folder, "loop")
        loop_failures = figure(text, "loop_failures")
        print(f"logic: {loop_failures} failed checks around the model", flush=True)

        print(f"logic: oscillator scaled by {UNREACHABLE_SCALE}, so no band reaches N = 16", flush=True)
        parameters = folder / "unreachable.params"
        parameters.write_text(f"# Oscillator slowed so that no band reaches 800 MHz\n"
                              f"vco_scale {UNREACHABLE_SCALE}\n")
        text = run([str(binary), "+case=unreachable", f"+pll_params={parameters}"],
                   folder, "unreachable")
        unreachable_failures = figure(text, "unreachable_failures")
        unreachable_flagged = flag(text, "unreachable_flagged")
        print(f"logic: {unreachable_failures} failed checks with the slow oscillator", flush=True)
    except (BenchError, OSError) as error:
        print(f"logic: FAILED: {error}", flush=True)
        return 1

    total = (lint_warnings + synthesis_failures + unit_failures + loop_failures
             + unreachable_failures)
    print(f"failures = {total}")
    print(f"unknown_outputs = {unknown}")
    print(f"unreachable_flagged = {unreachable_flagged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
