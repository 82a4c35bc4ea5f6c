"""Building and running the real-number model with its harness in Verilator."""

import shutil
import subprocess
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 20e-9
HARNESS = "model_harness"
STEP = "model_step"
MODEL_FILES = ("pll_params.sv", "nocg_model.sv", "pfd_model.sv", "pump_model.sv", "cint_model.sv",
               "vset_model.sv", "filter_model.sv", "vco_model.sv", "divider_model.sv",
               "obuf_model.sv", "pll_model.sv", "pll.sv")
HARNESS_FILES = {HARNESS: ("model_phase_monitor.sv", "model_harness.sv"), STEP: ("model_step.sv",)}


class ModelError(RuntimeError):
    """A model build or run that failed or left no usable output."""


def sources(top, root=ROOT):
    """Model, controller and harness sources of a harness top, in compile order."""
    files = [root / "model" / name for name in MODEL_FILES]
    if top == HARNESS:
        rtl = sorted((root / "rtl").glob("*.sv"))
        if not rtl:
            raise ModelError(f"no controller sources in {root / 'rtl'}")
        files += rtl
    else:
        files.remove(root / "model" / "pll.sv")
    files += [root / "tb" / name for name in HARNESS_FILES[top]]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"missing sources: {', '.join(missing)}")
    return files


def compile_top(folder, top, root):
    objects = folder / f"obj_{top}"
    command = ["verilator", "--binary", "--timing", "-j", "1", "-O3", "-CFLAGS", "-O2",
               "-Wno-fatal", "--top-module", top, "-Mdir", str(objects), "-o", top,
               *[str(path) for path in sources(top, root)]]
    log = folder / f"build_{top}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    executable = objects / top
    if result.returncode != 0 or not executable.is_file():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise ModelError(f"Verilator build of {top} failed (exit {result.returncode}):\n{tail}")
    shutil.copy2(executable, folder / top)
    # The object folder holds about 150 MB of precompiled headers that no run reads again
    shutil.rmtree(objects)
    return folder / top


def build(folder, root=ROOT, tops=(HARNESS, STEP)):
    """Compile the harnesses with Verilator into folder, one after the other, and return the
    controller harness's path; the step harness, the core alone, sits beside it.

    They are two executables because an idle second core slows the ramps by a third. A bench
    that runs no step response can leave STEP out of tops.
    """
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on PATH")
    if HARNESS not in tops or any(top not in HARNESS_FILES for top in tops):
        raise ModelError(f"cannot build {', '.join(tops)}: the tops are {HARNESS} and {STEP}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {top: compile_top(folder, top, root) for top in tops}
    return paths[HARNESS]


def parse_figures(text):
    """The 'name = number' lines of a harness run as a dict; the run must end with done = 1."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError as error:
                raise ModelError(f"garbled figure line {line!r}") from error
    if figures.get("done") != 1.0:
        raise ModelError("the harness run did not finish")
    return figures


def run(executable, folder, params_path, name, **plusargs):
    """Run the harness once with +pll_params and the given plusargs; returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(executable), f"+pll_params={Path(params_path).resolve()}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise ModelError(f"harness run {name} failed (exit {result.returncode}):\n{tail}")
    return parse_figures(text)


def calibrate(executable, folder, params_path, divide, temp_c=None):
    """Reset, calibration and lock of controller and model at one N.

    Returns band, icp, vctrl, vint, cal_fail and locked, lock_time_s, cal_fmax_hz (highest
    oscillator frequency while the ladder held vctrl) and the trim counts.
    """
    plusargs = {"mode": "calibrate", "divide": int(divide)}
    if temp_c is not None:
        plusargs["temp_c"] = f"{temp_c:g}"
    figures = run(executable, folder, params_path, f"calibrate_n{divide}", **plusargs)
    result = dict(figures)
    for key in ("band", "icp", "count_low", "count_high"):
        result[key] = int(figures[key])
    for key in ("cal_fail", "locked"):
        result[key] = bool(figures[key])
    return result


def read_step_trace(path):
    """Reference edges, feedback edges and vctrl at each reference edge of a step run."""
    reference, feedback, vctrl = [], [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        words = line.split()
        try:
            if words and words[0] == "ref" and len(words) == 2:
                reference.append(float(words[1]))
            elif words and words[0] == "fb" and len(words) == 2:
                feedback.append(float(words[1]))
            elif words and words[0] == "vctrl" and len(words) == 3:
                vctrl.append(float(words[2]))
            else:
                raise ValueError("unknown record")
        except ValueError as error:
            raise ModelError(f"{path} line {number}: garbled record {line!r}") from error
    if len(reference) < 2 or not feedback or len(vctrl) != len(reference):
        raise ModelError(f"{path}: {len(reference)} reference edges, {len(feedback)} feedback "
                         f"edges and {len(vctrl)} vctrl samples")
    return reference, feedback, vctrl


def step_response(executable, folder, params_path, divide, band, icp, kv, cint_sel, vctrl, step_s,
                  cycles, frequency_offset=0.0, temp_c=None):
    """Closed-loop response of the model to a phase step, with fixed codes.

    vctrl and vint start at vctrl plus frequency_offset (Hz at the output) divided by the
    model's K_VCO there. The reference is placed so that fb_clk lags by step_s at the first
    comparison. Returns errors (fb_clk edge minus ref_pfd edge, s, one a reference cycle) and
    vctrl (V, at each comparison), with the start voltage and frequency.
    """
    import characterise
    import loopmodel

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = characterise.read_params(params_path)
    temp = params["temp_corner"] if temp_c is None else temp_c
    tuning = loopmodel.Tuning(params)
    start = vctrl + frequency_offset / tuning.gain(band, vctrl, kv, temp)
    step_params = folder / "step_params.txt"
    step_params.write_text(Path(params_path).read_text() + f"vctrl_start {start:.9g}\nvint_start {start:.9g}\n")
    trace = folder / "step_trace.txt"
    plusargs = {"divide": int(divide), "band": int(band), "icp": int(icp), "kv": int(kv),
                "cint_sel": int(cint_sel), "step_s": f"{step_s:.6e}", "cycles": int(cycles),
                "temp_c": f"{temp:g}", "trace": trace}
    run(Path(executable).parent / STEP, folder, step_params, "step", **plusargs)
    reference, feedback, samples = read_step_trace(trace)
    errors = measure.phase_errors(reference, feedback, PERIOD)
    if len(errors) != len(reference):
        raise ModelError(f"{len(reference)} comparisons but {len(errors)} phase errors")
    return {"errors": [float(value) for value in errors], "vctrl": samples, "start_vctrl": start,
            "start_frequency": tuning.frequency(band, start, kv, temp)}


def ramp(executable, folder, params_path, divide, temp_start, temp_end, duration, name=None):
    """Calibration at temp_start, then temp_end and back over duration (s) with the loop closed.

    Returns the calibration figures and band_changes, lock_losses, phase_losses, cal_fails,
    worst_error_s and the vctrl range and margin after the first lock.
    """
    name = name or f"ramp_n{divide}_t{temp_start:g}"
    plusargs = {"mode": "ramp", "divide": int(divide), "temp_start": f"{temp_start:g}",
                "temp_end": f"{temp_end:g}", "ramp_s": f"{duration:g}",
                "trace": Path(folder) / f"{name}.trace"}
    return run(executable, folder, params_path, name, **plusargs)
