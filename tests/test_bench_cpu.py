"""Bench CPU report"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "bench_cpu.py"
spec = importlib.util.spec_from_file_location("bench_cpu", SCRIPT)
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    return path


def test_takes_the_largest_running_total(tmp_path):
    log = write(tmp_path, "command.log", "blocks_cpu_s = 1176.8\nbw_min_mhz = 2.7\nmodel_cpu_s = 1226.2\n")
    assert bench_cpu.run_cpu(log) == pytest.approx(1226.2)


def test_order_does_not_matter(tmp_path):
    log = write(tmp_path, "command.log", "model_cpu_s = 1226.2\nblocks_cpu_s = 1176.8\n")
    assert bench_cpu.run_cpu(log) == pytest.approx(1226.2)


def test_log_without_figure_gives_none(tmp_path):
    log = write(tmp_path, "run.log", "err1_late_ns = 0.95\nmodel_cpu_s = garbled\n")
    assert bench_cpu.run_cpu(log) is None


def test_no_logs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_cpu.main(tmp_path)


def test_total_and_missing_runs(tmp_path, capsys):
    write(tmp_path / "havring" / "spec" / "ring" / "tt", "command.log", "ring_cpu_s = 300\n")
    write(tmp_path / "havring" / "spec" / "model" / "tt", "command.log", "model_cpu_s = 900\n")
    write(tmp_path / "havring" / "spec" / "phwin" / "tt", "run.log", "err1_late_ns = 0.95\n")
    bench_cpu.main(tmp_path)
    out = capsys.readouterr().out
    assert "total over 2 runs: 1200 s" in out
    assert "phwin/tt: no CPU figure printed" in out
