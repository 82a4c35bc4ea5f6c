#!/usr/bin/env python3
"""Wall and CPU time of each bench run of signoff run folders, and of the whole runs."""

import json
import sys
from collections import defaultdict
from pathlib import Path


class TimesError(RuntimeError):
    """A run folder or record that cannot be read."""


def read_record(path):
    """wall_s and cpu_s of one usage record written by tools/timed.py."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TimesError(f"{path}: {error}") from error
    if not isinstance(record, dict):
        raise TimesError(f"{path}: not a usage record")
    values = {}
    for key in ("wall_s", "cpu_s"):
        value = record.get(key)
        if not isinstance(value, (int, float)) or value < 0:
            raise TimesError(f"{path}: {key} is {value!r}")
        values[key] = float(value)
    return values


def bench_runs(folder):
    """Every bench run under a signoff output folder, as (group, bench, point, record or None).

    group is 'spec' for the configuration's own runs and the fault's name for a fault's rerun.
    A run folder holds command.log or usage.json; one without a usage record is returned with
    None, so that it is reported and not silently left out.
    """
    folder = Path(folder)
    found = {path.parent for name in ("command.log", "usage.json") for path in folder.glob(f"**/spec/*/*/{name}")}
    runs = []
    for run in sorted(found):
        relative = run.relative_to(folder).parts
        spec = len(relative) - 3
        if relative[spec] != "spec":
            continue
        group = "spec" if spec == 0 else relative[1] if relative[0] == "faults" else "/".join(relative[:spec])
        runs.append((group, relative[spec + 1], relative[spec + 2], run))
    return [(group, bench, point, read_record(run / "usage.json") if (run / "usage.json").exists() else None)
            for group, bench, point, run in runs]


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def report(name, folder, whole=None):
    """Lines of the table for one configuration and the totals: (lines, cpu_s, unrecorded)."""
    runs = bench_runs(folder)
    if not runs:
        raise TimesError(f"no bench runs under {folder}")
    lines = [f"Bench runs of {name} (wall and CPU minutes, from {folder}):",
             "| group | bench | run | wall | CPU |", "|---|---|---|---|---|"]
    totals = defaultdict(lambda: [0, 0.0, 0.0])
    unrecorded = 0
    for group, bench, point, record in runs:
        if record is None:
            unrecorded += 1
            lines.append(f"| {group} | {bench} | {point} | not recorded | not recorded |")
            continue
        lines.append(f"| {group} | {bench} | {point} | {minutes(record['wall_s'])} | {minutes(record['cpu_s'])} |")
        total = totals[(group, bench)]
        total[0] += 1
        total[1] += record["wall_s"]
        total[2] += record["cpu_s"]
    lines += ["", f"Bench totals of {name}:", "| group | bench | runs | longest wall | CPU |", "|---|---|---|---|---|"]
    longest = defaultdict(float)
    for group, bench, _, record in runs:
        if record:
            longest[(group, bench)] = max(longest[(group, bench)], record["wall_s"])
    for (group, bench), (count, _, cpu) in sorted(totals.items()):
        lines.append(f"| {group} | {bench} | {count} | {minutes(longest[(group, bench)])} | {minutes(cpu)} |")
    bench_cpu = sum(cpu for _, _, cpu in totals.values())
    lines.append(f"Bench runs of {name}: {sum(count for count, _, _ in totals.values())} recorded, "
                 f"{unrecorded} not recorded, {minutes(bench_cpu)} CPU-minutes")
    cpu = bench_cpu
    if whole is not None:
        record = read_record(whole)
        cpu = record["cpu_s"]
        lines.append(f"Whole run of {name}: {minutes(record['wall_s'])} minutes wall, {minutes(cpu)} CPU-minutes "
                     "(every tool that signoff started, bench runs included)")
    else:
        lines.append(f"Whole run of {name}: no record, so only its bench runs are counted")
    return lines, cpu, unrecorded


def main(argv):
    if not argv:
        raise SystemExit("usage: bench_times.py build/signoff/NAME ... [--wall SECONDS]")
    wall = None
    if "--wall" in argv:
        index = argv.index("--wall")
        try:
            wall = float(argv[index + 1])
        except (IndexError, ValueError):
            raise SystemExit("--wall needs a number of seconds")
        argv = argv[:index] + argv[index + 2:]
    total = 0.0
    missing = 0
    for folder in argv:
        folder = Path(folder)
        whole = folder.with_name(folder.name + ".usage.json")
        lines, cpu, unrecorded = report(f"signoff/{folder.name}.toml", folder, whole if whole.exists() else None)
        print("\n".join(lines) + "\n", flush=True)
        total += cpu
        missing += unrecorded
    print(f"Total of the configurations: {minutes(total)} CPU-minutes", flush=True)
    if wall is not None:
        print(f"Whole test run: {minutes(wall)} minutes wall", flush=True)
    if missing:
        print(f"{missing} bench runs left no usage record", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TimesError as error:
        raise SystemExit(f"bench_times: {error}")
