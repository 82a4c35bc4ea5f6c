#!/usr/bin/env python3
"""Command run with its wall and CPU time recorded."""

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path


def usage_of(command, record):
    """Run command, write its wall and CPU seconds (itself and every child it waited for) to
    record as JSON, and return its exit code."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        code = subprocess.call(command)
    except OSError as error:
        print(f"timed: {command[0]} did not start: {error}", file=sys.stderr)
        code = 127
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - start
    Path(record).write_text(json.dumps({"command": command, "wall_s": round(wall, 2), "cpu_s": round(cpu, 2),
                                        "exit": code}) + "\n")
    return code


def main(argv):
    # A bench run records into its own run folder; any other command names its record
    if len(argv) >= 3 and argv[0] == "--record":
        record, command = argv[1], argv[2:]
    elif argv and os.environ.get("SIGNOFF_DIR"):
        record, command = Path(os.environ["SIGNOFF_DIR"]) / "usage.json", argv
    else:
        raise SystemExit("usage: timed.py [--record FILE] COMMAND ... (without --record, SIGNOFF_DIR must be set)")
    if command[0].endswith(".py"):
        command = [sys.executable, *command]
    return usage_of(command, record)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
