#!/usr/bin/env python3
"""Tuning curves plot"""

import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(folder, target):
    folder = Path(folder)
    print(f"reading {folder / 'tuning.csv'}")
    curves = defaultdict(list)
    with open(folder / "tuning.csv") as table:
        for row in csv.DictReader(table):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_mhz"]) * 1e6))

    # Draw one curve a band, shaded from fast to slow
    figure, axis = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    colours = plt.cm.viridis
    for band, points in sorted(curves.items()):
        points.sort()
        axis.plot([v for v, _ in points], [f / 1e9 for _, f in points], color=colours(band / 31), linewidth=0.9)
    axis.axhspan(0.8, 1.0, color="grey", alpha=0.15, label="800 MHz to 1.0 GHz")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Twin ring, bands 0 (top) to 31, extracted ring ({folder.name})")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
