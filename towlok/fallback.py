"""Behavioural oscillator and dividers of the loop's settling run"""

import math

import numpy as np

from towlok import measure
from towlok.model import PhaseLoop

REFERENCE_HZ = 250e6
TARGET_HZ = 4e9
SPAN_V = 0.05


class FitError(ValueError):
    pass


def third_vctrl(points, preset, span=SPAN_V):
    """Control voltage of a third oscillator run, so that the three points cover preset +- span.

    The side that lacks a point gets one; with both sides covered, the point goes to the preset.
    """
    measured = sorted(v for v, _ in points)
    if len(measured) != 2:
        raise FitError("the third point needs exactly two measured points")
    if measured[0] > preset - 0.8 * span:
        choice = preset - span
    elif measured[1] < preset + 0.8 * span:
        choice = preset + span
    else:
        choice = preset
    return round(choice, 3)


def curve(points, center):
    """Frequency, slope and half the curvature at center, of the parabola through three (vctrl, Hz) points."""
    if len(points) != 3:
        raise FitError(f"the curve needs three points, not {len(points)}")
    vctrl = np.array([v for v, _ in points], dtype=float)
    frequency = np.array([f for _, f in points], dtype=float)
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))) or np.any(frequency <= 0):
        raise FitError("a point is not finite or not positive")
    if len(set(np.round(vctrl, 6))) != 3:
        raise FitError("two points share a control voltage")
    bend, slope, value = np.polyfit(vctrl - center, frequency, 2)
    return {"center": float(center), "frequency": float(value), "slope": float(slope), "bend": float(bend)}


def frequency_at(fit, vctrl):
    offset = np.asarray(vctrl, dtype=float) - fit["center"]
    return fit["frequency"] + fit["slope"] * offset + fit["bend"] * offset ** 2


def oscillator_table(fit, low, high, count=21):
    """The fitted curve as the model's band table: rising vctrl, frequency in Hz."""
    if not high > low:
        raise FitError("the table's range is empty")
    grid = np.linspace(low, high, count)
    return {"vctrl": [float(v) for v in grid], "freq_hz": [float(f) for f in frequency_at(fit, grid)]}


def fb_edge(time, fb, after, high):
    """First rising fb edge after a time, with its 20-80 % rise time and the duty cycle of its cycle."""
    time, (fb,) = measure._checked(time, fb)
    rising = measure.crossings(time, fb, high / 2)
    falling = measure.crossings(time, fb, high / 2, rising=False)
    rising = rising[rising > after]
    if len(rising) < 2:
        raise measure.MeasureError("fewer than two fb edges after the release")
    first, second = rising[0], rising[1]
    fall = falling[(falling > first) & (falling < second)]
    if len(fall) != 1:
        raise measure.MeasureError("the first fb cycle has no single falling edge")

    # Rise time between the 20 % and 80 % crossings nearest the first edge
    low = measure.crossings(time, fb, 0.2 * high)
    top = measure.crossings(time, fb, 0.8 * high)
    low = low[(low <= first) & (low > first - 0.5 / REFERENCE_HZ)]
    top = top[(top >= first) & (top < first + 0.5 / REFERENCE_HZ)]
    if len(low) == 0 or len(top) == 0:
        raise measure.MeasureError("the first fb edge does not span 20 to 80 %")
    rise = top[0] - low[-1]
    return {"first": float(first), "rise": float(rise), "duty": float((fall[0] - first) / (second - first))}


def edge_parameters(edge, high):
    """Parameters of the tanh edge in benches/loop_model.spice for a rise time and duty cycle."""
    rise, duty = edge["rise"], edge["duty"]
    if not 0 < rise < 0.25 / REFERENCE_HZ:
        raise FitError(f"a rise time of {rise * 1e12:.1f} ps does not fit the model's edge")
    if not 0.3 < duty < 0.7:
        raise FitError(f"a duty cycle of {duty * 100:.1f} % does not fit the model's edge")
    offset = math.sin(math.pi * (0.5 - duty))
    # tanh(x) runs from 20 to 80 % over x = +-atanh(0.6)
    sharpness = 2 * math.atanh(0.6) / (2 * math.pi * REFERENCE_HZ * math.sqrt(1 - offset ** 2) * rise)
    return {"sharpness": sharpness, "offset": offset, "shift": math.asin(offset) / (2 * math.pi), "high": high}


def instance(fit, varactor, edge, high, nodes="vctrl ib_vco ib_div2 ib_drv fb 0"):
    """The instance line of the model with its fitted parameters."""
    if not (math.isfinite(varactor) and varactor > 0):
        raise FitError("the varactor's capacitance must be positive")
    shape = edge_parameters(edge, high)
    values = {"center": fit["center"], "frequency": fit["frequency"], "slope": fit["slope"], "bend": fit["bend"],
              "varactor": varactor, "first": edge["first"], **shape}
    return f"xmodel {nodes} loop_model " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def lock_vctrl(fit, target=TARGET_HZ, reach=0.1):
    """Control voltage at which the fitted curve runs at the target, within reach of the curve's center."""
    if fit["bend"]:
        roots = np.roots([fit["bend"], fit["slope"], fit["frequency"] - target])
    elif fit["slope"]:
        roots = np.array([(target - fit["frequency"]) / fit["slope"]])
    else:
        roots = np.array([])
    offsets = [float(root.real) for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12 and abs(root.real) <= reach]
    if not offsets:
        raise FitError(f"the fitted curve does not reach {target / 1e9:.4f} GHz within {reach * 1e3:.0f} mV of "
                       f"{fit['center']:.4f} V")
    return fit["center"] + min(offsets, key=abs)


def lock_start(fit, measured_hz, preset_v, target=TARGET_HZ):
    """Filter voltages for a transistor run that starts in lock, the lock voltage on the fitted curve, and the gap.

    vcp, the zero and vctrl all start at the voltage where the fitted curve runs at the target, so no
    current flows in the filter. The transistor oscillator counted just before the release runs
    measured_hz at the preset, so the three move by the control step that takes that gap back out.
    """
    if not (math.isfinite(measured_hz) and measured_hz > 0):
        raise FitError("the counted frequency must be positive")
    lock = lock_vctrl(fit, target)
    gap = measured_hz - float(frequency_at(fit, preset_v))
    slope = fit["slope"] + 2 * fit["bend"] * (lock - fit["center"])
    if slope == 0 or not math.isfinite(slope):
        raise FitError("the fitted curve is flat at the lock point")
    level = lock - gap / slope
    return {"vcp": level, "zero": level, "vctrl": level}, lock, gap


def equilibrium_offset(offset, vcp, zero, r1, icp, period=1 / REFERENCE_HZ):
    """Lock offset at which the pump's net charge is zero, from a run that ends with current still in R1.

    A late fb takes charge off vcp, so the pump feeds the current from vcp into the zero with fb early
    by that current's charge over Icp.
    """
    for name, value in (("offset", offset), ("vcp", vcp), ("zero", zero), ("r1", r1), ("icp", icp)):
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    if r1 <= 0 or icp <= 0:
        raise FitError("R1 and Icp must be positive")
    return offset + (vcp - zero) / r1 * period / icp


class _Disturbed(PhaseLoop):
    frequency_offset = 0.0

    def frequency(self, vctrl):
        return super().frequency(vctrl) + self.frequency_offset


def step_response(params, band, code, vctrl, step, cycles, first_errors=(), drift=()):
    """The model's offsets after a phase step, with the transistor loop's own disturbances.

    first_errors adds to the phase error that sets the pump's charge in each of the first cycles (s),
    for the extra charge of the pump's first pulses. drift, empty or one value a cycle, adds to the
    oscillator's frequency in each cycle (Hz).
    """
    cycles = int(cycles)
    first_errors = [float(value) for value in first_errors]
    drift = [float(value) for value in drift]
    if len(first_errors) > cycles or (drift and len(drift) != cycles):
        raise FitError(f"{len(first_errors)} first-cycle errors and {len(drift)} drift values for {cycles} cycles")
    if not all(math.isfinite(value) for value in first_errors + drift):
        raise FitError("a disturbance is not finite")
    loop = _Disturbed(params, band, code, vctrl, phase_s=step)
    offsets = np.empty(cycles)
    for i in range(cycles):
        offsets[i] = loop.phase_s
        extra = first_errors[i] if i < len(first_errors) else 0.0
        loop.frequency_offset = drift[i] if drift else 0.0
        loop.phase_s += extra
        loop.cycle()
        loop.phase_s -= extra
    return offsets
