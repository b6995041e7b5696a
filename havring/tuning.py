"""Ring tuning table figures"""

import numpy as np

from havring.measure import as_vector

BANDS = 32
GRID_SLACK = 1e-9


class TuningError(ValueError):
    pass


def _values(values, name, least=1, positive=True):
    array = as_vector(values, name, least, error=TuningError)
    if positive and np.any(array <= 0):
        raise TuningError(f"{name} holds a value that is not positive")
    return array


def _per_band(values, name):
    array = _values(values, name, least=BANDS)
    if array.size != BANDS:
        raise TuningError(f"{name} has {array.size} bands, expected {BANDS}")
    return array


def least(values):
    """Return the worst of figures where lower is worse, such as one per band or per sample."""
    return float(np.min(_values(values, "figures", positive=False)))


def greatest(values):
    """Return the worst of figures where higher is worse, such as one per band or per sample."""
    return float(np.max(_values(values, "figures", positive=False)))


def step_min_pct(freq_by_band):
    """Return the least drop in percent from one band to the next slower band.

    Bands run from 0 (fastest) upward, so a band faster than the one before gives a negative step.
    """
    freq = _values(freq_by_band, "band frequencies", least=2)
    steps = (freq[:-1] - freq[1:]) / freq[:-1] * 100
    return float(np.min(steps))


def overlap_min_pct(f_top_by_band, f_bottom_by_band):
    """Return the least overlap of adjacent bands in percent of the smaller fine range.

    f_top is each band's frequency at the bottom of the control window (0.40 V) and f_bottom at
    its top (0.75 V), since the ring slows as the control rises. A gap gives a negative overlap.
    """
    top = _values(f_top_by_band, "top frequencies", least=2)
    bottom = _values(f_bottom_by_band, "bottom frequencies", least=2)
    if top.size != bottom.size:
        raise TuningError(f"{top.size} top frequencies against {bottom.size} bottom frequencies")
    fine = top - bottom
    if np.any(fine <= 0):
        band = int(np.flatnonzero(fine <= 0)[0])
        raise TuningError(f"band {band} has no fine range: top {top[band]:g} against bottom {bottom[band]:g}")

    overlap = (top[1:] - bottom[:-1]) / np.minimum(fine[:-1], fine[1:]) * 100
    return float(np.min(overlap))


def kvco_ratios(vctrl, freq, v_mid=0.575, v_lo=0.475, v_hi=0.675):
    """Return the least and greatest local gain over [v_lo, v_hi], relative to the gain at v_mid.

    The gain is taken by second-order central differences on the given grid, one-sided at its
    ends. A point whose gain has the opposite sign of the gain at v_mid gives a negative ratio
    rather than its magnitude, to avoid hiding a fold in the tuning curve.
    """
    control = _values(vctrl, "control voltages", least=2, positive=False)
    frequency = _values(freq, "frequencies", least=2)
    if control.size != frequency.size:
        raise TuningError(f"{control.size} control voltages against {frequency.size} frequencies")
    v_mid, v_lo, v_hi = _values([v_mid, v_lo, v_hi], "v_mid, v_lo and v_hi", positive=False)
    if v_hi < v_lo:
        raise TuningError(f"control window [{v_lo:g}, {v_hi:g}] is empty")

    # Accept a sweep in either direction
    if np.all(np.diff(control) < 0):
        control = control[::-1]
        frequency = frequency[::-1]
    elif np.any(np.diff(control) <= 0):
        raise TuningError("control voltages are not strictly monotonic")
    if v_lo < control[0] - GRID_SLACK or v_hi > control[-1] + GRID_SLACK:
        raise TuningError(f"grid [{control[0]:g}, {control[-1]:g}] does not cover [{v_lo:g}, {v_hi:g}]")

    # Find the middle point on the grid
    near = np.flatnonzero(np.abs(control - v_mid) <= GRID_SLACK)
    if near.size != 1:
        raise TuningError(f"v_mid {v_mid:g} is not a point of the control grid")

    # Count a gain as zero when it moves the ring by less than a part per billion over the sweep
    gain = np.gradient(frequency, control, edge_order=1)
    if abs(gain[near[0]]) * (control[-1] - control[0]) <= 1e-9 * np.max(frequency):
        raise TuningError(f"gain at v_mid {v_mid:g} is zero")

    inside = (control >= v_lo - GRID_SLACK) & (control <= v_hi + GRID_SLACK)
    ratio = gain[inside] / gain[near[0]]
    return float(np.min(ratio)), float(np.max(ratio))


def analog_units(period_at_vlo, period_at_vhi, period_at_vmid):
    """Return the least fine range over the bands, in mean unit steps of the bank.

    The unit step is the period span from band 0 to band 31 at mid control over 31.
    """
    low = _per_band(period_at_vlo, "periods at v_lo")
    high = _per_band(period_at_vhi, "periods at v_hi")
    middle = _per_band(period_at_vmid, "periods at v_mid")
    unit = (middle[-1] - middle[0]) / (BANDS - 1)
    if unit <= 0:
        raise TuningError(f"band 31 is not slower than band 0 at mid control (unit step {unit:g} s)")
    return float(np.min((high - low) / unit))


def span_ratio(f_band0_mid, f_band31_mid):
    """Return band 0 over band 31 frequency at mid control."""
    fast, slow = _values([f_band0_mid, f_band31_mid], "span frequencies")
    return float(fast / slow)


def pushing_pct_per_v(f_down, f_up, f_nominal, v_down, v_up):
    """Return the supply pushing, df/f per volt in percent, from runs at two supplies around the nominal one."""
    f_down, f_up, f_nominal, v_down, v_up = _values([f_down, f_up, f_nominal, v_down, v_up], "pushing inputs")
    if v_up <= v_down:
        raise TuningError(f"supply {v_up:g} V is not above {v_down:g} V")
    return float((f_up - f_down) / f_nominal / (v_up - v_down) * 100)
