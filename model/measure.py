"""Record checks and loop response measurements"""

import numpy as np

HALF_POWER = 1 / np.sqrt(2)


class MeasureError(ValueError):
    pass


def as_vector(values, name, least=1, error=MeasureError):
    """Return values as a finite 1-D float array of at least `least` entries, or raise `error`."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise error(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise error(f"{name} has {array.ndim} dimensions, expected 1")
    if array.size < least:
        raise error(f"{name} has {array.size} values, needs at least {least}")
    if not np.all(np.isfinite(array)):
        raise error(f"{name} holds a value that is not finite")
    return array


def bandwidth_peaking(freq_hz, response):
    """Return the -3 dB bandwidth (Hz) and the peaking (dB) of a closed-loop response.

    Both are taken relative to the response at the lowest frequency, which must lie well inside the
    loop's bandwidth. The response may be complex or a magnitude. The crossing is interpolated in
    decibels against log frequency.
    """
    freq = as_vector(freq_hz, "frequencies", least=3)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not positive and strictly ascending")
    try:
        magnitude = np.abs(np.asarray(response, dtype=complex))
    except (TypeError, ValueError):
        raise MeasureError("response is not numeric") from None
    if magnitude.ndim != 1 or magnitude.size != freq.size:
        raise MeasureError(f"response has shape {magnitude.shape} against {freq.size} frequencies")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("response holds a value that is zero or not finite")

    # Normalise to the lowest frequency
    gain_db = 20 * np.log10(magnitude / magnitude[0])
    below = np.flatnonzero(gain_db < 20 * np.log10(HALF_POWER))
    if below.size == 0:
        raise MeasureError(f"response stays within 3 dB up to {freq[-1]:g} Hz")
    k = below[0]

    # Interpolate the crossing between the samples either side
    level = 20 * np.log10(HALF_POWER)
    share = (level - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1])
    log_f = np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    return float(10 ** log_f), float(max(np.max(gain_db[:k + 1]), 0.0))
