"""Spur, pump match and offset measurement tests"""

import numpy as np
import pytest

from havring.spur import SpurError, harmonic_amplitudes, pump_mismatch_pct, spur_dbc, zero_charge_offset

F_REF = 50e6
KVCO = 300e6


def ripple(amplitudes, cycles=16, seed=1, noise=20e-6, drift=1e-3, step=20e-12):
    """A control voltage with tones at the harmonics of f_ref, seeded noise and a slow drift, on an uneven grid."""
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(cycles / F_REF / step) + 10))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= cycles / F_REF]
    v = 0.55 + drift * t * F_REF / cycles + noise * generator.standard_normal(t.size)
    for k, amplitude in enumerate(amplitudes, start=1):
        v = v + amplitude * np.sin(2 * np.pi * k * F_REF * t + 0.7 * k)
    return t, v


def expected_dbc(amplitude, k=1):
    return 20 * np.log10(KVCO * amplitude / (2 * k * F_REF))


# Spur

def test_known_tone_gives_its_spur():
    print("1 mV at f_ref, 20 uV noise, 1 mV drift")
    t, v = ripple([1e-3])
    worst, spurs = spur_dbc(t, v, F_REF, KVCO)
    assert worst == pytest.approx(expected_dbc(1e-3), abs=0.5)
    assert spurs[0] == pytest.approx(expected_dbc(1e-3), abs=0.5)


def test_halved_tone_is_six_db_lower():
    t, v = ripple([0.5e-3])
    worst, _ = spur_dbc(t, v, F_REF, KVCO)
    assert worst == pytest.approx(expected_dbc(1e-3) - 6.02, abs=0.5)
    assert abs(worst - expected_dbc(1e-3)) > 5


def test_gain_sign_does_not_change_the_spur():
    t, v = ripple([1e-3, 0.3e-3])
    assert spur_dbc(t, v, F_REF, -KVCO) == spur_dbc(t, v, F_REF, KVCO)


@pytest.mark.parametrize("amplitudes, worst_harmonic", [
    ([1e-3, 0.2e-3, 0.1e-3], 1),
    ([0.1e-3, 0.2e-3, 3e-3], 3),
    ([0.1e-3, 2e-3, 0.1e-3], 2),
])
def test_worst_harmonic_is_picked_in_either_order(amplitudes, worst_harmonic):
    t, v = ripple(amplitudes, noise=1e-6)
    worst, spurs = spur_dbc(t, v, F_REF, KVCO)
    expected = [expected_dbc(amplitude, k) for k, amplitude in enumerate(amplitudes, start=1)]
    assert spurs == pytest.approx(expected, abs=0.2)
    assert worst == pytest.approx(expected[worst_harmonic - 1], abs=0.2)
    assert worst == max(spurs)


def test_drift_alone_reads_as_no_tone():
    t, v = ripple([1e-9], noise=0.0, drift=5e-3)
    assert harmonic_amplitudes(t, v, F_REF)[0] == pytest.approx(1e-9, rel=1e-3)


def test_repeated_time_points_are_dropped():
    t, v = ripple([1e-3])
    twice = np.insert(t, 200, t[199])
    again = np.insert(v, 200, v[199])
    assert spur_dbc(twice, again, F_REF, KVCO)[0] == pytest.approx(spur_dbc(t, v, F_REF, KVCO)[0], abs=1e-6)


def garbled():
    t, v = ripple([1e-3])
    backwards = t.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    holed = v.copy()
    holed[50] = np.nan
    short = t < 2.5 / F_REF
    return [
        ([], [], KVCO),
        (None, v, KVCO),
        (t, None, KVCO),
        (t, holed, KVCO),
        (backwards, v, KVCO),
        (t[short], v[short], KVCO),
        (t, v[:-1], KVCO),
        (t, np.full(t.size, 0.55), KVCO),
        (t, v, 0.0),
        (t, v, np.nan),
        (t, ["a"] * t.size, KVCO),
    ]


@pytest.mark.parametrize("case", range(11))
def test_garbled_record_fails(case):
    t, v, kvco = garbled()[case]
    with pytest.raises(SpurError):
        spur_dbc(t, v, F_REF, kvco)


# Pump match

def test_mismatch_of_a_known_pair():
    print("source 102 uA against sink 98 uA")
    worst, where = pump_mismatch_pct([[102e-6]], [[98e-6]])
    assert worst == pytest.approx(4.0, rel=1e-9)
    assert where == (0, 0)


def test_mismatch_worst_is_found_in_either_order():
    source = np.full((3, 4), 50e-6)
    sink = np.full((3, 4), 50e-6)
    sink[2, 0] = 47e-6
    sink[0, 3] = 51e-6
    assert pump_mismatch_pct(source, sink) == (pytest.approx(100 * 3 / 48.5), (2, 0))
    assert pump_mismatch_pct(sink, source) == (pytest.approx(100 * 3 / 48.5), (2, 0))
    flipped = pump_mismatch_pct(source[::-1, ::-1], sink[::-1, ::-1])
    assert flipped == (pytest.approx(100 * 3 / 48.5), (0, 3))


def test_mismatch_takes_magnitudes_of_signed_currents():
    assert pump_mismatch_pct([-100e-6], [95e-6])[0] == pytest.approx(100 * 5 / 97.5)


@pytest.mark.parametrize("source, sink", [
    ([], []),
    (None, [1e-6]),
    ([1e-6, 2e-6], [1e-6]),
    ([1e-6, np.nan], [1e-6, 1e-6]),
    ([0.0], [0.0]),
    (["x"], [1e-6]),
])
def test_garbled_pump_currents_fail(source, sink):
    with pytest.raises(SpurError):
        pump_mismatch_pct(source, sink)


# Offset

OFFSETS = np.array([-120, -60, -20, 0, 20, 60, 120]) * 1e-12


def test_known_line_gives_its_zero():
    print("charge falling 0.05 fC/ps through zero at +23 ps")
    charges = -0.05e-15 / 1e-12 * (OFFSETS - 23e-12)
    assert zero_charge_offset(OFFSETS, charges) == pytest.approx(23e-12, abs=1e-15)


def test_swapped_edges_flip_the_offset():
    charges = -0.05e-15 / 1e-12 * (OFFSETS - 23e-12)
    assert zero_charge_offset(-OFFSETS, charges) == pytest.approx(-23e-12, abs=1e-15)


def test_charge_sign_does_not_move_the_zero():
    charges = -0.05e-15 / 1e-12 * (OFFSETS - 23e-12)
    assert zero_charge_offset(OFFSETS, -charges) == pytest.approx(23e-12, abs=1e-15)


def test_offsets_in_any_order():
    charges = -0.05e-15 / 1e-12 * (OFFSETS + 41e-12)
    order = [3, 0, 6, 2, 5, 1, 4]
    assert zero_charge_offset(OFFSETS[order], charges[order]) == pytest.approx(-41e-12, abs=1e-15)


def test_exact_zero_on_a_point():
    charges = -(OFFSETS - 20e-12)
    assert zero_charge_offset(OFFSETS, charges) == pytest.approx(20e-12)


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS, np.ones(OFFSETS.size)),
    (OFFSETS, [1, -1, 1, -1, 1, -1, 1]),
    (OFFSETS, [1, 0, 0, -1, -1, -1, -1]),
    (OFFSETS, [1.0, 1.0, 0.5, np.nan, -0.5, -1.0, -1.0]),
    (OFFSETS[:3], [1, -1]),
    ([0.0, 0.0], [1, -1]),
    ([], []),
    ([1e-12], [1.0]),
])
def test_garbled_offset_sweep_fails(offsets, charges):
    with pytest.raises(SpurError):
        zero_charge_offset(offsets, charges)
