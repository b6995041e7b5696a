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
CHECK_CYCLES = 10
CHECK_STEP = 0.5e-9
# The whole analog part starts in the sequencer's order on the full start's coarse step limits, and then runs
# RING_SETTLE on the fine step from START_LEAD before the release with the pump and reference off
RING_SETTLE = 200e-9
SETTLE_WINDOW = 4
# The restarted run's first feedback edge comes at least this long after its start, so that the buffers of the
# reference and the held logic levels have settled before it
RESUME_AHEAD = 5e-9
FB_CYCLES = 2
FB_SHARPNESS = 400
SETTLE_TMAX = 100e-12

# The band's curve is measured one point a run, each held from the ring's start. The ring table's sweep reads
# each point 2.5 ns after a control step and its first 70 ns after the start, and at ss_hot its points lay 425 to
# 760 ppm from held ones and put the lock point 1.8 mV low, where the transistor ring ran 980 ppm fast.
HELD_START = 200e-9
HELD_WINDOW = 40e-9
LOCK_SPAN = 8e-3

PORTS = ("vdda vssa vddd vssd ref_clk clk_out bias_en hdr_rel preset preset_sel0 preset_sel1 pump_en "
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


def loop_deck(env, band, code, vctrl0, ref_first, pump_on, stop, step, save_all=False, options=OPTIONS,
              snapshot=None, resume=None, data="loop.dat", tmax=None, since=None):
    """Deck of the whole analog part with its logic held at the closing state.

    With stop None the deck has no control block, for an interactive session. A snapshot file receives
    every node's voltage at the stop time as .ic lines. A deck that starts afresh raises bias_en, ring_en and
    hdr_rel in the sequencer's order, and one that resumes a start's later stretch from a snapshot takes the
    edges after since in its own time. A deck that resumes from a snapshot otherwise starts with all three high
    and the divider released.
    """
    vdd = env["vdd"]
    period = 1 / F_REF
    levels = {"preset": 0, "preset_sel0": 1, "preset_sel1": 0, "out_en": 1}
    levels |= band_bits(band) | trim_bits(code) | nsel_bits(N_DIV)
    # Hold the levels already raised through the same buffers, so that every node of the snapshot exists
    driven = {"mmd_rst": (6e-9, 1, 0) if resume is None else (1e-12, 0, 0)}
    for name, when in ringtable.sequence_times().items():
        if resume is None:
            driven[name] = (when, 0, 1)
        elif since is not None and when > since:
            driven[name] = (when - since, 0, 1)
        else:
            driven[name] = (1e-12, 1, 1)
    if pump_on is None:
        levels["pump_en"] = 1
    else:
        driven["pump_en"] = (pump_on, 0, 1)
    lines = [spice.preamble(env, "havring loop at N = 20", options=options), f".include {TOP}",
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
    if resume is not None:
        # The snapshot leaves out the detector and pump, which start cleared with the pump enabled
        lines.append(f".include {resume}")
        lines.append(".ic v(xtop.xpfd.rst)=0 v(xtop.xpfd.up_state)=0 v(xtop.xpfd.dn_state)=0")
    else:
        # Start the detector cleared, which the operating point does not find alone
        lines.append(f".ic v(xtop.vctrl)={vctrl0:.5f} v(xtop.vc1)={vctrl0:.5f} v(xtop.xpfd.rst)=0 "
                     "v(xtop.xpfd.up_state)=0 v(xtop.xpfd.dn_state)=0")
        # Start the prescaler at count zero. The held ring leaves its clock high, so in every flop the first two
        # stages and the output stack's middle node float on leakage alone, as does the first flop's pull-up
        # node. At ff_cold Newton drove them outside the rails into NaN.
        held = [f"v(xtop.xdiv8.x{k})=0 v(xtop.xdiv8.y{k})=0 v(xtop.xdiv8.v{k})={vdd}" for k in range(4)]
        lines.append(".ic " + " ".join(held) + f" v(xtop.xdiv8.s0)={vdd}")

    if stop is None:
        return "\n".join(lines + [".end"]) + "\n"
    saves = "all" if save_all else "v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)"
    lines += [".control", "set num_threads=1", f"save {saves}",
              f"tran {step:.4e} {stop:.6e} 0 {tmax or step:.4e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)"]
    if snapshot is not None:
        lines.append(f"wrnodev {snapshot}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_held(env, name, options, deck):
    """Run a loop deck and refuse an operating point that ngspice found by its transient fallback."""
    log = spice.run(loop_deck(env, options=options, **deck), env["dir"], name)
    # The transient operating point does not hold the .ic nodes, and vctrl drifted 0.2 V in it at ff_cold
    if "Transient op started" in log:
        raise spice.SimulationError(f"the operating point of {name} came from the transient fallback, which "
                                    "drops the initial conditions")
    return log


def run_loop(env, name, **deck):
    """Run a transistor loop deck, without gmin stepping if its operating point fails with it."""
    # Check the operating point on a one-step run first, so that a refused one costs no full transient
    options = OPTIONS
    try:
        run_held(env, name + "_op", options, deck | {"stop": deck["step"]})
    except spice.SimulationError as error:
        print(f"{name} operating point failed ({error}); running it without gmin stepping", flush=True)
        options = OPTIONS + " gminsteps=0"
    return run_held(env, name, options, deck)


def settled_period(fb_edges, window=SETTLE_WINDOW):
    """Mean feedback period over the last window periods, and its change in ppm from the window before."""
    edges = np.asarray(fb_edges, dtype=float)
    if edges.size < 2 * window + 1:
        raise measure.MeasureError(f"{edges.size} feedback edges cannot show whether the ring has settled")
    last = (edges[-1] - edges[-1 - window]) / window
    before = (edges[-1 - window] - edges[-1 - 2 * window]) / window
    return float(last), float((last / before - 1) * 1e6)


# Nodes that the check run leaves to its operating point: the detector and pump, which restart cleared and
# enabled, and the pump enable's source and buffer, which become a tie
RESTARTED = re.compile(r"^(xtop\.xpfd\.|xtop\.xcp\.|up$|dn$|xtop\.upb$|xtop\.dnb$|pump_en|xpump_enbuf\.)")


def write_snapshot(source, target, time_s, restarted=RESTARTED):
    """Keep the circuit nodes of a wrnodev file as .ic lines, dropping the devices' internal nodes and the
    nodes that restarted matches."""
    lines = Path(source).read_text().splitlines()
    recorded = [line for line in lines if line.startswith("* Recorded at simulation time")]
    if not recorded or abs(float(recorded[0].split(":")[1]) - time_s) > 1e-12:
        raise spice.SimulationError(f"{source} does not hold the state at {time_s:g} s")
    kept = []
    for line in lines:
        if line.startswith("*") or not line.strip():
            continue
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if not found:
            raise spice.SimulationError(f"unreadable line in {source}: {line!r}")
        node, value = found.groups()
        if "#" in node or restarted.search(node):
            continue
        try:
            kept.append(f".ic v({node})={float(value):.9g}")
        except ValueError:
            raise spice.SimulationError(f"unreadable voltage in {source}: {line!r}") from None
    if not kept:
        raise spice.SimulationError(f"{source} holds no node")
    Path(target).write_text("\n".join(kept) + "\n")
    return len(kept)


def ring_settling(env, band, code, vctrl0, step):
    """Start the whole analog part in the sequencer's order at the table's lock point with the pump and reference
    off, run it RING_SETTLE on the fine step through the release, keep its state in resume.ic without the
    detector's and pump's nodes, and return the feedback edges of the fine run."""
    folder = env["dir"]
    times = ringtable.sequence_times()
    deck = {"band": band, "code": code, "vctrl0": vctrl0, "ref_first": 1e-3, "pump_on": 1e-3, "step": step}

    # Raise the bias with the ring off, then ring_en, on the full start's step limits
    biased = times["ring_en"] - ringtable.BIAS_LEAD
    run_loop(env, "loop_bias", stop=biased, snapshot="biased.ic", data="loop_bias.dat", tmax=ringtable.BIAS_TMAX,
             **deck)
    write_snapshot(folder / "biased.ic", folder / "bias_resume.ic", biased)
    started = times["hdr_rel"] - ringtable.START_LEAD
    run_loop(env, "loop_start", stop=started - biased, snapshot="started.ic", data="loop_start.dat",
             tmax=ringtable.START_TMAX, resume="bias_resume.ic", since=biased, **deck)
    write_snapshot(folder / "started.ic", folder / "start_resume.ic", started - biased)

    # Raise hdr_rel on the fine step and settle
    run_loop(env, "loop_settle", stop=RING_SETTLE, snapshot="settled.ic", data="ring_settle.dat",
             resume="start_resume.ic", since=started, **deck)
    t, waves = read_loop(folder, "ring_settle.dat")
    edges = measure.crossings(t, waves["fb"], env["vdd"] / 2, "rise")
    write_snapshot(folder / "settled.ic", folder / "resume.ic", RING_SETTLE)
    return edges


def resumed_edge(fb_edges, settle_s, period_s, ahead_s=RESUME_AHEAD):
    """Time of the first feedback edge at least ahead_s into a run restarted from the state at settle_s.

    The edge is planned from the last feedback edge before settle_s at the settled period, and given in the
    restarted run's time, which starts at zero.
    """
    edges = np.asarray(fb_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("no feedback edge to plan the restart from")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("feedback edges are not strictly increasing")
    values = [settle_s, period_s, ahead_s]
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise measure.MeasureError("settling time, period and time ahead must be finite numbers")
    if period_s <= 0 or ahead_s < 0:
        raise measure.MeasureError("the period must be positive and the time ahead not negative")
    since = settle_s - edges[-1]
    if since < 0 or since >= 2 * period_s:
        raise measure.MeasureError(f"the last feedback edge lies {since * 1e9:.2f} ns before the restart, not "
                                   f"within two periods of {period_s * 1e9:.2f} ns")
    cycles = max(1, int(np.floor((ahead_s + since) / period_s)) + 1)
    return float(cycles * period_s - since)


def read_loop(folder, data="loop.dat"):
    path = Path(folder) / data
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


LOOP_VECTORS = "v(ref_clk) v(fb) v(clk_out) v(xtop.vctrl) i(vdda) i(vddd)"
SETTLE_VECTORS = "v(ref_clk) v(fb) v(ring8) v(vctrl) i(vdda) i(vddd)"


def run_to_lock(env, deck, ref_first, step, name, vectors, ratio, tmax=None):
    """Run a loop deck in chunks of reference cycles and stop once the last cycles hold lock."""
    vdd = env["vdd"]
    session = spice.Session(deck, env["dir"], name)
    try:
        session.command(f"save {vectors}")
        session.command("set wr_singlescale")
        start = f"tran {step:.4e} {STOP_MAX:.6e} 0 {tmax or step:.4e}"
        cycles = FIRST_JUDGED
        while True:
            stop = ref_first + cycles / F_REF + 2e-9
            session.run_until(stop, start=start)
            start = None
            session.command(f"wrdata loop.dat {vectors}")
            t, waves, ref_edges, fb_edges = edges_so_far(env["dir"], vdd)
            held, details = measure.lock_held(ref_edges, fb_edges, t, waves["out"], vdd / 2, ratio,
                                              cycles=LOCK_CYCLES)
            print(f"{cycles} reference cycles after the step: last {LOCK_CYCLES} offsets span "
                  f"{details['spread_s'] * 1e12:.1f} ps, worst {details['max_abs_s'] * 1e12:.1f} ps", flush=True)
            if held or cycles + JUDGE_EVERY > MAX_CYCLES:
                return t, waves, ref_edges, fb_edges
            cycles += JUDGE_EVERY
    finally:
        session.close()


def settle_deck(env, band, code, vctrl0, curve, ref_first, gate):
    """Settling run: detector, phase window, pump, filter, comparators and bias on transistors, with the ring
    and divider behavioural and fitted to this corner's ring measurement in the chosen band.

    The ring's phase is kept as its departure from 1/(N f_ref), so the integrating node stays small, and fb
    is high for FB_CYCLES ring cycles out of N. The ring divided by eight (ring8) carries its frequency.
    """
    vdd = env["vdd"]
    period = 1 / F_REF
    nominal = 1 / (N_DIV * F_REF)
    volts = sorted(curve)
    table = ", ".join(f"{v:.5f}, {1 / curve[v] - 1 / nominal:.6e}" for v in volts)
    level = np.cos(np.pi * FB_CYCLES / N_DIV)
    levels = {"bias_en": 1, "hdr_rel": 1, "preset": 0, "preset_sel0": 1, "preset_sel1": 0} | trim_bits(code)
    tie = {name: ("vddd" if value else "0") for name, value in levels.items()}
    lines = [spice.preamble(env, "havring settling run at N = 20", options=OPTIONS),
             "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "vbench vbench 0 {vdd}",

             # Reference through a real buffer, with the pump on from the start
             f"vref ref_src 0 pulse(0 {{vdd}} {ref_first - 40e-12:.6e} 40p 40p {period / 2 - 40e-12:.6e} "
             f"{period:.6e})",
             "xrefbuf ref_clk ref_src vbench 0 sg13g2_buf_4",

             # Blocks on transistors, joined as in the macro
             f"xbias vdda 0 {tie['bias_en']} {tie['hdr_rel']} ibp ibn vhdr vlo vtl vmid vth vhi bias",
             "xpfd ref_clk fb up upb dn dnb vddd 0 pfd",
             "xphwin ref_clk fb up dn err1 err2 vddd 0 phwin",
             "xcp up dn " + " ".join(tie[f"icp_trim{k}"] for k in range(6)) + " vddd ibp ibn vctrl vdda 0 cp",
             f"xlpf vctrl vc1 {tie['preset']} {tie['preset_sel0']} {tie['preset_sel1']} vlo vmid vhi vdda 0 lpf",
             "xvwin vc1 vtl vth ref_clk vc_high vc_low vdda 0 vwin",
             "cw_ref ref_clk 0 20f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f",
             "cw_dnb dnb 0 3f", "cw_err1 err1 0 5f", "cw_err2 err2 0 5f",
             "cin_err1 err1 0 3f", "cin_err2 err2 0 3f", "cin_vch vc_high 0 3f", "cin_vcl vc_low 0 3f",

             # Ring and divider, behavioural
             f"bfreq dfreq 0 v = pwl(v(vctrl), {table})",
             "bphase 0 slip i = v(dfreq)*1e-9",
             "cslip slip 0 1e-9",
             "rslip slip 0 1e15",
             f"bfb fb 0 v = {vdd / 2}*(1 + tanh({FB_SHARPNESS}*(cos(6.283185307*(time/{nominal:.6e} + v(slip))/{N_DIV})"
             f" - {level:.6f})))*0.5*(1 + tanh((time - {gate:.6e})/50e-12))",
             f"bring8 ring8 0 v = {vdd / 2}*(1 + tanh({FB_SHARPNESS}*cos(6.283185307*(time/{nominal:.6e} + v(slip))/8)))",
             f".ic v(vctrl)={vctrl0:.5f} v(vc1)={vctrl0:.5f} v(slip)=0 v(xpfd.rst)=0 v(xpfd.up_state)=0 "
             "v(xpfd.dn_state)=0",
             ".end"]
    return "\n".join(lines) + "\n"


def ring_at_corner(env):
    """Choose the band as the search does and measure its curve with the loop's own loads and step."""
    f_target = N_DIV * F_REF
    table = ringtable.RingTable(env, "ring", v_top=blocks.V_TOP)
    taps = table.taps
    mid = table.measure([(band, taps["vmid"]) for band in range(ringtable.BANDS)], name="ring_mid")
    periods_mid = {band: period for (band, _), period in mid.items()}
    band = choose_band(periods_mid, f_target)
    print(f"band {band} at vmid runs at {1e-6 / periods_mid[band]:.1f} MHz", flush=True)

    volts = sorted({round(taps[name], 4) for name in ringtable.TAPS}
                   | {round((taps[a] + taps[b]) / 2, 4) for a, b in (("vtl", "vmid"), ("vmid", "vth"))})
    curve, delays = held_points(env, table, band, volts, "ring_band")

    # Add a point either side of the lock point, where linear interpolation between the taps misses
    vctrl, _ = lock_point(curve, f_target)
    near = [round(vctrl + side * LOCK_SPAN, 4) for side in (-1, 1)]
    found, more = held_points(env, table, band, near, "ring_lock")
    curve |= found
    delays += more
    print(f"band {band}: {1e-6 / found[near[0]]:.3f} MHz at {near[0]:.4f} V and {1e-6 / found[near[1]]:.3f} MHz "
          f"at {near[1]:.4f} V, each held {HELD_START * 1e9:.0f} ns", flush=True)
    return table, band, curve, float(np.mean(delays))


def held_deck(env, table, band, vctrl, name):
    """The ring table's fixture at one band and control voltage, resumed from the table's start in the macro's
    order and measured after HELD_START."""
    vdd = env["vdd"]
    lines = [ringtable.fixture(env, f"twin ring held at band {band}", table.loads)]
    lines += [f"v{code} {code} 0 {vdd * level}" for code, level in zip(ringtable.CODES, ringtable.band_levels(band))]
    lines += [f"vctl vctrl 0 {vctrl:.6f}", f".include {table.start.state}",
              ".control", "set num_threads=1", "set wr_singlescale",
              "save v(ring_out) v(mmd_tap) v(mon_tap)",
              f"tran {ringtable.STEP:.4e} {HELD_START + HELD_WINDOW:.6e} 0 {ringtable.STEP:.4e}",
              f"wrdata {name}.dat v(ring_out) v(mmd_tap) v(mon_tap)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_points(env, table, band, volts, name):
    """Period at each control voltage, one run a point, and the driver's tap delays over the windows."""
    def point(k, vctrl):
        def run():
            label = f"{name}_{k}"
            spice.run(held_deck(env, table, band, vctrl, label), env["dir"], label)
            t, waves = spice.read_wrdata(env["dir"] / f"{label}.dat", ["out", "mmd", "mon"])
            keep = np.concatenate([[True], np.diff(t) > 0])
            t, waves = t[keep], {key: wave[keep] for key, wave in waves.items()}
            period = 1 / measure.frequency(t, waves["out"], env["vdd"] / 2, HELD_START, HELD_START + HELD_WINDOW)
            rises = measure.crossings(t, waves["out"], env["vdd"] / 2, "rise")
            rises = rises[(rises >= HELD_START) & (rises <= HELD_START + HELD_WINDOW - period)]
            delays = []
            for tap in ("mmd", "mon"):
                edges = measure.crossings(t, waves[tap], env["vdd"] / 2, "rise")
                after = np.searchsorted(edges, rises)
                if rises.size == 0 or np.any(after >= edges.size):
                    raise ringtable.RingTableError(f"{label}: no {tap}_tap edge follows a ring edge")
                delays += list(edges[after] - rises)
            return period, delays
        return run

    results = spice.parallel([point(k, vctrl) for k, vctrl in enumerate(volts)])
    curve = {vctrl: period for vctrl, (period, _) in zip(volts, results)}
    return curve, [delay for _, delays in results for delay in delays]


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
    vctrl, _ = lock_point(curve, N_DIV * F_REF)
    detector |= blocks.short_pulses(env, code, vctrl, tables["pump"], detector["reset_s"], log)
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

    step = ringtable.STEP

    # Run the model's steps from the same band, code and control voltage
    def model_steps():
        tables = step_tables(env, table, band, curve, tap_delay, code)
        errors = phase_step(tables, band, code, N_DIV, vctrl0, step_s=-PHASE_STEP, cycles=MAX_CYCLES)
        print(f"model: phase error {errors[0] * 1e9:+.3f} ns after the step, "
              f"{errors[-1] * 1e12:+.1f} ps after {len(errors)} cycles", flush=True)
        return errors, tables

    # Settle from the 2 ns step with fb early, the ring and divider behavioural
    def settling_run():
        gate = 2.5 / F_REF - 3e-9
        nominal = 1 / (N_DIV * F_REF)
        first_fb = (3 - FB_CYCLES / (2 * N_DIV)) * N_DIV * nominal
        ref_first = first_fb + PHASE_STEP
        deck = settle_deck(env, band, code, vctrl0, curve, ref_first, gate)
        print(f"settling run: first feedback edge near {first_fb * 1e9:.2f} ns, reference {PHASE_STEP * 1e9:.1f} ns "
              "later", flush=True)
        return run_to_lock(env, deck, ref_first, step, "settle", SETTLE_VECTORS, N_DIV / 8, tmax=SETTLE_TMAX)

    # Let the transistor ring and bias settle at the lock point with the pump and reference off, and keep the
    # state
    (model_errors, tables), settled, fb_settle = spice.parallel(
        [model_steps, settling_run, lambda: ring_settling(env, band, code, vctrl0, step)])
    t, waves, ref_edges, fb_edges = settled
    paired, offsets = measure.phase_pairs(ref_edges, fb_edges, 1 / F_REF)
    print(f"settling run: first phase error {offsets[0] * 1e9:+.3f} ns, last {offsets[-1] * 1e12:+.1f} ps", flush=True)
    held, details = measure.lock_held(ref_edges, fb_edges, t, waves["out"], vdd / 2, N_DIV / 8, cycles=LOCK_CYCLES)
    window_start = ref_edges[-LOCK_CYCLES - 1]
    vctrl_lock = float(np.mean(waves["vctrl"][t >= window_start]))
    static = measure.static_phase_s(details["offsets"])

    # Compare the model with the settling run edge by edge
    # The settling run can end one edge past the model's last cycle, so both are cut to the shorter
    shared = min(len(model_errors), len(offsets))
    agreement = loopmeasure.model_agreement_pct(np.arange(len(model_errors)) / F_REF, model_errors,
                                                paired - ref_edges[0], offsets, 1 / F_REF, count=shared)
    worst = int(np.argmax(np.abs(np.array(model_errors[:shared]) - offsets[:shared])))
    print(f"model against the settling run: {agreement:.2f}%, largest difference at edge {worst}, model "
          f"{model_errors[worst] * 1e12:+.1f} ps, settling run {offsets[worst] * 1e12:+.1f} ps", flush=True)
    pick = np.arange(0, len(t), max(1, len(t) // 4000))
    np.savetxt(folder / "loop_vctrl.csv", np.column_stack([t[pick], waves["vctrl"][pick]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    np.savetxt(folder / "loop_phase.csv", np.column_stack([paired[:shared], offsets[:shared],
                                                           model_errors[:shared]]),
               delimiter=",", header="ref_edge_s,offset_s,model_offset_s", comments="")

    fb_period, drift = settled_period(fb_settle)
    print(f"transistor ring settled for {RING_SETTLE * 1e9:.0f} ns: fb period {fb_period * 1e9:.4f} ns, "
          f"{drift:+.0f} ppm against the {SETTLE_WINDOW} periods before", flush=True)

    # Step the reference 0.5 ns behind a settled feedback edge, with the pump enabled and the detector cleared
    first_fb = resumed_edge(fb_settle, RING_SETTLE, fb_period)
    ref_first = first_fb + CHECK_STEP
    stop = ref_first + (CHECK_CYCLES + 0.5) / F_REF
    run_loop(env, "loop", band=band, code=code, vctrl0=vctrl0, ref_first=ref_first, pump_on=None, stop=stop,
             step=step, resume="resume.ic", data="check.dat")
    t, waves = read_loop(folder, "check.dat")
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > ref_first - 0.5 / F_REF]
    out_edges = measure.crossings(t, waves["out"], vdd / 2, "rise")
    paired, checked = measure.phase_pairs(ref_edges, fb_edges, 1 / F_REF)
    print(f"transistor run: feedback edge {(fb_edges[0] - first_fb) * 1e12:+.2f} ps from its planned time, "
          f"first phase error {checked[0] * 1e12:+.1f} ps", flush=True)
    between = [np.count_nonzero((out_edges > a) & (out_edges <= b)) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    # An output edge that falls within the edge timing of a feedback edge can move one count between
    # neighbouring intervals, so the total over the run is judged
    count_right = len(ref_edges) == CHECK_CYCLES + 1 and len(fb_edges) == len(ref_edges) \
        and sum(between) == N_DIV * len(between) and all(abs(count - N_DIV) <= 1 for count in between)
    # The error must move toward zero and end smaller. vctrl is only logged, because the transistor ring's own
    # lock point lies a few mV from the table's.
    rise = float(np.mean(waves["vctrl"][t >= ref_edges[-2]])) - vctrl0
    sign_right = (checked[-1] - checked[0]) * -np.sign(checked[0]) > 0 and abs(checked[-1]) < abs(checked[0])
    print(f"transistor run: {len(ref_edges)} reference and {len(fb_edges)} feedback edges, ring cycles between "
          f"feedback edges {[int(count) for count in between]}", flush=True)
    print(f"transistor run: phase error {checked[0] * 1e12:+.1f} ps first, {checked[-1] * 1e12:+.1f} ps last, "
          f"vctrl {rise * 1e3:+.2f} mV from the table's lock point", flush=True)
    power = measure.supply_power_w(t, {"vdda": waves["idda"], "vddd": waves["iddd"]}, {"vdda": vdd, "vddd": vdd},
                                   ref_edges[1], ref_edges[-1])
    duty = measure.duty_pct(t, waves["out"], vdd / 2, ref_edges[1], ref_edges[-1])

    # Compare the model's step of the same size with the transistors, edge by edge. The reference buffer adds
    # its delay to the planned 0.5 ns, so the model takes the step that the transistors saw.
    check_errors = phase_step(tables, band, code, N_DIV, vctrl0, step_s=float(checked[0]), cycles=CHECK_CYCLES)
    match = loopmeasure.model_agreement_pct(np.arange(CHECK_CYCLES) / F_REF, check_errors,
                                            paired - ref_edges[0], checked, 1 / F_REF, count=CHECK_CYCLES)
    print(" edge  transistors ps  model ps", flush=True)
    for k in range(CHECK_CYCLES):
        print(f" {k:4d}  {checked[k] * 1e12:14.1f}  {check_errors[k] * 1e12:8.1f}", flush=True)
    print(f"model against the transistor run: {match:.2f}%", flush=True)
    np.savetxt(folder / "check_phase.csv", np.column_stack([paired[:CHECK_CYCLES] - ref_edges[0],
                                                            checked[:CHECK_CYCLES], check_errors]),
               delimiter=",", header="ref_edge_s,offset_s,model_offset_s", comments="")

    cpu = time.process_time() - started + sum(os.times()[2:4])
    print(f"band {band}, trim {code}, table lock point {vctrl0:.4f} V, settled {vctrl_lock:.4f} V; "
          f"settling run held lock after {len(offsets)} reference cycles", flush=True)
    print(f"settling run: offsets over the last {LOCK_CYCLES} cycles span {details['spread_s'] * 1e12:.2f} ps, "
          f"ring {details['ppm_error']:.1f} ppm off", flush=True)
    spice.figure("lock_held", 1 if held and count_right and sign_right else 0)
    spice.figure("static_phase_ps", static * 1e12)
    spice.figure("power_mw", power * 1e3)
    spice.figure("duty_pct", duty)
    spice.figure("model_error_pct", match)
    spice.figure("model_settle_error_pct", agreement)
    spice.figure("ring_settle_drift_ppm", drift)
    spice.figure("count_right", int(count_right))
    spice.figure("correction_right", int(sign_right))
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
