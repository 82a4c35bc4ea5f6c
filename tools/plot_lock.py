#!/usr/bin/env python3
"""Plot of the lock transient from the loop bench's lock.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def column(rows, name):
    """Values of one column up to its first empty cell, or None when the column is absent."""
    if name not in rows[0]:
        return None
    values = []
    for row in rows:
        if not (row[name] or "").strip():
            break
        values.append(float(row[name]))
    return values


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py lock.csv out.png [title]")
    with open(sys.argv[1]) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{sys.argv[1]} has no rows")
    title = sys.argv[3] if len(sys.argv) == 4 else "Lock from a 1.25 ns lag at N = 16, tt (schematic, loop bench)"
    cycles = [int(row["cycle"]) for row in rows]
    errors = column(rows, "phase_error_ps")
    vctrl = column(rows, "vctrl_v")
    model_errors = column(rows, "model_error_ps")
    model_vctrl = column(rows, "model_vctrl_v")

    # Draw phase errors on one axis and vctrl on the other
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    top.plot(cycles[:len(errors)], errors, marker=".", linewidth=0.8, label="transistors")
    if model_errors:
        top.plot(cycles[:len(model_errors)], model_errors, linewidth=0.8, color="tab:red", label="model")
    top.axhspan(-150, 150, color="tab:green", alpha=0.12, label="lock limit, 150 ps")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(cycles[:len(vctrl)], vctrl, color="tab:orange", linewidth=0.8, label="transistors")
    if model_vctrl:
        bottom.plot(cycles[:len(model_vctrl)], model_vctrl, color="tab:red", linewidth=0.8, label="model")
        bottom.legend(loc="upper right")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycle after the detector is enabled")
    bottom.grid(alpha=0.3)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
