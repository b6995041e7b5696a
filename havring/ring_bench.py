"""Twin ring tuning bench"""

import csv
import os
import re
import sys
import time

import numpy as np

from havring import measure, spice, tuning

BANDS = 32
GRID = (0.40, 0.475, 0.525, 0.575, 0.625, 0.675, 0.75)
V_LO, V_MID, V_HI = 0.475, 0.575, 0.675
V_TOP, V_BOTTOM = 0.40, 0.75
PULL_BAND = 0
STRETCH = 1.1

EN_TIME = 0.3e-9
SKIP_CYCLES = 3
MEASURE_CYCLES = 10
STEPS_PER_CYCLE = 50
MARGIN = 1.25

CODES = [f"fine_on{k}" for k in range(3)] + [f"coarse_on{k}" for k in range(7)]
RING_A_NETS = {"n1a", "n2a"}
RING_B_NETS = {"n1b", "n2b"}


def band_levels(band):
    """Return the thermometer code of a band as a list of 0/1 levels in port order."""
    coarse, fine = divmod(band, 4)
    return [int(fine > k) for k in range(3)] + [int(coarse > k) for k in range(7)]


def ring_fixture(env, netlist, title):
    """Cell with its supply, bias diode, code ties, start edge and output load."""
    vdd = env["vdd"]
    lines = [spice.preamble(env, title, netlist),
             f"vdda vdda 0 {vdd}",
             "vctl vctrl 0 0.575",

             # Copy of the bias block's header diode
             "ihdr vhdr 0 40u",
             "xd1 vhdr vhdr vdda vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "xd2 vhdr vhdr vdda vdda sg13_lv_pmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u",

             f"ven en_src 0 pwl(0 0 {EN_TIME:.3e} 0 {EN_TIME + 50e-12:.3e} {vdd})",
             "xenbuf ring_en en_src vdda 0 sg13g2_buf_1"]
    lines += [f"v{name} {name} 0 0" for name in CODES]
    lines += ["xdut vctrl " + " ".join(CODES) + " ring_en vhdr out vdda 0 twinring",
              "cout out 0 2f"]
    return "\n".join(lines) + "\n"


def tran_lines(env, band, vctrl, period, name):
    """Control lines of one start-up run at a band and control voltage, saving out to name.dat."""
    vdd = env["vdd"]
    lines = [f"alter v{code} dc={vdd * level}" for code, level in zip(CODES, band_levels(band))]
    step = period / STEPS_PER_CYCLE
    stop = EN_TIME + (SKIP_CYCLES + MEASURE_CYCLES + 1) * period * MARGIN
    lines += [f"alter vctl dc={vctrl}",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {name}.dat v(out)"]
    return lines


def run_points(env, netlist, points, name):
    """Run (band, vctrl, expected period, file) points in one ngspice and return their frequencies."""
    lines = [ring_fixture(env, netlist, f"twin ring {name}"), ".control", "set num_threads=1",
             "set wr_singlescale", "save v(out)"]
    for band, vctrl, period, tag in points:
        lines += tran_lines(env, band, vctrl, period, tag)
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], name)

    found = []
    for band, vctrl, period, tag in points:
        t, waves = spice.read_wrdata(env["dir"] / f"{tag}.dat", ["out"])
        start = EN_TIME + SKIP_CYCLES * period * MARGIN
        late = waves["out"][t >= start]
        if late.size < 2:
            raise measure.MeasureError(f"{tag}: no record after {start:g} s")
        level = (late.max() + late.min()) / 2
        found.append(measure.frequency(t, waves["out"], level, start, t[-1]))
    return found


def probe_periods(env):
    """Find the corner periods of the bank with generous runs, for sizing the grid runs."""
    guesses = {0: 0.4e-9, BANDS - 1: 1.5e-9}
    points = []
    for band, guess in guesses.items():
        for vctrl in (V_TOP, V_BOTTOM):
            points.append((band, vctrl, guess, f"probe_b{band}_v{vctrl:.3f}"))

    # Size the probe for a ring up to four times slower than the guess
    lines = [ring_fixture(env, env["netlist"], "twin ring probe"), ".control", "set num_threads=1",
             "set wr_singlescale", "save v(out)"]
    for band, vctrl, guess, tag in points:
        vdd = env["vdd"]
        lines += [f"alter v{code} dc={vdd * level}" for code, level in zip(CODES, band_levels(band))]
        stop = EN_TIME + 4 * guess * (SKIP_CYCLES + MEASURE_CYCLES + 2)
        step = guess / STEPS_PER_CYCLE
        lines += [f"alter vctl dc={vctrl}", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {tag}.dat v(out)"]
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", env["dir"], "probe")

    found = {}
    for band, vctrl, guess, tag in points:
        t, waves = spice.read_wrdata(env["dir"] / f"{tag}.dat", ["out"])
        late = waves["out"][t >= t[-1] / 2]
        level = (late.max() + late.min()) / 2
        found[(band, vctrl)] = 1 / measure.frequency(t, waves["out"], level, t[-1] / 2, t[-1])
    return found


def expected_period(probe, band):
    """Longest period of a band over the control window, interpolated between bands 0 and 31."""
    share = band / (BANDS - 1)
    slow = [(1 - share) * probe[(0, v)] + share * probe[(BANDS - 1, v)] for v in (V_TOP, V_BOTTOM)]
    return max(slow)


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


def main():
    env = spice.environment()
    folder = env["dir"]
    started = time.process_time()
    print(f"ring bench at {env['corner']}: {env['vdd']} V, {env['temp']} C, seed {env['seed'] or 'none'}", flush=True)

    # Size the unit capacitor against this kit's loads
    c_unit, c_in, c_j = unit_capacitances(env)
    margin = c_unit / (2 * c_in / 31 + c_j)
    print(f"unit MIM {c_unit * 1e15:.3f} fF, stage input {c_in * 1e15:.3f} fF, "
          f"switch junction {c_j * 1e15:.3f} fF", flush=True)

    # Probe the fastest and slowest bands to size the grid runs
    probe = probe_periods(env)
    print("probe periods: " + ", ".join(f"band {b} at {v} V {p * 1e12:.0f} ps" for (b, v), p in probe.items()),
          flush=True)

    # Run the whole grid, a few bands to each ngspice
    freq = np.zeros((BANDS, len(GRID)))
    for first in range(0, BANDS, 8):
        points = []
        for band in range(first, first + 8):
            period = expected_period(probe, band)
            points += [(band, vctrl, period, f"grid_b{band}_v{k}") for k, vctrl in enumerate(GRID)]
        found = run_points(env, env["netlist"], points, f"grid_{first}")
        for (band, vctrl, _, _), value in zip(points, found):
            freq[band, GRID.index(vctrl)] = value
        print(f"bands {first} to {first + 7} done, band {first + 7} at {V_MID} V runs at "
              f"{freq[first + 7, GRID.index(V_MID)] / 1e6:.1f} MHz", flush=True)

    with open(folder / "tuning.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["band", "vctrl", "f_mhz"])
        for band in range(BANDS):
            for k, vctrl in enumerate(GRID):
                writer.writerow([band, f"{vctrl:.3f}", f"{freq[band, k] / 1e6:.4f}"])

    # Lengthen ring A alone, then both rings
    period = 1 / freq[PULL_BAND, GRID.index(V_MID)]
    shifted = {}
    for name, nets in (("pull_a", RING_A_NETS), ("pull_ab", RING_A_NETS | RING_B_NETS)):
        netlist = stretched_netlist(env, nets, name)
        shifted[name] = 1 / run_points(env, netlist, [(PULL_BAND, V_MID, period * 1.2, name)], name)[0]
    pull = (shifted["pull_a"] - period) / (shifted["pull_ab"] - period)
    print(f"twin pull at band {PULL_BAND}: {period * 1e12:.2f} ps, ring A long {shifted['pull_a'] * 1e12:.2f} ps, "
          f"both long {shifted['pull_ab'] * 1e12:.2f} ps", flush=True)

    # Reduce the grid to the figures
    column = {vctrl: freq[:, k] for k, vctrl in enumerate(GRID)}
    kvco = [tuning.kvco_ratios(GRID, freq[band], v_mid=V_MID, v_lo=V_LO, v_hi=V_HI) for band in range(BANDS)]
    cpu = time.process_time() - started + sum(os.times()[2:4])
    print(f"bench took {cpu:.0f} s of CPU", flush=True)

    spice.figure("f_low_mhz", column[V_HI][BANDS - 1] / 1e6)
    spice.figure("f_high_mhz", column[V_LO][0] / 1e6)
    spice.figure("overlap_min_pct", tuning.overlap_min_pct(column[V_TOP], column[V_BOTTOM]))
    spice.figure("step_min_pct", tuning.step_min_pct(column[V_MID]))
    spice.figure("analog_units", tuning.analog_units(1 / column[V_TOP], 1 / column[V_BOTTOM], 1 / column[V_MID]))
    spice.figure("kvco_min_ratio", tuning.least([low for low, _ in kvco]))
    spice.figure("kvco_max_ratio", tuning.greatest([high for _, high in kvco]))
    spice.figure("c_unit_margin", margin)
    spice.figure("twin_pull", pull)
    spice.figure("span_ratio", tuning.span_ratio(column[V_MID][0], column[V_MID][BANDS - 1]))
    spice.figure("f_mid_mhz", column[V_MID][15] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, tuning.TuningError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
