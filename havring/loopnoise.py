"""Noise of the loop's sources besides the ring"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from havring import blocks, measure, ringtable, spice

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
FREQ_HZ = np.logspace(3, 8, 51)
SWEEP = "dec 10 1e3 1e8"

# The gates' white noise is read at 1 GHz, near the bandwidth of an edge, and at 100 MHz to show flicker
GATE_FREQ_HZ = np.array([1e8, 1e9])
GATE_SWEEP = "dec 1 1e8 1e9"

# ngspice's KLU solver breaks .noise, so every deck asks for the sparse solver. The filter's inner
# resistor node left the control deck's operating point singular at 0.5525 V (tt, band 9), and the
# 1 Tohm shunt on every node that cures it adds under 0.1% to the hold's conductance.
OPTIONS = "sparse rshunt=1e12"

# The bench resistor that holds vctrl must be at least this many times the filter's impedance at 1 kHz
HOLD_MARGIN = 100
HOLD_OHM = 1e9
# A first operating point takes vctrl's leakage through the hold resistor shorted to this value
HOLD_SHORT_OHM = 1.0
HOLD_TOLERANCE = 1e-3

# The divider's transient runs only to the first feedback edge and the reset after it. A 10 ps step
# limit gave 20-80% times within 4% of a 4 ps run at tt in under half its CPU, while a 100 ps limit
# misread them by up to half. The first reference edge clears a detector that the operating point left
# set, and the second sets up well ahead of fb, so that fb's own flop starts the reset.
GATE_STEP = 10e-12
REF_EDGES = (4e-9, 10e-9)
RUN_CYCLES = 17
# The phase window is replaced by its input pins, from the standard cells' liberty (D 1.42 fF, CLK
# 2.77 fF) and its own 2 fF wires, because at this step it took two thirds of the run's 70 s
PHWIN_PINS = {"up": 4.84e-15, "dn": 4.84e-15, "ref_clk": 2.77e-15, "fb": 2.77e-15}
# Stand-in for the prescaler's input on mon_tap, which ringtable.tap_loads measured at 10.4 fF at tt.
# Its 15 s run is skipped, because the load reaches the divider's edge only through the driver's shared stage.
PRESCALER_LOAD = 10e-15

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")
REPORT_FREQS = (1e4, 1e6, 1e7)


class LoopNoiseError(RuntimeError):
    pass


# Gates on the edges

def _flop_gates(side):
    """Gates of one detector flop that end its pulse once rst rises."""
    flop = f"xpfd.x{side}"
    return [
        ("detector", f"{side} state", "pfd_flop", ("XMNR", "XMPS3", "XMPS2", "XMPSK", "XMNSK"),
         ("state", f"xpfd.{side}_state", "fall"),
         {"rst": "xpfd.rst", "clkb": f"{flop}.clkb", "armb": f"{flop}.armb", "stateb": f"{flop}.stateb"}),
        ("detector", f"{side} stateb", "pfd_flop", ("XMPI", "XMNI"), ("stateb", f"{flop}.stateb", "rise"),
         {"state": f"xpfd.{side}_state"}),
        ("detector", f"{side} q", "pfd_flop", ("XMPQ", "XMNQ", "XMPK1", "XMNK1"), ("q", side, "fall"),
         {"stateb": f"{flop}.stateb", "qb": f"{side}b"}),
    ]


# Each gate: path, label, subcircuit, devices that drive the output, (output, saved node, direction),
# inputs by local name and saved node. Nodes not named are the gate's own and float.
GATES = [
    ("divider", "mmd r2", "mmd", ("XP3", "XN2", "XN3"), ("r2", "xmmd.r2", "fall"),
     {"in": "mmd_tap", "r1": "xmmd.r1"}),
    ("divider", "mmd fb", "mmd", ("XP4", "XN4", "XN5", "XN6"), ("fb", "fb", "rise"),
     {"r2": "xmmd.r2", "in": "mmd_tap", "mmd_rst": "mmd_rst"}),
    ("detector", "pfd resetb", "pfd", ("XMPG1", "XMPG2", "XMNG1", "XMNG2", "XMNG3", "XMNG4"),
     ("resetb", "xpfd.resetb", "fall"), {"up_state": "xpfd.up_state", "dn_state": "xpfd.dn_state"}),
    ("detector", "pfd slow", "pfd", ("XRD",), ("slow", "xpfd.slow", "fall"), {"resetb": "xpfd.resetb"}),
    ("detector", "pfd rst", "pfd", ("XMPD", "XMND"), ("rst", "xpfd.rst", "rise"), {"slow": "xpfd.slow"}),
] + _flop_gates("up") + _flop_gates("dn")

COMMON_RESET = ("pfd resetb", "pfd slow", "pfd rst")
SUPPLIES = {"vddd": "vddd", "vssd": "0"}


# Reductions

def resistor_psd(freqs, r, c1, c2, temp_c):
    """Thermal noise of the filter resistor at vctrl (V^2/Hz), with C1 on its far end and C2 at vctrl.

    The resistor's 4kTR in series with the loop of C1 and C2 reaches vctrl divided by C1/(C1 + C2) and
    rolls off at the pole of R with C1 and C2 in series.
    """
    f = measure.as_vector(freqs, "frequencies", error=LoopNoiseError)
    if min(r, c1, c2) <= 0:
        raise LoopNoiseError(f"filter R {r:g}, C1 {c1:g} and C2 {c2:g} must be positive")
    series = c1 * c2 / (c1 + c2)
    white = 4 * BOLTZMANN * (temp_c + 273.15) * r
    return white * (c1 / (c1 + c2)) ** 2 / (1 + (2 * np.pi * f * r * series) ** 2)


def filter_impedance(freq, r, c1, c2):
    """Magnitude of the filter's impedance at vctrl."""
    s = 2j * np.pi * freq
    return float(abs(1 / (s * c2 + s * c1 / (1 + s * r * c1))))


def edge_jitter(psd, rise_time, current):
    """Timing jitter (s) of one edge from white current noise on the node the edge charges.

    The noise current, of one-sided density psd, adds a charge of variance psd/2 times the time over
    which the node integrates it, taken as the 20-80% time. That charge shifts the crossing by itself
    over the charging current, so sigma_t^2 = psd * rise_time / (2 current^2).
    """
    if psd <= 0 or rise_time <= 0 or current == 0:
        raise LoopNoiseError(f"edge jitter needs a positive density ({psd:g}) and rise time ({rise_time:g}) "
                             f"and a current ({current:g})")
    return float(np.sqrt(psd * rise_time / (2 * current ** 2)))


def read_spectra(path, names, freqs=FREQ_HZ):
    """Read a wrdata noise table (one frequency column, then names) and check it against freqs."""
    path = Path(path)
    if not path.exists():
        raise LoopNoiseError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopNoiseError(f"{path} is not a numeric table: {error}") from None
    freqs = np.asarray(freqs, dtype=float)
    if table.shape != (freqs.size, len(names) + 1):
        raise LoopNoiseError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, expected "
                             f"{freqs.size} rows of frequency and {', '.join(names)}")
    if not np.allclose(table[:, 0], freqs, rtol=1e-6):
        raise LoopNoiseError(f"{path} runs over {table[0, 0]:g} to {table[-1, 0]:g} Hz, not the expected grid")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
        raise LoopNoiseError(f"{path} holds a density that is not finite and positive")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def echoed(text, label, count=1):
    """Numbers printed by an 'echo label ...' line of a log, from its last such line."""
    found = re.findall(rf"(?m)^{label}" + r" (\S+)" * count + r"\s*$", text)
    if not found:
        raise LoopNoiseError(f"the log has no '{label}' line")
    row = found[-1] if count > 1 else (found[-1],)
    try:
        return [float(value) for value in row]
    except ValueError:
        raise LoopNoiseError(f"the '{label}' line holds {row}, not numbers") from None


def transition(t, v, vdd, direction, after):
    """The first crossing of vdd/2 in direction after a time, with its slope and 20-80% time."""
    time = measure.as_vector(t, "time", least=3, error=LoopNoiseError)
    wave = measure.as_vector(v, "wave", least=3, error=LoopNoiseError)
    sign = 1 if direction == "rise" else -1

    def crossings(level):
        above = sign * (wave - level) >= 0
        index = np.flatnonzero(~above[:-1] & above[1:])
        return index, time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
            wave[index + 1] - wave[index])

    index, middle = crossings(vdd / 2)
    later = np.flatnonzero(middle > after)
    if later.size == 0:
        raise LoopNoiseError(f"no {direction} through {vdd / 2:g} V after {after * 1e9:.3f} ns")
    k = index[later[0]]
    crossing = float(middle[later[0]])
    slope = float((wave[k + 1] - wave[k]) / (time[k + 1] - time[k]))
    _, starts = crossings(vdd * (0.5 - sign * 0.3))
    _, ends = crossings(vdd * (0.5 + sign * 0.3))
    starts, ends = starts[starts <= crossing], ends[ends >= crossing]

    # The reset delay's RC node turns back before it reaches 20% at ff_cold, so a partial swing takes
    # the 20-80% time of a ramp at its mid-swing slope
    if starts.size == 0 or ends.size == 0:
        if slope * sign <= 0:
            raise LoopNoiseError(f"the {direction} at {crossing * 1e9:.3f} ns has no slope")
        return {"crossing_s": crossing, "slope_v_per_s": slope, "rise_time_s": 0.6 * vdd / abs(slope),
                "partial": True}
    return {"crossing_s": crossing, "slope_v_per_s": slope, "rise_time_s": float(ends[0] - starts[-1]),
            "partial": False}


def subckt_lines(text, name):
    """Device lines of a subcircuit, continuation lines joined, by lower-case instance name."""
    inside, found = False, {}
    for line in blocks.joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith("."):
            found[head] = line.split("$")[0].split()
    if not found:
        raise LoopNoiseError(f"no subcircuit {name} with devices in the netlist")
    return found


def device_nodes(words):
    """The nodes of a device line: the words between its name and its model."""
    models = [index for index, word in enumerate(words) if word.lower() in DEVICE_MODELS]
    if not models:
        raise LoopNoiseError(f"{words[0]} has none of the models {', '.join(DEVICE_MODELS)}")
    return words[1:models[0]]


def filter_resistors(text):
    """Names of the rppd units in series from vctrl to vc1 in the filter."""
    devices = subckt_lines(text, "lpf")
    edges = {}
    for name, words in devices.items():
        if "rppd" in (word.lower() for word in words):
            a, b = (node.lower() for node in device_nodes(words)[:2])
            edges[name] = (a, b)
    path, node, left = [], "vctrl", dict(edges)
    while node != "vc1":
        step = [name for name, ends in left.items() if node in ends]
        if len(step) != 1:
            raise LoopNoiseError(f"the filter resistor does not run in one chain from vctrl to vc1 at {node}")
        name = step[0]
        a, b = left.pop(name)
        node = b if a == node else a
        path.append(name)
    return path


# Decks

def _bias_lines(vdd):
    return [f"vdda vdda 0 {vdd}", f"vbench vbench 0 {vdd}",
            "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias"]


def _ammeter(node, held, level):
    """Bench source holding a node through a 0 V ammeter, whose current a CCVS copies onto isense (1 V/A)."""
    return [f"vhold {held} 0 {level:.6f} ac 1", f"vsense {node} {held} 0", "hsense isense 0 vsense 1"]


def _noise_control(output, source, table, vectors=("onoise_spectrum",), sweep=SWEEP, listing=False):
    """Control lines of one noise run. Plots are numbered across analyses, so every plot is dropped
    first and the spectra are then always in noise1."""
    return (["destroy all", f"noise v({output}) {source} {sweep}", "setplot noise1"] + (["display"] if listing else [])
            + [f"wrdata {table} " + " ".join(vectors)])


def header_noise(env, vring_v, log):
    """Header current noise with the bias block, the header's drain held at the ring's rail."""
    vdd = env["vdd"]
    lines = [spice.preamble(env, "header current noise", options=OPTIONS)] + _bias_lines(vdd)
    lines += [f"cibp ibp vdda {ringtable.C_IBP:.4g}", f"cibn ibn 0 {ringtable.C_IBN:.4g}",
              f"xheader drain vhdr vdda vdda {ringtable.header_device()}"]
    lines += _ammeter("drain", "vring", vring_v)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise",
              "op", "echo header_dc $&i(vsense) $&v(vhdr)"]
    lines += _noise_control("isense", "vhold", "header_noise.dat")
    lines += [".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", env["dir"], "header_noise")
    current, vhdr = echoed(text, "header_dc", 2)
    if current <= 0:
        raise LoopNoiseError(f"the header carries {current:g} A into the held rail")
    psd = read_spectra(env["dir"] / "header_noise.dat", ["header"])["header"]
    log(f"header at vring {vring_v:.4f} V: {current * 1e6:.2f} uA, vhdr {vhdr:.4f} V (noise estimate)")
    return psd, current


def pump_noise(env, code, vctrl, log):
    """Pump output current noise with both sides on, then both off, the output held at vctrl."""
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    lines = [spice.preamble(env, f"pump current noise at code {code}", options=OPTIONS)] + _bias_lines(vdd)
    lines += ["vfast fast_src 0 0", "xfastbuf faster fast_src vbench 0 sg13g2_buf_4",
              "vslow slow_src 0 0", "xslowbuf slower slow_src vbench 0 sg13g2_buf_4",
              blocks.pump_instance(text, code, "faster", "slower", "vdda", vdd)]
    lines += _ammeter("vctrl", "held", vctrl)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise"]
    for state, level in (("on", vdd), ("off", 0)):
        lines += [f"alter vfast dc={level}", f"alter vslow dc={level}", "op",
                  f"echo pump_{state} $&i(vsense)"]
        lines += _noise_control("isense", "vhold", f"pump_{state}.dat")
    lines += [".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", env["dir"], "pump_noise")
    found = {}
    for state in ("on", "off"):
        current = echoed(text, f"pump_{state}")[0]
        found[state] = read_spectra(env["dir"] / f"pump_{state}.dat", ["pump"])["pump"]
        log(f"pump {state} at code {code}, {vctrl:.4f} V: {current * 1e9:+.2f} nA into the held output "
            f"(noise estimate)")
    return found["on"], found["off"]


def control_noise(env, band, code, vctrl, hold, log):
    """Open-loop noise at vctrl with the filter, taps, comparators, ring input and the pump off.

    vctrl sees only capacitors at DC, so a noiseless bench resistor holds it. A first operating point
    with the resistor shorted takes the leakage into vctrl, and the hold source is then set so that
    the leakage through the full resistor leaves vctrl exactly at its lock voltage.
    """
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    watched = "vc1" if "vc1" in blocks.subckt_ports(text, "lpf") else "vctrl"
    resistors = filter_resistors(text)
    codes = " ".join("vdda" if level else "0" for level in ringtable.band_levels(band))
    vectors = ["onoise_spectrum"] + [f"onoise_n.xlpf.{name}.nr1" for name in resistors]
    lines = [spice.preamble(env, "control node noise", options=OPTIONS)] + _bias_lines(vdd)
    lines += [blocks.instance(text, "lpf", "lpf", {"vctrl": "vctrl", "vc1": "vc1", "preset": "0", "preset_sel0": "0",
                                                   "preset_sel1": "0", "vlo": "vlo", "vmid": "vmid", "vhi": "vhi",
                                                   "vdda": "vdda", "vssa": "0"}),
              "vfast fast_src 0 0", "xfastbuf faster fast_src vbench 0 sg13g2_buf_4",
              "vslow slow_src 0 0", "xslowbuf slower slow_src vbench 0 sg13g2_buf_4",
              blocks.pump_instance(text, code, "faster", "slower", "vdda", vdd),
              f"xring vctrl {codes} 0 vhdr ring_out vdda 0 twinring",
              blocks.instance(text, "vwin", "vwin", {"vc1": watched, "vctrl": watched, "vtl": "vtl", "vth": "vth",
                                                      "ref": "0", "vc_high": "vc_high", "vc_low": "vc_low",
                                                      "vdda": "vdda", "vssa": "0"}),

              # Bench hold of the operating point, noiseless
              f"rhold vctrl held {HOLD_SHORT_OHM:g} noisy=0",
              f"vhold held 0 {vctrl:.6f} ac 1",
              ".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise",
              "op", "let leak = i(vhold)", "echo control_leak $&leak",
              f"let level = {vctrl:.6f} - {hold:g} * leak",
              "alter vhold dc = $&level",
              f"alter rhold = {hold:g}",
              "op", "echo control_dc $&v(vctrl) $&v(vc1)"]
    # A summary on every point makes ngspice keep each device's spectrum
    lines += _noise_control("vctrl", "vhold", "control_noise.dat", vectors, SWEEP + " 1", listing=True)
    lines += [".endc", ".end"]
    log_text = spice.run("\n".join(lines) + "\n", env["dir"], "control_noise")
    leak = echoed(log_text, "control_leak")[0]
    held, top = echoed(log_text, "control_dc", 2)
    if abs(held - vctrl) > HOLD_TOLERANCE:
        raise LoopNoiseError(f"the hold left vctrl at {held:.4f} V, not {vctrl:.4f} V")

    # The display of the noise plot lists every noisy device, so the hold resistor must be absent
    if re.search(r"(?m)^\s*onoise_rhold\b", log_text):
        raise LoopNoiseError("the hold resistor shows in the noise plot although it is set noiseless")
    found = read_spectra(env["dir"] / "control_noise.dat", vectors)
    resistor = sum(found[name] for name in vectors[1:])
    log(f"vctrl held at {held:.4f} V (vc1 {top:.4f} V) through {hold / 1e6:.0f} Mohm, noiseless, against "
        f"{leak * 1e9:+.3f} nA of leakage; filter resistor units {', '.join(resistors)} (noise estimate)")
    return found["onoise_spectrum"], resistor


def divider_transient(env, log):
    """One feedback edge at N = 20 and the detector's reset after it, with the internal nodes saved."""
    vdd = env["vdd"]
    n = blocks.N_LOOP
    period = 1 / (n * blocks.F_REF)
    stop = 3e-9 + RUN_CYCLES * period

    # The pump's inputs are the deck's own 10 fF, because the bias and pump tripled the run
    deck, _ = blocks.divider_deck(env, n, (0.0, PRESCALER_LOAD), ref_edges=list(REF_EDGES))
    saved = sorted({node for gate in GATES for node in [gate[4][1], *gate[5].values()]})
    lines = []
    for line in deck.replace("{name}", "gates_run").splitlines():
        if line.startswith("xphwin "):
            lines += [f"cphwin_{node} {node} 0 {value:.4g}" for node, value in PHWIN_PINS.items()]
            continue
        if line.startswith("cerr"):
            continue
        if line.startswith("save "):
            line = "save " + " ".join(f"v({node})" for node in saved)
        elif line.startswith("tran "):
            line = f"tran {GATE_STEP:.4e} {stop:.6e}"
        elif line.startswith("wrdata "):
            line = "wrdata gates_run.dat " + " ".join(f"v({node})" for node in saved)
        lines.append(line)
    spice.run("\n".join(lines) + "\n", env["dir"], "gates_run")
    t, waves = blocks.read_table(env["dir"], "gates_run", saved)
    log(f"divider and detector transient at N = {n} to {stop * 1e9:.1f} ns")
    return t, waves


def gate_events(t, waves, vdd):
    """Crossings of every gate's output along the feedback edge and the reset that follows it."""
    events = {}
    fb = transition(t, waves["fb"], vdd, "rise", 0.0)
    events["mmd fb"] = fb
    events["mmd r2"] = transition(t, waves["xmmd.r2"], vdd, "fall", fb["crossing_s"] - 1e-9)
    if events["mmd r2"]["crossing_s"] > fb["crossing_s"]:
        raise LoopNoiseError("r2 does not fall within 1 ns ahead of fb")
    if np.interp(fb["crossing_s"], t, waves["xpfd.up_state"]) < vdd / 2:
        raise LoopNoiseError(f"up is not set when fb rises at {fb['crossing_s'] * 1e9:.3f} ns, so the reset "
                             f"does not follow the feedback edge")
    previous = fb["crossing_s"]
    for label in COMMON_RESET:
        gate = next(gate for gate in GATES if gate[1] == label)
        events[label] = transition(t, waves[gate[4][1]], vdd, gate[4][2], previous)
        previous = events[label]["crossing_s"]
    for side in ("up", "dn"):
        start = previous
        for gate in _flop_gates(side):
            events[gate[1]] = transition(t, waves[gate[4][1]], vdd, gate[4][2], start)
            start = events[gate[1]]["crossing_s"]
    return events


def gate_noise(env, t, waves, events, log):
    """Freeze every gate at its crossing and return its output current and white current noise."""
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    lines = [spice.preamble(env, "gates frozen at their crossings", options=OPTIONS), f"vddd vddd 0 {vdd}"]
    for index, (_, label, cell, devices, (output, node, _), inputs) in enumerate(GATES):
        crossing = events[label]["crossing_s"]
        held = {local: float(np.interp(crossing, t, waves[saved])) for local, saved in inputs.items()}
        held[output] = float(np.interp(crossing, t, waves[node]))
        found = subckt_lines(text, cell)
        lines.append(f"* {label}")
        for local, value in held.items():
            lines.append(f"vg{index}_{local} g{index}_{local}_held 0 {value:.6f} ac 1")
        lines += [f"vsense{index} g{index}_{output} g{index}_{output}_held 0", f"hsense{index} isense{index} 0 vsense{index} 1"]
        for device in devices:
            words = found.get(device.lower())
            if words is None:
                raise LoopNoiseError(f"{cell} has no device {device}")
            nodes = device_nodes(words)
            renamed = []
            for local in nodes:
                key = local.lower()
                if key in SUPPLIES:
                    renamed.append(SUPPLIES[key])
                elif key in held and key != output:
                    renamed.append(f"g{index}_{key}_held")
                else:
                    renamed.append(f"g{index}_{key}")
            lines.append(" ".join([f"{words[0]}_g{index}"] + renamed + words[len(nodes) + 1:]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set sqrnoise", "op",
              "echo gate_currents " + " ".join(f"$&i(vsense{index})" for index in range(len(GATES)))]
    for index in range(len(GATES)):
        lines += _noise_control(f"isense{index}", f"vg{index}_{GATES[index][4][0]}", f"gate_{index}.dat",
                                sweep=GATE_SWEEP)
    lines += [".endc", ".end"]
    log_text = spice.run("\n".join(lines) + "\n", env["dir"], "gate_noise")
    currents = echoed(log_text, "gate_currents", len(GATES))
    rows = []
    for index, (path, label, _, _, (_, node, direction), _) in enumerate(GATES):
        psd = read_spectra(env["dir"] / f"gate_{index}.dat", ["gate"], GATE_FREQ_HZ)["gate"]
        event = events[label]
        current = abs(currents[index])
        jitter = edge_jitter(psd[-1], event["rise_time_s"], current)
        rows.append({"path": path, "gate": label, "node": node, "direction": direction,
                     "crossing_s": event["crossing_s"], "rise_time_s": event["rise_time_s"],
                     "slope_v_per_s": event["slope_v_per_s"], "current_a": current,
                     "node_capacitance_f": current / abs(event["slope_v_per_s"]),
                     "psd_a2_per_hz": float(psd[-1]), "flicker_ratio": float(psd[0] / psd[-1]),
                     "partial_swing": event["partial"], "jitter_s": jitter})
    return rows


def path_jitter(rows):
    """Divider and detector edge jitter, each gate's variance summed along its path."""
    divider = [row["jitter_s"] for row in rows if row["path"] == "divider"]
    common = [row["jitter_s"] for row in rows if row["gate"] in COMMON_RESET]
    sides = [[row["jitter_s"] for row in rows if row["gate"].startswith(f"{side} ")] for side in ("up", "dn")]
    if not divider or not common or not all(sides):
        raise LoopNoiseError("a path has no gates")
    detector = max(np.sum(np.square(common)) + np.sum(np.square(side)) for side in sides)
    return float(np.sqrt(np.sum(np.square(divider)))), float(np.sqrt(detector))


# Entry point

def loop_noise(env, tables, band, code, vctrl, vring_v, log):
    """Noise spectra of the loop's sources other than the ring, and the edge jitter of the divider and detector.

    Every figure is an estimate. ngspice has no periodic noise analysis, so each source is frozen at an
    operating point of the locked loop and its stationary .noise is taken there.

    Header: the bias block with its loads and one copy of the ring's header, its drain held at the ring's
    mean rail. The spectrum is the header's current noise, its own channel noise and the bias noise on
    vhdr together. It neglects the ring's own switching of the rail and the rail's ripple.

    Pump: the bias and the pump at the trim code, its output held at vctrl. With both sides on, as during
    the reset pulse at lock, the spectrum is the output current noise of the two halves and their bias.
    The filter, ring and comparators are left off, because the held output would take their noise too.
    The loop sees it for the reset pulse's share of each reference period, which the model must apply.
    With both sides off it is the noise of the idle pump.

    Control node: the filter, taps, comparators, the ring's control input at the band and the idle pump,
    held at vctrl by a noiseless bench resistor. The filter resistor's part is the sum of its rppd units'
    own contributions as ngspice lists them, and includes their flicker noise.

    Edges: each gate on the path of fb's rising edge and on the detector's reset path is frozen with its
    inputs and output at their values when the output crosses vdd/2, from a transient of the divider and
    detector at N = 20. A noise current of one-sided density S charges the node for about the 20-80% time
    t_r, which moves the crossing by the charge over the charging current I, so sigma_t^2 = S t_r / (2 I^2).
    I is the frozen gate's output current, and the log gives I over the slope as a check on the node's
    capacitance. Each path sums its gates' variances. This neglects the change of S and I across the
    edge, noise gathered before the 20% point, correlation between gates, flicker noise (S is read at
    1 GHz, and S at 100 MHz over S at 1 GHz is logged), the reset delay's capacitor being held with its
    node, and the driver's tap stage ahead of the divider. The transient loads up, dn, ref and fb with
    the phase window's pin capacitances, the pump's inputs with 10 fF and mon_tap with a fixed prescaler
    input, in place of those blocks. The detector's reset starts on fb, the later input, and the larger of
    the up and dn pulse ends is returned.
    """
    started = blocks.cpu_seconds()
    freq = FREQ_HZ
    try:
        fit = tables["filter"]
        r, c1, c2 = float(fit["r_ohm"]), float(fit["c1_f"]), float(fit["c2_f"])
    except (KeyError, TypeError, ValueError):
        raise LoopNoiseError("the tables have no filter R, C1 and C2") from None
    impedance = filter_impedance(1e3, r, c1, c2)
    if HOLD_OHM < HOLD_MARGIN * impedance:
        raise LoopNoiseError(f"the hold resistor of {HOLD_OHM:g} ohm is under {HOLD_MARGIN} times the filter's "
                             f"{impedance:g} ohm at 1 kHz")
    taps = tables.get("taps")
    if taps and not taps["vtl"] <= vctrl <= taps["vth"]:
        raise LoopNoiseError(f"vctrl {vctrl:.4f} V lies outside vtl {taps['vtl']:.4f} to vth {taps['vth']:.4f} V")
    log(f"loop noise estimate at {env['corner']}: band {band}, code {code}, vctrl {vctrl:.4f} V, "
        f"vring {vring_v:.4f} V")

    header, header_current = header_noise(env, vring_v, log)
    pump_on, pump_off = pump_noise(env, code, vctrl, log)
    control, resistor = control_noise(env, band, code, vctrl, HOLD_OHM, log)

    # Compare the filter resistor's part with its thermal noise alone
    closed = resistor_psd(freq, r, c1, c2, env["temp"])
    for point in (1e4, 1e6):
        k = int(np.argmin(abs(freq - point)))
        log(f"vctrl at {point / 1e3:g} kHz: filter resistor {resistor[k]:.3e} V2/Hz, 4kTR form {closed[k]:.3e}, "
            f"ratio {resistor[k] / closed[k]:.3f}; whole node over the form {control[k] / closed[k]:.3f} "
            f"(noise estimate)")

    t, waves = divider_transient(env, log)
    events = gate_events(t, waves, env["vdd"])
    reset = events["dn q"]["crossing_s"] - events["mmd fb"]["crossing_s"]
    expected = tables.get("pfd", {}).get("reset_s")
    log(f"fb to the end of dn {reset * 1e12:.1f} ps" + (f", table reset pulse {expected * 1e12:.1f} ps"
                                                        if expected else ""))
    rows = gate_noise(env, t, waves, events, log)
    for row in rows:
        log(f"{row['gate']:>11} {row['direction']}: t_r {row['rise_time_s'] * 1e12:6.1f} ps, "
            f"I {row['current_a'] * 1e6:7.2f} uA, I/slope {row['node_capacitance_f'] * 1e15:6.2f} fF, "
            f"S {row['psd_a2_per_hz']:.3e} A2/Hz (x{row['flicker_ratio']:.2f} at 100 MHz), "
            f"jitter {row['jitter_s'] * 1e15:.1f} fs (estimate)"
            + (", partial swing, t_r from the slope" if row["partial_swing"] else ""))
    divider, detector = path_jitter(rows)
    log(f"edge jitter estimate: divider {divider * 1e15:.1f} fs, detector {detector * 1e15:.1f} fs rms")

    return {"freq_hz": list(freq), "header_current_psd_a2_per_hz": list(header),
            "header_current_a": header_current,
            "pump_current_psd_a2_per_hz": list(pump_on), "pump_off_current_psd_a2_per_hz": list(pump_off),
            "vctrl_open_psd_v2_per_hz": list(control), "resistor_vctrl_psd_v2_per_hz": list(resistor),
            "divider_edge_jitter_s": divider, "detector_edge_jitter_s": detector, "gates": rows,
            "cpu_s": blocks.cpu_seconds() - started}


def report(found, log):
    """Log each spectrum at the report frequencies."""
    freq = np.asarray(found["freq_hz"])
    names = ("header_current_psd_a2_per_hz", "pump_current_psd_a2_per_hz", "pump_off_current_psd_a2_per_hz",
             "vctrl_open_psd_v2_per_hz", "resistor_vctrl_psd_v2_per_hz")
    for name in names:
        values = [np.asarray(found[name])[int(np.argmin(abs(freq - point)))] for point in REPORT_FREQS]
        log(f"{name} (estimate) at 10 kHz, 1 MHz, 10 MHz: " + ", ".join(f"{value:.3e}" for value in values))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="noise estimate of the loop's sources besides the ring",
        epilog="Outside signoff, set the SIGNOFF_ variables of the corner and point SPICE_USERINIT_DIR at a "
               "folder whose .spiceinit loads the PDK's OSDI models, such as signoff's build/signoff/<job>/spice.")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True, help="lock control voltage (V)")
    parser.add_argument("--vring", type=float, required=True, help="ring rail's mean running voltage (V)")
    parser.add_argument("--tables", type=Path, required=True, help="the model bench's tables.json at the corner")
    parser.add_argument("--out", type=Path, help="JSON file for the results")
    args = parser.parse_args(argv)
    env = spice.environment()
    started = blocks.cpu_seconds()

    def log(text):
        print(f"{text} ({blocks.cpu_seconds() - started:.0f} s)", flush=True)

    tables = json.loads(args.tables.read_text())
    found = loop_noise(env, tables, args.band, args.code, args.vctrl, args.vring, log)
    report(found, log)
    spice.figure("divider_edge_jitter_fs", found["divider_edge_jitter_s"] * 1e15)
    spice.figure("detector_edge_jitter_fs", found["detector_edge_jitter_s"] * 1e15)
    spice.figure("loop_noise_cpu_s", found["cpu_s"])
    path = args.out or env["dir"] / "loop_noise.json"
    path.write_text(json.dumps(found, indent=1) + "\n")
    log(f"estimate written to {path}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, LoopNoiseError, blocks.BlockError, ringtable.RingTableError, measure.MeasureError,
            OSError, ValueError) as error:
        print(f"loop noise estimate failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
