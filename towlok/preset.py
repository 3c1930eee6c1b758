"""Preset codes and the starting phase of the loop bench"""

import numpy as np

TARGET_HZ = 4.0e9
REFERENCE_PERIOD = 4e-9
BAND_STEP_HZ = 45e6


class PresetError(ValueError):
    pass


def line_crossing(first, second, target=TARGET_HZ):
    """Control voltage where the line through two (vctrl, frequency) points meets the target, and its slope."""
    (v0, f0), (v1, f1) = first, second
    if v1 == v0:
        raise PresetError("two points at the same control voltage")
    slope = (f1 - f0) / (v1 - v0)
    if slope == 0 or not np.isfinite(slope):
        raise PresetError("the oscillator did not move between the two control voltages")
    return v0 + (target - f0) / slope, slope


def next_band(band, frequency, target=TARGET_HZ, band_step=BAND_STEP_HZ, bands=16):
    """The band to try next, moving toward the target by at least one band and at most four."""
    move = int(np.clip(round((target - frequency) / band_step), -4, 4)) or int(np.sign(target - frequency))
    return int(np.clip(band + move, 0, bands - 1))


def reference_delay(first_feedback, reference_path, step, period=REFERENCE_PERIOD):
    """Delay of the reference source that puts a reference edge the step ahead of the first feedback edge.

    reference_path is the time from the source's edge to the reference edge that the detector sees.
    """
    if not 0 <= reference_path < period:
        raise PresetError(f"a reference path of {reference_path * 1e12:.0f} ps is outside one period")
    return (first_feedback - step - reference_path) % period
