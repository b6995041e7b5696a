"""Ring phase noise estimate"""

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from havring import measure, ringtable, spice

ANALOG = Path(__file__).resolve().parents[1] / "analog"
BOLTZMANN = 1.380649e-23

STEP = 10e-12
STARTUP = 30e-9

# The period settles with a time constant near 10 ns after the ring starts, and at ss_hot it is still
# 3.5% off at 30 ns, so the kicks wait until two successive windows of cycles agree within the tolerance
SETTLE_CYCLES = 8
SETTLE_TOLERANCE = 1e-4
SETTLE_STEPS = 12

# The paused run is started with a far stop time and ended at its last breakpoint
RUN_LIMIT = 1e-6

# Kicked nodes, by name, with the net a top-level source reaches
NODES = {"n1a": "xring.n1a", "n2a": "xring.n2a", "out": "ring_out"}
KICKS_PER_NODE = 20
KICK_SHARE = 0.01
KICK_EDGE = 5e-12
KICK_FLAT = 15e-12
KICK_WIDTH = KICK_EDGE + KICK_FLAT
KICK_CENTER = KICK_EDGE + KICK_FLAT / 2

# A 1% kick leaves 2 to 5% of its shift in the next four edges, in a fast part from the ring and a slower
# part (about 0.5 a cycle) through vring and its decoupling, so the fit excludes the first edge after
# a kick and carries a geometric tail for the rest. Four cycles apart is what the budget allows.
# A slower tail can't be told from a step over four cycles, so a fit that picks the top ratio is refused.
SPACING = 4
BLOCK = 8
TAIL_RATIOS = np.round(np.arange(0.10, 0.701, 0.02), 2)
DRIFT_KNOT = 8
LINEARITY = (1.8, 2.2)
FLAT = 0.1

HEADER_SHARE = 0.01
HEADER_EDGE = 50e-12
HEADER_SETTLE = 7
HEADER_WINDOW = 5

NOISE_PHASES = 24
NOISE_SWEEP = "dec 4 1k 10g"
FIT_TOLERANCE = 0.25
CALIBRATION_OHMS = 10e3

# Devices on each kicked node, per ring, and the count of rings
STAGES = {"n1a": "stage1", "n2a": "stage2", "out": "nand"}
RINGS = 2

FREQ_HZ = np.logspace(3, 8, 51)
REPORT_HZ = (1e5, 1e6, 1e7)
BOUND_FACTOR = 7.33


class RingNoiseError(RuntimeError):
    pass


def cpu_seconds():
    return time.process_time() + sum(os.times()[2:4])


# Edge records and kick shifts

def edge_record(values, name, least=8):
    """Return rising edge times as an array, or raise when the record is short, unordered or broken."""
    edges = measure.as_vector(values, name, least, error=RingNoiseError)
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise RingNoiseError(f"{name} are not strictly increasing")
    typical = np.median(periods)
    if np.any(periods < 0.5 * typical) or np.any(periods > 1.5 * typical):
        raise RingNoiseError(f"{name} skip or repeat an edge: periods run from {periods.min():.4g} "
                             f"to {periods.max():.4g} s about {typical:.4g} s")
    return edges


def spline_basis(x, knot):
    """Uniform cubic B-splines over x with knots every knot units."""
    span = x.max() - x.min()
    count = max(1, int(np.ceil(span / knot)))
    u = (x - x.min()) / span * count
    columns = []
    for centre in range(-1, count + 2):
        d = np.abs(u - centre)
        columns.append(np.where(d < 1, 2 / 3 - d ** 2 + d ** 3 / 2, np.where(d < 2, (2 - d) ** 3 / 6, 0.0)))
    return np.array(columns).T


def settling(edges, cycles=SETTLE_CYCLES):
    """Relative change of the mean period from the second last to the last window of cycles edges."""
    edges = measure.as_vector(edges, "start-up edges", 2 * cycles + 1, error=RingNoiseError)
    recent = edges[-(2 * cycles + 1):]
    before = recent[cycles] - recent[0]
    after = recent[-1] - recent[cycles]
    if not (before > 0 and after > 0):
        raise RingNoiseError("start-up edges are not increasing")
    return float(after / before - 1)


def kick_edges(edges, starts):
    """Index of the last edge before each kick starts, checked for room before and after."""
    starts = measure.as_vector(starts, "kick starts", 1, error=RingNoiseError)
    if np.any(np.diff(starts) <= 0):
        raise RingNoiseError("kick starts are not strictly increasing")
    last = np.searchsorted(edges, starts) - 1
    if last[0] < 2:
        raise RingNoiseError("the first kick comes before the third edge of the record")
    bounds = np.append(last[1:], edges.size - 1)
    room = bounds - last
    if np.any(room < 3):
        raise RingNoiseError(f"kick {int(np.argmin(room))} is followed by {room.min()} edges before the next "
                             "kick or the record's end, needs 3")
    return last


def kick_shifts(edges, starts, reference=None, knot=DRIFT_KNOT):
    """Return the shift of every later edge caused by each kick, in seconds (positive is later), and the fit.

    With reference (the same deck unkicked, on the same step) the shift is taken from the edge time
    differences. Without it the kicked edges alone are fitted to a smooth drift (cubic splines, a knot
    every knot cycles) plus one step per kick. Either way the first edge after each kick is left out and
    the rest carry a geometric tail, with its ratio chosen by least squares over TAIL_RATIOS.
    """
    edges = edge_record(edges, "kicked edges")
    last = kick_edges(edges, starts)
    index = np.arange(edges.size)
    if reference is None:
        values = edges
        base = spline_basis(index.astype(float), knot)
    else:
        unkicked = edge_record(reference, "unkicked edges")
        if unkicked.size != edges.size:
            raise RingNoiseError(f"{edges.size} kicked edges against {unkicked.size} unkicked")
        values = edges - unkicked
        period = np.median(np.diff(unkicked))
        if np.any(np.abs(values) > period / 4):
            raise RingNoiseError("kicked and unkicked edges drift apart by more than a quarter period")
        base = np.ones((edges.size, 1))

    # Leave out the first edge after each kick
    after = index[:, None] - last[None, :]
    keep = ~np.any(after == 1, axis=1)
    steps = (after >= 1).astype(float)
    scale = np.median(np.diff(edges))

    best = None
    for ratio in TAIL_RATIOS:
        tails = np.where(after >= 2, ratio ** np.clip(after - 2, 0, None), 0.0)
        matrix = np.hstack([base, steps, tails])[keep]
        solution, _, rank, _ = np.linalg.lstsq(matrix, values[keep] / scale, rcond=None)
        if rank < matrix.shape[1]:
            raise RingNoiseError("the kick fit is singular; the kicks are too close or the record too short")
        residual = values[keep] / scale - matrix @ solution
        error = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or error < best[0]:
            best = (error, ratio, solution)
    error, ratio, solution = best
    if ratio >= TAIL_RATIOS[-1]:
        raise RingNoiseError(f"the kick fit's tail ratio reached the top of its range ({ratio:.2f} a cycle), where "
                             "the tails and the steps cannot be told apart; the record still drifts")
    count = base.shape[1]
    shifts = solution[count:count + last.size] * scale
    return shifts, {"residual_s": error * scale, "tail_ratio": float(ratio)}


def kick_phases(edges, centres):
    """Phase of each kick's centre in the cycle that starts at the last rising edge before it."""
    edges = edge_record(edges, "kicked edges")
    centres = measure.as_vector(centres, "kick centres", 1, error=RingNoiseError)
    last = np.searchsorted(edges, centres) - 1
    if np.any(last < 2):
        raise RingNoiseError("a kick comes before the third edge of the record")
    period = (edges[last] - edges[last - 2]) / 2
    return np.mod((centres - edges[last]) / period, 1.0)


# Noise sources and combination

def split_flicker(freq, psd):
    """Fit S(f) = W + F/f over the sweep and return W (A2/Hz), F (A2) and the worst relative deviation."""
    freq = measure.as_vector(freq, "noise frequencies", 4, error=RingNoiseError)
    psd = measure.as_vector(psd, "noise density", freq.size, error=RingNoiseError)
    if psd.size != freq.size or np.any(psd <= 0):
        raise RingNoiseError("the noise density must be positive at every frequency of the sweep")

    # Fit the relative error, so that every decade counts alike
    matrix = np.column_stack([1 / psd, 1 / (freq * psd)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(freq.size), rcond=None)
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
    deviation = float(np.max(np.abs((white + flicker / freq) / psd - 1)))
    return float(white), float(flicker), deviation


def periodic(phases, values, grid):
    """Interpolate samples over one cycle onto grid, wrapping at the cycle's ends."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=1.0)


def phase_noise(freq, isf, sources, f0, points=360):
    """Return S_phi(f) in rad2/Hz and its white and flicker coefficients a and b (S_phi = a/f2 + b/f3).

    isf maps a node to (phases, s_per_c); sources maps it to (phases, white A2/Hz, flicker A2, count),
    where count is the number of independent, equal sources on that node's kind of node.
    """
    freq = measure.as_vector(freq, "frequencies", 1, error=RingNoiseError)
    grid = (np.arange(points) + 0.5) / points
    white = flicker = 0.0
    if set(isf) != set(sources):
        raise RingNoiseError("the ISF and the noise sources name different nodes")
    for node in isf:
        h = periodic(*isf[node], grid)
        phases, w, f, count = sources[node]
        w = periodic(phases, w, grid)
        f = periodic(phases, f, grid)
        if np.any(w < 0) or np.any(f < 0):
            raise RingNoiseError(f"negative noise density on {node}")
        white += count * np.mean(h ** 2 * w)
        flicker += count * np.mean(h * np.sqrt(f)) ** 2

    # S_eps = (white + flicker/f)/(2 pi f)^2 and S_phi = (2 pi f0)^2 S_eps
    a = f0 ** 2 * white
    b = f0 ** 2 * flicker
    return a / freq ** 2 + b / freq ** 3, a, b


def dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi) / 2)


def bound_dbc(freq, f0, power, temp_c):
    """The least L(f) a ring of this power can have, 7.33 kT/P (f0/f)2, in dBc/Hz."""
    return 10 * np.log10(BOUND_FACTOR * BOLTZMANN * (temp_c + 273.15) / power * (f0 / np.asarray(freq)) ** 2)


def check_bound(freq, s_phi, f0, power, temp_c):
    """Raise when the estimate beats the ring's thermal bound anywhere on the grid."""
    if not power > 0:
        raise RingNoiseError(f"ring power {power!r} W is not positive")
    margin = dbc(s_phi) - bound_dbc(freq, f0, power, temp_c)
    if np.any(margin < 0):
        worst = int(np.argmin(margin))
        raise RingNoiseError(f"the estimate is {-margin[worst]:.2f} dB below 7.33 kT/P at {freq[worst]:.3g} Hz, "
                             "which a ring cannot reach; the ISF or the noise sources are wrong")
    return float(margin.min())


def fom(l_dbc, offset, f0, power):
    return l_dbc + 10 * np.log10(power / 1e-3) - 20 * np.log10(f0 / offset)


# Kicked transient

def pulses(kicks):
    """PWL pairs of a train of trapezoid kicks, given as (start, amplitude)."""
    pairs = [(0.0, 0.0)]
    for start, amplitude in kicks:
        pairs += [(start, 0.0), (start + KICK_EDGE, amplitude), (start + KICK_EDGE + KICK_FLAT, amplitude),
                  (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    if len(pairs) == 1:
        pairs.append((RUN_LIMIT, 0.0))
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in pairs)


def kick_deck(env, band, vctrl, loads, title, state):
    """The ring fixture with the bias on its own supply, and the kick and header sources, resumed from the state
    of a full start."""
    text = ringtable.fixture(env, title, loads)

    # Feed the bias from its own source, so that vdda carries the ring's current alone
    text, count = re.subn(r"(?m)^xbias vdda 0 bias_en hdr_rel ", "xbias vbias 0 bias_en hdr_rel ", text)
    if count != 1:
        raise RingNoiseError("the fixture's bias line has changed; cannot split its supply from the ring's")
    vdd = env["vdd"]
    lines = [text.rstrip("\n"), f"vbias vbias 0 {vdd}", f".include {state}"]
    lines += [f"v{code} {code} 0 {vdd * level}" for code, level in zip(ringtable.CODES, ringtable.band_levels(band))]
    lines.append(f"vctl vctrl 0 {vctrl}")

    # Kicks into ring A and the header step
    for node, net in NODES.items():
        lines.append(f"ik_{node} 0 {net} dc 0 pwl({pulses([])})")
    lines.append(f"ih 0 xring.vring dc 0 pwl({pulses([])})")
    return "\n".join(lines) + "\n"


SAVED = ("v(ring_out)", "v(xring.n1a)", "v(xring.n2a)", "v(xring.vring)", "i(vdda)")
COLUMNS = ("out", "n1a", "n2a", "vring", "ivdda")


def read_run(path):
    t, waves = spice.read_wrdata(path, list(COLUMNS))
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], {name: wave[keep] for name, wave in waves.items()}


def rising(t, v, level):
    return measure.crossings(t, v, level, "rise")


def single_plan():
    """Single kicks with each node's phases spread over the cycle, interleaved between the nodes.

    Successive kicks of a node step seven slots round the cycle, so that a slow drift of the ring
    does not line up with phase.
    """
    kicks = []
    for j in [(j * 7) % KICKS_PER_NODE for j in range(KICKS_PER_NODE)]:
        for offset, node in enumerate(NODES):
            kicks.append((node, (j + offset / len(NODES)) / KICKS_PER_NODE, 1))
    return kicks


def double_plan(placed, shifts, phases):
    """Doubled kicks where each node's single kicks moved the edges most on a flat part of the ISF.

    A single counts as flat when its neighbours in phase lie within FLAT of it, because a double
    lands a few picoseconds from its single and the ratio check must not read the ISF's slope.
    Ring A's first node gets a second double at its largest flat shift of the other sign.
    """
    kicks = []
    for node in NODES:
        mine = sorted((phase, shift / kick["charge"]) for kick, shift, phase in zip(placed, shifts, phases)
                      if kick["node"] == node)
        if len(mine) < 3:
            raise RingNoiseError(f"{len(mine)} single kicks on {node}, too few to choose a double")
        h = np.array([value for _, value in mine])
        flat = (np.abs(np.roll(h, 1) - h) < FLAT * np.abs(h)) & (np.abs(np.roll(h, -1) - h) < FLAT * np.abs(h))
        choices = [(phase, value) for (phase, value), keep in zip(mine, flat) if keep] or mine
        phase, value = max(choices, key=lambda item: abs(item[1]))
        kicks.append((node, phase, 2))
        other = [item for item in choices if item[1] * value < 0]
        if node == "n1a" and other:
            kicks.append((node, max(other, key=lambda item: abs(item[1]))[0], 2))
    return kicks


class KickRun:
    """The kicked transient for the ISF estimate, in one paused ngspice that places each block of kicks
    from the edges so far."""

    def __init__(self, env, band, vctrl, loads, step, folder, log, state):
        self.env = env
        self.folder = folder
        self.log = log
        self.state = state
        deck = kick_deck(env, band, vctrl, loads, f"twin ring kicks band {band} vctrl {vctrl:g}", state)
        self.session = spice.Session(deck + ".end\n", folder, "kicks")
        self.session.command("set wr_singlescale")
        self.session.command("save " + " ".join(SAVED))
        self.placed = []
        self.trains = {node: [] for node in NODES}

    def edges(self):
        self.session.command(f"wrdata edges.dat {SAVED[0]}")
        t, out = spice.read_wrdata(self.folder / "edges.dat", ["out"])
        keep = np.concatenate([[True], np.diff(t) > 0])
        self.edge_times = rising(t[keep], out["out"][keep], self.level)
        recent = self.edge_times[-9:]
        self.period = float(np.polyfit(np.arange(recent.size), recent, 1)[0])
        return self.edge_times

    def place(self, plan, first_after):
        """Run the plan in blocks, the first kick at least first_after from the last edge."""
        next_kick = self.edge_times[-1] + first_after
        for first in range(0, len(plan), BLOCK):
            block = plan[first:first + BLOCK]
            anchor = self.edge_times[-1]
            cycles = np.ceil((next_kick - anchor) / self.period)
            for node, phase, scale in block:
                centre = anchor + (cycles + phase) * self.period
                amplitude = scale * self.charge[node] / KICK_WIDTH
                self.trains[node].append((centre - KICK_CENTER, amplitude))
                self.placed.append({"node": node, "phase": phase, "start": centre - KICK_CENTER, "centre": centre,
                                    "charge": scale * self.charge[node], "scale": scale})
                cycles += SPACING
            for node in NODES:
                pending = [kick for kick in self.trains[node] if kick[0] > anchor]
                self.session.command(f"alter @ik_{node}[pwl] = [ {pulses(pending)} ]")
            next_kick = anchor + cycles * self.period
            self.session.run_until(self.placed[-1]["start"] + 2 * self.period)
            self.edges()
            self.log(f"{len(self.placed)} kicks placed, ring at {1e-9 / self.period:.4f} GHz")
        return next_kick - self.edge_times[-1]

    def start(self, step):
        # Start the ring
        self.session.run_until(STARTUP, start=f"tran {step:.4e} {RUN_LIMIT:.4e} 0 {step:.4e}")
        self.session.command(f"wrdata startup.dat {' '.join(SAVED)}")
        t, waves = read_run(self.folder / "startup.dat")
        tail = t > STARTUP / 2
        self.level = (waves["out"][tail].max() + waves["out"][tail].min()) / 2
        edges = self.edges()
        if edges.size < 2 * SETTLE_CYCLES + 1:
            raise RingNoiseError(f"the ring gave {edges.size} rising edges in its first {STARTUP * 1e9:.0f} ns")

        # Run on until the period holds still
        for count in range(SETTLE_STEPS + 1):
            change = settling(edges)
            if abs(change) < SETTLE_TOLERANCE:
                break
            if count == SETTLE_STEPS:
                raise RingNoiseError(f"the ring's period still moved by {change * 100:.4f}% over {SETTLE_CYCLES} "
                                     f"cycles at {edges[-1] * 1e9:.1f} ns, after {SETTLE_STEPS} waits")
            self.session.run_until(edges[-1] + SETTLE_CYCLES * self.period)
            edges = self.edges()
        self.settled = float(edges[-1])
        self.log(f"period settled within {abs(change) * 100:.4f}% over {SETTLE_CYCLES} cycles at "
                 f"{self.settled * 1e9:.1f} ns")
        self.session.command(f"wrdata startup.dat {' '.join(SAVED)}")
        self.record = (float(edges[-2]), float(edges[-1]))

    def size(self, caps, swings):
        """Set each node's kick to KICK_SHARE of its C V swing."""
        self.charge = {node: KICK_SHARE * caps[node] * swings[node] for node in NODES}
        for node in NODES:
            self.log(f"{node}: {caps[node] * 1e15:.1f} fF, swing {swings[node]:.3f} V, "
                     f"kick {self.charge[node] * 1e15:.3f} fC")

    def kicks(self):
        """Single kicks, then doubles at the phases of the largest singles, found from the record so far."""
        singles = single_plan()
        self.log(f"ring at {1e-9 / self.period:.4f} GHz after {self.settled * 1e9:.0f} ns; {len(singles)} single "
                 f"kicks, {SPACING} cycles apart")
        gap = self.place(singles, 2 * self.period)

        # Fit the singles that already have room after them
        edges = self.edge_times[self.edge_times > self.placed[0]["start"] - 12 * self.period]
        ready = [kick for kick in self.placed if np.searchsorted(edges, kick["start"]) <= edges.size - 4]
        shifts, _ = kick_shifts(edges, [kick["start"] for kick in ready])
        doubles = double_plan(ready, shifts, kick_phases(edges, [kick["centre"] for kick in ready]))
        self.place(doubles, gap)

    def header_windows(self):
        """Windows A, B and C around a current step into vring, after the kicks have settled."""
        period = self.period
        quiet = self.placed[-1]["start"] + (SPACING + 1) * period
        window_a = (quiet, quiet + HEADER_WINDOW * period)
        up = window_a[1]
        window_b = (up + HEADER_SETTLE * period, up + (HEADER_SETTLE + HEADER_WINDOW) * period)
        down = window_b[1]
        window_c = (down + HEADER_SETTLE * period, down + (HEADER_SETTLE + HEADER_WINDOW) * period)
        return (window_a, window_b, window_c), up, down

    def finish(self, current):
        """Step a current into vring over window B and run to the end of window C."""
        self.windows, self.up, self.down = self.header_windows()
        self.delta = HEADER_SHARE * current
        self.session.command(f"alter @ih[pwl] = [ {self.header_pwl()} ]")
        self.end = self.windows[2][1] + self.period / 2
        self.session.run_until(self.end)
        self.session.command(f"wrdata kicked.dat {' '.join(SAVED)}")
        return read_run(self.folder / "kicked.dat")

    def header_pwl(self):
        pairs = [(0, 0), (self.up, 0), (self.up + HEADER_EDGE, self.delta), (self.down, self.delta),
                 (self.down + HEADER_EDGE, 0)]
        return " ".join(f"{t:.9e} {v:.6g}" for t, v in pairs)

    def close(self):
        self.session.close()


def reference_run(env, band, vctrl, loads, step, folder, run):
    """The same deck with every kick at zero charge, run through in one batch ngspice."""
    deck = kick_deck(env, band, vctrl, loads, f"twin ring unkicked band {band} vctrl {vctrl:g}", run.state)
    for node, net in NODES.items():
        silent = [(kick["start"], 0.0) for kick in run.placed if kick["node"] == node]
        deck = deck.replace(f"ik_{node} 0 {net} dc 0 pwl({pulses([])})", f"ik_{node} 0 {net} dc 0 pwl({pulses(silent)})")
    deck = deck.replace(f"ih 0 xring.vring dc 0 pwl({pulses([])})", f"ih 0 xring.vring dc 0 pwl({run.header_pwl()})")
    deck += "\n".join([".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(SAVED),
                       f"tran {step:.4e} {run.end:.6e} 0 {step:.4e}",
                       f"wrdata unkicked.dat {' '.join(SAVED)}", ".endc", ".end"]) + "\n"
    spice.run(deck, folder, "unkicked")
    return read_run(folder / "unkicked.dat")


# Frozen-bias noise

def noise_deck(env, states, phases):
    """One deck with every stage kind frozen at every phase, and a resistor to check the units."""
    vdd = env["vdd"]
    lines = ["frozen ring stages for .noise",
             f".include {env['header']}",
             f".include {ANALOG / 'ring_stage.sp'}",
             f".include {ANALOG / 'ring_mnand.sp'}",
             ".options method=trap",
             "vin_noise noise_in 0 dc 0 ac 1",
             "vcal_supply cal_top 0 dc 0.5",
             f"rcal cal_top cal_sense {CALIBRATION_OHMS:g}",
             "vcal cal_sense 0 dc 0",
             "hcal s_cal 0 vcal 1"]
    for j in range(phases):
        out, n1a, n2a, vring = (states[name][j] for name in ("out", "n1a", "n2a", "vring"))
        lines += [f"vr{j} r{j} 0 dc {vring:.6f}",
                  f"vin1_{j} a{j} 0 dc {out:.6f}",
                  f"vo1_{j} b{j} 0 dc {n1a:.6f}",
                  f"x1_{j} a{j} b{j} r{j} 0 ring_stage",
                  f"h1_{j} s_stage1_{j} 0 vo1_{j} 1",
                  f"vin2_{j} c{j} 0 dc {n1a:.6f}",
                  f"vo2_{j} d{j} 0 dc {n2a:.6f}",
                  f"x2_{j} c{j} d{j} r{j} 0 ring_stage",
                  f"h2_{j} s_stage2_{j} 0 vo2_{j} 1",
                  f"vin3_{j} e{j} 0 dc {n2a:.6f}",
                  f"ven_{j} g{j} 0 dc {vdd:.6f}",
                  f"vo3_{j} f{j} 0 dc {out:.6f}",
                  f"x3_{j} e{j} g{j} f{j} r{j} 0 ring_mnand",
                  f"h3_{j} s_nand_{j} 0 vo3_{j} 1"]
    outputs = ["s_cal"] + [f"s_{kind}_{j}" for kind in ("stage1", "stage2", "nand") for j in range(phases)]
    sensed = [f"vo{kind}_{j}" for kind in (1, 2, 3) for j in range(phases)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "op",
              *[f"print {name}#branch" for name in sensed],
              "foreach out " + " ".join(outputs),
              f"  noise v($out) vin_noise {NOISE_SWEEP}",
              "  setplot previous",
              "  wrdata noise_$out onoise_spectrum",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def read_noise(path):
    table = spice.read_wrdata(path, ["density"])
    freq, density = table[0], table[1]["density"]
    return freq, density ** 2


def device_noise(env, states, folder, log):
    """White and flicker output current noise of each stage kind at each phase, from .noise at frozen bias.

    The quasi-static densities stand in for the cyclostationary noise of the running ring, which
    ngspice cannot simulate, so they only serve the estimate. Also returns the DC output currents.
    """
    phases = len(states["out"])
    deck, outputs = noise_deck(env, states, phases)
    printed = spice.run(deck, folder, "frozen")

    # Output currents at the frozen points, positive into the node
    values = dict(re.findall(r"(?m)^(vo\d_\d+)#branch\s*=\s*(\S+)", printed))
    currents = {}
    for number, kind in enumerate(("stage1", "stage2", "nand"), 1):
        names = [f"vo{number}_{j}" for j in range(phases)]
        if any(name not in values for name in names):
            raise RingNoiseError(f"the frozen deck printed no output current for some {kind} points")
        currents[kind] = np.array([float(values[name]) for name in names])

    # Check the units on the resistor
    freq, psd = read_noise(folder / "noise_s_cal")
    expected = 4 * BOLTZMANN * (env["temp"] + 273.15) / CALIBRATION_OHMS
    if np.max(np.abs(psd / expected - 1)) > 0.01:
        raise RingNoiseError(f"the calibration resistor gave {psd.mean():.4g} A2/Hz against {expected:.4g}")

    found = {}
    worst = 0.0
    for kind in ("stage1", "stage2", "nand"):
        white, flicker = [], []
        for j in range(phases):
            freq, psd = read_noise(folder / f"noise_s_{kind}_{j}")
            w, f, deviation = split_flicker(freq, psd)
            if deviation > FIT_TOLERANCE:
                raise RingNoiseError(f"{kind} at phase {j}/{phases}: W + F/f misses the .noise density by "
                                     f"{100 * deviation:.0f}%")
            worst = max(worst, deviation)
            white.append(w)
            flicker.append(f)
        found[kind] = (np.array(white), np.array(flicker))
    log(f".noise at {phases} phases of 3 stage kinds; W + F/f fits within {100 * worst:.1f}%")
    return found, currents


def node_capacitance(t, wave, times, current, drivers):
    """Capacitance of a node from its drivers' frozen-bias current over its slew rate, over its transitions."""
    slope = np.interp(times, t, np.gradient(wave, t))
    fast = np.abs(slope) > 0.5 * np.abs(slope).max()
    values = drivers * current[fast] / slope[fast]
    if np.any(values <= 0):
        raise RingNoiseError("a node's frozen-bias current opposes its slew; the recorded cycle and the "
                             "frozen points disagree")
    return float(np.median(values))


# Whole estimate

def mean_over_cycles(t, value, edges, window):
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 2:
        raise RingNoiseError("no whole cycle in the window")
    span = (t >= inside[0]) & (t <= inside[-1])
    x, y = t[span], value[span]
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2) / (x[-1] - x[0]))


def isf_from(shifts, placed, phases):
    """ISF samples by node from the single kicks, and each double's shift over a single's at its phase."""
    isf = {node: ([], []) for node in NODES}
    for kick, shift, phase in zip(placed, shifts, phases):
        if kick["scale"] == 1:
            isf[kick["node"]][0].append(float(phase))
            isf[kick["node"]][1].append(float(shift / kick["charge"]))
    isf = {node: (np.array(p), np.array(h)) for node, (p, h) in isf.items()}
    ratios = []
    for kick, shift, phase in zip(placed, shifts, phases):
        if kick["scale"] != 1:
            single = periodic(*isf[kick["node"]], [phase])[0] * kick["charge"] / kick["scale"]
            ratios.append(float(shift / single))
    return isf, ratios


def ring_noise(env, band, vctrl, loads, log, step=STEP, reference=True, state=None):
    """ESTIMATE the twin ring's phase noise from its ISF and the devices' .noise densities.

    ngspice has no periodic noise analysis and its devices are silent in a transient, so the result is
    an estimate: the ISF of each stage node of ring A from charge kicks in one transient of the ring
    fixture at the given band and control voltage, and the stages' output current noise from .noise at
    frozen bias points through one cycle. Ring B is taken equal to ring A. The header's current noise
    is left to the loop's noise budget through header_hz_per_a, and the load switches' noise is left out.
    With reference (the default) the kicked run is repeated unkicked on the same step and the ISF comes from
    the edge differences, with the one-run fit logged beside it. Without it the one-run fit alone is used,
    which halves the CPU and, with the kicks on a settled ring, differed from the two-run ISF by 6.7% RMS at tt
    and 6.2% at ss_hot.
    The kicked run resumes from state, the saved end of a full start (by default the corner table's).
    Returns a dict ready for JSON.
    """
    started = cpu_seconds()
    state = Path(state or ringtable.state_file(env["dir"], "ring")).resolve()
    folder = Path(env["dir"]) / f"ringnoise_b{band}"
    folder.mkdir(parents=True, exist_ok=True)

    # Mark every line, because no figure here is a noise simulation
    def note(text):
        log(f"ring noise ESTIMATE: {text}")

    note(f"ISF from charge kicks and frozen-bias .noise at {env['corner']}, band {band}, "
         f"vctrl {vctrl:.4f} V, step {step * 1e12:.1f} ps")

    # Kicks and the header step in one transient
    run = KickRun(env, band, vctrl, loads, step, folder, note, state)
    try:
        run.start(step)
        t, waves = read_run(folder / "startup.dat")
        cycle = (t >= run.record[0]) & (t <= run.record[1])
        supply = -float(np.mean(waves["ivdda"][cycle]))
        if not supply > 0:
            raise RingNoiseError(f"the ring draws {supply:.4g} A from vdda")
        rail = float(np.mean(waves["vring"][cycle]))

        # Device noise at points through the last cycle before the kicks
        grid = np.arange(NOISE_PHASES) / NOISE_PHASES
        start, stop = run.record
        times = start + grid * (stop - start)
        states = {name: np.interp(times, t, waves[name]) for name in ("out", "n1a", "n2a", "vring")}
        sources, currents = device_noise(env, states, folder, note)

        # Size the kicks from each node's capacitance and swing
        caps, swings = {}, {}
        for node in NODES:
            drivers = RINGS if node == "out" else 1
            caps[node] = node_capacitance(t, waves[node], times, currents[STAGES[node]], drivers)
            swings[node] = float(waves[node][cycle].max() - waves[node][cycle].min())
        run.size(caps, swings)
        run.kicks()
        t, waves = run.finish(supply)
    finally:
        run.close()
    edges = rising(t, waves["out"], run.level)

    # Frequency, power and header sensitivity
    f_a, f_b, f_c = (measure.frequency(t, waves["out"], run.level, *window) for window in run.windows)
    f0 = f_a
    current = mean_over_cycles(t, -waves["ivdda"], edges, run.windows[0])
    power = env["vdd"] * current
    header_hz_per_a = (f_b - (f_a + f_c) / 2) / run.delta
    if not header_hz_per_a > 0:
        raise RingNoiseError(f"a current into vring changed the ring by {header_hz_per_a:.4g} Hz/A, "
                             "expected a rise")
    note(f"ring at {f0 / 1e9:.5f} GHz, header current {current * 1e6:.1f} uA, power {power * 1e3:.3f} mW")
    note(f"header step {run.delta * 1e6:.2f} uA into vring: {(f_b - (f_a + f_c) / 2) / 1e6:.4g} MHz, "
        f"{header_hz_per_a * 1e-12:.4g} MHz/uA")

    # Kick shifts from the kicked run alone
    placed = run.placed
    starts = np.array([kick["start"] for kick in placed])
    centres = np.array([kick["centre"] for kick in placed])
    used = edges[(edges > starts[0] - 12 * run.period) & (edges < run.windows[0][0])]
    phases = kick_phases(used, centres)
    shifts, fit = kick_shifts(used, starts)
    isf, ratios = isf_from(shifts, placed, phases)
    note(f"one-run kick fit: residual {fit['residual_s'] * 1e15:.1f} fs, tail ratio {fit['tail_ratio']:.2f} a cycle")

    # Kick shifts against the same deck unkicked
    comparison = None
    if reference:
        t_ref, ref_waves = reference_run(env, band, vctrl, loads, step, folder, run)
        ref_edges = rising(t_ref, ref_waves["out"], run.level)
        nearest = np.clip(np.searchsorted(ref_edges, used), 1, ref_edges.size - 1)
        nearest -= (used - ref_edges[nearest - 1]) < (ref_edges[nearest] - used)
        ref_shifts, ref_fit = kick_shifts(used, starts, reference=ref_edges[nearest])
        ref_isf, ref_ratios = isf_from(ref_shifts, placed, phases)
        one = np.concatenate([isf[node][1] for node in NODES])
        two = np.concatenate([ref_isf[node][1] for node in NODES])
        comparison = float(np.sqrt(np.mean((one - two) ** 2)) / np.sqrt(np.mean(two ** 2)))
        note(f"two-run kick shifts: residual {ref_fit['residual_s'] * 1e15:.1f} fs, tail ratio "
            f"{ref_fit['tail_ratio']:.2f}; the one-run ISF differs by {100 * comparison:.2f}% RMS of the ISF")
        isf, ratios = ref_isf, ref_ratios

    note("double-charge kicks shift the edges by " + ", ".join(f"{r:.3f}" for r in ratios) + " times a single kick")
    if not ratios or any(not LINEARITY[0] <= r <= LINEARITY[1] for r in ratios):
        raise RingNoiseError(f"kick response is not linear: ratios {ratios} outside {LINEARITY[0]} to {LINEARITY[1]}")

    # Combine
    noise_sources = {node: (grid, *sources[STAGES[node]], RINGS) for node in NODES}
    s_phi, white, flicker = phase_noise(FREQ_HZ, isf, noise_sources, f0)
    levels = {offset: float(dbc(np.interp(np.log(offset), np.log(FREQ_HZ), s_phi))) for offset in REPORT_HZ}
    figure = fom(levels[1e6], 1e6, f0, power)
    bound = float(bound_dbc(1e6, f0, power, env["temp"]))
    for offset, level in levels.items():
        note(f"L({offset / 1e6:g} MHz) = {level:.1f} dBc/Hz")
    note(f"FOM at 1 MHz {figure:.1f} dBc/Hz; 7.33 kT/P bound at 1 MHz {bound:.1f} dBc/Hz")
    margin = check_bound(FREQ_HZ, s_phi, f0, power, env["temp"])
    note(f"the estimate lies {margin:.1f} dB or more above the bound; S_phi = {white:.4g}/f2 + {flicker:.4g}/f3 rad2/Hz")

    cpu = cpu_seconds() - started
    note(f"took {cpu:.1f} s of CPU")
    result = {
        "band": int(band), "vctrl": float(vctrl), "f0_hz": float(f0), "power_w": float(power),
        "header_current_a": float(current), "header_hz_per_a": float(header_hz_per_a), "vring_v": rail,
        "freq_hz": FREQ_HZ.tolist(), "phase_psd_rad2_per_hz": s_phi.tolist(),
        "white_rad2_hz": float(white), "flicker_rad2_hz2": float(flicker),
        "isf": {node: {"phase": isf[node][0].tolist(), "s_per_c": isf[node][1].tolist()} for node in NODES},
        "linearity": ratios, "cpu_s": float(cpu),
    }
    result["method"] = "two-run" if reference else "one-run"
    if comparison is not None:
        result["one_run_rms"] = comparison
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="ESTIMATE of the ring's phase noise from its ISF and .noise")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--reference", action="store_true", default=True,
                        help="take the shifts against the same deck unkicked (the default)")
    parser.add_argument("--one-run", dest="reference", action="store_false",
                        help="take the shifts from the kicked run alone, at half the CPU")
    parser.add_argument("--step", type=float, default=STEP)
    args = parser.parse_args(argv)
    env = spice.environment()

    def log(text):
        print(f"{text} ({cpu_seconds():.0f} s)", flush=True)

    log("measuring the divider and prescaler input loads")
    loads = ringtable.tap_loads(env, env["dir"])
    log("starting the ring in the sequencer's order")
    start = ringtable.Start(env, "ring", loads)
    result = ring_noise(env, args.band, args.vctrl, loads, log, step=args.step, reference=args.reference,
                        state=start.state)
    path = Path(env["dir"]) / f"ringnoise_b{args.band}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    log(f"results written to {path}")


if __name__ == "__main__":
    try:
        main()
    except (RingNoiseError, spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        print(f"ring noise estimate failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
