"""Pump charge against phase error"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from havring import blocks, measure, spice
from model.tables import Tables

PERIOD = 20e-9
FB_HIGH = 2e-9
FIRST = 40e-9
OFFSETS = (0.0, -0.1e-9, -0.3e-9, -0.5e-9, -1e-9, -2e-9, 0.1e-9, 0.3e-9, 0.5e-9, 1e-9, 2e-9)


def charge_deck(env, code, vctrl, offsets):
    """Bias, detector, phase window and pump at one code, with vctrl held and fb stepped against ref."""
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    refs = [FIRST + k * PERIOD for k in range(len(offsets) + 1)]
    ref_pairs, fb_pairs = [(0, 0)], [(0, 0)]
    for k, ref in enumerate(refs):
        ref_pairs += [(ref - 70e-12, 1), (ref + PERIOD / 2, 0)]
        if k < len(offsets):
            fb = ref + offsets[k]
            fb_pairs += [(fb - 70e-12, 1), (fb + FB_HIGH, 0)]
    stop = refs[-1] + PERIOD / 2
    lines = [spice.preamble(env, f"pump charge at code {code}", options=blocks.OPTIONS),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vbench vbench 0 {vdd}",
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             *blocks.logic_source("ref", "ref_clk", ref_pairs, vdd, cell="sg13g2_buf_4"),
             *blocks.logic_source("fb", "fb", fb_pairs, vdd),
             blocks.instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb",
                                                  "dn": "dn", "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
             blocks.instance(text, "phwin", "phwin", {"ref": "ref_clk", "fb": "fb", "up": "up", "dn": "dn",
                                                      "err1": "err1", "err2": "err2", "vddd": "vddd",
                                                      "vssd": "0"}),
             "cw_ref ref_clk 0 20f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f",
             "cw_dnb dnb 0 3f", "cw_err1 err1 0 5f", "cw_err2 err2 0 5f",
             blocks.pump_instance(text, code, "up", "dn", "vdda", vdd),
             f"vctl vctrl 0 {vctrl:.5f}",
             ".ic v(xpfd.rst)=0 v(xpfd.up_state)=0 v(xpfd.dn_state)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "save v(ref_clk) v(fb) v(up) v(dn) i(vctl)",
             f"tran {blocks.STEP:.4e} {stop:.6e} 0 {blocks.STEP:.4e}",
             "wrdata charge.dat v(ref_clk) v(fb) v(up) v(dn) i(vctl)", ".endc", ".end"]
    return "\n".join(lines) + "\n", refs


def main():
    parser = argparse.ArgumentParser(description="detector and pump charge a cycle against the phase error")
    parser.add_argument("folder", help="a loop bench run folder, whose header, cells and step tables are used")
    parser.add_argument("--out", required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    args = parser.parse_args()

    source = Path(args.folder).resolve()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = {"corner": args.corner, "vdd": args.vdd, "temp": args.temp, "dir": folder,
           "header": str(source / "header.spice"), "netlist": str(source / "cells.spice")}
    tables = Tables.load(source / "step_tables.json", partial=True)

    # Run the detector and pump through the offsets
    deck, refs = charge_deck(env, args.code, args.vctrl, OFFSETS)
    spice.run(deck, folder, "charge")
    t, waves = blocks.read_table(folder, "charge", ["ref", "fb", "up", "dn", "i"])
    ref_edges = measure.crossings(t, waves["ref"], args.vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], args.vdd / 2, "rise")

    # Take the idle current from the 10 ns before the first edges
    quiet = (t > FIRST - 12e-9) & (t < FIRST - 2e-9)
    idle = float(np.trapezoid(waves["i"][quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0]))
    i_slower = tables.i_slower(args.code, args.vctrl)
    i_faster = tables.i_faster(args.code, args.vctrl)
    reset = tables.pfd["reset_s"]
    print(f"code {args.code} at {args.vctrl:.4f} V: table slower {i_slower * 1e6:.2f} uA, faster "
          f"{i_faster * 1e6:.2f} uA, reset {reset * 1e12:.1f} ps, idle {idle * 1e9:+.2f} nA", flush=True)
    print(" error ps  charge fC  model fC  charge/model  up ps  dn ps", flush=True)
    rows = []
    for k in range(len(OFFSETS)):
        start, stop = refs[k] - 5e-9, refs[k] + 15e-9
        inside = (t >= start) & (t <= stop)
        charge = float(np.trapezoid(waves["i"][inside] - idle, t[inside]))
        ref = ref_edges[np.argmin(np.abs(ref_edges - refs[k]))]
        fb = fb_edges[np.argmin(np.abs(fb_edges - refs[k] - OFFSETS[k]))]
        error = fb - ref
        widths = []
        for name in ("up", "dn"):
            rise = measure.crossings(t[inside], waves[name][inside], args.vdd / 2, "rise", hysteresis=0)
            fall = measure.crossings(t[inside], waves[name][inside], args.vdd / 2, "fall", hysteresis=0)
            widths.append(float(fall[0] - rise[0]) if rise.size and fall.size and fall[0] > rise[0] else 0.0)
        # The model's slower pulse lasts the error plus the reset, and its faster pulse the reset
        if error < 0:
            model = i_slower * (-error + reset) - i_faster * reset
        else:
            model = i_slower * reset - i_faster * (error + reset)
        rows.append({"error_s": error, "charge_c": charge, "model_c": model, "up_s": widths[0], "dn_s": widths[1]})
        ratio = charge / model if abs(model) > 1e-15 else float("nan")
        print(f" {error * 1e12:8.1f}  {charge * 1e15:9.2f}  {model * 1e15:8.2f}  {ratio:12.3f}  "
              f"{widths[0] * 1e12:5.0f}  {widths[1] * 1e12:5.0f}", flush=True)
    (folder / "pump_charge.json").write_text(json.dumps({"idle_a": idle, "rows": rows}, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, blocks.BlockError) as error:
        print(f"pump charge failed: {error}", file=sys.stderr)
        sys.exit(1)
