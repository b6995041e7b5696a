"""Results table from a sign-off run"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")

# Label, source, configuration, bench, figure, limit, format
RING = "Extracted layout, ring bench"
MODEL = "Model, model bench"
ROWS = [
    ("f_high, band 0 at the corner's vtl (MHz)", RING, "havring", "ring", "f_high_mhz", "≥ 1000", ".0f"),
    ("f_low, band 31 at the corner's vth (MHz)", RING, "havring", "ring", "f_low_mhz", "≤ 800", ".0f"),
    ("band_overlap (% of a band's fine range)", RING, "havring", "ring", "overlap_min_pct", "≥ 25", ".1f"),
    ("monotonic, least band step at vmid (%)", RING, "havring", "ring", "step_min_pct", "≥ 0.5", ".2f"),
    ("analog_worth (unit loads)", RING, "havring", "ring", "analog_units", "≥ 1.5", ".2f"),
    ("kvco_low, least gain over vtl to vth against vmid", RING, "havring", "ring", "kvco_min_ratio", "≥ 0.76", ".3f"),
    ("kvco_high, greatest gain against vmid", RING, "havring", "ring", "kvco_max_ratio", "≤ 1.3", ".3f"),
    ("unit_cap, C_u / (2 C_in/31 + C_j)", "Schematic cells, ring bench", "havring", "ring", "c_unit_margin", "≥ 1.0",
     ".2f"),
    ("C_u, unit MIM (fF)", "Schematic cells, ring bench", "havring", "ring", "c_unit_ff", "", ".2f"),
    ("C_in, stage input (fF)", "Schematic cells, ring bench", "havring", "ring", "c_in_ff", "", ".2f"),
    ("C_j, unit switch junction (fF)", "Schematic cells, ring bench", "havring", "ring", "c_j_ff", "", ".3f"),
    ("fixed load on a stage node (fF)", RING, "havring", "ring", "c_fixed_ff", "", ".1f"),
    ("twin_pull (row at tt)", RING, "havring", "ring", "twin_pull", "0.25 to 0.75", ".3f"),
    ("span, band 0 over band 31 at vmid (stretch)", RING, "havring", "ring", "span_ratio", "", ".2f"),
    ("f_mid, band 15 at vmid (MHz, stretch)", RING, "havring", "ring", "f_mid_mhz", "", ".0f"),
    ("supply_pushing, band 15 at vmid (%/V, own row)", RING, "havring", "ring", "supply_pushing_pct_per_v",
     "-25 to 25", ".1f"),
    ("header_headroom, least drop across the header (V, own row)", RING, "havring", "ring", "header_vds_min_v",
     "≥ 0.15", ".3f"),
    ("band 0's fastest point, fast-band run (MHz)", "Extracted layout with schematic neighbours, ring bench", "havring",
     "ring", "fast_f_mhz", "", ".0f"),
    ("header drop in the fast-band run (V)", "Extracted layout with schematic neighbours, ring bench", "havring",
     "ring", "fast_header_v", "", ".3f"),
    ("fast_divider, N = 16, 19, 20 exact there (own row)", "Schematic on the extracted ring, ring bench", "havring",
     "ring", "fast_mmd_ok", "1", ".0f"),
    ("fast_prescaler, div8 and Johnson count there (own row)", "Schematic on the extracted ring, ring bench",
     "havring", "ring", "fast_div8_ok", "1", ".0f"),
    ("fast_driver, clk_out there (own row)", "Schematic on the extracted ring, ring bench", "havring", "ring",
     "fast_drv_ok", "1", ".0f"),
    ("drawn_ratio, band 0 drawn over bare schematic (own row)", "Extracted layout over schematic, drawn bench",
     "twinring", "drawn", "band0_ratio", "≥ 0.8", ".3f"),
    ("band 0 at vmid, drawn (MHz)", "Extracted layout, drawn bench", "twinring", "drawn", "f_band0_drawn_mhz", "",
     ".0f"),
    ("band 0 at vmid, bare schematic (MHz)", "Schematic, drawn bench", "twinring", "drawn", "f_band0_schematic_mhz",
     "", ".0f"),
    ("lock_time, from reset, walk included (µs)", MODEL, "havring", "model", "lock_time_us", "≤ 20", ".2f"),
    ("bw_low, least bandwidth over the bands in use (MHz)", MODEL, "havring", "model", "bw_min_mhz", "≥ 1.5", ".2f"),
    ("bw_high, greatest bandwidth (MHz)", MODEL, "havring", "model", "bw_max_mhz", "≤ 3.5", ".2f"),
    ("peaking (dB)", MODEL, "havring", "model", "peaking_db", "≤ 2", ".2f"),
    ("monitor error at N = 16 and 20 (%)", MODEL, "havring", "model", "monitor_error_pct", "≤ 0.1", ".3f"),
    ("drift_hold (1 held)", MODEL, "havring", "model", "drift_lock_held", "1", ".0f"),
    ("clk_out overspeed with out_en high (%, own row)", MODEL, "havring", "model", "clk_out_over_pct", "≤ 1", ".2f"),
    ("divider errors at N = 16 to 20", "Schematic, model bench", "havring", "model", "divider_errors", "0", ".0f"),
    ("prescaler_recovery, worst of 16 starts (cycles)", "Schematic, model bench", "havring", "model",
     "div8_recover_cycles", "≤ 8", ".0f"),
    ("lock_tt and lock_all (1 held)", "Schematic with the extracted ring, loop bench", "havring", "loop", "lock_held",
     "1", ".0f"),
    ("static_phase (ps)", "Schematic with a fitted ring, loop bench", "havring", "loop", "static_phase_ps", "≤ 100",
     ".1f"),
    ("power, vdda and vddd at 1.0 GHz (mW)", "Schematic with the extracted ring, loop bench", "havring", "loop",
     "power_mw", "≤ 14 at tt", ".2f"),
    ("duty at clk_out (%)", "Schematic with the extracted ring, loop bench", "havring", "loop", "duty_pct", "40 to 60",
     ".1f"),
    ("model_match, model against the transistor run's 0.5 ns step (%)",
     "Model against schematic with the extracted ring, loop bench", "havring", "loop", "model_error_pct", "≤ 20",
     ".1f"),
    ("model_match_settling, model against the settling run's 2 ns step (%, own row)",
     "Model against schematic with a fitted ring, loop bench", "havring", "loop", "model_settle_error_pct", "≤ 20",
     ".1f"),
    ("band in the loop", "Model on the extracted layout, loop bench", "havring", "loop", "loop_band", "", ".0f"),
    ("pump code in the loop", "Model on the extracted layout, loop bench", "havring", "loop", "loop_trim_code", "",
     ".0f"),
    ("spur, reference spur (dBc, row at ss_hot)", "Schematic with the extracted ring's gain, spur bench", "havring",
     "spur", "spur_dbc", "≤ -33", ".1f"),
    ("pump_match, source against sink over 0.40 to 0.75 V (%)", "Schematic, spur bench", "havring", "spur",
     "pump_mismatch_pct", "≤ 5", ".2f"),
    ("pump_step_min_faster (LSB, own row)", "Schematic, pump bench", "havring", "pump",
     "step_min_faster_lsb", "≥ 0.5", ".3f"),
    ("pump_step_max_faster (LSB, own row)", "Schematic, pump bench", "havring", "pump", "step_max_faster_lsb", "≤ 1.5",
     ".3f"),
    ("pump_step_min_slower (LSB, own row)", "Schematic, pump bench", "havring", "pump", "step_min_slower_lsb", "≥ 0.5",
     ".3f"),
    ("pump_step_max_slower (LSB, own row)", "Schematic, pump bench", "havring", "pump", "step_max_slower_lsb", "≤ 1.5",
     ".3f"),
    ("pump_monotonic, codes 1 to 63 (own row)", "Schematic, pump bench", "havring", "pump", "monotonic", "1", ".0f"),
    ("detector and pump offset, no mismatch (ps)", "Schematic, spur bench", "havring", "spur", "offset_ps", "", ".1f"),
    ("err1 with fb late (ns, own row)", "Schematic, phwin deck", "havring", "phwin", "err1_late_ns", "0.7 to 1.3",
     ".3f"),
    ("err1 with fb early (ns, own row)", "Schematic, phwin deck", "havring", "phwin", "err1_early_ns", "0.7 to 1.3",
     ".3f"),
    ("err2 with fb late (ns, own row)", "Schematic, phwin deck", "havring", "phwin", "err2_late_ns", "1.5 to 2.5",
     ".3f"),
    ("err2 with fb early (ns, own row)", "Schematic, phwin deck", "havring", "phwin", "err2_early_ns", "1.5 to 2.5",
     ".3f"),
    ("CPU time, ring bench (s)", "Run log", "havring", "ring", "ring_cpu_s", "", ".0f"),
    ("CPU time, model bench (s)", "Run log", "havring", "model", "model_cpu_s", "", ".0f"),
    ("CPU time, loop bench (s)", "Run log", "havring", "loop", "loop_cpu_s", "", ".0f"),
    ("CPU time, spur bench (s)", "Run log", "havring", "spur", "spur_cpu_s", "", ".0f"),
]

# Jitter estimate by source, at the lock point of 1.0 GHz
JITTER = "Model with .noise and the extracted ring's ISF, model bench (estimate)"
JITTER_ROWS = [
    ("jitter, 10 kHz to 25 MHz at 1.0 GHz (ps rms)", JITTER, "havring", "model", "jitter_ps", "≤ 12", ".2f"),
    ("ring devices (ps)", JITTER, "havring", "model", "jitter_ring_ps", "", ".2f"),
    ("ring devices, stage NMOS (ps)", JITTER, "havring", "model", "jitter_ring_stage_nmos_ps", "", ".2f"),
    ("ring devices, stage PMOS (ps)", JITTER, "havring", "model", "jitter_ring_stage_pmos_ps", "", ".2f"),
    ("ring devices, merging NAND (ps)", JITTER, "havring", "model", "jitter_ring_nand_ps", "", ".2f"),
    ("ring devices, analog slices (ps)", JITTER, "havring", "model", "jitter_ring_analog_slices_ps", "", ".2f"),
    ("ring devices, band switches (ps)", JITTER, "havring", "model", "jitter_ring_band_switches_ps", "", ".2f"),
    ("header and bias (ps)", JITTER, "havring", "model", "jitter_header_bias_ps", "", ".2f"),
    ("filter and control node (ps)", JITTER, "havring", "model", "jitter_filter_control_node_ps", "", ".2f"),
    ("pump (ps)", JITTER, "havring", "model", "jitter_pump_ps", "", ".3f"),
    ("divider (ps)", JITTER, "havring", "model", "jitter_divider_ps", "", ".3f"),
    ("detector (ps)", JITTER, "havring", "model", "jitter_detector_ps", "", ".3f"),
]

# The slowest band at fast transistors and 125 C, at both ends of the supply
HOT_CORNERS = ("ff_hot_low", "ff_hot_high")
HOT_ROWS = [
    ("f_low, band 31 at the point's vth (MHz)", RING, "ring_hot", "ring", "f_low_mhz", "≤ 800", ".1f"),
    ("band 31 at the point's vhi (MHz)", RING, "ring_hot", "ring", "f_low_vhi_mhz", "", ".1f"),
    ("CPU time, ring bench (s)", "Run log", "ring_hot", "ring", "ring_cpu_s", "", ".0f"),
]

# Rows of the benches that no corner bears on, printed in their own table
ONE_CORNER = [
    ("logic bench, failed cases", "RTL in Icarus, logic bench", "havring", "logic", "failures", "0", ".0f"),
    ("out-of-band target flagged (1 raised)", "RTL in Icarus, logic bench", "havring", "logic",
     "out_of_band_flagged", "1", ".0f"),
    ("unknown outputs after reset", "RTL in Icarus, logic bench", "havring", "logic", "unknown_outputs", "0", ".0f"),
    ("cells after synthesis", "Yosys, logic bench", "havring", "logic", "cells", "", ".0f"),
    ("route_violations", "Routed logic, flow bench", "havring", "flow", "route_violations", "0", ".0f"),
    ("setup_slack, worst of slow and fast (ns)", "Routed logic, flow bench", "havring", "flow", "setup_slack_ns",
     "≥ 0", ".3f"),
    ("hold_slack, worst of slow and fast (ns)", "Routed logic, flow bench", "havring", "flow", "hold_slack_ns", "≥ 0",
     ".3f"),
    ("logic_power at the typical corner (mW)", "Routed logic, flow bench", "havring", "flow", "power_mw", "≤ 1.5",
     ".3f"),
    ("wrap counter lag, slow corner (ns, own row)", "Routed logic, flow bench", "havring", "flow",
     "wrap_lag_slow_ns", "≤ 2.84", ".3f"),
    ("wrap counter lag, fast corner (ns, own row)", "Routed logic, flow bench", "havring", "flow",
     "wrap_lag_fast_ns", "≤ 1.94", ".3f"),
    ("CPU time, logic bench (s)", "Run log", "havring", "logic", "cpu_s", "", ".0f"),
    ("CPU time, flow bench (s)", "Run log", "havring", "flow", "cpu_s", "", ".0f"),
]
GROUPS = {"corners": ("ROWS", CORNERS), "jitter": ("JITTER_ROWS", CORNERS), "hot": ("HOT_ROWS", HOT_CORNERS),
          "logic": ("ONE_CORNER", ("tt",))}

FIGURE = re.compile(r"(?m)^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


def figures(root, config, bench, corner):
    """The figures that one bench run printed, from its log (command.log of a command, run.log of a deck)."""
    folder = Path(root) / config / "spec" / bench / corner
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise FileNotFoundError(f"no log in {folder}")
    return {name: float(value) for name, value in FIGURE.findall(logs[0].read_text(errors="replace"))}


UNFINISHED = "not finished"


def table(root, style, group="corners", unfinished=()):
    """Rows of one group of the results table, as Markdown or as an RST list-table body.

    A bench named in unfinished ran out of its time in that run: its cells read UNFINISHED where its log
    lacks the figure, and a figure that it did print is an error, because the bench then finished.
    """
    listing, corners = GROUPS[group]
    rows = globals()[listing]
    found = {}
    lines = []
    for label, source, config, bench, name, limit, form in rows:
        cells = []
        for corner in corners:
            key = (config, bench, corner)
            if key not in found:
                found[key] = figures(root, config, bench, corner)
            value = found[key].get(name)
            if bench in unfinished:
                if value is not None:
                    raise KeyError(f"{bench} at {corner} printed {name}, so it is not unfinished")
                cells.append(UNFINISHED)
                continue
            if value is None:
                raise KeyError(f"{bench} at {corner} printed no {name}")
            cells.append(format(value, form))
        if style == "md":
            lines.append("| " + " | ".join([label, source, limit, *cells]) + " |")
        else:
            lines.append(f"   * - {label}")
            lines += [f"     - {cell}" if cell else "     -  " for cell in [source, limit, *cells]]
    return "\n".join(lines)


def main():
    args = sys.argv[1:]
    unfinished = ()
    if "--unfinished" in args:
        at = args.index("--unfinished")
        unfinished = tuple(args[at + 1:])
        args = args[:at]
    if len(args) not in (2, 3) or args[1] not in ("md", "rst") or (len(args) == 3 and args[2] not in GROUPS) \
            or ("--unfinished" in sys.argv and not unfinished):
        print(f"usage: results_table.py BUILD_SIGNOFF_FOLDER md|rst [{'|'.join(GROUPS)}] [--unfinished BENCH ...]",
              file=sys.stderr)
        sys.exit(2)
    try:
        print(table(*args, unfinished=unfinished))
    except (FileNotFoundError, KeyError) as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
