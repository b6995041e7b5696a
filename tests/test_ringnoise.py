"""Ring phase noise estimate"""

import numpy as np
import pytest

from havring import ringnoise
from havring.ringnoise import RingNoiseError

PERIOD = 1e-9


def synthetic(shifts, spacing=ringnoise.SPACING, opening=12, trail=6, drift=True, tail=0.0, ratio=0.4):
    """Rising edges of a ring kicked once every spacing cycles, with a smooth drift and a settling tail."""
    count = opening + spacing * len(shifts) + trail
    n = np.arange(count, dtype=float)
    edges = n * PERIOD
    if drift:
        # Period settling by 2% with a 40-cycle time constant, as after the ring starts
        edges += -0.02 * PERIOD * 40 * (1 - np.exp(-n / 40)) + 3e-12 * np.sin(n / 50)
    starts = []
    for k, shift in enumerate(shifts):
        last = opening + spacing * k
        starts.append(edges[last] + 0.3 * PERIOD)
        after = n - last
        edges = edges + np.where(after >= 1, shift, 0.0) + np.where(after >= 1, tail * shift * ratio ** (after - 1), 0.0)
    return edges, np.array(starts)


def known_shifts(count=12):
    rng = np.random.default_rng(4)
    return rng.uniform(-2e-12, 2e-12, count)


def test_one_run_fit_finds_known_shifts_under_drift():
    print("one-run fit on synthetic edges with drift and a settling tail")
    shifts = known_shifts()
    edges, starts = synthetic(shifts, tail=0.3)
    found, fit = ringnoise.kick_shifts(edges, starts)
    print(f"worst error {np.max(np.abs(found - shifts)) * 1e15:.2f} fs, tail ratio {fit['tail_ratio']}")
    assert np.allclose(found, shifts, atol=0.02e-12)


def test_two_run_comparison_finds_known_shifts():
    print("two-run comparison on synthetic edges")
    shifts = known_shifts()
    edges, starts = synthetic(shifts, tail=0.3)
    unkicked, _ = synthetic(np.zeros_like(shifts))
    found, _ = ringnoise.kick_shifts(edges, starts, reference=unkicked)
    assert np.allclose(found, shifts, atol=0.02e-12)


def test_late_edge_is_a_positive_shift():
    print("a kick that delays every later edge gives a positive shift")
    edges, starts = synthetic([1e-12, -1e-12], drift=False)
    found, _ = ringnoise.kick_shifts(edges, starts)
    assert found[0] > 0.9e-12 and found[1] < -0.9e-12


@pytest.mark.parametrize("damage", ["short", "unordered", "nan", "missing"])
def test_broken_edge_record_raises(damage):
    print(f"edge record damaged: {damage}")
    edges, starts = synthetic(known_shifts(4))
    if damage == "short":
        edges = edges[:5]
    elif damage == "unordered":
        edges[20], edges[21] = edges[21], edges[20]
    elif damage == "nan":
        edges[30] = np.nan
    else:
        edges = np.delete(edges, 25)
    with pytest.raises(RingNoiseError):
        ringnoise.kick_shifts(edges, starts)


def test_kicks_too_close_raise():
    print("kicks one cycle apart leave no settled edge and must raise")
    edges, starts = synthetic(known_shifts(4), spacing=1)
    with pytest.raises(RingNoiseError):
        ringnoise.kick_shifts(edges, starts)


def test_a_tail_too_slow_to_tell_from_a_step_raises():
    print("a settling tail of 0.95 a cycle must be refused, not fitted at the top ratio")
    edges, starts = synthetic(known_shifts(), tail=-0.5, ratio=0.95)
    with pytest.raises(RingNoiseError, match="tail ratio"):
        ringnoise.kick_shifts(edges, starts)


def test_settling_matches_an_exponential_start():
    print("period 3.5% fast, settling with a 10-cycle time constant")
    n = np.arange(60, dtype=float)
    periods = PERIOD * (1 - 0.035 * np.exp(-n / 10))
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    cycles = ringnoise.SETTLE_CYCLES
    before = periods[-2 * cycles:-cycles].sum()
    after = periods[-cycles:].sum()
    change = ringnoise.settling(edges)
    print(f"change {change:.3e}, expected {after / before - 1:.3e}")
    assert change == pytest.approx(after / before - 1, rel=1e-9)
    assert abs(change) > ringnoise.SETTLE_TOLERANCE
    assert abs(ringnoise.settling(np.arange(40) * PERIOD)) < 1e-12


def test_settling_needs_two_windows():
    with pytest.raises(RingNoiseError):
        ringnoise.settling(np.arange(2 * ringnoise.SETTLE_CYCLES) * PERIOD)


def test_kick_phase_is_measured_from_the_last_rising_edge():
    edges = np.arange(20) * PERIOD
    phases = ringnoise.kick_phases(edges, [5.25 * PERIOD, 9.9 * PERIOD])
    assert np.allclose(phases, [0.25, 0.9])


def device(node, white, flicker, count=1, group="stage_nmos", weights=None, phases=None):
    phases = np.arange(np.size(white)) / np.size(white) if phases is None else phases
    return {"name": node, "group": group, "weights": weights or {node: 1.0}, "phases": phases,
            "white": np.asarray(white, dtype=float), "flicker": np.asarray(flicker, dtype=float), "count": count}


FREQ = np.logspace(3, 8, 51)


def test_constant_isf_and_white_noise_match_closed_form():
    print("constant ISF and white noise against the closed form")
    f0, h, white = 1e9, 3e3, 2e-23
    grid = np.arange(24) / 24
    isf = {"n": (grid, np.full(24, h))}
    s_phi, a, b, _ = ringnoise.phase_noise(FREQ, isf, [device("n", np.full(24, white), np.zeros(24), 2)], f0)

    # S_phi = (2 pi f0)^2 * 2 h^2 W / (2 pi f)^2
    expected = 2 * h ** 2 * white * (f0 / FREQ) ** 2
    assert np.allclose(s_phi, expected, rtol=1e-9)
    assert b == 0 and a == pytest.approx(2 * h ** 2 * white * f0 ** 2)


def test_flicker_with_zero_mean_isf_gives_no_flicker_term():
    print("one flicker source, even over the cycle, through an ISF of zero mean")
    grid = np.arange(24) / 24
    isf = {"n": (grid, 1e3 * np.sin(2 * np.pi * grid))}
    _, a, b, _ = ringnoise.phase_noise(FREQ, isf, [device("n", np.zeros(24), np.full(24, 1e-15), 2)], 1e9)

    # The same ISF shifted to a mean of 1e3 s/C would give (1e9 * 1e3 * sqrt(1e-15))^2 = 1e9
    assert a == 0
    assert b < 1e-9 * 1e9


def test_flicker_with_constant_isf_matches_closed_form():
    grid = np.arange(24) / 24
    isf = {"n": (grid, np.full(24, 2e3))}
    _, _, b, _ = ringnoise.phase_noise(FREQ, isf, [device("n", np.zeros(24), np.full(24, 4e-16))], 1e9)
    assert b == pytest.approx(1e18 * (2e3 * 2e-8) ** 2)


def two_lobes(points=480):
    """A balanced ISF, A sin over the cycle, and the shapes of a noise amplitude on each of its lobes."""
    grid = np.arange(points) / points
    wave = np.sin(2 * np.pi * grid)
    return grid, 2e3 * wave, np.maximum(wave, 0), np.maximum(-wave, 0)


def test_two_devices_on_opposite_lobes_add_in_power():
    print("pull-down on the positive lobe, pull-up on the negative lobe, equal flicker")
    grid, h, first, second = two_lobes()
    isf = {"n": (grid, h)}
    flicker = 4e-16
    down = device("n", np.zeros(grid.size), flicker * first ** 2, group="stage_nmos")
    up = device("n", np.zeros(grid.size), flicker * second ** 2, group="stage_pmos")
    _, _, one, _ = ringnoise.phase_noise(FREQ, isf, [down], 1e9, points=3600)
    _, _, both, groups = ringnoise.phase_noise(FREQ, isf, [down, up], 1e9, points=3600)

    # Each lobe gives (f0 A sqrt(F) mean(sin max(sin, 0)))^2, with that mean 1/4
    expected = (1e9 * 2e3 * np.sqrt(flicker) / 4) ** 2
    print(f"one lobe {one:.4g}, both {both:.4g}, expected {expected:.4g} and twice that")
    assert one == pytest.approx(expected, rel=1e-3)
    assert both == pytest.approx(2 * one, rel=1e-9)
    assert groups["stage_nmos"]["flicker"] == pytest.approx(one, rel=1e-9)
    assert groups["stage_pmos"]["flicker"] == pytest.approx(one, rel=1e-9)

    # Taken as one source, the two lobes cancel
    lumped = ringnoise.lumped_sources({"n": (grid, np.zeros(grid.size), flicker * (first + second) ** 2, 1)})
    _, _, cancelled, _ = ringnoise.phase_noise(FREQ, isf, lumped, 1e9, points=3600)
    print(f"lumped {cancelled:.3g}")
    assert cancelled < 1e-6 * expected


def test_a_single_device_gives_the_lumped_form():
    print("one device per node against the stage taken as one source")
    grid = np.arange(24) / 24
    isf = {"n1a": (grid, 1e3 + 4e3 * np.sin(2 * np.pi * grid)), "out": (grid, -2e3 + 3e3 * np.cos(2 * np.pi * grid))}
    white = 1e-23 * (1.5 + np.sin(2 * np.pi * grid))
    flicker = 1e-16 * (1.2 + np.cos(2 * np.pi * grid))
    devices = [device(node, white, flicker, 2) for node in isf]
    lumped = ringnoise.lumped_sources({node: (grid, white, flicker, 2) for node in isf})
    s_device, a_device, b_device, _ = ringnoise.phase_noise(FREQ, isf, devices, 1e9)
    s_lumped, a_lumped, b_lumped, _ = ringnoise.phase_noise(FREQ, isf, lumped, 1e9)
    assert np.allclose(s_device, s_lumped, rtol=1e-12)
    assert (a_device, b_device) == pytest.approx((a_lumped, b_lumped), rel=1e-12)


def test_a_pmos_on_vring_takes_its_node_less_vring():
    grid = np.arange(24) / 24
    isf = {"n": (grid, np.full(24, 5e3)), "vring": (np.array([0.0, 0.5]), np.full(2, -3e3))}
    pmos = device("n", np.full(24, 1e-23), np.full(24, 1e-16), weights={"n": 1.0, "vring": -1.0})
    _, a, b, _ = ringnoise.phase_noise(FREQ, isf, [pmos], 1e9)
    assert a == pytest.approx(1e18 * 8e3 ** 2 * 1e-23)
    assert b == pytest.approx(1e18 * 8e3 ** 2 * 1e-16)
    with pytest.raises(RingNoiseError):
        ringnoise.phase_noise(FREQ, {"n": isf["n"]}, [pmos], 1e9)


def test_a_flat_vring_isf_given_as_samples_gives_the_flat_form():
    print("vring's ISF as 20 equal kicked samples against the two-point flat value")
    grid = np.arange(24) / 24
    h_node = 1e3 + 4e3 * np.sin(2 * np.pi * grid)
    flat = {"n": (grid, h_node), "vring": (np.array([0.0, 0.5]), np.full(2, -2794.0))}
    samples = {"n": (grid, h_node), "vring": ((np.arange(20) + 0.3) / 20, np.full(20, -2794.0))}
    pmos = device("n", 1e-23 * (1.5 + np.cos(2 * np.pi * grid)), 1e-16 * (1.2 + np.sin(2 * np.pi * grid)),
                  weights={"n": 1.0, "vring": -1.0})
    s_flat, a_flat, b_flat, _ = ringnoise.phase_noise(FREQ, flat, [pmos], 1e9)
    s_kicked, a_kicked, b_kicked, _ = ringnoise.phase_noise(FREQ, samples, [pmos], 1e9)
    assert np.allclose(s_kicked, s_flat, rtol=1e-12)
    assert (a_kicked, b_kicked) == pytest.approx((a_flat, b_flat), rel=1e-12)


def test_a_pmos_follows_a_phase_resolved_vring_isf():
    print("a PMOS whose node's ISF tracks a varying vring ISF 100 s/C below it")
    grid = np.arange(360) / 360
    wave = np.cos(2 * np.pi * grid)
    h_vring = -2700 + 300 * wave
    isf = {"n": (grid, h_vring - 100), "vring": (grid, h_vring)}
    pmos = device("n", np.zeros(360), 1e-16 * (1 + wave) ** 2, weights={"n": 1.0, "vring": -1.0})
    _, _, b, _ = ringnoise.phase_noise(FREQ, isf, [pmos], 1e9, points=360)
    assert b == pytest.approx((1e9 * -100 * 1e-8) ** 2, rel=1e-3)

    # With vring flat at its mean the node's swing meets the noise's, mean((300 cos - 100)(1 + cos)) = 50
    flat = dict(isf, vring=(np.array([0.0, 0.5]), np.full(2, -2700.0)))
    _, _, b_flat, _ = ringnoise.phase_noise(FREQ, flat, [pmos], 1e9, points=360)
    assert b_flat == pytest.approx((1e9 * 50 * 1e-8) ** 2, rel=1e-3)


def rail_run(ratio, amplitudes, spacing=ringnoise.SPACING, opening=12, trail=6, points=50):
    """vring over a kicked record: a ripple each cycle, a slow drift and a decay after each kick."""
    count = opening + spacing * len(amplitudes) + trail
    edges = np.arange(count) * PERIOD
    starts = edges[opening + spacing * np.arange(len(amplitudes))] + 0.3 * PERIOD
    t = np.linspace(0, edges[-1], (count - 1) * points + 1)
    rail = 0.9 + 0.02 * np.sin(2 * np.pi * t / PERIOD) + 1e-3 * np.sin(t / (60 * PERIOD))
    tau = -PERIOD / np.log(ratio)
    for start, amplitude in zip(starts, amplitudes):
        rail = rail + np.where(t >= start, amplitude * np.exp(-(t - start) / tau), 0.0)
    return t, rail, edges, starts


def test_rail_recovery_finds_the_decay():
    print("vring kicked 12 times, decaying by 0.34 a cycle")
    amplitudes = np.random.default_rng(7).uniform(2e-4, 5e-4, 12)
    t, rail, edges, starts = rail_run(0.34, amplitudes)
    ratio, deviations, residual = ringnoise.rail_recovery(t, rail, edges, starts)
    print(f"ratio {ratio}, residual {residual:.3g} V")
    assert ratio == pytest.approx(0.34, abs=0.011)

    # The first whole cycle starts 0.7 of a period after each kick
    tau = -PERIOD / np.log(0.34)
    expected = amplitudes * np.exp(-0.7 * PERIOD / tau) * tau / PERIOD * (1 - 0.34)
    assert np.allclose(deviations, expected, rtol=0.03)


def test_rail_recovery_too_slow_raises():
    print("a decay of 0.995 a cycle must be refused, not fitted at the top ratio")
    t, rail, edges, starts = rail_run(0.995, np.full(12, 4e-4))
    with pytest.raises(RingNoiseError, match="recovery"):
        ringnoise.rail_recovery(t, rail, edges, starts)


def test_rail_capacitance_from_its_draw():
    print("vring of 1.6 pF, drawn by pulses and fed by a steady header")
    t = np.linspace(0, PERIOD, 1001)
    drawn = 300e-6 * (1 + 2 * np.sin(2 * np.pi * t / PERIOD))
    supply = np.full(t.size, 300e-6)
    rail = 0.9 + np.cumsum(supply - drawn) * (t[1] - t[0]) / 1.6e-12
    times = np.arange(24) / 24 * PERIOD
    found = ringnoise.rail_capacitance(t, rail, times, supply, np.interp(times, t, drawn))
    assert found == pytest.approx(1.6e-12, rel=0.01)
    with pytest.raises(RingNoiseError):
        ringnoise.rail_capacitance(t, -rail, times, supply, np.interp(times, t, drawn))


def test_a_flat_stationary_source_gives_the_white_form():
    print("a load cell of flat density against a device of the same white density")
    grid = np.arange(24) / 24
    isf = {"n": (grid, 1e3 + 4e3 * np.sin(2 * np.pi * grid) + 1e3 * np.cos(6 * np.pi * grid))}
    sweep = np.logspace(3, 10, 29)
    cell = {"group": "band_switches", "weights": {"n": 1.0}, "freq": sweep, "psd": np.full(29, 3e-23), "count": 2}
    s_cell, a_cell, b_cell, _ = ringnoise.phase_noise(FREQ, isf, [cell], 1e9)
    s_device, a_device, _, _ = ringnoise.phase_noise(FREQ, isf, [device("n", np.full(24, 3e-23), np.zeros(24), 2)],
                                                     1e9)
    assert b_cell == 0
    assert np.allclose(s_cell, s_device, rtol=1e-6)

    # The cell's mean part (its density near the carrier) is left out of its white coefficient
    assert a_cell == pytest.approx(a_device - 1e18 * 2 * 1e3 ** 2 * 3e-23, rel=1e-3)


def test_a_stationary_source_is_read_at_the_isf_harmonics():
    print("a sine ISF picks up a rising density at the carrier alone")
    grid = np.arange(96) / 96
    isf = {"n": (grid, 4e3 * np.sin(2 * np.pi * grid))}
    sweep = np.logspace(3, 10, 29)
    cell = {"group": "analog_slices", "weights": {"n": 1.0}, "freq": sweep, "psd": 1e-42 * sweep ** 2, "count": 1}
    _, a, b, _ = ringnoise.phase_noise(FREQ, isf, [cell], 1e9, points=720)

    # A sine of amplitude A has harmonics of A^2/4 at plus and minus one
    expected = 1e18 * 2 * (4e3 ** 2 / 4) * 1e-42 * 1e18
    assert a == pytest.approx(expected, rel=0.01)


def test_groups_add_up_to_the_total():
    grid, h, first, second = two_lobes(24)
    isf = {"n": (grid, h + 500), "vring": (np.array([0.0, 0.5]), np.full(2, -800.0))}
    sources = [device("n", np.full(24, 1e-23), np.where(first, 1e-16, 0), group="stage_nmos"),
               device("n", np.full(24, 2e-23), np.where(second, 1e-16, 0), group="stage_pmos",
                      weights={"n": 1.0, "vring": -1.0}),
               {"group": "band_switches", "weights": {"n": 1.0}, "freq": np.logspace(3, 10, 29),
                "psd": np.logspace(-30, -23, 29), "count": 3}]
    total, a, b, groups = ringnoise.phase_noise(FREQ, isf, sources, 1e9)
    assert set(groups) == {"stage_nmos", "stage_pmos", "band_switches"}
    assert np.allclose(sum(part["s_phi"] for part in groups.values()), total, rtol=1e-12)
    assert sum(part["white"] for part in groups.values()) == pytest.approx(a)
    assert sum(part["flicker"] for part in groups.values()) == pytest.approx(b)


RAW = """Title: frozen ring stages for .noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x1_0.xmn.nsg13_lv_nmos\tvoltage-density
\t2\tonoise_n.x1_0.xmn.nsg13_lv_nmos_flicker\tvoltage-density
\t3\tonoise_n.x1_0.xmn.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_rcal\tvoltage-density
\t5\tonoise_rcal_thermal\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
 0\t1e3
\t2e-12
\t0
\t1.9e-12
\t1.3e-12
\t1.3e-12
\t3e-12
 1\t1e4
\t1e-12
\t0
\t0.9e-12
\t1.3e-12
\t1.3e-12
\t2e-12
"""


def test_device_totals_from_a_raw_file(tmp_path):
    path = tmp_path / "frozen_noise.raw"
    path.write_text(RAW.replace("No. Variables: 6", "No. Variables: 7"))
    vectors = ringnoise.read_raw(path)
    assert np.allclose(vectors["frequency"], [1e3, 1e4])
    assert vectors["onoise_n.x1_0.xmn.nsg13_lv_nmos_flicker"][0] == 0
    totals = ringnoise.device_totals(vectors)
    assert set(totals) == {"n.x1_0.xmn.nsg13_lv_nmos", "rcal"}
    assert np.allclose(totals["n.x1_0.xmn.nsg13_lv_nmos"], [4e-24, 1e-24])


@pytest.mark.parametrize("damage", ["count", "short", "missing"])
def test_a_broken_raw_file_raises(tmp_path, damage):
    path = tmp_path / "frozen_noise.raw"
    text = RAW.replace("No. Variables: 6", "No. Variables: 7")
    if damage == "count":
        text = RAW
    elif damage == "short":
        text = text[:text.rindex("\t2e-12")]
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(RingNoiseError):
        ringnoise.read_raw(path)


def test_pmos_devices_are_found_on_vring():
    assert ringnoise.rail_devices(ringnoise.ANALOG / "ring_stage.sp") == {"xmn": False, "xmp": True}
    assert ringnoise.rail_devices(ringnoise.ANALOG / "ring_mnand.sp") == {"xmpi": True, "xmpe": True, "xmni": False,
                                                                          "xmne": False}


def test_load_cells_follow_the_band():
    print("band 9: one fine and two coarse switches on at each stage node, four slices on vctrl")
    cells, counts = ringnoise.load_cells(ringnoise.ANALOG / "twinring.sp", 9, 0.55, 1.2)
    for node in ("n1a", "n2a"):
        counted = counts[node]
        assert sum(counted.values()) == 14
        on = sum(count for cell, count in counted.items() if cells[cell][2] == "band_switches" and cells[cell][1] > 0)
        slices = [cell for cell in counted if cells[cell][2] == "analog_slices"]
        assert on == 3
        assert len(slices) == 4 and all(cells[cell][1] == 0.55 for cell in slices)
    cells, counts = ringnoise.load_cells(ringnoise.ANALOG / "twinring.sp", 0, 0.55, 1.2)
    assert all(cells[cell][1] == 0 for cell in counts["n1a"] if cells[cell][2] == "band_switches")


def test_white_and_flicker_split():
    print("W + F/f split on a synthetic spectrum")
    freq = np.logspace(3, 10, 29)
    white, flicker = 3e-23, 5e-16
    w, f, deviation = ringnoise.split_flicker(freq, white + flicker / freq)
    assert w == pytest.approx(white, rel=1e-6)
    assert f == pytest.approx(flicker, rel=1e-6)
    assert deviation < 1e-6


def test_split_reports_a_poor_fit():
    freq = np.logspace(3, 10, 29)
    _, _, deviation = ringnoise.split_flicker(freq, 1e-23 * (1 + (freq / 1e9) ** 2))
    assert deviation > ringnoise.FIT_TOLERANCE


def test_split_rejects_a_bad_spectrum():
    freq = np.logspace(3, 10, 29)
    psd = np.full(29, 1e-23)
    psd[4] = 0
    with pytest.raises(RingNoiseError):
        ringnoise.split_flicker(freq, psd)


def test_estimate_below_the_bound_raises():
    print("an estimate 3 dB under 7.33 kT/P must raise")
    freq = np.logspace(3, 8, 51)
    f0, power, temp = 1e9, 1e-3, 27.0
    bound = 2 * 10 ** (ringnoise.bound_dbc(freq, f0, power, temp) / 10)
    with pytest.raises(RingNoiseError):
        ringnoise.check_bound(freq, bound / 2, f0, power, temp)
    assert ringnoise.check_bound(freq, 2 * bound, f0, power, temp) == pytest.approx(3.01, abs=0.01)


def test_bound_matches_the_fom_limit():
    # 7.33 kT/P at 300 K is a phase-noise FOM of about -165 dBc/Hz
    level = ringnoise.bound_dbc(1e6, 1e9, 1e-3, 26.85)
    assert ringnoise.fom(level, 1e6, 1e9, 1e-3) == pytest.approx(-165.2, abs=0.1)
