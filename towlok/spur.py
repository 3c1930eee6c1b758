"""Reference spurs from control ripple"""

import math

import numpy as np

REFERENCE_HZ = 250e6
SAMPLES_PER_CYCLE = 256
# Ripple below this is rounding, and a flat trace comes only from a node that was never simulated
LEAST_RIPPLE_V = 1e-9


class SpurError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise SpurError("a trace needs at least two points")
    if value.shape != time.shape:
        raise SpurError("the trace and its time differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("the trace holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time must rise strictly")
    return time, value


def _whole_cycles(time, value, fundamental_hz, least_cycles, samples):
    """The trace on a uniform grid over its last whole cycles, as (grid, values, cycles)."""
    time, value = _checked(time, value)
    if not (math.isfinite(fundamental_hz) and fundamental_hz > 0):
        raise SpurError("the fundamental must be positive")
    period = 1 / fundamental_hz
    # Keep a rounding error of the span from losing a whole cycle
    cycles = int(math.floor((time[-1] - time[0]) / period + 1e-6))
    if cycles < least_cycles:
        raise SpurError(f"the trace holds {cycles} whole cycles, {least_cycles} needed")
    start = max(time[-1] - cycles * period, time[0])
    grid = start + np.arange(cycles * samples) * (period / samples)
    return grid, np.interp(grid, time, value), cycles


def harmonics(time, value, count=3, fundamental_hz=REFERENCE_HZ, least_cycles=4, samples=SAMPLES_PER_CYCLE):
    """Peak amplitude of harmonics 1 to count of a trace, over the last whole number of fundamental cycles.

    Returns the amplitudes (V), the mean and the drift (V/s) that was taken out. The trace is
    resampled onto a uniform grid of samples points a cycle before the DFT.
    """
    if not 1 <= count < samples / 2:
        raise SpurError(f"{count} harmonics do not fit {samples} samples a cycle")
    grid, uniform, cycles = _whole_cycles(time, value, fundamental_hz, least_cycles, samples)

    # Take out a straight drift fitted to the cycle averages
    # Every harmonic averages to zero over a whole cycle, so the line holds none of the ripple, while
    # a plain linear fit of the samples would take part of it.
    averages = uniform.reshape(cycles, samples).mean(axis=1)
    middles = grid.reshape(cycles, samples).mean(axis=1)
    slope, level = np.polyfit(middles - middles[0], averages, 1)
    flat = uniform - (level + slope * (grid - middles[0]))

    # Hann-windowed DFT at the harmonics
    # The window leaves each harmonic's bin exact, since the next harmonic lies a whole cycle count of
    # bins away, and keeps a slow wander of the loop (a limit cycle tens of MHz off) out of those bins.
    weights = np.hanning(len(flat) + 1)[:-1]
    spectrum = np.fft.rfft(flat * weights) / weights.sum()
    amplitudes = [2 * float(abs(spectrum[k * cycles])) for k in range(1, count + 1)]
    return amplitudes, float(averages.mean()), float(slope)


def wander(time, value, fundamental_hz=REFERENCE_HZ, least_cycles=4, samples=SAMPLES_PER_CYCLE):
    """Peak-to-peak of the averages over each whole cycle (V): what moves the trace slower than the reference."""
    _, uniform, cycles = _whole_cycles(time, value, fundamental_hz, least_cycles, samples)
    return float(np.ptp(uniform.reshape(cycles, samples).mean(axis=1)))


def sideband_dbc(kvco_hz_per_v, amplitude_v, offset_hz):
    """Narrow-band FM sideband of a sine of the given amplitude on vctrl, against the carrier (dBc)."""
    for name, number in (("gain", kvco_hz_per_v), ("amplitude", amplitude_v), ("offset", offset_hz)):
        if not math.isfinite(number):
            raise SpurError(f"the {name} is not finite")
    if kvco_hz_per_v == 0:
        raise SpurError("the oscillator's gain is zero")
    if offset_hz <= 0:
        raise SpurError("the offset must be positive")
    if not amplitude_v >= LEAST_RIPPLE_V:
        raise SpurError(f"a ripple of {amplitude_v:.3g} V is below {LEAST_RIPPLE_V:g} V, so the trace is flat")
    return 20 * math.log10(abs(kvco_hz_per_v) * amplitude_v / (2 * offset_hz))


def spurs(time, vctrl, kvco_hz_per_v, count=3, fundamental_hz=REFERENCE_HZ, least_cycles=4):
    """The ripple of each harmonic and its sideband: a list of {harmonic, amplitude_v, dbc}."""
    amplitudes, _, _ = harmonics(time, vctrl, count, fundamental_hz, least_cycles)
    return [{"harmonic": k, "amplitude_v": amplitude, "dbc": sideband_dbc(kvco_hz_per_v, amplitude, k * fundamental_hz)}
            for k, amplitude in enumerate(amplitudes, start=1)]


def fitted_gain(fit, vctrl, points):
    """Slope (Hz/V) at vctrl of the parabola that towlok.fallback.curve fitted through the measured points."""
    measured = [v for v, _ in points]
    if not min(measured) <= vctrl <= max(measured):
        raise SpurError(f"vctrl {vctrl:.4f} V lies outside the measured points {min(measured):.3f} "
                        f"to {max(measured):.3f} V")
    return fit["slope"] + 2 * fit["bend"] * (vctrl - fit["center"])
