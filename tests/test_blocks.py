"""Block table measurement tests"""

import numpy as np
import pytest

from havring.blocks import (BlockError, charge_delay, decision_edges, division_ratios, fit_filter, instance,
                            johnson_recovery, launch_delays, short_pulse_loss, subckt_ports, trip_point)

LEGAL = [0, 1, 3, 7, 15, 14, 12, 8]


def filter_impedance(r, c1, c2, g=0.0, freqs=np.logspace(4, 7.5, 36)):
    s = 2j * np.pi * freqs
    return freqs, 1 / (g + s * c2 + s * c1 / (1 + s * r * c1))


# Filter fit

def test_fit_recovers_the_planned_filter():
    freqs, z = filter_impedance(15e3, 40e-12, 1.2e-12, g=1e-7)
    r, c1, c2, misfit = fit_filter(freqs, z)
    assert r == pytest.approx(15e3, rel=1e-6)
    assert c1 == pytest.approx(40e-12, rel=1e-6)
    assert c2 == pytest.approx(1.2e-12, rel=1e-6)
    assert misfit < 1e-6


def test_fit_keeps_the_capacitors_apart():
    freqs, z = filter_impedance(30e3, 20e-12, 0.6e-12)
    r, c1, c2, _ = fit_filter(freqs, z)
    assert (r, c1, c2) == pytest.approx((30e3, 20e-12, 0.6e-12), rel=1e-6)
    freqs, z = filter_impedance(30e3, 0.6e-12, 20e-12)
    r, c1, c2, _ = fit_filter(freqs, z)
    assert (r, c1, c2) == pytest.approx((30e3, 0.6e-12, 20e-12), rel=1e-6)


def test_fit_reports_a_bad_model():
    freqs, z = filter_impedance(15e3, 40e-12, 1.2e-12)
    z = z * (1 + 0.1 * np.sin(np.arange(z.size)))
    assert fit_filter(freqs, z)[3] > 0.02


@pytest.mark.parametrize("change", ["short", "nan", "zero", "few"])
def test_fit_rejects_garbled(change):
    freqs, z = filter_impedance(15e3, 40e-12, 1.2e-12)
    if change == "short":
        z = z[:-1]
    elif change == "nan":
        z[3] = np.nan
    elif change == "zero":
        z[3] = 0
    else:
        freqs, z = freqs[:4], z[:4]
    with pytest.raises(BlockError):
        fit_filter(freqs, z)


# Prescaler recovery

def test_recovery_of_a_legal_start_is_zero():
    assert johnson_recovery((LEGAL * 4)[3:]) == 0


def test_recovery_counts_the_illegal_steps():
    assert johnson_recovery([5, 10, 4, 9] + LEGAL * 3) == 4
    assert johnson_recovery([5, 10] + LEGAL * 3) == 2


def test_recovery_finds_a_late_slip():
    codes = LEGAL * 2 + [2] + LEGAL * 2
    assert johnson_recovery(codes) == 17


@pytest.mark.parametrize("codes", [[0, 1, 3], LEGAL * 2 + [16], LEGAL * 2 + [5, 10] * 4, [5, 10] * 8])
def test_recovery_rejects_garbled_or_unsettled(codes):
    with pytest.raises(BlockError):
        johnson_recovery(codes)


# Divider ratio and delays

def test_ratio_of_an_even_divider():
    inputs = np.arange(100) * 1e-9
    outputs = inputs[[15, 35, 55]] + 0.15e-9
    assert division_ratios(inputs, outputs) == [20, 20]


@pytest.mark.parametrize("second", [34, 36])
def test_ratio_finds_a_wrong_interval_either_side(second):
    inputs = np.arange(100) * 1e-9
    outputs = inputs[[15, second, second + 20]] + 0.15e-9
    assert division_ratios(inputs, outputs) == [second - 15, 20]


def test_ratio_rejects_garbled():
    inputs = np.arange(100) * 1e-9
    with pytest.raises(BlockError):
        division_ratios(inputs[::-1], [20e-9, 40e-9])
    with pytest.raises(BlockError):
        division_ratios(inputs, [20e-9, 120e-9])
    with pytest.raises(BlockError):
        division_ratios(inputs, [20e-9])


def test_delay_from_the_launching_edge():
    inputs = np.arange(50) * 1e-9
    delays = launch_delays(inputs, [15.15e-9, 35.25e-9])
    assert delays == pytest.approx([0.15e-9, 0.25e-9], abs=1e-15)


def test_delay_rejects_an_output_before_every_input():
    with pytest.raises(BlockError):
        launch_delays(np.arange(1, 50) * 1e-9, [0.5e-9])


# Pump switching delay

def pump_step(size, at, spike=0.0):
    t = np.arange(0, 10e-9, 5e-12)
    i = 1e-9 + np.where(t >= 5e-9 + at, size, 0.0)

    # A spike of no net charge at the switching time
    i += np.where((t >= 5e-9 + at - 0.1e-9) & (t < 5e-9 + at), spike, 0.0)
    i -= np.where((t >= 5e-9 + at) & (t < 5e-9 + at + 0.1e-9), spike, 0.0)
    return t, i


@pytest.mark.parametrize("size", [40e-6, -38e-6])
def test_delay_of_a_clean_step_either_way(size):
    t, i = pump_step(size, 0.6e-9)
    assert charge_delay(t, i, 5e-9, 2.5e-9) == pytest.approx(0.6e-9, abs=6e-12)


def test_delay_ignores_a_spike_of_no_charge():
    t, i = pump_step(-38e-6, 0.45e-9, spike=60e-6)
    assert charge_delay(t, i, 5e-9, 2.5e-9) == pytest.approx(0.45e-9, abs=6e-12)


def test_delay_rejects_a_short_record_or_no_step():
    t, i = pump_step(40e-6, 0.6e-9)
    with pytest.raises(BlockError):
        charge_delay(t, i, 8e-9, 2.5e-9)
    with pytest.raises(BlockError):
        charge_delay(t, np.full_like(t, 1e-9), 5e-9, 2.5e-9)
    with pytest.raises(BlockError):
        charge_delay(t, i[:-1], 5e-9, 2.5e-9)


# Comparator trip point

def test_trip_on_a_rising_ramp():
    levels = 0.65 + np.arange(60) * 1e-3
    decisions = (levels > 0.6805).astype(int)
    assert trip_point(levels, decisions) == pytest.approx(0.6805, abs=1e-9)


def test_trip_on_a_falling_ramp():
    levels = 0.50 - np.arange(60) * 1e-3
    decisions = (levels < 0.4695).astype(int)
    assert trip_point(levels, decisions) == pytest.approx(0.4695, abs=1e-9)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_decisions_follow_their_own_clock_edge(edge):
    t = np.arange(0, 200e-9, 0.1e-9)
    clock = np.where((t % 20e-9) < 10e-9, 1.2, 0.0)
    change = 100.3e-9 if edge == "rise" else 90.3e-9
    output = np.where(t >= change, 1.2, 0.0)
    edges = decision_edges(t, clock, output, 1.2)
    expected = np.arange(20e-9, 200e-9, 20e-9) if edge == "rise" else np.arange(10e-9, 200e-9, 20e-9)
    assert edges == pytest.approx(expected, abs=0.11e-9)


def test_decisions_need_an_output_change():
    t = np.arange(0, 200e-9, 0.1e-9)
    clock = np.where((t % 20e-9) < 10e-9, 1.2, 0.0)
    with pytest.raises(BlockError):
        decision_edges(t, clock, np.zeros_like(t), 1.2)


def test_trip_takes_the_middle_of_a_dither():
    levels = 0.640 + np.arange(10) * 1.5e-3
    decisions = [0, 0, 0, 1, 0, 1, 1, 1, 1, 1]
    assert trip_point(levels, decisions) == pytest.approx((0.6445 + 0.646) / 2, abs=1e-9)


@pytest.mark.parametrize("decisions", [[0] * 10, [1, 0, 0, 0, 1, 1, 1, 1, 1, 1], [0, 1, 1, 1, 1, 1, 1, 1, 0, 1],
                                       [0, 0, 2, 1, 1, 1, 1, 1, 1, 1], [0, 1]])
def test_trip_rejects_garbled(decisions):
    levels = 0.65 + np.arange(10) * 1e-3
    with pytest.raises(BlockError):
        trip_point(levels, decisions)


# Netlist ports

NETLIST = """* cells
.subckt lpf vctrl vc1 preset
+ preset_sel0 preset_sel1 vdda vssa
R1 vctrl vc1 15k
.ends lpf
.subckt cp out vdda vssa width=2u
.ends cp
"""


def test_ports_join_continuation_lines():
    assert subckt_ports(NETLIST, "lpf") == ["vctrl", "vc1", "preset", "preset_sel0", "preset_sel1", "vdda", "vssa"]
    assert subckt_ports(NETLIST, "cp") == ["out", "vdda", "vssa"]


def test_instance_joins_by_name_and_skips_unknown_ports():
    line = instance(NETLIST, "cp", "pump", {"vssa": "0", "out": "vctrl", "vdda": "vdda", "spare": "x"})
    assert line == "xpump vctrl vdda 0 cp"


def test_instance_rejects_an_unconnected_port_or_a_missing_cell():
    with pytest.raises(BlockError):
        instance(NETLIST, "cp", "pump", {"out": "vctrl", "vdda": "vdda"})
    with pytest.raises(BlockError):
        subckt_ports(NETLIST, "vwin")


# Phase window sweep

THRESHOLDS = {("err1", "late"): 0.988e-9, ("err2", "late"): 1.889e-9, ("err1", "early"): 0.731e-9,
              ("err2", "early"): 2.463e-9}


def sweep(monkeypatch, thresholds, steps):
    import havring.blocks as blocks
    cycles = []

    def run(env, name, offsets, pulse, vmid, options):
        cycles.append(len(offsets))
        flags = {}
        for label in ("err1", "err2"):
            flags[label] = np.array([int((offset >= 0 and offset > thresholds[(label, "late")]) or
                                         (offset <= 0 and -offset > thresholds[(label, "early")]))
                                     for offset in offsets])
        return flags

    monkeypatch.setattr(blocks, "netlist_text", lambda env: ".subckt phwin ref fb\n.ends\n")
    monkeypatch.setattr(blocks, "phase_window_run", run)
    monkeypatch.setattr(blocks, "PHWIN_STEPS", steps)
    found = blocks.phase_window({}, 2e-9, 0.575, lambda text: None)
    return found, cycles


def test_phase_window_sweep_lands_on_the_grid(monkeypatch):
    found, cycles = sweep(monkeypatch, THRESHOLDS, (900e-12, 300e-12, 100e-12, 25e-12))
    older, older_cycles = sweep(monkeypatch, THRESHOLDS, (500e-12, 100e-12, 25e-12))
    assert sum(cycles) == 39 and sum(older_cycles) == 47
    for (label, direction), threshold in THRESHOLDS.items():
        value = found[f"{label}_{direction}_s"]
        assert abs(value - threshold) <= 12.5e-12
        assert value == pytest.approx(older[f"{label}_{direction}_s"], abs=1e-15)


def test_phase_window_flag_high_at_coincident_edges_fails(monkeypatch):
    with pytest.raises(BlockError):
        sweep(monkeypatch, THRESHOLDS | {("err1", "late"): -1.0}, (900e-12, 300e-12, 100e-12, 25e-12))


# Short pump pulses

@pytest.mark.parametrize("error", [-5e-10, 5e-10])
def test_short_pulse_loss_recovers_a_planted_width(error):
    print(f"short pulse loss with fb {error * 1e12:+.0f} ps")
    i_faster, i_slower, reset, lost = 25e-6, 26e-6, 2.3e-10, 4e-11
    if error < 0:
        charge = i_slower * (reset - error) - i_faster * (reset - lost)
    else:
        charge = i_slower * (reset - lost) - i_faster * (reset + error)
    assert short_pulse_loss(charge, error, i_faster, i_slower, reset) == pytest.approx(lost, rel=1e-9)


def test_short_pulse_loss_is_zero_when_the_pulses_keep_their_width():
    print("short pulse loss of ideal pulses")
    charge = 25e-6 * 7e-10 - 25e-6 * 2e-10
    assert short_pulse_loss(charge, -5e-10, 25e-6, 25e-6, 2e-10) == pytest.approx(0.0, abs=1e-20)

