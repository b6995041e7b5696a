"""Jitter integration and loop transfer tests"""

import math

import numpy as np
import pytest

from model.jitter import (BAND_HZ, JitterError, Loop, edge_jitter_psd, estimate, integrate, resistor_psd,
                          rms_jitter_s, source_spectra)

GRID = np.logspace(3, 8, 51)
ICP, KVCO, N, R, C1, C2, FREF = 40e-6, 330e6, 20, 15e3, 40e-12, 1.2e-12, 50e6


def loop():
    return Loop(ICP, KVCO, N, R, C1, C2, FREF)


# Integration

def test_flat_spectrum_integrates_to_density_times_band():
    print("flat spectrum over 10 kHz to 25 MHz")
    area = integrate(GRID, np.full(GRID.size, 3e-12))
    assert area == pytest.approx(3e-12 * (25e6 - 1e4), rel=1e-9)


def test_inverse_square_spectrum_integrates_exactly():
    print("1/f^2 spectrum over 10 kHz to 25 MHz")
    a = 1e-3
    area = integrate(GRID, a / GRID ** 2)
    assert area == pytest.approx(a * (1 / 1e4 - 1 / 25e6), rel=1e-9)


def test_band_edges_are_honoured_between_grid_points():
    print("band edges off the grid")
    a = 1e-3
    area = integrate(GRID, a / GRID ** 2, band=(1.3e4, 2.2e7))
    assert area == pytest.approx(a * (1 / 1.3e4 - 1 / 2.2e7), rel=1e-9)

    # Density outside the band does not count
    spiky = a / GRID ** 2
    spiky[GRID > 3e7] = 1.0
    spiky[GRID < 9e3] = 1.0
    assert integrate(GRID, spiky) == pytest.approx(a * (1 / 1e4 - 1 / 25e6), rel=1e-9)


def test_a_spur_inside_the_band_adds_its_power_and_one_outside_does_not():
    print("spur inside and outside the band")
    floor = np.full(GRID.size, 1e-14)
    base = integrate(GRID, floor)
    assert integrate(GRID, floor, tones=[(1e6, 2e-6)]) == pytest.approx(base + 2e-6, rel=1e-12)
    assert integrate(GRID, floor, tones=[(50e6, 2e-6)]) == pytest.approx(base, rel=1e-12)
    assert integrate(GRID, floor, tones=[(5e3, 2e-6)]) == pytest.approx(base, rel=1e-12)


def test_rms_jitter_of_a_known_spectrum():
    print("jitter of a flat phase density at 1 GHz")
    density = 1e-14
    expected = math.sqrt(density * (25e6 - 1e4)) / (2 * math.pi * 1e9)
    assert rms_jitter_s(GRID, np.full(GRID.size, density), 1e9) == pytest.approx(expected, rel=1e-9)
    assert rms_jitter_s(GRID, np.full(GRID.size, density), 2e9) == pytest.approx(expected / 2, rel=1e-9)


@pytest.mark.parametrize("freq, psd", [
    (GRID[:10], np.ones(10)),
    (np.logspace(4.5, 8, 30), np.ones(30)),
    (GRID, np.ones(GRID.size - 1)),
    (GRID, np.where(GRID > 1e6, np.nan, 1.0)),
    (GRID, np.where(GRID > 1e6, -1.0, 1.0)),
    (GRID[::-1], np.ones(GRID.size)),
    (GRID, ["a"] * GRID.size),
])
def test_a_short_garbled_or_unordered_spectrum_raises(freq, psd):
    with pytest.raises(JitterError):
        integrate(freq, psd)


# Transfers

def test_ring_high_pass_rejects_inside_the_bandwidth_and_passes_outside():
    print("ring high-pass at 10 kHz and 20 MHz")
    high_pass = np.abs(loop().high_pass(np.array([1e4, 20e6])))
    assert high_pass[0] < 1e-3
    assert high_pass[1] == pytest.approx(1, abs=0.15)


def test_ring_high_pass_is_not_one_minus_the_low_pass():
    print("sampled high-pass against one minus the low-pass")
    freq = np.array([1e6, 5e6, 15e6])
    this = loop()
    high = this.high_pass(freq)
    low = this.reference(freq) / N
    assert not np.allclose(high, 1 - low, rtol=0.01)

    # The continuous loop does obey it
    direct = Loop(ICP, KVCO, N, R, C1, C2, FREF)._gains(freq)[0]
    assert np.allclose(1 / (1 + direct) + direct / (1 + direct), 1)


def test_ring_high_pass_inside_the_bandwidth_follows_one_over_the_gain():
    print("high-pass at 10 kHz against s^2 N (C1 + C2) / (Icp Kvco (1 + s R C1))")
    f = 1e4
    s = 2j * math.pi * f
    expected = abs(N * (C1 + C2) * s ** 2 / (ICP * KVCO * (1 + s * R * C1)))
    assert abs(loop().high_pass(np.array([f]))[0]) == pytest.approx(expected, rel=0.01)


def test_pump_transfer_is_2_pi_n_over_icp_inside_the_bandwidth():
    print("pump transfer at 10 kHz")
    low = abs(loop().pump(np.array([1e4]))[0])
    assert low == pytest.approx(2 * math.pi * N / ICP, rel=0.01)
    doubled = abs(Loop(2 * ICP, KVCO, N, R, C1, C2, FREF).pump(np.array([1e4]))[0])
    assert doubled == pytest.approx(low / 2, rel=0.01)


def test_pump_transfer_falls_outside_the_bandwidth():
    values = np.abs(loop().pump(np.array([1e4, 20e6])))
    assert values[1] < values[0] / 10


def test_resistor_path_through_the_capacitor_divider():
    print("filter resistor to vctrl")
    this = loop()
    low, pole = np.abs(this.resistor_to_control(np.array([1e3, 1 / (2 * math.pi * R * C1 * C2 / (C1 + C2))])))
    assert low == pytest.approx(C1 / (C1 + C2), rel=1e-6)
    assert pole == pytest.approx(C1 / (C1 + C2) / math.sqrt(2), rel=1e-6)


def test_resistor_to_output_phase_inside_the_bandwidth():
    print("resistor to output phase at 10 kHz against 4 pi^2 C1 N f / Icp")
    f = 1e4
    this = loop()
    value = abs(this.control(np.array([f]))[0] * this.resistor_to_control(np.array([f]))[0])
    assert value == pytest.approx(4 * math.pi ** 2 * C1 * N * f / ICP, rel=0.02)


def test_resistor_thermal_noise():
    assert resistor_psd(15e3, 27) == pytest.approx(4 * 1.380649e-23 * 300.15 * 15e3, rel=1e-12)


def test_edge_jitter_density_integrates_to_its_variance():
    print("white edge jitter over 0 to f_ref/2")
    freq = np.linspace(1, FREF / 2, 11)
    density = edge_jitter_psd(freq, 1e-12, FREF)
    assert density[0] * FREF / 2 == pytest.approx((2 * math.pi * FREF * 1e-12) ** 2, rel=1e-12)


@pytest.mark.parametrize("field", ["icp_a", "kvco_hz_per_v", "n", "r_ohm"])
@pytest.mark.parametrize("value", [0, -332e6, float("nan"), True])
def test_a_gain_or_current_that_is_not_positive_raises(field, value):
    values = dict(icp_a=ICP, kvco_hz_per_v=KVCO, n=N, r_ohm=R, c1_f=C1, c2_f=C2, f_ref_hz=FREF)
    values[field] = value
    with pytest.raises(JitterError):
        Loop(**values)


# Sum over sources

def noise_runs(ring_psd=1e-3 / GRID ** 2):
    ring = {"freq_hz": list(GRID), "phase_psd_rad2_per_hz": list(ring_psd), "header_hz_per_a": 1e9}
    loop_part = {"freq_hz": list(GRID), "header_current_psd_a2_per_hz": [1e-26] * GRID.size,
                 "pump_current_psd_a2_per_hz": [1e-24] * GRID.size, "pump_on_time_s": 200e-12,
                 "vctrl_open_psd_v2_per_hz": list(resistor_psd(R, 27) * (C1 / (C1 + C2)) ** 2
                                                  / (1 + (2 * math.pi * GRID * R * C1 * C2 / (C1 + C2)) ** 2)),
                 "divider_edge_jitter_s": 100e-15, "detector_edge_jitter_s": 100e-15}
    return {"ring": ring, "loop": loop_part}


def test_ring_source_goes_through_the_sampled_high_pass():
    print("ring source at 10 kHz against its density times |s^2 N (C1 + C2) / (Icp Kvco (1 + s R C1))|^2")
    this = loop()
    spectra, _ = source_spectra(this, GRID, noise_runs(), 27)
    ring = 1e-3 / GRID ** 2
    assert spectra["ring"] == pytest.approx(ring * np.abs(this.high_pass(GRID)) ** 2, rel=1e-12)
    s = 2j * math.pi * GRID[10]
    assert GRID[10] == pytest.approx(1e4)
    expected = ring[10] * abs(N * (C1 + C2) * s ** 2 / (ICP * KVCO * (1 + s * R * C1))) ** 2
    assert spectra["ring"][10] == pytest.approx(expected, rel=0.02)


def test_pump_source_is_weighted_by_its_on_time():
    print("pump source at 10 kHz against on-time x f_ref x density x (2 pi N / Icp)^2")
    this = loop()
    runs = noise_runs()
    spectra, _ = source_spectra(this, GRID, runs, 27)
    duty = 200e-12 * FREF
    assert spectra["pump"] == pytest.approx(duty * 1e-24 * np.abs(this.pump(GRID)) ** 2, rel=1e-12)
    assert spectra["pump"][10] == pytest.approx(duty * 1e-24 * (2 * math.pi * N / ICP) ** 2, rel=0.02)

    # Twice the on-time gives twice the density and the other sources stay put
    runs["loop"]["pump_on_time_s"] = 400e-12
    doubled, _ = source_spectra(this, GRID, runs, 27)
    assert doubled["pump"] == pytest.approx(2 * spectra["pump"], rel=1e-12)
    assert doubled["ring"] == pytest.approx(spectra["ring"], rel=1e-12)


@pytest.mark.parametrize("on_time", [0.0, -1e-12, 20e-9, 30e-9, float("nan"), "long", None])
def test_a_pump_on_time_outside_the_reference_period_raises(on_time):
    runs = noise_runs()
    runs["loop"]["pump_on_time_s"] = on_time
    with pytest.raises(JitterError):
        source_spectra(loop(), GRID, runs, 27)


def test_resistor_closed_form_goes_through_the_capacitor_divider():
    print("resistor closed form at 10 kHz against 4kTR (4 pi^2 C1 N f / Icp)^2")
    this = loop()
    _, resistor = source_spectra(this, GRID, noise_runs(), 27)
    through = np.abs(this.resistor_to_control(GRID) * this.control(GRID)) ** 2
    assert resistor == pytest.approx(resistor_psd(R, 27) * through, rel=1e-12)
    expected = resistor_psd(R, 27) * (4 * math.pi ** 2 * C1 * N * 1e4 / ICP) ** 2
    assert resistor[10] == pytest.approx(expected, rel=0.04)

    # Without C2 the divider passes the whole resistor noise
    bare = Loop(ICP, KVCO, N, R, C1, 1e-20, FREF)
    assert np.abs(bare.resistor_to_control(GRID)) == pytest.approx(np.ones(GRID.size), rel=1e-6)
    assert np.abs(this.resistor_to_control(GRID[:1]))[0] == pytest.approx(C1 / (C1 + C2), rel=1e-6)


def test_sum_of_sources_is_the_root_sum_square():
    print("total against the root sum of squares of the sources")
    found = estimate(loop(), GRID, noise_runs(), 27, 1e9)
    by_source = found["jitter_by_source_s"]
    assert found["jitter_s"] == pytest.approx(math.sqrt(sum(value ** 2 for value in by_source.values())), rel=1e-6)
    assert set(by_source) == {"ring", "header and bias", "pump", "filter and control node", "divider", "detector"}


def test_control_node_run_matches_the_resistor_closed_form():
    found = estimate(loop(), GRID, noise_runs(), 27, 1e9)
    assert np.allclose(found["sources"]["filter and control node"], found["resistor_closed_form"], rtol=1e-9)


def test_ring_jitter_doubles_with_four_times_its_density():
    single = estimate(loop(), GRID, noise_runs(), 27, 1e9)["jitter_by_source_s"]["ring"]
    quadruple = estimate(loop(), GRID, noise_runs(4e-3 / GRID ** 2), 27, 1e9)["jitter_by_source_s"]["ring"]
    assert quadruple == pytest.approx(2 * single, rel=1e-9)


def test_a_noise_run_on_another_grid_raises():
    runs = noise_runs()
    runs["loop"]["freq_hz"] = list(GRID * 1.01)
    with pytest.raises(JitterError):
        estimate(loop(), GRID, runs, 27, 1e9)


def test_a_missing_noise_figure_raises():
    runs = noise_runs()
    del runs["loop"]["pump_current_psd_a2_per_hz"]
    with pytest.raises(JitterError):
        estimate(loop(), GRID, runs, 27, 1e9)
    with pytest.raises(JitterError):
        estimate(loop(), GRID, {"ring": noise_runs()["ring"]}, 27, 1e9)


def test_band_is_the_specification_s():
    assert BAND_HZ == (1e4, 25e6)


# Ring by device group

def test_ring_groups_give_their_own_jitter():
    print("a ring in two groups, one three times the other's density")
    runs = noise_runs()
    whole = np.asarray(runs["ring"]["phase_psd_rad2_per_hz"])
    runs["ring"]["groups"] = {"stage_pmos": {"phase_psd_rad2_per_hz": list(0.75 * whole)},
                              "stage_nmos": {"phase_psd_rad2_per_hz": list(0.25 * whole)}}
    runs["ring"]["lumped_phase_psd_rad2_per_hz"] = list(0.5 * whole)
    found = estimate(loop(), GRID, runs, 27, 1e9)
    ring = found["jitter_by_source_s"]["ring"]
    parts = found["ring_by_group_s"]
    assert parts["stage_pmos"] == pytest.approx(math.sqrt(0.75) * ring, rel=1e-9)
    assert parts["stage_nmos"] == pytest.approx(math.sqrt(0.25) * ring, rel=1e-9)
    assert found["ring_lumped_s"] == pytest.approx(math.sqrt(0.5) * ring, rel=1e-9)


def test_ring_with_vring_flat_gives_its_own_jitter():
    print("the ring's density with vring's ISF flat, at four times the kicked form's")
    runs = noise_runs()
    whole = np.asarray(runs["ring"]["phase_psd_rad2_per_hz"])
    runs["ring"]["flat_vring_phase_psd_rad2_per_hz"] = list(4 * whole)
    found = estimate(loop(), GRID, runs, 27, 1e9)
    assert found["ring_flat_vring_s"] == pytest.approx(2 * found["jitter_by_source_s"]["ring"], rel=1e-9)


def test_ring_groups_that_do_not_add_up_raise():
    runs = noise_runs()
    whole = np.asarray(runs["ring"]["phase_psd_rad2_per_hz"])
    runs["ring"]["groups"] = {"stage_pmos": {"phase_psd_rad2_per_hz": list(0.5 * whole)}}
    with pytest.raises(JitterError, match="add up"):
        estimate(loop(), GRID, runs, 27, 1e9)
    runs["ring"]["groups"] = {}
    with pytest.raises(JitterError):
        estimate(loop(), GRID, runs, 27, 1e9)


def test_a_ring_without_groups_gives_no_group_figures():
    assert "ring_by_group_s" not in estimate(loop(), GRID, noise_runs(), 27, 1e9)
