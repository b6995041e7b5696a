"""Ring period after a control step"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from havring import measure, ringtable, spice

HOLD = 100e-9
AFTER = 100e-9


def step_deck(env, loads, band, before, after):
    """The ring table's fixture held at one band, with vctrl stepped from before to after at HOLD."""
    levels = ringtable.band_levels(band)
    vdd = env["vdd"]
    lines = [ringtable.fixture(env, f"twin ring control step at band {band}", loads)]
    lines += [f"v{code} {code} 0 {vdd * level}" for code, level in zip(ringtable.CODES, levels)]
    lines.append(f"vctl vctrl 0 pwl(0 {before:.6f} {HOLD:.6e} {before:.6f} {HOLD + ringtable.EDGE:.6e} "
                 f"{after:.6f})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save v(ring_out) v(xring.vring)",
              f"tran {ringtable.STEP:.4e} {HOLD + AFTER:.6e} 0 {ringtable.STEP:.4e}",
              "wrdata {name}.dat v(ring_out) v(xring.vring)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_step(env, loads, band, before, after, name):
    """Run one step and return the ring's rising edges and the mean of vring in windows."""
    spice.run(step_deck(env, loads, band, before, after).replace("{name}", name), env["dir"], name)
    t, waves = spice.read_wrdata(env["dir"] / f"{name}.dat", ["out", "vring"])
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, out, vring = t[keep], waves["out"][keep], waves["vring"][keep]
    rises = measure.crossings(t, out, env["vdd"] / 2, "rise")
    return t, vring, rises


def window_period(rises, start, stop):
    inside = rises[(rises >= start) & (rises <= stop)]
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def main():
    parser = argparse.ArgumentParser(description="ring period before and after a small control step")
    parser.add_argument("folder", help="a loop bench run folder, whose header and cells are used")
    parser.add_argument("--out", required=True, help="own folder for the decks")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--step", type=float, default=5e-3)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--points", default="", help="more control voltages to hold, with commas")
    args = parser.parse_args()

    source = Path(args.folder).resolve()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = {"corner": args.corner, "process": "", "vdd": args.vdd, "temp": args.temp, "seed": "1", "dir": folder,
           "header": str(source / "header.spice"), "netlist": str(source / "cells.spice")}
    os.environ.setdefault("OMP_NUM_THREADS", "1")

    # Measure the dividers' loads as the table does
    loads = ringtable.tap_loads(env, folder)
    print(f"tap loads {loads[0] * 1e15:.2f} and {loads[1] * 1e15:.2f} fF", flush=True)

    # Step the control and follow the period cycle by cycle
    found = {}
    after = args.vctrl + args.step
    t, vring, rises = run_step(env, loads, args.band, args.vctrl, after, "ring_step")
    settled = window_period(rises, HOLD - 30e-9, HOLD)
    final = window_period(rises, HOLD + AFTER - 30e-9, HOLD + AFTER)
    gain = (1 / final - 1 / settled) / args.step
    print(f"band {args.band}: {1e-6 / settled:.3f} MHz at {args.vctrl:.4f} V after {HOLD * 1e9:.0f} ns, "
          f"{1e-6 / final:.3f} MHz at {after:.4f} V after {AFTER * 1e9:.0f} more, gain {gain / 1e6:.1f} MHz/V",
          flush=True)
    cycles = []
    for first, second in zip(rises[:-1], rises[1:]):
        if first >= HOLD - 5e-9:
            cycles.append((first - HOLD, (1 / (second - first) - 1 / settled) / args.step))
    for mark in (2e-9, 5e-9, 10e-9, 20e-9, 40e-9, 60e-9, 90e-9):
        near = [g for when, g in cycles if mark - 2e-9 <= when < mark + 2e-9]
        if near:
            print(f"  gain {mark * 1e9:4.0f} ns after the step: {np.mean(near) / 1e6:7.1f} MHz/V "
                  f"({np.mean(near) / gain:.3f} of the settled gain)", flush=True)
    found["step"] = {"vctrl": args.vctrl, "after": after, "f_before_hz": 1 / settled, "f_after_hz": 1 / final,
                     "gain_hz_per_v": gain, "cycles": cycles,
                     "vring_before": float(np.mean(vring[(t > HOLD - 30e-9) & (t < HOLD)])),
                     "vring_after": float(np.mean(vring[t > HOLD + AFTER - 30e-9]))}

    # Hold further control voltages for the whole run
    for k, text in enumerate(filter(None, args.points.split(","))):
        volts = float(text)
        _, _, rises = run_step(env, loads, args.band, volts, volts, f"ring_hold_{k}")
        period = window_period(rises, HOLD + AFTER - 60e-9, HOLD + AFTER)
        found[f"hold_{volts:.4f}"] = 1 / period
        print(f"band {args.band}: {1e-6 / period:.3f} MHz held at {volts:.4f} V", flush=True)
    (folder / "ring_step.json").write_text(json.dumps(found, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ringtable.RingTableError) as error:
        print(f"ring step failed: {error}", file=sys.stderr)
        sys.exit(1)
