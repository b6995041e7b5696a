"""Results table from a sign-off run's logs"""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("results_table", Path(__file__).parent.parent / "scripts/results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def write(root, config, bench, corner, text):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_read_from_the_log(tmp_path):
    write(tmp_path, "havring", "ring", "tt", "ring bench at tt\nf_high_mhz = 1630.5\nnoise = line\nspan_ratio = 2.7\n")
    found = results_table.figures(tmp_path, "havring", "ring", "tt")
    assert found == {"f_high_mhz": 1630.5, "span_ratio": 2.7}


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.figures(tmp_path, "havring", "ring", "tt")


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROWS", [("f_high", "extracted ring", "havring", "ring", "f_high_mhz", "≥ 1000",
                                                 ".0f")])
    for corner in results_table.CORNERS:
        write(tmp_path, "havring", "ring", corner, "f_high_mhz = 1500\n" if corner != "ss_hot" else "f_low_mhz = 500\n")
    with pytest.raises(KeyError):
        results_table.table(tmp_path, "md")


def test_row_in_corner_order(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROWS", [("f_high", "extracted ring", "havring", "ring", "f_high_mhz", "≥ 1000",
                                                 ".0f")])
    for corner, value in zip(results_table.CORNERS, (1630, 1410, 2060)):
        write(tmp_path, "havring", "ring", corner, f"f_high_mhz = {value}\n")
    assert results_table.table(tmp_path, "md") == "| f_high | extracted ring | ≥ 1000 | 1630 | 1410 | 2060 |"


def test_one_corner_group_reads_the_tt_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ONE_CORNER", [("route_violations", "Routed logic, flow bench", "havring",
                                                       "flow", "route_violations", "0", ".0f")])
    write(tmp_path, "havring", "flow", "tt", "route_violations = 3\n")
    assert results_table.table(tmp_path, "md", "logic") == "| route_violations | Routed logic, flow bench | 0 | 3 |"


def test_a_deck_bench_is_read_from_its_run_log(tmp_path):
    folder = tmp_path / "havring" / "spec" / "phwin" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("err1_late_ns = 0.95\n")
    assert results_table.figures(tmp_path, "havring", "phwin", "tt") == {"err1_late_ns": 0.95}


def test_jitter_table_gives_the_ring_by_device_group(tmp_path):
    print("jitter table from model logs that print every jitter figure")
    names = [row[4] for row in results_table.JITTER_ROWS]
    for key in ("stage_nmos", "stage_pmos", "nand", "analog_slices", "band_switches"):
        assert f"jitter_ring_{key}_ps" in names
    for number, corner in enumerate(results_table.CORNERS):
        write(tmp_path, "havring", "model", corner, "".join(f"{name} = {index + number / 10}\n"
                                                            for index, name in enumerate(names)))
    lines = results_table.table(tmp_path, "md", "jitter").splitlines()
    assert len(lines) == len(names)
    assert lines[names.index("jitter_ring_stage_pmos_ps")].endswith(
        f"| {names.index('jitter_ring_stage_pmos_ps'):.2f} | {names.index('jitter_ring_stage_pmos_ps') + 0.1:.2f} | "
        f"{names.index('jitter_ring_stage_pmos_ps') + 0.2:.2f} |")


def test_jitter_table_from_a_run_without_the_device_groups_fails(tmp_path):
    for corner in results_table.CORNERS:
        write(tmp_path, "havring", "model", corner, "jitter_ps = 50.3\njitter_ring_ps = 13.0\n")
    with pytest.raises(KeyError, match="jitter_header_bias_ps|jitter_ring_stage"):
        results_table.table(tmp_path, "md", "jitter")


def test_hot_table_reads_the_hot_configuration_in_its_point_order(tmp_path):
    print("hot table from ring_hot logs at both supplies")
    for corner, low, top in (("ff_hot_low", 768.4, 758.9), ("ff_hot_high", 763.4, 756.7)):
        write(tmp_path, "ring_hot", "ring", corner, f"f_low_mhz = {low}\nf_low_vhi_mhz = {top}\nring_cpu_s = 300\n")
    lines = results_table.table(tmp_path, "md", "hot").splitlines()
    assert lines[0].endswith("| ≤ 800 | 768.4 | 763.4 |")
    assert lines[1].endswith("| 758.9 | 756.7 |")


def test_an_unfinished_bench_reads_not_finished_and_the_others_their_figures(tmp_path, monkeypatch):
    print("table with the loop bench named unfinished")
    monkeypatch.setattr(results_table, "ROWS", [
        ("f_high", "extracted ring", "havring", "ring", "f_high_mhz", "≥ 1000", ".0f"),
        ("lock", "loop", "havring", "loop", "lock_held", "1", ".0f")])
    for corner in results_table.CORNERS:
        write(tmp_path, "havring", "ring", corner, "f_high_mhz = 1500\n")
        write(tmp_path, "havring", "loop", corner, "loop bench at the corner\n")
    lines = results_table.table(tmp_path, "md", unfinished=("loop",)).splitlines()
    assert lines[0].endswith("| 1500 | 1500 | 1500 |")
    assert lines[1].endswith("| not finished | not finished | not finished |")
    with pytest.raises(KeyError):
        results_table.table(tmp_path, "md")


def test_an_unfinished_bench_that_printed_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results_table, "ROWS", [("lock", "loop", "havring", "loop", "lock_held", "1", ".0f")])
    for corner in results_table.CORNERS:
        write(tmp_path, "havring", "loop", corner, "lock_held = 1\n")
    with pytest.raises(KeyError, match="not unfinished"):
        results_table.table(tmp_path, "md", unfinished=("loop",))
