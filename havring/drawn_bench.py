"""Drawn twin ring against its schematic at band 0"""

import math
import sys
from pathlib import Path

from havring import ringtable, spice
from havring.blocks import cpu_seconds

RING = ["analog/twinring.sp", "analog/ring_stage.sp", "analog/ring_load.sp", "analog/ring_mnand.sp"]
AROUND = ["analog/bias.sp", "analog/drv.sp", "analog/mmd.sp", "analog/tspc23.sp", "analog/div8.sp"]

# The bare ring runs at up to 2.4 GHz at band 0 (ff_cold), so the table's 20 ps step is cut to keep
# 50 steps a cycle
STEP = 8e-12


class DrawnError(RuntimeError):
    pass


def band0_figures(drawn_period, schematic_period):
    """Return the figures of the row from the two band-0 periods in seconds."""
    for name, value in (("drawn", drawn_period), ("schematic", schematic_period)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not 1e-11 < value < 1e-7:
            raise DrawnError(f"{name} period {value!r} is not a ring period")
    return {"f_band0_drawn_mhz": 1e-6 / drawn_period,
            "f_band0_schematic_mhz": 1e-6 / schematic_period,
            "band0_ratio": schematic_period / drawn_period}


def netlist(folder, name, ring):
    """Write a netlist file that includes the ring and the cells around it in the macro."""
    root = Path.cwd()
    lines = [f".include {Path(path) if Path(path).is_absolute() else root / path}" for path in ring + AROUND]
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def main():
    env = spice.environment()
    ringtable.STEP = STEP
    schematic = netlist(env["dir"], "schematic_ring", RING)
    drawn = netlist(env["dir"], "drawn_ring", [env["netlist"]])

    # Bias taps, divider loads and period bounds from the bare schematic
    print(f"drawn: probing the schematic ring at {env['corner']}", flush=True)
    table = ringtable.RingTable(env, "schematic", netlist=schematic)
    vmid = round(table.taps["vmid"], 4)
    point = (0, vmid)
    print(f"drawn: band 0 at vctrl = vmid = {vmid} V", flush=True)

    periods = {}
    periods["schematic"] = table.measure([point])[point]
    print(f"drawn: schematic period {periods['schematic'] * 1e12:.1f} ps", flush=True)
    wider = ringtable.RingTable(env, "drawn", netlist=drawn, like=table)
    periods["drawn"] = wider.measure([point])[point]
    print(f"drawn: extracted period {periods['drawn'] * 1e12:.1f} ps", flush=True)

    for name, value in band0_figures(periods["drawn"], periods["schematic"]).items():
        spice.figure(name, value)
    spice.figure("drawn_cpu_s", cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (DrawnError, ringtable.RingTableError, spice.SimulationError) as error:
        print(f"drawn: {error}", file=sys.stderr)
        sys.exit(1)
