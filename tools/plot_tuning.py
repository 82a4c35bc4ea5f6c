#!/usr/bin/env python3
"""Plot of the oscillator tuning curves from the table that the oscillator bench writes.

Usage: plot_tuning.py TUNING_CSV OUTPUT_PNG [TITLE]
"""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TARGET = (600, 800)


def read_table(path):
    """Tuning table as {band: [(vctrl, frequency in MHz), ...]} sorted by control voltage."""
    table = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"band", "vctrl_v", "frequency_mhz"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ValueError(f"{path} needs the columns {', '.join(sorted(needed))}")
        for row in reader:
            table[int(row["band"])].append((float(row["vctrl_v"]), float(row["frequency_mhz"])))
    if not table:
        raise ValueError(f"{path} holds no rows")
    return {band: sorted(points) for band, points in sorted(table.items())}


def window_of(table):
    """The calibration window, the inner two of the four levels that the vco bench runs."""
    levels = sorted({vctrl for points in table.values() for vctrl, _ in points})
    if len(levels) != 4:
        raise ValueError(f"the table has {len(levels)} control levels, four expected")
    return levels[1], levels[2]


def plot(table, output, title):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    window = window_of(table)

    # Target band and calibration window
    axes.axhspan(*TARGET, color="tab:green", alpha=0.15, label="600 to 800 MHz")
    for edge in window:
        axes.axvline(edge, color="grey", linestyle="--", linewidth=1)
    axes.axvspan(*window, color="grey", alpha=0.08, label="calibration window")

    # One curve per band
    colours = plt.cm.viridis([band / max(len(table) - 1, 1) for band in range(len(table))])
    for colour, (band, points) in zip(colours, table.items()):
        voltages = [v for v, _ in points]
        frequencies = [f for _, f in points]
        axes.plot(voltages, frequencies, marker="o", markersize=3, color=colour, label=f"band {band}")

    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out frequency (MHz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__.strip())
    title = sys.argv[3] if len(sys.argv) == 4 else "Oscillator tuning curves"
    print(f"reading {sys.argv[1]}", flush=True)
    table = read_table(sys.argv[1])
    plot(table, sys.argv[2], title)
    print(f"wrote {sys.argv[2]} with {len(table)} bands", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
