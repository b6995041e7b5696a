"""Results table from a sign-off run"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")

# Label, source, configuration, bench, figure, limit, format
ROWS = [
    ("f_high, band 0 at the corner's vtl (MHz)", "extracted ring", "havring", "ring", "f_high_mhz", "≥ 1000", ".0f"),
    ("f_low, band 31 at the corner's vth (MHz)", "extracted ring", "havring", "ring", "f_low_mhz", "≤ 800", ".0f"),
    ("band_overlap (% of a band's fine range)", "extracted ring", "havring", "ring", "overlap_min_pct", "≥ 25", ".1f"),
    ("monotonic, least band step at vmid (%)", "extracted ring", "havring", "ring", "step_min_pct", "≥ 0.5", ".2f"),
    ("analog_worth (unit loads)", "extracted ring", "havring", "ring", "analog_units", "≥ 1.5", ".2f"),
    ("kvco_low, least gain over vtl to vth against vmid", "extracted ring", "havring", "ring", "kvco_min_ratio",
     "≥ 0.76", ".3f"),
    ("kvco_high, greatest gain against vmid", "extracted ring", "havring", "ring", "kvco_max_ratio", "≤ 1.3", ".3f"),
    ("unit_cap, C_u / (2 C_in/31 + C_j)", "extracted ring", "havring", "ring", "c_unit_margin", "≥ 1.0", ".2f"),
    ("C_u, unit MIM (fF)", "kit cells", "havring", "ring", "c_unit_ff", "", ".2f"),
    ("C_in, stage input (fF)", "kit cells", "havring", "ring", "c_in_ff", "", ".2f"),
    ("C_j, unit switch junction (fF)", "kit cells", "havring", "ring", "c_j_ff", "", ".3f"),
    ("fixed load on a stage node (fF)", "extracted ring", "havring", "ring", "c_fixed_ff", "", ".1f"),
    ("twin_pull (row at tt)", "extracted ring", "havring", "ring", "twin_pull", "0.25 to 0.75", ".3f"),
    ("span, band 0 over band 31 at vmid (stretch)", "extracted ring", "havring", "ring", "span_ratio", "", ".2f"),
    ("f_mid, band 15 at vmid (MHz, stretch)", "extracted ring", "havring", "ring", "f_mid_mhz", "", ".0f"),
    ("supply_pushing, band 15 at vmid (%/V, own row)", "extracted ring", "havring", "ring",
     "supply_pushing_pct_per_v", "-25 to 25", ".1f"),
    ("header_headroom, least drop across the header (V, own row)", "extracted ring", "havring", "ring",
     "header_vds_min_v", "≥ 0.15", ".3f"),
    ("drawn_ratio, band 0 drawn over bare schematic (own row)", "extracted and schematic ring", "twinring", "drawn",
     "band0_ratio", "≥ 0.8", ".3f"),
    ("band 0 at vmid, drawn (MHz)", "extracted ring", "twinring", "drawn", "f_band0_drawn_mhz", "", ".0f"),
    ("band 0 at vmid, bare schematic (MHz)", "schematic ring", "twinring", "drawn", "f_band0_schematic_mhz", "",
     ".0f"),
    ("lock_time, from reset, walk included (µs)", "model", "havring", "model", "lock_time_us", "≤ 20", ".2f"),
    ("bw_low, least bandwidth over the bands in use (MHz)", "model", "havring", "model", "bw_min_mhz", "≥ 1.5",
     ".2f"),
    ("bw_high, greatest bandwidth (MHz)", "model", "havring", "model", "bw_max_mhz", "≤ 3.5", ".2f"),
    ("peaking (dB)", "model", "havring", "model", "peaking_db", "≤ 2", ".2f"),
    ("monitor error at N = 16 and 20 (%)", "model", "havring", "model", "monitor_error_pct", "≤ 0.1", ".3f"),
    ("drift_hold (1 held)", "model", "havring", "model", "drift_lock_held", "1", ".0f"),
    ("clk_out overspeed with out_en high (%, own row)", "model", "havring", "model", "clk_out_over_pct", "≤ 1",
     ".2f"),
    ("divider errors at N = 16 to 20", "schematic, model bench", "havring", "model", "divider_errors", "0", ".0f"),
    ("prescaler_recovery, worst of 16 starts (cycles)", "schematic, model bench", "havring", "model",
     "div8_recover_cycles", "≤ 8", ".0f"),
    ("lock_tt and lock_all (1 held)", "settling and transistor runs", "havring", "loop", "lock_held", "1", ".0f"),
    ("static_phase (ps)", "settling run", "havring", "loop", "static_phase_ps", "≤ 100", ".1f"),
    ("power, vdda and vddd at 1.0 GHz (mW)", "transistor run", "havring", "loop", "power_mw", "≤ 14 at tt", ".2f"),
    ("duty at clk_out (%)", "transistor run", "havring", "loop", "duty_pct", "40 to 60", ".1f"),
    ("model_match, model against the settling run (%)", "model and settling run", "havring", "loop",
     "model_error_pct", "≤ 20", ".1f"),
    ("band in the loop", "loop bench", "havring", "loop", "loop_band", "", ".0f"),
    ("pump code in the loop", "loop bench", "havring", "loop", "loop_trim_code", "", ".0f"),
    ("spur, reference spur (dBc, row at ss_hot)", "extracted ring's gain, spur bench", "havring", "spur",
     "spur_dbc", "≤ -33", ".1f"),
    ("pump_match, source against sink over 0.40 to 0.75 V (%)", "schematic, spur bench", "havring", "spur",
     "pump_mismatch_pct", "≤ 5", ".2f"),
    ("detector and pump offset, no mismatch (ps)", "schematic, spur bench", "havring", "spur", "offset_ps",
     "", ".1f"),
    ("CPU time, ring bench (s)", "", "havring", "ring", "ring_cpu_s", "", ".0f"),
    ("CPU time, model bench (s)", "", "havring", "model", "model_cpu_s", "", ".0f"),
    ("CPU time, loop bench (s)", "", "havring", "loop", "loop_cpu_s", "", ".0f"),
    ("CPU time, spur bench (s)", "", "havring", "spur", "spur_cpu_s", "", ".0f"),
]

FIGURE = re.compile(r"(?m)^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


def figures(root, config, bench, corner):
    """The figures that one bench run printed, from its log."""
    log = Path(root) / config / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"no log {log}")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}


def table(root, style):
    """Rows of the results table, as Markdown or as an RST list-table body."""
    found = {}
    lines = []
    for label, source, config, bench, name, limit, form in ROWS:
        cells = []
        for corner in CORNERS:
            key = (config, bench, corner)
            if key not in found:
                found[key] = figures(root, config, bench, corner)
            value = found[key].get(name)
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
    if len(sys.argv) != 3 or sys.argv[2] not in ("md", "rst"):
        print("usage: results_table.py BUILD_SIGNOFF_FOLDER md|rst", file=sys.stderr)
        sys.exit(2)
    try:
        print(table(sys.argv[1], sys.argv[2]))
    except (FileNotFoundError, KeyError) as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
