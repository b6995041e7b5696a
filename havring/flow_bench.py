"""Flow bench"""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "havring"
CORES = 2

# The kit's Liberty at each corner of the session: the flow's slow and fast timing corners, typical power
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

POWER_ASSUMED = ("typical Liberty sg13g2_stdcell_typ_1p20V_25C with the routed design's extracted parasitics; "
                 "ref_clk and fb at 50 MHz, div8 at 125 MHz (1.0 GHz / 8); data inputs 0.1 transitions per "
                 "ref_clk period, ph two per div8 period, clocks two per period, registers and logic "
                 "propagated by OpenSTA from these")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"^\s*(?:\[ERROR\b|ERROR\b|Error:|error:)")
STAGE_LINE = re.compile(r"^(\d_\w+)\s+(\d+)\s+(\d+)\s")


class FlowError(RuntimeError):
    pass


# Report parsing

def section(text, name):
    """The lines between '== NAME' and the next '== ' line; a missing or empty section is an error."""
    match = re.search(rf"(?m)^== {re.escape(name)}[ \t]*\n(.*?)(?=^== |\Z)", text, re.DOTALL)
    if not match:
        raise FlowError(f"the report has no section '{name}'")
    body = match.group(1)
    if not body.strip():
        raise FlowError(f"the report's section '{name}' is empty")
    return body


def worst_slack(text, side):
    """Worst slack in ns from report_worst_slack -max or -min ('worst slack max 0.1234')."""
    found = re.findall(rf"(?m)^worst slack {side} ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e10:
        raise FlowError(f"worst slack {side} is {found[0]}: nothing is constrained")
    return value


def wrap_lag(text):
    """Longest lag in ns over the wrap counter's paths into the ref_clk sampling registers.

    Each path is a set_max_delay path end, whose arrival OpenSTA counts from the launching div8 edge
    (the edge's time left out, the div8 tree and the clock-to-output in). A path without its max_delay
    line is an error, since its arrival would then include the edge's time.
    """
    paths = re.split(r"(?m)^(?=Startpoint: )", text)[1:]
    if not paths:
        raise FlowError("the wrap lag report has no path")
    lags = []
    for path in paths:
        start = re.match(r"Startpoint: (\S+)\s*\n?\s*\(([^)]*)\)", path)
        if not start or not re.search(r"clocked by div8'?$", start.group(2)):
            raise FlowError(f"a wrap lag path does not start at a div8 register: {path.splitlines()[0]}")
        if not re.search(r"(?m)^\s*" + NUMBER + r"\s+" + NUMBER + r"\s+max_delay\s*$", path):
            raise FlowError(f"the wrap lag path from {start.group(1)} is not bound by set_max_delay")
        arrivals = re.findall(rf"(?m)^\s*({NUMBER})\s+data arrival time\s*$", path)
        if not arrivals:
            raise FlowError(f"the wrap lag path from {start.group(1)} has no data arrival time")
        lags.append(float(arrivals[0]))
    return max(lags)


def total_power_mw(text):
    """Total power in mW from report_power's Total row (internal, switching, leakage, total in W)."""
    rows = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", text)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = map(float, rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the power report's Total row does not add up: {' '.join(rows[0])}")
    return total * 1e3


def logic_cells(text):
    """Count of logic cells (LEF class CORE) printed by flow/report.tcl."""
    found = re.findall(r"(?m)^logic cells (\d+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"expected one 'logic cells' line, found {len(found)}")
    return int(found[0])


def route_violations(log):
    """Violations left by the detailed router: its last 'Number of violations' line."""
    if not re.search(r"(?m)^\[INFO DRT-0194\] Start detail routing", log):
        raise FlowError("the routing log does not show the detailed router starting")
    found = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log)
    if not found:
        raise FlowError("the routing log gives no count of violations")
    return int(found[-1])


def error_lines(text):
    """Lines of a tool log that report an error."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]


# Running

def run_flow(work, flow_home, log):
    """Run the stock flow through finish, printing each step as it ends; a failure raises."""
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    print(f"running the stock flow: {' '.join(command)}", flush=True)
    shown = set()
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        for line in process.stdout:
            out.write(line)
            stage = STAGE_LINE.match(line)
            if stage and stage.group(1) not in shown:
                shown.add(stage.group(1))
                print(f"  step {stage.group(1)} done in {stage.group(2)} s", flush=True)
            elif "[INFO DRT-0199]" in line:
                print(f"  detailed routing: {line.split(']', 1)[1].strip().lower()}", flush=True)
        process.wait()
    if process.returncode != 0:
        tail = " | ".join(Path(log).read_text(errors="replace").strip().splitlines()[-5:])
        raise FlowError(f"the flow stopped with exit code {process.returncode}: {tail}")


def check_logs(logs):
    """Every step's log exists and reports no error."""
    found = sorted(Path(logs).glob("*.log"))
    if not found:
        raise FlowError(f"the flow left no logs in {logs}")
    for path in found:
        errors = error_lines(path.read_text(errors="replace"))
        if errors:
            raise FlowError(f"{path.name} reports: {errors[0][:200]}")
    return found


def run_report(work, corner, results, flow_home, power=False):
    """One openroad session on the routed design at a corner; returns its report's text."""
    report = Path(work) / f"report_{corner}.txt"
    environment = dict(os.environ, HAVRING_CORNER=corner,
                       HAVRING_LIB=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
                       HAVRING_ODB=str(results / "6_final.odb"), HAVRING_SPEF=str(results / "6_final.spef"),
                       HAVRING_SDC=str(FLOW / "constraint.sdc"), HAVRING_POWER="1" if power else "0")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(FLOW / "report.tcl")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True, errors="replace")
    text = done.stdout + done.stderr
    report.write_text(text)
    if done.returncode != 0:
        raise FlowError(f"openroad at {corner} stopped with exit code {done.returncode}; see {report}")
    errors = error_lines(text)
    if errors:
        raise FlowError(f"openroad at {corner} reports: {errors[0][:200]}")
    if not re.search(r"(?m)^== end\s*$", text):
        raise FlowError(f"openroad at {corner} stopped before the end of its report; see {report}")
    return text


def electrical_violations(text):
    """Pins over a Liberty slew, capacitance or fanout limit: the sum of the three counts that the report prints."""
    total = 0
    for kind in ("slew", "capacitance", "fanout"):
        found = re.findall(rf"(?m)^max {kind} violation count (\d+)\s*$", text)
        if len(found) != 1:
            raise FlowError(f"expected one max {kind} violation count, found {len(found)}")
        total += int(found[0])
    return total


def main():
    started = time.process_time()
    wall = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_bench_"))
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / NICKNAME / "base"
    logs = work / "logs" / PLATFORM / NICKNAME / "base"

    run_flow(work, flow_home, folder / "flow.log")
    check_logs(logs)
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"no routing log at {route_log}")
    violations = route_violations(route_log.read_text(errors="replace"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    print(f"flow done; {violations} routing violations left", flush=True)

    figures = {}
    for corner in ("slow", "fast"):
        print(f"timing the routed design at the {corner} corner", flush=True)
        text = run_report(folder, corner, results, flow_home)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(section(text, "setup"), "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(section(text, "hold"), "min")
        figures[f"wrap_lag_{corner}_ns"] = wrap_lag(section(text, "wrap lag"))
        electrical = electrical_violations(section(text, "electrical"))
        if electrical:
            print(f"note: {electrical} pins over a Liberty slew, capacitance or fanout limit at the {corner} corner; "
                  f"see {folder / f'report_{corner}.txt'}", flush=True)
    print("power at the typical corner: " + POWER_ASSUMED, flush=True)
    text = run_report(folder, "typ", results, flow_home, power=True)
    power = total_power_mw(section(text, "power"))
    wrap_typ = wrap_lag(section(text, "wrap lag"))
    cells = logic_cells(section(text, "cells"))
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print("wrap lag: the fast corner's Liberty is at 1.32 V against ff_cold's 1.26 V; the typical corner's "
          "figure, wrap_lag_typ_ns, is slower than ff_cold and bounds it from above", flush=True)
    print(f"cells: sg13g2_stdcell instances of LEF class CORE (logic, registers, clock and repair buffers, "
          f"tie cells); fill, decap and antenna cells left out", flush=True)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(figures['setup_slack_slow_ns'], figures['setup_slack_fast_ns']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_slow_ns'], figures['hold_slack_fast_ns']):.4f}")
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                 "wrap_lag_slow_ns", "wrap_lag_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"wrap_lag_typ_ns = {wrap_typ:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"cells = {cells}")
    print(f"wall_s = {time.monotonic() - wall:.0f}")
    print(f"cpu_s = {cpu:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"flow bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
