"""Figures of the closed-loop transient."""

import numpy as np

DIVIDE = 16


class MeasureError(ValueError):
    pass


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("a signal and its time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds nan or inf")
        arrays.append(signal)
    return time, arrays


def crossings(time, value, level, rising=True):
    """Times at which the value crosses the level, linearly interpolated."""
    time, (value,) = _checked(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def last_reference_edges(reference_edges, cycles):
    """The last cycles+1 reference edges, which bound the last `cycles` reference cycles."""
    if len(reference_edges) < cycles + 1:
        raise MeasureError(f"{len(reference_edges)} reference edges, {cycles + 1} needed")
    return reference_edges[-(cycles + 1):]


def phase_offsets(reference_edges, feedback_edges):
    """Feedback edge minus the nearest reference edge, for each reference edge (s)."""
    if len(feedback_edges) == 0:
        raise MeasureError("no feedback edge")
    feedback_edges = np.asarray(feedback_edges)
    nearest = np.abs(feedback_edges[None, :] - np.asarray(reference_edges)[:, None]).argmin(axis=1)
    return feedback_edges[nearest] - reference_edges


def lock_error_ps(reference_edges, feedback_edges, cycles=20):
    """Largest |feedback - reference| over the last cycles reference edges, in ps."""
    window = last_reference_edges(reference_edges, cycles)[1:]
    return float(np.max(np.abs(phase_offsets(window, feedback_edges)))) * 1e12


def count_error(reference_edges, oscillator_edges, cycles=20, divide=DIVIDE):
    """|oscillator rising edges in the last cycles reference cycles - divide x cycles|."""
    window = last_reference_edges(reference_edges, cycles)
    inside = np.count_nonzero((oscillator_edges >= window[0]) & (oscillator_edges < window[-1]))
    return abs(inside - divide * cycles)


def cycle_edges(time, differential, start, stop):
    """Rising zero crossings of a differential signal within the window; at least two."""
    edges = crossings(time, differential, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError("fewer than two output cycles in the window")
    return edges


def swing_mvpp(time, differential, start, stop):
    """Smallest peak-to-peak of the differential output over its cycles in the window, in mV."""
    time, (differential,) = _checked(time, differential)
    edges = cycle_edges(time, differential, start, stop)
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = differential[(time >= first) & (time < second)]
        if len(inside) < 4:
            raise MeasureError("an output cycle has fewer than four points")
        swings.append(inside.max() - inside.min())
    return float(min(swings)) * 1e3


def duty_pct(time, differential, start, stop):
    """Mean high time over period at the differential zero crossings, in %."""
    rising = cycle_edges(time, differential, start, stop)
    falling = crossings(time, differential, 0.0, rising=False)
    ratios = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise MeasureError("an output cycle without exactly one falling crossing")
        ratios.append((fall[0] - first) / (second - first))
    return float(np.mean(ratios)) * 100


def time_average(time, value, start, stop):
    """Mean of a waveform over the window, weighted by time."""
    time, (value,) = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the run")
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def average_power_mw(time, voltage, current, start, stop):
    """Mean of voltage x current (current delivered by the supply) over the window, in mW."""
    time, (voltage, current) = _checked(time, voltage, current)
    return time_average(time, voltage * current, start, stop) * 1e3
