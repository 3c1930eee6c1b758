"""Loop figures on signals with known answers."""

import numpy as np
import pytest

from towlok import measure


def square(time, period, delay, duty=0.5, edge=20e-12):
    """A clock between 0 and 1.2 V with straight edges."""
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return 1.2 * value


def test_crossings_rising_and_falling():
    time = np.linspace(0, 10e-9, 10001)
    clock = square(time, 4e-9, 1e-9)
    rising = measure.crossings(time, clock, 0.6, rising=True)
    falling = measure.crossings(time, clock, 0.6, rising=False)
    assert rising == pytest.approx([1.01e-9, 5.01e-9, 9.01e-9], abs=1e-13)
    assert falling == pytest.approx([3.01e-9, 7.01e-9], abs=1e-13)


def test_lock_error_picks_largest_magnitude_in_both_orders():
    reference = np.arange(30) * 4e-9
    for early, late in ((-20e-12, 45e-12), (-45e-12, 20e-12)):
        feedback = reference + np.where(np.arange(30) % 2, early, late)
        assert measure.lock_error_ps(reference, feedback) == pytest.approx(45, abs=1e-6)


def test_lock_error_looks_only_at_the_last_cycles():
    reference = np.arange(40) * 4e-9
    feedback = reference + 10e-12
    feedback[5] += 300e-12
    assert measure.lock_error_ps(reference, feedback) == pytest.approx(10, abs=1e-6)
    feedback[-3] -= 100e-12
    assert measure.lock_error_ps(reference, feedback) == pytest.approx(90, abs=1e-6)


def test_count_error_of_exact_and_offset_oscillator():
    reference = np.arange(25) * 4e-9 + 1e-9
    exact = np.arange(2000) * 0.25e-9 + 0.1e-9
    fast = np.arange(2000) * (1 / 4.05e9) + 0.1e-9
    assert measure.count_error(reference, exact) == 0
    assert measure.count_error(reference, fast) == 4
    slow = np.arange(2000) * (1 / 3.95e9) + 0.1e-9
    assert measure.count_error(reference, slow) == 4


def test_too_few_reference_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.lock_error_ps(np.arange(5) * 4e-9, np.arange(5) * 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_error_ps(np.arange(30) * 4e-9, np.array([]))


def test_swing_is_the_smallest_cycle():
    time = np.linspace(0, 5e-9, 50001)
    amplitude = np.where(time < 2.5e-9, 0.30, 0.25)
    differential = amplitude * np.sin(2 * np.pi * 4e9 * time)
    assert measure.swing_mvpp(time, differential, 0.1e-9, 4.9e-9) == pytest.approx(500, rel=2e-3)


def test_duty_of_a_known_clock_and_its_inverse():
    time = np.linspace(0, 10e-9, 200001)
    clock = square(time, 0.25e-9, 0.01e-9, duty=0.45, edge=5e-12) - 0.6
    assert measure.duty_pct(time, clock, 1e-9, 9e-9) == pytest.approx(45, abs=0.1)
    assert measure.duty_pct(time, -clock, 1e-9, 9e-9) == pytest.approx(55, abs=0.1)


def test_power_of_a_steady_load_and_a_window_outside():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 10e-3)
    current[time > 0.5e-6] = 20e-3
    voltage = np.full_like(time, 1.2)
    assert measure.average_power_mw(time, voltage, current, 0.0, 0.4e-6) == pytest.approx(12.0)
    assert measure.average_power_mw(time, voltage, current, 0.6e-6, 1e-6) == pytest.approx(24.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power_mw(time, voltage, current, 0.5e-6, 2e-6)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, np.zeros(10), 0.5)
    bad = np.zeros(11)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, bad, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], np.zeros(11), 0.5)


def test_time_average_weights_by_time_not_by_sample():
    time = np.concatenate([np.linspace(0, 1e-9, 1001), np.linspace(1.001e-9, 4e-9, 4)])
    value = np.where(time <= 1e-9, 1.0, 0.0)
    assert measure.time_average(time, value, 0.0, 4e-9) == pytest.approx(0.25, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, value, 0.0, 5e-9)
