#!/usr/bin/env python3
"""Plot the lock transient (phase error per reference cycle and vctrl) from the loop bench's CSV."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py lock.csv out.png")
    with open(sys.argv[1]) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{sys.argv[1]} has no rows")
    cycles = [int(row["cycle"]) for row in rows]
    errors = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) for row in rows]

    # Draw phase error and vctrl on one time axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(cycles, errors, marker=".", linewidth=0.8)
    top.axhspan(-150, 150, color="tab:green", alpha=0.12, label="lock limit, 150 ps")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(cycles, vctrl, color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle after the detector is enabled")
    bottom.grid(alpha=0.3)
    figure.suptitle("Lock from a 1.25 ns lag at N = 16, tt (schematic, loop bench)")
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
