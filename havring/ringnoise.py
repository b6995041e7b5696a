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
RAIL = "vring"
KICKED = NODES | {RAIL: "xring.vring"}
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

# vring's recovery after a kick, fitted on its mean over each cycle
RECOVERY_RATIOS = np.round(np.arange(0.02, 0.981, 0.01), 2)
DRIFT_KNOT = 8
LINEARITY = (1.8, 2.2)
FLAT = 0.1

HEADER_SHARE = 0.01
HEADER_EDGE = 50e-12
HEADER_SETTLE = 7
HEADER_WINDOW = 5

NOISE_PHASES = 24
NOISE_SWEEP = "dec 4 1k 10g"
NOISE_TOP = 10e9
FIT_TOLERANCE = 0.25
CALIBRATION_OHMS = 10e3

# A device whose density stays under this share of its stage's is let through a poor W + F/f fit,
# because off devices give gate and junction shot noise of other shapes
FIT_FLOOR = 0.01

# Devices on each kicked node, per ring, and the count of rings
STAGES = {"n1a": "stage1", "n2a": "stage2", "out": "nand"}
RINGS = 2

# Frozen circuits of each stage kind, by instance prefix, with their subcircuit files
FROZEN = {"stage1": ("x1", "ring_stage.sp"), "stage2": ("x2", "ring_stage.sp"), "nand": ("x3", "ring_mnand.sp")}
KIND_NODE = {kind: node for node, kind in STAGES.items()}

# Device groups of the ring's share, in the order they are reported
GROUPS = {"stage_nmos": "stage NMOS", "stage_pmos": "stage PMOS", "nand": "merging NAND",
          "analog_slices": "analog slices", "band_switches": "band switches"}

# Load cells by the stage node they load in ring A
LOAD_NODES = {"n1a": "n1a", "n2a": "n2a"}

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


def rail_recovery(t, rail, edges, starts, knot=DRIFT_KNOT):
    """Ratio a cycle at which vring's mean over each cycle returns after a kick, and each kick's first deviation.

    The cycle means are fitted to a smooth drift plus, for each kick, a decay that starts in the first whole
    cycle after it, with one ratio for all kicks chosen by least squares. The cycle a kick falls in is left out.
    """
    edges = edge_record(edges, "kicked edges")
    last = kick_edges(edges, starts)
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (rail[1:] + rail[:-1]) / 2)])
    means = np.diff(np.interp(edges, t, area)) / np.diff(edges)
    index = np.arange(means.size)
    after = index[:, None] - last[None, :]
    keep = ~np.any(after == 0, axis=1)
    base = spline_basis(index.astype(float), knot)
    scale = float(np.std(means)) or 1.0
    best = None
    for ratio in RECOVERY_RATIOS:
        decays = np.where(after >= 1, ratio ** np.clip(after - 1, 0, None), 0.0)
        matrix = np.hstack([base, decays])[keep]
        solution, _, rank, _ = np.linalg.lstsq(matrix, means[keep] / scale, rcond=None)
        if rank < matrix.shape[1]:
            raise RingNoiseError("the recovery fit of vring is singular; the kicks are too close or the record short")
        error = float(np.sqrt(np.mean((means[keep] / scale - matrix @ solution) ** 2)))
        if best is None or error < best[0]:
            best = (error, ratio, solution)
    error, ratio, solution = best
    if ratio >= RECOVERY_RATIOS[-1]:
        raise RingNoiseError(f"vring's recovery ratio reached the top of its range ({ratio:.2f} a cycle)")
    return float(ratio), solution[base.shape[1]:] * scale, error * scale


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


def isf_of(isf, weights, grid):
    """A source's ISF on grid, the weighted sum of the node ISFs its current enters and leaves."""
    missing = [node for node in weights if node not in isf]
    if missing:
        raise RingNoiseError(f"no ISF for {', '.join(missing)}")
    return sum(weight * periodic(*isf[node], grid) for node, weight in weights.items())


def stationary_density(freq, psd, points):
    """A stationary source's density at points, log-log between the sweep's points and flat beyond its ends."""
    freq = measure.as_vector(freq, "noise frequencies", 2, error=RingNoiseError)
    psd = measure.as_vector(psd, "noise density", freq.size, error=RingNoiseError)
    if psd.size != freq.size or np.any(psd <= 0):
        raise RingNoiseError("a stationary source's density must be positive at every frequency of its sweep")
    where = np.clip(np.log(np.asarray(points, dtype=float)), np.log(freq[0]), np.log(freq[-1]))
    return np.exp(np.interp(where, np.log(freq), np.log(psd)))


def phase_noise(freq, isf, sources, f0, points=360):
    """Return S_phi(f) in rad2/Hz, its white and flicker coefficients a and b, and the same by group.

    isf maps a node to (phases, s_per_c). Each source is a dict with its group, its count of independent
    equal copies and weights, which map nodes to the share of its current that enters them (a PMOS on
    vring enters its node and leaves vring: {node: 1, "vring": -1}). A device frozen through the cycle
    gives phases, white (A2/Hz) and flicker (A2), and adds count mean(h2 W) to the white part and
    count mean(h sqrt(F))2 to the flicker part. A source that does not vary over the cycle gives freq and
    psd (A2/Hz), and each harmonic k of its ISF picks up its density at k f0. The sources add in power,
    so S_phi = a/f2 + b/f3 plus the stationary sources' own density near the carrier.
    """
    freq = measure.as_vector(freq, "frequencies", 1, error=RingNoiseError)
    grid = (np.arange(points) + 0.5) / points
    total = np.zeros_like(freq)
    white = flicker = 0.0
    groups = {}
    for source in sources:
        h = isf_of(isf, source["weights"], grid)
        count = source["count"]
        if "psd" in source:
            # Two-sided harmonics of h, paired into one-sided terms
            harmonics = np.abs(np.fft.rfft(h) / points) ** 2
            pairs = np.full(harmonics.size, 2.0)
            pairs[0] = 1.0
            if points % 2 == 0:
                pairs[-1] = 1.0
            k = np.arange(1, harmonics.size)
            w = count * float(np.sum(pairs[1:] * harmonics[1:] * stationary_density(source["freq"], source["psd"],
                                                                                     k * f0)))
            f = 0.0
            near = count * harmonics[0] * stationary_density(source["freq"], source["psd"], freq)
        else:
            density = periodic(source["phases"], source["white"], grid)
            corner = periodic(source["phases"], source["flicker"], grid)
            if np.any(density < 0) or np.any(corner < 0):
                raise RingNoiseError(f"negative noise density in {source.get('name', source['group'])}")
            w = count * float(np.mean(h ** 2 * density))
            f = count * float(np.mean(h * np.sqrt(corner)) ** 2)
            near = np.zeros_like(freq)

        # S_eps = (white + flicker/f)/(2 pi f)^2 and S_phi = (2 pi f0)^2 S_eps
        psd = f0 ** 2 * (w / freq ** 2 + f / freq ** 3 + near / freq ** 2)
        part = groups.setdefault(source["group"], {"s_phi": np.zeros_like(freq), "white": 0.0, "flicker": 0.0})
        part["s_phi"] = part["s_phi"] + psd
        part["white"] += f0 ** 2 * w
        part["flicker"] += f0 ** 2 * f
        total = total + psd
        white += w
        flicker += f
    return total, f0 ** 2 * white, f0 ** 2 * flicker, groups


def lumped_sources(sources):
    """Each node's stage total as one source, the form the estimate took before devices were parted."""
    return [{"group": node, "weights": {node: 1.0}, "phases": phases, "white": white, "flicker": flicker,
             "count": count} for node, (phases, white, flicker, count) in sources.items()]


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
    for node, net in KICKED.items():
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
        for offset, node in enumerate(KICKED):
            kicks.append((node, (j + offset / len(KICKED)) / KICKS_PER_NODE, 1))
    return kicks


def double_plan(placed, shifts, phases):
    """Doubled kicks where each node's single kicks moved the edges most on a flat part of the ISF.

    A single counts as flat when its neighbours in phase lie within FLAT of it, because a double
    lands a few picoseconds from its single and the ratio check must not read the ISF's slope.
    Ring A's first node gets a second double at its largest flat shift of the other sign.
    """
    kicks = []
    for node in KICKED:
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
        self.trains = {node: [] for node in KICKED}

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
            for node in KICKED:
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
        self.caps = caps
        self.charge = {node: KICK_SHARE * caps[node] * swings[node] for node in KICKED}
        for node in KICKED:
            self.log(f"{node}: {caps[node] * 1e15:.1f} fF, swing {swings[node]:.4f} V, "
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
    for node, net in KICKED.items():
        silent = [(kick["start"], 0.0) for kick in run.placed if kick["node"] == node]
        deck = deck.replace(f"ik_{node} 0 {net} dc 0 pwl({pulses([])})", f"ik_{node} 0 {net} dc 0 pwl({pulses(silent)})")
    deck = deck.replace(f"ih 0 xring.vring dc 0 pwl({pulses([])})", f"ih 0 xring.vring dc 0 pwl({run.header_pwl()})")
    deck += "\n".join([".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(SAVED),
                       f"tran {step:.4e} {run.end:.6e} 0 {step:.4e}",
                       f"wrdata unkicked.dat {' '.join(SAVED)}", ".endc", ".end"]) + "\n"
    spice.run(deck, folder, "unkicked")
    return read_run(folder / "unkicked.dat")


# Frozen-bias noise

def netlist_lines(path):
    """Lines of a netlist file with continuation lines joined and comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def rail_devices(path):
    """MOS devices of a cell by lower-case name, each True when its source is the starved rail vring."""
    found = {}
    for line in netlist_lines(path):
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in spice.MOS_MODELS:
            found[words[0].lower()] = words[3] == "vring"
    if not found:
        raise RingNoiseError(f"{path} holds no MOS device")
    return found


def load_cells(path, band, vctrl, vdd):
    """Frozen load cells of the twin ring at a band and control voltage, with the stage nodes they load.

    Returns {cell: (parameters, gate voltage, group)} and {node: {cell: count}}. Cells with the same
    parameters and gate voltage share one frozen copy, because a cell's switch sits behind its
    capacitors and its bias does not follow the node.
    """
    levels = dict(zip(ringtable.CODES, ringtable.band_levels(band)))
    cells, counts = {}, {node: {} for node in LOAD_NODES}
    for line in netlist_lines(path):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] != "ring_load" or words[1] not in LOAD_NODES:
            continue
        gate = words[3]
        if gate == "vctrl":
            voltage, group = vctrl, "analog_slices"
        elif gate in levels:
            voltage, group = vdd * levels[gate], "band_switches"
        else:
            raise RingNoiseError(f"load {words[0]} is gated by {gate}, neither vctrl nor a band line")
        parameters = " ".join(words[6:])
        key = f"{group} {parameters} {voltage:.6f}"
        name = cells.setdefault(key, (f"l{len(cells)}", parameters, voltage, group))[0]
        counts[words[1]][name] = counts[words[1]].get(name, 0) + 1
    if not all(counts.values()):
        raise RingNoiseError(f"{path} gives no load cell on " + ", ".join(n for n, c in counts.items() if not c))
    return {name: (parameters, voltage, group) for name, parameters, voltage, group in cells.values()}, counts


def noise_deck(env, states, phases, cells):
    """One deck with every stage kind frozen at every phase, the load cells, and a resistor to check the units.

    Every frozen output current is sensed into one summed output, so that one noise analysis gives each
    device's own density (a device reaches only its own output).
    """
    vdd = env["vdd"]
    lines = ["frozen ring stages for .noise",
             f".include {env['header']}",
             f".include {ANALOG / 'ring_stage.sp'}",
             f".include {ANALOG / 'ring_mnand.sp'}",
             f".include {ANALOG / 'ring_load.sp'}",
             ".options method=trap",
             "vin_noise noise_in 0 dc 0 ac 1",
             "vcal_supply cal_top 0 dc 0.5",
             f"rcal cal_top cal_sense {CALIBRATION_OHMS:g}",
             "vcal cal_sense 0 dc 0"]
    sensed = []
    for j in range(phases):
        out, n1a, n2a, vring = (states[name][j] for name in ("out", "n1a", "n2a", "vring"))
        lines += [f"vr{j} r{j} 0 dc {vring:.6f}",
                  f"vin1_{j} a{j} 0 dc {out:.6f}",
                  f"vo1_{j} b{j} 0 dc {n1a:.6f}",
                  f"x1_{j} a{j} b{j} r{j} 0 ring_stage",
                  f"vin2_{j} c{j} 0 dc {n1a:.6f}",
                  f"vo2_{j} d{j} 0 dc {n2a:.6f}",
                  f"x2_{j} c{j} d{j} r{j} 0 ring_stage",
                  f"vin3_{j} e{j} 0 dc {n2a:.6f}",
                  f"ven_{j} g{j} 0 dc {vdd:.6f}",
                  f"vo3_{j} f{j} 0 dc {out:.6f}",
                  f"x3_{j} e{j} g{j} f{j} r{j} 0 ring_mnand"]
        sensed += [f"vo{number}_{j}" for number in (1, 2, 3)]

    # Both plates of a cell on one held node, as rings A and B run in phase
    for name, (parameters, voltage, _) in cells.items():
        lines += [f"v{name} p{name} 0 dc {vdd / 2:.6f}",
                  f"vg{name} g{name} 0 dc {voltage:.6f}",
                  f"x{name} p{name} p{name} g{name} 0 ring_load {parameters}"]
    loads = [f"v{name}" for name in cells]

    # Sum every sensed current
    previous = "0"
    for k, source in enumerate(["vcal"] + sensed + loads):
        lines.append(f"hsum{k} sum{k} {previous} {source} 1")
        previous = f"sum{k}"
    lines += [".control", "set num_threads=1", "op",
              *[f"print {name}#branch" for name in sensed + [f"vr{j}" for j in range(phases)]],
              f"noise v({previous}) vin_noise {NOISE_SWEEP} 1",
              "setplot noise1",
              "set filetype=ascii",
              "write frozen_noise.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Scale and vectors of an ASCII raw file; a name written twice keeps its first vector."""
    path = Path(path)
    if not path.exists():
        raise RingNoiseError(f"{path} was not written")
    text = path.read_text(errors="replace")
    try:
        head, values = text.split("\nValues:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head)[1])
        points = int(re.search(r"(?m)^No\. Points:\s*(\d+)", head)[1])
        names = re.findall(r"(?m)^\t\d+\t(\S+)\t", head.split("\nVariables:\n", 1)[1])
        numbers = np.array([float(word) for word in values.split()]).reshape(points, count + 1)
    except (ValueError, TypeError, IndexError) as error:
        raise RingNoiseError(f"{path} is not an ASCII raw file of the expected shape: {error}") from None
    if len(names) != count or not np.all(np.isfinite(numbers)):
        raise RingNoiseError(f"{path} lists {len(names)} of {count} vectors or holds a value that is not finite")
    found = {}
    for index, name in enumerate(names):
        found.setdefault(name, numbers[:, index + 1])
    return found


def device_totals(vectors):
    """Each noise generator's own output density squared, by its path of lower-case instance names.

    A device's total is the vector whose name others extend with the name of one of its sources.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            found[name[len("onoise_"):].lower()] = vectors[name] ** 2
    return found


def device_noise(env, states, folder, log, cells):
    """White and flicker output current noise of each device at each phase, from .noise at frozen bias.

    The quasi-static densities stand in for the cyclostationary noise of the running ring, which
    ngspice cannot simulate, so they only serve the estimate. Returns the devices' (white, flicker)
    by (stage kind, device), each load cell's density over the sweep, the sweep, each stage kind's total
    (white, flicker) as the lumped form took it, and the DC output currents.
    """
    phases = len(states["out"])
    printed = spice.run(noise_deck(env, states, phases, cells), folder, "frozen")

    # Output currents at the frozen points, positive into the node
    values = dict(re.findall(r"(?m)^(vo\d_\d+|vr\d+)#branch\s*=\s*(\S+)", printed))
    currents = {}
    for number, kind in enumerate(("stage1", "stage2", "nand"), 1):
        names = [f"vo{number}_{j}" for j in range(phases)]
        if any(name not in values for name in names):
            raise RingNoiseError(f"the frozen deck printed no output current for some {kind} points")
        currents[kind] = np.array([float(values[name]) for name in names])

    # One ring's draw from vring, positive out of the rail
    names = [f"vr{j}" for j in range(phases)]
    if any(name not in values for name in names):
        raise RingNoiseError("the frozen deck printed no rail current for some points")
    currents[RAIL] = -np.array([float(values[name]) for name in names])

    vectors = read_raw(folder / "frozen_noise.raw")
    if "frequency" not in vectors:
        raise RingNoiseError("the frozen deck's noise plot has no frequency")
    freq = vectors["frequency"]
    totals = device_totals(vectors)

    # Check the units on the resistor
    expected = 4 * BOLTZMANN * (env["temp"] + 273.15) / CALIBRATION_OHMS
    if "rcal" not in totals or np.max(np.abs(totals["rcal"] / expected - 1)) > 0.01:
        got = totals["rcal"].mean() if "rcal" in totals else 0.0
        raise RingNoiseError(f"the calibration resistor gave {got:.4g} A2/Hz against {expected:.4g}")

    # Densities by stage kind, device and phase
    devices, lumped = {}, {}
    worst = 0.0
    for kind, (prefix, cell) in FROZEN.items():
        names = rail_devices(ANALOG / cell)
        white = {name: [] for name in names}
        flicker = {name: [] for name in names}
        stage_white, stage_flicker = [], []
        for j in range(phases):
            inside = {}
            for path, psd in totals.items():
                parts = path.split(".")
                if parts[1:2] == [f"{prefix}_{j}"]:
                    inside.setdefault(".".join(parts[2:3]), []).append(psd)
            if set(inside) != set(names):
                raise RingNoiseError(f"{kind} at phase {j} lists noise generators in {sorted(inside)}, not in its MOS "
                                     f"devices {sorted(names)}")
            own = {name: sum(inside[name]) for name in names}
            stage = sum(own.values())
            for name, psd in own.items():
                w, f, deviation = split_flicker(freq, psd)
                if deviation > FIT_TOLERANCE and np.max(psd / stage) > FIT_FLOOR:
                    raise RingNoiseError(f"{kind} {name} at phase {j}/{phases}: W + F/f misses the .noise density "
                                         f"by {100 * deviation:.0f}%")
                if np.max(psd / stage) > FIT_FLOOR:
                    worst = max(worst, deviation)
                white[name].append(w)
                flicker[name].append(f)
            w, f, deviation = split_flicker(freq, stage)
            stage_white.append(w)
            stage_flicker.append(f)
        for name, rail in names.items():
            devices[(kind, name)] = (np.array(white[name]), np.array(flicker[name]), rail)
        lumped[kind] = (np.array(stage_white), np.array(stage_flicker))

    # Each load cell's whole density, its switch and its capacitors' resistors
    loads = {}
    for name in cells:
        paths = [path for path in totals if path.split(".")[1:2] == [f"x{name}"]]
        if not paths:
            raise RingNoiseError(f"the noise plot lists no generator in load cell {name}")
        loads[name] = sum(totals[path] for path in paths)
    log(f".noise at {phases} phases of 3 stage kinds, {sum(len(rail_devices(ANALOG / c)) for _, c in FROZEN.values())} "
        f"devices a phase, and {len(cells)} load cells in one run; W + F/f fits within {100 * worst:.1f}% "
        f"wherever a device gives over {100 * FIT_FLOOR:g}% of its stage's density")
    return devices, loads, freq, lumped, currents


def node_capacitance(t, wave, times, current, drivers):
    """Capacitance of a node from its drivers' frozen-bias current over its slew rate, over its transitions."""
    slope = np.interp(times, t, np.gradient(wave, t))
    fast = np.abs(slope) > 0.5 * np.abs(slope).max()
    values = drivers * current[fast] / slope[fast]
    if np.any(values <= 0):
        raise RingNoiseError("a node's frozen-bias current opposes its slew; the recorded cycle and the "
                             "frozen points disagree")
    return float(np.median(values))


def rail_capacitance(t, wave, times, supply, drawn):
    """Capacitance on vring from the header's current less the stages' frozen-bias draw, over its slew rate."""
    slope = np.interp(times, t, np.gradient(wave, t))
    fast = np.abs(slope) > 0.5 * np.abs(slope).max()
    values = (np.interp(times, t, supply)[fast] - drawn[fast]) / slope[fast]
    if np.median(values) <= 0:
        raise RingNoiseError("vring's slew opposes the header's current less the stages' draw; the recorded "
                             "cycle and the frozen points disagree")
    return float(np.median(values))


def ring_sources(devices, loads, sweep, cells, cell_counts, grid):
    """Every device and load cell of the twin ring as a source for phase_noise.

    A PMOS whose source is vring takes its node's ISF less vring's, an NMOS its node's. Each stage device
    has a copy in each ring, the merging NAND's two halves both drive out, and a load cell's current
    enters the node of both rings at once.
    """
    sources = []
    for (kind, name), (white, flicker, rail) in devices.items():
        node = KIND_NODE[kind]
        if kind == "nand":
            group = "nand"
        else:
            group = "stage_pmos" if rail else "stage_nmos"
        weights = {node: 1.0, "vring": -1.0} if rail else {node: 1.0}
        sources.append({"name": f"{kind} {name}", "group": group, "weights": weights, "phases": grid,
                        "white": white, "flicker": flicker, "count": RINGS})
    for node, counted in cell_counts.items():
        for cell, count in counted.items():
            sources.append({"name": f"{node} {cell}", "group": cells[cell][2], "weights": {node: 1.0},
                            "freq": sweep, "psd": loads[cell], "count": count})
    if set(source["group"] for source in sources) - set(GROUPS):
        raise RingNoiseError("a source falls outside the reported groups")
    return sources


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
    isf = {node: ([], []) for node in KICKED}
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
    an estimate: the ISF of each stage node of ring A and of vring from charge kicks in one transient of the
    ring fixture at the given band and control voltage, and the stages' output current noise from .noise at
    frozen bias points through one cycle, device by device. Ring B is taken equal to ring A. The header's
    current noise is left to the loop's noise budget through header_hz_per_a.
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
        cells, cell_counts = load_cells(ANALOG / "twinring.sp", band, vctrl, env["vdd"])
        devices, loads, sweep, lumped, currents = device_noise(env, states, folder, note, cells)

        # Size the kicks from each node's capacitance and swing
        caps, swings = {}, {}
        for node in NODES:
            drivers = RINGS if node == "out" else 1
            caps[node] = node_capacitance(t, waves[node], times, currents[STAGES[node]], drivers)
            swings[node] = float(waves[node][cycle].max() - waves[node][cycle].min())

        # Take vring's capacitance from the header's current less the stages' draw, because no stage drives it
        caps[RAIL] = rail_capacitance(t, waves[RAIL], times, -waves["ivdda"], RINGS * currents[RAIL])
        swings[RAIL] = float(waves[RAIL][cycle].max() - waves[RAIL][cycle].min())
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
    v_a, v_b, v_c = (mean_over_cycles(t, waves[RAIL], edges, window) for window in run.windows)
    rail_siemens = run.delta / (v_b - (v_a + v_c) / 2)

    # Kick shifts from the kicked run alone
    placed = run.placed
    starts = np.array([kick["start"] for kick in placed])
    centres = np.array([kick["centre"] for kick in placed])
    used = edges[(edges > starts[0] - 12 * run.period) & (edges < run.windows[0][0])]
    phases = kick_phases(used, centres)
    shifts, fit = kick_shifts(used, starts)
    isf, ratios = isf_from(shifts, placed, phases)
    note(f"one-run kick fit: residual {fit['residual_s'] * 1e15:.1f} fs, tail ratio {fit['tail_ratio']:.2f} a cycle")

    # vring's recovery from the kicks, and its capacitance from the first deviation of each single on it
    period = 1 / f0
    recovery, deviations, _ = rail_recovery(t, waves[RAIL], used, starts)
    tau = -period / np.log(recovery)
    settled = used[np.searchsorted(used, starts)] - centres
    singles = [k for k, kick in enumerate(placed) if kick["node"] == RAIL and kick["scale"] == 1]
    kicked_caps = [placed[k]["charge"] / deviations[k] * np.exp(-settled[k] / tau) * tau / period * (1 - recovery)
                   for k in singles]
    rail_cap = float(np.median(kicked_caps))
    note(f"vring recovers by {recovery:.2f} a cycle after a kick, a time constant of {tau * 1e12:.0f} ps "
         f"({tau / period:.2f} cycles); its kicks give {rail_cap * 1e12:.3f} pF against "
         f"{run.caps[RAIL] * 1e12:.3f} pF from the frozen draw, and C over the time constant "
         f"{rail_cap / tau * 1e3:.2f} mS against {rail_siemens * 1e3:.2f} mS from the header step")

    # Kick shifts against the same deck unkicked
    comparison = None
    if reference:
        t_ref, ref_waves = reference_run(env, band, vctrl, loads, step, folder, run)
        ref_edges = rising(t_ref, ref_waves["out"], run.level)
        nearest = np.clip(np.searchsorted(ref_edges, used), 1, ref_edges.size - 1)
        nearest -= (used - ref_edges[nearest - 1]) < (ref_edges[nearest] - used)
        ref_shifts, ref_fit = kick_shifts(used, starts, reference=ref_edges[nearest])
        ref_isf, ref_ratios = isf_from(ref_shifts, placed, phases)
        one = np.concatenate([isf[node][1] for node in KICKED])
        two = np.concatenate([ref_isf[node][1] for node in KICKED])
        comparison = float(np.sqrt(np.mean((one - two) ** 2)) / np.sqrt(np.mean(two ** 2)))
        note(f"two-run kick shifts: residual {ref_fit['residual_s'] * 1e15:.1f} fs, tail ratio "
            f"{ref_fit['tail_ratio']:.2f}; the one-run ISF differs by {100 * comparison:.2f}% RMS of the ISF")
        isf, ratios = ref_isf, ref_ratios

    doubled = [kick["node"] for kick in placed if kick["scale"] != 1]
    note("double-charge kicks shift the edges by " + ", ".join(f"{r:.3f} ({node})" for r, node in zip(ratios, doubled))
         + " times a single kick")
    if not ratios or any(not LINEARITY[0] <= r <= LINEARITY[1] for r in ratios):
        raise RingNoiseError(f"kick response is not linear: ratios {ratios} outside {LINEARITY[0]} to {LINEARITY[1]}")

    # Compare vring's kicked ISF with the flat -K/f0 of the header step
    flat = -header_hz_per_a / f0
    h_vring = float(np.mean(periodic(*isf[RAIL], grid)))
    low, high = float(np.min(isf[RAIL][1])), float(np.max(isf[RAIL][1]))
    note(f"vring's kicked ISF runs from {low:.4g} to {high:.4g} s/C with a mean of {h_vring:.4g} s/C, "
         f"{100 * (h_vring / flat - 1):+.1f}% against {flat:.4g} s/C from the header step")
    note("mean ISF " + ", ".join(f"{np.mean(isf[node][1]):.4g}" for node in NODES) + " s/C on " + ", ".join(NODES))

    # Combine the devices in power
    sources = ring_sources(devices, loads, sweep, cells, cell_counts, grid)
    s_phi, white, flicker, groups = phase_noise(FREQ_HZ, isf, sources, f0)
    lumped_phi, lumped_white, lumped_flicker, _ = phase_noise(
        FREQ_HZ, isf, lumped_sources({node: (grid, *lumped[STAGES[node]], RINGS) for node in NODES}), f0)
    note(f"stages lumped as before: S_phi = {lumped_white:.4g}/f2 + {lumped_flicker:.4g}/f3 rad2/Hz")
    flat_isf = dict(isf, **{RAIL: (np.array([0.0, 0.5]), np.full(2, flat))})
    flat_phi, flat_white, flat_flicker, _ = phase_noise(FREQ_HZ, flat_isf, sources, f0)
    note(f"devices with vring's ISF flat at the header step's value, as before: S_phi = {flat_white:.4g}/f2 + "
         f"{flat_flicker:.4g}/f3 rad2/Hz")
    held = [dict(source, weights={node: 1.0 for node in source["weights"] if node != "vring"}) for source in sources]
    _, held_white, held_flicker, _ = phase_noise(FREQ_HZ, isf, held, f0)
    note(f"devices with vring held, each on its node's ISF alone: S_phi = {held_white:.4g}/f2 + "
         f"{held_flicker:.4g}/f3 rad2/Hz")
    for key, label in GROUPS.items():
        part = groups.get(key, {"white": 0.0, "flicker": 0.0})
        note(f"{label}: S_phi = {part['white']:.4g}/f2 + {part['flicker']:.4g}/f3 rad2/Hz")
    shares = sorted(((source["name"], phase_noise(FREQ_HZ, isf, [source], f0)[2]) for source in sources
                     if "phases" in source), key=lambda item: -item[1])
    note("largest flicker terms: " + ", ".join(f"{name} {value:.3g}" for name, value in shares[:4]))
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
        "groups": {key: {"phase_psd_rad2_per_hz": groups[key]["s_phi"].tolist(),
                         "white_rad2_hz": float(groups[key]["white"]),
                         "flicker_rad2_hz2": float(groups[key]["flicker"])} for key in GROUPS},
        "lumped_phase_psd_rad2_per_hz": lumped_phi.tolist(), "lumped_white_rad2_hz": float(lumped_white),
        "lumped_flicker_rad2_hz2": float(lumped_flicker), "vring_s_per_c": h_vring, "vring_flat_s_per_c": float(flat),
        "flat_vring_phase_psd_rad2_per_hz": flat_phi.tolist(), "flat_vring_white_rad2_hz": float(flat_white),
        "flat_vring_flicker_rad2_hz2": float(flat_flicker), "vring_recovery_ratio": recovery,
        "vring_tau_s": float(tau), "vring_kicked_c_f": rail_cap, "vring_siemens": float(rail_siemens),
        "isf": {node: {"phase": isf[node][0].tolist(), "s_per_c": isf[node][1].tolist()} for node in KICKED},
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
