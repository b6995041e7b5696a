#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, target):
    folder = Path(folder)
    print(f"reading the loop run in {folder}")
    vctrl = np.loadtxt(folder / "loop_vctrl.csv", delimiter=",", skiprows=1, ndmin=2)
    phase = np.loadtxt(folder / "loop_phase.csv", delimiter=",", skiprows=1, ndmin=2)

    # Draw control voltage and phase error on one time axis
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, ".-", markersize=3, linewidth=0.8, label="settling run")
    if phase.shape[1] > 2:
        bottom.plot(phase[:, 0] * 1e6, phase[:, 2] * 1e12, linewidth=0.8, label="model")
        bottom.legend(loc="upper right", fontsize=8)
    bottom.set_ylabel("feedback late (ps)")
    bottom.set_xlabel("time (us)")
    bottom.set_yscale("symlog", linthresh=20)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.grid(alpha=0.3)
    top.set_title(f"Settling run, N = 20, 2 ns step with fb early ({folder.name})")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
