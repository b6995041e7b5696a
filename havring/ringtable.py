"""Ring period table"""

import re
from pathlib import Path

import numpy as np

from havring import measure, spice

BANDS = 32
CODES = [f"fine_on{k}" for k in range(3)] + [f"coarse_on{k}" for k in range(7)]
TAPS = ("vlo", "vtl", "vmid", "vth", "vhi")

# The loop deck's fixed step, 1/(50 x 1.0 GHz), with its integration and options
STEP = 20e-12
OPTIONS = "method=trap rshunt=1e12"

EN_TIME = 1e-9
EDGE = 50e-12

# The ring's period settles within 0.01% about 65 ns after the ring starts at ss_hot, behind the header's
# gate node, while a new control voltage settles within 2.5 ns and a new band code within 6 ns, so every
# run starts the ring once and steps through its points.
STARTUP = 70e-9
SETTLE_VCTRL = 2.5e-9
SETTLE_BAND = 6e-9
SETTLE_CYCLES = 2
CYCLES = 3
POINTS_PER_RUN = 64

# Probe window, long enough for three periods of the slowest band at ss_hot
PROBE_WINDOW = 14e-9
PROBE_STARTUP = 8e-9
PROBE_MARGIN = 1.02

# Bound at another temperature of the same corner, where the header holds the drift to a few percent
LIKE_MARGIN = 1.25

# Wire estimates of the macro's analog part
WIRE_RING_OUT = 1e-15
WIRE_TAP = 10e-15

# The pump's mirror gates on the bias lines, 36 um2 on ibp and 2 um2 on ibn
C_IBP = 300e-15
C_IBN = 20e-15


class RingTableError(RuntimeError):
    pass


def band_levels(band):
    """Return the thermometer code of a band as 0/1 levels in the order of CODES."""
    if not 0 <= band < BANDS:
        raise RingTableError(f"band {band} is outside 0 to {BANDS - 1}")
    coarse, fine = divmod(band, 4)
    return [int(fine > k) for k in range(3)] + [int(coarse > k) for k in range(7)]


def header_at(env, temp, folder):
    """Return the corner header, with its temperature changed when temp is given."""
    if temp is None or float(temp) == env["temp"]:
        return env["header"]
    text = Path(env["header"]).read_text()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {float(temp):g}", text)
    if count != 1:
        raise RingTableError(f"{env['header']} has {count} .temp lines, expected exactly one")
    path = Path(folder) / f"header_{float(temp):g}C.spice"
    # Leave an equal file alone, because runs side by side read it
    if not path.exists() or path.read_text() != changed:
        path.write_text(changed)
    return str(path)


def tap_loads(env, folder, temp=None, vdd=None, netlist=None):
    """Measure the input capacitance of the divider and the prescaler while they count at 1 GHz.

    Each input is driven by its own pulse source, and the charge it takes on the rising edges over
    twenty cycles, over the swing, is its capacitance as the driver's taps see it.
    """
    vdd = env["vdd"] if vdd is None else vdd
    period = 1e-9
    cycles = 20
    start = 10e-9
    corner = dict(env, header=header_at(env, temp, folder))
    lines = [spice.preamble(corner, "divider and prescaler input loads", netlist, options=OPTIONS),
             f"vddd vddd 0 {vdd}",
             f"vclk clk 0 pulse(0 {vdd} 1n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
             "vmmd mmd_in clk 0",
             "vdiv div_in clk 0",
             f"vrst rst 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)",
             "xmmd mmd_in 0 0 vddd 0 rst fb vddd 0 mmd",
             "cfb fb 0 13f",
             "xdiv div_in ph0 ph1 ph2 ph3 div8 vddd 0 div8",
             "cph0 ph0 0 3f", "cph1 ph1 0 3f", "cph2 ph2 0 3f", "cph3 ph3 0 3f", "cdiv8 div8 0 3f",
             ".control", "set num_threads=1",
             f"tran 10p {start + cycles * period:.4e} 0 10p",
             "let qm = -i(vmmd) * (i(vmmd) lt 0)",
             "let qd = -i(vdiv) * (i(vdiv) lt 0)",
             f"meas tran qmmd integ qm from={start:.4e} to={start + cycles * period:.4e}",
             f"meas tran qdiv integ qd from={start:.4e} to={start + cycles * period:.4e}",
             "echo tap_loads $&qmmd $&qdiv",
             ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "tap_loads")
    found = re.findall(r"(?m)^tap_loads (\S+) (\S+)\s*$", log)
    if not found:
        raise RingTableError("the tap load run printed no charges; see tap_loads.log")
    q_mmd, q_div = (float(value) for value in found[-1])
    loads = q_mmd / (cycles * vdd), q_div / (cycles * vdd)
    if not all(1e-15 < load < 100e-15 for load in loads):
        raise RingTableError(f"tap loads {loads[0]:g} F and {loads[1]:g} F are not plausible")
    return loads


def fixture(env, title, loads, vdd=None, netlist=None, header=None, vdda=None):
    """Bias, twin ring and driver as the macro joins them, with the code and control nodes free."""
    vdd = env["vdd"] if vdd is None else vdd
    corner = dict(env, header=header or env["header"])
    c_mmd, c_div = loads
    lines = [spice.preamble(corner, title, netlist, options=OPTIONS),
             f"vdda vdda 0 {vdd if vdda is None else vdda}",
             f"vddd vddd 0 {vdd}",

             # Bias with the pump's mirror gates on its outputs
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",
             f"cibp ibp vdda {C_IBP:.4g}",
             f"cibn ibn 0 {C_IBN:.4g}",

             # Ring enable through a logic buffer
             f"ven ring_en_src 0 pwl(0 0 {EN_TIME:.4e} 0 {EN_TIME + EDGE:.4e} {vdd})",
             "xenbuf ring_en ring_en_src vddd 0 sg13g2_buf_1",

             "xring vctrl " + " ".join(CODES) + " ring_en vhdr ring_out vdda 0 twinring",
             f"cw_ring ring_out 0 {WIRE_RING_OUT:.4g}",

             # Driver with clk_out enabled into the clock tree, taps into the dividers' inputs
             "xdrv ring_out vddd clk_out mmd_tap mon_tap vddd 0 drv",
             "cload clk_out 0 0.5p",
             f"cmmd mmd_tap 0 {WIRE_TAP + c_mmd:.4g}",
             f"cmon mon_tap 0 {WIRE_TAP + c_div:.4g}"]
    return "\n".join(lines) + "\n"


class Schedule:
    """Times of a run that steps the ring through its points after one start."""

    def __init__(self, points, expected, startup=STARTUP):
        self.points = list(points)
        self.windows = []
        time = EN_TIME + startup
        previous = None
        for band, vctrl in self.points:
            period = expected(band, vctrl)
            if previous is not None:
                settle = SETTLE_BAND if band != previous else SETTLE_VCTRL
                time += max(settle, SETTLE_CYCLES * period)
            stop = time + (CYCLES + 1) * period
            self.windows.append((time, stop))
            time = stop
            previous = band
        self.stop = time

    def sources(self, vdd):
        """PWL sources of the code bits and the control voltage, each stepping at the end of a window."""
        levels = [band_levels(band) for band, _ in self.points]
        controls = [vctrl for _, vctrl in self.points]
        changes = [self.windows[k][1] for k in range(len(self.points) - 1)]

        def pwl(values):
            pairs = [(0.0, values[0])]
            for when, before, after in zip(changes, values[:-1], values[1:]):
                if after != before:
                    pairs += [(when, before), (when + EDGE, after)]
            return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs) + ")"

        lines = [f"v{code} {code} 0 " + pwl([vdd * level[k] for level in levels]) for k, code in enumerate(CODES)]
        lines.append("vctl vctrl 0 " + pwl(controls))
        return lines


def run(env, points, name, expected, loads, temp=None, vdd=None, netlist=None, folder=None, startup=STARTUP,
        vdda=None, tap_delays=False):
    """Run one ngspice through the points and return their periods, the bias taps, the ring's rail by point
    and, with tap_delays, the delays from each rising edge of the ring to the next rising edges of the
    driver's two taps, listed by point (None without).
    """
    vdd = env["vdd"] if vdd is None else vdd
    folder = Path(folder or env["dir"])
    schedule = Schedule(points, expected, startup)
    header = header_at(env, temp, folder)
    waves = ["v(ring_out)", "v(xring.vring)"] + (["v(mmd_tap)", "v(mon_tap)"] if tap_delays else [])
    lines = [fixture(env, f"twin ring table {name}", loads, vdd, netlist, header, vdda)]
    lines += schedule.sources(vdd)
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(waves + [f"v({tap})" for tap in TAPS]),
              "op",
              "echo taps " + " ".join(f"$&v({tap})" for tap in TAPS),
              f"tran {STEP:.4e} {schedule.stop:.6e} 0 {STEP:.4e}",
              f"wrdata {name}.dat " + " ".join(waves),
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, name)

    # Read the taps from the operating point
    found = re.findall(r"(?m)^taps" + r" (\S+)" * len(TAPS) + r"\s*$", log)
    if not found:
        raise RingTableError(f"{name}: no tap voltages in the log")
    taps = dict(zip(TAPS, (float(value) for value in found[0])))

    # Drop the repeated time points that ngspice writes at breakpoints
    t, waves = spice.read_wrdata(folder / f"{name}.dat", ["out", "vring", "mmd", "mon"][:len(waves)])
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, out, vring = t[keep], waves["out"][keep], waves["vring"][keep]

    periods = {}
    rails = {}
    delays = {}
    for (band, vctrl), (start, stop) in zip(schedule.points, schedule.windows):
        inside = out[(t >= start) & (t <= stop)]
        if inside.size < 2 or inside.max() - inside.min() < vdd / 4:
            raise RingTableError(f"{name}: the ring is not running at band {band}, {vctrl:.4f} V")
        level = (inside.max() + inside.min()) / 2
        periods[(band, vctrl)] = 1 / measure.frequency(t, out, level, start, stop)
        rails[(band, vctrl)] = float(np.mean(vring[(t >= start) & (t <= stop)]))
        if tap_delays:
            rises = measure.crossings(t, out, level, "rise")
            rises = rises[(rises >= start) & (rises <= stop - periods[(band, vctrl)])]
            delays[(band, vctrl)] = []
            for tap in ("mmd", "mon"):
                edges = measure.crossings(t, waves[tap][keep], vdd / 2, "rise")
                after = np.searchsorted(edges, rises)
                if rises.size == 0 or np.any(after >= edges.size):
                    raise RingTableError(f"{name}: no {tap}_tap edge follows a ring edge at band {band}")
                delays[(band, vctrl)] += list(edges[after] - rises)
    return periods, taps, rails, delays if tap_delays else None


class RingTable:
    """One corner's fixture: the dividers' input loads, the bias taps and a bound on the period of every point.

    A probe run measures band 0 and band 31 at the top of the control range, which bounds the period of
    every point by interpolation in band, so each measuring window can hold a fixed number of periods.
    A table made like another skips the probe and takes the other's loads and a wider bound.
    """

    def __init__(self, env, name, temp=None, vdd=None, netlist=None, folder=None, v_top=0.75, like=None):
        self.env = env
        self.name = name
        self.temp = temp
        self.vdd = env["vdd"] if vdd is None else vdd
        self.netlist = netlist
        self.folder = Path(folder or env["dir"])
        self.v_top = v_top
        self.headroom = {}
        self.tap_delays = {}

        # Take the loads and a widened bound from a table of the same corner at another temperature
        if like is not None:
            if like.v_top < v_top:
                raise RingTableError(f"{like.name} is bounded up to {like.v_top} V, not {v_top} V")
            self.loads = like.loads
            self.taps = None
            self.ends = tuple(LIKE_MARGIN * period for period in like.ends)
            return

        self.loads = tap_loads(env, self.folder, temp, self.vdd, netlist)
        ends = [(0, v_top), (BANDS - 1, v_top)]
        found, self.taps, _, _ = run(env, ends, f"{name}_probe", lambda band, vctrl: PROBE_WINDOW / (CYCLES + 1),
                                     self.loads, temp, self.vdd, netlist, self.folder, startup=PROBE_STARTUP)
        self.ends = (found[ends[0]], found[ends[1]])

    def expected(self, band, vctrl):
        """Bound the period at a point, interpolating the top of the control range in band."""
        share = band / (BANDS - 1)
        return PROBE_MARGIN * ((1 - share) * self.ends[0] + share * self.ends[1])

    def measure(self, points, progress=None, netlist=None, name=None, vdda=None, tap_delays=False,
                per_run=POINTS_PER_RUN):
        """Return the ring's period at each (band, vctrl) point, by point.

        Bands run in ascending order, with the control swept up in one band and down in the next,
        so that a point differs from the one before in band or in control alone. A netlist or an
        analog supply given here replaces the fixture's for these points alone. With tap_delays
        the driver's mean tap delay is returned beside the periods, and each point's own mean is kept
        in tap_delays by name and point. The header's mean drop over each window, vdda less vring, is
        kept in headroom by name and point. Each ngspice run starts the ring once and takes up to
        per_run points.
        """
        name = name or self.name
        points = sorted(set((int(band), round(float(vctrl), 6)) for band, vctrl in points))
        if not points:
            raise RingTableError("no points to measure")
        for band, vctrl in points:
            band_levels(band)
            if not 0.0 <= vctrl <= self.v_top + 1e-9:
                raise RingTableError(f"control voltage {vctrl} V is outside 0 to {self.v_top} V")

        # Sweep the control up and down in alternate bands
        order = []
        for index, band in enumerate(sorted({band for band, _ in points})):
            volts = sorted(vctrl for b, vctrl in points if b == band)
            order += [(band, vctrl) for vctrl in (volts if index % 2 == 0 else volts[::-1])]

        periods = {}
        delays = []
        chunks = [order[first:first + per_run] for first in range(0, len(order), per_run)]
        header_at(self.env, self.temp, self.folder)

        def chunk_run(index, chunk):
            return lambda: run(self.env, chunk, f"{name}_{index}", self.expected, self.loads, self.temp, self.vdd,
                               netlist or self.netlist, self.folder, vdda=vdda, tap_delays=tap_delays)

        results = spice.parallel([chunk_run(index, chunk) for index, chunk in enumerate(chunks)])
        for chunk, found in zip(chunks, results):
            periods |= found[0]
            supply = self.vdd if vdda is None else vdda
            self.headroom |= {(name, *point): supply - rail for point, rail in found[2].items()}
            if tap_delays:
                delays.append(float(np.mean([delay for point in chunk for delay in found[3][point]])))
                self.tap_delays |= {(name, *point): float(np.mean(found[3][point])) for point in chunk}
            if progress:
                progress(chunk, found[0])
        if tap_delays:
            return periods, float(np.mean(delays))
        return periods


def band_curve(env, band, volts, name="ring_band", folder=None):
    """Return {vctrl: period} of one band at the corner, for a loop started at its lock point."""
    table = RingTable(env, name, folder=folder, v_top=max(0.75, max(volts)))
    periods = table.measure([(band, vctrl) for vctrl in volts])
    return {vctrl: periods[(band, round(float(vctrl), 6))] for vctrl in volts}
