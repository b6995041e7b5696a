"""Reference spur, pump match and detector offset"""

import numpy as np

from havring import measure

HARMONICS = 3
LEAST_CYCLES = 4
SAMPLES_PER_CYCLE = 1024
# A running control voltage always ripples by far more, so less than this at every harmonic marks a held node
LEAST_RIPPLE = 1e-9


class SpurError(ValueError):
    pass


def _vector(values, name, least=1):
    if values is None:
        raise SpurError(f"{name} is missing")
    return measure.as_vector(values, name, least=least, error=SpurError)


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SpurError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise SpurError(f"{name} must be positive and finite, not {number}")
    return number


def clean_record(time, values, name="signal"):
    """Return time and values with exact repeats of a time point dropped, checking the order.

    ngspice writes some time points twice at breakpoints, so a repeated time is dropped, while a time
    that runs backwards is an error.
    """
    t = _vector(time, "time", least=2)
    v = _vector(values, name, least=2)
    if v.size != t.size:
        raise SpurError(f"{name} has {v.size} samples against {t.size} time points")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise SpurError("time runs backwards")
    keep = np.concatenate([[True], steps > 0])
    return t[keep], v[keep]


def harmonic_amplitudes(time, voltage, f_ref, harmonics=HARMONICS, least_cycles=LEAST_CYCLES):
    """Peak amplitude of the voltage at 1 to harmonics times f_ref, over the last whole reference cycles.

    The record is resampled onto a uniform grid and fitted, in least squares, with a straight line and
    the harmonics together, so a slow drift of the control voltage is not read as ripple.
    """
    f_ref = _positive(f_ref, "f_ref")
    t, v = clean_record(time, voltage, "voltage")
    if t.size < 2:
        raise SpurError("the record holds a single time point")
    cycles = int(np.floor((t[-1] - t[0]) * f_ref * (1 + 1e-9)))
    if cycles < least_cycles:
        raise SpurError(f"the record spans {cycles} reference cycles, needs at least {least_cycles}")

    # Resample the last whole cycles
    count = cycles * SAMPLES_PER_CYCLE
    grid = t[-1] - cycles / f_ref + np.arange(count) / (SAMPLES_PER_CYCLE * f_ref)
    sampled = np.interp(grid, t, v)

    # Fit a line and the harmonics together
    phase = 2 * np.pi * f_ref * (grid - grid[0])
    columns = [np.ones(count), (grid - grid.mean()) * f_ref]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return [float(np.hypot(solution[2 * k], solution[2 * k + 1])) for k in range(1, harmonics + 1)]


def spur_dbc(time, voltage, f_ref, kvco_hz_per_v, harmonics=HARMONICS, least_cycles=LEAST_CYCLES):
    """Worst reference spur of the oscillator in dBc, with the spur at each harmonic of f_ref.

    A ripple of amplitude V_k at k f_ref frequency-modulates the ring by Kvco V_k, and each first
    sideband lies 20 log10(Kvco V_k / (2 k f_ref)) below the carrier.
    """
    f_ref = _positive(f_ref, "f_ref")
    try:
        kvco = abs(float(kvco_hz_per_v))
    except (TypeError, ValueError):
        raise SpurError(f"Kvco is not a number: {kvco_hz_per_v!r}") from None
    kvco = _positive(kvco, "|Kvco|")
    amplitudes = harmonic_amplitudes(time, voltage, f_ref, harmonics, least_cycles)
    if max(amplitudes) < LEAST_RIPPLE:
        raise SpurError(f"the voltage ripples by {max(amplitudes):.3g} V at most, so it is not a running control voltage")
    spurs = [20 * np.log10(kvco * amplitude / (2 * k * f_ref)) if amplitude > 0 else -np.inf
             for k, amplitude in enumerate(amplitudes, start=1)]
    return float(max(spurs)), [float(spur) for spur in spurs]


def pump_mismatch_pct(source, sink):
    """Worst mismatch of source against sink current in percent, with the index where it lies.

    The currents are arrays of the same shape (for example code by control voltage), compared point
    by point as |Isrc - Isnk| over the mean of their magnitudes.
    """
    if source is None or sink is None:
        raise SpurError("a pump current is missing")
    try:
        up = np.asarray(source, dtype=float)
        down = np.asarray(sink, dtype=float)
    except (TypeError, ValueError):
        raise SpurError("a pump current is not numeric") from None
    if up.size == 0 or down.size == 0:
        raise SpurError("a pump current is empty")
    if up.shape != down.shape:
        raise SpurError(f"source currents of shape {up.shape} against sink currents of shape {down.shape}")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise SpurError("a pump current is not finite")
    mean = (np.abs(up) + np.abs(down)) / 2
    if np.any(mean <= 0):
        raise SpurError("the pump carries no current at some point")
    mismatch = 100 * np.abs(np.abs(up) - np.abs(down)) / mean
    index = np.unravel_index(int(np.argmax(mismatch)), mismatch.shape)
    return float(mismatch[index]), tuple(int(k) for k in index)


def zero_charge_offset(offsets, charges):
    """Phase offset at which the net charge per cycle crosses zero, by linear interpolation.

    offsets are the feedback edge's delays after the reference edge, in any order. The charges must
    change sign exactly once over the sorted offsets.
    """
    x = _vector(offsets, "offsets", least=2)
    q = _vector(charges, "charges", least=2)
    if q.size != x.size:
        raise SpurError(f"{q.size} charges against {x.size} offsets")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0):
        raise SpurError("two charges share one offset")
    signs = np.sign(q)
    flips = np.count_nonzero(np.diff(signs[signs != 0]) != 0)
    zeros = np.flatnonzero(signs == 0)
    if flips > 1 or zeros.size > 1 or (zeros.size == 0 and flips == 0):
        raise SpurError(f"the net charge changes sign {flips} times and is zero at {zeros.size} offsets over "
                        f"{x[0] * 1e12:.0f} to {x[-1] * 1e12:.0f} ps, so it has no single zero")

    # A charge of exactly zero must lie where the sign turns
    if zeros.size == 1:
        z = zeros[0]
        if flips == 1 and not (np.all(signs[:z] == signs[0]) and np.all(signs[z + 1:] == signs[-1])):
            raise SpurError("the net charge is zero away from where its sign turns")
        return float(x[z])

    k = int(np.flatnonzero(signs[:-1] != signs[1:])[0])
    return float(x[k] - q[k] * (x[k + 1] - x[k]) / (q[k + 1] - q[k]))
