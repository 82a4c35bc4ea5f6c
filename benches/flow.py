#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow."""

import itertools
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

PLATFORM = "sky130hd"
DESIGN = "pll_ctrl"
# On a loaded machine the flow once took over 5 minutes, so it gets 25 and each corner 6
FLOW_SECONDS = 1500
TIMING_SECONDS = 360
# Wires are scaled by the spread of the kit's max and min RC rules from nominal, about 11%
RC_FACTORS = {"slow": 1.11, "fast": 0.89}
FINISH_COUNTS = ("setup violation count", "hold violation count", "max slew violation count",
                 "max cap violation count", "max fanout violation count")
TIMING_FIGURES = {"setup_slack_ns": float, "hold_slack_ns": float, "setup_violations": int,
                  "hold_violations": int, "slew_violations": int,
                  "capacitance_violations": int, "fanout_violations": int,
                  "core_area_um2": float}
TIMING_VIOLATIONS = ("setup_violations", "hold_violations", "slew_violations",
                     "capacitance_violations", "fanout_violations")
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Endcap cell", "Antenna cell", "Decap cell")


class FlowError(RuntimeError):
    """A flow step, report or figure that cannot give the bench's result."""


# Report reading

def last_count(text, pattern, marker, what):
    """Integer of the last line matching pattern; every line holding marker must match."""
    lines = [line for line in text.splitlines() if marker in line]
    if not lines:
        raise FlowError(f"no {what} in the report")
    values = []
    for line in lines:
        match = re.search(pattern, line)
        if not match:
            raise FlowError(f"unreadable {what}: {line.strip()!r}")
        values.append(int(match.group(1)))
    return values[-1]


def routing_violations(log_text):
    """Violations left after the last iteration of detailed routing, from its log."""
    return last_count(log_text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "Number of violations", "detailed routing violation count")


def drc_report_count(text):
    """Violations listed in the router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report has {len(lines)} lines, not whole records of three")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if (not re.fullmatch(r"violation type: \S.*", kind)
                or not re.fullmatch(r"\s+srcs:.*", sources)
                or not re.fullmatch(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+", box)):
            raise FlowError(f"garbled DRC record at line {start + 1}: {kind!r}")
    return len(lines) // 3


def antenna_violations(log_text):
    """Nets and pins over the antenna rule in the last check_antennas of the routing log."""
    nets = last_count(log_text, r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "ANT-0002", "antenna net count")
    pins = last_count(log_text, r"\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$",
                      "ANT-0001", "antenna pin count")
    return nets, pins


def finish_counts(text):
    """Violation counts of the flow's final report."""
    counts = {}
    for label in FINISH_COUNTS:
        matches = re.findall(rf"^{label} (.*)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise FlowError(f"{len(matches)} lines '{label}' in the final report")
        if not re.fullmatch(r"\d+", matches[0].strip()):
            raise FlowError(f"'{label} {matches[0]}' is not a count")
        counts[label] = int(matches[0])
    return counts


def timing_report(text):
    """Figures of one corner's timing run, each 'name = value' once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in TIMING_FIGURES:
            if name in found:
                raise FlowError(f"'{name}' is given twice")
            found[name] = value.strip()
    figures = {}
    for name, kind in TIMING_FIGURES.items():
        if name not in found:
            raise FlowError(f"no '{name}' in the timing report")
        try:
            figures[name] = kind(found[name])
        except ValueError:
            raise FlowError(f"'{name} = {found[name]}' is not a number") from None
        if kind is float and not abs(figures[name]) < 1e6:
            raise FlowError(f"'{name} = {found[name]}': no constrained path")
    return figures


def derate_pct(sdc_text):
    """Smallest early or late derate, in percent, over cell and net delays of every path.

    Read from the SDC that the timer wrote back, so it is the derate that was applied. A delay
    type, path kind or edge that no global derate covers fails.
    """
    sides = ("early", "late")
    types = ("cell_delay", "net_delay")
    paths = ("clock", "data")
    edges = ("rise", "fall")
    margins = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        flags = {word[1:] for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1:
            # Instance and library derates name objects, and only global ones count here
            if len(values) > 1 and "[" in values[1]:
                continue
            raise FlowError(f"unreadable derate: {line!r}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable derate: {line!r}") from None
        side = [name for name in sides if name in flags]
        if len(side) != 1:
            raise FlowError(f"derate is neither early nor late: {line!r}")
        margin = 1 - factor if side[0] == "early" else factor - 1
        named = flags & {"cell_delay", "net_delay", "cell_check"}
        covered = itertools.product(side,
                                    [name for name in types if name in named] if named else types,
                                    [name for name in paths if name in flags] or paths,
                                    [name for name in edges if name in flags] or edges)
        for key in covered:
            margins[key] = margin
    missing = [key for key in itertools.product(sides, types, paths, edges) if key not in margins]
    if missing:
        raise FlowError(f"no derate for {' '.join(missing[0])}")
    return round(100 * min(margins.values()), 6)


def cell_count(log_text):
    """Standard cells of the routed block, fill, taps and other physical cells left out."""
    lines = log_text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowError("no cell type report in the final log")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        if not line.startswith(" ") or not line.strip():
            break
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+[\d.]+", line)
        if not match:
            raise FlowError(f"garbled cell type row: {line!r}")
        rows[match.group(1)] = int(match.group(2))
    total = rows.pop("Total", None)
    if total is None or total != sum(rows.values()):
        raise FlowError("cell type rows do not add up to their total")
    return sum(count for name, count in rows.items() if name not in PHYSICAL_CELLS)


def corner_libraries(config_text, liberty_folder):
    """Liberty file of each corner, as the flow's configuration names it."""
    libraries = {}
    for corner in RC_FACTORS:
        match = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*\$\(LIBERTY_DIR\)/(\S+)\s*$",
                          config_text, re.MULTILINE)
        if not match:
            raise FlowError(f"flow/config.mk names no single {corner} Liberty file")
        libraries[corner] = Path(liberty_folder) / match.group(1)
    return libraries


# Runs

def descendants(pid):
    """Process ids below pid, read from /proc."""
    children = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(entry.name))
    found = []
    waiting = [pid]
    while waiting:
        for child in children.get(waiting.pop(), []):
            found.append(child)
            waiting.append(child)
    return found


def stop(process):
    """Kill a run and every process it started, by their ids."""
    for pid in descendants(process.pid) + [process.pid]:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def run_flow(work, log_path):
    """Run flow/run.sh into work, echoing its progress lines."""
    expired = threading.Event()
    with open(log_path, "w") as log:
        # Use one core, as signoff counts one for each bench run
        process = subprocess.Popen(["bash", str(FLOW / "run.sh"), str(work)], cwd=ROOT,
                                   env=os.environ | {"NUM_CORES": "1"},
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # Stop the whole flow at the bench's limit, whatever step it is in
        def expire():
            expired.set()
            stop(process)

        timer = threading.Timer(FLOW_SECONDS, expire)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                if line.startswith("#"):
                    print(line.rstrip(), flush=True)
            process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise FlowError(f"the flow took over {FLOW_SECONDS} s (log {log_path})")
    if process.returncode != 0:
        raise FlowError(f"the flow exited with {process.returncode} (log {log_path})")


def openroad():
    """OpenROAD of the ORFS installation, as the flow itself runs it."""
    installed = Path(os.environ["FLOW_HOME"]).parent / "tools/install/OpenROAD/bin/openroad"
    if installed.is_file():
        return str(installed)
    found = shutil.which("openroad")
    if found is None:
        raise FlowError("no openroad")
    return found


def time_corner(corner, liberty, results, folder):
    """Time the routed block with one corner loaded; returns the report and the SDC read back."""
    report = folder / f"{corner}.rpt"
    environment = dict(os.environ,
                       TIMING_CORNER=corner, TIMING_LIBERTY=str(liberty),
                       TIMING_RESULTS=str(results), TIMING_SDC=str(FLOW / "constraint.sdc"),
                       TIMING_REPORT=str(report), TIMING_RC_FACTOR=str(RC_FACTORS[corner]),
                       RCX_RULES=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
                                     / "rcx_patterns.rules"))
    command = [openroad(), "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(FLOW / "corner_timing.tcl")]
    log_path = folder / f"{corner}.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMING_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{corner} timing took over {TIMING_SECONDS} s (log {log_path})") from None
    if result.returncode != 0:
        raise FlowError(f"{corner} timing exited with {result.returncode} (log {log_path})")
    try:
        return report.read_text(), (folder / f"{corner}.sdc").read_text()
    except OSError as error:
        raise FlowError(f"{corner} timing left no report: {error}") from None


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder: set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")
        liberty_folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
        libraries = corner_libraries(read(FLOW / "config.mk"), liberty_folder)

        # Start from an empty work folder, so that make rebuilds every step
        work = folder / "orfs"
        if work.exists():
            shutil.rmtree(work)
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        results = work / "results" / PLATFORM / DESIGN / "base"

        print(f"# stock ORFS flow on {PLATFORM} into {work}", flush=True)
        start, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        run_flow(work, folder / "flow.log")
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime
        print(f"# flow took {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", flush=True)

        # Read the flow's own reports
        route_log = read(logs / "5_2_route.log")
        routing = routing_violations(route_log)
        listed = drc_report_count(read(reports / "5_route_drc.rpt"))
        if listed != routing:
            raise FlowError(f"the DRC report lists {listed} violations, the router's log {routing}")
        antenna_nets, antenna_pins = antenna_violations(route_log)

        # Require the antenna report, though it stays empty while the rule holds
        read(reports / "drt_antennas.log")
        final = finish_counts(read(reports / "6_finish.rpt"))
        cells = cell_count(read(logs / "6_report.log"))
        print(f"# routing: {routing} DRC violations, antenna rule broken on {antenna_nets} nets "
              f"and {antenna_pins} pins", flush=True)
        print("# flow's final report (both corners in one session): "
              + ", ".join(f"{label} {count}" for label, count in final.items()), flush=True)

        # Time each corner alone, one after the other
        timing = folder / "timing"
        timing.mkdir(exist_ok=True)
        print(f"# timing the routed block at {' and '.join(libraries)}, one corner loaded",
              flush=True)
        start, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=1) as pool:
            runs = {corner: pool.submit(time_corner, corner, liberty, results, timing)
                    for corner, liberty in libraries.items()}
            texts = {corner: run.result() for corner, run in runs.items()}
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = now.ru_utime + now.ru_stime - used.ru_utime - used.ru_stime
        print(f"# timing took {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", flush=True)

        corners = {}
        derates = []
        for corner, (report_text, sdc_text) in texts.items():
            corners[corner] = timing_report(report_text)
            derates.append(derate_pct(sdc_text))
            figures = corners[corner]
            print(f"# {corner} ({libraries[corner].name}, wires x{RC_FACTORS[corner]}): "
                  f"setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
                  + ", ".join(f"{name} {figures[name]}" for name in TIMING_VIOLATIONS),
                  flush=True)
    except (FlowError, OSError) as error:
        print(f"# flow: FAILED: {error}", flush=True)
        return 1

    violations = (routing + antenna_nets + antenna_pins + sum(final.values())
                  + sum(figures[name] for figures in corners.values() for name in TIMING_VIOLATIONS))
    print(f"violations = {violations}", flush=True)
    for corner, figures in corners.items():
        measure.print_figure(f"slack_{corner}_ns",
                             min(figures["setup_slack_ns"], figures["hold_slack_ns"]))
    measure.print_figure("derate_pct", min(derates))
    print(f"cell_count = {cells}", flush=True)
    measure.print_figure("core_area_um2", corners["slow"]["core_area_um2"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
