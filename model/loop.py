"""Edge-by-edge loop model"""

import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from model.tables import interpolate

# Preset sources by preset_sel
PRESET_TAPS = ("vlo", "vmid", "vhi", "vmid")

# The schema carries no source resistance for the taps, so the bias block's budget stands in for it.
TAP_SOURCE_OHM = 3.5e3

# Eight states of the Johnson count, ph[3:0] as an integer
JOHNSON_CODES = (0b0000, 0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000)

TRIM_CODES = 63
NEWTON_LIMIT = 8
PHASE_TOLERANCE = 1e-9


class ModelError(RuntimeError):
    pass


@dataclass
class Controls:
    bias_en: int = 0
    # The model holds no header filter, so it records hdr_rel and runs the same either way
    hdr_rel: int = 0
    preset: int = 0
    preset_sel: int = 0
    mmd_rst: int = 1
    n_sel: int = 0
    ring_en: int = 0
    band: int = 0
    trim: int = 0
    pump_en: int = 0
    out_en: int = 0


@dataclass
class Cycle:
    t0: float
    t1: float
    ring_rises: list = field(default_factory=list)
    johnson: list = field(default_factory=list)
    div8_rises: list = field(default_factory=list)
    fb_rises: list = field(default_factory=list)
    fb_falls: list = field(default_factory=list)
    err1: list = field(default_factory=list)
    err2: list = field(default_factory=list)
    vc_high: int = 0
    vc_low: int = 0
    vctrl: float = 0.0
    vc1: float = 0.0
    phase_error_s: float = None
    clk_out_hz: float = 0.0
    out_en: int = 0


def johnson_next(code):
    """Next ph[3:0] of the prescaler: a shift register whose first stage takes D0 = NOR(q3, q2 and not q1)."""
    q1, q2, q3 = (code >> 1) & 1, (code >> 2) & 1, (code >> 3) & 1
    d0 = int(not (q3 or (q2 and not q1)))
    return ((code << 1) & 0b1110) | d0


def johnson_recovery(code):
    """Input cycles until a start state joins the eight-state count."""
    for cycles in range(17):
        if code in JOHNSON_CODES:
            return cycles
        code = johnson_next(code)
    raise ModelError(f"prescaler state {code:04b} never joins the count")


class Segment:
    """Exact response of the filter to a constant current, with or without the preset.

    Each node voltage is const + slope * dt + sum(c * exp(rate * dt)) for dt from the segment's start.
    """

    def __init__(self, start, v2, v1, current, r, c1, c2, tap=None, tap_ohm=None):
        self.start = start
        if tap is None:
            total = c1 + c2
            tau = r * c1 * c2 / total
            mean = (c1 * v1 + c2 * v2) / total
            final = current * r * c1 / total
            offset = v2 - v1 - final
            self.const2 = mean + c1 / total * final
            self.const1 = mean - c2 / total * final
            self.slope = current / total
            self.terms2 = ((c1 / total * offset, -1.0 / tau),)
            self.terms1 = ((-c2 / total * offset, -1.0 / tau),)
        else:
            # C2 on vctrl, R to vc1, C1 on vc1 and the tap's resistance from vc1 to the tap
            a = 1.0 / (r * c2)
            b = 1.0 / (r * c1)
            g = 1.0 / (tap_ohm * c1)
            u0 = current / c2
            u1 = tap * g
            final2 = ((b + g) * u0 + a * u1) / (a * g)
            final1 = (b * u0 + a * u1) / (a * g)
            half = (a + b + g) / 2
            root = math.sqrt(half * half - a * g)
            rate1, rate2 = -half + root, -half - root
            e0, e1 = v2 - final2, v1 - final1
            alpha1 = ((e1 - e0) - rate2 * e0 / a) / (rate1 - rate2)
            alpha2 = e0 / a - alpha1
            self.const2, self.const1, self.slope = final2, final1, 0.0
            self.terms2 = ((alpha1 * a, rate1), (alpha2 * a, rate2))
            self.terms1 = ((alpha1 * (a + rate1), rate1), (alpha2 * (a + rate2), rate2))

    def vctrl(self, t):
        dt = t - self.start
        value = self.const2 + self.slope * dt
        for c, rate in self.terms2:
            value += c * math.exp(rate * dt)
        return value

    def vc1(self, t):
        dt = t - self.start
        value = self.const1 + self.slope * dt
        for c, rate in self.terms1:
            value += c * math.exp(rate * dt)
        return value


class Loop:
    """The loop's analog blocks, advanced one reference period at a time against the logic's controls."""

    def __init__(self, tables, temp=None, vdd=None, prescaler_state=0, seed=1, period_jitter_s=0.0,
                 tap_ohm=TAP_SOURCE_OHM):
        if tables.pfd is None or tables.tap_delay_s is None or tables.divider_n is None:
            raise ModelError("the loop needs the detector, driver and divider tables")
        self.tables = tables
        self.temp = tables.temp if temp is None else float(temp)
        self.vdd = tables.vdd if vdd is None else float(vdd)
        if not 0 <= prescaler_state < 16:
            raise ModelError(f"prescaler state {prescaler_state} is not 0 to 15")
        self.ref_period = 1.0 / tables.f_ref_hz
        self.tap_ohm = float(tap_ohm)
        self.period_jitter_s = float(period_jitter_s)
        self.random = np.random.default_rng(seed)
        self.filter = (tables.filter["r_ohm"], tables.filter["c1_f"], tables.filter["c2_f"])

        self.t = 0.0
        self.controls = Controls()
        self.queue = []
        self.sequence = 0

        # Start with the filter discharged
        self.segment = Segment(0.0, 0.0, 0.0, 0.0, *self.filter)

        # Ring
        self.running = False
        self.phase = 0.0
        self.kick = 0.0
        self.curve = None
        self.supply_excess = []

        # Divider
        self.divider_generation = 0
        self.divider_count = 0
        self.divider_target = None
        self.fb = 0

        # Prescaler, div8 is q3
        self.johnson = prescaler_state
        self.div8 = prescaler_state >> 3

        # Detector, pump and phase window
        self.up = self.dn = False
        self.dn_time = None
        self.faster = self.slower = False
        self.short = None
        self.late = [False, False]
        self.early = [False, False]
        self.err = [0, 0]
        self.pending_ref = None
        self.record = None

    # Events

    def _push(self, time, kind, data=None):
        self.sequence += 1
        heapq.heappush(self.queue, (time, self.sequence, kind, data))

    def _next_event_time(self, limit):
        return min(self.queue[0][0], limit) if self.queue else limit

    # Filter and pump

    def _open_segment(self, time):
        """Close the running segment at time and start one with the pump's current at the new vctrl."""
        v2 = self.segment.vctrl(time)
        v1 = self.segment.vc1(time)
        c = self.controls
        tables = self.tables
        current = 0.0
        if c.bias_en and c.pump_en:
            if self.slower:
                current += tables.i_slower(c.trim, v2)
            if self.faster:
                current -= tables.i_faster(c.trim, v2)
            current += tables.leak(v2)
        tap = None
        if c.preset:
            tap = tables.tap(PRESET_TAPS[c.preset_sel], self.vdd) if c.bias_en else 0.0
        self.segment = Segment(time, v2, v1, current, *self.filter, tap=tap, tap_ohm=self.tap_ohm)

    # Ring

    def _frequency(self, t):
        f = 1.0 / interpolate(self.tables.ring_vctrl, self.curve, self.segment.vctrl(t))
        for start, share, settle in self.supply_excess:
            if t > start:
                f *= 1.0 + share * math.exp(-(t - start) / settle)
        return f

    def _phase_gain(self, start, stop, f_start):
        """Ring cycles from start to stop by Simpson's rule on the exact vctrl of the segment."""
        middle = self._frequency((start + stop) / 2)
        return (stop - start) * (f_start + 4 * middle + self._frequency(stop)) / 6

    def _advance_ring(self, limit):
        """Advance the ring to limit, or to its next rising edge before limit, which it returns.

        The phase counts cycles since the last rising edge, so a kick can leave it negative.
        """
        start = self.t
        f_start = self._frequency(start)
        needed = 1.0 - self.phase
        guess = start + needed / f_start
        if guess >= limit:
            gained = self._phase_gain(start, limit, f_start) if limit > start else 0.0
            if gained < needed:
                self.phase += gained
                return None
            guess = start + (limit - start) * needed / gained

        # Solve for the edge by Newton's method on the integrated phase
        edge = guess
        for _ in range(NEWTON_LIMIT):
            miss = needed - self._phase_gain(start, edge, f_start)
            edge += miss / self._frequency(edge)
            if abs(miss) < PHASE_TOLERANCE:
                break
        else:
            raise ModelError(f"ring edge after {start:.6e} s did not converge")
        self.phase = 0.0
        return min(max(edge, start), limit)

    def _ring_edge(self, time):
        self.record.ring_rises.append(time)
        if self.period_jitter_s:
            self.phase -= self.random.normal(0.0, self.period_jitter_s) * self._frequency(time)
        self._push(time + self.tables.tap_delay_s, "tap")

    def _tap(self, time):
        # Clock the prescaler from mon_tap
        self.johnson = johnson_next(self.johnson)
        if self.tables.prescaler_delay_s is not None:
            self._push(time + self.tables.prescaler_delay_s, "johnson", self.johnson)

        # Count the divider on mmd_tap
        if self.divider_target is None:
            return
        self.divider_count += 1
        if self.divider_count >= self.divider_target:
            n = 16 + self.controls.n_sel
            ratio, delay, pulse = self.tables.divider(n)
            self._push(time + delay, "fb_rise", (self.divider_generation, pulse))
            self.divider_count = 0
            self.divider_target = ratio

    # Detector

    def _ref(self, time):
        phwin = self.tables.phwin
        if phwin is not None:
            self._push(time + phwin["err1_late_s"], "late", 0)
            self._push(time + phwin["err2_late_s"], "late", 1)
        if self.up:
            return
        self.up = True
        self._push(time + self.tables.pfd["delay_s"], "pump", ("faster", True))
        if self.dn:
            self.record.phase_error_s = self.dn_time - time
            self.short = "faster"
            self._push(time + self.tables.pfd["reset_s"], "reset")
        else:
            self.pending_ref = (time, self.record)

    def _fb_rise(self, time, pulse):
        self.fb = 1
        self.record.fb_rises.append(time)
        self._push(time + pulse, "fb_fall", self.divider_generation)
        phwin = self.tables.phwin
        if phwin is not None:
            self._push(time + phwin["err1_early_s"], "early", 0)
            self._push(time + phwin["err2_early_s"], "early", 1)
        if self.dn:
            return
        self.dn = True
        self.dn_time = time
        self._push(time + self.tables.pfd["delay_s"], "pump", ("slower", True))
        if self.up:
            if self.pending_ref is not None:
                ref_time, record = self.pending_ref
                record.phase_error_s = time - ref_time
                self.pending_ref = None
            self.short = "slower"
            self._push(time + self.tables.pfd["reset_s"], "reset")

    def _reset(self, time):
        self.up = self.dn = False
        self.pending_ref = None
        delay = self.tables.pfd["delay_s"]

        # The side that rose last carries the reset-width pulse, which the pump does not turn into its table
        # current over its width, so it ends early by its table's lost width (late where that is negative)
        for side in ("faster", "slower"):
            lost = self.tables.pfd[f"short_{side}_s"] if side == self.short else 0.0
            self._push(time + delay - lost, "pump", (side, False))
        self.short = None

    def _window(self, time, side, level):
        if side == "late":
            self.late[level] = self.up and not self.dn
        else:
            self.early[level] = self.dn and not self.up
        value = int(self.late[level] or self.early[level])
        if value != self.err[level]:
            self.err[level] = value
            (self.record.err1 if level == 0 else self.record.err2).append((time, value))

    def _event(self, time, kind, data):
        if kind == "tap":
            self._tap(time)
        elif kind == "johnson":
            self.record.johnson.append((time, data))
            level = data >> 3
            if level and not self.div8:
                self.record.div8_rises.append(time)
            self.div8 = level
        elif kind == "fb_rise":
            generation, pulse = data
            if generation == self.divider_generation:
                self._fb_rise(time, pulse)
        elif kind == "fb_fall":
            if data == self.divider_generation and self.fb:
                self.fb = 0
                self.record.fb_falls.append(time)
        elif kind == "ref":
            self._ref(time)
        elif kind == "reset":
            self._reset(time)
        elif kind == "pump":
            name, level = data
            setattr(self, name, level)
            self._open_segment(time)
        elif kind in ("late", "early"):
            self._window(time, kind, data)
        else:
            raise ModelError(f"unknown event {kind}")

    # Stepping

    def _run_to(self, stop):
        """Process every event and ring edge before stop."""
        while True:
            limit = self._next_event_time(stop)
            if self.running:
                edge = self._advance_ring(limit)
                if edge is not None:
                    self.t = edge
                    self._ring_edge(edge)
                    continue
            self.t = limit
            if not self.queue or self.queue[0][0] >= stop:
                break
            time, _, kind, data = heapq.heappop(self.queue)
            self._event(time, kind, data)
        self.t = stop

    def _apply(self, controls, time):
        """Take the logic's outputs at a reference edge."""
        old = self.controls
        self.controls = controls
        tables = self.tables

        # Reset or release the divider
        if controls.mmd_rst and not old.mmd_rst:
            self.divider_generation += 1
            self.divider_target = None
            if self.fb:
                self.fb = 0
                self.record.fb_falls.append(time)
        elif not controls.mmd_rst and (old.mmd_rst or self.divider_target is None):
            self.divider_generation += 1
            self.divider_count = 0
            self.divider_target = tables.first_edge_cycles

        # Start or stop the ring
        run = bool(controls.ring_en and controls.bias_en)
        if run and not self.running:
            self.phase = 0.0
        self.running = run
        self.curve = tables.period_curve(controls.band, self.temp, self.vdd)

        self._open_segment(time)

    def _check(self, controls):
        if not isinstance(controls, Controls):
            raise ModelError("controls must be a Controls")
        if not 0 <= controls.preset_sel <= 3:
            raise ModelError(f"preset_sel {controls.preset_sel} is not 0 to 3")
        if not 0 <= controls.trim <= TRIM_CODES:
            raise ModelError(f"trim {controls.trim} is not 0 to {TRIM_CODES}")
        if not 0 <= controls.n_sel <= 15:
            raise ModelError(f"n_sel {controls.n_sel} is not 0 to 15")
        if not 0 <= controls.band <= 31:
            raise ModelError(f"band {controls.band} is not 0 to 31")

    def step(self, controls, t0, period=None):
        """Advance from the reference edge at t0 to the next one, t0 plus one reference period unless given."""
        self._check(controls)
        t0 = float(t0)
        if t0 < self.t - 1e-15:
            raise ModelError(f"reference edge at {t0:.6e} s lies before the model's time {self.t:.6e} s")
        period = self.ref_period if period is None else float(period)
        if period <= 0:
            raise ModelError("reference period must be positive")
        t1 = t0 + period

        # Run any gap up to t0 under the previous controls, ignoring rounding in the caller's sums
        if t0 - self.t < 1e-15:
            t0 = self.t
            t1 = t0 + period
        else:
            self.record = Cycle(self.t, t0)
            if self.kick:
                self._apply_kick()
            self._run_to(t0)

        record = Cycle(t0, t1, out_en=int(controls.out_en))
        self.record = record
        if self.kick:
            self._apply_kick()
        if self.tables.vwin is not None:
            vc1 = self.segment.vc1(t0)
            record.vc_high = int(vc1 > self.tables.window_trip("vc_high_above_v", self.vdd))
            record.vc_low = int(vc1 < self.tables.window_trip("vc_low_below_v", self.vdd))
        self._apply(controls, t0)
        start_phase = self.phase
        was_running = self.running
        self._push(t0, "ref")
        self._run_to(t1)
        self._open_segment(t1)

        record.vctrl = self.segment.vctrl(t1)
        record.vc1 = self.segment.vc1(t1)
        if was_running:
            record.clk_out_hz = (len(record.ring_rises) + self.phase - start_phase) / period
        return record

    # Drift, supply and phase cases

    def set_temp(self, celsius):
        self.temp = float(celsius)

    def set_vdd(self, volts):
        """Step the supply. The DC pushing of the ring table applies from the next edge, and with a supply_step
        table the ring first jumps by the transistor step's own pushing, which decays to the DC rate as the
        header's gate filter settles."""
        if volts <= 0:
            raise ModelError("supply must be positive")
        step = float(volts) - self.vdd
        table = self.tables.supply_step
        if table is not None and step != 0 and self.running:
            jump = (table["up_per_v"] if step > 0 else table["down_per_v"]) * step
            settled = (self.tables.pushing_per_v or 0.0) * step
            self.supply_excess.append((self.t, (1.0 + jump) / (1.0 + settled) - 1.0, table["settle_s"]))
        self.vdd = float(volts)

    def kick_phase(self, seconds):
        """Move every later ring edge by seconds (positive: later, so fb is late), from the model's time on."""
        if not self.running:
            raise ModelError("the ring is not running")
        self.kick += float(seconds)

    def _apply_kick(self):
        # Take the kick inside the next step so that an edge it fires lands in that step's record
        self.phase -= self.kick * self._frequency(self.t)
        self.kick = 0.0
        while self.phase >= 1.0:
            self.phase -= 1.0
            self._ring_edge(self.t)

    def start_locked(self, controls, vctrl, t0):
        """Place the loop in lock with the filter at vctrl and an fb edge due exactly at the reference edge t0."""
        self._check(controls)
        if controls.mmd_rst or not controls.ring_en or not controls.bias_en or controls.preset:
            raise ModelError("a locked start needs bias_en and ring_en high, mmd_rst and preset low")
        tables = self.tables
        self.controls = controls
        self.curve = tables.period_curve(controls.band, self.temp, self.vdd)
        period = interpolate(tables.ring_vctrl, self.curve, vctrl)
        ratio, delay, _ = tables.divider(16 + controls.n_sel)

        # Put the last ring edge one period before the one that makes the fb edge
        edge = t0 - delay - tables.tap_delay_s
        self.t = edge - period
        self.queue = []
        self.running = True
        self.phase = 0.0
        self.divider_generation += 1
        self.divider_count = ratio - 1
        self.divider_target = ratio
        self.segment = Segment(self.t, vctrl, vctrl, 0.0, *self.filter)
        self.record = Cycle(self.t, t0)
        self._open_segment(self.t)


def locked_controls(band, trim, n):
    return Controls(bias_en=1, hdr_rel=1, preset=0, preset_sel=1, mmd_rst=0, n_sel=n - 16, ring_en=1, band=band,
                    trim=trim, pump_en=1, out_en=1)


def phase_step(tables, band, trim, n, vctrl, step_s=-2e-9, settle_cycles=200, cycles=120, temp=None, vdd=None):
    """Phase error at each reference edge after a step of the reference, from a locked start.

    step_s is the change of the phase error, t_fb - t_ref: a negative step moves the reference later,
    so that fb is early at the first edge after the step. Index 0 is that edge.
    """
    if step_s == 0:
        raise ModelError("the step must not be zero")
    loop = Loop(tables, temp=temp, vdd=vdd)
    controls = locked_controls(band, trim, n)
    t = 10 * loop.ref_period
    loop.start_locked(controls, vctrl, t)
    for _ in range(settle_cycles):
        loop.step(controls, t)
        t += loop.ref_period

    # Stretch or shrink the cycle before the step
    last = loop.step(controls, t, period=loop.ref_period - step_s)
    t = last.t1
    errors = []
    for _ in range(cycles):
        errors.append(loop.step(controls, t).phase_error_s)
        t += loop.ref_period
    return errors
