"""Closed-loop measurement tests"""

import numpy as np
import pytest

from havring.loopmeasure import lock_time_s, model_agreement_pct, monitor_error_pct, worst_monitor_error_pct
from havring.measure import MeasureError
from model.loop import phase_step
from model.measure import bandwidth_peaking
from model.response import lock_voltage, trim_code
from model.tables import Tables
from test_model_tables import synthetic

FREQ = np.logspace(3, 8, 2001)


def second_order(zeta, f_n):
    s = 2j * np.pi * FREQ
    w = 2 * np.pi * f_n
    return w ** 2 / (s ** 2 + 2 * zeta * w * s + w ** 2)


# Bandwidth and peaking

def test_first_order_bandwidth_is_its_corner():
    print("first-order response at 2 MHz")
    bandwidth, peaking = bandwidth_peaking(FREQ, 1 / (1 + 1j * FREQ / 2e6))
    assert bandwidth == pytest.approx(2e6, rel=1e-3)
    assert peaking == 0.0


def test_second_order_bandwidth_and_peaking_match_the_textbook():
    zeta, f_n = 0.3, 1.5e6
    bandwidth, peaking = bandwidth_peaking(FREQ, second_order(zeta, f_n))
    expected_bw = f_n * np.sqrt(1 - 2 * zeta ** 2 + np.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    expected_peak = -20 * np.log10(2 * zeta * np.sqrt(1 - zeta ** 2))
    assert bandwidth == pytest.approx(expected_bw, rel=1e-3)
    assert peaking == pytest.approx(expected_peak, abs=0.01)


def test_magnitude_and_scaled_response_give_the_same_answer():
    response = second_order(0.5, 2e6)
    assert bandwidth_peaking(FREQ, 20 * np.abs(response)) == pytest.approx(bandwidth_peaking(FREQ, response))


@pytest.mark.parametrize("freq, response", [
    (FREQ[::-1], 1 / (1 + 1j * FREQ / 2e6)),
    (FREQ, (1 / (1 + 1j * FREQ / 2e6))[:-1]),
    (FREQ, np.where(FREQ > 1e6, np.nan, 1.0)),
    (FREQ, np.ones(FREQ.size)),
    ([1e3, 1e4], [1.0, 0.5]),
    (FREQ, ["a"] * FREQ.size),
    ([], []),
])
def test_garbled_response_fails(freq, response):
    with pytest.raises(MeasureError):
        bandwidth_peaking(freq, response)


# Lock time

def test_lock_time_counts_from_start_to_both_high():
    t = np.arange(0, 20e-6, 20e-9)
    lock = (t >= 12e-6).astype(int)
    out_en = (t >= 12.02e-6).astype(int)
    assert lock_time_s(t, lock, out_en, start=0.0) == pytest.approx(12.02e-6, abs=1e-12)
    assert lock_time_s(t, out_en, lock, start=0.0) == pytest.approx(12.02e-6, abs=1e-12)
    assert lock_time_s(t + 1e-6, lock, out_en, start=1e-6) == pytest.approx(12.02e-6, abs=1e-12)


def test_lock_time_takes_the_last_lock_after_a_loss():
    t = np.arange(0, 20e-6, 20e-9)
    lock = ((t >= 5e-6) & (t < 7e-6) | (t >= 9e-6)).astype(int)
    assert lock_time_s(t, lock, np.ones(t.size)) == pytest.approx(9e-6, abs=1e-12)


@pytest.mark.parametrize("lock, out_en", [
    ([0, 1, 1, 0], [0, 1, 1, 1]),
    ([0, 1, 2, 1], [0, 1, 1, 1]),
    ([0, 1, 1], [0, 1, 1, 1]),
    ([0, 1, 1, 1], [0, 0, 0, 0]),
])
def test_lock_time_fails_without_a_held_lock_or_on_garbled_levels(lock, out_en):
    with pytest.raises(MeasureError):
        lock_time_s([0.0, 1e-6, 2e-6, 3e-6], lock, out_en)


def test_lock_time_fails_when_lock_comes_before_its_start():
    with pytest.raises(MeasureError):
        lock_time_s([0.0, 1e-6], [1, 1], [1, 1], start=0.5e-6)
    assert lock_time_s([0.0, 1e-6, 2e-6], [0, 0, 1], [0, 0, 1], start=0.5e-6) == pytest.approx(1.5e-6)


# Monitor

def test_monitor_error_of_a_known_count():
    assert monitor_error_pct(2560, 1.0e9) == pytest.approx(0.0, abs=1e-12)
    assert monitor_error_pct(2559, 1.0e9) == pytest.approx(-100 / 2560, rel=1e-9)
    assert monitor_error_pct(2049, 800e6) == pytest.approx(100 / 2048, rel=1e-9)


def test_worst_monitor_error_in_both_orders():
    readings = [(2560, 1.0e9), (2047, 800e6), (2305, 900e6)]
    expected = 100 / 2048
    assert worst_monitor_error_pct(readings) == pytest.approx(expected, rel=1e-9)
    assert worst_monitor_error_pct(readings[::-1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("count, f_true", [(2560.5, 1e9), (-1, 1e9), ("2560", 1e9), (2560, 0.0), (2560, None),
                                           (True, 1e9)])
def test_monitor_error_fails_on_garbled_input(count, f_true):
    with pytest.raises(MeasureError):
        monitor_error_pct(count, f_true)


@pytest.mark.parametrize("readings", [[], [(2560,)], [2560], None])
def test_worst_monitor_error_fails_on_garbled_readings(readings):
    with pytest.raises(MeasureError):
        worst_monitor_error_pct(readings)


# Model agreement

PERIOD = 20e-9


def stepped(scale, cycles=10):
    """Phase errors of the model's 0.5 ns step on synthetic tables, with the pump's current scaled."""
    data = synthetic()
    data["pump"]["i_faster_a"] = [[current * scale for current in row] for row in data["pump"]["i_faster_a"]]
    data["pump"]["i_slower_a"] = [[current * scale for current in row] for row in data["pump"]["i_slower_a"]]
    tables = Tables.from_dict(data)
    vctrl = lock_voltage(tables, 8, 1e9)
    code = trim_code(tables, 8, 20)
    return phase_step(tables, 8, code, 20, vctrl, step_s=-0.5e-9, settle_cycles=20, cycles=cycles)


def edges(count):
    return [k * PERIOD for k in range(count)]


def test_identical_records_agree_exactly():
    errors = [-0.5e-9, -0.4e-9, -0.25e-9, -0.1e-9]
    assert model_agreement_pct(edges(4), errors, edges(4), errors, PERIOD) == 0.0


def test_agreement_is_the_root_of_summed_squares():
    transistors = [-0.4e-9, -0.3e-9, 0.0]
    model = [-0.4e-9, -0.2e-9, 0.1e-9]
    expected = np.sqrt((0.1 ** 2 + 0.1 ** 2) / (0.4 ** 2 + 0.3 ** 2)) * 100
    assert model_agreement_pct(edges(3), model, edges(3), transistors, PERIOD) == pytest.approx(expected, rel=1e-9)


def test_a_loop_with_half_again_the_gain_fails_and_one_a_tenth_over_passes():
    truth = stepped(1.0)
    for scale, fails in ((1.5, True), (1.1, False)):
        found = model_agreement_pct(edges(10), stepped(scale), edges(10), truth, PERIOD)
        print(f"loop gain {scale} times the truth: {found:.1f}%")
        assert (found > 20) == fails


def test_only_the_edges_asked_for_are_compared():
    transistors = [-0.5e-9, -0.3e-9, 0.0, 0.5e-9]
    model = [-0.5e-9, -0.3e-9, 0.0, 0.0]
    assert model_agreement_pct(edges(4), model, edges(4), transistors, PERIOD, count=3) == 0.0
    assert model_agreement_pct(edges(4), model, edges(4), transistors, PERIOD) > 0


def test_a_record_that_drops_an_edge_is_misaligned():
    errors = [-0.5e-9, -0.4e-9, -0.25e-9, -0.1e-9]
    dropped = [0.0, PERIOD, 3 * PERIOD, 4 * PERIOD]
    with pytest.raises(MeasureError, match="not aligned"):
        model_agreement_pct(edges(4), errors, dropped, errors, PERIOD)


@pytest.mark.parametrize("model, transistors", [
    ([-2e-9, -1e-9], [-2e-9, -1e-9, 0.0]),
    ([-2e-9, None, 0.0], [-2e-9, -1e-9, 0.0]),
    ([-2e-9, float("nan"), 0.0], [-2e-9, -1e-9, 0.0]),
    ([-2e-9, -1e-9, 0.0], []),
    (None, [-2e-9, -1e-9]),
    ([-2e-9, "x", 0.0], [-2e-9, -1e-9, 0.0]),
    ([0.0, 0.0, 0.0], [0.0, 0.0, 0.0]),
])
def test_agreement_fails_on_missing_or_garbled_records(model, transistors):
    with pytest.raises(MeasureError):
        model_agreement_pct(edges(3), model, edges(3), transistors, PERIOD)


def test_agreement_fails_on_garbled_edge_times():
    errors = [-0.5e-9, -0.4e-9, -0.2e-9]
    for times in ([0.0, PERIOD], [0.0, 0.0, PERIOD], None, [0.0, float("inf"), 2 * PERIOD]):
        with pytest.raises(MeasureError):
            model_agreement_pct(times, errors, edges(3), errors, PERIOD)
    with pytest.raises(MeasureError):
        model_agreement_pct(edges(3), errors, edges(3), errors, 0.0)
