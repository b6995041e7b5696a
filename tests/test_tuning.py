"""Ring tuning table tests"""

from pathlib import Path

import numpy as np
import pytest

from havring.tuning import (TuningError, analog_units, greatest, kvco_ratios, least, overlap_min_pct,
                            pushing_pct_per_v, span_ratio, step_min_pct)

CASES = Path(__file__).parent / "cases"
BAND = np.arange(32)


def bank(step=0.98, fine=0.9):
    top = 1250e6 * step ** BAND
    return top, top * fine


# Band steps

def test_step_of_even_bank():
    assert step_min_pct(1250e6 * 0.98 ** BAND) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("band", [0, 30])
def test_step_finds_smallest_first_or_last(band):
    freq = 1250e6 * 0.98 ** BAND
    freq[band + 1:] *= 1.01
    assert step_min_pct(freq) == pytest.approx(100 * (1 - 0.98 * 1.01), abs=1e-9)


def test_step_of_folded_table_is_negative():
    table = np.loadtxt(CASES / "tuning_fold.csv", delimiter=",", skiprows=1)
    assert table.shape == (32, 2)
    freq = table[:, 1] * 1e6
    assert step_min_pct(freq) == pytest.approx(-0.4, abs=1e-3)
    assert step_min_pct(freq[:17]) > 1.5


def test_step_of_reversed_bank_is_negative():
    assert step_min_pct(1250e6 * 0.98 ** BAND[::-1]) == pytest.approx(-100 * (1 / 0.98 - 1), abs=1e-9)


@pytest.mark.parametrize("freq", [[], [1e9], [1e9, np.nan], [1e9, 0.0], [1e9, -9e8], [[1e9, 9e8]]])
def test_step_rejects_garbled(freq):
    with pytest.raises(TuningError):
        step_min_pct(freq)


# Band overlap

def test_overlap_of_even_bank():
    top, bottom = bank(step=0.95, fine=0.9)
    assert overlap_min_pct(top, bottom) == pytest.approx(100 * 0.05 / 0.095, abs=1e-9)


@pytest.mark.parametrize("band", [0, 30])
def test_overlap_finds_least_first_or_last(band):
    top, bottom = bank(step=0.95, fine=0.9)
    top[band + 1:] *= 0.97
    bottom[band + 1:] *= 0.97
    expected = 100 * (0.95 * 0.97 - 0.9) / (0.1 * 0.95 * 0.97)
    assert overlap_min_pct(top, bottom) == pytest.approx(expected, abs=1e-9)


def test_overlap_uses_smaller_fine_range():
    top = np.array([1000.0, 960.0])
    bottom = np.array([900.0, 940.0])
    assert overlap_min_pct(top, bottom) == pytest.approx(100 * 60 / 20)
    assert overlap_min_pct([1000.0, 990.0], [980.0, 890.0]) == pytest.approx(100 * 10 / 20)


def test_overlap_of_gap_is_negative():
    top, bottom = bank(step=0.85, fine=0.9)
    assert overlap_min_pct(top, bottom) == pytest.approx(100 * (0.85 - 0.9) / 0.085, abs=1e-9)


def test_overlap_rejects_swapped_ends():
    top, bottom = bank()
    with pytest.raises(TuningError):
        overlap_min_pct(bottom, top)
    top[7] = bottom[7]
    with pytest.raises(TuningError):
        overlap_min_pct(top, bottom)


def test_overlap_rejects_garbled():
    top, bottom = bank()
    with pytest.raises(TuningError):
        overlap_min_pct(top, bottom[:-1])
    with pytest.raises(TuningError):
        overlap_min_pct(top[:1], bottom[:1])
    top[3] = np.nan
    with pytest.raises(TuningError):
        overlap_min_pct(top, bottom)


# Ring gain

def test_kvco_of_straight_line():
    vctrl = np.linspace(0.40, 0.75, 15)
    assert kvco_ratios(vctrl, 1.2e9 - 0.8e9 * vctrl) == pytest.approx((1.0, 1.0), abs=1e-9)


def test_kvco_of_parabola_on_uneven_grid():
    vctrl = np.array([0.40, 0.45, 0.475, 0.50, 0.55, 0.575, 0.585, 0.62, 0.675, 0.70, 0.75])
    freq = 1.4e9 - 0.5e9 * vctrl - 1e9 * vctrl ** 2
    low, high = kvco_ratios(vctrl, freq)
    gain = -0.5e9 - 2e9 * np.array([0.475, 0.575, 0.675])
    assert low == pytest.approx(gain[0] / gain[1], abs=1e-9)
    assert high == pytest.approx(gain[2] / gain[1], abs=1e-9)


def test_kvco_ends_are_one_sided():
    vctrl = np.array([0.475, 0.525, 0.575, 0.625, 0.675])
    freq = 3e9 - 1e9 * vctrl - 2e9 * vctrl ** 2
    low, high = kvco_ratios(vctrl, freq)
    assert low == pytest.approx((1 + 2 * (0.475 + 0.525)) / (1 + 4 * 0.575), abs=1e-9)
    assert high == pytest.approx((1 + 2 * (0.625 + 0.675)) / (1 + 4 * 0.575), abs=1e-9)


def test_kvco_ignores_points_outside_window():
    vctrl = np.linspace(0.40, 0.75, 15)
    freq = 1.2e9 - 0.8e9 * vctrl
    freq[0] += 50e6
    freq[-1] -= 50e6
    assert kvco_ratios(vctrl, freq) == pytest.approx((1.0, 1.0), abs=1e-9)


def test_kvco_of_reversed_sweep_matches():
    vctrl = np.linspace(0.40, 0.75, 15)
    freq = 1.3e9 - 0.3e9 * vctrl - 1e9 * vctrl ** 2
    assert kvco_ratios(vctrl[::-1], freq[::-1]) == pytest.approx(kvco_ratios(vctrl, freq), abs=1e-12)


def test_kvco_of_folded_curve_is_negative():
    vctrl = np.linspace(0.40, 0.75, 15)
    freq = np.where(vctrl < 0.6, 1.2e9 - 0.8e9 * vctrl, 0.72e9 + 0.4e9 * (vctrl - 0.6))
    low, high = kvco_ratios(vctrl, freq)
    assert low == pytest.approx(-0.5, abs=1e-6)
    assert high == pytest.approx(1.0, abs=1e-6)


def test_kvco_rejects_bad_grid():
    vctrl = np.linspace(0.40, 0.75, 15)
    freq = 1.2e9 - 0.8e9 * vctrl
    with pytest.raises(TuningError):
        kvco_ratios(vctrl, freq, v_mid=0.58)
    with pytest.raises(TuningError):
        kvco_ratios(vctrl[2:-2], freq[2:-2], v_lo=0.40)
    with pytest.raises(TuningError):
        kvco_ratios(vctrl, freq[:-1])
    with pytest.raises(TuningError):
        kvco_ratios(np.r_[vctrl[:5], vctrl[4:]], np.r_[freq[:5], freq[4:]])
    with pytest.raises(TuningError):
        kvco_ratios(vctrl, np.full(vctrl.size, 1e9))
    with pytest.raises(TuningError):
        kvco_ratios(vctrl, np.r_[freq[:-1], np.nan])


# Analog cell worth

def test_analog_units_of_even_bank():
    middle = 1e-9 + BAND * 10e-12
    assert analog_units(middle - 10e-12, middle + 10e-12, middle) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("band", [0, 31])
def test_analog_units_find_least_first_or_last(band):
    middle = 1e-9 + BAND * 10e-12
    high = middle + 10e-12
    high[band] = middle[band] + 5e-12
    assert analog_units(middle - 10e-12, high, middle) == pytest.approx(1.5, abs=1e-9)


def test_analog_units_reject_garbled():
    middle = 1e-9 + BAND * 10e-12
    with pytest.raises(TuningError):
        analog_units(middle[:-1] - 10e-12, middle[:-1] + 10e-12, middle[:-1])
    with pytest.raises(TuningError):
        analog_units(middle - 10e-12, middle + 10e-12, middle[::-1])
    with pytest.raises(TuningError):
        analog_units(middle - 10e-12, np.r_[middle[:-1], np.inf], middle)


# Bank span

def test_span_ratio():
    assert span_ratio(1.25e9, 0.75e9) == pytest.approx(5 / 3)
    assert span_ratio(0.75e9, 1.25e9) == pytest.approx(3 / 5)


@pytest.mark.parametrize("fast, slow", [(1e9, 0.0), (0.0, 1e9), (-1e9, 8e8), (np.nan, 8e8), (1e9, None)])
def test_span_ratio_rejects_bad(fast, slow):
    with pytest.raises(TuningError):
        span_ratio(fast, slow)


# Worst across bands or samples

def test_worst_in_either_order():
    samples = [31.0, 27.5, 40.0, 29.0]
    assert least(samples) == 27.5
    assert least(samples[::-1]) == 27.5
    assert greatest(samples) == 40.0
    assert greatest(samples[::-1]) == 40.0
    assert least([-3.0, 2.0]) == -3.0
    assert least([2.0, -3.0]) == -3.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_rejects_garbled(values):
    with pytest.raises(TuningError):
        least(values)
    with pytest.raises(TuningError):
        greatest(values)


# Ring table schedule and fixture

def test_band_levels_are_thermometer_codes():
    from havring.ringtable import band_levels
    assert band_levels(0) == [0] * 10
    assert band_levels(5) == [1, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert band_levels(31) == [1] * 10
    with pytest.raises(RuntimeError):
        band_levels(32)


def test_schedule_windows_hold_their_periods_and_settle():
    from havring import ringtable
    points = [(3, 0.40), (3, 0.60), (4, 0.60)]
    schedule = ringtable.Schedule(points, lambda band, vctrl: 1e-9 * (1 + band / 10))
    (start0, stop0), (start1, stop1), (start2, stop2) = schedule.windows
    assert start0 == pytest.approx(ringtable.RESUME_SETTLE)
    assert stop0 - start0 == pytest.approx((ringtable.CYCLES + 1) * 1.3e-9)
    assert start1 - stop0 == pytest.approx(max(ringtable.SETTLE_VCTRL, ringtable.SETTLE_CYCLES * 1.3e-9))
    assert start2 - stop1 == pytest.approx(ringtable.SETTLE_BAND)
    assert stop2 - start2 == pytest.approx((ringtable.CYCLES + 1) * 1.4e-9)
    assert schedule.stop == stop2


def test_schedule_steps_each_source_at_the_end_of_a_window():
    from havring import ringtable
    points = [(3, 0.40), (3, 0.60), (4, 0.60)]
    schedule = ringtable.Schedule(points, lambda band, vctrl: 1e-9)
    sources = {line.split()[0]: line for line in schedule.sources(1.2)}
    end0, end1 = schedule.windows[0][1], schedule.windows[1][1]
    assert sources["vctl"] == (f"vctl vctrl 0 pwl(0.000000e+00 0.4 {end0:.6e} 0.4 "
                               f"{end0 + ringtable.EDGE:.6e} 0.6)")
    assert sources["vfine_on0"] == (f"vfine_on0 fine_on0 0 pwl(0.000000e+00 1.2 {end1:.6e} 1.2 "
                                    f"{end1 + ringtable.EDGE:.6e} 0)")
    assert sources["vcoarse_on0"] == (f"vcoarse_on0 coarse_on0 0 pwl(0.000000e+00 0 {end1:.6e} 0 "
                                      f"{end1 + ringtable.EDGE:.6e} 1.2)")
    assert sources["vcoarse_on1"] == "vcoarse_on1 coarse_on1 0 pwl(0.000000e+00 0)"


def test_header_takes_the_new_temperature(tmp_path):
    from havring import ringtable
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_tt\n.temp 27\n.param vdd=1.2\n")
    env = {"header": str(header), "temp": 27.0}
    assert ringtable.header_at(env, 27.0, tmp_path) == str(header)
    changed = ringtable.header_at(env, -40, tmp_path)
    assert open(changed).read() == ".lib models mos_tt\n.temp -40\n.param vdd=1.2\n"
    header.write_text(".lib models mos_tt\n")
    with pytest.raises(ringtable.RingTableError):
        ringtable.header_at(env, 125, tmp_path)


# Control grid of the ring bench

def test_grid_follows_the_corner_taps():
    from havring.ring_bench import control_grid
    taps = {"vlo": 0.38, "vtl": 0.4466, "vmid": 0.5463, "vth": 0.6460, "vhi": 0.7125}
    grid, vtl, vmid, vth = control_grid(taps)
    assert grid == pytest.approx((0.40, 0.4466, 0.49645, 0.5463, 0.59615, 0.646, 0.75), abs=1e-4)
    assert (vtl, vmid, vth) == (0.4466, 0.5463, 0.646)


def test_grid_rejects_taps_out_of_order():
    from havring.ring_bench import control_grid
    with pytest.raises(TuningError):
        control_grid({"vtl": 0.6, "vmid": 0.5, "vth": 0.68})
    with pytest.raises(TuningError):
        control_grid({"vtl": 0.38, "vmid": 0.5, "vth": 0.68})


# Supply pushing

def test_pushing_of_known_slope():
    # 2% over 0.12 V is 16.7 %/V
    assert pushing_pct_per_v(990e6, 1010e6, 1000e6, 1.14, 1.26) == pytest.approx(100 * 0.02 / 0.12, rel=1e-9)


def test_pushing_sign_follows_the_frequencies():
    assert pushing_pct_per_v(1010e6, 990e6, 1000e6, 1.14, 1.26) == pytest.approx(-100 * 0.02 / 0.12, rel=1e-9)


@pytest.mark.parametrize("supplies", [(1.26, 1.14), (1.2, 1.2)])
def test_pushing_rejects_swapped_supplies(supplies):
    with pytest.raises(TuningError):
        pushing_pct_per_v(990e6, 1010e6, 1000e6, *supplies)


@pytest.mark.parametrize("values", [(0.0, 1e9, 1e9), (np.nan, 1e9, 1e9), (1e9, 1e9, -1e9)])
def test_pushing_rejects_garbled(values):
    with pytest.raises(TuningError):
        pushing_pct_per_v(*values, 1.14, 1.26)
