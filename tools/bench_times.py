#!/usr/bin/env python3
"""Wall time of each bench run of a signoff run folder."""

import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"no bench runs under {spec}")
    print("Bench wall times (from each run folder's first and last file times):")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            start = run / "header.spice"
            log = run / "command.log"
            if not (start.exists() and log.exists()):
                runs.append((run.name, None))
                continue
            runs.append((run.name, log.stat().st_mtime - start.stat().st_mtime))
        timed = [seconds for _, seconds in runs if seconds is not None]
        longest = max(timed) if timed else 0.0
        print(f"  {bench.name}: {len(runs)} runs, longest {longest / 60:.1f} min, "
              f"sum {sum(timed) / 60:.1f} min")
        for name, seconds in runs:
            shown = "no log" if seconds is None else f"{seconds / 60:.1f} min"
            print(f"    {name}: {shown}")


if __name__ == "__main__":
    main()
