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


@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_swing_is_the_smallest_cycle_in_either_order(first, second):
    time = np.linspace(0, 5e-9, 50001)
    amplitude = np.where(time < 2.5e-9, first, second)
    differential = amplitude * np.sin(2 * np.pi * 4e9 * time)
    assert measure.swing_mvpp(time, differential, 0.1e-9, 4.9e-9) == pytest.approx(500, rel=2e-3)


def test_duty_of_a_known_clock_and_its_inverse():
    time = np.linspace(0, 10e-9, 200001)
    clock = square(time, 0.25e-9, 0.01e-9, duty=0.45, edge=5e-12) - 0.6
    assert measure.duty_pct(time, clock, 1e-9, 9e-9) == pytest.approx(45, abs=0.1)
    assert measure.duty_pct(time, -clock, 1e-9, 9e-9) == pytest.approx(55, abs=0.1)


@pytest.mark.parametrize("early, late, worst", [(0.45, 0.54, 45), (0.54, 0.45, 45), (0.46, 0.55, 55), (0.55, 0.46, 55)])
def test_duty_is_the_cycle_farthest_from_half(early, late, worst):
    time = np.linspace(0, 10e-9, 200001)
    first = square(time, 0.25e-9, 0.01e-9, duty=early, edge=5e-12)
    second = square(time, 0.25e-9, 0.01e-9, duty=late, edge=5e-12)
    clock = np.where(time < 5.01e-9, first, second) - 0.6
    assert measure.duty_pct(time, clock, 1e-9, 9e-9) == pytest.approx(worst, abs=0.1)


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


def locked_edges(count, offset, slope=0.0):
    """Reference edges every 4 ns and feedback edges offset from them, the offset moving by slope a cycle."""
    reference = np.arange(count) * 4e-9 + 1e-9
    return reference, reference + offset + slope * np.arange(count)


@pytest.mark.parametrize("slope", [0.5e-12, -0.5e-12])
def test_drift_of_a_creeping_offset_in_either_direction(slope):
    reference, feedback = locked_edges(60, 20e-12, slope)
    assert measure.drift_ps(reference, feedback) == pytest.approx(5.0, abs=1e-6)


def test_drift_ignores_a_steady_offset_and_the_start():
    reference, feedback = locked_edges(60, -30e-12)
    feedback[:20] += 150e-12
    assert measure.drift_ps(reference, feedback) == pytest.approx(0.0, abs=1e-6)


def test_an_open_loop_off_frequency_fails_drift_but_not_lock_error():
    # Run 2.75 MHz above 4 GHz, with the offset passing zero in the middle of the last 20 cycles
    reference = np.arange(260) * 4e-9 + 1e-9
    feedback = reference - (np.arange(260) - 249.5) * 4e-9 * 2.75e6 / 4e9
    assert measure.lock_error_ps(reference, feedback) < 50
    assert measure.drift_ps(reference, feedback) == pytest.approx(27.5, rel=1e-3)


def test_drift_needs_twenty_reference_edges():
    reference, feedback = locked_edges(19, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.drift_ps(reference, feedback)


def test_oscillator_frequency_from_whole_cycles():
    edges = np.arange(200) * 0.25e-9 + 0.03e-9
    assert measure.oscillator_frequency(edges, after=18e-9) == pytest.approx(4.0e9, rel=1e-9)
    assert measure.oscillator_frequency(edges * 2, after=18e-9) == pytest.approx(2.0e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.oscillator_frequency(edges, after=48e-9)


def test_cycle_averages_remove_the_ripple():
    time = np.linspace(0, 40e-9, 400001)
    value = 0.6 + 0.001 * time / 40e-9 + 0.02 * np.sin(2 * np.pi * 4e9 * time)
    edges = np.arange(11) * 4e-9
    middles, averages = measure.cycle_averages(time, value, edges)
    assert middles == pytest.approx(np.arange(10) * 4e-9 + 2e-9)
    assert averages == pytest.approx(0.6 + 0.001 * middles / 40e-9, abs=1e-7)
    with pytest.raises(measure.MeasureError):
        measure.cycle_averages(time, value, [50e-9])


def second_order_response(bandwidth_hz, cycles=250, step=200e-12, damping=0.9):
    """Phase error after a step of a type-2 loop, one sample a reference cycle."""
    natural = 2 * np.pi * bandwidth_hz / 2.0
    time = np.arange(cycles) * 4e-9
    damped = natural * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * natural * time)
    return step * decay * (np.cos(damped * time) - damping * natural / damped * np.sin(damped * time))


def test_model_error_is_zero_for_the_same_response():
    response = second_order_response(8e6)
    assert measure.model_error_pct(response, response.copy(), 200e-12) == pytest.approx(0, abs=1e-9)
    assert measure.model_error_pct(response, response + 2e-12, 200e-12) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_model_error_catches_a_bandwidth_off_by_two(factor):
    measured, model = second_order_response(8e6), second_order_response(8e6 * factor)
    assert measure.model_error_pct(measured, model, 200e-12) > 20
    assert measure.model_error_pct(model, measured, 200e-12) > 20


@pytest.mark.parametrize("first, second", [(10e-12, -30e-12), (-30e-12, 10e-12)])
def test_model_error_picks_the_largest_gap_in_either_order(first, second):
    measured = np.zeros(50)
    model = np.zeros(50)
    model[5], model[40] = first, second
    assert measure.model_error_pct(measured, model, -200e-12) == pytest.approx(15.0)


def test_model_error_refuses_garbled_input():
    response = second_order_response(8e6)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(response, response[:-1], 200e-12)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct([], [], 200e-12)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(response, response, 0.0)
    broken = response.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(response, broken, 200e-12)


def test_window_gap_of_a_known_offset():
    model = second_order_response(4e6, cycles=33, step=60e-12)
    measured = model + 3e-12
    assert measure.window_gap_ps(measured, model, 20) == pytest.approx(3.0, abs=1e-9)
    assert measure.window_gap_ps(model, model.copy(), 20) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(4e-12, -9e-12), (-9e-12, 4e-12)])
def test_window_gap_picks_the_largest_in_either_order(first, second):
    model = second_order_response(4e6, cycles=33, step=60e-12)
    measured = model.copy()
    measured[15], measured[30] = model[15] + first, model[30] + second
    assert measure.window_gap_ps(measured, model, 20) == pytest.approx(9.0, abs=1e-9)
    assert measure.window_gap_ps(model, measured, 20) == pytest.approx(9.0, abs=1e-9)


def test_window_gap_reads_only_the_last_cycles():
    model = second_order_response(4e6, cycles=33, step=60e-12)
    measured = model.copy()
    measured[12] += 40e-12
    assert measure.window_gap_ps(measured, model, 20) == pytest.approx(0.0, abs=1e-9)
    assert measure.window_gap_ps(measured, model, 21) == pytest.approx(40.0, abs=1e-9)


def test_window_gap_of_a_dead_pump_and_a_pump_of_the_wrong_sign():
    model = second_order_response(4e6, cycles=33, step=60e-12)
    dead = np.full(33, 60e-12)
    wrong = 60e-12 + (60e-12 - model)
    assert measure.window_gap_ps(dead, model, 20) > 40
    assert measure.window_gap_ps(wrong, model, 20) > 40


def test_window_gap_refuses_garbled_or_short_input():
    model = second_order_response(4e6, cycles=33, step=60e-12)
    with pytest.raises(measure.MeasureError):
        measure.window_gap_ps(model, model[:-1], 20)
    with pytest.raises(measure.MeasureError):
        measure.window_gap_ps(model[:19], model[:19], 20)
    with pytest.raises(measure.MeasureError):
        measure.window_gap_ps([], [], 20)
    with pytest.raises(measure.MeasureError):
        measure.window_gap_ps(model, model, 0)
    broken = model.copy()
    broken[-1] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.window_gap_ps(broken, model, 20)
    with pytest.raises(measure.MeasureError):
        measure.window_gap_ps(model, broken, 20)


def varactor_step(capacitance=0.4e-12, ripple=1e-3):
    """Current into a node stepped from 0.55 to 0.65 V between 16 and 17 ns, with ripple at 8 GHz."""
    time = np.linspace(0, 32e-9, 320001)
    slope = np.where((time > 16e-9) & (time < 17e-9), 0.1 / 1e-9, 0.0)
    current = capacitance * slope + ripple * np.sin(2 * np.pi * 8e9 * time + 0.3)
    edges = np.arange(128) * 0.25e-9 + 0.07e-9
    return time, current, edges


def test_step_capacitance_of_a_known_node():
    time, current, edges = varactor_step()
    found = measure.step_capacitance(time, current, edges, (10e-9, 16e-9), (26e-9, 32e-9), 0.1)
    assert found == pytest.approx(0.4e-12, rel=0.01)
    # Swapped windows or a falling step give the opposite sign
    assert measure.step_capacitance(time, current, edges, (26e-9, 32e-9), (10e-9, 16e-9), 0.1) == pytest.approx(-found)
    assert measure.step_capacitance(time, -current, edges, (10e-9, 16e-9), (26e-9, 32e-9), -0.1) == pytest.approx(found)


def test_step_capacitance_needs_whole_cycles_and_a_step():
    time, current, edges = varactor_step()
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, current, edges[:30], (10e-9, 16e-9), (26e-9, 32e-9), 0.1)
    with pytest.raises(measure.MeasureError):
        measure.step_capacitance(time, current, edges, (10e-9, 16e-9), (26e-9, 32e-9), 0.0)


# Oscillator drift and the pump's first pulses

def test_window_frequencies_follow_a_ramp():
    # 4 GHz rising 1 MHz every 4 ns
    time = np.linspace(0, 40e-9, 4000001)
    phase = 4e9 * time + 0.5 * (1e6 / 4e-9) * time ** 2
    edges = measure.crossings(time, np.sin(2 * np.pi * phase), 0.0)
    starts = np.array([4e-9, 20e-9, 32e-9])
    found = measure.window_frequencies(edges, starts, 4e-9)
    assert found - 4e9 == pytest.approx((starts + 2e-9) / 4e-9 * 1e6, abs=0.05e6)
    assert found[2] > found[0]
    with pytest.raises(measure.MeasureError):
        measure.window_frequencies(edges, [38e-9], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_frequencies(edges, [4e-9], 0.0)


def test_window_charges_of_known_pulses():
    time = np.linspace(0, 20e-9, 200001)
    # 300 uA for 60 ps in the first window, 100 uA for 60 ps in the second
    current = np.where((time > 1e-9) & (time < 1.06e-9), 300e-6, 0.0) + np.where(
        (time > 5e-9) & (time < 5.06e-9), 100e-6, 0.0)
    found = measure.window_charges(time, current, [0.5e-9, 4.5e-9, 8.5e-9], 4e-9)
    assert found == pytest.approx([18e-15, 6e-15, 0.0], abs=0.05e-15)
    assert measure.window_charges(time, -current, [4.5e-9], 4e-9) == pytest.approx([-6e-15], abs=0.05e-15)


def test_window_charges_refuse_windows_outside_the_run():
    time = np.linspace(0, 20e-9, 2001)
    current = np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.window_charges(time, current, [18e-9], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_charges(time, current, [], 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_charges(time, current[:-1], [1e-9], 4e-9)


@pytest.mark.parametrize("first, second", [(-44.7e-15, -26.8e-15), (-26.8e-15, -44.7e-15)])
def test_first_cycles_excess_against_the_settled_cycles(first, second):
    offsets = np.full(4, 92e-12)
    found = measure.first_cycles_excess([first, second, -25.2e-15, -25.1e-15], offsets, 291e-6)
    assert found == pytest.approx([first + 25.15e-15, second + 25.15e-15], abs=1e-19)
    # A pump that puts charge in gives the opposite sign
    assert measure.first_cycles_excess([-first, -second, 25.2e-15, 25.1e-15], -offsets, 291e-6) == pytest.approx(-found)


def test_first_cycles_excess_takes_out_the_offsets_own_charge():
    # A first cycle 4 ps less late takes 1.164 fC less off vcp, which is no excess
    charges = np.array([-25.006e-15, -26.17e-15, -26.17e-15, -26.17e-15])
    offsets = np.array([86e-12, 90e-12, 90e-12, 90e-12])
    assert measure.first_cycles_excess(charges, offsets, 291e-6) == pytest.approx([0.0, 0.0], abs=1e-18)
    assert measure.first_cycles_excess(charges, np.full(4, 90e-12), 291e-6)[0] == pytest.approx(1.164e-15, abs=1e-18)


def test_first_cycles_excess_refuses_an_unsettled_or_short_run():
    offsets = np.full(4, 60e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_cycles_excess([-44.7e-15, -26.8e-15, -25.2e-15, -20.0e-15], offsets, 291e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_cycles_excess([-44.7e-15, -26.8e-15, -25.2e-15], offsets[:3], 291e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_cycles_excess([-44.7e-15, -26.8e-15, -25.2e-15, -25.1e-15], offsets[:3], 291e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_cycles_excess([-44.7e-15, np.nan, -25.2e-15, -25.1e-15], offsets, 291e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_cycles_excess([-44.7e-15, -26.8e-15, -25.2e-15, -25.1e-15], offsets, 0.0)
