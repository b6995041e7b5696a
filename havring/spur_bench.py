"""Reference spur bench"""

import os
import sys
import time

import numpy as np

from havring import blocks, loop_bench, measure, ringtable, spice, spur
from model import response

F_REF = 50e6
N_DIV = 20
PERIOD = 1 / F_REF
NOMINAL = 1 / (N_DIV * F_REF)
EDGE = 40e-12

# Pump match from below the lowest code in use (10, at ss_hot in the model bench) to the top code
MATCH_CODES = tuple(range(8, 64))
MATCH_VCTRL = tuple(round(0.40 + 0.025 * k, 3) for k in range(15))

# Detector offset: codes across the range in use, and the feedback delays stepped after two settling cycles
OFFSET_CODES = (10, 16, 22, 32)
OFFSETS = (-300e-12, -120e-12, -60e-12, -20e-12, 0.0, 20e-12, 60e-12, 120e-12, 300e-12)
OFFSET_SETTLE = 2
OFFSET_START = 10e-9
FB_HIGH = 2e-9

# Lock run: the loop runs for a fixed count of reference cycles and the spur is taken over the last ones
LOCK_CYCLES = 40
SPUR_CYCLES = 16
LOCK_SPREAD = 10e-12
FB_CYCLES = 2
FB_SHARPNESS = 400

# The phase window slowed the offset runs about fourfold, so there its inputs carry the charge they took
# on a rising edge at tt instead. The lock run, which gives the spur, carries the phase window itself.
PHWIN_LOADS = ("cphwin_up up 0 5.5f", "cphwin_dn dn 0 5.5f", "cphwin_ref ref_clk 0 3.7f", "cphwin_fb fb 0 3.7f")
PHWIN_NETS = {"ref": "ref_clk", "fb": "fb", "up": "up", "dn": "dn", "err1": "err1", "err2": "err2", "vddd": "vddd",
              "vssd": "0"}

OPTIONS = ringtable.OPTIONS
STEP = ringtable.STEP

# The pump's charge needs trtol=1 at a 20 ps step, because the default let a 20 ps step misplace
# the detector's offset by 8 ps against a 2 ps step
CHARGE_OPTIONS = OPTIONS + " trtol=1"

# Between edges the step may grow to 100 ps, which moved the offsets by under 0.3 ps and the spur by
# under 0.1 dB against a 20 ps limit at tt, at under half the CPU time
CHARGE_MAX_STEP = 100e-12


def cpu_seconds():
    return time.process_time() + sum(os.times()[2:4])


def trim_alters(code, vdd):
    return [f"alter vtrim{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(6)]


# Ring gain at the lock point

def ring_gain(env):
    """Band, lock point, signed gain and trim code of the loop at N = 20, from the ring measured at the corner."""
    f_target = N_DIV * F_REF
    table, band, curve, _ = loop_bench.ring_at_corner(env)
    vctrl0, kvco = loop_bench.lock_point(curve, f_target)
    low, high = (min(curve, key=lambda v: abs(v - table.taps[name])) for name in ("vlo", "vhi"))
    counts = [int(response.COUNT_CYCLES / F_REF / curve[v]) for v in (low, high)]
    code = response.trim_from_counts(counts[0], counts[1], N_DIV)
    below = max(v for v in curve if v <= vctrl0)
    above = min(v for v in curve if v > vctrl0)
    print(f"band {band}: lock at {vctrl0:.4f} V between {below:.4f} and {above:.4f} V, "
          f"Kvco {kvco / 1e6:+.1f} MHz/V; counts {counts[0]} at vlo and {counts[1]} at vhi give trim code {code}",
          flush=True)
    return {"band": band, "vctrl": vctrl0, "kvco": kvco, "code": code, "taps": table.taps}


# Pump match

def pump_match(env, codes=MATCH_CODES, volts=MATCH_VCTRL):
    """Source and sink currents of the pump, each over its idle current, at every code and control voltage."""
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    lines = [spice.preamble(env, "pump match", options=OPTIONS),
             f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}",
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             "vfast fast_src 0 0", "xfastbuf faster fast_src vbench 0 sg13g2_buf_4",
             "vslow slow_src 0 0", "xslowbuf slower slow_src vbench 0 sg13g2_buf_4",
             blocks.pump_instance(text, codes[0], "faster", "slower", "vdda", vdd),
             f"vctl vctrl 0 {volts[0]}",
             ".control", "set num_threads=1", "set wr_singlescale"]
    step = volts[1] - volts[0]
    for code in codes:
        lines += trim_alters(code, vdd)
        for state, (fast, slow) in (("idle", (0, 0)), ("sink", (1, 0)), ("source", (0, 1))):
            lines += [f"alter vfast dc={vdd * fast}", f"alter vslow dc={vdd * slow}",
                      f"dc vctl {volts[0]} {volts[-1] + step / 2:.4f} {step:.4f}",
                      f"wrdata match_{code}_{state}.dat i(vctl)"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "match")

    def current(code, state):
        t, waves = spice.read_wrdata(env["dir"] / f"match_{code}_{state}.dat", ["i"])
        if t.size != len(volts) or not np.allclose(t, volts, atol=1e-4):
            raise spice.SimulationError(f"match_{code}_{state}.dat does not hold the control sweep")
        return waves["i"]

    # The source drives current into vctrl, which leaves the holding source
    source, sink = [], []
    for code in codes:
        idle = current(code, "idle")
        source.append(current(code, "source") - idle)
        sink.append(idle - current(code, "sink"))
    source, sink = np.array(source), np.array(sink)
    if np.any(source <= 0) or np.any(sink <= 0):
        raise spice.SimulationError("the pump's source or sink current is not positive at every code and voltage")
    worst, (row, column) = spur.pump_mismatch_pct(source, sink)
    print(f"pump match over codes {codes[0]} to {codes[-1]} and {volts[0]:.3f} to {volts[-1]:.3f} V: worst "
          f"{worst:.2f}% at code {codes[row]}, {volts[column]:.3f} V (source {source[row, column] * 1e6:.2f} uA, "
          f"sink {sink[row, column] * 1e6:.2f} uA)", flush=True)
    return worst


# Detector and pump offset

def pulse_pairs(edges, high, vdd):
    pairs = [(0.0, 0.0)]
    for edge in edges:
        pairs += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + high - EDGE / 2, vdd),
                  (edge + high + EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.9e} {v:.4g}" for t, v in pairs) + ")"


def offset_run(env, codes, max_step=CHARGE_MAX_STEP):
    """Net charge per cycle of the detector and pump into vctrl held at vmid, with fb stepped around ref.

    Returns the offset of zero net charge at each code, fb after ref taken as positive.
    """
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    delays = [0.0] * OFFSET_SETTLE + list(OFFSETS)
    refs = OFFSET_START + PERIOD * np.arange(len(delays))
    fbs = refs + np.array(delays)
    stop = refs[-1] + PERIOD / 2
    lines = [spice.preamble(env, "detector and pump offset", options=CHARGE_OPTIONS),
             f"vddd vddd 0 {vdd}", f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}",

             # Edges through standard-cell buffers, fb as high as the divider's pulse
             f"vref ref_src 0 {pulse_pairs(refs, PERIOD / 2, vdd)}",
             "xrefbuf ref_clk ref_src vbench 0 sg13g2_buf_4",
             f"vfb fb_src 0 {pulse_pairs(fbs, FB_HIGH, vdd)}",
             "xfbbuf fb fb_src vbench 0 sg13g2_buf_2",
             blocks.instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                                  "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
             "cw_ref ref_clk 0 20f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f",
             "cw_dnb dnb 0 3f", *PHWIN_LOADS,

             # Bias and pump into vctrl, held at the bias block's own vmid
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             blocks.pump_instance(text, codes[0], "up", "dn", "vdda", vdd),
             "vsense vctrl vhold 0",
             "ehold vhold 0 vmid 0 1",
             ".ic v(xpfd.rst)=0 v(xpfd.up_state)=0 v(xpfd.dn_state)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "save v(ref_clk) v(fb) i(vsense) v(vmid)"]
    for code in codes:
        lines += trim_alters(code, vdd)
        lines += [f"tran {STEP:.4e} {stop:.6e} 0 {max_step:.4e}",
                  f"wrdata offset_{code}.dat v(ref_clk) v(fb) i(vsense) v(vmid)"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "offset")

    found = {}
    for code in codes:
        t, waves = blocks.read_table(env["dir"], f"offset_{code}", ["ref", "fb", "i", "vmid"])
        ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
        fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
        if ref_edges.size != len(delays) or fb_edges.size != len(delays):
            raise spice.SimulationError(f"the offset run at code {code} gave {ref_edges.size} reference and "
                                        f"{fb_edges.size} feedback edges, expected {len(delays)} of each")

        # Charge of each stepped cycle, from half a period before its reference edge to half a period after
        phases, charges = [], []
        for ref, fb in list(zip(ref_edges, fb_edges))[OFFSET_SETTLE:]:
            start, end = ref - PERIOD / 2 + EDGE, min(ref + PERIOD / 2 - EDGE, t[-1])
            inside = (t > start) & (t < end)
            x = np.concatenate([[start], t[inside], [end]])
            y = np.interp(x, t, waves["i"])
            charges.append(float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2)))
            phases.append(fb - ref)
        found[code] = spur.zero_charge_offset(phases, charges)
        slope = np.polyfit(phases, charges, 1)[0]
        print(f"offset at code {code}: {found[code] * 1e12:+.2f} ps, charge slope {slope * 1e-12 * 1e15:+.3f} fC/ps, "
              f"vctrl held at {np.mean(waves['vmid']):.4f} V", flush=True)
    return found


# Locked loop

def lock_deck(env, code, vctrl0, kvco, ref_first, gate, stop, max_step=CHARGE_MAX_STEP):
    """Detector, pump, filter, comparators and bias on transistors around a behavioural ring.

    The ring runs at N f_ref plus Kvco (vctrl - vctrl0), its phase kept as the departure from N f_ref so
    the integrating node stays small, and fb is high for FB_CYCLES ring cycles out of N before its buffer.
    """
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    watched = "vc1" if "vc1" in blocks.subckt_ports(text, "lpf") else "vctrl"
    level = np.cos(np.pi * FB_CYCLES / N_DIV)
    lines = [spice.preamble(env, "spur lock run at N = 20", options=CHARGE_OPTIONS),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vbench vbench 0 {vdd}",

             # Reference through a real buffer
             f"vref ref_src 0 pulse(0 {vdd} {ref_first - EDGE:.6e} {EDGE:.3e} {EDGE:.3e} "
             f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
             "xrefbuf ref_clk ref_src vbench 0 sg13g2_buf_4",

             # Blocks on transistors, joined as in the macro
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             blocks.instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                                  "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
             blocks.pump_instance(text, code, "up", "dn", "vdda", vdd),
             blocks.instance(text, "lpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "preset": "0", "preset_sel0": "vddd",
                                                  "preset_sel1": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi",
                                                  "vdda": "vdda", "vssa": "0"}),
             blocks.instance(text, "vwin", "vwin", {"vc1": watched, "vctrl": watched, "vtl": "vtl", "vth": "vth",
                                                    "ref": "ref_clk", "vc_high": "vc_high", "vc_low": "vc_low",
                                                    "vdda": "vdda", "vssa": "0"}),
             "cw_ref ref_clk 0 20f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f",
             "cw_dnb dnb 0 3f", blocks.instance(text, "phwin", "phwin", PHWIN_NETS), "cw_err1 err1 0 3f",
             "cw_err2 err2 0 3f", "cin_vch vc_high 0 3f", "cin_vcl vc_low 0 3f",

             # Ring and divider, behavioural, with fb through a real buffer
             f"bfreq dfreq 0 v = {kvco:.6e}*(v(vctrl) - {vctrl0:.6f})",
             "bphase 0 slip i = v(dfreq)*1e-9",
             "cslip slip 0 1e-9",
             "rslip slip 0 1e15",
             f"bfb fb_src 0 v = {vdd / 2}*(1 + tanh({FB_SHARPNESS}*(cos(6.283185307*(time/{NOMINAL:.6e} + v(slip))"
             f"/{N_DIV}) - {level:.6f})))*0.5*(1 + tanh((time - {gate:.6e})/50e-12))",
             "xfbbuf fb fb_src vbench 0 sg13g2_buf_2",
             f".ic v(vctrl)={vctrl0:.5f} v(vc1)={vctrl0:.5f} v(slip)=0 v(xpfd.rst)=0 v(xpfd.up_state)=0 "
             "v(xpfd.dn_state)=0",
             ".control", "set num_threads=1", "set wr_singlescale", "save v(ref_clk) v(fb) v(vctrl)",
             f"tran {STEP:.4e} {stop:.6e} 0 {max_step:.4e}",
             "wrdata lock.dat v(ref_clk) v(fb) v(vctrl)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def locked_spur(env, code, vctrl0, kvco, max_step=CHARGE_MAX_STEP):
    """Run the loop into lock and return the worst spur, the spur at each harmonic and the static phase."""
    vdd = env["vdd"]
    first_fb = (3 - FB_CYCLES / (2 * N_DIV)) * N_DIV * NOMINAL
    gate = 2.5 * PERIOD - 3e-9
    stop = first_fb + LOCK_CYCLES * PERIOD + 0.5 * PERIOD
    deck = lock_deck(env, code, vctrl0, kvco, first_fb, gate, stop, max_step)
    spice.run(deck, env["dir"], "lock")
    t, waves = blocks.read_table(env["dir"], "lock", ["ref", "fb", "vctrl"])

    # Judge lock over the measured cycles
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    window = t[-1] - (SPUR_CYCLES + 0.5) * PERIOD
    offsets = measure.phase_offsets(ref_edges[ref_edges > window], fb_edges, PERIOD)
    if offsets.size < SPUR_CYCLES or np.ptp(offsets) > LOCK_SPREAD:
        raise spice.SimulationError(f"the loop is not locked over its last {SPUR_CYCLES} cycles: {offsets.size} "
                                    f"paired edges, phase spread {np.ptp(offsets) * 1e12:.1f} ps")
    inside = t >= window
    worst, spurs = spur.spur_dbc(t[inside], waves["vctrl"][inside], F_REF, kvco)
    ripple = np.ptp(waves["vctrl"][inside])
    print(f"locked: static phase {np.mean(offsets) * 1e12:+.1f} ps, vctrl {np.mean(waves['vctrl'][inside]):.4f} V "
          f"({(np.mean(waves['vctrl'][inside]) - vctrl0) * 1e3:+.2f} mV from the lock point), ripple "
          f"{ripple * 1e3:.3f} mV peak to peak", flush=True)
    print("spur at " + ", ".join(f"{k} f_ref {value:.1f} dBc" for k, value in enumerate(spurs, start=1)), flush=True)
    return worst, float(np.mean(offsets))


def main():
    env = spice.environment()
    started = cpu_seconds()
    print(f"spur bench at {env['corner']}: {env['vdd']} V, {env['temp']} C, seed {env['seed'] or 'none'}", flush=True)

    # A mismatch sample needs only the offset
    if env["seed"]:
        offsets = offset_run(env, OFFSET_CODES)
        for code, value in offsets.items():
            spice.figure(f"offset_ps_c{code}", value * 1e12)
        spice.figure("offset_ps", max(abs(value) for value in offsets.values()) * 1e12)
        spice.figure("spur_cpu_s", cpu_seconds() - started)
        return

    ring = ring_gain(env)
    print(f"ring done ({cpu_seconds() - started:.0f} s)", flush=True)
    mismatch = pump_match(env)
    print(f"pump match done ({cpu_seconds() - started:.0f} s)", flush=True)
    codes = sorted(set(OFFSET_CODES) | {ring["code"]})
    offsets = offset_run(env, codes)
    print(f"offset done ({cpu_seconds() - started:.0f} s)", flush=True)
    worst, static = locked_spur(env, ring["code"], ring["vctrl"], ring["kvco"])

    spice.figure("spur_dbc", worst)
    spice.figure("kvco_mhz_per_v", abs(ring["kvco"]) / 1e6)
    spice.figure("spur_band", ring["band"])
    spice.figure("spur_trim_code", ring["code"])
    spice.figure("spur_static_phase_ps", static * 1e12)
    spice.figure("pump_mismatch_pct", mismatch)
    for code, value in offsets.items():
        spice.figure(f"offset_ps_c{code}", value * 1e12)
    spice.figure("offset_ps", max(abs(value) for value in offsets.values()) * 1e12)
    spice.figure("spur_cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ringtable.RingTableError, blocks.BlockError,
            spur.SpurError, OSError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
