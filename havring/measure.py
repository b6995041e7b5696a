"""Waveform and loop measurements"""

import numpy as np

from model.measure import MeasureError, as_vector


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    return number


_vector = as_vector


def _increasing(values, name, least=1):
    array = _vector(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v):
    time = _increasing(t, "time", least=2)
    value = _vector(v, "waveform", least=2)
    if value.size != time.size:
        raise MeasureError(f"waveform has {value.size} samples against {time.size} time points")
    return time, value


def _window(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window [{start:g}, {stop:g}] is empty")

    # Allow a rounding slack because a caller often passes the deck's tstop as stop
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window [{start:g}, {stop:g}] reaches outside the record "
                           f"[{time[0]:g}, {time[-1]:g}]")
    return start, stop


# Half-width of the crossing band when the caller gives none, as a share of the record's swing
HYSTERESIS_FRACTION = 0.1
# Shortest period, high time or low time that a clock may show, as a share of the longest of its kind
# in the window
GLITCH_FRACTION = 0.5


def _hysteresis(value, hysteresis):
    if hysteresis is None:
        return HYSTERESIS_FRACTION * float(np.max(value) - np.min(value))
    width = _number(hysteresis, "hysteresis")
    if width < 0:
        raise MeasureError(f"hysteresis {width:g} is negative")
    return width


def _edges(t, v, level, direction, hysteresis=None):
    level = _number(level, "level")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")
    width = _hysteresis(v, hysteresis)

    # Settle the state only outside the band, so that ringing inside it changes nothing
    state = np.zeros(v.size, dtype=int)
    state[v >= level + width] = 1
    state[v < level - width] = -1
    settled = np.flatnonzero(state)
    if settled.size < 2:
        return np.empty(0)
    change = np.flatnonzero(np.diff(state[settled]) != 0) + 1
    wanted = 1 if direction == "rise" else -1
    confirmed = settled[change[state[settled[change]] == wanted]]

    # Time each edge at its last crossing of the level itself before the band was left
    high = v >= level
    if direction == "rise":
        through = np.flatnonzero(~high[:-1] & high[1:])
    else:
        through = np.flatnonzero(high[:-1] & ~high[1:])
    index = through[np.searchsorted(through, confirmed, side="left") - 1]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossings(t, v, level, direction="rise", hysteresis=None):
    """Return the times at which v crosses level, interpolated linearly between samples.

    A crossing counts once v has left the band of level plus or minus hysteresis on the far side,
    and is timed where v last passed level itself. Without a hysteresis the band's half-width is
    HYSTERESIS_FRACTION of the record's swing; pass 0 to count every crossing. Ringing that leaves
    the band counts here. With the default band, frequency, periods and duty_pct refuse a record with
    a period, high time or low time under GLITCH_FRACTION of the longest of its kind in the window.
    """
    time, value = _waveform(t, v)
    return _edges(time, value, level, direction, hysteresis)


def _rises_inside(t, v, level, start, stop, least, hysteresis):
    time, value = _waveform(t, v)
    start, stop = _window(time, start, stop)
    rises = _edges(time, value, level, "rise", hysteresis)
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} rising crossings of {level:g} in [{start:g}, {stop:g}], "
                           f"needs at least {least}")

    # Refuse a glitch rather than count it, since a dip back through the band doubles the clock. A caller
    # who gives the hysteresis sets what counts as an edge, so the check is left out then.
    if hysteresis is None:
        _glitch_check(time, value, level, inside)
    return time, value, inside


def _glitch_check(time, value, level, rises):
    """Raise when a period, high time or low time is under GLITCH_FRACTION of the longest of its kind."""
    falls = _edges(time, value, level, "fall", None)
    within = falls[np.searchsorted(falls, rises[:-1], side="left")]
    spans = {"period": np.diff(rises), "high time": within - rises[:-1], "low time": rises[1:] - within}
    for kind, values in spans.items():
        longest = float(np.max(values))
        short = np.flatnonzero(values < GLITCH_FRACTION * longest)
        if short.size:
            first = short[0]
            raise MeasureError(f"{short.size} of {values.size} {kind}s from {rises[0]:g} s are under "
                               f"{GLITCH_FRACTION:g} of the longest, {longest:g} s, the first {values[first]:g} s "
                               f"at {rises[first]:g} s, so the clock glitches across {level:g}")


def frequency(t, v, level, start, stop, hysteresis=None):
    """Return the mean frequency over the whole periods between rising crossings inside the window."""
    _, _, rises = _rises_inside(t, v, level, start, stop, 3, hysteresis)
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def periods(t, v, level, start, stop, hysteresis=None):
    """Return the successive periods from rising edge to rising edge inside the window."""
    _, _, rises = _rises_inside(t, v, level, start, stop, 2, hysteresis)
    return np.diff(rises)


def duty_pct(t, v, level, start, stop, hysteresis=None):
    """Return the high time over the period in percent, over the whole periods inside the window."""
    time, value, rises = _rises_inside(t, v, level, start, stop, 2, hysteresis)

    # Take the fall inside each whole period, which exists because edges alternate
    falls = _edges(time, value, level, "fall", hysteresis)
    high = falls[np.searchsorted(falls, rises[:-1], side="left")] - rises[:-1]
    return float(100.0 * np.sum(high) / (rises[-1] - rises[0]))


def _pairs(ref_edges, fb_edges, ref_period):
    reference = _increasing(ref_edges, "reference edges")
    feedback = _increasing(fb_edges, "feedback edges")
    period = _number(ref_period, "reference period")
    if period <= 0:
        raise MeasureError(f"reference period {period:g} is not positive")

    # Pick the nearest feedback edge of every reference edge
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    offset = np.where(np.abs(early) < np.abs(late), early, late)

    # Drop reference edges with no feedback edge in reach
    paired = np.abs(offset) < period / 2
    if not np.any(paired):
        raise MeasureError("no feedback edge lies within half a reference period of a reference edge")
    return reference, reference[paired], offset[paired]


def phase_offsets(ref_edges, fb_edges, ref_period):
    """Return feedback minus reference edge time for every reference edge with a feedback edge in reach.

    A positive offset means the feedback is late. A feedback edge counts when it lies less than
    half a reference period from the reference edge.
    """
    _, _, offsets = _pairs(ref_edges, fb_edges, ref_period)
    return offsets


def phase_pairs(ref_edges, fb_edges, ref_period):
    """Return the reference edges that have a feedback edge in reach, and feedback minus reference at each."""
    _, paired, offsets = _pairs(ref_edges, fb_edges, ref_period)
    return paired, offsets


def lock_held(ref_edges, fb_edges, out_t, out_v, level, ratio, cycles=20, window=150e-12, spread=10e-12,
              ppm=100.0):
    """Judge lock over the last cycles reference edges and return (held, details).

    A reference edge is judged only when the output record runs on for half a reference period
    after it. Every judged edge must have its own feedback edge within half a period, and the span
    from half a period before the first to half a period after the last must hold exactly as many
    feedback edges as reference edges. Lock is then held when every offset is within window, the
    offsets spread by less than spread and the output frequency over the span is within ppm of
    ratio times the reference frequency.
    """
    number = _number(cycles, "cycles")
    if number != int(number) or number < 2:
        raise MeasureError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    cycles = int(number)
    ratio = _number(ratio, "ratio")
    window = _number(window, "window")
    spread = _number(spread, "spread")
    ppm = _number(ppm, "ppm")
    if ratio <= 0 or window <= 0 or spread <= 0 or ppm <= 0:
        raise MeasureError("ratio, window, spread and ppm must be positive")
    reference = _increasing(ref_edges, "reference edges", least=2)
    feedback = _increasing(fb_edges, "feedback edges", least=1)
    if feedback.size < cycles:
        raise MeasureError(f"{feedback.size} feedback edges in the whole record, needs {cycles} to judge lock")
    out_time, _ = _waveform(out_t, out_v)

    # Take the last reference edges that the record covers
    period = (reference[-1] - reference[0]) / (reference.size - 1)
    covered = reference[reference + period / 2 <= out_time[-1]]
    if covered.size < cycles:
        raise MeasureError(f"{covered.size} reference edges covered by the record, needs {cycles} to judge lock")
    judged = covered[-cycles:]
    first, last = judged[0], judged[-1]

    # Count the feedback edges over the span, and pair each reference edge with the nearest one
    inside = feedback[(feedback >= first - period / 2) & (feedback < last + period / 2)]
    after = np.clip(np.searchsorted(feedback, judged), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - judged
    early = feedback[before] - judged
    offsets = np.where(np.abs(early) < np.abs(late), early, late)
    paired = bool(inside.size == cycles and np.all(np.abs(inside - judged) < period / 2))

    # Compare the output with ratio times the reference
    ref_hz = float((cycles - 1) / (last - first))
    freq_hz = frequency(out_t, out_v, level, first, last)
    target = ratio * ref_hz
    ppm_error = (freq_hz - target) / target * 1e6

    # Judge the span
    spread_s = float(np.max(offsets) - np.min(offsets))
    max_abs_s = float(np.max(np.abs(offsets)))
    held = bool(paired and max_abs_s <= window and spread_s < spread and abs(ppm_error) <= ppm)
    details = {
        "offsets": offsets,
        "paired": paired,
        "ref_count": cycles,
        "fb_count": int(inside.size),
        "spread_s": spread_s,
        "max_abs_s": max_abs_s,
        "freq_hz": float(freq_hz),
        "ref_hz": ref_hz,
        "ppm_error": float(ppm_error),
    }
    return held, details


def static_phase_s(offsets):
    """Return the magnitude of the mean phase offset in seconds."""
    values = _vector(offsets, "offsets")
    return float(abs(np.mean(values)))


def _integral(time, value, start, stop):
    inner = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inner], [stop]))
    y = np.interp(x, time, value)
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def supply_power_w(t, currents, volts, start, stop):
    """Return the mean power delivered by the supplies over the window.

    currents maps each supply to its branch current as ngspice reports it, which is negative
    while the source delivers power. volts maps the same names to their voltages.
    """
    time = _increasing(t, "time", least=2)
    start, stop = _window(time, start, stop)
    if not currents:
        raise MeasureError("no supply currents given")
    names = set(currents)
    if names != set(volts):
        missing = sorted(names.symmetric_difference(volts))
        raise MeasureError("supplies without both a current and a voltage: " + ", ".join(map(str, missing)))

    # Sum volts times the delivered current
    energy = 0.0
    for name in sorted(currents):
        current = _vector(currents[name], f"current of {name}", least=2)
        if current.size != time.size:
            raise MeasureError(f"current of {name} has {current.size} samples against {time.size} time points")
        voltage = _number(volts[name], f"voltage of {name}")
        energy += voltage * -_integral(time, current, start, stop)

    power = energy / (stop - start)
    if power < 0:
        raise MeasureError(f"supplies absorb {-power:g} W in total; check the current signs")
    return power
