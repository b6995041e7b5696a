"""Loop model tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from model.loop import (JOHNSON_CODES, Controls, Loop, ModelError, Segment, johnson_next, johnson_recovery,
                        locked_controls, phase_step)
from model.tables import Tables
from test_model_tables import synthetic, synthetic_frequency

REF = 20e-9
R, C1, C2 = 15e3, 40e-12, 1.2e-12


def integrate(v2, v1, current, duration, tap=None, tap_ohm=3.5e3, steps=20000):
    """Fourth-order Runge-Kutta on the filter's two nodes, as a reference for the exact segment."""
    def slope(state):
        a, b = state
        into_c1 = (a - b) / R + ((tap - b) / tap_ohm if tap is not None else 0.0)
        return np.array([(current - (a - b) / R) / C2, into_c1 / C1])
    state = np.array([v2, v1])
    h = duration / steps
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(state + h / 2 * k1)
        k3 = slope(state + h / 2 * k2)
        k4 = slope(state + h * k3)
        state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


def free_running(band=11, vctrl=0.575, **changes):
    tables = Tables.from_dict(synthetic(**changes))
    loop = Loop(tables)
    hold = Controls(bias_en=1, preset=1, preset_sel=1, band=band, ring_en=0)
    t = 0.0
    for _ in range(3):
        loop.step(hold, t)
        t += REF
    loop.segment = Segment(t, vctrl, vctrl, 0.0, R, C1, C2)
    return tables, loop, replace(hold, preset=0, ring_en=1), t


# Filter

@pytest.mark.parametrize("current", [40e-6, -25e-6])
def test_segment_matches_a_fine_integration(current):
    print(f"filter segment at {current * 1e6:.0f} uA")
    segment = Segment(0.0, 0.60, 0.55, current, R, C1, C2)
    v2, v1 = integrate(0.60, 0.55, current, 3e-9)
    assert segment.vctrl(3e-9) == pytest.approx(v2, abs=1e-7)
    assert segment.vc1(3e-9) == pytest.approx(v1, abs=1e-7)


def test_segment_keeps_charge_and_settles_to_the_resistor_drop():
    current = 30e-6
    segment = Segment(0.0, 0.5, 0.5, current, R, C1, C2)
    late = 2e-6
    charge = C1 * segment.vc1(late) + C2 * segment.vctrl(late) - (C1 + C2) * 0.5
    assert charge == pytest.approx(current * late, rel=1e-9)
    assert segment.vctrl(late) - segment.vc1(late) == pytest.approx(current * R * C1 / (C1 + C2), rel=1e-6)


def test_preset_segment_matches_a_fine_integration_and_reaches_the_tap():
    segment = Segment(0.0, 0.30, 0.20, 0.0, R, C1, C2, tap=0.575, tap_ohm=3.5e3)
    v2, v1 = integrate(0.30, 0.20, 0.0, 40e-9, tap=0.575)
    assert segment.vctrl(40e-9) == pytest.approx(v2, abs=1e-7)
    assert segment.vc1(40e-9) == pytest.approx(v1, abs=1e-7)
    assert segment.vctrl(5e-6) == pytest.approx(0.575, abs=1e-9)


# Prescaler

def test_johnson_count_runs_its_eight_states_in_order():
    code = 0
    seen = []
    for _ in range(8):
        seen.append(code)
        code = johnson_next(code)
    assert seen == list(JOHNSON_CODES)
    assert code == 0


def test_every_start_state_joins_within_five_cycles():
    counts = [johnson_recovery(code) for code in range(16)]
    print("recovery cycles", counts)
    assert max(counts) <= 5
    assert counts[0b0010] == 4
    assert all(counts[code] == 0 for code in JOHNSON_CODES)


def test_div8_is_an_eighth_of_the_ring():
    tables, loop, run, t = free_running()
    cycles = [loop.step(run, t + k * REF) for k in range(20)]
    rises = [time for cycle in cycles for time in cycle.div8_rises]
    ring = [time for cycle in cycles for time in cycle.ring_rises]
    assert np.diff(rises)[2:] == pytest.approx(8 / synthetic_frequency(11, 0.575), rel=1e-6)
    codes = [code for cycle in cycles for _, code in cycle.johnson]
    assert len(codes) == len([time for time in ring if time + 2e-10 < cycles[-1].t1])
    assert set(codes[8:]) == set(JOHNSON_CODES)


# Ring

def test_ring_runs_at_the_table_frequency():
    tables, loop, run, t = free_running(band=11, vctrl=0.625)
    cycles = [loop.step(run, t + k * REF) for k in range(4)]
    expected = synthetic_frequency(11, 0.625)
    assert cycles[-1].clk_out_hz == pytest.approx(expected, rel=1e-5)
    edges = cycles[-1].ring_rises
    assert np.diff(edges) == pytest.approx(1 / expected, rel=1e-5)

    # First rise a whole period after ring_en
    assert cycles[0].ring_rises[0] - t == pytest.approx(1 / expected, rel=1e-5)


def test_ring_follows_temperature_and_supply():
    tables, loop, run, t = free_running(band=6, supply_pushing_per_v=0.4)
    loop.set_temp(-40.0)
    loop.set_vdd(1.26)
    cycles = [loop.step(run, t + k * REF) for k in range(3)]
    assert cycles[-1].clk_out_hz == pytest.approx(synthetic_frequency(6, 0.575, 1.03) * (1 + 0.4 * 0.06), rel=1e-5)


@pytest.mark.parametrize("step, pushing", [(0.06, 0.20), (-0.06, 0.15)])
def test_supply_step_jumps_by_its_own_pushing_and_settles_to_the_dc_rate(step, pushing):
    settle = 2e-6
    steps = {"up_per_v": 0.20, "down_per_v": 0.15, "settle_s": settle}
    tables, loop, run, t = free_running(band=6, supply_pushing_per_v=0.05, supply_step=steps)
    for k in range(3):
        loop.step(run, t + k * REF)
    t += 3 * REF
    before = loop._frequency(loop.t)
    loop.set_vdd(tables.vdd + step)
    loop.step(run, t)
    start = loop.supply_excess[-1][0]
    assert loop._frequency(start + 1e-12) / before == pytest.approx(1 + pushing * step, rel=1e-6)
    assert loop._frequency(start + settle) / before == pytest.approx(
        1 + 0.05 * step + (pushing - 0.05) * step * math.exp(-1), rel=1e-3)
    assert loop._frequency(start + 20 * settle) / before == pytest.approx(1 + 0.05 * step, rel=1e-6)


def test_supply_step_without_its_table_pushes_at_the_dc_rate():
    tables, loop, run, t = free_running(band=6, supply_pushing_per_v=0.05)
    for k in range(3):
        loop.step(run, t + k * REF)
    before = loop._frequency(loop.t)
    loop.set_vdd(tables.vdd + 0.06)
    loop.step(run, t + 3 * REF)
    assert loop.supply_excess == []
    assert loop._frequency(loop.t) / before == pytest.approx(1 + 0.05 * 0.06, rel=1e-6)


def test_no_ring_edges_while_ring_en_is_low():
    tables, loop, run, t = free_running()
    cycle = loop.step(replace(run, ring_en=0), t)
    assert cycle.ring_rises == [] and cycle.clk_out_hz == 0.0


# Divider

def test_first_fb_edge_comes_fifteen_input_cycles_after_release():
    tables, loop, run, t = free_running(band=11)
    cycles = [loop.step(run, t + k * REF) for k in range(2)]
    t = cycles[-1].t1
    released = replace(run, mmd_rst=0, n_sel=3)
    cycles = [loop.step(released, t + k * REF) for k in range(6)]
    ring = [time for cycle in cycles for time in cycle.ring_rises]
    fb = [time for cycle in cycles for time in cycle.fb_rises]
    taps = [time + 1e-10 for time in ring if time + 1e-10 >= t]
    assert fb[0] == pytest.approx(taps[14] + 2e-10, abs=1e-15)
    assert np.diff(fb) == pytest.approx(19 / synthetic_frequency(11, 0.575), rel=1e-5)
    falls = [time for cycle in cycles for time in cycle.fb_falls]
    assert np.array(falls[:3]) - np.array(fb[:3]) == pytest.approx(2e-9, abs=1e-15)


def test_no_fb_edge_while_mmd_rst_is_high():
    tables, loop, run, t = free_running()
    cycles = [loop.step(run, t + k * REF) for k in range(5)]
    assert all(not cycle.fb_rises for cycle in cycles)


# Detector and pump

def lock_voltage(tables, band, target):
    """Control voltage at which a band's interpolated table runs at target."""
    low, high = tables.ring_vctrl[0], tables.ring_vctrl[-1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if tables.frequency(band, middle) > target else (low, middle)
    return (low + high) / 2


def locked(band=11, trim=16, n=18, vctrl=None, **changes):
    tables = Tables.from_dict(synthetic(**changes))
    if vctrl is None:
        vctrl = lock_voltage(tables, band, n * 50e6)
    loop = Loop(tables)
    controls = locked_controls(band, trim, n)
    t = 10 * REF
    loop.start_locked(controls, vctrl, t)
    return tables, loop, controls, t, vctrl


def charge(loop, time):
    return C1 * loop.segment.vc1(time) + C2 * loop.segment.vctrl(time)


def test_locked_start_gives_zero_phase_error():
    tables, loop, controls, t, vctrl = locked()
    cycles = [loop.step(controls, t + k * REF) for k in range(5)]
    assert [abs(cycle.phase_error_s) for cycle in cycles] == pytest.approx([0.0] * 5, abs=1e-13)
    assert cycles[-1].clk_out_hz == pytest.approx(900e6, rel=1e-6)


@pytest.mark.parametrize("offset", [1.5e-9, -1.5e-9])
def test_one_cycle_moves_the_charge_the_detector_asks_for(offset):
    print(f"fb {'late' if offset > 0 else 'early'} by {abs(offset) * 1e9} ns")
    data = synthetic()
    codes = data["pump"]["codes"]
    slower = [[2.5e-6 * code * 1.1 for _ in data["pump"]["vctrl"]] for code in codes]
    tables, loop, controls, t, vctrl = locked(pump__i_slower_a=slower)
    before = charge(loop, loop.t)

    # Move the reference so that fb lands offset after it
    first = loop.step(controls, t, period=REF - offset)
    cycle = loop.step(controls, first.t1)
    after = charge(loop, loop.t)
    
    # The reset pulses' mismatch on the previous edge moves fb by a few ps
    assert cycle.phase_error_s == pytest.approx(offset, abs=1e-11)
    faster = 40e-6 * ((offset if offset > 0 else 0.0) + 2e-10)
    slow = 44e-6 * ((-offset if offset < 0 else 0.0) + 2e-10)
    assert after - before == pytest.approx(slow - faster, rel=0.02)


@pytest.mark.parametrize("offset", [1.5e-9, -1.5e-9])
def test_reset_width_pulse_loses_its_table_width(offset):
    print(f"fb {'late' if offset > 0 else 'early'} by {abs(offset) * 1e9} ns with short pulses losing charge")
    moved = []
    for lost in (0.0, 5e-11, -5e-11):
        tables, loop, controls, t, vctrl = locked(pfd__short_faster_s=lost, pfd__short_slower_s=lost / 2)
        first = loop.step(controls, t, period=REF - offset)
        before = charge(loop, first.t1)
        loop.step(controls, first.t1)
        moved.append(charge(loop, loop.t) - before)

    # fb early leaves the faster side with the reset pulse, fb late the slower side
    expected = 40e-6 * 5e-11 if offset < 0 else -40e-6 * 2.5e-11
    assert moved[1] - moved[0] == pytest.approx(expected, rel=0.02)
    assert moved[2] - moved[0] == pytest.approx(-expected, rel=0.02)


def test_late_fb_speeds_the_ring_up():
    tables, loop, controls, t, vctrl = locked()
    loop.step(controls, t)
    loop.kick_phase(1e-9)
    cycles = [loop.step(controls, t + k * REF) for k in range(1, 4)]

    # The fb edge due at the next reference is already on its way, so the kick shows one edge later
    assert cycles[0].phase_error_s == pytest.approx(0.0, abs=2e-12)
    assert cycles[1].phase_error_s == pytest.approx(1e-9, abs=2e-12)
    assert cycles[1].vctrl < vctrl
    assert cycles[2].clk_out_hz > 900e6


def test_leak_moves_vctrl_with_its_sign():
    leak = [1e-9] * 7
    tables, loop, controls, t, vctrl = locked(pump__leak_a=leak)
    idle = replace(controls, pump_en=1)
    loop.step(idle, t)
    first = charge(loop, loop.t)
    loop.step(idle, t + REF)
    assert charge(loop, loop.t) > first


# Phase window

@pytest.mark.parametrize("offset, err1, err2", [
    (0.5e-9, 0, 0), (1.5e-9, 1, 0), (2.5e-9, 1, 1),
    (-0.5e-9, 0, 0), (-1.5e-9, 1, 0), (-2.5e-9, 1, 1),
])
def test_phase_window_flags(offset, err1, err2):
    phwin = {"err1_late_s": 1.0e-9, "err1_early_s": 1.2e-9, "err2_late_s": 2.0e-9, "err2_early_s": 2.2e-9}
    tables, loop, controls, t, vctrl = locked(phwin=phwin)
    idle = replace(controls, pump_en=0)
    first = loop.step(idle, t, period=REF - offset)
    cycle = loop.step(idle, first.t1)
    cycle2 = loop.step(idle, cycle.t1)
    levels = [level for _, level in first.err1 + cycle.err1 + cycle2.err1]
    assert (levels[-1] if levels else 0) == err1
    levels = [level for _, level in first.err2 + cycle.err2 + cycle2.err2]
    assert (levels[-1] if levels else 0) == err2


def test_phase_window_threshold_is_read_per_side():
    phwin = {"err1_late_s": 1.0e-9, "err1_early_s": 1.6e-9, "err2_late_s": 2.0e-9, "err2_early_s": 2.2e-9}
    for offset, expected in ((1.3e-9, 1), (-1.3e-9, 0)):
        tables, loop, controls, t, vctrl = locked(phwin=phwin)
        idle = replace(controls, pump_en=0)
        first = loop.step(idle, t, period=REF - offset)
        cycle = loop.step(idle, first.t1)
        cycle2 = loop.step(idle, cycle.t1)
        levels = [level for _, level in first.err1 + cycle.err1 + cycle2.err1]
        assert (levels[-1] if levels else 0) == expected


# Comparators

def test_comparators_sample_vc1_at_the_reference_edge():
    tables = Tables.from_dict(synthetic())
    loop = Loop(tables)
    t = 0.0
    for sel, high, low in ((2, 1, 0), (0, 0, 1), (1, 0, 0)):
        controls = Controls(bias_en=1, preset=1, preset_sel=sel)
        for _ in range(60):
            cycle = loop.step(controls, t)
            t += REF
        assert (cycle.vc_high, cycle.vc_low) == (high, low)


# Closed loop

def test_loop_locks_from_the_preset():
    tables = Tables.from_dict(synthetic())
    loop = Loop(tables)
    t = 0.0
    controls = Controls(bias_en=1, preset=1, preset_sel=1, band=11, trim=16, n_sel=2)
    for _ in range(40):
        loop.step(controls, t)
        t += REF
    controls = replace(controls, ring_en=1)
    loop.step(controls, t)
    t += REF
    controls = replace(controls, preset=0, mmd_rst=0, pump_en=1)
    for _ in range(300):
        cycle = loop.step(controls, t)
        t += REF
    print(f"locked at {cycle.vctrl:.4f} V, {cycle.phase_error_s * 1e12:.3f} ps")
    assert cycle.clk_out_hz == pytest.approx(900e6, rel=1e-6)
    assert abs(cycle.phase_error_s) < 1e-12
    assert cycle.err1 == [] and cycle.err2 == []


def test_phase_step_starts_with_fb_early_and_corrects_it():
    tables = Tables.from_dict(synthetic())
    vctrl = lock_voltage(tables, 11, 900e6)
    errors = phase_step(tables, 11, 16, 18, vctrl, settle_cycles=20, cycles=40)
    print("phase error, ps:", [round(error * 1e12) for error in errors[:12]])
    assert errors[0] == pytest.approx(-2e-9, abs=5e-12)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 0.2e-9


# Bad input

@pytest.mark.parametrize("change", [{"trim": 64}, {"band": 32}, {"preset_sel": 4}, {"n_sel": 16}])
def test_out_of_range_controls_fail(change):
    tables, loop, run, t = free_running()
    with pytest.raises(ModelError):
        loop.step(replace(run, **change), t)


def test_reference_edge_in_the_past_fails():
    tables, loop, run, t = free_running()
    loop.step(run, t)
    with pytest.raises(ModelError):
        loop.step(run, t + REF / 2)


# Kicks and jitter

def test_backward_kick_delays_the_next_edges_without_repeating_one():
    tables, loop, run, t = free_running(band=11, vctrl=0.625)
    loop.step(run, t)
    before = loop.step(run, t + REF).ring_rises
    loop.kick_phase(0.3e-9)
    after = loop.step(run, t + 2 * REF).ring_rises
    period = 1 / synthetic_frequency(11, 0.625)
    assert after[0] - before[-1] == pytest.approx(period + 0.3e-9, rel=1e-5)
    assert np.diff(after) == pytest.approx(period, rel=1e-5)


def test_forward_kick_past_an_edge_fires_it_at_once():
    tables, loop, run, t = free_running(band=11, vctrl=0.625)
    loop.step(run, t)
    loop.step(run, t + REF)
    loop.kick_phase(-2e-9)
    cycle = loop.step(run, t + 2 * REF)
    assert cycle.ring_rises[0] == pytest.approx(t + 2 * REF, abs=1e-15)


def test_period_jitter_repeats_with_its_seed():
    def edges(seed):
        tables = Tables.from_dict(synthetic())
        loop = Loop(tables, seed=seed, period_jitter_s=1e-12)
        run = Controls(bias_en=1, ring_en=1, band=11)
        return [time for k in range(3) for time in loop.step(run, k * REF).ring_rises]
    first, again, other = edges(3), edges(3), edges(4)
    assert first == again
    assert first != other
    spread = np.std(np.diff(first))
    assert 0.5e-12 < spread < 2e-12


def test_preset_settles_through_the_tap_resistance():
    tables = Tables.from_dict(synthetic())
    loop = Loop(tables, tap_ohm=3.5e3)
    controls = Controls(bias_en=1, preset=1, preset_sel=2)
    tau = 3.5e3 * (40e-12 + 1.2e-12)
    cycles = [loop.step(controls, k * REF) for k in range(5)]
    assert cycles[-1].vc1 == pytest.approx(0.75 * (1 - math.exp(-5 * REF / tau)), rel=0.01)


# Small steps against the linear sampled loop

def linear_errors(tables, band, trim, n, vctrl, step, cycles):
    """Phase error per reference edge of the linear loop: one charge impulse a cycle, exact filter between."""
    from model.response import kvco_hz_per_v
    slope = -kvco_hz_per_v(tables, band, vctrl)
    f0 = n * 50e6
    icp = tables.i_faster(trim, vctrl)
    v2, v1 = vctrl, vctrl
    error = step
    errors = []
    times = np.linspace(0.0, REF, 401)
    for _ in range(cycles):
        errors.append(error)
        v2 -= icp * error / C2
        segment = Segment(0.0, v2, v1, 0.0, R, C1, C2)
        deviation = np.array([segment.vctrl(time) for time in times]) - vctrl
        error -= np.trapezoid(slope * deviation, times) / f0
        v2, v1 = segment.vctrl(REF), segment.vc1(REF)
    return np.array(errors)


@pytest.mark.parametrize("step", [50e-12, -50e-12])
def test_small_step_follows_the_linear_sampled_loop(step):
    tables = Tables.from_dict(synthetic())
    vctrl = lock_voltage(tables, 11, 900e6)
    model = np.array(phase_step(tables, 11, 16, 18, vctrl, step_s=step, settle_cycles=5, cycles=80))
    linear = linear_errors(tables, 11, 16, 18, vctrl, step, 80)
    worst = np.max(np.abs(model - linear)) / abs(step)
    print(f"largest difference from the linear loop: {worst * 100:.2f}% of the step")
    assert worst < 0.03
    assert np.max(np.abs(model)) > 0.1 * abs(step)
