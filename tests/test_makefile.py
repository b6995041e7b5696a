"""Make target tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("target", ["loop", "whole_loop", "model", "ring", "bench"])
def test_a_target_that_simulates_the_ring_draws_it_first_in_a_clean_copy(tmp_path, target):
    print(f"make -n {target} beside no build folder")
    if shutil.which("make") is None:
        pytest.fail("make is needed for this test")
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    plan = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    lines = plan.splitlines()
    drawing = [k for k, line in enumerate(lines) if "layout/twinring.py" in line]
    simulating = [k for k, line in enumerate(lines) if line.startswith("signoff sim")]
    assert drawing and simulating, plan
    assert drawing[0] < simulating[0], plan
