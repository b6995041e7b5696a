"""Loop model with the logic, and the transistor loop"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from havring import blocks, cosim, loopmeasure, loopnoise, measure, ringnoise, spice
from model import jitter, response
from model.tables import Tables, TablesError

N_VALUES = range(16, 21)
N_LOOP = 20
F_OUT = 1.0e9
MONITOR_N = (16, 20)
POWER_UP_LIMIT_US = 30.0


def cpu_seconds():
    return time.process_time() + sum(os.times()[2:4])


def log(text):
    print(f"{text} ({cpu_seconds():.0f} s)", flush=True)


def bandwidth_figures(tables):
    """Bandwidth and peaking of every band at the voltage where it locks, with the logic's trim."""
    rows, unused = response.band_rows(tables)
    log(" band  N   vctrl V  Kvco MHz/V  code  Icp uA  bandwidth MHz  peaking dB")
    for row in rows:
        log(f" {row['band']:4d} {row['n']:3d}  {row['vctrl']:.4f}  {row['kvco_hz_per_v'] / 1e6:9.1f}"
            f"  {row['code']:4d}  {row['icp_a'] * 1e6:6.1f}  {row['bandwidth_hz'] / 1e6:13.3f}"
            f"  {row['peaking_db']:10.2f}")
    if unused:
        log("bands that no N from 16 to 20 locks inside vtl to vth: " + ", ".join(map(str, unused)))
    widths = [row["bandwidth_hz"] for row in rows]
    return min(widths), max(widths), max(row["peaking_db"] for row in rows)


def run_cases(tables_path, cases, folder, options=None):
    """Run cocotb cases of the logic on the model and fail on any case that could not run."""
    found = cosim.run_cases(tables_path, cases, folder, options or {}, verbose=False)
    for name in cases:
        result = found[name]
        if "error" in result:
            raise cosim.CosimError(f"case {name} could not run: {result['error']}")
        verdict = "pass" if result.get("passed") else "miss: " + "; ".join(result.get("misses", []))
        log(f"case {name}: {verdict}")
    return found


def logic_figures(env, tables_path, tables):
    """Lock from reset at every N, the monitor at both ends of the range, and the drift case."""
    folder = env["dir"] / "cosim"
    found = run_cases(tables_path, [f"lock_n{n}" for n in N_VALUES] + ["drift"], folder / "lock")

    # Take a power-up that never locked as the case's whole run, which fails the row
    times = []
    for n in N_VALUES:
        result = found[f"lock_n{n}"]
        if result.get("lock_time_us") is None:
            log(f"N = {n} did not lock within the case's {POWER_UP_LIMIT_US:.0f} us")
            times.append(POWER_UP_LIMIT_US)
        else:
            log(f"N = {n} locked in {result['lock_time_us']:.2f} us at band {result.get('band')}, "
                f"trim {result.get('trim')}")
            times.append(result["lock_time_us"])

    readings = []
    for n in MONITOR_N:
        result = run_cases(tables_path, ["monitor"], folder / f"monitor_n{n}", {"n": n})["monitor"]
        if "mon_count" not in result:
            raise cosim.CosimError(f"the monitor case at N = {n} gave no reading")
        readings.append((result["mon_count"], n * tables.f_ref_hz))
        log(f"monitor at N = {n} read {result['mon_count']}")

    drift = found["drift"]
    if "drift_lock_held" not in drift:
        raise cosim.CosimError("the drift case gave no verdict on lock")
    log(f"drift: forced steps {drift.get('forced_steps')}, {drift.get('band_steps')} band steps in all")
    for label in ("ramp", "supply", "forced"):
        log(f"drift, {label}: lock held {drift.get(f'{label}_lock_held')}, highest clk_out with out_en high "
            f"{drift.get(f'{label}_max_clk_out_hz', 0) / 1e6:.1f} MHz")
    # A drift case in which out_en never rose has no overspeed to give, which must not read as none
    if not drift.get("max_clk_out_hz"):
        raise cosim.CosimError("the drift case never had out_en high, so its overspeed cannot be judged")
    over = (drift["max_clk_out_hz"] / drift["target_hz"] - 1) * 100
    lock_point = found[f"lock_n{N_LOOP}"]
    if lock_point.get("band") is None or lock_point.get("trim") is None:
        raise cosim.CosimError(f"the lock case at N = {N_LOOP} gave no band or trim")
    return (max(times), loopmeasure.worst_monitor_error_pct(readings), drift["drift_lock_held"], over,
            (int(lock_point["band"]), int(lock_point["trim"])))


def jitter_figures(env, tables_path, tables, loads, lock_point):
    """Random jitter at 1.0 GHz, an estimate from the ring's impulse sensitivity and .noise runs.

    ngspice has no periodic noise analysis and its devices are silent in a transient, so the ring's
    phase noise comes from charge kicks and frozen-bias .noise runs, and the other blocks' noise from
    .noise at the lock point, all taken through the model's loop transfers.
    """
    band, code = lock_point
    vctrl = response.lock_voltage(tables, band, F_OUT)
    if vctrl is None:
        raise response.ResponseError(f"band {band} does not lock {F_OUT / 1e9:.1f} GHz inside vtl to vth")
    icp = (tables.i_faster(code, vctrl) + tables.i_slower(code, vctrl)) / 2
    kvco = response.kvco_hz_per_v(tables, band, vctrl)
    filter_values = tables.filter
    loop = jitter.Loop(icp, kvco, N_LOOP, filter_values["r_ohm"], filter_values["c1_f"], filter_values["c2_f"],
                       tables.f_ref_hz)
    log(f"jitter estimate at band {band}, code {code}, vctrl {vctrl:.4f} V: Icp {icp * 1e6:.2f} uA, "
        f"Kvco {kvco / 1e6:.1f} MHz/V")

    # Measure the ring's and the other blocks' noise at the lock point. The kicked run's own fit gives
    # the ISF at half the CPU of a second, unkicked run, against which it differed by about 6% RMS.
    ring = ringnoise.ring_noise(env, band, vctrl, loads, log, reference=False)
    data = json.loads(Path(tables_path).read_text())
    others = loopnoise.loop_noise(env, data, band, code, vctrl, ring["vring_v"], log)
    others["pump_on_time_s"] = data["pfd"]["reset_s"]

    # Take every source through the loop
    found = jitter.estimate(loop, ring["freq_hz"], {"ring": ring, "loop": others}, env["temp"], F_OUT)
    found |= {"corner": env["corner"], "band": band, "code": code, "vctrl": vctrl, "icp_a": icp,
              "kvco_hz_per_v": kvco, "ring_power_w": ring["power_w"]}
    (env["dir"] / "jitter.json").write_text(json.dumps(found, indent=1) + "\n")
    for name, value in found["jitter_by_source_s"].items():
        log(f"jitter estimate, {name}: {value * 1e12:.3f} ps")
    for key, value in found["ring_by_group_s"].items():
        log(f"jitter estimate, ring, {ringnoise.GROUPS[key]}: {value * 1e12:.3f} ps")
    log(f"jitter estimate, ring with each stage lumped as one source: {found['ring_lumped_s'] * 1e12:.3f} ps")
    log(f"jitter estimate, ring with vring's ISF flat at {ring['vring_flat_s_per_c']:.4g} s/C against "
        f"{ring['vring_s_per_c']:.4g} s/C kicked: {found['ring_flat_vring_s'] * 1e12:.3f} ps")
    log(f"jitter estimate, all sources: {found['jitter_s'] * 1e12:.3f} ps rms, 10 kHz to 25 MHz")
    return found


def model(env):
    started = cpu_seconds()
    log(f"model bench at {env['corner']}: {env['vdd']} V, {env['temp']} C")

    # Measure the blocks at this corner
    tables_path, figures, loads = blocks.measure_all(env, log)
    for name, value in figures.items():
        spice.figure(name, value)
    tables = Tables.load(tables_path)

    # Refuse tables without the transistor supply step, which the drift case would otherwise push at the DC rate
    if tables.supply_step is None:
        raise blocks.BlockError(f"{tables_path} holds no supply_step")

    # Reduce the model to the rows
    bw_min, bw_max, peaking = bandwidth_figures(tables)
    lock_time, monitor_error, drift_held, overspeed, lock_point = logic_figures(env, tables_path, tables)
    # Leave the jitter row without a figure when its estimate cannot be made, so that the row fails alone
    # while the bench's other rows stand
    try:
        estimate = jitter_figures(env, tables_path, tables, loads, lock_point)
    except (ringnoise.RingNoiseError, loopnoise.LoopNoiseError, jitter.JitterError, spice.SimulationError,
            measure.MeasureError) as error:
        log(f"jitter estimate failed, so no jitter figure is printed: {type(error).__name__}: {error}")
        estimate = None

    for name, value in tables.phwin.items():
        spice.figure(name.replace("_s", "_ns"), value * 1e9)
    spice.figure("bw_min_mhz", bw_min / 1e6)
    spice.figure("bw_max_mhz", bw_max / 1e6)
    spice.figure("peaking_db", peaking)
    spice.figure("lock_time_us", lock_time)
    spice.figure("monitor_error_pct", monitor_error)
    spice.figure("drift_lock_held", drift_held)
    spice.figure("clk_out_over_pct", overspeed)
    if estimate is not None:
        spice.figure("jitter_ps", estimate["jitter_s"] * 1e12)
        for name, value in estimate["jitter_by_source_s"].items():
            spice.figure("jitter_" + name.replace(" and ", "_").replace(" ", "_") + "_ps", value * 1e12)
        for key, value in estimate["ring_by_group_s"].items():
            spice.figure(f"jitter_ring_{key}_ps", value * 1e12)
    spice.figure("model_cpu_s", cpu_seconds() - started)


def bandwidth(env):
    """Bandwidth and peaking of every band from the ring table, filter and pump at the corner alone."""
    started = cpu_seconds()
    log(f"bandwidth bench at {env['corner']}: {env['vdd']} V, {env['temp']} C")

    # Measure the ring beside the filter and the pump
    (ring, taps), fitted, pump = spice.parallel([lambda: blocks.corner_ring_table(env, log),
                                                 lambda: blocks.filter_fit(env, log),
                                                 lambda: blocks.pump_currents(env, log)])
    data = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"], "f_ref_hz": blocks.F_REF,
            "ring": ring, "taps": taps, "filter": fitted, "pump": pump}
    path = env["dir"] / "bandwidth_tables.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    tables = Tables.load(path, bandwidth_only=True)

    bw_min, bw_max, peaking = bandwidth_figures(tables)
    spice.figure("bw_min_mhz", bw_min / 1e6)
    spice.figure("bw_max_mhz", bw_max / 1e6)
    spice.figure("peaking_db", peaking)
    spice.figure("bandwidth_cpu_s", cpu_seconds() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model with the logic, or the transistor loop beside it")
    parser.add_argument("--loop", action="store_true", help="go on to the whole transistor loop")
    parser.add_argument("--bandwidth", action="store_true", help="the bandwidth rows alone, from the ring, filter "
                        "and pump")
    args = parser.parse_args(argv)
    env = spice.environment()
    if args.loop:
        from havring import loop_bench
        loop_bench.main()
    elif args.bandwidth:
        bandwidth(env)
    else:
        model(env)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, blocks.BlockError, cosim.CosimError, TablesError,
            response.ResponseError, jitter.JitterError, ringnoise.RingNoiseError, loopnoise.LoopNoiseError, OSError,
            ValueError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
