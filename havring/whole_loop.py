"""Whole transistor loop from the phase step"""

import json
import os
import sys
import time

import numpy as np

from havring import blocks, loopmeasure, measure, ringtable, spice
from havring.loop_bench import (F_REF, FIRST_JUDGED, JUDGE_EVERY, LOCK_CYCLES, LOOP_VECTORS, MAX_CYCLES, N_DIV,
                                OPTIONS, PHASE_STEP, edges_so_far, lock_point, loop_deck, read_loop, ring_at_corner,
                                run_held, step_tables)
from model import response
from model.loop import ModelError, phase_step
from model.tables import TablesError

SETTLE = 300e-9
SETTLE_PERIODS = 5
PUMP_DELAY = 1e-9


def settled_edge(fb_edges, settle, periods=SETTLE_PERIODS):
    """Return the first feedback edge after settle and the span (max less min) of the periods before it."""
    edges = measure.as_vector(fb_edges, "feedback edges", least=periods + 2)
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("feedback edges are not strictly increasing")
    later = np.flatnonzero(edges > settle)
    if later.size == 0:
        raise measure.MeasureError(f"no feedback edge after {settle * 1e9:.1f} ns")
    index = int(later[0])
    if index < periods:
        raise measure.MeasureError(f"only {index} feedback edges before {settle * 1e9:.1f} ns, needs {periods}")
    spans = np.diff(edges[index - periods:index + 1])
    return float(edges[index]), float(np.max(spans) - np.min(spans))


def step_timing(fb_edge, step, period, pump_delay=PUMP_DELAY):
    """Place the reference and the pump for a step with fb early by step at the feedback edge fb_edge.

    The first reference edge only clears the detector, which latched the feedback while the reference was off,
    and the pump turns on pump_delay after it. The step falls on the second reference edge, one period later.
    Return the first reference edge, the pump's turn-on time and the stepped edge.
    """
    if step <= 0 or period <= 0 or pump_delay <= 0:
        raise measure.MeasureError("step, period and pump delay must be positive")
    if pump_delay + step >= period:
        raise measure.MeasureError("the pump must turn on before the stepped feedback edge")
    stepped = fb_edge + step
    first = stepped - period
    return first, first + pump_delay, stepped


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
    (folder / "whole_start.json").write_text(json.dumps(
        {"corner": env["corner"], "band": band, "code": code, "vctrl0": vctrl0,
         "curve": {f"{v:.5f}": curve[v] for v in sorted(curve)}, "taps": {name: float(value) for name, value in table.taps.items()}}, indent=1) + "\n")

    # Run the model's step from the same start
    tables = step_tables(env, table, band, curve, tap_delay, code)
    model_errors = phase_step(tables, band, code, N_DIV, vctrl0, step_s=-PHASE_STEP, cycles=MAX_CYCLES)
    print(f"model: phase error {model_errors[0] * 1e9:+.3f} ns after the step, "
          f"{model_errors[-1] * 1e12:+.1f} ps after {len(model_errors)} cycles", flush=True)

    # Let the ring and bias settle with the reference and pump off, and time the feedback edges
    step = ringtable.STEP
    probe = {"band": band, "code": code, "vctrl0": vctrl0, "ref_first": 1e-3, "pump_on": 1e-3, "step": step,
             "stop": SETTLE + 2 / F_REF}
    options = choose_options(env, "whole_probe", probe)
    run_held(env, "whole_probe", options, probe)
    t, waves = read_loop(folder)
    fb_probe = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    fb_edge, jitter = settled_edge(fb_probe, SETTLE)
    ring_hz = N_DIV / float(np.mean(np.diff(fb_probe[fb_probe <= fb_edge][-SETTLE_PERIODS - 1:])))
    print(f"probe: feedback edge at {fb_edge * 1e9:.3f} ns, ring at {ring_hz / 1e6:.1f} MHz over the "
          f"{SETTLE_PERIODS} periods before it, which span {jitter * 1e12:.1f} ps", flush=True)

    # Step with fb early, the pump on just after the first reference edge
    ref_first, pump_on, stepped = step_timing(fb_edge, PHASE_STEP, 1 / F_REF)
    print(f"reference from {ref_first * 1e9:.3f} ns, pump on at {pump_on * 1e9:.3f} ns, step at "
          f"{stepped * 1e9:.3f} ns", flush=True)
    deck = {"band": band, "code": code, "vctrl0": vctrl0, "ref_first": ref_first, "pump_on": pump_on, "step": step,
            "stop": None}
    cycles, held, details, t, waves, ref_edges, fb_edges = run_whole(env, deck, options, stepped, step)
    repeat = fb_edges[np.argmin(np.abs(fb_edges - fb_edge))] - fb_edge
    print(f"the whole run's feedback edge lies {repeat * 1e15:+.1f} fs from the probe's", flush=True)

    # Phase errors from the stepped edge on
    paired, offsets = measure.phase_pairs(ref_edges, fb_edges, 1 / F_REF)
    keep = paired > stepped - 0.25 / F_REF
    paired, offsets = paired[keep], offsets[keep]
    static = measure.static_phase_s(details["offsets"])
    window_start = ref_edges[-LOCK_CYCLES - 1]
    vctrl_lock = float(np.mean(waves["vctrl"][t >= window_start]))
    shared = min(len(model_errors), len(offsets))
    agreement = loopmeasure.model_agreement_pct(np.arange(len(model_errors)) / F_REF, model_errors,
                                                paired - paired[0], offsets, 1 / F_REF, count=shared)
    least = int(np.argmin(offsets))
    pick = np.arange(0, len(t), max(1, len(t) // 4000))
    np.savetxt(folder / "whole_vctrl.csv", np.column_stack([t[pick], waves["vctrl"][pick]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    np.savetxt(folder / "whole_phase.csv", np.column_stack([paired[:shared], offsets[:shared],
                                                            model_errors[:shared]]),
               delimiter=",", header="ref_edge_s,offset_s,model_offset_s", comments="")

    cpu = time.process_time() - started + sum(os.times()[2:4])
    print(f"phase error {offsets[0] * 1e9:+.3f} ns at the step, least {offsets[least] * 1e9:+.3f} ns at edge "
          f"{least}, {offsets[-1] * 1e12:+.1f} ps at the end", flush=True)
    print(f"lock {'held' if held else 'not held'} {cycles} reference cycles after the step: last {LOCK_CYCLES} "
          f"offsets span {details['spread_s'] * 1e12:.2f} ps, ring {details['ppm_error']:+.1f} ppm off", flush=True)
    print(f"vctrl {vctrl_lock:.4f} V in lock, {(vctrl_lock - vctrl0) * 1e3:+.1f} mV from the table's lock point",
          flush=True)
    print(f"model against the whole loop over {shared} edges: {agreement:.1f}%", flush=True)
    spice.figure("whole_lock_held", int(held))
    spice.figure("whole_cycles", cycles)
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
