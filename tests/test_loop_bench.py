"""Loop bench helper tests"""

import numpy as np
import pytest

from havring import spice
from havring.loop_bench import resumed_edge, settled_period, write_snapshot
from havring.measure import MeasureError


# Settled ring

def test_settled_period_of_a_steady_ring_has_no_drift():
    print("steady feedback edges every 20 ns")
    period, drift = settled_period([25e-9 + 20e-9 * k for k in range(12)])
    assert period == pytest.approx(20e-9)
    assert drift == pytest.approx(0.0, abs=1e-6)


def test_settled_period_shows_a_ring_still_slowing():
    print("feedback edges 0.1% further apart in the last window")
    edges = [20e-9 * k for k in range(5)]
    edges += [edges[-1] + 20.02e-9 * k for k in range(1, 5)]
    period, drift = settled_period(edges)
    assert period == pytest.approx(20.02e-9)
    assert drift == pytest.approx(1000, rel=1e-6)


def test_settled_period_needs_two_windows():
    with pytest.raises(MeasureError):
        settled_period([20e-9 * k for k in range(8)])


# First feedback edge after the restart

def test_resumed_edge_is_the_next_settled_edge_past_the_time_ahead():
    print("last settled edge at 293 ns, 20 ns period, restart at 300 ns: next edges at 13, 33 ns")
    assert resumed_edge([253e-9, 273e-9, 293e-9], 300e-9, 20e-9) == pytest.approx(13e-9)
    print("last settled edge at 299 ns: next edge at 19 ns, since 1 ns lies within the 5 ns ahead")
    assert resumed_edge([279e-9, 299e-9], 300e-9, 20e-9) == pytest.approx(19e-9)
    print("last settled edge at 282 ns: the edge at 2 ns lies within the 5 ns ahead, so the next at 22 ns")
    assert resumed_edge([262e-9, 282e-9], 300e-9, 20e-9) == pytest.approx(22e-9)
    print("nothing ahead: the edge at 2 ns")
    assert resumed_edge([262e-9, 282e-9], 300e-9, 20e-9, ahead_s=0) == pytest.approx(2e-9)


def test_resumed_edge_matches_the_check_runs_first_rule():
    print("edges from 275 to 300 ns against the first of three projected edges past 5 ns")
    for last in (275.5e-9, 281e-9, 285e-9, 290e-9, 299.9e-9):
        projected = last - 300e-9 + 20e-9 * np.arange(1, 4)
        assert resumed_edge([last - 20e-9, last], 300e-9, 20e-9) == pytest.approx(projected[projected > 5e-9][0])


@pytest.mark.parametrize("edges, settle, period, ahead", [
    ([], 300e-9, 20e-9, 5e-9),
    ([280e-9, 270e-9], 300e-9, 20e-9, 5e-9),
    ([250e-9, 301e-9], 300e-9, 20e-9, 5e-9),
    ([240e-9, 250e-9], 300e-9, 20e-9, 5e-9),
    ([280e-9, 290e-9], 300e-9, 0.0, 5e-9),
    ([280e-9, 290e-9], 300e-9, 20e-9, -1e-9),
    ([280e-9, float("nan")], 300e-9, 20e-9, 5e-9),
    ([280e-9, 290e-9], None, 20e-9, 5e-9),
])
def test_resumed_edge_refuses_a_record_it_cannot_plan_from(edges, settle, period, ahead):
    print(f"edges {edges}, restart at {settle}, period {period}, ahead {ahead}")
    with pytest.raises(MeasureError):
        resumed_edge(edges, settle, period, ahead_s=ahead)


# Snapshot of the settled state

SNAPSHOT = """* Intermediate Transient Solution
* Circuit: havring loop at N = 20
* Recorded at simulation time: 3e-07
.ic v(vdda) = 1.2
.ic v(xtop.vctrl) = 0.551234
.ic v(xtop.xpfd.m1#dbody) = 0.1
.ic v(fb) = 1.19999
"""


def test_snapshot_keeps_circuit_nodes_and_drops_internal_ones(tmp_path):
    print("a wrnodev file with one internal node")
    (tmp_path / "state.ic").write_text(SNAPSHOT)
    assert write_snapshot(tmp_path / "state.ic", tmp_path / "resume.ic", 300e-9) == 3
    lines = (tmp_path / "resume.ic").read_text().splitlines()
    assert lines == [".ic v(vdda)=1.2", ".ic v(xtop.vctrl)=0.551234", ".ic v(fb)=1.19999"]


@pytest.mark.parametrize("text, when", [
    (SNAPSHOT, 200e-9),
    (SNAPSHOT.replace("* Recorded at simulation time: 3e-07\n", ""), 300e-9),
    (SNAPSHOT + ".ic v(out) = high\n", 300e-9),
    (SNAPSHOT.split(".ic")[0], 300e-9),
])
def test_a_snapshot_of_another_time_or_garbled_fails(tmp_path, text, when):
    (tmp_path / "state.ic").write_text(text)
    with pytest.raises(spice.SimulationError):
        write_snapshot(tmp_path / "state.ic", tmp_path / "resume.ic", when)


def test_a_missing_snapshot_fails(tmp_path):
    with pytest.raises(OSError):
        write_snapshot(tmp_path / "none.ic", tmp_path / "resume.ic", 300e-9)


def test_snapshot_leaves_the_detector_and_pump_to_the_operating_point(tmp_path):
    print("a wrnodev file with detector, pump and pump-enable nodes")
    text = SNAPSHOT + "".join(f".ic v({node}) = 0.5\n" for node in
                              ("xtop.xpfd.up_state", "xtop.xcp.nsw", "up", "dn", "xtop.upb", "pump_en_src",
                               "xpump_enbuf.net1", "pump_en", "upper", "xtop.up_filter"))
    (tmp_path / "state.ic").write_text(text)
    write_snapshot(tmp_path / "state.ic", tmp_path / "resume.ic", 300e-9)
    kept = (tmp_path / "resume.ic").read_text()
    assert "v(upper)" in kept and "v(xtop.up_filter)" in kept
    for node in ("xtop.xpfd.up_state", "xtop.xcp.nsw", "(up)", "(dn)", "xtop.upb", "pump_en", "xpump_enbuf"):
        assert node not in kept
