"""Closed-loop measurements"""

import numpy as np

from havring.measure import MeasureError, as_vector


def _number(value, name, positive=False):
    if isinstance(value, bool):
        raise MeasureError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {number}")
    if positive and number <= 0:
        raise MeasureError(f"{name} is not positive: {number}")
    return number


def _levels(values, name, size):
    array = as_vector(values, name, least=1)
    if array.size != size:
        raise MeasureError(f"{name} has {array.size} samples against {size} time points")
    if np.any((array != 0) & (array != 1)):
        raise MeasureError(f"{name} holds a level that is neither 0 nor 1")
    return array.astype(bool)


def lock_time_s(t, lock, out_en, start=0.0):
    """Return the time from start until lock and out_en are both high for good.

    The record gives both levels (0 or 1) at each time. The answer is the first time of the final
    stretch in which both stay high to the end of the record, so a lock that is lost and regained
    counts from the second lock.
    """
    time = as_vector(t, "time", least=1)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    start = _number(start, "start")
    both = _levels(lock, "lock", time.size) & _levels(out_en, "out_en", time.size)
    if not both[-1]:
        raise MeasureError("the record does not end with lock and out_en high")
    low = np.flatnonzero(~both)
    first = 0 if low.size == 0 else low[-1] + 1
    if time[first] < start:
        raise MeasureError(f"lock at {time[first]:g} s comes before the start at {start:g} s")
    return float(time[first] - start)


def monitor_error_pct(count, f_true_hz, f_ref_hz=50e6, ref_cycles=1024, prescale=8):
    """Return the monitor's error in percent, signed, from its count of the prescaler over ref_cycles."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise MeasureError(f"count is not a whole number of at least 0: {count!r}")
    f_true = _number(f_true_hz, "true frequency", positive=True)
    f_ref = _number(f_ref_hz, "reference frequency", positive=True)
    cycles = _number(ref_cycles, "reference cycles", positive=True)
    scale = _number(prescale, "prescale", positive=True)
    reading = count * scale * f_ref / cycles
    return float((reading - f_true) / f_true * 100)


def worst_monitor_error_pct(readings, f_ref_hz=50e6, ref_cycles=1024, prescale=8):
    """Return the largest magnitude of the monitor's error over (count, true frequency) readings."""
    if not readings:
        raise MeasureError("no monitor readings")
    errors = []
    for entry in readings:
        try:
            count, f_true = entry
        except (TypeError, ValueError):
            raise MeasureError(f"reading {entry!r} is not a (count, frequency) pair") from None
        errors.append(abs(monitor_error_pct(count, f_true, f_ref_hz, ref_cycles, prescale)))
    return max(errors)


def _record(edges, errors, name, count):
    if edges is None or errors is None:
        raise MeasureError(f"the {name} record is missing")
    edges = as_vector(list(edges), f"{name} edge times", least=1)
    errors = as_vector(list(errors), f"{name} phase errors", least=1)
    if edges.size != errors.size:
        raise MeasureError(f"the {name} record has {edges.size} edge times against {errors.size} phase errors")
    if edges.size < count:
        raise MeasureError(f"the {name} record has {edges.size} edges, needs {count}")
    return edges[:count], errors[:count]


def model_agreement_pct(model_edges, model_errors, transistor_edges, transistor_errors, period_s, count=None):
    """Return the model's disagreement with the transistors over a phase step, sqrt(sum d^2 / sum e^2) in percent.

    Each record gives the reference edges' times, counted from its own step, and the phase error (fb minus
    ref) at each. d is the model's error less the transistors' and e the transistors' error. The edges pair
    by index, and every pair must fall within a quarter of the reference period of each other, so that a
    record that drops or adds an edge fails. count edges are compared, all of the transistors' by default.
    """
    period = _number(period_s, "reference period", positive=True)
    if count is None:
        count = 0 if transistor_errors is None else len(transistor_errors)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise MeasureError(f"count is not a whole number of at least 2: {count!r}")
    model_times, model = _record(model_edges, model_errors, "model", count)
    transistor_times, transistors = _record(transistor_edges, transistor_errors, "transistor", count)
    if np.any(np.diff(model_times) <= 0) or np.any(np.diff(transistor_times) <= 0):
        raise MeasureError("edge times are not strictly increasing")
    apart = np.abs(model_times - transistor_times)
    if np.max(apart) > period / 4:
        worst = int(np.argmax(apart))
        raise MeasureError(f"edge {worst} of the two records lies {apart[worst] * 1e9:.2f} ns apart, so they are "
                           "not aligned")
    scale = float(np.sum(transistors ** 2))
    if scale == 0:
        raise MeasureError("the transistors' phase error is zero at every edge, so there is no step to compare")
    return float(np.sqrt(np.sum((model - transistors) ** 2) / scale) * 100)
