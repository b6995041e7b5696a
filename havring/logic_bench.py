"""Logic bench: synthesis and cocotb cases on committed tables"""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from havring.cosim import ROOT, run_cases

CASES = Path(ROOT) / "tests" / "cases"

# Label, tables, cases, options and RTL parameters of each simulator run
RUNS = [
    ("typical", "typical", ["lock_n16", "lock_n17", "lock_n18", "lock_n19", "lock_n20", "relock", "change_n",
                            "no_walk", "hold_closed", "reset_in_walk", "reset_in_search", "illegal_start",
                            "phase_glitch", "wrap_lag", "monitor", "header_release"], {}, {}),
    ("typical_release_32", "typical", ["header_release"], {}, {"RELEASE_CYCLES": 32}),
    ("drifting", "drifting", ["backstop"], {}, {}),
    ("slow_monotonic", "slow_monotonic", ["walk_flags", "out_of_band", "out_of_band_after_lock"], {"far_n": 24}, {}),
    ("folded", "folded", ["walk_flags"], {"flags": 1 << 12}, {}),
    ("between", "between", ["between"], {}, {}),
]

LATCH_CELLS = re.compile(r"sg13g2_dl|\$_DLATCH|\$dlatch|\$_SR_", re.IGNORECASE)


class SynthesisError(RuntimeError):
    pass


def cell_count(report):
    """Cell count from a Yosys `stat` report; a latch or a missing count is an error."""
    if LATCH_CELLS.search(report):
        raise SynthesisError("the netlist holds a latch")
    counts = re.findall(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", report, re.MULTILINE)
    if not counts:
        raise SynthesisError("the report gives no cell count")
    if len(set(counts)) != 1:
        raise SynthesisError(f"the report gives several cell counts: {', '.join(counts)}")
    return int(counts[0])


def synthesize(folder):
    """Map the RTL onto the standard cells and return the cell count."""
    report = Path(folder) / "synth_stat.txt"
    environment = dict(os.environ, SYNTH_STAT=str(report))
    run = subprocess.run(["yosys", "-q", "-c", str(Path(ROOT) / "logic" / "synth.tcl")], env=environment,
                         capture_output=True, text=True)
    (Path(folder) / "synth.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SynthesisError(f"yosys failed: {(run.stderr or run.stdout).strip()[-400:]}")
    if re.search(r"^ERROR", run.stdout + run.stderr, re.MULTILINE):
        raise SynthesisError("yosys reported an error")
    return cell_count(report.read_text())


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    folder.mkdir(parents=True, exist_ok=True)

    print("synthesizing onto sg13g2_stdcell", flush=True)
    cells = synthesize(folder)
    print(f"synthesis done, {cells} cells", flush=True)

    results = {}
    for label, table, cases, options, parameters in RUNS:
        built = "".join(f", {name} = {value}" for name, value in parameters.items())
        print(f"running {', '.join(cases)} on {table}{built}", flush=True)
        found = run_cases(CASES / f"{table}.json", cases, folder / label, options, parameters, verbose=False)
        for name in cases:
            result = found[name]
            key = f"{label}/{name}"
            results[key] = result
            verdict = "pass" if result.get("passed") else "MISS " + "; ".join(
                result.get("misses") or [result.get("error", "no result")])
            print(f"  {key}: {verdict}", flush=True)

    misses = sorted(key for key, result in results.items() if not result.get("passed"))
    out_of_band = results["slow_monotonic/out_of_band"].get("flagged", 0)
    unknown = [result.get("unknown_outputs") for result in results.values()]
    if any(value is None for value in unknown):
        raise RuntimeError("a case did not report its unknown outputs")
    cpu = time.process_time() - started + sum(os.times()[2:4])

    for key in misses:
        print(f"missed case {key}", flush=True)
    print(f"failures = {len(misses)}")
    print(f"out_of_band_flagged = {int(out_of_band)}")
    print(f"unknown_outputs = {max(unknown)}")
    print(f"cells = {cells}")
    print(f"cpu_s = {cpu:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
