"""Closed loop on transistors"""

import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from havring import blocks, loopmeasure, measure, ringtable, spice
from model import response
from model.loop import ModelError, phase_step
from model.tables import Tables, TablesError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "analog" / "havring_analog.sp"

F_REF = 50e6
N_DIV = 20
PHASE_STEP = 2e-9
FIRST_JUDGED = 80
JUDGE_EVERY = 5
MAX_CYCLES = 150
STOP_MAX = 3.2e-6
LOCK_CYCLES = 20

PORTS = ("vdda vssa vddd vssd ref_clk clk_out bias_en preset preset_sel0 preset_sel1 pump_en "
         "icp_trim0 icp_trim1 icp_trim2 icp_trim3 icp_trim4 icp_trim5 fine_on0 fine_on1 fine_on2 "
         "coarse_on0 coarse_on1 coarse_on2 coarse_on3 coarse_on4 coarse_on5 coarse_on6 "
         "ring_en n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst out_en "
         "fb div8 ph0 ph1 ph2 ph3 vc_high vc_low up dn err1 err2").split()


def band_bits(band):
    """Return the thermometer code of a band as a dictionary of port levels (1 on, 0 off)."""
    fine, coarse = band % 4, band // 4
    bits = {f"fine_on{k}": int(fine > k) for k in range(3)}
    bits |= {f"coarse_on{k}": int(coarse > k) for k in range(7)}
    return bits


def trim_bits(code):
    return {f"icp_trim{k}": (code >> k) & 1 for k in range(6)}


def nsel_bits(n):
    return {f"n_sel{k}": ((n - 16) >> k) & 1 for k in range(4)}


# A 1 Tohm shunt on every node lets the operating point converge at ff_cold, where gmin and source
# stepping both failed on the whole deck; it draws 0.6 pA from vctrl, far below the pump's current.
OPTIONS = ringtable.OPTIONS


def choose_band(periods_mid, f_target):
    """Pick the band whose frequency at vmid is nearest the target, as the search does."""
    return min(periods_mid, key=lambda band: abs(1 / periods_mid[band] - f_target))


def lock_point(curve, f_target):
    """Interpolate the control voltage that gives the target in one band, with the local gain in Hz/V."""
    volts = np.array(sorted(curve))
    freq = np.array([1 / curve[v] for v in volts])
    if not (freq.min() <= f_target <= freq.max()):
        raise spice.SimulationError(f"the chosen band spans {freq.min() / 1e6:.1f} to {freq.max() / 1e6:.1f} MHz, "
                                    f"not {f_target / 1e6:.1f} MHz")
    order = np.argsort(freq)
    vctrl = float(np.interp(f_target, freq[order], volts[order]))
    index = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
    gain = (freq[index] - freq[index - 1]) / (volts[index] - volts[index - 1])
    return vctrl, gain


def loop_deck(env, band, code, vctrl0, ref_first, pump_on, stop, step, save_all=False):
    """Deck of the whole analog part with its logic held at the closing state.

    With stop None the deck has no control block, for an interactive session.
    """
    vdd = env["vdd"]
    period = 1 / F_REF
    levels = {"bias_en": 1, "preset": 0, "preset_sel0": 1, "preset_sel1": 0, "out_en": 1}
    levels |= band_bits(band) | trim_bits(code) | nsel_bits(N_DIV)
    driven = {"ring_en": (1e-9, 0, 1), "mmd_rst": (6e-9, 1, 0), "pump_en": (pump_on, 0, 1)}
    lines = [spice.preamble(env, "havring loop at N = 20", options=OPTIONS), f".include {TOP}",
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vbench vbench 0 {vdd}"]

    # Reference through a real buffer
    lines.append(f"vref ref_src 0 pulse(0 {{vdd}} {ref_first - 40e-12:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})")
    lines.append("xrefbuf ref_clk ref_src vbench 0 sg13g2_buf_4")

    # Logic outputs, static ties and timed edges
    for name, (when, start, end) in driven.items():
        lines.append(f"v{name} {name}_src 0 pwl(0 {start * vdd} {when:.9e} {start * vdd} {when + 50e-12:.9e} {end * vdd})")
        lines.append(f"x{name}buf {name} {name}_src vbench 0 sg13g2_buf_1")
    nets = []
    for port in PORTS:
        if port in levels:
            nets.append("vddd" if levels[port] else "0")
        elif port in ("vssa", "vssd"):
            nets.append("0")
        else:
            nets.append(port)
    lines.append("xtop " + " ".join(nets) + " havring_analog")

    # Logic inputs and the clock-tree load
    lines.append("cload clk_out 0 0.5p")
    for port in ("fb", "div8", "ph0", "ph1", "ph2", "ph3", "vc_high", "vc_low", "up", "dn", "err1", "err2"):
        lines.append(f"cin_{port} {port} 0 3f")
    lines.append(f".ic v(xtop.vctrl)={vctrl0:.5f} v(xtop.vc1)={vctrl0:.5f}")

    if stop is None:
        return "\n".join(lines + [".end"]) + "\n"
    saves = "all" if save_all else "v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)"
    lines += [".control", "set num_threads=1", f"save {saves}",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata loop.dat v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_loop(folder):
    path = Path(folder) / "loop.dat"
    rows = path.read_text().splitlines()
    if rows and not re.match(r"^\s*[-+0-9]", rows[0]):
        path.write_text("\n".join(rows[1:]) + "\n")
    t, waves = spice.read_wrdata(path, ["ref", "fb", "out", "vctrl", "idda", "iddd"])

    # Drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], {name: wave[keep] for name, wave in waves.items()}


def edges_so_far(folder, vdd):
    t, waves = read_loop(folder)
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    return t, waves, ref_edges, fb_edges


def run_to_lock(env, deck, ref_first, step):
    """Run the loop in chunks of reference cycles and stop once the last cycles hold lock."""
    vdd = env["vdd"]
    session = spice.Session(deck, env["dir"], "loop")
    try:
        session.command("save v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)")
        session.command("set wr_singlescale")
        start = f"tran {step:.4e} {STOP_MAX:.6e} 0 {step:.4e}"
        cycles = FIRST_JUDGED
        while True:
            stop = ref_first + cycles / F_REF + 2e-9
            session.run_until(stop, start=start)
            start = None
            session.command("wrdata loop.dat v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)")
            t, waves, ref_edges, fb_edges = edges_so_far(env["dir"], vdd)
            held, details = measure.lock_held(ref_edges, fb_edges, t, waves["out"], vdd / 2, N_DIV,
                                              cycles=LOCK_CYCLES)
            print(f"{cycles} reference cycles after the step: last {LOCK_CYCLES} offsets span "
                  f"{details['spread_s'] * 1e12:.1f} ps, worst {details['max_abs_s'] * 1e12:.1f} ps", flush=True)
            if held or cycles + JUDGE_EVERY > MAX_CYCLES:
                return t, waves, ref_edges, fb_edges
            cycles += JUDGE_EVERY
    finally:
        session.close()


def ring_at_corner(env):
    """Choose the band as the search does and measure its curve with the loop's own loads and step."""
    f_target = N_DIV * F_REF
    table = ringtable.RingTable(env, "ring")
    taps = table.taps
    mid = table.measure([(band, taps["vmid"]) for band in range(ringtable.BANDS)], name="ring_mid")
    periods_mid = {band: period for (band, _), period in mid.items()}
    band = choose_band(periods_mid, f_target)
    print(f"band {band} at vmid runs at {1e-6 / periods_mid[band]:.1f} MHz", flush=True)

    volts = sorted({round(taps[name], 4) for name in ringtable.TAPS}
                   | {round((taps[a] + taps[b]) / 2, 4) for a, b in (("vtl", "vmid"), ("vmid", "vth"))})
    found, tap_delay = table.measure([(band, v) for v in volts], name="ring_band", tap_delays=True)
    curve = {v: found[(band, v)] for v in volts}
    return table, band, curve, tap_delay


def step_tables(env, table, band, curve, tap_delay, code):
    """Partial block tables for the model's phase step: the chosen band, the filter, the pump at its code,
    and the divider and detector at N = 20. The comparators, the phase window, the prescaler and the supply
    pushing play no part in the step and are left out."""
    def log(text):
        print(text, flush=True)

    volts = sorted(curve)
    tables = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"], "f_ref_hz": F_REF,
              "ring": {"temps": [env["temp"]], "vctrl": volts, "bands": [[band]],
                       "period_s": [[[curve[v] for v in volts]]]},
              "taps": {name: table.taps[name] for name in ringtable.TAPS},
              "filter": blocks.filter_fit(env, log),
              "pump": blocks.pump_currents(env, log, codes=sorted({max(1, code - 1), code, min(63, code + 1)})),
              "driver": {"tap_delay_s": tap_delay}}
    divider, _, detector = blocks.divider_tables(env, table.loads, table.taps["vmid"], log,
                                                 n_values=(N_DIV - 1, N_DIV))
    tables |= {"divider": divider, "pfd": detector}
    path = env["dir"] / "step_tables.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    return Tables.load(path, partial=True)


def main():
    env = spice.environment()
    folder = env["dir"]
    vdd = env["vdd"]
    started = time.process_time()
    print(f"loop bench at {env['corner']}: {vdd} V, {env['temp']} C", flush=True)

    # Measure the ring with the loop's loads, and set the pump by the logic's rule
    f_target = N_DIV * F_REF
    table, band, curve, tap_delay = ring_at_corner(env)
    vctrl0, gain = lock_point(curve, f_target)
    low, high = (min(curve, key=lambda v: abs(v - table.taps[name])) for name in ("vlo", "vhi"))
    counts = [int(response.COUNT_CYCLES * F_REF ** -1 / curve[v]) for v in (low, high)]
    code = response.trim_from_counts(counts[0], counts[1], N_DIV)
    print(f"lock expected at vctrl {vctrl0:.4f} V, |Kvco| {abs(gain) / 1e6:.0f} MHz/V, counts {counts[0]} at vlo "
          f"and {counts[1]} at vhi, trim code {code}", flush=True)

    # Run the model's step from the same band, code and control voltage
    tables = step_tables(env, table, band, curve, tap_delay, code)
    model_errors = phase_step(tables, band, code, N_DIV, vctrl0, step_s=-PHASE_STEP, cycles=MAX_CYCLES)
    print(f"model: phase error {model_errors[0] * 1e9:+.3f} ns after the step, "
          f"{model_errors[-1] * 1e12:+.1f} ps after {len(model_errors)} cycles", flush=True)

    # Time the first feedback edge with the pump off
    step = ringtable.STEP
    probe_stop = 6e-9 + (N_DIV + 8) * 1.5 / f_target + 5e-9
    spice.run(loop_deck(env, band, code, vctrl0, ref_first=1e-3, pump_on=1e-3, stop=probe_stop, step=step),
              folder, "loop_probe")
    t, waves = read_loop(folder)
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    if len(fb_edges) == 0:
        raise spice.SimulationError("the divider gave no feedback edge in the probe run")
    print(f"first feedback edge at {fb_edges[0] * 1e9:.3f} ns; reference placed {PHASE_STEP * 1e9:.1f} ns later",
          flush=True)

    # Run the loop from the lock voltage with fb early, judged every few cycles
    ref_first = fb_edges[0] + PHASE_STEP
    deck = loop_deck(env, band, code, vctrl0, ref_first=ref_first, pump_on=fb_edges[0] - 2.5e-9, stop=None,
                     step=step)
    t, waves, ref_edges, fb_edges = run_to_lock(env, deck, ref_first, step)
    offsets = measure.phase_offsets(ref_edges, fb_edges, 1 / F_REF)
    print(f"first phase error {offsets[0] * 1e9:+.3f} ns, last {offsets[-1] * 1e12:+.1f} ps", flush=True)

    # Judge lock over the last reference cycles
    held, details = measure.lock_held(ref_edges, fb_edges, t, waves["out"], vdd / 2, N_DIV, cycles=LOCK_CYCLES)
    window_start = ref_edges[-LOCK_CYCLES - 1]
    power = measure.supply_power_w(t, {"vdda": waves["idda"], "vddd": waves["iddd"]}, {"vdda": vdd, "vddd": vdd},
                                   window_start, t[-1])
    duty = measure.duty_pct(t, waves["out"], vdd / 2, t[-1] - 100e-9, t[-1])
    last = details["offsets"]

    # Compare the model with the transistors edge by edge
    agreement = loopmeasure.model_agreement_pct(model_errors, list(offsets), PHASE_STEP)
    worst = int(np.argmax(np.abs(np.array(model_errors[:len(offsets)]) - offsets)))
    print(f"model against transistors: largest difference at edge {worst}, model "
          f"{model_errors[worst] * 1e12:+.1f} ps, transistors {offsets[worst] * 1e12:+.1f} ps", flush=True)

    # Keep a decimated record for the lock-transient plot
    pick = np.arange(0, len(t), max(1, len(t) // 4000))
    np.savetxt(folder / "loop_vctrl.csv", np.column_stack([t[pick], waves["vctrl"][pick]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    np.savetxt(folder / "loop_phase.csv", np.column_stack([ref_edges[:len(offsets)], offsets,
                                                           model_errors[:len(offsets)]]),
               delimiter=",", header="ref_edge_s,offset_s,model_offset_s", comments="")

    cpu = time.process_time() - started + sum(os.times()[2:4])
    print(f"band {band}, trim {code}, start {vctrl0:.4f} V, end {waves['vctrl'][-1]:.4f} V, "
          f"{len(offsets)} reference cycles run", flush=True)
    print(f"offsets over the last {LOCK_CYCLES} cycles span {details['spread_s'] * 1e12:.2f} ps, "
          f"output {details['ppm_error']:.1f} ppm off", flush=True)
    spice.figure("lock_held", 1 if held else 0)
    spice.figure("static_phase_ps", measure.static_phase_s(last) * 1e12)
    spice.figure("power_mw", power * 1e3)
    spice.figure("duty_pct", duty)
    spice.figure("model_error_pct", agreement)
    spice.figure("lock_vctrl_offset_mv", (float(np.mean(waves["vctrl"][t >= window_start])) - vctrl0) * 1e3)
    spice.figure("loop_band", band)
    spice.figure("loop_trim_code", code)
    spice.figure("loop_cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ringtable.RingTableError, blocks.BlockError, ModelError,
            TablesError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
