"""Oscillator model inputs on signals and tables with known answers"""

import numpy as np
import pytest

from towlok import oscillator


def sine(frequency, stop=10e-9, step=2e-12, amplitude=0.5):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


# Frequency count

def test_count_gives_the_known_frequency():
    time, differential = sine(3.97e9)
    assert oscillator.count_frequency(time, differential, 2e-9, 7e-9) == pytest.approx(3.97e9, rel=1e-5)


def test_count_sees_a_frequency_change_inside_the_run():
    time = np.arange(0, 20e-9, 2e-12)
    phase = np.where(time < 10e-9, 4.0e9 * time, 4.0e9 * 10e-9 + 3.8e9 * (time - 10e-9))
    differential = np.sin(2 * np.pi * phase)
    assert oscillator.count_frequency(time, differential, 2e-9, 8e-9) == pytest.approx(4.0e9, rel=1e-5)
    assert oscillator.count_frequency(time, differential, 12e-9, 19e-9) == pytest.approx(3.8e9, rel=1e-5)


def test_count_fails_on_a_dead_oscillator_or_a_window_outside_the_run():
    time, differential = sine(4e9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.count_frequency(time, np.zeros_like(time), 2e-9, 7e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.count_frequency(time, differential, 8e-9, 12e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.count_frequency(time, differential, 2e-9, 2.5e-9)


# Sweep plan

def test_gray_order_flips_one_bit_between_neighbours():
    order = oscillator.gray_order(range(16))
    assert sorted(order) == list(range(16))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(order[:-1], order[1:]))


def test_plan_rises_then_falls_and_counts_at_the_end_of_each_dwell():
    points = oscillator.plan([3, 2], [0.4, 0.6])
    assert [(band, value) for band, value, _, _ in points] == [(3, 0.4), (3, 0.6), (2, 0.6), (2, 0.4)]
    ends = [end for *_, end in points]
    dwell = [oscillator.FIRST_DWELL, oscillator.STEP_DWELL, oscillator.BAND_DWELL, oscillator.STEP_DWELL]
    assert np.allclose(ends, np.cumsum(dwell))
    assert all(end - start == pytest.approx(oscillator.WINDOW) for _, _, start, end in points)


def test_sources_hold_each_point_until_its_window_ends():
    points = oscillator.plan([1, 2], [0.5])
    text = oscillator.sources(points, 1.2)
    bit0 = next(line for line in text.splitlines() if line.startswith("vband0"))
    bit1 = next(line for line in text.splitlines() if line.startswith("vband1"))
    # Gray order puts band 1 first; band 2 follows at the end of its dwell
    assert "pwl(0.000000e+00 1.2 2.600000e-08 1.2 2.610000e-08 0" in bit0
    assert "pwl(0.000000e+00 0 2.600000e-08 0 2.610000e-08 1.2" in bit1


def test_split_retimes_each_run_from_its_own_first_dwell():
    first, second = oscillator.split(oscillator.plan([9], [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]), 2)
    assert [value for _, value, _, _ in first] == [0.3, 0.4, 0.5, 0.6]
    assert [value for _, value, _, _ in second] == [0.7, 0.8, 0.9]
    for run in (first, second):
        ends = [end for *_, end in run]
        assert np.allclose(ends, oscillator.FIRST_DWELL + oscillator.STEP_DWELL * np.arange(len(run)))
        assert all(end - start == pytest.approx(oscillator.WINDOW) for _, _, start, end in run)


def test_split_keeps_the_largest_bank_switch_inside_a_run():
    first, second = oscillator.split(oscillator.plan(range(16), [0.6]), 2)
    assert [band for band, *_ in first] == [0, 1, 3, 2, 6, 7, 5]
    assert [band for band, *_ in second] == [4, 12, 13, 15, 14, 10, 11, 9, 8]
    # Band 12 still follows its switch from band 4 after one band dwell
    assert second[1][3] - second[0][3] == pytest.approx(oscillator.BAND_DWELL)
    assert second[-1][3] == pytest.approx(oscillator.FIRST_DWELL + 8 * oscillator.BAND_DWELL)
    whole = oscillator.split(oscillator.plan(range(16), [0.6]), 1)
    assert whole == [oscillator.plan(range(16), [0.6])]


@pytest.mark.parametrize("bands, groups", [([9], 2), (range(4), 0), (range(4), 5), ([4, 12], 2)])
def test_split_refuses_a_count_it_cannot_cut(bands, groups):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.split(oscillator.plan(bands, [0.6]), groups)


@pytest.fixture
def counted_runs(monkeypatch):
    """Replace each transient by a made-up frequency of every point; returns the runs in the order they started."""
    runs = []

    def fake(name, points):
        runs.append((name, [band for band, *_ in points]))
        return {(band, value): 3.6e9 + 47e6 * band + 1e8 * value for band, value, *_ in points}
    monkeypatch.setattr(oscillator, "held_points", fake)
    monkeypatch.setattr(oscillator.spice, "in_parallel", lambda function, items: [function(item) for item in items])
    return runs


def test_band_table_joins_its_runs_and_starts_the_longest(counted_runs):
    table = oscillator.band_table(range(16), [0.6], groups=2)
    assert [name for name, _ in counted_runs] == ["band_table_1", "band_table_0"]
    assert sorted(table) == list(range(16))
    for band in range(16):
        assert table[band] == {"vctrl": [0.6], "freq_hz": [pytest.approx(3.6e9 + 47e6 * band + 6e7)]}


def test_band_table_of_one_run_keeps_its_name_and_sorts_the_curve(counted_runs):
    table = oscillator.band_table([9], [0.3, 0.6, 0.9], name="band_curve")
    assert counted_runs == [("band_curve", [9, 9, 9])]
    assert table[9]["vctrl"] == [0.3, 0.6, 0.9]
    assert table[9]["freq_hz"] == pytest.approx([3.6e9 + 47e6 * 9 + 1e8 * value for value in (0.3, 0.6, 0.9)])


def test_a_failed_run_fails_the_table(monkeypatch):
    def fake(name, points):
        if name == "band_table_0":
            raise oscillator.spice.SimulationError("ngspice failed in band_table_0")
        return {(band, value): 4e9 for band, value, *_ in points}
    monkeypatch.setattr(oscillator, "held_points", fake)
    with pytest.raises(oscillator.spice.SimulationError):
        oscillator.band_table(range(16), [0.6], groups=2)


@pytest.mark.parametrize("bands, vctrls", [([3], []), ([], [0.6]), ([3], [0.6, 0.5]), ([3], [0.6, 0.6]),
                                           ([16], [0.6]), ([-1], [0.6]), ([3], [1.5])])
def test_plan_refuses_garbled_input(bands, vctrls):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.plan(bands, vctrls)


# Varactor charge

def test_step_charge_ignores_the_ripple_current():
    time = np.arange(0, 20e-9, 1e-12)
    differential = np.sin(2 * np.pi * 4e9 * time)
    ripple = 1e-3 * np.sin(2 * np.pi * 8e9 * time)
    pulse = np.where((time > 10e-9) & (time < 11e-9), 42e-15 / 1e-9, 0.0)
    charge = oscillator.step_charge(time, differential, ripple + pulse, (4e-9, 9e-9), (13e-9, 18e-9))
    assert charge == pytest.approx(42e-15, rel=2e-3)


# Pushing

def test_sensitivities_come_out_of_mixed_states():
    truth = np.array([5e6, -300e6, 80e6])
    moves = np.array([[0.03, 0.001, 0.0], [0.03, 0.021, 0.0005], [0.03, 0.019, 0.012]])
    base = np.array([3.9e9, 1.2, 0.2, 0.47])
    rows = [base] + [base + np.concatenate(([move @ truth], move)) for move in moves]
    found = oscillator.solve_sensitivity(rows)
    assert [found["vdd"], found["vvar"], found["ib"]] == pytest.approx(truth, rel=1e-6)


def test_sensitivity_refuses_a_step_that_moved_nothing_or_a_short_table():
    rows = np.array([[3.9e9, 1.2, 0.2, 0.47], [3.91e9, 1.23, 0.2, 0.47], [3.92e9, 1.23, 0.2, 0.47],
                     [3.93e9, 1.23, 0.2, 0.48]])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.solve_sensitivity(rows)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.solve_sensitivity(rows[:3])
    rows[2, 2] = np.nan
    with pytest.raises(oscillator.OscillatorError):
        oscillator.solve_sensitivity(rows)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_sensitivity_takes_out_the_creep_of_vvar(sign):
    # 24 uA moves the frequency by -0.8 MHz, while vvar creeps 1.8 mV at 376 MHz/V
    states = [[3.9960e9, 0.2106, 0.9e-6], [3.9960e9 + sign * (-0.8e6) + 376e6 * 1.8e-3, 0.2124, 0.9e-6 + sign * 24e-6]]
    assert oscillator.tail_sensitivity(states, 376e6) == pytest.approx(-0.8e6 / 24e-6, rel=1e-6)


@pytest.mark.parametrize("states", [[[3.996e9, 0.21, 0.0], [3.995e9, 0.21, 0.5e-6]],
                                    [[3.996e9, 0.21, 0.0], [np.nan, 0.21, 24e-6]],
                                    [[3.996e9, 0.21, 0.0]]])
def test_tail_sensitivity_refuses_a_step_that_injected_nothing_or_garbled_states(states):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tail_sensitivity(states, 376e6)


def test_pushing_adds_the_paths_with_their_phases():
    total, parts = oscillator.combine_pushing({"vdd": 3e6, "vvar": -100e6, "ib": 1e8},
                                              {"vvar": 0.04j, "ib": 0.0 + 0j})
    assert total == pytest.approx(5e6)
    assert parts == pytest.approx({"vdd": 3e6, "vvar": 4e6, "ib": 0.0})
    total, _ = oscillator.combine_pushing({"vdd": 3e6, "vvar": -100e6, "ib": 1e8}, {"vvar": -0.03, "ib": 0.0 + 0j})
    assert total == pytest.approx(6e6)


# Impulse sensitivity

def kicked_edges(frequency, kicks, steps, stop):
    """Rising edges of an oscillator whose phase jumps by steps (rad) at the kicks."""
    time = np.arange(0, stop, 0.1e-12)
    phase = frequency * time
    for when, step in zip(kicks, steps):
        phase = phase + np.where(time >= when, step / (2 * np.pi), 0.0)
    count = np.floor(phase)
    index = np.nonzero(np.diff(count) > 0)[0]
    return time[index] + (count[index + 1] - phase[index]) / frequency


def test_kick_response_reads_known_phase_steps():
    frequency = 3.9e9
    kicks = oscillator.kick_times(1 / frequency, 5e-9)[:10]
    truth = 0.02 * np.cos(2 * np.pi * np.arange(10) / 10) + 0.005
    edges = kicked_edges(frequency, kicks, truth, kicks[-1] + 4e-9)
    phases, steps = oscillator.kick_response(edges, kicks, settle=1.2e-9)
    assert steps == pytest.approx(truth, abs=2e-4)
    # Each kick's phase in its cycle carries the steps of the kicks before it
    expected = (kicks * frequency + np.concatenate(([0], np.cumsum(truth)[:-1])) / (2 * np.pi)) % 1.0
    assert phases == pytest.approx(expected, abs=1e-4)


def test_a_phase_advance_reads_positive_and_a_delay_negative():
    frequency = 4e9
    kicks = oscillator.kick_times(1 / frequency, 5e-9)[:4]
    edges = kicked_edges(frequency, kicks, [0.03, -0.03, 0.01, -0.01], kicks[-1] + 4e-9)
    _, steps = oscillator.kick_response(edges, kicks, settle=1.2e-9)
    assert steps == pytest.approx([0.03, -0.03, 0.01, -0.01], abs=2e-4)


def test_kicks_sweep_one_cycle():
    period = 1 / 4.1e9
    times = oscillator.kick_times(period, 10e-9)
    fractions = np.sort(((times - 10e-9) / period) % 1.0)
    assert np.allclose(np.diff(fractions), 1 / oscillator.KICKS, atol=1e-9)


def test_kick_source_carries_the_charge():
    line = oscillator.kick_source([1e-9, 2e-9], 10e-15)
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(20e-15, rel=1e-6)
    assert line.startswith("iisf tank_n tank_p")


def test_fourier_fit_gives_gamma_dc_and_rms():
    phases = (np.arange(32) * 0.37) % 1.0
    values = 0.2 + np.cos(2 * np.pi * phases) + 0.3 * np.sin(4 * np.pi * phases)
    coefficients = oscillator.fourier_fit(phases, values)
    dc, rms = oscillator.isf_summary(coefficients)
    assert dc == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.5 + 0.045), rel=1e-9)
    assert oscillator.fourier_value(coefficients, [0.25]) == pytest.approx([0.2 + 0.0 + 0.0], abs=1e-9)


def test_fourier_fit_refuses_too_few_or_broken_samples():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.fourier_fit([0.1, 0.2, 0.3], [1, 2, 3])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.fourier_fit(np.linspace(0, 1, 20), [np.nan] * 20)


# Phase noise arithmetic

def test_hajimiri_formula_against_a_hand_figure():
    # Gamma_rms 0.5, 1e-22 A^2/Hz, q_max 0.4 pC, 1 MHz: 2.5e-23 / (2 x 1.6e-25 x 3.948e13) = -117.04 dBc/Hz
    assert 10 * np.log10(oscillator.hajimiri(0.25 * 1e-22, 0.4e-12, 1e6)) == pytest.approx(-117.04, abs=0.01)
    assert 10 * np.log10(oscillator.hajimiri(0.25 * 1e-22, 0.4e-12, 10e6)) == pytest.approx(-137.04, abs=0.01)


def test_phase_noise_combines_tank_and_modulation():
    frequency = [1e3, 1e11]
    tank = {point: (frequency, [1e-22, 1e-22]) for point in range(4)}
    bias = {"vvar": (frequency, [1e-16, 1e-16]), "tail": (frequency, [1e-20, 1e-20])}
    sensitivity = {"vvar": 1e8, "ib": -3e5, "tail": -3e7}
    coefficients = np.array([0.0, 0.0, 1.0])
    parts = oscillator.phase_noise([1e6], 4e9, coefficients, 0.4e-12, tank, 0.0, sensitivity, bias)
    # Gamma = sin, mean of sin^2 over four points is 1/2; FM: 1e16 x 1e-16 / (2 x 1e12)
    assert parts["tank_white"][0] == pytest.approx(0.5 * 1e-22 / (2 * 0.16e-24 * (2 * np.pi * 1e6) ** 2), rel=1e-9)
    assert parts["vvar"][0] == pytest.approx(0.5e-12, rel=1e-9)
    assert parts["tank_flicker"][0] == 0
    # Tail: (-3e7 Hz/A)^2 x 1e-20 / (2 x 1e12), not read through ib
    assert parts["tail"][0] == pytest.approx(4.5e-18, rel=1e-9)


def test_log_interpolation_of_a_flicker_spectrum():
    frequency = [1e3, 1e5, 1e7]
    psd = [1e-18, 1e-20, 1e-22]
    assert oscillator.log_interpolate(frequency, psd, [1e4])[0] == pytest.approx(1e-19, rel=1e-9)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.log_interpolate(frequency, psd, [1e8])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.log_interpolate(frequency, [1e-18, 0, 1e-22], [1e4])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.log_interpolate([1e5, 1e3, 1e7], psd, [1e4])


def test_coil_noise_matches_its_parallel_resistance():
    elements = oscillator.coil_elements((oscillator.COIL_PATH).read_text())
    # 4.1 Ohm with 50.27 Ohm of reactance, and 2 x (300 Ohm + 60 fF) across the substrate
    by_hand = 4 * 1.380649e-23 * 300.15 * (4.1 / (4.1 ** 2 + 50.265 ** 2) + 600 / (600 ** 2 + 1326.3 ** 2))
    assert oscillator.coil_noise(elements, 4e9, 27) == pytest.approx(by_hand, rel=2e-3)
    assert oscillator.coil_noise(elements, 4e9, 327) == pytest.approx(by_hand * 600.15 / 300.15, rel=2e-3)


def test_coil_model_and_values_must_parse():
    assert oscillator.spice_number("2n") == pytest.approx(2e-9)
    assert oscillator.spice_number("60f") == pytest.approx(60e-15)
    assert oscillator.spice_number("1meg") == pytest.approx(1e6)
    assert oscillator.spice_number("4.1") == pytest.approx(4.1)
    with pytest.raises(oscillator.OscillatorError):
        oscillator.spice_number("two")
    with pytest.raises(oscillator.OscillatorError):
        oscillator.coil_elements("Lseries la mid 2n\nRseries mid lb 4.1\n")


def test_flicker_excess_goes_up_through_gamma_dc():
    frequency = [1e3, 1e5, 1e7, 4e9, 1e11]
    tank = {point: (frequency, [1e-22 + 1e-15 / f for f in frequency]) for point in range(4)}
    bias = {"vvar": (frequency, [1e-40] * 5), "tail": (frequency, [1e-40] * 5)}
    coefficients = np.array([0.1, 1.0, 0.0])
    parts = oscillator.phase_noise([1e5], 4e9, coefficients, 0.4e-12, tank, 0.0, {"vvar": 0, "ib": 0, "tail": 0}, bias)
    # Excess over the white floor at 100 kHz is 1e-20 A^2/Hz, Gamma_dc 0.1
    assert parts["tank_flicker"][0] == pytest.approx(0.01 * 1e-20 / (2 * 0.16e-24 * (2 * np.pi * 1e5) ** 2), rel=1e-3)


def test_tail_port_copy_brings_out_the_tail_node():
    netlist = ".subckt vco a b\nXM6 tail pbias vdd vdd sg13_lv_pmos w=10u\nXM7 outp outn tail vdd x\n.ends\n"
    cell = oscillator.tail_port_oscillator(netlist)
    assert cell.splitlines()[0] == ".subckt vco_tail a b tail"
    assert "XM6 tail pbias vdd vdd sg13_lv_pmos w=10u" in cell
    assert cell.rstrip().endswith(".ends vco_tail")
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tail_port_oscillator(netlist.replace("XM6 tail pbias", "XM6 foot pbias"))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.tail_port_oscillator("* no cell\n")


def test_probe_copy_reads_the_tail_current():
    netlist = ".subckt vco a b\nXM6 tail pbias vdd vdd sg13_lv_pmos w=10u\nXM7 outp outn tail vdd x\n.ends\n"
    cell = oscillator.probed_oscillator(netlist)
    assert cell.startswith(".subckt vco_probe a b")
    assert "XM6 tail_sense pbias vdd" in cell
    assert "vtail_sense tail_sense tail 0" in cell
    with pytest.raises(oscillator.OscillatorError):
        oscillator.probed_oscillator(netlist.replace("XM6 tail pbias", "XM6 foot pbias"))
    with pytest.raises(oscillator.OscillatorError):
        oscillator.probed_oscillator("* no cell\n")


def pushed_tank(pushing, step=1e-12, frequency=4e9, drift=0.0):
    """Tank vectors of the pushing runs: a rail ripple of RIPPLE_VPP moves the frequency by pushing (Hz/V, complex
    against the ripple), on top of a slow start-up drift that both runs share."""
    stop = oscillator.PUSHING_DWELL + oscillator.RIPPLE_PERIODS / 10e6 + 6e-9
    time = np.arange(0.0, stop, step)
    omega = 2 * np.pi * 10e6
    # The rail is 10 mV sin(wt); a frequency of Im(pushing 10 mV e^jwt) integrates to this phase in cycles
    phase = frequency * time + drift * time ** 2 + (0.01 * pushing * (np.exp(1j * omega * time) - 1) / (1j * omega)).imag

    def run(cycles):
        return {"time": time, "v(tank_p)": 0.6 + 0.25 * np.sin(2 * np.pi * cycles),
                "v(tank_n)": 0.6 - 0.25 * np.sin(2 * np.pi * cycles)}
    return {"pushing_quiet": run(frequency * time + drift * time ** 2), "pushing_rippled": run(phase)}


@pytest.mark.parametrize("pushing", [-24.7e6 + 9.2e6j, 29.7e6 - 0.7e6j, 20e6j])
def test_ripple_pushing_reads_sign_and_phase(monkeypatch, pushing):
    runs = pushed_tank(pushing, drift=1e13)
    decks = {}

    def fake(name, deck, where=None):
        decks[name] = deck
        return runs[name], 1.0, 1.0
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(oscillator.spice, "header", lambda: "* header")
    monkeypatch.setattr(oscillator.spice, "launch_transient", fake)
    monkeypatch.setattr(oscillator.spice, "in_parallel", lambda function, items: [function(item) for item in items])
    total, each = oscillator.ripple_pushing(8, 0.6)
    assert total == pytest.approx(pushing, abs=0.01 * abs(pushing))
    assert len(each) == oscillator.RIPPLE_PERIODS
    # The ripple rides the rail that every block shares, and the quiet run's rail is flat
    assert "vsupply vdd 0 dc 1.2 sin(1.2 0.01 1e+07 0 0 0)" in decks["pushing_rippled"]
    assert "vsupply vdd 0 1.2\n" in decks["pushing_quiet"]
    assert "vctrl vctrl 0 0.6" in decks["pushing_rippled"] and "xlf" not in decks["pushing_rippled"]


def test_ripple_pushing_fails_when_its_periods_disagree(monkeypatch):
    runs = pushed_tank(-24.7e6 + 9.2e6j)
    later = pushed_tank(-12e6 + 9.2e6j)
    # The second period pushes half as hard in phase, as an unsettled start would
    second = runs["pushing_rippled"]["time"] >= oscillator.PUSHING_DWELL + 100e-9
    for node in ("v(tank_p)", "v(tank_n)"):
        runs["pushing_rippled"][node] = np.where(second, later["pushing_rippled"][node], runs["pushing_rippled"][node])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(oscillator.spice, "header", lambda: "* header")
    monkeypatch.setattr(oscillator.spice, "launch_transient", lambda name, deck, where=None: (runs[name], 1.0, 1.0))
    monkeypatch.setattr(oscillator.spice, "in_parallel", lambda function, items: [function(item) for item in items])
    with pytest.raises(oscillator.OscillatorError):
        oscillator.ripple_pushing(8, 0.6)
