"""Pump DAC bench"""

import os
import sys
import time

import numpy as np

from havring import blocks, measure, spice

CODES = tuple(range(1, 64))
VCTRL = tuple(round(0.40 + 0.05 * k, 3) for k in range(8))

# The detector's flip-flops have no unique DC state, so each flop's state node is set through
# 10 kohm, which carries no current once the flop sits at the level it is set to
STATE_SETTER = 10e3
STATES = {"idle": (0, 0), "faster": (1, 0), "slower": (0, 1)}


class PumpError(RuntimeError):
    pass


def cpu_seconds():
    return time.process_time() + sum(os.times()[2:4])


def code_steps(currents):
    """Steps between neighbouring codes in LSB, one column for each control voltage.

    currents holds one row for each code in order. The LSB of a column is its span from the first
    code to the last over the count of steps between them.
    """
    values = np.asarray(currents, dtype=float)
    if values.ndim != 2 or values.shape[0] < 3 or not np.all(np.isfinite(values)):
        raise PumpError("the pump's currents are not a finite table of at least three codes")
    lsb = (values[-1] - values[0]) / (values.shape[0] - 1)
    if np.any(lsb <= 0):
        raise PumpError("the pump's current does not grow from the first code to the last at every control voltage")
    return np.diff(values, axis=0) / lsb, lsb


def dac_deck(env):
    """Bias, detector and pump as the macro joins them, the code swept inside each control voltage sweep."""
    vdd = env["vdd"]
    text = blocks.netlist_text(env)
    pump = {"faster": "up", "slower": "dn", "pump_en": "vdda", "ibp": "ibp", "ibn": "ibn", "out": "vctrl",
            "vdda": "vdda", "vssa": "0"} | {f"icp_trim{k}": f"trim{k}" for k in range(6)}
    lines = [spice.preamble(env, "pump DAC at DC", options=blocks.OPTIONS),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}",
             "xbias vdda 0 vdda vdda ibp ibn vhdr vlo vtl vmid vth vhi bias",

             # Detector with both inputs low, its state set from outside
             "vref ref_clk 0 0", "vfb fb 0 0",
             blocks.instance(text, "pfd", "pfd", {"ref": "ref_clk", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                                  "dnb": "dnb", "vddd": "vddd", "vssd": "0"}),
             "vupset up_set 0 0", "vdnset dn_set 0 0",
             f"rupset xpfd.up_state up_set {STATE_SETTER:g}", f"rdnset xpfd.dn_state dn_set {STATE_SETTER:g}",
             "cw_up up 0 5f", "cw_upb upb 0 3f", "cw_dn dn 0 5f", "cw_dnb dnb 0 3f",

             # Pump on the held control voltage, trim bits from the code node
             blocks.instance(text, "cp", "cp", pump), *blocks.trim_decoder(vdd),
             f"vctl vctrl 0 {VCTRL[0]}",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for state, (up, dn) in STATES.items():
        lines += [f"alter vupset dc={vdd * up}", f"alter vdnset dc={vdd * dn}", blocks.code_sweep(CODES, VCTRL),
                  f"wrdata dac_{state}.dat i(vctl) v(up) v(dn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_currents(env):
    """Faster and slower currents at every code and control voltage, with the detector's outputs checked."""
    vdd = env["vdd"]
    spice.run(dac_deck(env), env["dir"], "dac")
    found = {}
    for state, levels in STATES.items():
        try:
            table = np.loadtxt(env["dir"] / f"dac_{state}.dat", ndmin=2)
        except (OSError, ValueError) as error:
            raise PumpError(f"dac_{state}.dat cannot be read: {error}") from None
        rows = blocks.sweep_rows(table, CODES, VCTRL, f"dac_{state}.dat")
        for column, (output, level) in enumerate(zip(("up", "dn"), levels), start=1):
            if np.any(np.abs(rows[:, :, column] - vdd * level) > 0.05 * vdd):
                raise PumpError(f"the detector's {output} leaves {vdd * level:g} V in the {state} sweep")
        found[state] = rows[:, :, 0]

    # The held source takes every current that flows into vctrl
    faster = found["idle"] - found["faster"]
    slower = found["slower"] - found["idle"]
    return faster, slower


def main():
    env = spice.environment()
    started = cpu_seconds()
    print(f"pump bench at {env['corner']}: {env['vdd']} V, {env['temp']} C", flush=True)
    faster, slower = dac_currents(env)
    print(f"DAC swept over codes {CODES[0]} to {CODES[-1]} and {VCTRL[0]:.2f} to {VCTRL[-1]:.2f} V "
          f"({cpu_seconds() - started:.0f} s)", flush=True)

    middle = VCTRL.index(0.55)
    rising = True
    for name, currents in (("faster", faster), ("slower", slower)):
        steps, lsb = code_steps(currents)
        least = np.unravel_index(np.argmin(steps), steps.shape)
        largest = np.unravel_index(np.argmax(steps), steps.shape)
        print(f"{name}: LSB {lsb.min() * 1e6:.3f} to {lsb.max() * 1e6:.3f} uA, code {CODES[-1]} "
              f"{currents[-1, middle] * 1e6:.2f} uA at {VCTRL[middle]:.2f} V; least step {steps[least]:.3f} LSB "
              f"from code {CODES[least[0]]} at {VCTRL[least[1]]:.2f} V, largest {steps[largest]:.3f} LSB "
              f"from code {CODES[largest[0]]} at {VCTRL[largest[1]]:.2f} V", flush=True)
        rising = rising and bool(np.all(np.diff(currents, axis=0) > 0))
        spice.figure(f"step_min_{name}_lsb", steps.min())
        spice.figure(f"step_max_{name}_lsb", steps.max())
        spice.figure(f"lsb_{name}_ua", lsb[middle] * 1e6)
    spice.figure("monotonic", int(rising))
    spice.figure("pump_cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, blocks.BlockError, PumpError, OSError,
            ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
