"""Waveform and loop measurement tests"""

import numpy as np
import pytest

from havring.measure import (MeasureError, crossings, duty_pct, frequency, lock_held, periods, phase_offsets,
                             static_phase_s, supply_power_w)

REF_PERIOD = 20e-9
RATIO = 20


def sine(freq, cycles, points=50, phase=0.0):
    t = np.arange(cycles * points + 1) / (freq * points)
    return t, 0.6 + 0.6 * np.sin(2 * np.pi * freq * t + phase)


def square(high_samples, period_samples, cycles, step=20e-12):
    pattern = np.r_[np.full(high_samples, 1.2), np.zeros(period_samples - high_samples)]
    v = np.r_[np.zeros(5), np.tile(pattern, cycles), np.zeros(5)]
    return np.arange(v.size) * step, v


def loop_edges(offset, count=25, out_ppm=0.0):
    reference = 100e-9 + np.arange(count) * REF_PERIOD
    feedback = reference + offset
    out_t, out_v = sine(RATIO / REF_PERIOD * (1 + out_ppm * 1e-6), cycles=RATIO * (count + 6), points=20)
    return reference, feedback, out_t, out_v


# Crossings

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_rise_and_fall_differ_on_sine():
    t, v = sine(1e9, 4, phase=0.3)
    lead = 0.3 / (2 * np.pi) * 1e-9
    rises = crossings(t, v, 0.6, "rise")
    falls = crossings(t, v, 0.6, "fall")
    assert rises == pytest.approx(np.arange(1, 5) * 1e-9 - lead, abs=1e-13)
    assert falls == pytest.approx(np.arange(0.5, 4) * 1e-9 - lead, abs=1e-13)


def test_crossings_alternate_when_a_sample_sits_on_the_level():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    rises = crossings(t, v, 0.5, "rise", hysteresis=0)
    falls = crossings(t, v, 0.5, "fall", hysteresis=0)
    assert rises == pytest.approx([1.0, 3.0])
    assert falls == pytest.approx([1.0])


def test_crossings_skip_a_touch_of_the_level_inside_the_band():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([3.0])
    assert crossings(t, v, 0.5, "fall").size == 0


# Crossings with ringing

def ringing_square(freq, cycles, dip=None, step=1e-12, edge=50e-12):
    """Square wave from 0 to 1.2 V with linear edges, recrossing 0.6 V by dip just after each edge."""
    t = np.arange(0.0, cycles / freq, step)
    phase = (t * freq) % 1.0
    period = 1 / freq
    rise = np.clip(phase * period / edge, 0.0, 1.0)
    fall = np.clip((phase - 0.5) * period / edge, 0.0, 1.0)
    v = 1.2 * (rise - fall)
    if dip is None:
        return t, v

    # Ring back through the level for 20 ps, starting 60 ps after each edge
    since_rise = phase * period
    since_fall = (phase - 0.5) * period
    back = 0.6 + dip
    v = np.where((since_rise > 60e-12) & (since_rise < 80e-12), 1.2 - back, v)
    v = np.where((since_fall > 60e-12) & (since_fall < 80e-12), back, v)
    return t, v


def test_frequency_of_clean_square():
    t, v = ringing_square(1e9, 20)
    assert frequency(t, v, 0.6, 0.5e-9, 19.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert crossings(t, v, 0.6, "rise")[:3] == pytest.approx([25e-12, 1.025e-9, 2.025e-9], abs=1e-15)
    assert crossings(t, v, 0.6, "fall")[:2] == pytest.approx([0.525e-9, 1.525e-9], abs=1e-15)


def test_frequency_of_ringing_square_is_not_doubled():
    t, v = ringing_square(1e9, 20, dip=0.05)

    # Without a band every recrossing counts, three rises a period
    assert crossings(t, v, 0.6, "rise", hysteresis=0).size == 60
    assert frequency(t, v, 0.6, 0.5e-9, 19.5e-9, hysteresis=0) > 2.5e9

    # With the default band the edges stay at the level itself, one per period
    rises = crossings(t, v, 0.6, "rise")
    assert rises.size == 20
    assert rises[:3] == pytest.approx([25e-12, 1.025e-9, 2.025e-9], abs=1e-15)
    assert frequency(t, v, 0.6, 0.5e-9, 19.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert duty_pct(t, v, 0.6, 0.5e-9, 19.5e-9) == pytest.approx(50.0, abs=1e-6)


def test_ringing_beyond_the_band_still_counts():
    t, v = ringing_square(1e9, 20, dip=0.2)
    assert crossings(t, v, 0.6, "rise").size == 60
    assert crossings(t, v, 0.6, "rise", hysteresis=0.3).size == 20


def dipping_clock(freq=1e9, cycles=20, low=0.42, width=30e-12, after=60e-12):
    """Clean 1.2 V square wave that drops to low for width, starting after a delay past each rise."""
    t, v = ringing_square(freq, cycles)
    since_rise = (t * freq % 1.0) / freq
    return t, np.where((since_rise > after) & (since_rise < after + width), low, v)


def test_deep_dip_after_every_rise_is_refused_not_doubled():
    print("1 GHz clock dipping to 0.42 V for 30 ps after every rise")
    t, v = dipping_clock()

    # The dip leaves the band, so the raw search counts it as an edge
    assert crossings(t, v, 0.6, "rise").size == 40
    for measure in (frequency, duty_pct, periods):
        with pytest.raises(MeasureError, match="glitches"):
            measure(t, v, 0.6, 0.5e-9, 19.5e-9)


@pytest.mark.parametrize("after", [60e-12, 200e-12, 600e-12, 800e-12])
@pytest.mark.parametrize("window", [(0.5e-9, 19.5e-9), (2.05e-9, 7.95e-9), (0.0, 19.99e-9)])
def test_a_glitch_anywhere_in_the_period_is_refused(after, window):
    # Dip from high before mid-period, and pulse up from low after it
    t, v = dipping_clock(after=after) if after < 500e-12 else dipping_clock(low=0.78, after=after)
    for measure in (frequency, duty_pct, periods):
        with pytest.raises(MeasureError, match="glitches"):
            measure(t, v, 0.6, *window)


def test_a_shallow_dip_keeps_the_fundamental():
    t, v = dipping_clock(low=0.55)
    assert frequency(t, v, 0.6, 0.5e-9, 19.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert duty_pct(t, v, 0.6, 0.5e-9, 19.5e-9) == pytest.approx(50.0, abs=1e-6)


def test_narrow_pulses_of_a_clean_clock_are_not_glitches():
    t, v = square(2, 50, cycles=20)
    assert frequency(t, v, 0.6, 0.0, t[-1]) == pytest.approx(1e9, rel=1e-9)
    assert duty_pct(t, v, 0.6, 0.0, t[-1]) == pytest.approx(4.0, abs=1e-9)


def test_a_given_hysteresis_counts_every_edge_beyond_it():
    t, v = dipping_clock()
    assert frequency(t, v, 0.6, 0.5e-9, 19.5e-9, hysteresis=0.1) > 1.9e9
    assert frequency(t, v, 0.6, 0.5e-9, 19.5e-9, hysteresis=0.2) == pytest.approx(1e9, rel=1e-6)


@pytest.mark.parametrize("hysteresis", [-0.01, np.nan, np.inf, "wide", None])
def test_crossings_reject_garbled_hysteresis(hysteresis):
    t, v = ringing_square(1e9, 4)
    if hysteresis is None:
        assert crossings(t, v, 0.6, hysteresis=hysteresis).size == 4
        return
    with pytest.raises(MeasureError):
        crossings(t, v, 0.6, hysteresis=hysteresis)


def test_frequency_fails_on_ringing_alone():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = 0.6 + 0.05 * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 0.5e-9, 19.5e-9, hysteresis=0.1)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 0.5e-9, 19.5e-9, hysteresis=-0.1)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.inf, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_reject_garbled_records(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5)


def test_crossings_reject_unknown_direction_and_level():
    t, v = sine(1e9, 2)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.6, "both")
    with pytest.raises(MeasureError):
        crossings(t, v, np.nan)


# Frequency and periods

def test_frequency_of_sine():
    t, v = sine(1e9, 40)
    assert frequency(t, v, 0.6, 2e-9, 38e-9) == pytest.approx(1e9, rel=1e-6)


def test_frequency_ignores_edges_outside_window():
    t1, v1 = sine(1e9, 20)
    t2, v2 = sine(0.5e9, 10)
    t = np.r_[t1, 20e-9 + t2[1:]]
    v = np.r_[v1, v2[1:]]
    assert frequency(t, v, 0.6, 1e-9, 19.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert frequency(t, v, 0.6, 20.5e-9, 40e-9) == pytest.approx(0.5e9, rel=1e-6)


def test_frequency_needs_three_crossings():
    t, v = sine(1e9, 10)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 0.5e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        frequency(t, np.full(t.size, 0.6 - 0.1), 0.6, 0.0, t[-1])


def test_frequency_rejects_window_beyond_record():
    t, v = sine(1e9, 10)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 1e-9, 20e-9)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 5e-9, 2e-9)
    assert frequency(t, v, 0.6, 0.0, 10e-9 * (1 + 1e-9)) == pytest.approx(1e9, rel=1e-6)


def test_periods_of_chirp():
    edges = np.cumsum([1.0e-9, 1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9])

    # Build pulses that rise on every edge and last 0.5 ns
    t = np.arange(0.0, 6e-9, 10e-12)
    v = np.zeros(t.size)
    for edge in edges:
        v[(t >= edge) & (t < edge + 0.5e-9)] = 1.0
    found = periods(t, v, 0.5, 0.0, t[-1])
    assert found == pytest.approx([1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9], abs=1e-14)


def test_periods_need_one_whole_period():
    t, v = sine(1e9, 10)
    with pytest.raises(MeasureError):
        periods(t, v, 0.6, 0.5e-9, 1.5e-9)


# Duty cycle

@pytest.mark.parametrize("high, expected", [(20, 40.0), (30, 60.0), (25, 50.0)])
def test_duty_of_square(high, expected):
    t, v = square(high, 50, cycles=20)
    assert duty_pct(t, v, 0.6, 0.0, t[-1]) == pytest.approx(expected, abs=1e-9)


def test_duty_of_inverted_square_is_complement():
    t, v = square(20, 50, cycles=20)
    assert duty_pct(t, 1.2 - v, 0.6, 2e-9, t[-1] - 2e-9) == pytest.approx(60.0, abs=1e-9)


def test_duty_of_sine_depends_on_level():
    t, v = sine(1e9, 20, points=200)
    assert duty_pct(t, v, 0.6, 0.0, t[-1]) == pytest.approx(50.0, abs=1e-6)
    above = 100 * (0.5 - np.arcsin(0.5) / np.pi)
    assert duty_pct(t, v, 0.9, 0.0, t[-1]) == pytest.approx(above, abs=0.01)


def test_duty_uses_whole_periods_inside_window():
    t, v = square(20, 50, cycles=20)
    assert duty_pct(t, v, 0.6, 1.7e-9, 15.3e-9) == pytest.approx(40.0, abs=1e-9)


def test_duty_needs_a_whole_period():
    t, v = square(20, 50, cycles=20)
    with pytest.raises(MeasureError):
        duty_pct(t, v, 0.6, 1.2e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        duty_pct(t[:-1], v, 0.6, 0.0, 10e-9)


# Phase offsets

def test_offsets_late_feedback_are_positive():
    reference = np.arange(10) * REF_PERIOD
    assert phase_offsets(reference, reference + 30e-12, REF_PERIOD) == pytest.approx(np.full(10, 30e-12), abs=1e-18)


def test_offsets_early_feedback_are_negative():
    reference = np.arange(10) * REF_PERIOD
    assert phase_offsets(reference, reference - 30e-12, REF_PERIOD) == pytest.approx(np.full(10, -30e-12), abs=1e-18)


def test_offsets_drop_reference_edges_out_of_reach():
    reference = np.arange(10) * REF_PERIOD
    feedback = reference[2:8] + 1e-9
    found = phase_offsets(reference, feedback, REF_PERIOD)
    assert found.size == 6
    assert found == pytest.approx(np.full(6, 1e-9), abs=1e-18)


def test_offsets_pick_nearest_feedback_edge():
    reference = np.array([0.0, 20e-9, 40e-9])
    feedback = np.array([-8e-9, 3e-9, 28e-9, 31e-9])
    assert phase_offsets(reference, feedback, REF_PERIOD) == pytest.approx([3e-9, 8e-9, -9e-9], abs=1e-18)


def test_offsets_raise_without_pairs():
    reference = np.arange(10) * REF_PERIOD
    with pytest.raises(MeasureError):
        phase_offsets(reference, reference - 1e-6, REF_PERIOD)
    with pytest.raises(MeasureError):
        phase_offsets(reference, reference + 1e-6, REF_PERIOD)
    with pytest.raises(MeasureError):
        phase_offsets(reference, [], REF_PERIOD)
    with pytest.raises(MeasureError):
        phase_offsets([], reference, REF_PERIOD)
    with pytest.raises(MeasureError):
        phase_offsets(reference, reference, 0.0)
    with pytest.raises(MeasureError):
        phase_offsets(reference[::-1], reference, REF_PERIOD)
    with pytest.raises(MeasureError):
        phase_offsets(np.r_[reference, np.nan], reference, REF_PERIOD)


# Lock

def test_lock_held_with_feedback_30ps_late():
    reference, feedback, out_t, out_v = loop_edges(30e-12)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO)
    assert held
    assert details["offsets"] == pytest.approx(np.full(20, 30e-12), abs=1e-18)
    assert details["max_abs_s"] == pytest.approx(30e-12, abs=1e-18)
    assert details["spread_s"] == pytest.approx(0.0, abs=1e-18)
    assert details["ref_hz"] == pytest.approx(50e6, rel=1e-9)
    assert details["freq_hz"] == pytest.approx(1e9, rel=1e-7)
    assert abs(details["ppm_error"]) < 0.1


def test_lock_held_with_feedback_30ps_early():
    reference, feedback, out_t, out_v = loop_edges(-30e-12)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO)
    assert held
    assert details["offsets"] == pytest.approx(np.full(20, -30e-12), abs=1e-18)


@pytest.mark.parametrize("offset", [200e-12, -200e-12])
def test_lock_not_held_outside_window(offset):
    reference, feedback, out_t, out_v = loop_edges(offset)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO)
    assert not held
    assert details["max_abs_s"] == pytest.approx(200e-12, abs=1e-18)


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_lock_not_held_with_output_off_frequency(ppm):
    reference, feedback, out_t, out_v = loop_edges(30e-12, out_ppm=ppm)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO)
    assert not held
    assert details["ppm_error"] == pytest.approx(ppm, abs=1.0)


def test_lock_judged_against_ratio():
    reference, feedback, out_t, out_v = loop_edges(30e-12)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO - 1)
    assert not held
    assert details["ppm_error"] == pytest.approx((20 / 19 - 1) * 1e6, rel=1e-6)


def test_lock_not_held_when_offsets_drift():
    reference, feedback, out_t, out_v = loop_edges(0.0)
    feedback = feedback + np.arange(reference.size) * 1e-12
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO)
    assert not held
    assert details["spread_s"] == pytest.approx(19e-12, abs=1e-18)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO, spread=20e-12)
    assert held


def test_lock_judged_on_last_cycles_only():
    reference, feedback, out_t, out_v = loop_edges(30e-12)

    # Settle after a large early error
    settling = feedback.copy()
    settling[:5] += 2e-9
    held, details = lock_held(reference, settling, out_t, out_v, 0.6, RATIO)
    assert held
    assert details["max_abs_s"] == pytest.approx(30e-12, abs=1e-18)

    # Lose lock after settling
    losing = feedback.copy()
    losing[-1] += 2e-9
    held, details = lock_held(reference, losing, out_t, out_v, 0.6, RATIO)
    assert not held
    assert details["max_abs_s"] == pytest.approx(2.03e-9, abs=1e-18)


def test_lock_counts_the_cycles_asked_for():
    reference, feedback, out_t, out_v = loop_edges(30e-12, count=12)
    held, details = lock_held(reference, feedback, out_t, out_v, 0.6, RATIO, cycles=10)
    assert held
    assert details["offsets"].size == 10
    with pytest.raises(MeasureError):
        lock_held(reference, feedback, out_t, out_v, 0.6, RATIO, cycles=13)
    with pytest.raises(MeasureError):
        lock_held(reference, feedback, out_t, out_v, 0.6, RATIO, cycles=1)


def test_lock_not_held_with_one_feedback_edge_missing():
    reference, feedback, out_t, out_v = loop_edges(30e-12)
    held, details = lock_held(reference, np.delete(feedback, 15), out_t, out_v, 0.6, RATIO)
    assert not held
    assert not details["paired"]
    assert details["fb_count"] == 19
    assert details["ppm_error"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("offset", [2e-9, -2e-9])
def test_lock_not_held_with_one_extra_feedback_edge(offset):
    reference, feedback, out_t, out_v = loop_edges(30e-12)
    extra = np.sort(np.r_[feedback, feedback[12] + offset])
    held, details = lock_held(reference, extra, out_t, out_v, 0.6, RATIO)
    assert not held
    assert details["fb_count"] == 21
    assert details["max_abs_s"] == pytest.approx(30e-12, abs=1e-18)


def test_lock_not_held_with_one_missing_and_one_extra():
    reference, feedback, out_t, out_v = loop_edges(30e-12)

    # Keep the count at 20 while one reference edge has no feedback edge of its own
    shifted = np.sort(np.r_[np.delete(feedback, 10), feedback[14] + REF_PERIOD / 3])
    held, details = lock_held(reference, shifted, out_t, out_v, 0.6, RATIO)
    assert details["fb_count"] == 20
    assert not details["paired"]
    assert not held


def test_lock_judges_only_edges_the_record_covers():
    reference, feedback, out_t, out_v = loop_edges(30e-12)

    # A reference edge past the record's end has no room for its feedback edge
    late = np.r_[reference, out_t[-1] - 1e-9]
    held, details = lock_held(late, feedback, out_t, out_v, 0.6, RATIO)
    assert held
    assert details["fb_count"] == 20


@pytest.mark.parametrize("order", [1, -1])
def test_lock_worst_offset_in_either_order(order):
    reference, feedback, out_t, out_v = loop_edges(0.0)
    offsets = np.zeros(reference.size)
    offsets[-20:] = np.linspace(-40e-12, 100e-12, 20)[::order]
    held, details = lock_held(reference, feedback + offsets, out_t, out_v, 0.6, RATIO, spread=200e-12)
    assert held
    assert details["max_abs_s"] == pytest.approx(100e-12, abs=1e-18)
    assert details["spread_s"] == pytest.approx(140e-12, abs=1e-18)
    held, details = lock_held(reference, feedback - offsets, out_t, out_v, 0.6, RATIO, spread=200e-12,
                              window=90e-12)
    assert not held
    assert details["max_abs_s"] == pytest.approx(100e-12, abs=1e-18)


def test_lock_raises_on_short_run():
    reference, feedback, out_t, out_v = loop_edges(30e-12, count=19)
    with pytest.raises(MeasureError):
        lock_held(reference, feedback, out_t, out_v, 0.6, RATIO)
    reference, feedback, out_t, out_v = loop_edges(30e-12)
    with pytest.raises(MeasureError):
        lock_held(reference, feedback[:19], out_t, out_v, 0.6, RATIO)
    with pytest.raises(MeasureError):
        lock_held(reference, feedback, out_t[:1000], out_v[:1000], 0.6, RATIO)
    with pytest.raises(MeasureError):
        lock_held(reference, feedback, out_t, out_v, 0.6, 0)


# Static phase

def test_static_phase_is_magnitude_of_mean():
    assert static_phase_s([30e-12, 50e-12]) == pytest.approx(40e-12, abs=1e-18)
    assert static_phase_s([-30e-12, -50e-12]) == pytest.approx(40e-12, abs=1e-18)
    assert static_phase_s([-30e-12, 50e-12]) == pytest.approx(10e-12, abs=1e-18)


@pytest.mark.parametrize("offsets", [[], [np.nan, 1e-12], [[1e-12]]])
def test_static_phase_rejects_garbled(offsets):
    with pytest.raises(MeasureError):
        static_phase_s(offsets)


# Supply power

def test_power_of_two_supplies():
    t = np.linspace(0.0, 10e-9, 11)
    currents = {"vdd": np.full(t.size, -1e-3), "vdda": -(1e-3 + 1e-3 * t / 10e-9)}
    volts = {"vdd": 1.2, "vdda": 1.0}
    assert supply_power_w(t, currents, volts, 0.0, 10e-9) == pytest.approx(1.2e-3 + 1.5e-3, rel=1e-12)
    assert supply_power_w(t, currents, volts, 2.5e-9, 6.5e-9) == pytest.approx(1.2e-3 + 1.45e-3, rel=1e-12)


def test_power_integrates_a_pulse():
    t = np.array([0.0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 10e-9])
    current = -np.array([0.0, 0.0, 10e-3, 10e-3, 0.0, 0.0])
    energy = 10e-3 * (1.9e-9 + 0.1e-9)
    assert supply_power_w(t, {"vdd": current}, {"vdd": 1.2}, 0.0, 10e-9) == pytest.approx(1.2 * energy / 10e-9)


def test_power_rejects_absorbing_supplies():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": np.full(t.size, 1e-3)}, {"vdd": 1.2}, 0.0, 10e-9)


def test_power_rejects_missing_or_garbled():
    t = np.linspace(0.0, 10e-9, 11)
    current = np.full(t.size, -1e-3)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": current}, {"vdda": 1.2}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": current, "vdda": current}, {"vdd": 1.2}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t, {}, {}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": current[:-1]}, {"vdd": 1.2}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": np.r_[current[:-1], np.nan]}, {"vdd": 1.2}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": current}, {"vdd": np.nan}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t, {"vdd": current}, {"vdd": 1.2}, 0.0, 20e-9)
    with pytest.raises(MeasureError):
        supply_power_w(t[::-1], {"vdd": current}, {"vdd": 1.2}, 0.0, 10e-9)
