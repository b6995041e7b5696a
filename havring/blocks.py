"""Block tables for the loop model"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from havring import measure, ringtable, spice

F_REF = 50e6
N_VALUES = (16, 17, 18, 19, 20)
N_LOOP = 20
END_TEMPS = (-40.0, 125.0)
END_BANDS = (0, 16, 31)
PUMP_CODES = tuple(range(1, 64))
PUMP_VCTRL = tuple(round(0.35 + 0.025 * k, 3) for k in range(21))
PUMP_CODE_IDLE = 16
PUMP_PLATEAU = 2.5e-9
SHORT_OFFSET = 0.5e-9
PUSH_STEP = 0.02

# Supply step of the drift case, taken on the transistor ring with the header's gate filter in
SUPPLY_STEP = 0.05
STEP_EDGE = 1e-9
STEP_SETTLE = 60e-9
STEP_CYCLES = 16
STEP_AFTER = 2e-9
# The header's gate settles back over the filter's time constant, near 10 us, which a deck with the header
# alone and its drain held at the ring's rail follows to the end
FILTER_RUN = 80e-6
FILTER_STEP = 20e-9
# Up to about the reference, above which the resistor's own capacitance leaves the three-element model
FILTER_BAND = (1e4, 3e7)
V_TOP = 0.8
SOURCE_START = 1e-9
PRESCALER_CYCLES = 20
# The taps sag by 10 to 25 mV under the comparators' kickback, so the ramp starts 30 mV from its tap
VWIN_SPAN = 30e-3
VWIN_RAMP = 75e-3 / 1e-6
VWIN_TIME = 0.82e-6

# A comparator that dithers near its threshold over more than this is not given a trip point
TRIP_SPREAD = 5e-3
# The vtl comparator dithers over 7.5 mV at ff_cold, so the window comparators are allowed a wider band,
# whose width is logged; 20 mV still places the trip within 3% of the control window
COMPARATOR_SPREAD = 20e-3

# Phase window sweeps: offsets up to 4.5 ns, narrowed in steps of 900, 300, 100 and 25 ps. The last sweep
# must keep three points in each 100 ps bracket, because a flag's decision within a few ps of its
# threshold follows the cycles before it: with steps of 50 and 25 ps err1 read 25 ps early at tt. The
# reach covers err2 at ss_hot, which stayed low with fb 3 ns early. The cycle is kept long enough for the
# window's RC lines to settle, because a shorter one moved err2 by 100 ps.
PHWIN_REACH = 4.5e-9
PHWIN_STEPS = (900e-12, 300e-12, 100e-12, 25e-12)
PHWIN_PERIOD = 14e-9
PHWIN_LEAD = 5e-9
PHWIN_READ = 4.5e-9

# Johnson count of the prescaler, state = ph0 + 2 ph1 + 4 ph2 + 8 ph3
JOHNSON_NEXT = {0: 1, 1: 3, 3: 7, 7: 15, 15: 14, 14: 12, 12: 8, 8: 0}

OPTIONS = ringtable.OPTIONS
STEP = ringtable.STEP

# The comparators' slow ramp takes Gear integration, because trapezoidal steps collapsed on the bias
# block's enable node at ss_hot after 0.59 us
SLOW_OPTIONS = "method=gear rshunt=1e12"

# Gmin stepping fails on the counting divider decks and costs about 15 s before source stepping or the
# transient operating point takes over, so those decks skip it and give the same edges
COUNTING_OPTIONS = " gminsteps=0"


class BlockError(RuntimeError):
    pass


# Netlist ports

def joined_lines(text):
    """Lines of a netlist with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    """Return the port names of a subcircuit in a netlist, joining continuation lines."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BlockError(f"no subcircuit {name} in the netlist")


def instance(text, cell, label, nets):
    """Instance line of a cell with its ports joined by name; every port must be given a net.

    A net given for a port that the cell does not have is left out, so that a deck can name the
    ports of a block's next version beside those of its present one.
    """
    ports = subckt_ports(text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BlockError(f"{cell} has ports {', '.join(missing)} that the deck does not connect")
    return f"x{label} " + " ".join(nets[port] for port in ports) + f" {cell}"


# Waveform reductions

def johnson_recovery(states):
    """Return the number of steps before the sequence of states follows the 8-state count for good.

    states are the prescaler's codes sampled once an input cycle. The answer is the index of the
    first sample from which every later step is a legal Johnson step.
    """
    codes = [int(state) for state in states]
    if len(codes) < 10:
        raise BlockError(f"{len(codes)} prescaler samples, needs at least 10 to judge recovery")
    if any(not 0 <= code <= 15 for code in codes):
        raise BlockError("a prescaler sample is not a 4-bit code")
    last_bad = -1
    for index in range(len(codes) - 1):
        if JOHNSON_NEXT.get(codes[index]) != codes[index + 1]:
            last_bad = index
    if last_bad >= len(codes) - 9:
        raise BlockError("the prescaler does not hold the 8-state count over its last 8 samples")
    return last_bad + 1


def division_ratios(input_rises, output_rises):
    """Return the count of input rising edges between successive output rising edges."""
    inputs = measure.as_vector(input_rises, "input edges", least=2, error=BlockError)
    outputs = measure.as_vector(output_rises, "output edges", least=2, error=BlockError)
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise BlockError("edge times are not increasing")
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise BlockError("the output edges are not covered by input edges")

    # Each output edge follows the input edge that launched it
    launched = np.searchsorted(inputs, outputs, side="right") - 1
    return [int(count) for count in np.diff(launched)]


def launch_delays(input_rises, output_rises):
    """Return each output rise's delay from the latest input rise before it."""
    inputs = measure.as_vector(input_rises, "input edges", least=1, error=BlockError)
    outputs = measure.as_vector(output_rises, "output edges", least=1, error=BlockError)
    launched = np.searchsorted(inputs, outputs, side="right") - 1
    if np.any(launched < 0):
        raise BlockError("an output edge comes before every input edge")
    return outputs - inputs[launched]


def fit_filter(freqs, impedance):
    """Fit R, C1 and C2 of the series R-C1 branch beside C2 to the impedance at the control node.

    The admittance Y = G + jwC2 + jwC1/(1 + jwRC1) is linear in a = RC1, G, e = C1 + C2 + G a and
    c = a C2 once multiplied by (1 + jwa). G takes up the pump's and the bias path's conductance.
    Returns (R, C1, C2, worst relative misfit of |Z|).
    """
    omega = 2 * np.pi * measure.as_vector(freqs, "frequencies", least=6, error=BlockError)
    z = np.asarray(impedance, dtype=complex)
    if z.shape != omega.shape or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise BlockError("the impedance does not match the frequencies or is not finite")
    y = 1 / z

    # Solve Y = -jwaY + G + jwe - w^2 c in least squares, each row scaled by |Y|
    rows = np.column_stack([-1j * omega * y, np.ones_like(y), 1j * omega, -omega ** 2 + 0j])
    scale = 1 / np.abs(y)
    matrix = rows * scale[:, None]
    target = y * scale
    stacked = np.vstack([matrix.real, matrix.imag])
    norms = np.linalg.norm(stacked, axis=0)
    solution, *_ = np.linalg.lstsq(stacked / norms, np.concatenate([target.real, target.imag]), rcond=None)
    a, g, e, c = solution / norms
    if a <= 0 or c <= 0:
        raise BlockError(f"the filter fit gave RC1 {a:g} s and RC1C2 {c:g}, which are not positive")
    c2 = c / a
    c1 = e - g * a - c2
    if c1 <= 0:
        raise BlockError(f"the filter fit gave C1 {c1:g} F")
    r = a / c1

    model = 1 / (g + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1))
    misfit = float(np.max(np.abs(np.abs(model) / np.abs(z) - 1)))
    return float(r), float(c1), float(c2), misfit


def trip_point(levels, decisions, spread=TRIP_SPREAD):
    """Return the level midway between the first sample that decides 1 and the last that decides 0.

    decisions are the comparator's outputs (0 or 1) at samples taken while the level ramps one way,
    starting at 0 and ending at 1. A comparator may dither near its threshold, but the first 1 and
    the last 0 must lie within spread of each other.
    """
    values = measure.as_vector(levels, "levels", least=2, error=BlockError)
    states = measure.as_vector(decisions, "decisions", least=2, error=BlockError)
    if values.size != states.size:
        raise BlockError(f"{values.size} levels against {states.size} decisions")
    if np.any((states != 0) & (states != 1)):
        raise BlockError("a decision is not 0 or 1")
    if states[0] != 0 or states[-1] != 1:
        raise BlockError(f"the decisions run from {states[0]:.0f} to {states[-1]:.0f}, not from 0 to 1")
    first_one = values[np.flatnonzero(states == 1)[0]]
    last_zero = values[np.flatnonzero(states == 0)[-1]]
    if abs(last_zero - first_one) > spread:
        raise BlockError(f"the decisions dither over {abs(last_zero - first_one):g} between "
                         f"{min(first_one, last_zero):g} and {max(first_one, last_zero):g}")
    return float((first_one + last_zero) / 2)


def charge_delay(t, current, edge, plateau):
    """Return when a step to the current's plateau, starting after edge, would deliver the same charge.

    The step is taken from the mean current over 1 ns before edge to its mean over the last nanosecond
    of the plateau window after edge, so the pump's switching spikes count by their charge alone.
    """
    time = measure.as_vector(t, "time", least=2, error=BlockError)
    wave = measure.as_vector(current, "current", least=2, error=BlockError)
    if wave.size != time.size:
        raise BlockError(f"{wave.size} current samples against {time.size} time points")
    end = edge + plateau
    before = (time >= edge - 1e-9) & (time < edge)
    late = (time >= end - 1e-9) & (time <= end)
    if not np.any(before) or not np.any(late) or end > time[-1]:
        raise BlockError(f"the record does not cover 1 ns before and {plateau * 1e9:.1f} ns after {edge:g} s")
    base = float(np.mean(wave[before]))
    step = float(np.mean(wave[late])) - base
    if abs(step) < 1e-9:
        raise BlockError(f"the current steps by {step:g} A after {edge:g} s")

    # Integrate the change from the edge to the end of the window
    inside = (time > edge) & (time < end)
    x = np.concatenate([[edge], time[inside], [end]])
    y = np.interp(x, time, wave) - base
    charge = float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))
    return plateau - charge / step


# Deck helpers

def cpu_seconds():
    return time.process_time() + sum(os.times()[2:4])


def logic_source(name, node, level_pairs, vdd, supply="vbench", cell="sg13g2_buf_1"):
    """A logic signal through a standard-cell buffer, from (time, level) pairs with 50 ps edges."""
    pairs = [(0.0, level_pairs[0][1])]
    for when, level in level_pairs[1:]:
        pairs += [(when, pairs[-1][1]), (when + 50e-12, level)]
    wave = " ".join(f"{t:.6e} {vdd * v:.4g}" for t, v in pairs)
    return [f"v{name} {node}_src 0 pwl({wave})", f"x{name}buf {node} {node}_src {supply} 0 {cell}"]


def read_table(folder, name, columns):
    t, waves = spice.read_wrdata(Path(folder) / f"{name}.dat", columns)
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], {key: wave[keep] for key, wave in waves.items()}


def netlist_text(env):
    return Path(env["netlist"]).read_text()


# Ring

def tap_grid(taps, log):
    """The table's control voltages, the bias taps rounded to 0.1 mV, which must rise from vlo to vhi."""
    grid = [round(taps[name], 4) for name in ringtable.TAPS]
    if np.any(np.diff(grid) <= 0):
        raise BlockError("the bias taps are not in order: " + ", ".join(f"{v:.4f}" for v in grid))
    log("bias taps " + ", ".join(f"{name} {value:.4f} V" for name, value in taps.items()))
    return grid


def corner_ring_table(env, log):
    """Every band at the taps at the corner's own temperature, run exactly as ring_tables runs it."""
    corner = ringtable.RingTable(env, "ring", v_top=V_TOP)
    grid = tap_grid(corner.taps, log)
    found = corner.measure([(band, v) for band in range(ringtable.BANDS) for v in grid], tap_delays=True)[0]
    ring = {"temps": [env["temp"]], "vctrl": grid, "bands": [list(range(ringtable.BANDS))],
            "period_s": [[[found[(band, v)] for v in grid] for band in range(ringtable.BANDS)]]}
    return ring, {name: corner.taps[name] for name in ringtable.TAPS}


def ring_tables(env, log):
    """Ring periods at the corner and at the ends of the temperature range, the taps, pushing and tap delay."""
    corner = ringtable.RingTable(env, "ring", v_top=V_TOP)
    taps = corner.taps
    grid = tap_grid(taps, log)

    temps = [env["temp"]] + [temp for temp in END_TEMPS if temp != env["temp"]]
    band_lists = [list(range(ringtable.BANDS))] + [list(END_BANDS) for _ in temps[1:]]
    periods = []
    tables = {env["temp"]: corner}

    # Each other temperature starts its own ring inside its own thread
    def measured(temp, bands):
        points = [(band, v) for band in bands for v in grid]

        # Keep the driver's tap delays at the corner's own temperature
        if temp in tables:
            return lambda: tables[temp].measure(points, tap_delays=True)[0]

        def other():
            tables[temp] = ringtable.RingTable(env, f"ring_{temp:g}C", temp=temp, v_top=V_TOP, like=corner)
            return tables[temp].measure(points)
        return other

    # Measure the three temperatures side by side
    found_by_temp = spice.parallel([measured(temp, bands) for temp, bands in zip(temps, band_lists)])
    for temp, bands, found in zip(temps, band_lists, found_by_temp):
        periods.append([[found[(band, v)] for v in grid] for band in bands])
        log(f"ring at {temp:g} C: band 0 at vmid {1e-6 / found[(0, grid[2])]:.1f} MHz, "
            f"band {bands[-1]} at vmid {1e-6 / found[(bands[-1], grid[2])]:.1f} MHz")
    ring = {"temps": temps, "vctrl": grid, "bands": band_lists, "period_s": periods}

    # Push the supply at the band nearest the loop's 1.0 GHz, against that point of the corner's table
    middle = [row[2] for row in periods[0]]
    band = int(np.argmin([abs(1 / p - N_LOOP * F_REF) for p in middle]))
    point = (band, grid[2])
    table = tables[env["temp"]]
    delays = table.tap_delays[(table.name, *point)]
    def push(sign):
        vdda = env["vdd"] * (1 + sign * PUSH_STEP)
        return lambda: table.measure([point], name=f"push_{'up' if sign > 0 else 'down'}", vdda=vdda)[point]

    pushed = dict(zip((-1, 1), spice.parallel([push(-1), push(1)])))
    pushing = (1 / pushed[1] - 1 / pushed[-1]) * middle[band] / (2 * PUSH_STEP * env["vdd"])
    log(f"supply pushing at band {band}, vmid: {pushing:+.4f} per volt; driver taps {delays * 1e12:.1f} ps")

    # Resume at the start's own point, and log vhdr's move and the drift over the resumed windows
    resumed, _ = corner.start.check()
    moves = {key: move for item in tables.values() for key, move in item.moves.items()}
    worst_move = max(moves, key=lambda key: abs(moves[key]["vhdr_v"]))
    worst_drift = max(moves, key=lambda key: abs(moves[key]["drift"]))
    log(f"resumed at the start's point: {resumed * 100:+.5f}% from the start's period; over the corner's windows "
        f"vhdr moved up to {moves[worst_move]['vhdr_v'] * 1e3:+.3f} mV from its start ({worst_move[0]}, band "
        f"{worst_move[1]}) and the period drifted up to {moves[worst_drift]['drift'] * 1e6:+.0f} ppm ({worst_drift[0]}, "
        f"band {worst_drift[1]})")
    step = supply_step(env, table, point, pushing, log)

    starts = [start for item in tables.values() for start in item.starts.values()]
    log("full starts: " + ", ".join(f"{start.name} {start.cpu_s:.1f} s" for start in starts) + " of CPU")
    resume = {"resume_error_pct": resumed * 100, "start_cpu_s": sum(start.cpu_s for start in starts),
              "step_up_pct_per_v": step["up_per_v"] * 100, "step_down_pct_per_v": step["down_per_v"] * 100,
              "step_settle_us": step["settle_s"] * 1e6}

    fastest = 1 / min(row[0] for row in periods[0])
    return (ring, {name: taps[name] for name in ringtable.TAPS}, pushing, delays, fastest, table.loads, resume,
            step)


# Filter

def step_deck(env, table, point, level, name):
    """The corner's ring resumed at one point with vdda stepped to level times the corner's supply, and its
    frequency before and after the step over STEP_CYCLES cycles each."""
    vdd = env["vdd"]
    start = table.start
    period = table.expected(*point)
    before = (STEP_SETTLE, STEP_SETTLE + (STEP_CYCLES + 1) * period)
    when = before[1] + STEP_EDGE
    after = (when + STEP_EDGE + STEP_AFTER, when + STEP_EDGE + STEP_AFTER + (STEP_CYCLES + 1) * period)
    supply = f"pwl(0 {vdd:g} {when:.6e} {vdd:g} {when + STEP_EDGE:.6e} {vdd * level:.6g})"
    lines = [ringtable.fixture(env, f"twin ring supply step {name}", table.loads, vdd, table.netlist,
                               start.header, supply)]
    lines += ringtable.point_sources(*point, vdd)
    lines += [f".include {start.state}",
              ".control", "set num_threads=1", "set wr_singlescale", "save v(ring_out)",
              f"tran {STEP:.4e} {after[1]:.6e} 0 {STEP:.4e}",
              f"wrdata {name}.dat v(ring_out)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", table.folder, name)
    t, waves = spice.read_wrdata(table.folder / f"{name}.dat", ["out"])
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, out = t[keep], waves["out"][keep]
    level_v = (out.max() + out.min()) / 2
    return measure.frequency(t, out, level_v, *before), measure.frequency(t, out, level_v, *after)


def filter_settling(env, rail, level, log):
    """Time constant of the header's current after a supply step, from the bias block and one header with its
    drain held at the ring's rail."""
    vdd = env["vdd"]
    name = f"filter_step_{'up' if level > 1 else 'down'}"
    when = 1e-6
    supply = f"pwl(0 {vdd:g} {when:.6e} {vdd:g} {when + STEP_EDGE:.6e} {vdd * level:.6g})"
    lines = [spice.preamble(env, "header current after a supply step", options=OPTIONS),
             f"vdda vdda 0 {supply}", f"vbench vbench 0 {vdd}",
             "xbias vdda 0 vbench vbench ibp ibn vhdr vlo vtl vmid vth vhi bias",
             f"cibp ibp vdda {ringtable.C_IBP:.4g}", f"cibn ibn 0 {ringtable.C_IBN:.4g}",
             f"xheader drain vhdr vdda vdda {ringtable.header_device()}",
             f"vhold held 0 {rail:.6f}", "vsense drain held 0",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {FILTER_STEP:.4e} {when + FILTER_RUN:.6e} 0 {FILTER_STEP:.4e}",
             f"wrdata {name}.dat i(vsense)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], name)
    t, waves = spice.read_wrdata(env["dir"] / f"{name}.dat", ["i"])
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, current = t[keep], np.abs(waves["i"][keep])
    later = t >= when + STEP_EDGE + STEP_AFTER
    settled = float(np.mean(current[t >= t[-1] - 2e-6]))
    excess = current[later] - settled
    if abs(excess[0]) < 1e-6 * settled:
        raise BlockError(f"{name}: the header's current did not move with the supply")
    crossed = np.nonzero(np.abs(excess) <= abs(excess[0]) / np.e)[0]
    if crossed.size == 0 or t[later][-1] - t[later][crossed[0]] < 3 * (t[later][crossed[0]] - t[later][0]):
        raise BlockError(f"{name}: the header's current has not settled {FILTER_RUN * 1e6:g} us after the step")
    settle = float(t[later][crossed[0]] - t[later][0])
    log(f"header after a {100 * (level - 1):+.0f}% supply step: {100 * excess[0] / settled:+.3f}% at first, "
        f"settling over {settle * 1e6:.2f} us")
    return settle


def supply_step(env, table, point, pushing, log):
    """The ring's own pushing right after a SUPPLY_STEP step each way, at the loop's band and vmid, against an
    unstepped run in the same windows, and the time over which it decays to the DC rate."""
    key = (table.name, point[0], round(float(point[1]), 6))
    if key not in table.headroom:
        raise BlockError(f"no rail of the corner's ring at band {point[0]}, {point[1]:.4f} V")
    rail = env["vdd"] - table.headroom[key]
    levels = {"flat": 1.0, "up": 1 + SUPPLY_STEP, "down": 1 - SUPPLY_STEP}
    runs = spice.parallel([lambda name=name, level=level: step_deck(env, table, point, level, f"step_{name}")
                           for name, level in levels.items()]
                          + [lambda: filter_settling(env, rail, levels["up"], log)])
    found = dict(zip(levels, runs[:3]))
    flat_before, flat_after = found["flat"]
    step = {}
    for name in ("up", "down"):
        before, after = found[name]
        jump = (after / before) / (flat_after / flat_before) - 1
        step[f"{name}_per_v"] = jump / ((levels[name] - 1) * env["vdd"])
        log(f"supply step {name}: the ring jumps {100 * jump:+.3f}% ({100 * step[f'{name}_per_v']:+.1f} %/V) "
            f"against {100 * pushing:+.1f} %/V at DC; unstepped drift {1e6 * (flat_after / flat_before - 1):+.0f} ppm")
    step["settle_s"] = runs[3]
    return step


def filter_fit(env, log):
    """Fit R, C1 and C2 from the impedance at vctrl with the pump, ring and comparators attached."""
    vdd = env["vdd"]
    text = netlist_text(env)
    nets = {"vctrl": "vctrl", "vc1": "vc1", "preset": "0", "preset_sel0": "0", "preset_sel1": "0",
            "vlo": "vlo", "vmid": "vmid", "vhi": "vhi", "vdda": "vdda", "vssa": "0"}
    watched = "vc1" if "vc1" in subckt_ports(text, "lpf") else "vctrl"
    lines = [spice.preamble(env, "filter impedance", options=OPTIONS),
             f"vdda vdda 0 {vdd}",
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             instance(text, "lpf", "lpf", nets),
             pump_instance(text, 16, "0", "0", "vdda", vdd),
             "xring vctrl 0 0 0 0 0 0 0 0 0 0 0 vhdr ring_out vdda 0 twinring",
             instance(text, "vwin", "vwin", {"vc1": watched, "vctrl": watched, "vtl": "vtl", "vth": "vth",
                                              "ref": "0", "vc_high": "vc_high", "vc_low": "vc_low",
                                              "vdda": "vdda", "vssa": "0"}),
             # Hold the operating point at vmid through 10 Mohm, which the fit takes as conductance
             "rhold vctrl vmid 10meg",
             "iac 0 vctrl dc 0 ac 1",
             ".control", "set num_threads=1",
             f"ac dec 10 {FILTER_BAND[0]:g} {FILTER_BAND[1]:g}",
             "set wr_singlescale",
             "wrdata filter.dat real(v(vctrl)) imag(v(vctrl))",
             ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "filter")
    table = np.loadtxt(env["dir"] / "filter.dat", ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 20:
        raise BlockError("the filter run wrote no impedance table")
    freqs, z = table[:, 0], table[:, 1] + 1j * table[:, 2]
    r, c1, c2, misfit = fit_filter(freqs, z)
    if misfit > 0.03:
        raise BlockError(f"the filter fit misses |Z| by {misfit * 100:.1f}%")
    log(f"filter R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, misfit {misfit * 100:.2f}%")
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2}


# Pump

def pump_instance(text, code, faster, slower, enable, vdd):
    """The pump on vctrl with its trim bits on sources named vtrim0 to vtrim5."""
    nets = {"faster": faster, "slower": slower, "pump_en": enable, "ibp": "ibp", "ibn": "ibn", "out": "vctrl",
            "vdda": "vdda", "vssa": "0"}
    nets |= {f"icp_trim{k}": f"trim{k}" for k in range(6)}
    lines = [instance(text, "cp", "cp", nets)]
    lines += [f"vtrim{k} trim{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(6)]
    return "\n".join(lines)


def trim_decoder(vdd):
    """Trim bits trim0 to trim5 decoded from the voltage on node code, so that one .dc can step the code."""
    lines = ["vcode code 0 0"]
    for k in range(6):
        # Read the code 0.01 above its value, because a sweep can land a hair below a whole code
        low, high = 2 ** k, 2 ** (k + 1)
        lines.append(f"btrim{k} trim{k} 0 v = {vdd}*(floor(v(code)/{low}+0.01) - 2*floor(v(code)/{high}+0.01))")
    return lines


def code_sweep(codes, volts):
    """The .dc line that steps vctl over volts inside each code from the first to the last of codes."""
    step = volts[1] - volts[0]
    return f"dc vctl {volts[0]} {volts[-1] + step / 2:.4f} {step:.4f} vcode {codes[0]} {codes[-1] + 0.5} 1"


def sweep_rows(table, codes, volts, name):
    """Split a code and vctrl sweep, as wrdata writes it, into one row of values for each code.

    table holds vctrl in its first column and one or more values beside it, the vctrl sweep
    repeated once for each code from the first to the last of codes. Returns an array of
    (code, vctrl, value) for the codes asked.
    """
    table = np.asarray(table, dtype=float)
    span = list(range(codes[0], codes[-1] + 1))
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise BlockError(f"the codes of {name} are not ascending")
    if table.ndim != 2 or table.shape[0] != len(span) * len(volts) or table.shape[1] < 2:
        raise BlockError(f"{name} has {table.shape[0] if table.ndim == 2 else 0} rows, expected "
                         f"{len(volts)} vctrl points for each of {len(span)} codes")
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{name} holds a value that is not finite")
    grid = table.reshape(len(span), len(volts), table.shape[1])
    if not np.allclose(grid[:, :, 0], np.broadcast_to(volts, grid.shape[:2]), atol=1e-4):
        raise BlockError(f"{name} does not hold the vctrl sweep at every code")
    return grid[[span.index(code) for code in codes], :, 1:]


def pump_currents(env, log, codes=PUMP_CODES):
    """DC currents of the pump into the control node against code and vctrl, with the filter and loads on it.

    codes must ascend. The sweep steps every code from the first to the last, so a few neighbouring
    codes cost little more than one.
    """
    vdd = env["vdd"]
    codes = [int(code) for code in codes]
    text = netlist_text(env)
    watched = "vc1" if "vc1" in subckt_ports(text, "lpf") else "vctrl"
    nets = {"faster": "faster", "slower": "slower", "pump_en": "vdda", "ibp": "ibp", "ibn": "ibn", "out": "vctrl",
            "vdda": "vdda", "vssa": "0"} | {f"icp_trim{k}": f"trim{k}" for k in range(6)}
    lines = [spice.preamble(env, "pump currents", options=OPTIONS),
             f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}",
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             "vfast fast_src 0 0", "xfastbuf faster fast_src vbench 0 sg13g2_buf_4",
             "vslow slow_src 0 0", "xslowbuf slower slow_src vbench 0 sg13g2_buf_4",
             instance(text, "cp", "cp", nets), *trim_decoder(vdd),
             "vctl vctrl 0 0.575",
             instance(text, "lpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "preset": "0", "preset_sel0": "0",
                                           "preset_sel1": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi",
                                           "vdda": "vdda", "vssa": "0"}),
             "xring vctrl 0 0 0 0 0 0 0 0 0 0 0 vhdr ring_out vdda 0 twinring",
             instance(text, "vwin", "vwin", {"vc1": watched, "vctrl": watched, "vtl": "vtl", "vth": "vth",
                                              "ref": "0", "vc_high": "vc_high", "vc_low": "vc_low",
                                              "vdda": "vdda", "vssa": "0"}),
             ".control", "set num_threads=1", "set wr_singlescale"]

    # Step every code inside one .dc for each state, because a fresh operating point costs more than a sweep
    for state, (fast, slow) in (("idle", (0, 0)), ("faster", (1, 0)), ("slower", (0, 1))):
        lines += [f"alter vfast dc={vdd * fast}", f"alter vslow dc={vdd * slow}",
                  code_sweep(codes, PUMP_VCTRL), f"wrdata pump_{state}.dat i(vctl)"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "pump")

    # The source takes every current that flows into vctrl
    def current(state):
        try:
            table = np.loadtxt(env["dir"] / f"pump_{state}.dat", ndmin=2)
        except (OSError, ValueError) as error:
            raise BlockError(f"pump_{state}.dat cannot be read: {error}") from None
        return sweep_rows(table, codes, PUMP_VCTRL, f"pump_{state}.dat")[:, :, 0]

    idle = current("idle")
    faster = idle - current("faster")
    slower = current("slower") - idle
    for name, table in (("faster", faster), ("slower", slower)):
        if np.any(table <= 0):
            raise BlockError(f"the pump's {name} current is not positive at every code and vctrl")
    shown = min(range(len(codes)), key=lambda k: abs(codes[k] - PUMP_CODE_IDLE))
    leak = [float(value) for value in idle[codes.index(PUMP_CODE_IDLE) if PUMP_CODE_IDLE in codes else 0]]
    middle = PUMP_VCTRL.index(0.575)
    log(f"pump at code {codes[shown]}, 0.575 V: faster {faster[shown][middle] * 1e6:.2f} uA, "
        f"slower {slower[shown][middle] * 1e6:.2f} uA, leak {leak[middle] * 1e12:+.1f} pA")
    return {"codes": codes, "vctrl": list(PUMP_VCTRL), "i_faster_a": faster.tolist(), "i_slower_a": slower.tolist(),
            "leak_a": leak}


# Divider and detector

def has_cell(text, name):
    try:
        subckt_ports(text, name)
    except BlockError:
        return False
    return True


def divider_deck(env, n, loads, ref_edges=None, vctrl=None, options=OPTIONS):
    """The driver clocked at N times the reference, the divider released from reset, and the detector on fb.

    ref_edges places reference rising edges (through the reference buffer) for the detector runs, and
    vctrl puts the pump with its bias on the detector, its output held at that voltage.
    """
    vdd = env["vdd"]
    text = netlist_text(env)
    period = 1 / (n * F_REF)
    release = 3e-9

    # Three feedback edges, the first about 15 input cycles after the release, and room for the pump's pulses
    stop = release + (2 * n + (24 if ref_edges else 18)) * period
    c_mmd, c_div = loads
    lines = [spice.preamble(env, f"divider at N = {n}", options=options),
             f"vddd vddd 0 {vdd}", f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}",

             # Ring edges from a standard cell into the driver
             f"vin in_src 0 pulse(0 {vdd} {SOURCE_START:.4e} 30p 30p {period / 2 - 30e-12:.5e} {period:.5e})",
             "xinbuf ring_out in_src vbench 0 sg13g2_buf_2",
             "cw_ring ring_out 0 1f",
             "xdrv ring_out vddd clk_out mmd_tap mon_tap vddd 0 drv",
             "cload clk_out 0 0.5p",
             "cw_mmd mmd_tap 0 10f",
             f"cmon mon_tap 0 {10e-15 + c_div:.4g}"]
    lines += logic_source("rst", "mmd_rst", [(0, 1), (release, 0)], vdd)
    sel = {f"n_sel{k}": "vddd" if ((n - 16) >> k) & 1 else "0" for k in range(4)}
    lines += [instance(text, "mmd", "mmd", {"in": "mmd_tap", "mmd_rst": "mmd_rst", "fb": "fb", "vddd": "vddd",
                                            "vssd": "0"} | sel),
              "cw_fb fb 0 10f"]

    # Reference through the macro's input buffer
    if ref_edges:
        pairs = [(0, 0)]
        for edge in ref_edges:
            pairs += [(edge - 70e-12, 1), (edge + 4e-9, 0)]
        lines += logic_source("ref", "ref_clk", pairs, vdd, cell="sg13g2_buf_4")
    else:
        lines.append("vref ref_clk 0 0")
    lines += [instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                            "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
              "cw_ref ref_clk 0 20f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f", "cw_dnb dnb 0 3f"]
    if has_cell(text, "phwin"):
        lines += [instance(text, "phwin", "phwin", {"ref": "ref_clk", "fb": "fb", "up": "up", "dn": "dn",
                                                    "err1": "err1", "err2": "err2", "vddd": "vddd", "vssd": "0"}),
                  "cerr1 err1 0 5f", "cerr2 err2 0 5f"]
    pump = vctrl is not None
    if pump:
        lines += ["xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
                  pump_instance(text, PUMP_CODE_IDLE, "up", "dn", "vdda", vdd),
                  f"vctl vctrl 0 {vctrl:.5f}"]
    else:
        lines += ["cfaster up 0 10f", "cslower dn 0 10f"]
    saves = ["v(mmd_tap)", "v(mmd_rst)", "v(fb)"] + (["v(ref_clk)", "v(up)", "v(dn)", "i(vctl)"] if pump else [])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(saves),
              f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
              f"wrdata {{name}}.dat " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def divider_tables(env, loads, vmid, log, n_values=N_VALUES, options=OPTIONS, skip_gmin=False):
    """Ratio, delay, pulse and first edge of the divider at every N, with the detector timed at N = 20.

    The runs below N = 20 go side by side and give the latency from a source edge to fb, so the last run
    can place the reference on one feedback edge, 3 ns ahead of the next and 3 ns behind the third, with
    the pump on. With skip_gmin the runs below N = 20 first try their operating point without gmin stepping.
    """
    vdd = env["vdd"]
    if N_LOOP in n_values and n_values[-1] != N_LOOP:
        raise BlockError(f"the divider must run below N = {N_LOOP} first")
    counting = [n for n in n_values if n != N_LOOP]
    runs = spice.parallel([lambda n=n: divider_run(env, n, loads, options, skip_gmin, log) for n in counting],
                          workers=len(counting) or 1)
    if N_LOOP in n_values:
        if not runs:
            raise BlockError(f"the divider must run below N = {N_LOOP} first")
        runs.append(divider_run(env, N_LOOP, loads, options, False, log, vmid=vmid, before=runs))

    found = {"n": list(n_values), "ratio": [], "delay_s": [], "pulse_s": []}
    errors = 0
    detector = None
    for run in runs:
        errors += run["errors"]
        found["ratio"].append(run["ratio"])
        found["delay_s"].append(run["delay_s"])
        found["pulse_s"].append(run["pulse_s"])
        detector = run.get("detector", detector)
    first_edges = [run["first_edge"] for run in runs]
    if len(set(first_edges)) != 1:
        raise BlockError(f"the first feedback edge comes after {first_edges} input cycles, which differ with N")
    found["first_edge_cycles"] = first_edges[0]
    if detector is not None:
        log(f"detector: reset pulse {detector['reset_s'] * 1e12:.1f} ps, pump switching "
            f"{detector['delay_s'] * 1e12:.1f} ps after its edge")
    return found, errors, detector


def divider_run(env, n, loads, options, skip_gmin, log, vmid=None, before=None):
    """One divider run at N, and the detector's timing when before holds the runs below N = 20."""
    vdd = env["vdd"]
    name = f"divider_{n}"
    period = 1 / (n * F_REF)
    offset = 3e-9
    ref_edges = None
    if before:
        # Place the reference from the latency of the run before and the first edge of the first run
        latency = before[-1]["latency"]
        source = SOURCE_START + np.arange(4 * n + 40) * period
        launch = np.count_nonzero(source + latency[1] < latency[2]) + before[0]["first_edge"] - 1
        feedback = SOURCE_START + (launch + n * np.arange(3)) * period + latency[0]
        ref_edges = [feedback[0], feedback[1] - offset, feedback[2] + offset]
    counting = skip_gmin and not ref_edges
    deck, _ = divider_deck(env, n, loads, ref_edges=ref_edges, vctrl=vmid if ref_edges else None,
                           options=options + (COUNTING_OPTIONS if counting else ""))
    try:
        spice.run(deck.replace("{name}", name), env["dir"], name)
    except spice.SimulationError as error:
        if not counting:
            raise
        log(f"divider N = {n} stopped without gmin stepping ({error}); running it again with it")
        deck, _ = divider_deck(env, n, loads, options=options)
        spice.run(deck.replace("{name}", name), env["dir"], name)

    columns = ["tap", "rst", "fb"] + (["ref", "up", "dn", "ivctl"] if ref_edges else [])
    t, waves = read_table(env["dir"], name, columns)
    inputs = measure.crossings(t, waves["tap"], vdd / 2, "rise")
    rises = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    falls = measure.crossings(t, waves["fb"], vdd / 2, "fall")
    release = measure.crossings(t, waves["rst"], vdd / 2, "fall")
    if rises.size < 3 or release.size != 1:
        raise BlockError(f"the divider at N = {n} gave {rises.size} feedback edges, needs 3")
    ratios = division_ratios(inputs, rises)
    ratio = ratios[0]
    errors = 0
    if any(count != n for count in ratios):
        errors = 1
        ratio = max(ratios, key=lambda count: abs(count - n))
    delay = launch_delays(inputs, rises)
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    first_edge = int(np.count_nonzero((inputs > release[0]) & (inputs < rises[0])))
    log(f"divider N = {n}: ratios {ratios}, delay {np.mean(delay) * 1e12:.1f} ps, "
        f"fb high {np.mean(highs) * 1e9:.3f} ns, first edge after {first_edge} input cycles")

    # Source edge to fb, source edge to the divider's input, and the release
    launched = int(np.searchsorted(inputs, rises[0]) - 1)
    shift = inputs[0] - SOURCE_START
    if not 0 < shift < period:
        raise BlockError(f"the driver's tap follows its source by {shift * 1e12:.0f} ps, not within a period")
    found = {"ratio": int(ratio), "delay_s": float(np.mean(delay)), "pulse_s": float(np.mean(highs)),
             "first_edge": first_edge, "errors": errors,
             "latency": (rises[0] - (SOURCE_START + launched * period), shift, release[0])}
    if ref_edges:
        found["detector"] = detector_timing(t, waves, rises, vdd)
    return found


def detector_timing(t, waves, fbs, vdd):
    """Reset pulse at coincident edges, and the delay from an edge to the pump's charge-equivalent step."""
    refs = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    if refs.size != 3:
        raise BlockError(f"the detector run has {refs.size} reference edges, expected 3")
    if abs(refs[0] - fbs[0]) > 100e-12:
        raise BlockError(f"the coincident edges are {(refs[0] - fbs[0]) * 1e12:.0f} ps apart")

    # The later of the two pulses at coincidence lasts exactly the reset
    widths = {}
    for label in ("up", "dn"):
        rise = measure.crossings(t, waves[label], vdd / 2, "rise")
        fall = measure.crossings(t, waves[label], vdd / 2, "fall")
        first = rise[(rise > min(refs[0], fbs[0]) - 1e-9) & (rise < max(refs[0], fbs[0]) + 1e-9)]
        if first.size > 1:
            raise BlockError(f"{label} gave {first.size} pulses at the coincident edges")
        if first.size == 1 and np.any(fall > first[0]):
            widths[label] = float(fall[fall > first[0]][0] - first[0])

    # The later flip-flop's pulse can stay a runt when the reset starts while it rises, so one full pulse serves
    if not widths:
        raise BlockError("neither up nor dn gave a full pulse at the coincident edges")

    # Time the pump's output current against the edge that starts each long pulse
    delays = [charge_delay(t, waves["ivctl"], edge, PUMP_PLATEAU) for edge in (refs[1], fbs[2])]
    return {"reset_s": min(widths.values()), "delay_s": float(np.mean(delays))}


def short_pulse_loss(charge, error, i_faster, i_slower, reset_s):
    """Width lost by the reset-width pulse in a cycle whose charge into vctrl is charge, with fb error after
    the reference (negative: fb early, the faster side short). The long pulse lasts the error and the reset, and
    a negative loss is a short pulse that gives more than the table's current over its width."""
    if error < 0:
        return (charge - i_slower * (reset_s - error) + i_faster * reset_s) / i_faster
    return (-charge - i_faster * (reset_s + error) + i_slower * reset_s) / i_slower


def short_pulses(env, code, vctrl, pump, reset_s, log, offset=SHORT_OFFSET):
    """Width that the reset-width pulse of each side loses, from the detector and pump's charge with fb early and
    late by offset at one code, vctrl held.

    With fb early the faster side carries the reset-width pulse, and with fb late the slower side. The charge of
    each cycle is compared with the pump table's currents over the detector's pulses, and the difference is
    taken from the short pulse.
    """
    vdd = env["vdd"]
    text = netlist_text(env)
    period = 1 / F_REF
    first = 3 * period
    offsets = (0.0, -offset, offset)
    refs = [first + k * period for k in range(len(offsets))]
    ref_pairs, fb_pairs = [(0, 0)], [(0, 0)]
    for ref, shift in zip(refs, offsets):
        ref_pairs += [(ref - 70e-12, 1), (ref + period / 2, 0)]
        fb_pairs += [(ref + shift - 70e-12, 1), (ref + shift + 2e-9, 0)]
    lines = [spice.preamble(env, f"short pump pulses at code {code}", options=OPTIONS),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vbench vbench 0 {vdd}",
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             *logic_source("ref", "ref_clk", ref_pairs, vdd, cell="sg13g2_buf_4"),
             *logic_source("fb", "fb", fb_pairs, vdd),
             instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                            "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
             "cw_ref ref_clk 0 20f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f",
             "cw_dnb dnb 0 3f",
             pump_instance(text, code, "up", "dn", "vdda", vdd),
             f"vctl vctrl 0 {vctrl:.5f}",
             ".ic v(xpfd.rst)=0 v(xpfd.up_state)=0 v(xpfd.dn_state)=0"]
    if has_cell(text, "phwin"):
        lines += [instance(text, "phwin", "phwin", {"ref": "ref_clk", "fb": "fb", "up": "up", "dn": "dn",
                                                    "err1": "err1", "err2": "err2", "vddd": "vddd", "vssd": "0"}),
                  "cerr1 err1 0 5f", "cerr2 err2 0 5f"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save v(ref_clk) v(fb) i(vctl)",
              # Stop half a step off the step grid, because a last step of a rounding residue failed on vctl
              f"tran {STEP:.4e} {refs[-1] + 0.8 * period + STEP / 2:.6e} 0 {STEP:.4e}",
              "wrdata short_pulses.dat v(ref_clk) v(fb) i(vctl)", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "short_pulses")
    t, waves = read_table(env["dir"], "short_pulses", ["ref", "fb", "i"])
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, waves["fb"], vdd / 2, "rise")
    if ref_edges.size != len(refs) or fb_edges.size != len(refs):
        raise BlockError(f"the short pulse run gave {ref_edges.size} reference and {fb_edges.size} feedback edges, "
                         f"expected {len(refs)} of each")

    # Charge of each cycle over the idle current before the first edges
    quiet = (t > first - 12e-9) & (t < first - 2e-9)
    idle = float(np.trapezoid(waves["i"][quiet], t[quiet]) / (t[quiet][-1] - t[quiet][0]))
    row = pump["codes"].index(code)
    i_faster = float(np.interp(vctrl, pump["vctrl"], pump["i_faster_a"][row]))
    i_slower = float(np.interp(vctrl, pump["vctrl"], pump["i_slower_a"][row]))
    lost = {}
    for k, side in ((1, "faster"), (2, "slower")):
        inside = (t >= refs[k] - 5e-9) & (t <= refs[k] + 15e-9)
        charge = float(np.trapezoid(waves["i"][inside] - idle, t[inside]))
        error = float(fb_edges[k] - ref_edges[k])
        if side != ("faster" if error < 0 else "slower"):
            raise BlockError(f"fb came {error * 1e12:+.0f} ps from the reference where the {side} side was to be short")
        lost[side] = short_pulse_loss(charge, error, i_faster, i_slower, reset_s)
        log(f"short pulses at code {code}, {vctrl:.4f} V: fb {error * 1e12:+.0f} ps gives {charge * 1e15:+.2f} fC, "
            f"the {side} side's reset pulse loses {lost[side] * 1e12:.1f} ps")
    if max(abs(value) for value in lost.values()) > reset_s:
        raise BlockError(f"a short pulse loses {min(lost.values()) * 1e12:.1f} to {max(lost.values()) * 1e12:.1f} "
                         f"ps, more than the {reset_s * 1e12:.0f} ps reset pulse")
    return {"short_faster_s": lost["faster"], "short_slower_s": lost["slower"]}


# Prescaler

def prescaler_table(env, loads, frequency, log):
    """Recovery of the prescaler from each of its 16 start states, clocked through the driver."""
    vdd = env["vdd"]
    text = netlist_text(env)
    period = 1 / frequency
    start = 1e-9
    stop = start + (PRESCALER_CYCLES + 1.5) * period
    c_mmd, _ = loads
    lines = [spice.preamble(env, "prescaler start states", options=OPTIONS),
             ".param s0=0 s1=0 s2=0 s3=0",
             f"vddd vddd 0 {vdd}", f"vbench vbench 0 {vdd}",
             f"vin in_src 0 pulse(0 {vdd} {start:.4e} 30p 30p {period / 2 - 30e-12:.5e} {period:.5e})",
             "xinbuf ring_out in_src vbench 0 sg13g2_buf_2",
             "cw_ring ring_out 0 1f",
             "xdrv ring_out vddd clk_out mmd_tap mon_tap vddd 0 drv",
             "cload clk_out 0 0.5p",
             f"cmmd mmd_tap 0 {10e-15 + c_mmd:.4g}",
             "cw_mon mon_tap 0 10f",
             instance(text, "div8", "div", {"in": "mon_tap", "ph0": "ph0", "ph1": "ph1", "ph2": "ph2", "ph3": "ph3",
                                            "div8": "div8", "vddd": "vddd", "vssd": "0"}),

             # A logic input and its wire on each output
             "cph0 ph0 0 13f", "cph1 ph1 0 13f", "cph2 ph2 0 13f", "cph3 ph3 0 13f", "cdiv8 div8 0 13f",

             # The flops' output nodes hold while the clock is low, so they set the start state
             ".ic " + " ".join(f"v(xdiv.qb{k})={{{vdd}*(1-s{k})}}" for k in range(4)),
             ".control", "set num_threads=1", "set wr_singlescale",
             "save v(mon_tap) v(ph0) v(ph1) v(ph2) v(ph3) v(div8)"]
    for state in range(16):
        lines += [f"alterparam s{k} = {(state >> k) & 1}" for k in range(4)]
        lines += ["reset", f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
                  f"wrdata prescaler_{state}.dat v(mon_tap) v(ph0) v(ph1) v(ph2) v(ph3) v(div8)"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "prescaler")

    recover = []
    delays = []
    for state in range(16):
        t, waves = read_table(env["dir"], f"prescaler_{state}", ["in", "ph0", "ph1", "ph2", "ph3", "div8"])
        inputs = measure.crossings(t, waves["in"], vdd / 2, "rise")
        if inputs.size < PRESCALER_CYCLES:
            raise BlockError(f"the prescaler run from state {state} has {inputs.size} input edges")
        samples = np.concatenate([[inputs[0] - 0.2 * period], inputs + 0.8 * period])
        samples = samples[samples < t[-1]]
        codes = sum((np.interp(samples, t, waves[f"ph{k}"]) > vdd / 2).astype(int) << k for k in range(4))
        if codes[0] != state:
            raise BlockError(f"the prescaler started in state {codes[0]}, not {state}")
        recover.append(johnson_recovery(codes))
        delays += list(launch_delays(inputs, measure.crossings(t, waves["div8"], vdd / 2, "rise")))
    log(f"prescaler at {frequency / 1e6:.0f} MHz: recovery cycles {recover}, delay {np.mean(delays) * 1e12:.1f} ps")
    return {"recover_cycles": recover, "delay_s": float(np.mean(delays))}


# Comparators

def decision_edges(t, clock, output, vdd):
    """Return the clock edges of the kind, rising or falling, that last came before the output's first change."""
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    falls = measure.crossings(t, clock, vdd / 2, "fall")
    changes = np.sort(np.concatenate([measure.crossings(t, output, vdd / 2, direction) for direction in ("rise", "fall")]))
    changes = changes[changes > min(rises[0] if rises.size else np.inf, falls[0] if falls.size else np.inf)]
    if changes.size == 0:
        raise BlockError("the comparator's output never changes after the first clock edge")
    last_rise = rises[rises < changes[0]].max(initial=-np.inf)
    last_fall = falls[falls < changes[0]].max(initial=-np.inf)
    return rises if last_rise > last_fall else falls


def comparator_trips(env, taps, capacitance, log):
    """Trip points of the window comparators on vc1, ramped slowly past each tap by a current into the filter."""
    vdd = env["vdd"]
    text = netlist_text(env)
    watched = "vc1" if "vc1" in subckt_ports(text, "lpf") else "vctrl"
    current = capacitance * VWIN_RAMP
    trips = {}
    for label, tap, output, sign in (("high", "vth", "vc_high", 1), ("low", "vtl", "vc_low", -1)):
        begin = taps[tap] - sign * VWIN_SPAN
        name = f"vwin_{label}"
        lines = [spice.preamble(env, f"window comparator {label}", options=SLOW_OPTIONS),
                 f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}",
                 "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
                 instance(text, "lpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "preset": "0", "preset_sel0": "0",
                                               "preset_sel1": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi",
                                               "vdda": "vdda", "vssa": "0"}),

                 # The pump's part, a small steady current that ramps the filter past the tap
                 f".ic v(vctrl)={begin:.5f}",
                 f"iramp 0 vctrl pwl(0 0 20n 0 21n {sign * current:.5e})",
                 f"vref ref_src 0 pulse(0 {vdd} 10n 40p 40p {0.5 / F_REF - 40e-12:.5e} {1 / F_REF:.5e})",
                 "xrefbuf ref_clk ref_src vbench 0 sg13g2_buf_4",
                 "cw_ref ref_clk 0 20f",
                 instance(text, "vwin", "vwin", {"vc1": watched, "vctrl": watched, "vtl": "vtl", "vth": "vth",
                                                  "ref": "ref_clk", "vc_high": "vc_high", "vc_low": "vc_low",
                                                  "vdda": "vdda", "vssa": "0"}),
                 "cvch vc_high 0 5f", "cvcl vc_low 0 5f",
                 ".control", "set num_threads=1", "set wr_singlescale",
                 f"save v(ref_clk) v({watched}) v({output})",
                 f"tran 0.1n {VWIN_TIME:.4e} 0 0.2n",
                 f"wrdata {name}.dat v(ref_clk) v({watched}) v({output})",
                 ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", env["dir"], name)
        t, waves = read_table(env["dir"], name, ["ref", "vc1", "out"])
        edges = decision_edges(t, waves["ref"], waves["out"], vdd)
        if edges.size < 20:
            raise BlockError(f"the {label} comparator saw {edges.size} reference edges")

        # Read vc1 at each sampling edge and the decision 5 ns later
        edges = edges[edges + 5e-9 < t[-1]]
        levels = np.interp(edges, t, waves["vc1"])
        decisions = (np.interp(edges + 5e-9, t, waves["out"]) > vdd / 2).astype(int)
        trips[label] = trip_point(levels, decisions, spread=COMPARATOR_SPREAD)
        ones, zeros = levels[decisions == 1], levels[decisions == 0]
        band = abs(zeros.max() - ones.min()) if label == "high" else abs(ones.max() - zeros.min())
        log(f"vc_{label} trips at {trips[label]:.4f} V against {tap} {taps[tap]:.4f} V, "
            f"decisions mixed over {band * 1e3:.1f} mV")
    return {"vc_low_below_v": trips["low"], "vc_high_above_v": trips["high"]}


# Phase window

def phase_window_run(env, name, offsets, pulse, vmid, options=OPTIONS):
    """Run the detector and the phase window through one cycle per offset and return err1 and err2 of each.

    A positive offset puts the feedback edge after the reference edge. Each flag is read once both of
    its samples are taken and before the next cycle's first edge.
    """
    vdd = env["vdd"]
    text = netlist_text(env)
    offsets = np.asarray(offsets, dtype=float)
    if np.any(np.abs(offsets) > PHWIN_REACH + 1e-15):
        raise BlockError(f"a phase window offset lies beyond {PHWIN_REACH * 1e9:.1f} ns")
    refs = PHWIN_LEAD + PHWIN_PERIOD * np.arange(offsets.size)
    fbs = refs + offsets
    reads = np.maximum(refs, fbs) + PHWIN_READ

    # Edges through buffers, fb shaped as the divider's own pulse
    ref_pairs = [(0, 0)] + [pair for edge in refs for pair in ((edge - 70e-12, 1), (edge + PHWIN_PERIOD / 2, 0))]
    fb_pairs = [(0, 0)] + [pair for edge in fbs for pair in ((edge - 70e-12, 1), (edge - 70e-12 + pulse, 0))]
    lines = [spice.preamble(env, f"phase window {name}", options=options),
             f"vddd vddd 0 {vdd}", f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}"]
    lines += logic_source("ref", "ref_clk", ref_pairs, vdd, cell="sg13g2_buf_4")
    lines += logic_source("fb", "fb", fb_pairs, vdd, cell="sg13g2_buf_2")
    lines += [instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                            "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
              "cw_ref ref_clk 0 20f", "cw_fb fb 0 10f", "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f",
              "cw_dnb dnb 0 3f",
              "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
              pump_instance(text, PUMP_CODE_IDLE, "up", "dn", "vdda", vdd),
              f"vctl vctrl 0 {vmid:.5f}",
              instance(text, "phwin", "phwin", {"ref": "ref_clk", "fb": "fb", "up": "up", "dn": "dn", "err1": "err1",
                                                "err2": "err2", "vddd": "vddd", "vssd": "0"}),
              "cerr1 err1 0 5f", "cerr2 err2 0 5f",
              ".control", "set num_threads=1", "set wr_singlescale", "save v(err1) v(err2)",
              f"tran {STEP:.4e} {reads[-1] + 0.1e-9:.6e} 0 {STEP:.4e}",
              f"wrdata {name}.dat v(err1) v(err2)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], name)
    t, waves = read_table(env["dir"], name, ["err1", "err2"])
    return {label: (np.interp(reads, t, waves[label]) > vdd / 2).astype(int) for label in ("err1", "err2")}


def phase_window(env, pulse, vmid, log, options=OPTIONS):
    """Phase errors at which err1 and err2 rise, fb late and fb early, narrowed in successive sweeps.

    Each sweep runs the four thresholds together, a feedback edge late or early in each cycle. The first
    sweep starts with one cycle of coincident edges, at which every flag must stay low.
    """
    text = netlist_text(env)
    if not has_cell(text, "phwin"):
        raise BlockError("the netlist has no phwin block, so the phase window's thresholds cannot be measured")
    keys = [(label, direction) for direction in ("late", "early") for label in ("err1", "err2")]
    low = {key: 0.0 for key in keys}
    span = PHWIN_REACH
    found = {}
    for stage, step in enumerate(PHWIN_STEPS):
        # The first sweep is shared by both flags of a direction
        count = round(span / step) - (0 if stage == 0 else 1)
        points = {key: low[key] + step * np.arange(1, count + 1) for key in keys}
        runs = [("late", "err1"), ("early", "err1")] if stage == 0 else [(d, l) for l, d in keys]
        offsets = np.concatenate([[0.0] if stage == 0 else []] +
                                 [(1 if direction == "late" else -1) * points[(label, direction)]
                                  for direction, label in runs])
        flags = phase_window_run(env, f"phwin_{stage}", offsets, pulse, vmid, options)
        for label, direction in keys:
            index = [d for d, _ in runs].index(direction) if stage == 0 else runs.index((direction, label))
            first = 1 if stage == 0 else 0
            decisions = flags[label][first + index * count:first + (index + 1) * count]
            levels = points[(label, direction)]
            if stage == 0:
                decisions = np.concatenate([flags[label][:1], decisions])
                levels = np.concatenate([[0.0], levels])
            else:
                decisions = np.concatenate([[0], decisions, [1]])
                levels = np.concatenate([[low[(label, direction)]], levels, [low[(label, direction)] + span]])
            rises = np.flatnonzero(np.diff(decisions) != 0)
            if rises.size != 1 or decisions[0] != 0:
                raise BlockError(f"{label} with fb {direction} does not rise once over "
                                 f"{levels[0] * 1e9:.2f} to {levels[-1] * 1e9:.2f} ns: {list(decisions)}")
            if stage == len(PHWIN_STEPS) - 1:
                found[f"{label}_{direction}_s"] = trip_point(levels, decisions, spread=1.01 * step)
            low[(label, direction)] = levels[rises[0]]
        span = step
    log("phase window: " + ", ".join(f"{key} {value * 1e9:.3f} ns" for key, value in found.items()))
    return found


def measure_all(env, log):
    """Measure every block at the corner, write tables.json and return its path, the transistor figures and
    the driver taps' loads."""
    started = cpu_seconds()
    log(f"block tables at {env['corner']}: {env['vdd']} V, {env['temp']} C")
    tables = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"], "f_ref_hz": F_REF}
    figures = {}

    ring, taps, pushing, tap_delay, fastest, loads, resume, step = ring_tables(env, log)
    figures |= resume
    tables |= {"ring": ring, "supply_pushing_per_v": pushing, "supply_step": step, "taps": taps}
    def filter_and_comparators():
        fitted = filter_fit(env, log)
        return fitted, comparator_trips(env, taps, fitted["c1_f"] + fitted["c2_f"], log)

    def divider_and_window():
        divider, errors, detector = divider_tables(env, loads, taps["vmid"], log, skip_gmin=True)
        # The window's flip-flops can settle set in the operating point that gmin stepping finds (tt), which
        # holds err1 high at every offset; source stepping alone starts them cleared
        pulse = divider["pulse_s"][N_VALUES.index(N_LOOP)]
        try:
            window = phase_window(env, pulse, taps["vmid"], log)
        except BlockError as error:
            log(f"phase window sweep failed ({error}); sweeping again without gmin stepping")
            window = phase_window(env, pulse, taps["vmid"], log, OPTIONS + " gminsteps=0")
        return divider, errors, detector, window

    # Measure the blocks that hang off the ring side by side
    found = spice.parallel([divider_and_window, filter_and_comparators, lambda: pump_currents(env, log),
                            lambda: prescaler_table(env, loads, fastest, log)])
    (divider, figures["divider_errors"], detector, window), (fitted, trips), pump, prescaler = found
    tables |= {"filter": fitted, "pump": pump, "divider": divider, "pfd": detector, "prescaler": prescaler,
               "driver": {"tap_delay_s": tap_delay}, "vwin": trips, "phwin": window}
    figures["div8_recover_cycles"] = max(tables["prescaler"]["recover_cycles"])

    path = env["dir"] / "tables.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    log(f"tables written to {path}")
    figures["blocks_cpu_s"] = cpu_seconds() - started
    return path, figures, loads


def main():
    env = spice.environment()
    started = cpu_seconds()

    def log(text):
        print(f"{text} ({cpu_seconds() - started:.0f} s)", flush=True)

    for name, value in measure_all(env, log)[1].items():
        spice.figure(name, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ringtable.RingTableError, BlockError, OSError,
            ValueError) as error:
        print(f"block tables failed: {error}", file=sys.stderr)
        sys.exit(1)
