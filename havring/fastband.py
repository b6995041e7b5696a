"""Dividers and driver at the ring's fastest point"""

import re
from pathlib import Path

import numpy as np

from havring import measure, ringtable, spice

BAND = 0
# 16 and 20 are the override's ends, and 19 and 20 set every n_sel bit in use, 19 with the first cell
# dividing by 3 at the full input rate. 17 and 18 would lengthen the run by about half.
RATIOS = (16, 19, 20)
SEL_RANGE = range(16, 21)
PRESCALE = 8

# Output periods judged for each ratio, and cycles allowed for the first fb edge after the release
PERIODS = 2
LEAD_CYCLES = 6
RESET = 1e-9

# The run resumes the table's started ring, whose first ratio follows a step of band and control
STARTUP = ringtable.RESUME_SETTLE
BOUND_MARGIN = 1.02

# A divided period may differ from its ratio by this share of an input cycle
RATIO_TOLERANCE = 0.1
DUTY_MIN, DUTY_MAX = 40.0, 60.0
FULL_SWING = 0.1

# Sample the Johnson phases this long before each prescaler clock edge
SAMPLE_GUARD = 15e-12

# Estimated wires on fb inside the macro and from each pin to the logic
WIRE_FB = 10e-15
WIRE_LOGIC = 10e-15

# Johnson count of the prescaler, state = ph0 + 2 ph1 + 4 ph2 + 8 ph3
SUCCESSOR = {0: 1, 1: 3, 3: 7, 7: 15, 15: 14, 14: 12, 12: 8, 8: 0}

WAVES = ("ring_out", "xring.vring", "mmd_tap", "mon_tap", "fb", "ph0", "ph1", "ph2", "ph3", "div8", "clk_out")
NAMES = ("ring", "vring", "mmd_tap", "mon_tap", "fb", "ph0", "ph1", "ph2", "ph3", "div8", "clk_out")


class FastError(RuntimeError):
    pass


def division_ratios(input_rises, output_rises):
    """Return the input cycles in each output period, interpolated between the input's rising edges.

    Every output edge must lie inside the span of the input edges, so that no cycle count is extrapolated.
    """
    inputs = measure.as_vector(input_rises, "input edges", least=2)
    outputs = measure.as_vector(output_rises, "output edges", least=2)
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise measure.MeasureError("edge times are not strictly increasing")
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise measure.MeasureError(f"output edges {outputs[0]:g} to {outputs[-1]:g} s reach outside the input "
                                   f"edges {inputs[0]:g} to {inputs[-1]:g} s")
    index = np.interp(outputs, inputs, np.arange(inputs.size, dtype=float))
    return np.diff(index)


def divides_by(input_rises, output_rises, ratio, periods):
    """Judge that the first periods output periods each span ratio input cycles, and return (ok, ratios).

    Fewer output edges than periods + 1 is a failure of the divider, not of the measurement.
    """
    outputs = np.asarray(output_rises, dtype=float)
    if outputs.size < periods + 1:
        return False, np.empty(0)
    found = division_ratios(input_rises, outputs[:periods + 1])
    return bool(np.all(np.abs(found - ratio) <= RATIO_TOLERANCE)), found


def johnson_states(times, phases, level):
    """Return the prescaler state read from the four phase waveforms at each of times."""
    if len(phases) != 4:
        raise measure.MeasureError(f"{len(phases)} phase waveforms, expected 4")
    state = np.zeros(len(times), dtype=int)
    for bit, (t, v) in enumerate(phases):
        time, value = measure.as_vector(t, "time", least=2), measure.as_vector(v, f"ph{bit}", least=2)
        if value.size != time.size:
            raise measure.MeasureError(f"ph{bit} has {value.size} samples against {time.size} time points")
        if np.min(times) < time[0] or np.max(times) > time[-1]:
            raise measure.MeasureError(f"ph{bit} is sampled outside its record")
        state += (np.interp(times, time, value) > level).astype(int) << bit
    return state


def johnson_legal(states, least):
    """Judge that at least least states were read, every one in the count and each the successor of the one before."""
    states = [int(state) for state in states]
    if len(states) < least:
        return False
    if any(state not in SUCCESSOR for state in states):
        return False
    return all(SUCCESSOR[now] == after for now, after in zip(states[:-1], states[1:]))


def clock_follows(input_rises, t, v, vdd, start, stop, least):
    """Judge that the clock output v has one period for each input cycle, with full swing and a duty inside the limits.

    Return (ok, duty in percent, ratios).
    """
    time, value = measure.as_vector(t, "time", least=2), measure.as_vector(v, "clock", least=2)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no samples of the clock in [{start:g}, {stop:g}]")
    inputs = measure.as_vector(input_rises, "input edges", least=2)
    rises = measure.crossings(time, value, vdd / 2, "rise")
    rises = rises[(rises >= max(start, inputs[0])) & (rises <= min(stop, inputs[-1]))]
    if rises.size < least + 1:
        return False, float("nan"), np.empty(0)
    ratios = division_ratios(inputs, rises)
    duty = measure.duty_pct(time, value, vdd / 2, rises[0], rises[-1])
    swing = value[inside].min() <= FULL_SWING * vdd and value[inside].max() >= (1 - FULL_SWING) * vdd
    ok = bool(swing and np.all(np.abs(ratios - 1) <= RATIO_TOLERANCE) and DUTY_MIN <= duty <= DUTY_MAX)
    return ok, duty, ratios


def sel_levels(ratio):
    """Return the n_sel bits of a ratio, as the register block sets them."""
    if ratio not in SEL_RANGE:
        raise FastError(f"ratio {ratio} is outside {SEL_RANGE[0]} to {SEL_RANGE[-1]}")
    return [((ratio - 16) >> bit) & 1 for bit in range(4)]


class Plan:
    """Times of the run: one ring start, then for each control voltage every ratio after its own reset."""

    def __init__(self, volts, bounds, start=STARTUP):
        self.volts = list(volts)
        self.start = start
        self.windows = []
        time = start - RESET
        for point, (vctrl, bound) in enumerate(zip(self.volts, bounds)):
            for ratio in RATIOS:
                settle = max(RESET, ringtable.SETTLE_VCTRL) if point and ratio == RATIOS[0] else RESET
                release = time + settle
                stop = release + ((PERIODS + 1) * ratio + LEAD_CYCLES) * bound
                self.windows.append({"vctrl": vctrl, "ratio": ratio, "reset": time, "change": time + RESET / 2,
                                     "release": release, "stop": stop})
                time = stop
        self.stop = time

    def sources(self, vdd):
        """PWL sources of the reset, the n_sel bits and the control voltage."""
        def pwl(pairs):
            return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs) + ")"

        edge = ringtable.EDGE
        reset = [(0.0, vdd)]
        for window in self.windows:
            reset += [(window["release"], vdd), (window["release"] + edge, 0.0),
                      (window["stop"], 0.0), (window["stop"] + edge, vdd)]
        lines = ["vrst rst_src 0 " + pwl(reset)]
        for bit in range(4):
            pairs = [(0.0, vdd * sel_levels(self.windows[0]["ratio"])[bit])]
            for before, after in zip(self.windows[:-1], self.windows[1:]):
                old, new = sel_levels(before["ratio"])[bit], sel_levels(after["ratio"])[bit]
                if old != new:
                    pairs += [(after["change"], vdd * old), (after["change"] + edge, vdd * new)]
            lines.append(f"vsel{bit} n_sel{bit} 0 " + pwl(pairs))
        control = [(0.0, self.volts[0])]
        for before, after in zip(self.windows[:-1], self.windows[1:]):
            if after["vctrl"] != before["vctrl"]:
                control += [(after["reset"], before["vctrl"]), (after["reset"] + edge, after["vctrl"])]
        lines.append("vctl vctrl 0 " + pwl(control))
        return lines


def pin_loads(env, name="fast_pins"):
    """Measure the input capacitance of fb's, ph's and div8's neighbours while their pins toggle.

    fb carries the detector, the phase window and the slip counter's first flop, each ph a phase
    sampler's data pin and div8 the wrap counter's first flop, with the reference held low. Each
    pin is driven by its own pulse source, and the charge it takes on the rising edges over the swing
    is its capacitance. The fast run puts these on its nodes, because the detector, the window and
    the flops as transistors tripled its CPU time.
    """
    vdd = env["vdd"]
    period, cycles, start = 1e-9, 3, 0.5e-9
    pulse = f"pulse(0 {vdd} {start:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})"
    lines = [spice.preamble(env, "detector, phase window and logic pin loads", options=ringtable.OPTIONS),
             f"vddd vddd 0 {vdd}",
             "vref ref_src 0 0",
             "xrefbuf ref_clk ref_src vddd 0 sg13g2_buf_4",
             f"vfb fb 0 {pulse}", f"vph ph 0 {pulse}", f"vdiv div8 0 {pulse}",
             "xpfd ref_clk fb up upb dn dnb vddd 0 pfd",
             "xphwin ref_clk fb up dn err1 err2 vddd 0 phwin",
             "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f", "cw_dnb dnb 0 3f",
             "xfbcount fbq fb fbqn vddd vddd 0 sg13g2_dfrbpq_1", "xfbinv fbqn fbq vddd 0 sg13g2_inv_1",
             "xsample phq ref_clk ph vddd vddd 0 sg13g2_dfrbpq_1",
             "xwrap wrapq div8 wrapqn vddd vddd 0 sg13g2_dfrbpq_1", "xwrapinv wrapqn wrapq vddd 0 sg13g2_inv_1",

             # Start the detector cleared, which the operating point does not find alone
             ".ic v(xpfd.rst)=0 v(xpfd.up_state)=0 v(xpfd.dn_state)=0",
             ".control", "set num_threads=1",
             f"tran 20p {start + cycles * period:.4e} 0 20p"]
    for pin in ("fb", "ph", "div"):
        lines += [f"let q{pin} = -i(v{pin}) * (i(v{pin}) lt 0)",
                  f"meas tran c{pin} integ q{pin} from={start:.4e} to={start + cycles * period:.4e}"]
    lines += ["echo pin_loads $&cfb $&cph $&cdiv", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", env["dir"], name)
    found = re.findall(r"(?m)^pin_loads (\S+) (\S+) (\S+)\s*$", log)
    if not found:
        raise FastError(f"the pin load run printed no charges; see {name}.log")
    loads = dict(zip(("fb", "ph", "div8"), (float(value) / (cycles * vdd) for value in found[-1])))
    if not all(0.5e-15 < load < 50e-15 for load in loads.values()):
        raise FastError("pin loads " + ", ".join(f"{pin} {load:g} F" for pin, load in loads.items())
                        + " are not plausible")
    return loads


def deck(env, plan, loads, name, state=None):
    """The ring fixture with the divider and prescaler on the driver's taps and their neighbours' loads, resumed
    from a started ring's state."""
    vdd = env["vdd"]

    # Taps carry their macro wire alone, with the real blocks on them
    lines = [ringtable.fixture(env, f"twin ring at band {BAND} with its dividers, {name}", (0.0, 0.0))]
    lines += [f"v{code} {code} 0 0" for code in ringtable.CODES]
    lines += plan.sources(vdd)
    lines += [
        # Divider with its reset from a logic buffer
        "xrstbuf mmd_rst rst_src vddd 0 sg13g2_buf_1",
        "xmmd mmd_tap n_sel0 n_sel1 n_sel2 n_sel3 mmd_rst fb vddd 0 mmd",
        "xdiv mon_tap ph0 ph1 ph2 ph3 div8 vddd 0 div8",

        # Detector, phase window and slip counter on fb, with the macro's wire and the wire to the logic
        f"cl_fb fb 0 {loads['fb'] + WIRE_FB + WIRE_LOGIC:.4g}",

        # Wrap counter on div8 and phase samplers on ph
        f"cl_div8 div8 0 {loads['div8'] + WIRE_LOGIC:.4g}",
    ]
    lines += [f"cl_ph{bit} ph{bit} 0 {loads['ph'] + WIRE_LOGIC:.4g}" for bit in range(4)]

    # Start the prescaler at count zero, as the loop deck does, because the held ring leaves its
    # dynamic nodes on leakage alone
    held = [f"v(xdiv.x{k})=0 v(xdiv.y{k})=0 v(xdiv.v{k})={vdd}" for k in range(4)]
    lines.append(".ic " + " ".join(held) + f" v(xdiv.s0)={vdd}")
    if state is not None:
        lines.append(f".include {state}")

    step = f"{ringtable.STEP:.4e}"
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(f"v({wave})" for wave in WAVES),
              f"tran {step} {plan.stop:.6e} 0 {step}",
              f"wrdata {name}.dat " + " ".join(f"v({wave})" for wave in WAVES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(env, plan, t, waves, report=print):
    """Judge the divider at each ratio, the prescaler and the driver over the run, and return the findings."""
    vdd = env["vdd"]
    ring, vring = waves["ring"], waves["vring"]
    found = {"points": {}, "mmd": [], "div8_ok": True, "drv_ok": True}

    # Ring edges at the middle of its own swing after the start
    late = t >= plan.start
    if not np.any(late):
        raise measure.MeasureError("the record ends before the ring has started")
    level = (ring[late].max() + ring[late].min()) / 2
    if ring[late].max() - ring[late].min() < vdd / 4:
        raise FastError(f"the ring is not running at band {BAND}")
    ring_rises = measure.crossings(t, ring, level, "rise")

    # Ring frequency and header drop over each control voltage's windows
    for vctrl in plan.volts:
        ours = [window for window in plan.windows if window["vctrl"] == vctrl]
        start, stop = ours[0]["release"], ours[-1]["stop"]
        span = (t >= start) & (t <= stop)
        found["points"][vctrl] = {"f_hz": measure.frequency(t, ring, level, start, stop),
                                  "header_v": float(vdd - np.mean(vring[span]))}
        report(f"band {BAND} at {vctrl:.4f} V: ring {found['points'][vctrl]['f_hz'] / 1e6:.2f} MHz, "
               f"header drop {found['points'][vctrl]['header_v']:.4f} V")

    # Divider: every ratio after its own release
    fb_rises = measure.crossings(t, waves["fb"], vdd / 2, "rise", hysteresis=0.05 * vdd)
    for window in plan.windows:
        edges = fb_rises[(fb_rises > window["release"]) & (fb_rises <= window["stop"])]
        ok, ratios = divides_by(ring_rises, edges, window["ratio"], PERIODS)
        found["mmd"].append((window["vctrl"], window["ratio"], ok))
        text = ", ".join(f"{ratio:.3f}" for ratio in ratios) if ratios.size else f"only {edges.size} fb edges"
        report(f"mmd at {window['vctrl']:.4f} V, N = {window['ratio']}: {'divides' if ok else 'FAILS'} ({text})")

    # Prescaler: the phases before each clock edge, and div8 against the ring
    start, stop = plan.start, plan.stop
    clocks = measure.crossings(t, waves["mon_tap"], vdd / 2, "rise")
    clocks = clocks[(clocks >= start) & (clocks <= stop)]
    states = johnson_states(clocks - SAMPLE_GUARD, [(t, waves[f"ph{bit}"]) for bit in range(4)], vdd / 2)
    legal = johnson_legal(states, least=2 * PRESCALE)
    div8_rises = measure.crossings(t, waves["div8"], vdd / 2, "rise")
    div8_rises = div8_rises[(div8_rises >= start) & (div8_rises <= min(stop, ring_rises[-1]))]
    periods = max(div8_rises.size - 1, 1)
    whole, ratios = divides_by(ring_rises, div8_rises, PRESCALE, periods)
    found["div8_ok"] = bool(legal and whole and periods >= 2)
    bad = [f"{state:04b}" for state in states if state not in SUCCESSOR]
    report(f"div8: {clocks.size} clock edges, states {'legal' if legal else 'ILLEGAL'}"
           + (f" ({len(bad)} off the count, first {bad[0]})" if bad else "")
           + f", {ratios.size} periods of {ratios.min() if ratios.size else float('nan'):.3f} to "
           f"{ratios.max() if ratios.size else float('nan'):.3f} ring cycles")

    # Driver: clk_out against the ring at each control voltage
    duties = []
    for vctrl in plan.volts:
        ours = [window for window in plan.windows if window["vctrl"] == vctrl]
        ok, duty, ratios = clock_follows(ring_rises, t, waves["clk_out"], vdd, ours[0]["release"], ours[-1]["stop"],
                                         least=4 * PRESCALE)
        duties.append(duty)
        found["drv_ok"] = found["drv_ok"] and ok
        report(f"clk_out at {vctrl:.4f} V: {'follows' if ok else 'FAILS'}, duty {duty:.2f} %, "
               f"{ratios.size} periods of {ratios.min() if ratios.size else float('nan'):.3f} to "
               f"{ratios.max() if ratios.size else float('nan'):.3f} ring cycles")
    found["duty_pct"] = duties
    found["mmd_ok"] = all(ok for _, _, ok in found["mmd"])
    return found


def bounds(grid_periods, volts):
    """Bound the period at each control voltage by the nearest measured point at or above it."""
    measured = sorted(grid_periods)
    found = []
    for vctrl in volts:
        above = [volt for volt in measured if volt >= vctrl - 1e-9]
        if not above:
            raise FastError(f"no measured point of band {BAND} at or above {vctrl:.4f} V bounds its period")
        found.append(BOUND_MARGIN * grid_periods[above[0]])
    return found


def run(env, volts, grid_periods, name="fast", report=print, start=None):
    """Resume the started ring at band 0 with its neighbours at each control voltage and return the findings."""
    folder = Path(env["dir"])
    if start is None:
        raise FastError("no full start of the ring to resume from")
    plan = Plan(volts, bounds(grid_periods, volts))
    loads = pin_loads(env)
    report("pin loads " + ", ".join(f"{pin} {load * 1e15:.2f} fF" for pin, load in loads.items()))
    spice.run(deck(env, plan, loads, name, start.state), folder, name)
    t, waves = spice.read_wrdata(folder / f"{name}.dat", list(NAMES))
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, waves = t[keep], {key: wave[keep] for key, wave in waves.items()}
    found = judge(env, plan, t, waves, report)
    cpu = [re.findall(r"(?m)^deck CPU time (\S+) s", (folder / f"{log}.log").read_text()) for log in (name, "fast_pins")]
    if not all(cpu):
        raise FastError(f"{name}.log or fast_pins.log holds no CPU time")
    found["cpu_s"] = sum(float(times[-1]) for times in cpu)
    return found
