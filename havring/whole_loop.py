"""Whole transistor loop from the phase step, started from the settled ring's saved state"""

import json
import os
import sys
import time

import numpy as np

from havring import blocks, loopmeasure, measure, ringtable, spice
from havring.loop_bench import (F_REF, FIRST_JUDGED, JUDGE_EVERY, LOCK_CYCLES, LOOP_VECTORS, MAX_CYCLES, N_DIV,
                                OPTIONS, PHASE_STEP, RING_SETTLE, SETTLE_WINDOW, edges_so_far, lock_point,
                                loop_deck, resumed_edge, ring_at_corner, ring_settling, run_held, settled_period,
                                step_tables)
from model import response
from model.loop import ModelError, phase_step
from model.tables import TablesError


def choose_options(env, name, deck):
    """Check the deck's operating point on a one-step run, as the loop bench does, and return the options."""
    try:
        run_held(env, name + "_op", OPTIONS, deck | {"stop": deck["step"]})
        return OPTIONS
    except spice.SimulationError as error:
        print(f"{name} operating point failed ({error}); running it without gmin stepping", flush=True)
        options = OPTIONS + " gminsteps=0"
        run_held(env, name + "_op", options, deck | {"stop": deck["step"]})
        return options


def run_whole(env, deck, options, stepped, step):
    """Run the deck from the step in chunks and stop once the last cycles hold lock."""
    vdd = env["vdd"]
    stop_max = stepped + (MAX_CYCLES + 2) / F_REF
    session = spice.Session(loop_deck(env, options=options, **deck), env["dir"], "whole")
    try:
        session.command(f"save {LOOP_VECTORS}")
        session.command("set wr_singlescale")
        start = f"tran {deck['step']:.4e} {stop_max:.6e} 0 {deck['step']:.4e}"
        cycles = FIRST_JUDGED
        while True:
            output = session.run_until(stepped + cycles / F_REF + 2e-9, start=start)
            if start and "Transient op started" in output:
                raise spice.SimulationError("the whole loop's operating point came from the transient fallback, "
                                            "which drops the initial conditions")
            start = None
            session.command(f"wrdata loop.dat {LOOP_VECTORS}")
            t, waves, ref_edges, fb_edges = edges_so_far(env["dir"], vdd)
            held, details = measure.lock_held(ref_edges, fb_edges, t, waves["out"], vdd / 2, N_DIV,
                                              cycles=LOCK_CYCLES)
            print(f"{cycles} reference cycles after the step: last {LOCK_CYCLES} offsets span "
                  f"{details['spread_s'] * 1e12:.1f} ps, worst {details['max_abs_s'] * 1e12:.1f} ps", flush=True)
            if held or cycles + JUDGE_EVERY > MAX_CYCLES:
                return cycles, held, details, t, waves, ref_edges, fb_edges
            cycles += JUDGE_EVERY
    finally:
        session.close()


def main():
    env = spice.environment()
    folder = env["dir"]
    vdd = env["vdd"]
    started = time.process_time()
    print(f"whole transistor loop at {env['corner']}: {vdd} V, {env['temp']} C", flush=True)

    # Measure the ring and set the pump as the loop bench does
    f_target = N_DIV * F_REF
    table, band, curve, tap_delay = ring_at_corner(env)
    vctrl0, gain = lock_point(curve, f_target)
    low, high = (min(curve, key=lambda v: abs(v - table.taps[name])) for name in ("vlo", "vhi"))
    counts = [int(response.COUNT_CYCLES * F_REF ** -1 / curve[v]) for v in (low, high)]
    code = response.trim_from_counts(counts[0], counts[1], N_DIV)
    print(f"band {band}, trim code {code}, lock expected at vctrl {vctrl0:.4f} V, |Kvco| {abs(gain) / 1e6:.0f} "
          "MHz/V", flush=True)
    step = ringtable.STEP

    # The model's tables, before the long run, so that a failure among them costs no transistor loop
    tables = step_tables(env, table, band, curve, tap_delay, code)

    # Let the ring and bias settle at the lock point with the pump and reference off, and keep the state, as the
    # loop bench's check run does
    fb_settle = ring_settling(env, band, code, vctrl0, step)
    fb_period, drift = settled_period(fb_settle)
    print(f"ring settled for {RING_SETTLE * 1e9:.0f} ns: {N_DIV / fb_period / 1e6:.2f} MHz, fb period "
          f"{fb_period * 1e9:.4f} ns, {drift:+.0f} ppm against the {SETTLE_WINDOW} periods before", flush=True)

    # Restart from that state with the detector cleared and the pump enabled, and the reference 2 ns behind the
    # next settled feedback edge (fb early)
    first_fb = resumed_edge(fb_settle, RING_SETTLE, fb_period)
    ref_first = first_fb + PHASE_STEP
    print(f"restart: feedback edge planned at {first_fb * 1e9:.4f} ns, reference from {ref_first * 1e9:.4f} ns",
          flush=True)
    (folder / "whole_start.json").write_text(json.dumps(
        {"corner": env["corner"], "band": band, "code": code, "vctrl0": vctrl0, "fb_period_s": fb_period,
         "settle_drift_ppm": drift, "first_fb_s": first_fb, "ref_first_s": ref_first,
         "curve": {f"{v:.5f}": curve[v] for v in sorted(curve)},
         "taps": {name: float(value) for name, value in table.taps.items()}}, indent=1) + "\n")
    deck = {"band": band, "code": code, "vctrl0": vctrl0, "ref_first": ref_first, "pump_on": None, "step": step,
            "stop": None, "resume": "resume.ic"}
    options = choose_options(env, "whole_op", deck)
    cycles, held, details, t, waves, ref_edges, fb_edges = run_whole(env, deck, options, ref_first, step)

    # Phase errors from the first reference edge, the step, on
    fb_edges = fb_edges[fb_edges > ref_first - 0.5 / F_REF]
    paired, offsets = measure.phase_pairs(ref_edges, fb_edges, 1 / F_REF)
    if abs(paired[0] - ref_edges[0]) > 0.25 / F_REF:
        raise measure.MeasureError(f"the first reference edge at {ref_edges[0] * 1e9:.3f} ns has no feedback edge "
                                   "in reach")
    print(f"first feedback edge {(fb_edges[0] - first_fb) * 1e12:+.2f} ps from its planned time "
          f"({fb_edges[0] * 1e9:.4f} against {first_fb * 1e9:.4f} ns); step as measured "
          f"{offsets[0] * 1e9:+.4f} ns against {-PHASE_STEP * 1e9:+.1f} ns planned", flush=True)

    # The model takes the step that the transistors saw, over the same edges up to lock
    model_errors = phase_step(tables, band, code, N_DIV, vctrl0, step_s=float(offsets[0]), cycles=len(offsets))
    print(f"model: phase error {model_errors[0] * 1e9:+.3f} ns at the step, "
          f"{model_errors[-1] * 1e12:+.1f} ps after {len(model_errors)} cycles", flush=True)
    agreement = loopmeasure.model_agreement_pct(np.arange(len(model_errors)) / F_REF, model_errors,
                                                paired - paired[0], offsets, 1 / F_REF, count=len(offsets))
    static = measure.static_phase_s(details["offsets"])
    window_start = ref_edges[-LOCK_CYCLES - 1]
    vctrl_lock = float(np.mean(waves["vctrl"][t >= window_start]))
    worst = int(np.argmax(np.abs(offsets)))
    pick = np.arange(0, len(t), max(1, len(t) // 4000))
    np.savetxt(folder / "whole_vctrl.csv", np.column_stack([t[pick], waves["vctrl"][pick]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    np.savetxt(folder / "whole_phase.csv", np.column_stack([paired, offsets, model_errors]),
               delimiter=",", header="ref_edge_s,offset_s,model_offset_s", comments="")

    cpu = time.process_time() - started + sum(os.times()[2:4])
    print(" edge  transistors ps  model ps", flush=True)
    for k in range(0, len(offsets), 5):
        print(f" {k:4d}  {offsets[k] * 1e12:14.1f}  {model_errors[k] * 1e12:8.1f}", flush=True)
    print(f"phase error {offsets[0] * 1e9:+.3f} ns at the step, largest {offsets[worst] * 1e9:+.3f} ns at edge "
          f"{worst}, {offsets[-1] * 1e12:+.1f} ps at the end", flush=True)
    print(f"lock {'held' if held else 'not held'} {cycles} reference cycles after the step: last {LOCK_CYCLES} "
          f"offsets span {details['spread_s'] * 1e12:.2f} ps, ring {details['ppm_error']:+.1f} ppm off", flush=True)
    print(f"vctrl {vctrl_lock:.4f} V in lock, {(vctrl_lock - vctrl0) * 1e3:+.1f} mV from the table's lock point",
          flush=True)
    print(f"model against the whole loop over {len(offsets)} edges: {agreement:.1f}%", flush=True)
    spice.figure("whole_lock_held", int(held))
    spice.figure("whole_cycles", cycles)
    spice.figure("whole_step_ns", offsets[0] * 1e9)
    spice.figure("whole_static_phase_ps", static * 1e12)
    spice.figure("whole_spread_ps", details["spread_s"] * 1e12)
    spice.figure("whole_ppm", details["ppm_error"])
    spice.figure("whole_vctrl_offset_mv", (vctrl_lock - vctrl0) * 1e3)
    spice.figure("whole_model_error_pct", agreement)
    spice.figure("whole_band", band)
    spice.figure("whole_trim_code", code)
    spice.figure("whole_cpu_s", cpu)
    if not held:
        raise spice.SimulationError(f"the loop did not hold lock within {MAX_CYCLES} reference cycles")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ringtable.RingTableError, blocks.BlockError, ModelError,
            TablesError) as error:
        print(f"whole loop failed: {error}", file=sys.stderr)
        sys.exit(1)
