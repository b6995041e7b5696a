"""Loop bandwidth and peaking by band"""

import argparse
import math
import sys

import numpy as np

from model.measure import MeasureError, bandwidth_peaking
from model.tables import BANDS, Tables, TablesError

# Gain of the slope trim rule, and the default of the logic's register
TRIM_GAIN = 60

N_RANGE = range(16, 21)
COUNT_CYCLES = 32
TRIM_CODES = (1, 63)
BANDWIDTH_RANGE_HZ = (1.5e6, 3.5e6)
POINTS = 1500
GRID_SLACK_V = 1e-3


class ResponseError(ValueError):
    pass


def _positive(value, name):
    if isinstance(value, bool):
        raise ResponseError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ResponseError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ResponseError(f"{name} must be positive and finite, not {number:g}")
    return number


def ring_count(tables, band, vctrl, temp=None, vdd=None):
    """Ring cycles counted in COUNT_CYCLES reference cycles at a fixed control voltage."""
    return math.floor(tables.frequency(band, vctrl, temp, vdd) * COUNT_CYCLES / tables.f_ref_hz)


def trim_code(tables, band, n, gain=TRIM_GAIN, temp=None, vdd=None):
    """The logic's trim rule: round(gain * N / (count at vlo - count at vhi)), held to the DAC's codes.

    A band with no slope between the taps takes the top code.
    """
    low, high = tables.tap("vlo", vdd), tables.tap("vhi", vdd)

    # A tap beyond the table would count at the table's end and understate the slope
    grid = tables.ring_vctrl
    if low < grid[0] - GRID_SLACK_V or high > grid[-1] + GRID_SLACK_V:
        raise ResponseError(f"taps {low:.3f} and {high:.3f} V reach outside the ring table's "
                            f"{grid[0]:.3f} to {grid[-1]:.3f} V")
    return trim_from_counts(ring_count(tables, band, low, temp, vdd), ring_count(tables, band, high, temp, vdd), n,
                            gain)


def trim_from_counts(count_low, count_high, n, gain=TRIM_GAIN):
    """The pump code from the band's counts at vlo and at vhi, as the logic computes it."""
    slope = count_low - count_high
    if slope <= 0:
        return TRIM_CODES[1]
    return min(max(math.floor(gain * n / slope + 0.5), TRIM_CODES[0]), TRIM_CODES[1])


def lock_voltage(tables, band, target_hz, temp=None, vdd=None):
    """Control voltage between vtl and vth at which the band runs at target, or None outside that window."""
    low, high = tables.tap("vtl", vdd), tables.tap("vth", vdd)
    if not tables.frequency(band, high, temp, vdd) <= target_hz <= tables.frequency(band, low, temp, vdd):
        return None

    # Bisect, since the ring slows monotonically as vctrl rises
    for _ in range(60):
        middle = (low + high) / 2
        if tables.frequency(band, middle, temp, vdd) > target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def kvco_hz_per_v(tables, band, vctrl, temp=None, vdd=None):
    """Local |df/dv| of a band from the parabola of period through the three nearest table points.

    The parabola smooths the corners that linear interpolation leaves at the table's points, which
    the transistors don't have.
    """
    grid = tables.ring_vctrl
    curve = tables.period_curve(band, temp, vdd)
    if len(grid) < 3:
        raise ResponseError("the ring table needs three control voltages for a local gain")
    nearest = sorted(range(len(grid)), key=lambda k: abs(grid[k] - vctrl))[:3]
    x = [grid[k] for k in sorted(nearest)]
    y = [curve[k] for k in sorted(nearest)]
    coefficients = np.polyfit(x, y, 2)
    period = np.polyval(coefficients, vctrl)
    slope = np.polyval(np.polyder(coefficients), vctrl)
    return float(abs(slope) / period ** 2)


def loop_gain(freq_hz, icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, f_ref_hz, sampled=True):
    """Open-loop gain at freq_hz of pump, filter impedance, ring and divider.

    L(s) = Icp * Z(s) * Kvco / (N * s), with Z(s) = (1 + s*R*C1) / (s * (C1 + C2) * (1 + s*R*Cs)) and
    Cs the series value of C1 and C2. The sampled form treats the pump's charge as one impulse a
    reference cycle and sums L(s + j*k*w_ref) over every k in closed form, from the partial fractions
    1/s^2 + (tz - tp)/s + (tp - tz)/(s + 1/tp) and the sums of 1/x and 1/x^2 over x + j*k*w_ref.
    Every value but the frequency must be positive and finite. A signed oscillator gain is refused,
    because its sign would silently halve the bandwidth and hide the peaking.
    """
    values = {"pump current": icp_a, "oscillator gain": kvco_hz_per_v, "divide ratio": n, "R": r_ohm,
              "C1": c1_f, "C2": c2_f, "reference frequency": f_ref_hz}
    icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, f_ref_hz = (_positive(value, name) for name, value in values.items())
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    total = c1_f + c2_f
    zero = r_ohm * c1_f
    pole = r_ohm * c1_f * c2_f / total
    scale = icp_a * kvco_hz_per_v / (n * total)
    if not sampled:
        return scale * (1 + s * zero) / (s ** 2 * (1 + s * pole))
    half = 0.5 / f_ref_hz
    single = half / np.tanh(s * half)
    double = (half / np.sinh(s * half)) ** 2
    shifted = half / np.tanh((s + 1 / pole) * half)
    return scale * (double + (zero - pole) * single + (pole - zero) * shifted)


def closed_loop(freq_hz, icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, f_ref_hz, sampled=True):
    """Output phase over N times reference phase: L(s) / (1 + the sampled L)."""
    direct = loop_gain(freq_hz, icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, f_ref_hz, sampled=False)
    total = loop_gain(freq_hz, icp_a, kvco_hz_per_v, n, r_ohm, c1_f, c2_f, f_ref_hz, sampled=sampled)
    return direct / (1 + total)


def band_rows(tables, gain=TRIM_GAIN, temp=None, vdd=None, sampled=True):
    """Bandwidth and peaking for every band and N that locks inside the window, and the bands never used."""
    freq = np.logspace(4, math.log10(tables.f_ref_hz / 2), POINTS)
    r, c1, c2 = (tables.filter[key] for key in ("r_ohm", "c1_f", "c2_f"))
    rows = []
    unused = []
    for band in range(BANDS):
        found = False
        for n in N_RANGE:
            vctrl = lock_voltage(tables, band, n * tables.f_ref_hz, temp, vdd)
            if vctrl is None:
                continue
            found = True
            code = trim_code(tables, band, n, gain, temp, vdd)

            # The pulse that lengthens takes either side's current, so the mean stands for both
            icp = (tables.i_faster(code, vctrl) + tables.i_slower(code, vctrl)) / 2
            kvco = kvco_hz_per_v(tables, band, vctrl, temp, vdd)
            response = closed_loop(freq, icp, kvco, n, r, c1, c2, tables.f_ref_hz, sampled)
            try:
                bandwidth, peaking = bandwidth_peaking(freq, response)
            except MeasureError as error:
                raise ResponseError(f"band {band} at N = {n}: {error}") from None
            rows.append({"band": band, "n": n, "vctrl": vctrl, "kvco_hz_per_v": kvco, "code": code, "icp_a": icp,
                         "bandwidth_hz": bandwidth, "peaking_db": peaking})
        if not found:
            unused.append(band)
    if not rows:
        raise ResponseError(f"no band locks any N from {N_RANGE.start} to {N_RANGE.stop - 1} at {tables.corner}")
    return rows, unused


def centring(rows_by_corner):
    """Log distance of the bandwidth extremes from the allowed range's geometric centre (0 when centred)."""
    widths = [row["bandwidth_hz"] for rows in rows_by_corner for row in rows]
    centre = math.sqrt(BANDWIDTH_RANGE_HZ[0] * BANDWIDTH_RANGE_HZ[1])
    return math.log(math.sqrt(min(widths) * max(widths)) / centre)


def choose_gain(tables_list, gains=range(20, 201)):
    """Whole trim gain that puts the bandwidth extremes over every corner nearest the range's centre."""
    best = None
    for gain in gains:
        miss = abs(centring([band_rows(tables, gain)[0] for tables in tables_list]))
        if best is None or miss < best[1]:
            best = (gain, miss)
    return best[0]


def report(tables, gain):
    rows, unused = band_rows(tables, gain)
    print(f"corner {tables.corner}, trim gain {gain}")
    print(" band  N   vctrl V  Kvco MHz/V  code  Icp uA  bandwidth MHz  peaking dB")
    for row in rows:
        print(f" {row['band']:4d} {row['n']:3d}  {row['vctrl']:.4f}  {row['kvco_hz_per_v'] / 1e6:9.1f}  {row['code']:4d}"
              f"  {row['icp_a'] * 1e6:6.1f}  {row['bandwidth_hz'] / 1e6:13.3f}  {row['peaking_db']:10.2f}")
    if unused:
        print("bands that no N from 16 to 20 locks, skipped: " + ", ".join(map(str, unused)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandwidth and peaking of every used band")
    parser.add_argument("tables", nargs="+", help="tables.json of each corner")
    parser.add_argument("--gain", type=int, default=None, help="trim gain (default: centre it over the corners)")
    args = parser.parse_args(argv)
    try:
        corners = [Tables.load(path) for path in args.tables]
        gain = choose_gain(corners) if args.gain is None else args.gain
        rows = [report(tables, gain) for tables in corners]
    except (OSError, TablesError, ResponseError) as error:
        print(f"response failed: {error}", file=sys.stderr)
        return 1
    every = [row for corner in rows for row in corner]
    print(f"trim_gain = {gain}")
    print(f"bw_min_mhz = {min(row['bandwidth_hz'] for row in every) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(row['bandwidth_hz'] for row in every) / 1e6:.4f}")
    print(f"peaking_max_db = {max(row['peaking_db'] for row in every):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
