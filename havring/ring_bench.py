"""Twin ring tuning bench"""

import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from havring import fastband, measure, ringtable, spice, tuning

BANDS = ringtable.BANDS
V_TOP, V_BOTTOM = 0.40, 0.75
PULL_BAND = 0
STRETCH = 1.1

RING_A_NETS = {"n1a", "n2a"}
RING_B_NETS = {"n1b", "n2b"}
RING_A_INSTANCES = ("xa1", "xa2", "xma")
RING_B_INSTANCES = ("xb1", "xb2", "xmb")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")

SLOW_TOP = 0.8

PUSH_BAND = 15
PUSH_STEP = 0.05
PROBE_FREQ = 1e9

ANALOG = Path(__file__).resolve().parents[1] / "analog"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def control_grid(taps):
    """Control voltages of the sweep: the window's ends, the corner's own taps and the points between them."""
    vtl, vmid, vth = (round(taps[name], 4) for name in ("vtl", "vmid", "vth"))
    grid = (V_TOP, vtl, round((vtl + vmid) / 2, 4), vmid, round((vmid + vth) / 2, 4), vth, V_BOTTOM)
    if np.any(np.diff(grid) <= 0):
        raise tuning.TuningError("the bias taps " + ", ".join(f"{v:.4f}" for v in grid[1:-1])
                                 + f" V do not lie in order inside {V_TOP} to {V_BOTTOM} V")
    return grid, vtl, vmid, vth


def logical_lines(text):
    """Return the netlist's lines with every continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def spice_number(text):
    """Read a SPICE number with its scale suffix and any unit letters after it."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise spice.SimulationError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def subckt_span(lines, name):
    """Return the indices of the .subckt line of name and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif head == ".ends" and start is not None:
            return start, index
    raise spice.SimulationError(f"no subcircuit {name} in the netlist")


def transistor_terminals(line):
    """Return the four terminals of a kit transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    lowered = [word.lower() for word in words]
    for model in TRANSISTORS:
        if model in lowered:
            at = lowered.index(model)
            if at != 5:
                raise spice.SimulationError(f"transistor line without four terminals: {line}")
            return lowered[1:5]
    return None


def schematic_ring_count():
    """Transistors of one ring in the schematic: two stages and one NAND half, as devices and as fingers."""
    counts = {}
    for cell in ("ring_stage", "ring_mnand"):
        lines = logical_lines((ANALOG / f"{cell}.sp").read_text())
        start, end = subckt_span(lines, cell)
        devices = [line for line in lines[start + 1:end] if transistor_terminals(line)]
        fingers = 0
        for line in devices:
            found = re.search(r"(?i)\bng=(\d+)", line)
            fingers += int(found.group(1)) if found else 1
        counts[cell] = (len(devices), fingers)
    if not all(counts.values()):
        raise spice.SimulationError("the ring stage or NAND schematic holds no transistor")
    return tuple(2 * stage + nand for stage, nand in zip(counts["ring_stage"], counts["ring_mnand"]))


def lengthen(line, factor):
    """Multiply the channel length of one transistor line by factor."""
    found = list(re.finditer(r"(?i)(?<=\s)l\s*=\s*(\{[^}]*\}|\S+)", line))
    if len(found) != 1:
        raise spice.SimulationError(f"transistor line without exactly one length: {line}")
    value = found[0].group(1)
    if value.startswith("{"):
        text = f"{{({value[1:-1]})*{factor}}}"
    else:
        text = f"{spice_number(value) * factor:.6g}"
    return line[:found[0].start(1)] + text + line[found[0].end(1):]


def stretched_netlist(env, nets, name):
    """Copy the netlist with every channel of the rings on nets lengthened.

    On the schematic the ring stages and NAND halves are instances and take a stretch parameter. On a
    flat extracted ring every transistor with a terminal on the nets, or on a net inside one of their
    instances, is lengthened instead.
    """
    lines = logical_lines(open(env["netlist"]).read())
    start, end = subckt_span(lines, "twinring")
    rings = int(bool(nets & RING_A_NETS)) + int(bool(nets & RING_B_NETS))
    hierarchical = any(line.split() and line.split()[0].lower().startswith("x")
                       and line.split()[-1].lower() in ("ring_stage", "ring_mnand") for line in lines[start + 1:end])
    changed = 0

    # Lengthen the stage and NAND instances on the nets
    if hierarchical:
        for index in range(start + 1, end):
            words = lines[index].split()
            if words and words[0].lower().startswith("x") and words[-1].lower() in ("ring_stage", "ring_mnand"):
                if nets & {word.lower() for word in words[1:-1]}:
                    lines[index] = f"{lines[index]} stretch={STRETCH}"
                    changed += 1
        if changed != 3 * rings:
            raise spice.SimulationError(f"{name}: lengthened {changed} ring instances, expected {3 * rings}")

    # Lengthen the flat ring's transistors, taking one of the parallel enable pull-ups per ring
    else:
        prefixes = tuple(f"{instance}_" for instance in
                         (RING_A_INSTANCES if nets & RING_A_NETS else ()) + (RING_B_INSTANCES if nets & RING_B_NETS else ()))

        # An extraction names only labelled nets, so also follow the nets that a ring's transistors
        # share with no port and no other stage, such as the NAND's stack node
        shared = {word.lower() for word in lines[start].split()[2:]} | {"vring"} | RING_A_NETS | RING_B_NETS
        inner = set()
        for index in range(start + 1, end):
            terminals = transistor_terminals(lines[index])
            if terminals and nets & set(terminals):
                inner |= set(terminals) - shared
        pullups = 0
        for index in range(start + 1, end):
            terminals = transistor_terminals(lines[index])
            if terminals is None:
                continue
            ours = bool((nets | inner) & set(terminals)) or any(net.startswith(prefixes) for net in terminals)
            if not ours and terminals[1] == "ring_en" and "out" in (terminals[0], terminals[2]) and pullups < rings:
                pullups += 1
                ours = True
            if ours:
                lines[index] = lengthen(lines[index], STRETCH)
                changed += 1

        # An extraction may list each finger as its own device
        devices, fingers = schematic_ring_count()
        if changed not in (devices * rings, fingers * rings):
            raise spice.SimulationError(f"{name}: lengthened {changed} transistors of {rings} flat ring(s), "
                                        f"expected {devices * rings} devices or {fingers * rings} fingers")

    path = env["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def instance_params(text, subckt, cell):
    """Return the parameter text of the first instance of cell inside subckt."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, subckt)
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower().startswith("x") and cell in [word.lower() for word in words]:
            at = [word.lower() for word in words].index(cell)
            return " ".join(words[at + 1:])
    raise spice.SimulationError(f"no {cell} instance in {subckt}")


def schematic_cells(folder):
    """Write the schematic's stage and load cells into one file and return it, the fine cell's and the stage's sizes.

    The sizes come from the product's schematic, because an extracted ring keeps no cells.
    """
    twinring = (ANALOG / "twinring.sp").read_text()
    fine = None
    for line in logical_lines(twinring):
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[3].lower() == "fine_on0":
            fine = " ".join(words[6:])
            break
    if fine is None:
        raise spice.SimulationError("no load cell on fine_on0 in the twin ring schematic")
    stage = instance_params(twinring, "twinring", "ring_stage")
    cells = Path(folder) / "ring_cells.spice"
    cells.write_text((ANALOG / "ring_stage.sp").read_text() + "\n" + (ANALOG / "ring_load.sp").read_text())
    return cells, fine, stage


def unit_capacitances(env):
    """Simulate the unit MIM, the stage input and the unit switch's junction on the schematic's cells."""
    vdd = env["vdd"]
    cells, fine, stage = schematic_cells(env["dir"])

    ramp = 100e-12
    lines = [spice.preamble(env, "twin ring unit capacitances", str(cells)),
             f"vdda vdda 0 {vdd}",
             f"vdrive drive 0 pwl(0 0 0.2n 0 {0.2e-9 + ramp:.3e} {vdd} 1.2n {vdd} {1.2e-9 + ramp:.3e} 0)",

             # Both plates driven with the switch on: twice the unit MIM
             "vcu cu drive 0",
             f"xcu cu cu vdda 0 ring_load {fine}",

             # Both ends tied to the midpoint with the switch off: junction and bottom plate
             "vcj cj drive 0",
             f"xcj cj cj 0 0 ring_load {fine}",

             # Stage input with a stage as its load, Miller charge included
             "vcin cin drive 0",
             f"xin cin inout vdda 0 ring_stage {stage}",
             f"xnext inout nextout vdda 0 ring_stage {stage}",
             ".control", "set num_threads=1",
             "tran 1p 2.2n",
             "meas tran qu integ i(vcu) from=0.1n to=1.1n",
             "meas tran qj integ i(vcj) from=0.1n to=1.1n",
             "meas tran qin_rise integ i(vcin) from=0.1n to=1.1n",
             "meas tran qin_fall integ i(vcin) from=1.1n to=2.1n",
             "echo charges $&qu $&qj $&qin_rise $&qin_fall",
             ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", env["dir"], "unit_caps")
    found = re.findall(r"(?m)^charges (\S+) (\S+) (\S+) (\S+)\s*$", log)
    if not found:
        raise spice.SimulationError("unit capacitance run printed no charges; see unit_caps.log")
    q_unit, q_junction, q_rise, q_fall = (abs(float(value)) for value in found[-1])
    return q_unit / (2 * vdd), (q_rise + q_fall) / (2 * vdd), q_junction / vdd


def probed_netlist(env, folder):
    """Copy the netlist with a unit AC current into each of n1a and n1b, inside the twin ring."""
    lines = logical_lines(open(env["netlist"]).read())
    _, end = subckt_span(lines, "twinring")
    lines[end:end] = ["iprobe_a 0 n1a dc 0 ac 1", "iprobe_b 0 n1b dc 0 ac 1"]
    path = Path(folder) / "probed.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def fixed_load(env, loads):
    """Return the capacitance on n1a with every switch off, less the bank's share, at the stopped ring.

    Both rings' first nodes are driven alike, as they run in step. The stopped ring holds n1a low, so
    this is the small-signal load at that state. The bank's share comes from the schematic's cells on n1a,
    driven the same way, so that whatever the drawing adds stays in the fixed load.
    """
    folder = env["dir"]
    lines = [ringtable.fixture(env, "twin ring fixed load", loads, netlist=probed_netlist(env, folder), enables="held"),
             *(f"v{code} {code} 0 0" for code in ringtable.CODES),
             "vctl vctrl 0 0",
             ".control", "set num_threads=1",
             f"ac lin 1 {PROBE_FREQ:.4e} {PROBE_FREQ:.4e}",
             f"let c_node = imag(1 / v(xring.n1a)) / {2 * np.pi * PROBE_FREQ:.6e}",
             "echo node_load $&c_node",
             ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "fixed_load")
    found = re.findall(r"(?m)^node_load (\S+)\s*$", log)
    if not found:
        raise spice.SimulationError("the fixed load run printed no capacitance; see fixed_load.log")
    total = float(found[-1])

    # Drive the schematic's cells on n1a and n1b alone, switches off
    cells, _, _ = schematic_cells(folder)
    bank = []
    for line in logical_lines((ANALOG / "twinring.sp").read_text()):
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() == "ring_load" \
                and [word.lower() for word in words[1:3]] == ["n1a", "n1b"]:
            bank.append(f"{words[0]} a a 0 0 ring_load " + " ".join(words[6:]))
    if not bank:
        raise spice.SimulationError("no load cell on n1a in the twin ring schematic")
    lines = [spice.preamble(env, "twin ring bank off load", str(cells)),
             "vdrive a 0 dc 0 ac 1", *bank,
             ".control", "set num_threads=1",
             f"ac lin 1 {PROBE_FREQ:.4e} {PROBE_FREQ:.4e}",
             f"let c_bank = imag(-i(vdrive)) / {2 * np.pi * PROBE_FREQ:.6e} / 2",
             "echo bank_load $&c_bank",
             ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "bank_load")
    found = re.findall(r"(?m)^bank_load (\S+)\s*$", log)
    if not found:
        raise spice.SimulationError("the bank load run printed no capacitance; see bank_load.log")
    bank_off = float(found[-1])
    if not 0 < bank_off < total < 1e-12:
        raise spice.SimulationError(f"node load {total:g} F and bank share {bank_off:g} F are not plausible")
    return total - bank_off, total, bank_off


def sample(env, started):
    """Overlap and band steps of one mismatch sample, from the ends of the control range and vmid."""
    table = ringtable.RingTable(env, "grid")
    vmid = round(table.taps["vmid"], 4)
    grid = (V_TOP, vmid, V_BOTTOM)
    periods = table.measure([(band, vctrl) for band in range(BANDS) for vctrl in grid])
    column = {vctrl: np.array([1 / periods[(band, vctrl)] for band in range(BANDS)]) for vctrl in grid}
    spice.figure("overlap_min_pct", tuning.overlap_min_pct(column[V_TOP], column[V_BOTTOM]))
    spice.figure("step_min_pct", tuning.step_min_pct(column[vmid]))
    spice.figure("ring_cpu_s", time.process_time() - started + sum(os.times()[2:4]))


def slowest_band(env, started):
    """The slowest band at each of the bias block's taps, and f_low at vth, for the hot fast points."""
    # vhi sits at 0.79 V at 1.26 V, above the tuning sweep's top
    table = ringtable.RingTable(env, "slow", v_top=SLOW_TOP)
    print("bias taps " + ", ".join(f"{name} {value:.4f} V" for name, value in table.taps.items()), flush=True)
    points = [(BANDS - 1, round(table.taps[name], 4)) for name in ringtable.TAPS]
    periods = table.measure(points)
    for name, point in zip(ringtable.TAPS, points):
        print(f"band {BANDS - 1} at {name} ({point[1]:.4f} V): {1e-6 / periods[point]:.1f} MHz", flush=True)
    spice.figure("f_low_mhz", 1e-6 / periods[points[ringtable.TAPS.index("vth")]])
    spice.figure("f_low_vhi_mhz", 1e-6 / periods[points[ringtable.TAPS.index("vhi")]])
    spice.figure("ring_cpu_s", time.process_time() - started + sum(os.times()[2:4]))


def main():
    env = spice.environment()
    folder = env["dir"]
    started = time.process_time()
    print(f"ring bench at {env['corner']}: {env['vdd']} V, {env['temp']} C, seed {env['seed'] or 'none'}", flush=True)

    # A mismatch sample needs only the overlap and the band steps
    if env["seed"]:
        sample(env, started)
        return

    # The crossings of fast transistors with heat need only the slowest band
    if "--slowest" in sys.argv[1:]:
        slowest_band(env, started)
        return

    # Size the unit capacitor against this kit's loads
    c_unit, c_in, c_j = unit_capacitances(env)
    margin = c_unit / (2 * c_in / 31 + c_j)
    print(f"unit MIM {c_unit * 1e15:.3f} fF, stage input {c_in * 1e15:.3f} fF, "
          f"switch junction {c_j * 1e15:.3f} fF", flush=True)

    # Load the ring as the macro does, start it in the sequencer's order and read the taps
    table = ringtable.RingTable(env, "grid")
    grid, vtl, vmid, vth = control_grid(table.taps)
    print("bias taps " + ", ".join(f"{name} {value:.4f} V" for name, value in table.taps.items()), flush=True)
    print(f"divider input {table.loads[0] * 1e15:.2f} fF, prescaler input {table.loads[1] * 1e15:.2f} fF", flush=True)
    start = table.start
    print(f"full start: band {start.band} at {start.vctrl:.4f} V, {start.period * 1e12:.3f} ps, vhdr "
          f"{start.vhdr:.5f} V, {start.cpu_s:.1f} s of CPU", flush=True)

    # Resume at the start's own point
    resumed, move = start.check()
    print(f"resumed at the start's point: {resumed * 100:+.5f}% from the start's period, vhdr "
          f"{move['vhdr_v'] * 1e3:+.3f} mV from the start's", flush=True)

    # Take the fixed load on a stage node from the netlist's own ring
    c_fixed, c_node, c_bank = fixed_load(env, table.loads)
    print(f"n1a with every switch off {c_node * 1e15:.2f} fF, of which the bank {c_bank * 1e15:.2f} fF", flush=True)

    # Sweep every band over the grid
    def report(chunk, found):
        bands = sorted({band for band, _ in chunk})
        print(f"bands {bands[0]} to {bands[-1]} done", flush=True)

    points = [(band, vctrl) for band in range(BANDS) for vctrl in grid]
    periods = table.measure(points, progress=report)
    freq = np.array([[1 / periods[(band, vctrl)] for vctrl in grid] for band in range(BANDS)])

    with open(folder / "tuning.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "f_mhz"])
        for band in range(BANDS):
            for k, vctrl in enumerate(grid):
                writer.writerow([band, f"{vctrl:.4f}", f"{freq[band, k] / 1e6:.4f}"])

    # Lengthen ring A alone, then both rings
    period = periods[(PULL_BAND, vmid)]
    shifted = {}
    for name, nets in (("pull_a", RING_A_NETS), ("pull_ab", RING_A_NETS | RING_B_NETS)):
        netlist = stretched_netlist(env, nets, name)
        shifted[name] = table.measure([(PULL_BAND, vmid)], netlist=netlist, name=name)[(PULL_BAND, vmid)]
    pull = (shifted["pull_a"] - period) / (shifted["pull_ab"] - period)
    print(f"twin pull at band {PULL_BAND}: {period * 1e12:.2f} ps, ring A long {shifted['pull_a'] * 1e12:.2f} ps, "
          f"both long {shifted['pull_ab'] * 1e12:.2f} ps", flush=True)

    # Push the supply with the bias at each supply, each started at its own supply
    supplies = [env["vdd"] * (1 - PUSH_STEP), env["vdd"] * (1 + PUSH_STEP)]

    def push(k, vdda):
        return lambda: table.measure([(PUSH_BAND, vmid)], name=f"push_{k}", vdda=vdda)[(PUSH_BAND, vmid)]

    pushed = spice.parallel([push(k, vdda) for k, vdda in enumerate(supplies)])
    pushing = tuning.pushing_pct_per_v(1 / pushed[0], 1 / pushed[1], 1 / periods[(PUSH_BAND, vmid)], *supplies)
    print(f"band {PUSH_BAND} at vmid: {1e-6 / pushed[0]:.2f} MHz at {supplies[0]:.4f} V, "
          f"{1e-6 / pushed[1]:.2f} MHz at {supplies[1]:.4f} V", flush=True)
    least_run, least_band, least_vctrl = min(table.headroom, key=table.headroom.get)
    print(f"least header drop {table.headroom[(least_run, least_band, least_vctrl)]:.4f} V in {least_run} "
          f"at band {least_band}, {least_vctrl:.4f} V", flush=True)

    # Run the dividers and the driver at band 0's fastest point, vlo or the sweep's top if that is faster
    # Where vlo lies above the top (ff_cold), vlo itself is left out, because a second point nearly
    # doubled the run's CPU time and passed as the top did.
    fast_volts = [min(round(table.taps["vlo"], 4), V_TOP)]
    fast = fastband.run(env, fast_volts, {vctrl: periods[(fastband.BAND, vctrl)] for vctrl in grid}, start=start)
    fastest = fast_volts[0]
    print(f"dividers and driver at band {fastband.BAND}: {fast['cpu_s']:.1f} s of CPU", flush=True)

    # Log vhdr's move from the start and the period's drift over every resumed window
    worst_move = max(table.moves, key=lambda key: abs(table.moves[key]["vhdr_v"]))
    worst_drift = max(table.moves, key=lambda key: abs(table.moves[key]["drift"]))
    with open(folder / "resume_moves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["run", "band", "vctrl", "vhdr_move_mv", "vhdr_span_mv", "drift_ppm"])
        for (run, band, vctrl), move in sorted(table.moves.items()):
            writer.writerow([run, band, f"{vctrl:.4f}", f"{move['vhdr_v'] * 1e3:.4f}",
                             f"{move['vhdr_span_v'] * 1e3:.4f}", f"{move['drift'] * 1e6:.1f}"])
    print(f"resumed windows: vhdr moved up to {table.moves[worst_move]['vhdr_v'] * 1e3:+.3f} mV from its start "
          f"({worst_move[0]}, band {worst_move[1]}, {worst_move[2]:.4f} V), the period drifted up to "
          f"{table.moves[worst_drift]['drift'] * 1e6:+.0f} ppm over a window ({worst_drift[0]}, band "
          f"{worst_drift[1]}, {worst_drift[2]:.4f} V)", flush=True)
    starts = list(table.starts.values())
    print("full starts: " + ", ".join(f"{item.name} {item.cpu_s:.1f} s" for item in starts) + " of CPU", flush=True)

    # Reduce the grid to the figures
    column = {vctrl: freq[:, k] for k, vctrl in enumerate(grid)}
    kvco = [tuning.kvco_ratios(grid, freq[band], v_mid=vmid, v_lo=vtl, v_hi=vth) for band in range(BANDS)]
    cpu = time.process_time() - started + sum(os.times()[2:4])

    for name in ringtable.TAPS:
        spice.figure(f"{name}_v", table.taps[name])
    spice.figure("f_low_mhz", column[vth][BANDS - 1] / 1e6)
    spice.figure("f_high_mhz", column[vtl][0] / 1e6)
    spice.figure("overlap_min_pct", tuning.overlap_min_pct(column[V_TOP], column[V_BOTTOM]))
    spice.figure("step_min_pct", tuning.step_min_pct(column[vmid]))
    spice.figure("analog_units", tuning.analog_units(1 / column[V_TOP], 1 / column[V_BOTTOM], 1 / column[vmid]))
    spice.figure("kvco_min_ratio", tuning.least([low for low, _ in kvco]))
    spice.figure("kvco_max_ratio", tuning.greatest([high for _, high in kvco]))
    spice.figure("c_unit_margin", margin)
    spice.figure("c_unit_ff", c_unit * 1e15)
    spice.figure("c_in_ff", c_in * 1e15)
    spice.figure("c_j_ff", c_j * 1e15)
    spice.figure("c_fixed_ff", c_fixed * 1e15)
    spice.figure("supply_pushing_pct_per_v", pushing)
    spice.figure("header_vds_min_v", tuning.least(list(table.headroom.values())))
    spice.figure("twin_pull", pull)
    spice.figure("span_ratio", tuning.span_ratio(column[vmid][0], column[vmid][BANDS - 1]))
    spice.figure("f_mid_mhz", column[vmid][15] / 1e6)
    spice.figure("fast_vctrl_v", fastest)
    spice.figure("fast_f_mhz", fast["points"][fastest]["f_hz"] / 1e6)
    spice.figure("fast_header_v", fast["points"][fastest]["header_v"])
    spice.figure("fast_duty_pct", fast["duty_pct"][0])
    spice.figure("fast_mmd_ok", int(fast["mmd_ok"]))
    spice.figure("fast_div8_ok", int(fast["div8_ok"]))
    spice.figure("fast_drv_ok", int(fast["drv_ok"]))
    spice.figure("fast_cpu_s", fast["cpu_s"])
    spice.figure("resume_error_pct", resumed * 100)
    spice.figure("resume_vhdr_move_mv", table.moves[worst_move]["vhdr_v"] * 1e3)
    spice.figure("resume_drift_ppm", table.moves[worst_drift]["drift"] * 1e6)
    spice.figure("start_cpu_s", sum(item.cpu_s for item in starts) + start.check_cpu_s)
    spice.figure("ring_cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, ringtable.RingTableError,
            fastband.FastError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
