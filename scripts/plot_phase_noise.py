#!/usr/bin/env python3
"""Phase noise by source plot"""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def load_worst(folder):
    """Read each corner's jitter.json under the model bench's folder and return the worst corner's."""
    found = []
    for path in sorted(Path(folder).glob("*/jitter.json")):
        print(f"reading {path}")
        found.append(json.loads(path.read_text()))
    if not found:
        sys.exit(f"no jitter.json under {folder}")
    for data in found:
        print(f"  {data['corner']}: {data['jitter_s'] * 1e12:.2f} ps")
    return max(found, key=lambda data: data["jitter_s"])


def single_sideband(values):
    return [10 * math.log10(value / 2) if value > 0 else float("nan") for value in values]


def main(folder, target):
    data = load_worst(folder)

    # Stop at half the reference, where the sampled loop's transfers end
    low, high = data["band_hz"]
    keep = [k for k, f in enumerate(data["freq_hz"]) if f <= high * 1.0001]
    freq = [data["freq_hz"][k] for k in keep]
    data["sources"] = {name: [values[k] for k in keep] for name, values in data["sources"].items()}
    data["free_ring"] = [data["free_ring"][k] for k in keep]

    # Draw each source's output phase noise and their sum
    figure, axis = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    total = [sum(values) for values in zip(*data["sources"].values())]
    axis.semilogx(freq, single_sideband(data["free_ring"]), color="grey", linestyle="--", linewidth=1,
                  label="ring, free running")
    for name, values in data["sources"].items():
        jitter = data["jitter_by_source_s"][name] * 1e12
        axis.semilogx(freq, single_sideband(values), linewidth=1.1, label=f"{name} ({jitter:.2f} ps)")
    axis.semilogx(freq, single_sideband(total), color="black", linewidth=1.8,
                  label=f"all sources ({data['jitter_s'] * 1e12:.2f} ps)")
    axis.axvspan(low, high, color="grey", alpha=0.08, label="integrated, 10 kHz to 25 MHz")
    axis.set_xlim(freq[0], high)
    axis.set_ylim(bottom=max(-200, min(v for v in single_sideband(total) if v == v) - 40))
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise at {data['carrier_hz'] / 1e9:.1f} GHz by source, {data['corner']}, "
                   f"band {data['band']} (estimate)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower left", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py MODEL_RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
