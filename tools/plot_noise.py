#!/usr/bin/env python3
"""Phase noise plot from a noise bench run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = {"ring": "ring", "vccs_bias": "vccs and bias", "loop_filter": "C_prop kT/C", "pump": "pump",
          "bias_pump": "pump unit current", "reference": "reference buffer", "crystal": "crystal (assumed)",
          "detector": "detector", "divider": "divider"}


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "offset_hz" not in rows[0]:
        raise SystemExit(f"{path} holds no phase noise table")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, help="phase_noise.csv of a noise bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/phase_noise.png")
    options = parser.parse_args()
    table = read(options.csv)
    offset = table["offset_hz"]
    groups = [key[len("closed_"):-len("_dbc_hz")] for key in table
              if key.startswith("closed_") and key != "closed_total_dbc_hz"]
    print(f"# plotting {len(offset)} offsets and groups {', '.join(groups)} from {options.csv}", flush=True)

    # Draw closed loop solid and the free-running oscillator dashed
    figure, axes = plt.subplots(figsize=(9, 6), dpi=100)
    colours = plt.get_cmap("tab10").colors
    axes.semilogx(offset, table["closed_total_dbc_hz"], color="black", linewidth=2, label="total, closed loop")
    axes.semilogx(offset, table["free_total_dbc_hz"], color="black", linestyle="--", label="oscillator, free-running")
    for colour, group in zip(colours, groups):
        name = LABELS.get(group, group)
        axes.semilogx(offset, table[f"closed_{group}_dbc_hz"], color=colour, label=name)
        if f"free_{group}_dbc_hz" in table:
            axes.semilogx(offset, table[f"free_{group}_dbc_hz"], color=colour, linestyle="--", linewidth=0.8,
                          label=f"{name}, free-running")
    axes.axvspan(10e3, 25e6, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at 800 MHz, N = 16, {options.corner}\n"
                   "(estimate from ISF, device noise and an assumed crystal profile)")
    axes.set_ylim(-170, -40)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out)
    print(f"# wrote {options.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
