"""Twin ring tuning bench"""

import csv
import os
import re
import sys
import time

import numpy as np

from havring import measure, ringtable, spice, tuning

BANDS = ringtable.BANDS
V_TOP, V_BOTTOM = 0.40, 0.75
PULL_BAND = 0
STRETCH = 1.1

RING_A_NETS = {"n1a", "n2a"}
RING_B_NETS = {"n1b", "n2b"}


def control_grid(taps):
    """Control voltages of the sweep: the window's ends, the corner's own taps and the points between them."""
    vtl, vmid, vth = (round(taps[name], 4) for name in ("vtl", "vmid", "vth"))
    grid = (V_TOP, vtl, round((vtl + vmid) / 2, 4), vmid, round((vmid + vth) / 2, 4), vth, V_BOTTOM)
    if np.any(np.diff(grid) <= 0):
        raise tuning.TuningError("the bias taps " + ", ".join(f"{v:.4f}" for v in grid[1:-1])
                                 + f" V do not lie in order inside {V_TOP} to {V_BOTTOM} V")
    return grid, vtl, vmid, vth


def stretched_netlist(env, nets, name):
    """Copy the netlist with every channel of the ring stages and NAND halves on nets lengthened."""
    text = open(env["netlist"]).read()
    lines = text.splitlines()
    inside = False
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "twinring"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and words[-1].lower() in ("ring_stage", "ring_mnand"):
            if nets & {word.lower() for word in words[1:-1]}:
                lines[index] = f"{line} stretch={STRETCH}"
                changed += 1
    if changed != 3 * len(nets) // 2:
        raise spice.SimulationError(f"{name}: lengthened {changed} ring instances, expected {3 * len(nets) // 2}")
    path = env["dir"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def instance_params(text, subckt, cell):
    """Return the parameter text of the first instance of cell inside subckt."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subckt
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and cell in [word.lower() for word in words]:
            at = [word.lower() for word in words].index(cell)
            return " ".join(words[at + 1:])
    raise spice.SimulationError(f"no {cell} instance in {subckt}")


def unit_capacitances(env):
    """Simulate the unit MIM, the stage input and the unit switch's junction on the netlist's own cells."""
    vdd = env["vdd"]
    text = open(env["netlist"]).read()

    # Take the fine cell's sizes from its instance on fine_on0
    fine = None
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[3].lower() == "fine_on0":
            fine = " ".join(words[6:])
            break
    if fine is None:
        raise spice.SimulationError("no load cell on fine_on0 in the netlist")
    stage = instance_params(text, "twinring", "ring_stage")

    ramp = 100e-12
    lines = [spice.preamble(env, "twin ring unit capacitances"),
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


def main():
    env = spice.environment()
    folder = env["dir"]
    started = time.process_time()
    print(f"ring bench at {env['corner']}: {env['vdd']} V, {env['temp']} C, seed {env['seed'] or 'none'}", flush=True)

    # A mismatch sample needs only the overlap and the band steps
    if env["seed"]:
        sample(env, started)
        return

    # Size the unit capacitor against this kit's loads
    c_unit, c_in, c_j = unit_capacitances(env)
    margin = c_unit / (2 * c_in / 31 + c_j)
    print(f"unit MIM {c_unit * 1e15:.3f} fF, stage input {c_in * 1e15:.3f} fF, "
          f"switch junction {c_j * 1e15:.3f} fF", flush=True)

    # Load the ring as the macro does and read the taps
    table = ringtable.RingTable(env, "grid")
    grid, vtl, vmid, vth = control_grid(table.taps)
    print("bias taps " + ", ".join(f"{name} {value:.4f} V" for name, value in table.taps.items()), flush=True)
    print(f"divider input {table.loads[0] * 1e15:.2f} fF, prescaler input {table.loads[1] * 1e15:.2f} fF", flush=True)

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
    spice.figure("twin_pull", pull)
    spice.figure("span_ratio", tuning.span_ratio(column[vmid][0], column[vmid][BANDS - 1]))
    spice.figure("f_mid_mhz", column[vmid][15] / 1e6)
    spice.figure("ring_cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, ringtable.RingTableError,
            OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
