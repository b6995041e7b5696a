"""Whole loop timing tests"""

import numpy as np
import pytest

from havring.measure import MeasureError
from havring.whole_loop import settled_edge, step_timing


def test_settled_edge_is_the_first_after_the_settling_time():
    print("feedback edges every 20 ns, settled from 300 ns")
    edges = 1e-9 + 20e-9 * np.arange(25)
    edge, span = settled_edge(edges, 300e-9)
    assert edge == pytest.approx(301e-9)
    assert span == pytest.approx(0, abs=1e-15)


def test_settled_edge_reports_the_spread_of_the_periods_before_it():
    print("ring slowing down: periods 19.0 to 19.8 ns")
    periods = np.linspace(19e-9, 21e-9, 26)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    edge, span = settled_edge(edges, 200e-9, periods=4)
    index = int(np.flatnonzero(edges > 200e-9)[0])
    assert edge == edges[index]
    assert span == pytest.approx(periods[index - 1] - periods[index - 4])


@pytest.mark.parametrize("edges, settle", [
    (1e-9 + 20e-9 * np.arange(10), 500e-9),
    (1e-9 + 20e-9 * np.arange(10), 50e-9),
    ([1e-9, 2e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9], 5.5e-9),
    ([1e-9, 2e-9], 1.5e-9),
])
def test_settled_edge_refuses_a_record_it_cannot_judge(edges, settle):
    print(f"{len(edges)} edges, settling time {settle * 1e9:.1f} ns")
    with pytest.raises(MeasureError):
        settled_edge(edges, settle)


def test_step_timing_places_the_step_one_period_after_the_first_reference_edge():
    print("feedback edge at 301 ns, 2 ns step, 20 ns period")
    first, pump, stepped = step_timing(301e-9, 2e-9, 20e-9)
    assert stepped == pytest.approx(303e-9)
    assert first == pytest.approx(283e-9)
    assert pump == pytest.approx(284e-9)
    assert first < pump < stepped - 2e-9


@pytest.mark.parametrize("step, period, delay", [(0, 20e-9, 1e-9), (2e-9, -20e-9, 1e-9), (2e-9, 20e-9, 0),
                                                 (2e-9, 20e-9, 18e-9)])
def test_step_timing_refuses_bad_values(step, period, delay):
    print(f"step {step}, period {period}, pump delay {delay}")
    with pytest.raises(MeasureError):
        step_timing(301e-9, step, period, pump_delay=delay)
