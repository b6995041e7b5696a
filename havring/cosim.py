"""Logic against the loop model under cocotb"""

import json
import os
import sys
from pathlib import Path

from havring.harness import PLAN_VARIABLE, CosimError, load_tables
from havring.logic_cases import CASES

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["clock_gate", "wrap_counter", "phase_sampler", "ring_window", "band_search", "trim_divider",
           "slip_detector", "lock_detector", "backstop", "freq_monitor", "apb_regs", "sequencer", "havring_logic"]
TOP = "havring_logic"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]


def cell_models():
    """The kit's Verilog models of the standard cells that the RTL instantiates (the clock gate)."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CosimError("PDK_ROOT is not set, so the kit's cell models can't be read")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    for path in models:
        if not path.is_file():
            raise CosimError(f"no cell model at {path}")
    return models


def build(build_dir, parameters=None):
    """Compile the RTL with Icarus and return the cocotb runner."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")

    # Leave out the models' specify blocks, which Icarus can't read
    runner.build(sources=[ROOT / "logic" / f"{name}.sv" for name in SOURCES] + cell_models(), hdl_toplevel=TOP,
                 build_dir=build_dir, build_args=["-gno-specify"], timescale=("1ns", "1ps"),
                 parameters=parameters or {}, always=True, log_file=Path(build_dir) / "build.log")
    return runner


def run_cases(tables_path, cases, build_dir, options=None, parameters=None, verbose=True):
    """Run named cases on one tables file and return {case: results}.

    Every case is listed in havring.logic_cases.CASES. A case that raises or can't run comes back with
    passed False and its error, never as missing.
    """
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        raise CosimError(f"unknown cases: {', '.join(unknown)}")
    tables_path = Path(tables_path).resolve()
    load_tables(tables_path)

    results_path = build_dir / "results.json"
    if results_path.exists():
        results_path.unlink()
    plan = {"tables": str(tables_path), "cases": list(cases), "options": options or {},
            "results": str(results_path), "verbose": verbose}
    plan_path = build_dir / "plan.json"
    plan_path.write_text(json.dumps(plan, indent=1))

    runner = build(build_dir, parameters)
    path = os.pathsep.join([str(ROOT)] + [p for p in os.environ.get("PYTHONPATH", "").split(os.pathsep) if p])
    runner.test(test_module="havring.logic_cases", hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                extra_env={PLAN_VARIABLE: str(plan_path), "PYTHONPATH": path, "COCOTB_RANDOM_SEED": "1"},
                results_xml=str(build_dir / "results.xml"), log_file=build_dir / "sim.log")

    if not results_path.exists():
        raise CosimError(f"the simulation wrote no results; see {build_dir / 'sim.log'}")
    results = json.loads(results_path.read_text())
    for name in cases:
        if name not in results:
            results[name] = {"passed": False, "error": "case did not report"}
    return results


def main(argv=None):
    """Run chosen cases on a tables file and print their figures."""
    import argparse
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("tables")
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--build", default="build/cosim")
    parser.add_argument("--option", action="append", default=[], help="name=value, given to every case")
    args = parser.parse_args(argv)
    options = {}
    for item in args.option:
        name, _, value = item.partition("=")
        options[name] = json.loads(value)
    results = run_cases(args.tables, args.cases, args.build, options)
    print(json.dumps(results, indent=1))
    return 0 if all(result.get("passed") for result in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
