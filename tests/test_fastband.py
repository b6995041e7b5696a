"""Fastest band judging tests"""

import numpy as np
import pytest

from havring import fastband, measure

VDD = 1.2
PERIOD = 0.5e-9


def square(t, period, delay=0.0, duty=0.5, low=0.0, high=VDD, edge=20e-12):
    """A trapezoid clock with its rising edges at delay plus whole periods."""
    phase = np.mod(t - delay, period)
    wave = np.where(phase < duty * period, high, low).astype(float)
    rising = phase < edge
    wave[rising] = low + (high - low) * phase[rising] / edge
    falling = (phase >= duty * period) & (phase < duty * period + edge)
    wave[falling] = high - (high - low) * (phase[falling] - duty * period) / edge
    return wave


def pulses(t, edges, width, edge=20e-12):
    """High pulses of the given width starting at each of edges."""
    wave = np.zeros_like(t)
    for start in edges:
        wave = np.maximum(wave, np.clip((t - start) / edge, 0, 1) * np.clip((start + width - t) / edge + 1, 0, 1))
    return VDD * wave


def johnson(t, clock_rises, delay=80e-12, start=0):
    """The four phases of a Johnson count stepped 80 ps after each clock rise."""
    order = [0, 1, 3, 7, 15, 14, 12, 8]
    steps = np.searchsorted(clock_rises + delay, t)
    states = np.array(order)[(start + steps) % 8]
    return [VDD * ((states >> bit) & 1).astype(float) for bit in range(4)]


def synthetic_run(ratio_error=None):
    """Ideal waveforms of a run at one control voltage, with an optional miscount at one ratio."""
    plan = fastband.Plan([0.4], [PERIOD], start=20e-9)
    t = np.arange(0, plan.stop + 1e-9, 5e-12)
    ring = square(t, PERIOD, delay=0.1e-9, low=0.0, high=0.8)
    ring_rises = 0.1e-9 + PERIOD * np.arange(int(plan.stop / PERIOD) + 2)
    tap_rises = ring_rises + 60e-12
    fb_edges = []
    for window in plan.windows:
        ratio = window["ratio"]
        step = ratio + 1 if ratio_error == ratio else ratio
        first = tap_rises[np.searchsorted(tap_rises, window["release"]) + ratio] + 150e-12
        fb_edges += list(first + PERIOD * step * np.arange(fastband.PERIODS + 3))
        fb_edges = [edge for edge in fb_edges if edge < window["stop"] - PERIOD]
    phases = johnson(t, tap_rises)
    waves = {"ring": ring, "vring": np.full_like(t, 0.9), "mmd_tap": square(t, PERIOD, delay=0.16e-9),
             "mon_tap": square(t, PERIOD, delay=0.16e-9), "fb": pulses(t, fb_edges, 2 * PERIOD),
             "div8": phases[3], "clk_out": square(t, PERIOD, delay=0.3e-9)}
    waves |= {f"ph{bit}": phases[bit] for bit in range(4)}
    return plan, t, waves


# Division ratios

def test_division_ratios_count_whole_cycles():
    inputs = 1e-9 * np.arange(100)
    outputs = 0.3e-9 + 16e-9 * np.arange(4)
    assert fastband.division_ratios(inputs, outputs) == pytest.approx([16, 16, 16])


def test_division_ratios_follow_a_drifting_input():
    inputs = np.cumsum(np.linspace(1e-9, 1.1e-9, 200))
    outputs = inputs[[10, 30, 50]] + 0.2e-9
    assert fastband.division_ratios(inputs, outputs) == pytest.approx([20, 20], abs=0.01)


def test_division_ratios_refuse_edges_outside_the_input():
    with pytest.raises(measure.MeasureError, match="outside the input"):
        fastband.division_ratios(1e-9 * np.arange(10), [2e-9, 12e-9])


def test_divides_by_catches_a_miscount():
    inputs = 1e-9 * np.arange(100)
    ok, ratios = fastband.divides_by(inputs, 0.3e-9 + np.array([0, 17, 33, 49]) * 1e-9, 16, 3)
    assert not ok
    assert ratios == pytest.approx([17, 16, 16])
    ok, _ = fastband.divides_by(inputs, 0.3e-9 + np.array([0, 16, 32, 48, 70]) * 1e-9, 16, 3)
    assert ok


def test_divides_by_fails_on_too_few_edges():
    ok, ratios = fastband.divides_by(1e-9 * np.arange(100), [1.3e-9, 17.3e-9], 16, 3)
    assert not ok and ratios.size == 0


# Johnson count

def test_johnson_count_is_legal():
    order = [0, 1, 3, 7, 15, 14, 12, 8]
    assert fastband.johnson_legal(order * 3, least=16)
    assert fastband.johnson_legal(order[3:] + order, least=8)


@pytest.mark.parametrize("states", [[0, 1, 3, 7, 15, 14, 12, 8, 0, 1, 3, 7, 15, 14, 12, 8, 0, 2],
                                    [0, 1, 3, 7, 15, 14, 12, 8, 0, 1, 3, 15, 14, 12, 8, 0, 1],
                                    [5, 10, 4, 9, 2, 5, 10, 4, 9, 2, 5, 10, 4, 9, 2, 5, 10]])
def test_johnson_count_off_the_sequence_fails(states):
    assert not fastband.johnson_legal(states, least=16)


def test_johnson_count_too_short_fails():
    assert not fastband.johnson_legal([0, 1, 3], least=16)


def test_johnson_states_read_the_phases():
    t = np.arange(0, 10e-9, 5e-12)
    clocks = PERIOD * np.arange(1, 16)
    states = fastband.johnson_states(clocks - 15e-12, [(t, wave) for wave in johnson(t, clocks)], VDD / 2)
    assert list(states[:9]) == [0, 1, 3, 7, 15, 14, 12, 8, 0]


def test_johnson_states_refuse_times_outside_the_record():
    t = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(measure.MeasureError, match="outside its record"):
        fastband.johnson_states([3e-9], [(t, np.zeros_like(t))] * 4, VDD / 2)


# Clock output

def test_clock_follows_the_input():
    t = np.arange(0, 40e-9, 5e-12)
    inputs = PERIOD * np.arange(90)
    ok, duty, ratios = fastband.clock_follows(inputs, t, square(t, PERIOD, delay=0.2e-9), VDD, 5e-9, 35e-9, 32)
    assert ok
    assert duty == pytest.approx(50, abs=1)
    assert ratios == pytest.approx(np.ones(ratios.size), abs=0.01)


@pytest.mark.parametrize("wave", [
    lambda t: square(t, 2 * PERIOD, delay=0.2e-9),
    lambda t: square(t, PERIOD, delay=0.2e-9, duty=0.3),
    lambda t: square(t, PERIOD, delay=0.2e-9, low=0.3),
])
def test_clock_off_the_input_fails(wave):
    t = np.arange(0, 40e-9, 5e-12)
    ok, _, _ = fastband.clock_follows(PERIOD * np.arange(90), t, wave(t), VDD, 5e-9, 35e-9, 16)
    assert not ok


def test_clock_without_edges_fails():
    t = np.arange(0, 40e-9, 5e-12)
    ok, _, ratios = fastband.clock_follows(PERIOD * np.arange(90), t, np.full_like(t, VDD), VDD, 5e-9, 35e-9, 16)
    assert not ok and ratios.size == 0


# Run plan

def test_modulus_bits():
    assert fastband.sel_levels(16) == [0, 0, 0, 0]
    assert fastband.sel_levels(19) == [1, 1, 0, 0]
    assert fastband.sel_levels(20) == [0, 0, 1, 0]
    with pytest.raises(fastband.FastError):
        fastband.sel_levels(21)


def test_plan_changes_the_modulus_only_in_reset():
    plan = fastband.Plan([0.38, 0.40], [0.7e-9, 0.69e-9])
    assert [window["ratio"] for window in plan.windows] == list(fastband.RATIOS) * 2
    for window in plan.windows:
        assert window["reset"] < window["change"] < window["release"] < window["stop"]
        cycles = (window["stop"] - window["release"]) / (0.7e-9 if window["vctrl"] == 0.38 else 0.69e-9)
        assert cycles == pytest.approx((fastband.PERIODS + 1) * window["ratio"] + fastband.LEAD_CYCLES)
    second = plan.windows[len(fastband.RATIOS)]
    assert second["release"] - second["reset"] == pytest.approx(2.5e-9)
    for line in plan.sources(VDD):
        times = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()[::2]]
        assert np.all(np.diff(times) > 0), line


def test_bounds_take_the_next_measured_point_up():
    grid = {0.40: 0.58e-9, 0.47: 0.61e-9, 0.75: 0.73e-9}
    assert fastband.bounds(grid, [0.38, 0.42]) == pytest.approx([1.02 * 0.58e-9, 1.02 * 0.61e-9])
    with pytest.raises(fastband.FastError):
        fastband.bounds(grid, [0.80])


# Whole judgement on ideal waveforms

def test_ideal_run_passes():
    plan, t, waves = synthetic_run()
    lines = []
    found = fastband.judge({"vdd": VDD}, plan, t, waves, report=lines.append)
    print("\n".join(lines))
    assert found["mmd_ok"] and found["div8_ok"] and found["drv_ok"]
    assert found["points"][0.4]["f_hz"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert found["points"][0.4]["header_v"] == pytest.approx(VDD - 0.9)


def test_miscounting_divider_fails():
    plan, t, waves = synthetic_run(ratio_error=19)
    found = fastband.judge({"vdd": VDD}, plan, t, waves, report=lambda line: None)
    assert not found["mmd_ok"]
    assert [ok for _, ratio, ok in found["mmd"]] == [ratio != 19 for ratio in fastband.RATIOS]
    assert found["div8_ok"] and found["drv_ok"]


def test_stuck_prescaler_fails():
    plan, t, waves = synthetic_run()
    waves["ph2"] = np.zeros_like(t)
    found = fastband.judge({"vdd": VDD}, plan, t, waves, report=lambda line: None)
    assert not found["div8_ok"]


def test_stopped_ring_raises():
    plan, t, waves = synthetic_run()
    waves["ring"] = np.full_like(t, 0.4)
    with pytest.raises(fastband.FastError, match="not running"):
        fastband.judge({"vdd": VDD}, plan, t, waves, report=lambda line: None)
