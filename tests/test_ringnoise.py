"""Ring phase noise estimate"""

import numpy as np
import pytest

from havring import ringnoise
from havring.ringnoise import RingNoiseError

PERIOD = 1e-9


def synthetic(shifts, spacing=ringnoise.SPACING, lead=12, trail=6, drift=True, tail=0.0, ratio=0.4):
    """Rising edges of a ring kicked once every spacing cycles, with a smooth drift and a settling tail."""
    count = lead + spacing * len(shifts) + trail
    n = np.arange(count, dtype=float)
    edges = n * PERIOD
    if drift:
        # Period settling by 2% with a 40-cycle time constant, as after the ring starts
        edges += -0.02 * PERIOD * 40 * (1 - np.exp(-n / 40)) + 3e-12 * np.sin(n / 50)
    starts = []
    for k, shift in enumerate(shifts):
        last = lead + spacing * k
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


def test_constant_isf_and_white_noise_match_closed_form():
    print("constant ISF and white noise against the closed form")
    f0, h, white = 1e9, 3e3, 2e-23
    grid = np.arange(24) / 24
    isf = {"n": (grid, np.full(24, h))}
    sources = {"n": (grid, np.full(24, white), np.zeros(24), 2)}
    freq = np.logspace(3, 8, 51)
    s_phi, a, b = ringnoise.phase_noise(freq, isf, sources, f0)

    # S_phi = (2 pi f0)^2 * 2 h^2 W / (2 pi f)^2
    expected = 2 * h ** 2 * white * (f0 / freq) ** 2
    assert np.allclose(s_phi, expected, rtol=1e-9)
    assert b == 0 and a == pytest.approx(2 * h ** 2 * white * f0 ** 2)


def test_flicker_with_zero_mean_isf_gives_no_flicker_term():
    print("flicker noise through an ISF of zero mean")
    grid = np.arange(24) / 24
    isf = {"n": (grid, 1e3 * np.sin(2 * np.pi * grid))}
    sources = {"n": (grid, np.zeros(24), np.full(24, 1e-15), 2)}
    _, a, b = ringnoise.phase_noise(np.logspace(3, 8, 51), isf, sources, 1e9)

    # The same ISF shifted to a mean of 1e3 s/C would give (1e9 * 1e3 * sqrt(1e-15))^2 = 1e9
    assert a == 0
    assert b < 1e-9 * 1e9


def test_flicker_with_constant_isf_matches_closed_form():
    grid = np.arange(24) / 24
    isf = {"n": (grid, np.full(24, 2e3))}
    sources = {"n": (grid, np.zeros(24), np.full(24, 4e-16), 1)}
    _, _, b = ringnoise.phase_noise(np.logspace(3, 8, 51), isf, sources, 1e9)
    assert b == pytest.approx(1e18 * (2e3 * 2e-8) ** 2)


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
