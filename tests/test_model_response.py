"""Loop response tests"""

import math

import numpy as np
import pytest

from model.measure import bandwidth_peaking
from model.response import (ResponseError, band_rows, centring, choose_gain, closed_loop, kvco_hz_per_v, lock_voltage, loop_gain,
                            ring_count, trim_code)
from model.tables import Tables
from test_model_tables import synthetic, synthetic_frequency

R, C1, C2 = 15e3, 40e-12, 1.2e-12
FREF = 50e6
FREQ = np.logspace(4, math.log10(25e6), 1500)


def test_sampled_gain_equals_the_sum_over_aliases():
    print("sampled loop gain against a brute-force alias sum")
    freq = np.array([0.3e6, 2e6, 9e6])
    closed_form = loop_gain(freq, 40e-6, 330e6, 20, R, C1, C2, FREF)
    brute = sum(loop_gain(freq + k * FREF, 40e-6, 330e6, 20, R, C1, C2, FREF, sampled=False)
                for k in range(-20000, 20001))
    assert closed_form == pytest.approx(brute, rel=1e-5)


def test_continuous_loop_without_c2_matches_the_second_order_formula():
    icp, kvco, n = 30e-6, 300e6, 18
    response = closed_loop(FREQ, icp, kvco, n, R, C1, 1e-20, FREF, sampled=False)
    w_n = math.sqrt(icp * kvco / (n * C1))
    zeta = icp * kvco * R / n / (2 * w_n)
    a = 1 + 2 * zeta ** 2
    expected = w_n * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    bandwidth, _ = bandwidth_peaking(FREQ, response)
    assert bandwidth == pytest.approx(expected, rel=2e-3)


def test_design_point_gives_about_2_2_mhz_and_1_db():
    icp = 1.6e6 * 2 * math.pi * 20 / (R * 330e6)
    bandwidth, peaking = bandwidth_peaking(FREQ, closed_loop(FREQ, icp, 330e6, 20, R, C1, C2, FREF))
    print(f"design point {bandwidth / 1e6:.3f} MHz, {peaking:.2f} dB")
    assert bandwidth == pytest.approx(2.18e6, rel=0.02)
    assert peaking == pytest.approx(1.03, abs=0.05)


def test_less_gain_gives_less_bandwidth_and_more_peaking():
    icp = 40e-6
    low = bandwidth_peaking(FREQ, closed_loop(FREQ, icp * 0.7, 330e6, 20, R, C1, C2, FREF))
    high = bandwidth_peaking(FREQ, closed_loop(FREQ, icp * 1.4, 330e6, 20, R, C1, C2, FREF))
    assert low[0] < high[0]
    assert low[1] > high[1]


def test_signed_oscillator_gain_is_refused():
    print("loop response at +332 and -332 MHz/V")
    bandwidth, peaking = bandwidth_peaking(FREQ, closed_loop(FREQ, 40e-6, 332e6, 20, R, C1, C2, FREF))
    assert bandwidth == pytest.approx(2.16e6, rel=0.01)
    assert peaking == pytest.approx(1.03, abs=0.02)
    with pytest.raises(ResponseError, match="oscillator gain"):
        closed_loop(FREQ, 40e-6, -332e6, 20, R, C1, C2, FREF)
    with pytest.raises(ResponseError, match="oscillator gain"):
        loop_gain(FREQ, 40e-6, -332e6, 20, R, C1, C2, FREF, sampled=False)


VALUES = {"icp_a": 40e-6, "kvco_hz_per_v": 332e6, "n": 20, "r_ohm": R, "c1_f": C1, "c2_f": C2, "f_ref_hz": FREF}


@pytest.mark.parametrize("name", list(VALUES))
@pytest.mark.parametrize("bad", [0, -1.0, math.nan, math.inf, -math.inf, "fast", None, True])
@pytest.mark.parametrize("sampled", [True, False])
def test_response_refuses_a_value_that_is_not_positive_and_finite(name, bad, sampled):
    values = dict(VALUES)
    values[name] = bad if isinstance(bad, (str, bool)) or bad is None else bad * abs(VALUES[name])
    with pytest.raises(ResponseError):
        loop_gain(FREQ, **values, sampled=sampled)
    with pytest.raises(ResponseError):
        closed_loop(FREQ, **values, sampled=sampled)


def test_band_rows_refuse_a_pump_without_current():
    silent = [[0.0 for _ in range(len(synthetic()["pump"]["vctrl"]))] for _ in synthetic()["pump"]["codes"]]
    tables = Tables.from_dict(synthetic(pump__i_faster_a=silent, pump__i_slower_a=silent))
    with pytest.raises(ResponseError, match="pump current"):
        band_rows(tables, gain=61)


# Trim rule and lock point

def test_trim_code_follows_the_rule():
    tables = Tables.from_dict(synthetic())
    fast = math.floor(synthetic_frequency(11, 0.40) * 32 / FREF)
    slow = math.floor(synthetic_frequency(11, 0.75) * 32 / FREF)
    assert (fast, slow) == (613, 546)
    assert ring_count(tables, 11, 0.40) == fast
    assert trim_code(tables, 11, 18, gain=61) == 16
    assert trim_code(tables, 11, 18, gain=5) == 1
    assert trim_code(tables, 11, 18, gain=1000) == 63


def test_lock_voltage_solves_inside_the_window_only():
    tables = Tables.from_dict(synthetic())
    vctrl = lock_voltage(tables, 11, 900e6)
    assert tables.frequency(11, vctrl) == pytest.approx(900e6, rel=1e-9)
    assert 0.47 < vctrl < 0.68
    assert lock_voltage(tables, 0, 900e6) is None
    assert lock_voltage(tables, 31, 900e6) is None


def test_local_gain_matches_the_table_slope():
    tables = Tables.from_dict(synthetic())
    expected = synthetic_frequency(11, 0.575) * 0.33
    assert kvco_hz_per_v(tables, 11, 0.575) == pytest.approx(expected, rel=0.01)


def test_band_rows_skip_the_bands_no_target_reaches():
    tables = Tables.from_dict(synthetic())
    rows, unused = band_rows(tables, gain=61)
    used = {row["band"] for row in rows}
    assert 0 in unused and 31 in unused
    assert used.isdisjoint(unused) and len(used) + len(unused) == 32
    assert all(0.47 <= row["vctrl"] <= 0.68 for row in rows)
    assert all(1.0e6 < row["bandwidth_hz"] < 4.0e6 for row in rows)


def test_chosen_gain_centres_the_bandwidth():
    tables = Tables.from_dict(synthetic())
    gain = choose_gain([tables], gains=range(30, 100))
    assert abs(centring([band_rows(tables, gain)[0]])) < 0.03
    assert centring([band_rows(tables, gain + 10)[0]]) > centring([band_rows(tables, gain)[0]])


def test_trim_fails_when_the_taps_reach_outside_the_ring_table():
    tables = Tables.from_dict(synthetic(vdd=1.14, taps__vlo=0.38, taps__vtl=0.4465, taps__vmid=0.546,
                                        taps__vth=0.646, taps__vhi=0.7125))
    with pytest.raises(ResponseError, match="outside"):
        trim_code(tables, 11, 18)


def test_centring_reads_the_extremes_in_either_order():
    rows = [{"bandwidth_hz": 2e6}, {"bandwidth_hz": 4e6}, {"bandwidth_hz": 3e6}]
    expected = math.log(math.sqrt(8e12) / math.sqrt(1.5e6 * 3.5e6))
    assert centring([rows]) == pytest.approx(expected, rel=1e-12)
    assert centring([rows[::-1]]) == pytest.approx(expected, rel=1e-12)
    assert centring([rows[:1], rows[1:]]) == pytest.approx(expected, rel=1e-12)
    assert centring([[{"bandwidth_hz": 1.5e6}, {"bandwidth_hz": 3.5e6}]]) == pytest.approx(0.0, abs=1e-12)
