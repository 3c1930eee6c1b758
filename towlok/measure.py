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


def drift_ps(reference_edges, feedback_edges, cycles=10):
    """|Mean offset over the last cycles reference edges - mean over the cycles before them|, in ps."""
    window = last_reference_edges(reference_edges, 2 * cycles - 1)
    offsets = phase_offsets(window, feedback_edges)
    return abs(float(np.mean(offsets[cycles:]) - np.mean(offsets[:cycles]))) * 1e12


def count_error(reference_edges, oscillator_edges, cycles=20, divide=DIVIDE):
    """|oscillator rising edges in the last cycles reference cycles - divide x cycles|."""
    window = last_reference_edges(reference_edges, cycles)
    inside = np.count_nonzero((oscillator_edges >= window[0]) & (oscillator_edges < window[-1]))
    return abs(inside - divide * cycles)


def oscillator_frequency(edges, after, least=10):
    """Mean frequency from the rising edges after a time; at least `least` whole cycles."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after]
    if len(edges) < least + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} oscillator cycles after {after * 1e9:.1f} ns, {least} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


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
    """High time over period of the cycle farthest from 50 %, at the differential zero crossings, in %."""
    rising = cycle_edges(time, differential, start, stop)
    falling = crossings(time, differential, 0.0, rising=False)
    ratios = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise MeasureError("an output cycle without exactly one falling crossing")
        ratios.append((fall[0] - first) / (second - first))
    ratios = np.array(ratios)
    return float(ratios[np.argmax(np.abs(ratios - 0.5))]) * 100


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


def running_integral(time, value):
    """Trapezoidal integral of a checked waveform from its first point to each point."""
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])


def cycle_averages(time, value, edges):
    """Mean of a waveform over each interval between successive edges, at the interval's middle."""
    time, (value,) = _checked(time, value)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if len(edges) < 2:
        raise MeasureError("fewer than two edges inside the run")
    middles = (edges[:-1] + edges[1:]) / 2
    # Integrate once, then difference at the edges
    at_edges = np.interp(edges, time, running_integral(time, value))
    return middles, np.diff(at_edges) / np.diff(edges)


def window_frequencies(edges, starts, length, least=10):
    """Mean frequency of the rising edges inside each window from a start over length; least whole cycles each."""
    edges = np.asarray(edges, dtype=float)
    if not length > 0:
        raise MeasureError("a window needs a positive length")
    return np.array([oscillator_frequency(edges[edges <= start + length], after=start, least=least)
                     for start in np.asarray(starts, dtype=float)])


def window_charges(time, current, starts, length):
    """Charge of a current over each window from a start over length (C)."""
    time, (current,) = _checked(time, current)
    starts = np.asarray(starts, dtype=float)
    if not length > 0:
        raise MeasureError("a window needs a positive length")
    if starts.ndim != 1 or len(starts) == 0 or not np.all(np.isfinite(starts)):
        raise MeasureError("no window starts")
    if starts.min() < time[0] or starts.max() + length > time[-1]:
        raise MeasureError("a window lies outside the run")
    charge = running_integral(time, current)
    return np.interp(starts + length, time, charge) - np.interp(starts, time, charge)


def first_cycles_excess(charges, offsets, current, first=2, settled=2, spread=0.05):
    """Charge into vcp in each of the first cycles beyond what its phase offset asks for (C).

    A late fb takes current x offset off vcp. What the pump puts in beyond that is compared with
    the mean of the last settled cycles, which must agree to spread of their charge (0.5 fC at
    least), or the pump has not reached its periodic state within the run.
    """
    charges = np.asarray(charges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if charges.ndim != 1 or len(charges) < first + settled or offsets.shape != charges.shape:
        raise MeasureError(f"{charges.size} charges and {offsets.size} offsets, {first + settled} of each needed")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(offsets)) and np.isfinite(current) and current > 0):
        raise MeasureError("a charge, offset or the current is not finite, or the current is not positive")
    beyond = charges + current * offsets
    tail = beyond[-settled:]
    if np.ptp(tail) > max(spread * np.mean(np.abs(charges[-settled:])), 0.5e-15):
        raise MeasureError(f"the last {settled} cycles differ by {np.ptp(tail) * 1e15:.2f} fC, "
                           "so the pump has not settled")
    return beyond[:first] - float(np.mean(tail))


def model_error_pct(measured, model, step):
    """Largest |measured - model| over a step response, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or len(measured) == 0:
        raise MeasureError("no measured offsets")
    if model.shape != measured.shape:
        raise MeasureError(f"{len(model)} model offsets against {len(measured)} measured")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("an offset is nan or inf")
    if not np.isfinite(step) or step == 0:
        raise MeasureError("the step is zero or not finite")
    return float(np.max(np.abs(measured - model)) / abs(step)) * 100


def window_gap_ps(measured, model, cycles):
    """Largest |measured - model| over the last cycles offsets of a step response, in ps."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or model.shape != measured.shape:
        raise MeasureError(f"{model.size} model offsets against {measured.size} measured")
    if cycles < 1 or len(measured) < cycles:
        raise MeasureError(f"{len(measured)} offsets, {cycles} needed")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("an offset is nan or inf")
    return float(np.max(np.abs(measured[-cycles:] - model[-cycles:]))) * 1e12


def step_capacitance(time, current, edges, before, after, step_v, least=10):
    """Capacitance from the charge that a node took over a voltage step (F).

    The charge is averaged over whole oscillator cycles inside the window before the step and the
    one after it, because the varactor's ripple current at twice the frequency swamps a plain
    integral. The current flows into the node.
    """
    time, (current,) = _checked(time, current)
    if step_v == 0 or not np.isfinite(step_v):
        raise MeasureError("the voltage step is zero or not finite")
    charge = running_integral(time, current)
    edges = np.asarray(edges, dtype=float)
    levels = []
    for start, stop in (before, after):
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < least + 1:
            raise MeasureError(f"{max(len(inside) - 1, 0)} whole cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        levels.append(time_average(time, charge, inside[0], inside[-1]))
    return (levels[1] - levels[0]) / step_v


def correction_ratio(offsets, lock_offset, model):
    """Part of a phase step that the loop removed over its cycles, against the part that the model removed.

    offsets are the loop's fb - ref at each reference edge, starting with the step, and lock_offset
    the offset that the loop holds in lock. model is the model's response to the same step about
    that lock, over the same edges. A loop that moves the wrong way gives a negative ratio.
    """
    offsets = np.asarray(offsets, dtype=float)
    model = np.asarray(model, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2:
        raise MeasureError("a correction needs at least two offsets")
    if model.shape != offsets.shape:
        raise MeasureError(f"{len(model)} model offsets against {len(offsets)} measured")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(model)) and np.isfinite(lock_offset)):
        raise MeasureError("an offset is nan or inf")
    step = offsets[0] - lock_offset
    if step == 0 or abs(model[0] - step) > 1e-3 * abs(step):
        raise MeasureError("the model's response does not start from the loop's own step")
    predicted = (model[0] - model[-1]) / model[0]
    if abs(predicted) < 0.05:
        raise MeasureError("the model removes under 5 % of the step over these cycles")
    return float((offsets[0] - offsets[-1]) / step / predicted)
