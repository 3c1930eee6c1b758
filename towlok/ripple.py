"""Supply ripple measurements"""

import math

import numpy as np

from towlok import measure

RIPPLE_HZ = 10e6
RIPPLE_VPP = 20e-3
REFERENCE_PERIOD = 4e-9
CYCLES_PER_RIPPLE = 25
TANK_PERIOD = 250e-12


class RippleError(ValueError):
    pass


def rail_source(level, name="vsupply", node="vdd", vpp=RIPPLE_VPP, frequency=RIPPLE_HZ):
    """The shared rail at level (V) with a sine of vpp peak to peak on it from time 0."""
    if not vpp > 0 or not frequency > 0:
        raise RippleError("the ripple needs a positive amplitude and frequency")
    return f"{name} {node} 0 dc {level:.6g} sin({level:.6g} {vpp / 2:.6g} {frequency:.6g} 0 0 0)"


def ripple_fit(times, values, frequency=RIPPLE_HZ, trend=True):
    """Peak to peak of the sine at frequency in samples at times, a mean and a straight line taken out with it."""
    return 2 * abs(ripple_phasor(times, values, frequency, trend))


def ripple_phasor(times, values, frequency=RIPPLE_HZ, trend=True):
    """The sine at frequency in samples at times as a complex amplitude against the ripple of rail_source.

    The ripple is a sin(2 pi f t) from time 0, so a sample sequence a sin(2 pi f t) + b cos(2 pi f t)
    gives a + jb: the real part moves with the rail (up when the rail is up), the imaginary part a
    quarter period ahead of it. Its magnitude is half the peak to peak, and a mean and a straight line
    are taken out with it.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or not np.all(np.isfinite(values)) \
            or not np.all(np.isfinite(times)):
        raise RippleError("the ripple fit needs finite samples and times of equal count")
    span = times[-1] - times[0] if len(times) else 0.0
    if len(times) < 8 or span * frequency < 0.9:
        raise RippleError(f"{len(times)} samples over {span * 1e9:.1f} ns do not cover one ripple period")
    phase = 2 * np.pi * frequency * times
    columns = [np.ones_like(times), np.cos(phase), np.sin(phase)]
    if trend:
        columns.append((times - times.mean()) / span)
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return complex(coefficients[2], coefficients[1])


def whole_periods(times, start, periods, frequency=RIPPLE_HZ):
    """Mask of the times inside periods whole ripple periods from start; fails unless samples reach both ends."""
    times = np.asarray(times, dtype=float)
    if periods < 1 or int(periods) != periods:
        raise RippleError(f"{periods} is not a whole number of ripple periods")
    stop = start + periods / frequency
    inside = (times >= start) & (times < stop)
    if not len(times) or times.min() > start + REFERENCE_PERIOD or times.max() < stop - REFERENCE_PERIOD:
        raise RippleError(f"the samples do not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return inside


# Pump offset

def cycle_offsets(charges, reference, feedback, gain):
    """Offset (s) of each reference cycle: its net charge into vcp over the detector's gain (A), plus fb's
    lateness at the detector's flops.

    fb late makes the pump take charge off vcp, so a cycle's charge reads gain x (offset - lateness).
    Adding the lateness back leaves the offset alone, without the input paths' own delay changes,
    which the model counts as the paths' part.
    """
    charges, reference, feedback = (np.asarray(value, dtype=float) for value in (charges, reference, feedback))
    if not gain > 0 or not math.isfinite(gain):
        raise RippleError(f"a detector gain of {gain} A is not positive")
    if len(charges) == 0 or charges.shape != reference.shape or not np.all(np.isfinite(charges)):
        raise RippleError("each cycle needs one finite charge and one reference edge")
    lateness = measure.phase_offsets(reference, feedback)
    if np.max(np.abs(lateness)) > REFERENCE_PERIOD / 8:
        raise RippleError(f"fb stands {np.max(np.abs(lateness)) * 1e12:.0f} ps from the reference at the detector")
    return charges / gain + lateness


def pump_offset(times, offsets, start, periods):
    """{"s_per_v", "phasor_s_per_v", "fit_pp_s", "raw_pp_s"}: the pump's offset for RIPPLE_VPP of ripple, over
    whole periods from start.

    s_per_v is the 10 MHz part of the offset over the ripple, and phasor_s_per_v the same part with its
    sign and phase (ripple_phasor) over the ripple's amplitude: its magnitude is s_per_v. An offset
    is positive when the pump puts charge into vcp with fb on time, as fb early does. The raw peak to
    peak of the cycles is kept beside them.
    """
    times, offsets = np.asarray(times, dtype=float), np.asarray(offsets, dtype=float)
    inside = whole_periods(times, start, periods)
    phasor = ripple_phasor(times[inside], offsets[inside])
    fitted = 2 * abs(phasor)
    raw = float(np.ptp(offsets[inside]))
    return {"s_per_v": fitted / RIPPLE_VPP, "phasor_s_per_v": phasor / (RIPPLE_VPP / 2), "fit_pp_s": fitted,
            "raw_pp_s": raw}


# Output edges

def output_edges(time, differential):
    """Zero crossings of the differential output, rising and falling: (times, +1 rising or -1 falling), in time order."""
    rising = measure.crossings(time, differential, 0.0, rising=True)
    falling = measure.crossings(time, differential, 0.0, rising=False)
    times = np.concatenate([rising, falling])
    sense = np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])
    order = np.argsort(times)
    return times[order], sense[order]


def edge_shifts(ripple_edges, quiet_edges, limit=TANK_PERIOD / 4):
    """Each edge of the run with ripple less the nearest edge of the same sense in the run without.

    Each argument is (times, sense) from output_edges. An edge with no partner within limit fails,
    because the two runs have then slipped a cycle apart.
    """
    (times, sense), (quiet, quiet_sense) = ripple_edges, quiet_edges
    times, sense, quiet, quiet_sense = (np.asarray(value, dtype=float) for value in (times, sense, quiet, quiet_sense))
    shifts = np.empty(len(times))
    for direction in (1.0, -1.0):
        mine, theirs = sense == direction, quiet[quiet_sense == direction]
        if np.any(mine) and not len(theirs):
            raise RippleError("the run without ripple has no output edge of one sense")
        if not np.any(mine):
            continue
        index = np.clip(np.searchsorted(theirs, times[mine]), 1, max(len(theirs) - 1, 1))
        before, after = theirs[index - 1], theirs[np.minimum(index, len(theirs) - 1)]
        nearest = np.where(np.abs(times[mine] - before) <= np.abs(after - times[mine]), before, after)
        shifts[mine] = times[mine] - nearest
    worst = np.max(np.abs(shifts)) if len(shifts) else 0.0
    if worst > limit:
        raise RippleError(f"an output edge moved {worst * 1e12:.1f} ps between the runs, more than {limit * 1e12:.1f} ps")
    return shifts


def deterministic_jitter(times, shifts, start, periods):
    """{"pp_s", "period_pp_s", "fit_pp_s", "phasor_s", "mean_s"} of the edge shifts over whole ripple periods
    from start.

    pp_s is the peak to peak of every shift in the window, period_pp_s that of each period alone, and
    fit_pp_s the 10 MHz part with the mean and a straight line taken out. phasor_s is that part with
    its phase against the rail's ripple (ripple_phasor): a shift is positive when the rippled run's
    edge comes later, so a real part above zero means edges later while the rail is high.
    """
    times, shifts = np.asarray(times, dtype=float), np.asarray(shifts, dtype=float)
    inside = whole_periods(times, start, periods)
    edges, moved = times[inside], shifts[inside]
    period = 1 / RIPPLE_HZ
    each = []
    for index in range(int(periods)):
        one = moved[(edges >= start + index * period) & (edges < start + (index + 1) * period)]
        if len(one) < 2:
            raise RippleError(f"ripple period {index} holds {len(one)} output edges")
        each.append(float(np.ptp(one)))
    phasor = ripple_phasor(edges, moved)
    return {"pp_s": float(np.ptp(moved)), "period_pp_s": each, "fit_pp_s": 2 * abs(phasor),
            "phasor_s": phasor, "mean_s": float(np.mean(moved))}
