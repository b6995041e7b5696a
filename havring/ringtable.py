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

# A new control voltage settles within 2.5 ns and a new band code within 6 ns, while a fresh start takes about
# 65 ns at ss_hot behind the header's gate node, so a corner starts the ring once and every run resumes from
# that state and steps through its points
SETTLE_VCTRL = 2.5e-9
SETTLE_BAND = 6e-9
SETTLE_CYCLES = 2
CYCLES = 3
POINTS_PER_RUN = 64

# Power-up order of the macro's sequencer, in reference cycles: bias_en, then ring_en, then hdr_rel, which
# puts the header gate filter in
REF_PERIOD = 20e-9
RING_EN_CYCLES = 34
RELEASE_CYCLES = 64

# The full start runs on coarse step limits up to START_LEAD before the release, because the ring is off
# before ring_en and only the header's mean load on vhdr matters up to the release. Its last stretch runs on
# the fine step from that state through the release, and its period over the last CHECK_CYCLES cycles is
# the start's own. With a stand-in of the filter, a fine stretch that began 10 ns after the release kept the
# coarse run's error in vhdr, and a ring resumed from its end read 0.019% slow against it at band 0.
START_TMAX = 200e-12
BIAS_TMAX = 1e-9
BIAS_LEAD = 2e-9
START_LEAD = 20e-9
START_FINE = 60e-9

# The start runs band 0, the walk's first band, with every load switch off. A run resumed from it only turns
# switches on, while one resumed from band 15 at band 0 left the plates of the switches it turned off to
# settle over hundreds of nanoseconds and read bands 0 to 9 up to 0.07% slow at tt.
START_BAND = 0

# A resumed run's first window follows a step of band and control from the start's point, which moves vring
# and with it the header's gate, whose time constant is near 10 ns
RESUME_SETTLE = 40e-9

# The start's period and the check of a resumed ring against it are taken over this many cycles, which
# holds the error of timing the end edges on the 20 ps step to a few ppm
CHECK_CYCLES = 16

# Nodes that a resumed deck drives itself, which its state leaves to the sources
DRIVEN = re.compile(r"^(vdda|vddd|vbias|vctrl|fine_on\d|coarse_on\d|\w+_src)$")

# Probe window, long enough for three periods of the slowest band at ss_hot
PROBE_WINDOW = 14e-9
PROBE_SETTLE = 8e-9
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


def header_device(path=None):
    """Model and parameters of the ring's header, as drawn in the twin ring's schematic."""
    path = Path(path or Path(__file__).resolve().parents[1] / "analog" / "twinring.sp")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == "XHDR":
            return " ".join(words[5:])
    raise RingTableError(f"{path} has no XHDR")


def sequence_times():
    """Times at which the sequencer raises bias_en, ring_en and hdr_rel in a full start."""
    ring_en = EN_TIME + RING_EN_CYCLES * REF_PERIOD
    return {"bias_en": EN_TIME, "ring_en": ring_en, "hdr_rel": ring_en + RELEASE_CYCLES * REF_PERIOD}


def enable_sources(vdd, mode, since=0.0):
    """bias_en, hdr_rel and ring_en through logic buffers.

    running holds all three high and held keeps the ring off. sequence raises them in the sequencer's
    order, with the held levels as the sources' DC values, which the operating point of the taps takes
    while the transient starts from all three low. A stretch of the sequence that resumes at since takes
    the edges in its own time, with those already past held high.
    """
    held = {"bias_en": 1, "hdr_rel": 1, "ring_en": 0}
    if mode not in ("running", "held", "sequence"):
        raise RingTableError(f"unknown enable mode {mode!r}")
    lines = []
    for name, when in sequence_times().items():
        if mode == "sequence" and when <= since:
            wave = f"dc {vdd * held[name]:g} pwl(0 {vdd:g})"
        elif mode == "sequence":
            when -= since
            wave = f"dc {vdd * held[name]:g} pwl(0 0 {when:.6e} 0 {when + EDGE:.6e} {vdd:g})"
        else:
            wave = f"{vdd * (held[name] if mode == 'held' else 1):g}"
        lines += [f"v{name} {name}_src 0 {wave}", f"x{name}buf {name} {name}_src vddd 0 sg13g2_buf_1"]
    return lines


def fixture(env, title, loads, vdd=None, netlist=None, header=None, vdda=None, enables="running", since=0.0):
    """Bias, twin ring and driver as the macro joins them, with the code and control nodes free."""
    vdd = env["vdd"] if vdd is None else vdd
    corner = dict(env, header=header or env["header"])
    c_mmd, c_div = loads
    lines = [spice.preamble(corner, title, netlist, options=OPTIONS),
             f"vdda vdda 0 {vdd if vdda is None else vdda}",
             f"vddd vddd 0 {vdd}",

             # Enables as the sequencer drives them
             *enable_sources(vdd, enables, since),

             # Bias with the pump's mirror gates on its outputs
             "xbias vdda 0 bias_en hdr_rel ibp ibn vhdr vlo vtl vmid vth vhi bias",
             f"cibp ibp vdda {C_IBP:.4g}",
             f"cibn ibn 0 {C_IBN:.4g}",

             "xring vctrl " + " ".join(CODES) + " ring_en vhdr ring_out vdda 0 twinring",
             f"cw_ring ring_out 0 {WIRE_RING_OUT:.4g}",

             # Driver with clk_out enabled into the clock tree, taps into the dividers' inputs
             "xdrv ring_out vddd clk_out mmd_tap mon_tap vddd 0 drv",
             "cload clk_out 0 0.5p",
             f"cmmd mmd_tap 0 {WIRE_TAP + c_mmd:.4g}",
             f"cmon mon_tap 0 {WIRE_TAP + c_div:.4g}"]
    return "\n".join(lines) + "\n"


class Schedule:
    """Times of a run that resumes the started ring and steps it through its points."""

    def __init__(self, points, expected, settle=RESUME_SETTLE, cycles=CYCLES):
        self.points = list(points)
        self.windows = []
        time = settle
        previous = None
        for band, vctrl in self.points:
            period = expected(band, vctrl)
            if previous is not None:
                settle = SETTLE_BAND if band != previous else SETTLE_VCTRL
                time += max(settle, SETTLE_CYCLES * period)
            stop = time + (cycles + 1) * period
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


def snapshot(name):
    """File that a deck's wrnodev writes, which ngspice names in lower case."""
    return f"{name.lower()}_nodes.ic"


def state_file(folder, name):
    """The saved state of a table's full start, which its runs resume from."""
    return Path(folder) / f"{name}_state.ic"


def read_state(path, time_s):
    """Return the circuit nodes' voltages of a wrnodev file recorded at time_s, without the devices' own nodes."""
    path = Path(path)
    if not path.exists():
        raise RingTableError(f"{path} was not written")
    lines = path.read_text().splitlines()
    recorded = [line for line in lines if line.startswith("* Recorded at simulation time")]
    try:
        when = float(recorded[0].split(":")[1])
    except (IndexError, ValueError):
        raise RingTableError(f"{path} does not say when it was recorded") from None
    # wrnodev prints the time to six digits
    if abs(when - time_s) > max(1e-12, 1e-5 * abs(time_s)):
        raise RingTableError(f"{path} holds the state at {when:g} s, not at {time_s:g} s")
    state = {}
    for line in lines:
        if line.startswith("*") or not line.strip():
            continue
        found = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if not found:
            raise RingTableError(f"unreadable line in {path}: {line!r}")
        node, value = found.groups()
        if "#" in node:
            continue
        try:
            state[node] = float(value)
        except ValueError:
            raise RingTableError(f"unreadable voltage in {path}: {line!r}") from None
        if not np.isfinite(state[node]):
            raise RingTableError(f"{path} holds {value} on {node}")
    if not state:
        raise RingTableError(f"{path} holds no node")
    return state


def write_state(state, target, driven=DRIVEN):
    """Write the nodes of a state as .ic lines, leaving out those that the resumed deck's sources drive."""
    kept = [f".ic v({node})={value:.9g}" for node, value in state.items() if not driven.search(node)]
    if not kept:
        raise RingTableError("the state holds no node that the resumed deck leaves free")
    Path(target).write_text("\n".join(kept) + "\n")
    return len(kept)


def point_sources(band, vctrl, vdd):
    """Code bits and control voltage held at one point."""
    lines = [f"v{code} {code} 0 {vdd * level}" for code, level in zip(CODES, band_levels(band))]
    return lines + [f"vctl vctrl 0 {vctrl:.6g}"]


def rises_of(path, names, vdd):
    """Time, waves and the ring's rising edges at the middle of its swing, from a wrdata file."""
    t, waves = spice.read_wrdata(path, names)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, waves = t[keep], {name: wave[keep] for name, wave in waves.items()}
    tail = t >= t[-1] / 2
    out = waves["out"]
    if out[tail].max() - out[tail].min() < vdd / 4:
        raise RingTableError(f"the ring is not running in {Path(path).name}")
    level = (out[tail].max() + out[tail].min()) / 2
    return t, waves, measure.crossings(t, out, level, "rise")


class Start:
    """A full start of the fixture in the macro's power-up order, kept as a state that runs resume from.

    Two coarse runs raise bias_en and then ring_en at the sequencer's times with the ring at its band
    (START_BAND unless given) and the control on vmid, up to START_LEAD before the release. A run on the fine
    step resumes from their end, raises hdr_rel and runs START_FINE in all, and its period over the last
    CHECK_CYCLES cycles is the start's own. Its end state is kept in state_file(folder, name).
    """

    def __init__(self, env, name, loads, temp=None, vdd=None, netlist=None, folder=None, vdda=None,
                 band=START_BAND):
        self.env = env
        self.name = name
        self.vdd = env["vdd"] if vdd is None else vdd
        self.vdda = vdda
        self.netlist = netlist
        self.folder = Path(folder or env["dir"])
        self.band = band
        self.header = header_at(env, temp, self.folder)
        self.loads = loads
        self.state = state_file(self.folder, name)
        self.cpu_s = 0.0
        self.fine(self.coarse(self.power_up()))

    def deck(self, title, enables, since=0.0):
        return fixture(self.env, title, self.loads, self.vdd, self.netlist, self.header, self.vdda, enables, since)

    def power_up(self):
        """Raise bias_en with the ring off, up to BIAS_LEAD before ring_en, and read the taps from the operating
        point that holds the bias on and the ring off."""
        name = f"{self.name}_bias"
        stop = sequence_times()["ring_en"] - BIAS_LEAD
        log = self.coarse_run(name, "twin ring full start {self.name}, bias", 0.0, stop, BIAS_TMAX, ["op",
                              "echo taps " + " ".join(f"$&v({tap})" for tap in TAPS)])
        found = re.findall(r"(?m)^taps" + r" (\S+)" * len(TAPS) + r"\s*$", log)
        if not found:
            raise RingTableError(f"{name}: no tap voltages in the log")
        self.taps = dict(zip(TAPS, (float(value) for value in found[0])))
        self.vctrl = round(self.taps["vmid"], 4)
        return stop

    def coarse(self, since):
        """Resume the bias, raise ring_en and run up to START_LEAD before the release."""
        stop = sequence_times()["hdr_rel"] - START_LEAD
        self.coarse_run(f"{self.name}_start", "twin ring full start {self.name}, ring", since, stop, START_TMAX,
                        resume=self.folder / f"{self.name}_bias_resume.ic")
        return stop

    def coarse_run(self, name, title, since, stop, tmax, first=(), resume=None):
        """One stretch of the sequence from since to stop in the sequencer's time, with the control on vmid,
        its state kept for the next stretch."""
        vdd = self.vdd
        waves = ["v(ring_out)", "v(vhdr)", "v(xring.vring)"]
        lines = [self.deck(title.format(self=self), "sequence", since)]
        lines += [f"v{code} {code} 0 {vdd * level}" for code, level in zip(CODES, band_levels(self.band))]

        # Follow vmid, so that the start ends on the tap at its own supply and temperature
        lines.append("bctl vctrl 0 v = v(vmid)")
        if resume is not None:
            lines.append(f".include {resume}")
        lines += [".control", "set num_threads=1", "set wr_singlescale",
                  "save " + " ".join(waves + [f"v({tap})" for tap in TAPS]),
                  *first,
                  f"tran {STEP:.4e} {stop - since:.6e} 0 {tmax:.4e}",
                  f"wrdata {name}.dat " + " ".join(waves),
                  f"wrnodev {snapshot(name)}",
                  ".endc", ".end"]
        log = spice.run("\n".join(lines) + "\n", self.folder, name)
        self.cpu_s += deck_cpu(self.folder / f"{name}.log")
        write_state(read_state(self.folder / snapshot(name), stop - since), self.folder / f"{name}_resume.ic")
        return log

    def fine(self, since):
        """Resume on the fine step, raise hdr_rel, measure the start's period and keep its end state."""
        vdd = self.vdd
        name = f"{self.name}_settle"
        waves = ["v(ring_out)", "v(vhdr)", "v(xring.vring)"]
        lines = [self.deck(f"twin ring full start {self.name}, fine stretch", "sequence", since)]
        lines += point_sources(self.band, self.vctrl, vdd)
        lines += [f".include {self.folder / f'{self.name}_start_resume.ic'}",
                  ".control", "set num_threads=1", "set wr_singlescale",
                  "save " + " ".join(waves),
                  f"tran {STEP:.4e} {START_FINE:.6e} 0 {STEP:.4e}",
                  f"wrdata {name}.dat " + " ".join(waves),
                  f"wrnodev {snapshot(name)}",
                  ".endc", ".end"]
        spice.run("\n".join(lines) + "\n", self.folder, name)
        self.cpu_s += deck_cpu(self.folder / f"{name}.log")
        state = read_state(self.folder / snapshot(name), START_FINE)
        write_state(state, self.state)
        t, found_waves, rises = rises_of(self.folder / f"{name}.dat", ["out", "vhdr", "vring"], vdd)
        if rises.size < CHECK_CYCLES + 1:
            raise RingTableError(f"{name}: {rises.size} ring edges, needs {CHECK_CYCLES + 1}")
        last = rises[-(CHECK_CYCLES + 1):]
        self.period = float((last[-1] - last[0]) / CHECK_CYCLES)

        # vhdr ripples with the ring, so its mean over the last cycles is the start's
        span = (t >= last[0]) & (t <= last[-1])
        self.vhdr = float(np.mean(found_waves["vhdr"][span]))
        self.rail = float(np.mean(found_waves["vring"][span]))

    def check(self):
        """Resume at the start's own point and return the period's departure from the start's, relative."""
        name = f"{self.name}_check"
        point = (self.band, self.vctrl)
        periods, _, _, moves = run(self.env, [point], name, lambda band, vctrl: self.period, self.loads,
                                   vdd=self.vdd, netlist=self.netlist, folder=self.folder, vdda=self.vdda,
                                   header=self.header, start=self, cycles=CHECK_CYCLES)
        self.check_cpu_s = deck_cpu(self.folder / f"{name}.log")
        return periods[point] / self.period - 1, moves[point]


def deck_cpu(path):
    """The CPU time that spice.run appended to a deck's log."""
    found = re.findall(r"(?m)^deck CPU time (\S+) s", Path(path).read_text(errors="replace"))
    if not found:
        raise RingTableError(f"{path} holds no CPU time")
    return float(found[-1])


def run(env, points, name, expected, loads, temp=None, vdd=None, netlist=None, folder=None, vdda=None,
        tap_delays=False, header=None, start=None, cycles=CYCLES, settle=RESUME_SETTLE):
    """Resume the started ring, run it through the points and return their periods, the ring's rail by point,
    with tap_delays the delays from each rising edge of the ring to the next rising edges of the driver's two
    taps listed by point (None without), and by point the move of vhdr from the start's and the period's
    drift over the window.
    """
    vdd = env["vdd"] if vdd is None else vdd
    folder = Path(folder or env["dir"])
    if start is None:
        raise RingTableError(f"{name}: no full start to resume from")
    schedule = Schedule(points, expected, settle, cycles)
    header = header or header_at(env, temp, folder)
    waves = ["v(ring_out)", "v(xring.vring)", "v(vhdr)"] + (["v(mmd_tap)", "v(mon_tap)"] if tap_delays else [])
    lines = [fixture(env, f"twin ring table {name}", loads, vdd, netlist, header, vdda)]
    lines += schedule.sources(vdd)
    lines += [f".include {start.state}",
              ".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(waves),
              f"tran {STEP:.4e} {schedule.stop:.6e} 0 {STEP:.4e}",
              f"wrdata {name}.dat " + " ".join(waves),
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, name)

    # Drop the repeated time points that ngspice writes at breakpoints
    t, waves = spice.read_wrdata(folder / f"{name}.dat", ["out", "vring", "vhdr", "mmd", "mon"][:len(waves)])
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, out, vring, vhdr = t[keep], waves["out"][keep], waves["vring"][keep], waves["vhdr"][keep]

    periods = {}
    rails = {}
    delays = {}
    moves = {}
    for (band, vctrl), (begin, stop) in zip(schedule.points, schedule.windows):
        inside = out[(t >= begin) & (t <= stop)]
        if inside.size < 2 or inside.max() - inside.min() < vdd / 4:
            raise RingTableError(f"{name}: the ring is not running at band {band}, {vctrl:.4f} V")
        level = (inside.max() + inside.min()) / 2
        periods[(band, vctrl)] = 1 / measure.frequency(t, out, level, begin, stop)
        span = (t >= begin) & (t <= stop)
        rails[(band, vctrl)] = float(np.mean(vring[span]))

        # Keep vhdr's move from the start and the period's drift over the window
        each = measure.periods(t, out, level, begin, stop)
        moves[(band, vctrl)] = {"vhdr_v": float(np.mean(vhdr[span]) - start.vhdr),
                                "vhdr_span_v": float(vhdr[span][-1] - vhdr[span][0]),
                                "drift": float(each[-1] / each[0] - 1)}
        if tap_delays:
            rises = measure.crossings(t, out, level, "rise")
            rises = rises[(rises >= begin) & (rises <= stop - periods[(band, vctrl)])]
            delays[(band, vctrl)] = []
            for tap in ("mmd", "mon"):
                edges = measure.crossings(t, waves[tap][keep], vdd / 2, "rise")
                after = np.searchsorted(edges, rises)
                if rises.size == 0 or np.any(after >= edges.size):
                    raise RingTableError(f"{name}: no {tap}_tap edge follows a ring edge at band {band}")
                delays[(band, vctrl)] += list(edges[after] - rises)
    return periods, rails, delays if tap_delays else None, moves


class RingTable:
    """One corner's fixture: the dividers' input loads, the full start, the bias taps and a bound on the period
    of every point.

    A probe run measures band 0 and band 31 at the top of the control range, which bounds the period of
    every point by interpolation in band, so each measuring window can hold a fixed number of periods.
    A table made like another skips the probe and takes the other's loads and a wider bound, and starts its
    own ring. An analog supply given to measure starts the ring once more at that supply, at the band of the
    first point measured there.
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
        self.moves = {}
        self.starts = {}

        # Take the loads and a widened bound from a table of the same corner at another temperature
        if like is not None:
            if like.v_top < v_top:
                raise RingTableError(f"{like.name} is bounded up to {like.v_top} V, not {v_top} V")
            self.loads = like.loads
            self.start = self.start_at(None)
            self.taps = self.start.taps
            self.ends = tuple(LIKE_MARGIN * period for period in like.ends)
            return

        self.loads = tap_loads(env, self.folder, temp, self.vdd, netlist)
        self.start = self.start_at(None)
        self.taps = self.start.taps
        ends = [(0, v_top), (BANDS - 1, v_top)]
        found = run(env, ends, f"{name}_probe", lambda band, vctrl: PROBE_WINDOW / (CYCLES + 1), self.loads, temp,
                    self.vdd, netlist, self.folder, start=self.start, settle=PROBE_SETTLE)[0]
        self.ends = (found[ends[0]], found[ends[1]])

    def start_at(self, vdda, band=START_BAND):
        """The full start at an analog supply (None for the corner's), run once at the band first asked for and
        kept."""
        if vdda not in self.starts:
            name = self.name if vdda is None else f"{self.name}_{vdda:.4f}V"
            self.starts[vdda] = Start(self.env, name, self.loads, self.temp, self.vdd, self.netlist, self.folder,
                                      vdda, band)
        return self.starts[vdda]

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

        # A start at another supply runs at the band of the first point, which its decks then reach with no
        # step of band, and a faster band costs its start more CPU
        start = self.start_at(vdda, START_BAND if vdda is None else order[0][0])

        def chunk_run(index, chunk):
            return lambda: run(self.env, chunk, f"{name}_{index}", self.expected, self.loads, self.temp, self.vdd,
                               netlist or self.netlist, self.folder, vdda=vdda, tap_delays=tap_delays, start=start)

        results = spice.parallel([chunk_run(index, chunk) for index, chunk in enumerate(chunks)])
        for chunk, found in zip(chunks, results):
            periods |= found[0]
            supply = self.vdd if vdda is None else vdda
            self.headroom |= {(name, *point): supply - rail for point, rail in found[1].items()}
            self.moves |= {(name, *point): move for point, move in found[3].items()}
            if tap_delays:
                delays.append(float(np.mean([delay for point in chunk for delay in found[2][point]])))
                self.tap_delays |= {(name, *point): float(np.mean(found[2][point])) for point in chunk}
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
