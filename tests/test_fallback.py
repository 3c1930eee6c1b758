"""Settling run's fitted model and the transistor run's correction, on known answers."""

import math

import numpy as np
import pytest

from towlok import fallback, measure, model


# Third point of the curve

@pytest.mark.parametrize("points, preset, third", [
    ([(0.483, 3.998e9), (0.6, 3.958e9)], 0.4779, 0.428),
    ([(0.55, 4.0067e9), (0.6, 3.9868e9)], 0.5668, 0.517),
    ([(0.55, 4.0153e9), (0.6, 3.9991e9)], 0.5973, 0.647),
    ([(0.6, 3.9991e9), (0.55, 4.0153e9)], 0.5973, 0.647),
    ([(0.5, 4.02e9), (0.7, 3.95e9)], 0.6, 0.6),
])
def test_third_point_covers_the_settling_range(points, preset, third):
    assert fallback.third_vctrl(points, preset) == pytest.approx(third)


def test_third_point_refuses_other_counts():
    with pytest.raises(fallback.FitError):
        fallback.third_vctrl([(0.6, 4e9)], 0.6)
    with pytest.raises(fallback.FitError):
        fallback.third_vctrl([(0.45, 4e9), (0.5, 4e9), (0.6, 3.95e9)], 0.5)


# Curve through three points

def parabola(vctrl, center=0.5):
    return 4.0e9 - 350e6 * (vctrl - center) + 400e6 * (vctrl - center) ** 2


def test_curve_recovers_a_known_parabola_in_any_order():
    points = [(v, parabola(v)) for v in (0.43, 0.48, 0.6)]
    for ordered in (points, points[::-1]):
        fit = fallback.curve(ordered, 0.5)
        assert fit["frequency"] == pytest.approx(4.0e9, rel=1e-12)
        assert fit["slope"] == pytest.approx(-350e6, rel=1e-6)
        assert fit["bend"] == pytest.approx(400e6, rel=1e-6)
    assert fallback.frequency_at(fit, 0.55) == pytest.approx(parabola(0.55), rel=1e-12)


def test_curve_table_rises_and_matches_the_fit():
    fit = fallback.curve([(v, parabola(v)) for v in (0.43, 0.48, 0.6)], 0.5)
    table = fallback.oscillator_table(fit, 0.43, 0.6)
    assert np.all(np.diff(table["vctrl"]) > 0)
    assert table["freq_hz"] == pytest.approx([parabola(v) for v in table["vctrl"]], rel=1e-12)
    with pytest.raises(fallback.FitError):
        fallback.oscillator_table(fit, 0.6, 0.43)


def test_curve_refuses_garbled_points():
    with pytest.raises(fallback.FitError):
        fallback.curve([(0.43, 4e9), (0.6, 3.9e9)], 0.5)
    with pytest.raises(fallback.FitError):
        fallback.curve([(0.43, 4e9), (0.43, 4e9), (0.6, 3.9e9)], 0.5)
    with pytest.raises(fallback.FitError):
        fallback.curve([(0.43, 4e9), (0.5, math.nan), (0.6, 3.9e9)], 0.5)
    with pytest.raises(fallback.FitError):
        fallback.curve([(0.43, 4e9), (0.5, -1.0), (0.6, 3.9e9)], 0.5)


# fb edge as the detector sees it

def model_fb(time, first, rise, duty, high=1.2, late=0.0):
    """fb as benches/loop_model.spice writes it, with a constant lateness in seconds."""
    shape = fallback.edge_parameters({"rise": rise, "duty": duty}, high)
    cycles = 250e6 * (time - first - late) + shape["shift"]
    gate = 0.5 * (1 + np.tanh((time - first + 1e-9) / 20e-12))
    return high / 2 * (1 + np.tanh(shape["sharpness"] * (np.sin(2 * np.pi * cycles) - shape["offset"]))) * gate


@pytest.mark.parametrize("rise, duty", [(32e-12, 0.513), (60e-12, 0.48)])
def test_model_edges_land_on_whole_cycles_with_the_fitted_shape(rise, duty):
    time = np.arange(0, 40e-9, 0.1e-12)
    fb = model_fb(time, 20.9e-9, rise, duty)
    edge = fallback.fb_edge(time, fb, 20e-9, 1.2)
    assert edge["first"] == pytest.approx(20.9e-9, abs=0.05e-12)
    assert edge["rise"] == pytest.approx(rise, rel=0.01)
    assert edge["duty"] == pytest.approx(duty, abs=1e-4)
    # The edges after the first follow at whole reference periods
    rising = measure.crossings(time, fb, 0.6)
    assert np.diff(rising[rising > 20e-9]) == pytest.approx(4e-9, abs=0.05e-12)


def test_model_lateness_moves_fb_the_right_way():
    time = np.arange(15e-9, 30e-9, 0.1e-12)
    early = fallback.fb_edge(time, model_fb(time, 20.9e-9, 32e-12, 0.5), 20e-9, 1.2)["first"]
    late = fallback.fb_edge(time, model_fb(time, 20.9e-9, 32e-12, 0.5, late=50e-12), 20e-9, 1.2)["first"]
    assert late - early == pytest.approx(50e-12, abs=0.05e-12)


def test_fb_edge_refuses_a_dead_or_garbled_fb():
    time = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        fallback.fb_edge(time, np.zeros_like(time), 20e-9, 1.2)
    fb = model_fb(time, 20.9e-9, 32e-12, 0.5)
    fb[100] = np.nan
    with pytest.raises(measure.MeasureError):
        fallback.fb_edge(time, fb, 20e-9, 1.2)
    with pytest.raises(measure.MeasureError):
        fallback.fb_edge(time, fb[:-1], 20e-9, 1.2)


def test_edge_parameters_refuse_shapes_outside_the_model():
    with pytest.raises(fallback.FitError):
        fallback.edge_parameters({"rise": 0.0, "duty": 0.5}, 1.2)
    with pytest.raises(fallback.FitError):
        fallback.edge_parameters({"rise": 30e-12, "duty": 0.9}, 1.2)


def test_instance_carries_every_parameter():
    fit = fallback.curve([(v, parabola(v)) for v in (0.43, 0.48, 0.6)], 0.5)
    line = fallback.instance(fit, 400e-15, {"first": 20.9e-9, "rise": 32e-12, "duty": 0.5}, 1.2)
    assert line.startswith("xmodel vctrl ib_vco ib_div2 ib_drv fb 0 loop_model ")
    for key in ("center=0.5 ", "frequency=4e+09 ", "slope=-350000000 ", "varactor=4e-13 ", "first=2.09e-08 "):
        assert key in line
    with pytest.raises(fallback.FitError):
        fallback.instance(fit, -1e-15, {"first": 20.9e-9, "rise": 32e-12, "duty": 0.5}, 1.2)


# Correction of the transistor run

def decay(bandwidth_hz, cycles=22, step=40e-12, damping=0.9):
    """Phase error of a type-2 loop after a step, one sample a reference cycle."""
    natural = 2 * np.pi * bandwidth_hz / 2.0
    time = np.arange(cycles) * 4e-9
    damped = natural * np.sqrt(1 - damping ** 2)
    return step * np.exp(-damping * natural * time) * (np.cos(damped * time)
                                                       - damping * natural / damped * np.sin(damped * time))


def test_correction_is_one_when_the_loop_follows_the_model():
    model = decay(8e6)
    lock = -3e-12
    assert measure.correction_ratio(model + lock, lock, model) == pytest.approx(1.0, rel=1e-9)


def test_correction_reads_half_and_twice_the_model():
    model = decay(8e6)
    removed = model[0] - model[-1]
    half = np.linspace(model[0], model[0] - removed / 2, len(model))
    twice = np.linspace(model[0], model[0] - 2 * removed, len(model))
    assert measure.correction_ratio(half, 0.0, model) == pytest.approx(0.5, rel=1e-9)
    assert measure.correction_ratio(twice, 0.0, model) == pytest.approx(2.0, rel=1e-9)


def test_correction_of_the_wrong_sign_is_negative():
    model = decay(8e6)
    wrong = 2 * model[0] - model
    assert measure.correction_ratio(wrong, 0.0, model) == pytest.approx(-1.0, rel=1e-9)
    # An early fb and a loop that lets it run further early
    assert measure.correction_ratio(-wrong, 0.0, -model) < 0


def test_correction_refuses_garbled_input():
    model = decay(8e6)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(model[:-1], 0.0, model)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(model[:1], 0.0, model[:1])
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(model + 10e-12, 0.0, model)
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(np.zeros(22), 0.0, np.zeros(22))
    broken = model.copy()
    broken[4] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(broken, 0.0, model)
    # A model that hardly moves over the run gives no ratio
    with pytest.raises(measure.MeasureError):
        measure.correction_ratio(model, 0.0, np.full(22, model[0]))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_transistor_run_window_still_catches_a_bandwidth_off_by_two(factor):
    measured, model = decay(8e6), decay(8e6 * factor)
    assert measure.model_error_pct(measured, model, measured[0]) > 20
    assert measure.model_error_pct(model, measured, model[0]) > 20


# Start of the transistor run

def test_lock_voltage_on_a_known_parabola():
    fit = fallback.curve([(v, parabola(v)) for v in (0.43, 0.48, 0.6)], 0.5)
    assert fallback.lock_vctrl(fit) == pytest.approx(0.5, abs=1e-9)
    # The target of 4.00716 GHz lies 20 mV below the center
    lock = fallback.lock_vctrl(fit, target=parabola(0.48))
    assert lock == pytest.approx(0.48, abs=1e-9)
    flat = {"center": 0.5, "frequency": 3.99e9, "slope": -350e6, "bend": 0.0}
    assert fallback.lock_vctrl(flat) == pytest.approx(0.5 - 10e6 / 350e6, abs=1e-12)


def test_lock_voltage_refuses_a_curve_that_misses_the_target():
    fit = fallback.curve([(v, parabola(v)) for v in (0.43, 0.48, 0.6)], 0.5)
    with pytest.raises(fallback.FitError):
        fallback.lock_vctrl(fit, target=4.5e9)
    with pytest.raises(fallback.FitError):
        fallback.lock_vctrl({"center": 0.5, "frequency": 3.9e9, "slope": 0.0, "bend": 0.0})


def test_lock_start_moves_against_a_fast_oscillator():
    fit = fallback.curve([(v, parabola(v)) for v in (0.43, 0.48, 0.6)], 0.5)
    start, lock, gap = fallback.lock_start(fit, parabola(0.55) + 1e6, 0.55)
    # 1 MHz fast on a curve falling 350 MHz/V at the lock point: 2.857 mV higher
    assert lock == pytest.approx(0.5, abs=1e-9)
    assert gap == pytest.approx(1e6, rel=1e-6)
    assert start["vcp"] - lock == pytest.approx(1e6 / 350e6, rel=1e-6)
    assert start["zero"] == start["vcp"] == start["vctrl"]
    slow, _, gap = fallback.lock_start(fit, parabola(0.55) - 2e6, 0.55)
    assert gap == pytest.approx(-2e6, rel=1e-6)
    assert slow["vctrl"] - lock == pytest.approx(-2e6 / 350e6, rel=1e-6)


def test_lock_start_refuses_garbled_input():
    fit = fallback.curve([(v, parabola(v)) for v in (0.43, 0.48, 0.6)], 0.5)
    with pytest.raises(fallback.FitError):
        fallback.lock_start(fit, math.nan, 0.5)
    with pytest.raises(fallback.FitError):
        fallback.lock_start(fit, -4e9, 0.5)


def test_equilibrium_offset_of_a_run_still_feeding_the_zero():
    # 0.58 mV across 4951 ohm for 4 ns is 0.4686 fC, or 1.610 ps of 291 uA, fed with fb early
    found = fallback.equilibrium_offset(-3.38e-12, 0.47734, 0.47676, 4951, 291e-6)
    assert found == pytest.approx(-1.770e-12, abs=1e-15)
    # The other way round the pump takes the current off vcp with fb late
    found = fallback.equilibrium_offset(-3.38e-12, 0.47676, 0.47734, 4951, 291e-6)
    assert found == pytest.approx(-4.990e-12, abs=1e-15)
    assert fallback.equilibrium_offset(2e-12, 0.5, 0.5, 4951, 291e-6) == pytest.approx(2e-12)
    with pytest.raises(fallback.FitError):
        fallback.equilibrium_offset(2e-12, 0.5, 0.5, 4951, 0.0)
    with pytest.raises(fallback.FitError):
        fallback.equilibrium_offset(math.nan, 0.5, 0.5, 4951, 291e-6)


# Model with the transistor loop's disturbances

def model_params():
    grid = np.linspace(0.43, 0.6, 21)
    return {"vdd": 1.2, "oscillator": {8: {"vctrl": list(grid), "freq_hz": list(parabola(grid))}},
            "icp_a": {8: 291e-6}, "c_vctrl": 342e-15, "r1": 4951.0, "c1": 78.9e-12, "c2": 2.02e-12,
            "r3": 1894.0, "c3": 0.3e-12}


def test_step_response_without_disturbances_is_the_model():
    params = model_params()
    plain = model.step_response(params, 8, 8, 0.5, 60e-12, 33)
    assert fallback.step_response(params, 8, 8, 0.5, 60e-12, 33) == pytest.approx(plain, abs=1e-18)


def test_first_pulse_error_moves_the_first_cycle_alone():
    params = model_params()
    kicked = fallback.step_response(params, 8, 8, 0.5, 60e-12, 33, first_errors=[30e-12])
    larger = model.step_response(params, 8, 8, 0.5, 90e-12, 33)
    plain = model.step_response(params, 8, 8, 0.5, 60e-12, 33)
    # The first cycle's charge is that of a 90 ps step, its phase still that of 60 ps
    assert kicked[0] == pytest.approx(60e-12)
    assert kicked[1] == pytest.approx(larger[1] - 30e-12, abs=1e-18)
    # Extra charge off vcp speeds the oscillator, so fb comes earlier than the plain model's
    assert np.all(kicked[2:15] < plain[2:15])


@pytest.mark.parametrize("offset", [1e6, -2e6])
def test_drift_moves_fb_by_a_ps_a_cycle_for_each_megahertz(offset):
    params = model_params()
    drift = [offset] + [0.0] * 32
    drifted = fallback.step_response(params, 8, 8, 0.5, 60e-12, 33, drift=drift)
    plain = model.step_response(params, 8, 8, 0.5, 60e-12, 33)
    # 1 MHz at 4 GHz over 4 ns is 1 ps, fast is early
    assert drifted[1] - plain[1] == pytest.approx(-offset / 4e9 * 4e-9, rel=0.01)


def test_step_response_refuses_garbled_disturbances():
    params = model_params()
    with pytest.raises(fallback.FitError):
        fallback.step_response(params, 8, 8, 0.5, 60e-12, 33, drift=[0.0] * 10)
    with pytest.raises(fallback.FitError):
        fallback.step_response(params, 8, 8, 0.5, 60e-12, 3, first_errors=[0.0] * 4)
    with pytest.raises(fallback.FitError):
        fallback.step_response(params, 8, 8, 0.5, 60e-12, 33, first_errors=[math.nan])
