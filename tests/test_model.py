"""Phase-domain model against closed forms"""

import math

import numpy as np
import pytest
from numpy.polynomial import polynomial
from scipy import signal

from towlok import loop, model

PERIOD = 4e-9
KVCO = -360e6
ICP = 291e-6


def curves(kvco=KVCO, step=45e6):
    grid = np.linspace(0.3, 0.9, 13)
    return {band: {"vctrl": list(grid), "freq_hz": list(4e9 + (band - 8) * step + kvco * (grid - 0.6))}
            for band in range(16)}


def parameters(**changes):
    values = dict(corner="tt", temperature_c=27.0, vdd=1.2, oscillator=curves(),
                  icp_a={code: ICP * (0.5 + code * 0.94 / 15) / (0.5 + 8 * 0.94 / 15) for code in range(16)},
                  r1=4.95e3, c1=79e-12, c2=2e-12, r3=1.89e3, c3=0.28e-12, c_vctrl=0.417e-12)
    values.update(changes)
    return values


def continuous_step(params, icp, kvco, step, times):
    """Phase offset after a step, from the continuous loop with no sampling delay."""
    values = model.filter_values(params)
    r1, c1, c2, r3 = values["r1"], values["c1"], values["c2"], values["r3"]
    c3 = values["c3"] + values["c_vctrl"]
    zero, pole = [1, r1 * c1], [1, r3 * c3]
    admittance = polynomial.polyadd(
        polynomial.polyadd(polynomial.polymul(polynomial.polymul([0, c2], pole), zero),
                           polynomial.polymul([0, c1], pole)),
        polynomial.polymul([0, c3], zero))
    numerator = polynomial.polymul([0, 1], admittance)
    denominator = polynomial.polyadd(numerator, icp * abs(kvco) / model.DIVIDE * np.array(zero))
    fine = np.arange(0, times[-1] + PERIOD, PERIOD / 40)
    _, response = signal.step((numerator[::-1], denominator[::-1]), T=fine)
    return step * np.interp(times, fine, response)


# Time-domain loop

def test_loop_settles_with_the_hardware_signs():
    params = parameters()
    offsets = model.step_response(params, 8, 8, 0.6, 200e-12, 400)
    assert offsets[0] == pytest.approx(200e-12)
    assert offsets[1] < offsets[0]
    assert abs(offsets[-1]) < 2e-12


def test_a_rising_oscillator_curve_runs_away():
    params = parameters(oscillator=curves(kvco=-KVCO))
    offsets = model.step_response(params, 8, 8, 0.6, 20e-12, 200)
    assert abs(offsets[-1]) > 10 * 20e-12


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_small_step_matches_the_continuous_loop(step):
    params = parameters()
    cycles = 300
    offsets = model.step_response(params, 8, 8, 0.6, step, cycles)
    # Charge lands at each sampling edge, so the sampled loop leads the continuous one by half a cycle
    times = (np.arange(cycles) + 0.5) * PERIOD
    expected = continuous_step(params, ICP, KVCO, step, times)
    assert np.max(np.abs(offsets - expected)) < 0.01 * abs(step)


def test_doubled_bandwidth_moves_the_step_response_by_over_a_fifth():
    params = parameters()
    base_bandwidth, _ = loop.bandwidth_and_peaking(**model.loop_values(params, ICP, KVCO))
    fast = parameters(icp_a={8: 2.5 * ICP})
    fast_bandwidth, _ = loop.bandwidth_and_peaking(**model.loop_values(fast, 2.5 * ICP, KVCO))
    assert fast_bandwidth / base_bandwidth == pytest.approx(2.0, rel=0.15)
    slow = model.step_response(params, 8, 8, 0.6, 200e-12, 200)
    quick = model.step_response(fast, 8, 8, 0.6, 200e-12, 200)
    assert np.max(np.abs(quick - slow)) > 0.2 * 200e-12


def test_loop_pulls_in_a_frequency_offset():
    params = parameters()
    phase_loop = model.PhaseLoop(params, 8, 8, 0.6 + 20e6 / abs(KVCO))
    assert phase_loop.frequency(phase_loop.vctrl) == pytest.approx(3.98e9, rel=1e-6)
    for _ in range(1500):
        period = phase_loop.cycle()
    assert phase_loop.vctrl == pytest.approx(0.6, abs=1e-4)
    assert period == pytest.approx(PERIOD, abs=1e-15)
    assert abs(phase_loop.phase_s) < 1e-12


def test_feedback_period_at_lock_and_off_lock():
    params = parameters()
    assert model.PhaseLoop(params, 8, 8, 0.6).cycle() == pytest.approx(PERIOD, rel=1e-9)
    # Band 9 runs 45 MHz fast at 0.6 V, so its first fb period is 16 / 4.045 GHz
    assert model.PhaseLoop(params, 9, 8, 0.6).cycle() == pytest.approx(16 / 4.045e9, rel=1e-6)


def test_lock_vctrl_and_kvco_from_the_band_curve():
    params = parameters()
    assert model.lock_vctrl(params, 8) == pytest.approx(0.6, abs=1e-9)
    assert model.lock_vctrl(params, 9) == pytest.approx(0.6 + 45e6 / 360e6, abs=1e-9)
    assert model.kvco_at(params, 8, 0.6) == pytest.approx(KVCO)


def test_pump_code_between_measured_codes_is_interpolated():
    params = parameters(icp_a={4: 200e-6, 12: 400e-6})
    assert model.pump_current(params, 8) == pytest.approx(300e-6)
    with pytest.raises(KeyError):
        model.pump_current(params, 13)


@pytest.mark.parametrize("key", ["oscillator", "icp_a", "r1", "c1", "c2", "r3", "c3", "c_vctrl"])
def test_missing_parameter_fails(key):
    params = parameters()
    del params[key]
    with pytest.raises(KeyError):
        model.PhaseLoop(params, 8, 8, 0.6)


def test_garbled_parameters_fail():
    params = parameters(r1=-5e3)
    with pytest.raises(ValueError):
        model.PhaseLoop(params, 8, 8, 0.6)
    params = parameters()
    params["oscillator"][8]["vctrl"] = params["oscillator"][8]["vctrl"][::-1]
    with pytest.raises(ValueError):
        model.PhaseLoop(params, 8, 8, 0.6)
    params = parameters()
    del params["oscillator"][8]
    with pytest.raises(KeyError):
        model.PhaseLoop(params, 8, 8, 0.6)


def test_proportional_loop_decays_by_its_exact_ratio():
    # A huge C1 and tiny C2 and C3 leave R1 alone, so each cycle removes a fixed share of the offset.
    # The step is small because the tiny C2 would otherwise hit the vcp clamp at the rails.
    params = parameters(c1=1.0, c2=10e-15, c3=5e-15, c_vctrl=5e-15, r3=10.0)
    ratio = 1 - ICP * abs(KVCO) * 4.95e3 * PERIOD / 16
    offsets = model.step_response(params, 8, 8, 0.6, 2e-12, 20)
    assert offsets == pytest.approx(2e-12 * ratio ** np.arange(20), rel=1e-3)


def test_second_order_step_matches_its_closed_form():
    params = parameters(r1=1.5e3, c2=10e-15, c3=5e-15, c_vctrl=5e-15, r3=10.0)
    natural = np.sqrt(ICP * abs(KVCO) / (16 * 79e-12))
    damping = 1.5e3 * 79e-12 * natural / 2
    damped = natural * np.sqrt(1 - damping ** 2)
    time = (np.arange(200) + 0.5) * PERIOD
    expected = 2e-12 * np.exp(-damping * natural * time) * (
        np.cos(damped * time) - damping / np.sqrt(1 - damping ** 2) * np.sin(damped * time))
    offsets = model.step_response(params, 8, 8, 0.6, 2e-12, 200)
    assert np.max(np.abs(offsets - expected)) < 0.02 * 2e-12


# Frequency domain

LOGIC = dict(LOGIC_PERIOD_PS=16000, WINDOW_CYCLES=64, TARGET_COUNT=256, STARTUP_CYCLES=64, SETTLE_CYCLES=13,
             DIVIDER_HOLD_CYCLES=4, RESET_BAND=8, BAND_MISS_COUNTS=4, BAND_SPREAD_COUNTS=4, RESIDUAL_MIN=-4,
             RESIDUAL_MAX=4, LOCK_WINDOWS=2, LOCK_LIMIT=1, LOSS_LIMIT=2, SAMPLE_DELAY=2, RELOCK_HOLD_CYCLES=128,
             HELD_BAND_COUNTS=2)
CODES = [[8] * 9 for _ in range(16)]


def noisy(**changes):
    values = parameters(
        pump_on_s=150e-12, startup_s=0.5e-6,
        vco_pn={"offset_hz": [1e3, 1e6, 1e9], "dbc_hz": [-50.0, -110.0, -170.0]},
        pump_noise_a2_hz={"freq_hz": [1e3, 1e9], "psd": [1e-22, 1e-22]},
        ref_path_jitter_s=100e-15, fb_path_jitter_s=100e-15, drv_jitter_s=50e-15,
        ripple={"vco_hz_per_v": 20e6, "vco_parts": {"vdd": 20e6, "vvar": 0.0, "ib": 0.0},
                "vco_iq_hz_per_v": [20e6, 0.0], "fb_delay_s_per_v": 0.45e-9, "ref_delay_s_per_v": 0.40e-9,
                "pump_offset_s_per_v": 0.0, "pump_offset_iq_s_per_v": [0.0, 0.0], "drv_delay_s_per_v": 0.0})
    values.update(changes)
    return values


def second_order_loop(r1):
    return dict(icp=ICP, kvco_hz_per_v=abs(KVCO), r1=r1, c1=79e-12, c2=1e-18, sampling_delay=False)


def test_flat_phase_noise_integrates_to_its_known_jitter():
    frequency = model.frequency_grid()
    flat = model.phase_psd(np.full_like(frequency, -100.0))
    assert model.integrated_ps(frequency, flat) == pytest.approx(5.6267, rel=1e-3)


def test_edge_jitter_density_matches_a_sampled_sequence():
    rate = 250e6
    jitter = np.random.default_rng(7).normal(0, 1e-12, 2 ** 16)
    _, density = signal.welch(jitter, fs=rate, nperseg=1024)
    assert np.mean(density[1:-1]) == pytest.approx(model.edge_psd(1e-12, rate), rel=0.05)


def test_first_order_transfer_bandwidth_and_no_peaking():
    frequency = np.logspace(4, 9, 5001)
    bandwidth, peaking = model.bandwidth_and_peaking(1 / (1 + 1j * frequency / 3e6), frequency)
    assert bandwidth == pytest.approx(3e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("r1", [1.5e3, 3e3])
def test_second_order_bandwidth_and_peaking_match_closed_forms(r1):
    natural = np.sqrt(ICP * abs(KVCO) / (16 * 79e-12))
    damping = r1 * 79e-12 * natural / 2
    a = 1 + 2 * damping ** 2
    bandwidth = natural * np.sqrt(a + np.sqrt(a ** 2 + 1)) / (2 * np.pi)
    peak_x = (np.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    peak = 10 * np.log10((1 + 4 * damping ** 2 * peak_x) / ((1 - peak_x) ** 2 + 4 * damping ** 2 * peak_x))
    frequency = np.logspace(4, 9, 20001)
    closed, _ = model.transfers(frequency, second_order_loop(r1))
    found_bandwidth, found_peak = model.bandwidth_and_peaking(closed, frequency)
    assert found_bandwidth == pytest.approx(bandwidth, rel=2e-3)
    assert found_peak == pytest.approx(peak, rel=1e-2)


def test_oscillator_noise_is_high_passed_and_reference_noise_low_passed_times_n_squared():
    params = noisy()
    frequency = np.array([1e4, 1e8])
    _, parts = model.output_noise(params, ICP, KVCO, frequency)
    free_running = model.phase_psd([-90.0, -150.0])
    assert parts["vco"][0] < 1e-4 * free_running[0]
    assert parts["vco"][1] == pytest.approx(free_running[1], rel=0.3)
    reference = model.edge_psd(100e-15, 250e6) * (2 * np.pi * 250e6) ** 2
    assert parts["ref_path"][0] == pytest.approx(16 ** 2 * reference, rel=1e-2)
    assert parts["ref_path"][1] < 0.1 * parts["ref_path"][0]


def test_pump_noise_in_band_is_current_over_icp_times_n():
    params = noisy()
    _, parts = model.output_noise(params, ICP, KVCO, np.array([1e4]))
    expected = 1e-22 * 150e-12 / PERIOD * (2 * np.pi * 16 / ICP) ** 2
    assert parts["pump"][0] == pytest.approx(expected, rel=1e-2)


def test_driver_jitter_is_flat_and_band_limited():
    params = noisy(drv_jitter_s=1e-12)
    frequency, parts = model.output_noise(params, ICP, KVCO)
    expected = 1.0 * np.sqrt(2 * (100e6 - 10e3) / 4e9)
    assert model.integrated_ps(frequency, parts["driver"]) == pytest.approx(expected, rel=1e-3)


def test_pushing_gives_its_known_deterministic_jitter():
    params = noisy()
    parts, transfer = model.supply_jitter(params, ICP, KVCO)
    # 20 MHz/V and 20 mV pp: 0.4 MHz pp over 2 pi 10 MHz at 4 GHz is 1.59 ps pp before the loop
    assert parts["vco"] / transfer["error"] == pytest.approx(1.5915, rel=1e-3)
    assert parts["paths"] / transfer["closed"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("fb, reference, expected", [(0.45e-9, 0.40e-9, 1.0), (0.40e-9, 0.45e-9, 1.0),
                                                     (0.45e-9, -0.40e-9, 17.0)])
def test_path_delays_subtract_in_either_order(fb, reference, expected):
    params = noisy()
    params["ripple"].update(fb_delay_s_per_v=fb, ref_delay_s_per_v=reference, drv_delay_s_per_v=0.02e-9)
    parts, transfer = model.supply_jitter(params, ICP, KVCO)
    assert parts["paths"] / transfer["closed"] == pytest.approx(expected, rel=1e-6)
    assert parts["driver"] == pytest.approx(0.4, rel=1e-6)


def signed_ripple(params, pushing=0j, offset=0j, fb=0.0, reference=0.0, driver=0.0):
    params["ripple"].update(vco_hz_per_v=abs(pushing), vco_iq_hz_per_v=[pushing.real, pushing.imag],
                            pump_offset_s_per_v=abs(offset), pump_offset_iq_s_per_v=[offset.real, offset.imag],
                            fb_delay_s_per_v=fb, ref_delay_s_per_v=reference, drv_delay_s_per_v=driver)
    return params


def test_supply_jitter_is_twice_the_amplitude_of_the_complex_sum():
    params = signed_ripple(noisy(), pushing=20e6 + 5e6j, offset=0.1e-9 - 0.05e-9j, fb=0.45e-9, reference=0.40e-9,
                           driver=0.02e-9)
    parts, found = model.supply_jitter(params, ICP, KVCO)
    closed, error = model.transfers(np.array([10e6]), model.loop_values(params, ICP, KVCO))
    closed, error = closed[0], error[0]
    omega = 2 * np.pi * 10e6
    expected = (-(20e6 + 5e6j) / (1j * omega * 4e9) * error + (0.1e-9 - 0.05e-9j) * closed
                + (0.40e-9 - 0.45e-9) * closed + 0.02e-9)
    assert found["pp"] == pytest.approx(0.02 * abs(expected) * 1e12, rel=1e-9)
    assert found["aligned_pp"] == pytest.approx(sum(parts.values()), rel=1e-12)
    assert found["pp"] <= found["aligned_pp"]
    # Each part keeps its own magnitude, as before
    assert parts["vco"] == pytest.approx(0.02 * abs(20e6 + 5e6j) / (omega * 4e9) * abs(error) * 1e12, rel=1e-9)
    assert parts["pump"] == pytest.approx(0.02 * abs(0.1e-9 - 0.05e-9j) * abs(closed) * 1e12, rel=1e-9)


def test_supply_jitter_signs():
    # Far below the loop's bandwidth the loop follows: a pump offset that puts charge in while the
    # rail is high (as fb early would) leaves the output later then, and so does a slower reference
    # path; a slower fb path leaves it earlier. The driver's delay goes straight out.
    slow = 10e3
    original = model.RIPPLE_HZ
    try:
        model.RIPPLE_HZ = slow
        for keys, sign in (({"offset": 1e-9 + 0j}, 1), ({"reference": 1e-9}, 1), ({"fb": 1e-9}, -1),
                           ({"driver": 1e-9}, 1)):
            _, found = model.supply_jitter(signed_ripple(noisy(), **keys), ICP, KVCO)
            real, imaginary = found["shifts"]["total"]
            assert sign * real > 0 and abs(imaginary) < 0.05 * abs(real)
        # Pushing the frequency up while the rail is high leaves the edges earliest a quarter period after
        # the rail's peak: a shift in quadrature, which the error transfer passes nearly whole far above
        # the loop's bandwidth
        model.RIPPLE_HZ = 1e9
        _, found = model.supply_jitter(signed_ripple(noisy(), pushing=20e6 + 0j), ICP, KVCO)
        real, imaginary = found["shifts"]["vco"]
        assert imaginary > 0 and abs(real) < 0.05 * imaginary
    finally:
        model.RIPPLE_HZ = original


def test_opposite_parts_cancel():
    params = signed_ripple(noisy(), offset=1e-9 + 0j, fb=1e-9)
    parts, found = model.supply_jitter(params, ICP, KVCO)
    assert parts["pump"] == pytest.approx(parts["paths"], rel=1e-12) and parts["pump"] > 0
    assert found["pp"] == pytest.approx(0.0, abs=1e-9)
    assert found["aligned_pp"] == pytest.approx(2 * parts["pump"], rel=1e-12)


@pytest.mark.parametrize("key, value", [("vco_iq_hz_per_v", [20e6]), ("vco_iq_hz_per_v", [21e6, 0.0]),
                                        ("pump_offset_iq_s_per_v", "none"), ("pump_offset_iq_s_per_v", [math.nan, 0.0])])
def test_a_signed_part_that_does_not_hold_fails(key, value):
    params = noisy()
    params["ripple"][key] = value
    with pytest.raises(model.ModelError):
        model.supply_jitter(params, ICP, KVCO)


def test_a_missing_signed_part_fails():
    params = noisy()
    del params["ripple"]["pump_offset_iq_s_per_v"]
    with pytest.raises(KeyError):
        model.supply_jitter(params, ICP, KVCO)


# Cold start

def test_lock_time_follows_the_logic_timing():
    result = model.lock_time(noisy(), LOGIC, CODES)
    assert [trial["band"] for trial in result["trials"]] == [8, 12, 10, 9]
    assert (result["band"], result["residual"]) == (8, 0)
    # Reset release 2, wait 64, four trials of 13 + 64, trim 1, hold 4, windows of 66 and 64, edge 0 one period in
    assert result["lock_s"] == pytest.approx((2 + 64 + 4 * 77 + 1 + 4 + 66 + 64 + 1) * 16e-9, abs=1e-12)


def test_search_keeps_the_first_of_two_equal_misses():
    # Band 8 counts 258 and band 7 counts 254: the first trial wins the tie, as in the logic
    params = noisy()
    levels = {band: 4e9 + (band - 8) * 100e6 for band in range(16)}
    levels[8], levels[7] = 4e9 + 2.2 * 15.625e6, 4e9 - 1.8 * 15.625e6
    for band, level in levels.items():
        params["oscillator"][band]["freq_hz"] = list(level + KVCO * (np.array(params["oscillator"][band]["vctrl"]) - 0.6))
    result = model.lock_time(params, LOGIC, CODES)
    assert [(trial["band"], trial["count"]) for trial in result["trials"]][::3] == [(8, 258), (7, 254)]
    assert (result["band"], result["residual"]) == (8, 2)


# Relock search

def moved(offset_counts, held=10):
    """The test table moved so that the held band counts 256 + offset_counts at the preset."""
    params = noisy()
    shift = offset_counts * 15.625e6 - (held - 8) * 45e6
    for curve in params["oscillator"].values():
        curve["freq_hz"] = [f + shift for f in curve["freq_hz"]]
    return params


@pytest.mark.parametrize("offset, residual", [(2.2, 2), (-2.2, -2)])
def test_relock_keeps_the_held_band_within_two_counts(offset, residual):
    result = model.band_search(moved(offset), model.logic_constants(LOGIC), held=10, codes=CODES)
    assert [trial["band"] for trial in result["trials"]] == [10]
    assert (result["band"], result["residual"]) == (10, residual)
    # Relock wait 128, then one trial of 13 + 64, counted from two edges before the loss
    assert result["edge"] == 2 + 128 + 77


@pytest.mark.parametrize("offset, band", [(2.8, 9), (-2.8, 11)])
def test_relock_searches_as_after_reset_when_the_held_band_misses(offset, band):
    constants = model.logic_constants(LOGIC)
    result = model.band_search(moved(offset), constants, held=10, codes=CODES)
    bands = [trial["band"] for trial in result["trials"]]
    assert bands[:2] == [10, 8] and len(bands) == 5
    assert abs(result["trials"][0]["count"] - 256) == 3
    assert result["band"] == band == model.band_search(moved(offset), constants)["band"]
    assert result["edge"] == 2 + 128 + 5 * 77


def test_relock_of_a_dead_band_fails():
    params = moved(0.0)
    params["oscillator"][10]["freq_hz"] = [1.0] * len(params["oscillator"][10]["freq_hz"])
    with pytest.raises(model.ModelError, match="no fb edge in band 10"):
        model.band_search(params, model.logic_constants(LOGIC), held=10, codes=CODES)


@pytest.mark.parametrize("end_code", [0, 15])
def test_relock_searches_when_the_trim_table_cannot_serve_the_held_band(end_code):
    constants = model.logic_constants(LOGIC)
    codes = copy_codes(CODES)
    codes[10] = [end_code] * len(codes[10])
    result = model.band_search(moved(2.2), constants, held=10, codes=codes)
    bands = [trial["band"] for trial in result["trials"]]
    assert bands[:2] == [10, 8] and len(bands) == 5
    assert result["trials"][0]["count"] == 258
    # The refusal at the trim step costs one edge ahead of the search
    assert result["edge"] == 2 + 128 + 5 * 77 + 1


def test_relock_keeps_a_held_band_with_an_inside_code_beside_an_end_code():
    codes = copy_codes(CODES)
    codes[10][0] = 15
    result = model.band_search(moved(2.2), model.logic_constants(LOGIC), held=10, codes=codes)
    assert (result["band"], [trial["band"] for trial in result["trials"]]) == (10, [10])


def test_relock_without_the_trim_table_fails():
    with pytest.raises(model.ModelError, match="trim table"):
        model.band_search(moved(2.2), model.logic_constants(LOGIC), held=10)


def test_slow_start_up_fails_lock_time():
    with pytest.raises(ValueError, match="start-up"):
        model.lock_time(noisy(startup_s=1.1e-6), LOGIC, CODES)


def test_failed_cold_start_keeps_the_other_rows():
    with pytest.raises(model.ModelError) as failure:
        model.evaluate(noisy(startup_s=1.1e-6), LOGIC, CODES)
    assert failure.value.figures["bw_mhz"] > 0
    assert "lock_time_us" not in failure.value.figures


def test_target_beyond_the_bank_fails_the_search():
    params = noisy(oscillator=curves(step=5e6))
    params["oscillator"] = {band: {"vctrl": curve["vctrl"], "freq_hz": [f + 200e6 for f in curve["freq_hz"]]}
                            for band, curve in params["oscillator"].items()}
    with pytest.raises(ValueError, match="band search"):
        model.lock_time(params, LOGIC, CODES)


def test_evaluate_takes_the_code_from_the_trim_table():
    codes = copy_codes(CODES)
    codes[8][4] = 12
    figures = model.evaluate(noisy(), LOGIC, codes)
    assert figures["icp_code"] == 12
    assert figures["icp_ua"] == pytest.approx(model.pump_current(noisy(), 12) * 1e6)
    plain = model.evaluate(noisy(), LOGIC, CODES)
    assert figures["bw_mhz"] > plain["bw_mhz"]
    for name in ("jitter_rms_ps", "dj_pp_ps", "bw_mhz", "peaking_db", "lock_time_us"):
        assert np.isfinite(figures[name])


def copy_codes(codes):
    return [list(row) for row in codes]


@pytest.mark.parametrize("key", ["vco_pn", "pump_noise_a2_hz", "pump_on_s", "ripple", "startup_s",
                                 "ref_path_jitter_s", "temperature_c"])
def test_evaluate_fails_on_a_missing_parameter(key):
    params = noisy()
    del params[key]
    with pytest.raises(KeyError):
        model.evaluate(params, LOGIC, CODES)


def test_evaluate_fails_on_missing_logic_constant_and_short_noise_table():
    logic = dict(LOGIC)
    del logic["SAMPLE_DELAY"]
    with pytest.raises(KeyError):
        model.evaluate(noisy(), logic, CODES)
    short = noisy(vco_pn={"offset_hz": [1e5, 1e9], "dbc_hz": [-100.0, -170.0]})
    with pytest.raises(ValueError):
        model.evaluate(short, LOGIC, CODES)
    params = noisy()
    del params["ripple"]["drv_delay_s_per_v"]
    with pytest.raises(KeyError):
        model.evaluate(params, LOGIC, CODES)


# Row groups apart

def test_missing_path_jitter_leaves_only_the_jitter_row_out():
    params = noisy()
    del params["fb_path_jitter_s"]
    figures, failures = model.evaluate_parts(params, LOGIC, CODES)
    assert set(failures) == {"jitter"} and isinstance(failures["jitter"], KeyError)
    assert "jitter_rms_ps" not in figures and "jitter_fb_path_ps" not in figures
    assert "spectra" not in figures["details"]
    whole = model.evaluate(noisy(), LOGIC, CODES)
    for name in ("bw_mhz", "peaking_db", "dj_pp_ps", "lock_time_us"):
        assert figures[name] == pytest.approx(whole[name])


def test_missing_path_delays_leave_only_the_supply_row_out():
    params = noisy()
    del params["ripple"]["fb_delay_s_per_v"]
    figures, failures = model.evaluate_parts(params, LOGIC, CODES)
    assert set(failures) == {"supply"}
    assert "dj_pp_ps" not in figures and "dj_paths_pp_ps" not in figures
    assert figures["jitter_rms_ps"] > 0 and figures["bw_mhz"] > 0


def test_failed_loop_takes_jitter_and_supply_but_not_lock_time():
    params = noisy()
    params["oscillator"] = {band: {"vctrl": curve["vctrl"][:3], "freq_hz": curve["freq_hz"][:3]}
                            for band, curve in params["oscillator"].items()}
    figures, failures = model.evaluate_parts(params, LOGIC, CODES)
    assert set(failures) == {"loop", "jitter", "supply"}
    assert "does not reach" in str(failures["loop"]) and "loop rows" in str(failures["jitter"])
    assert not {"bw_mhz", "peaking_db", "jitter_rms_ps", "dj_pp_ps"} & set(figures)
    assert figures["lock_time_us"] > 0


def test_strict_evaluate_raises_the_first_failure_with_the_rest():
    params = noisy()
    del params["drv_jitter_s"]
    with pytest.raises(KeyError) as failure:
        model.evaluate(params, LOGIC, CODES)
    assert failure.value.figures["bw_mhz"] > 0 and failure.value.figures["dj_pp_ps"] > 0
    assert "jitter_rms_ps" not in failure.value.figures
