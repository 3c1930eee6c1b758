"""Reference spurs on known control ripple"""

import math

import numpy as np
import pytest

from towlok import fallback, spur

KVCO = -360e6
FIRST = 200e-6
SECOND = 60e-6
THIRD = 20e-6


def ripple(time, first=FIRST, second=SECOND, level=0.55, drift=0.0):
    return (level + drift * time + first * np.sin(2 * np.pi * 250e6 * time + 0.3)
            + second * np.cos(2 * np.pi * 500e6 * time - 1.1) + THIRD * np.sin(2 * np.pi * 750e6 * time))


def expected_dbc(amplitude, harmonic):
    return 20 * math.log10(abs(KVCO) * amplitude / (2 * harmonic * 250e6))


def uneven_time(stop, seed=7):
    # Steps of 2 to 20 ps, as a transient writes them
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(stop / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# Known answers

def test_sine_with_level_and_second_harmonic_gives_the_known_sidebands():
    time = np.linspace(0, 40e-9, 8001)
    found = spur.spurs(time, ripple(time), KVCO)
    assert [row["harmonic"] for row in found] == [1, 2, 3]
    assert found[0]["dbc"] == pytest.approx(expected_dbc(FIRST, 1), abs=0.1)
    assert found[1]["dbc"] == pytest.approx(expected_dbc(SECOND, 2), abs=0.1)
    assert found[0]["amplitude_v"] == pytest.approx(FIRST, rel=0.01)
    assert found[1]["amplitude_v"] == pytest.approx(SECOND, rel=0.01)
    assert found[2]["dbc"] == pytest.approx(expected_dbc(THIRD, 3), abs=0.1)


def test_the_expected_figure_itself():
    # 200 uV at 360 MHz/V deviates 72 kHz, so beta/2 at 250 MHz is 1.44e-4
    assert spur.sideband_dbc(KVCO, 200e-6, 250e6) == pytest.approx(-76.83, abs=0.01)


def test_twice_the_ripple_reads_6_db_higher_and_the_gain_sign_does_not_matter():
    time = np.linspace(0, 40e-9, 8001)
    one = spur.spurs(time, ripple(time), KVCO)[0]["dbc"]
    two = spur.spurs(time, ripple(time, first=2 * FIRST), KVCO)[0]["dbc"]
    assert two - one == pytest.approx(6.02, abs=0.05)
    assert spur.spurs(time, ripple(time), -KVCO)[0]["dbc"] == pytest.approx(one, abs=1e-9)


def test_harmonics_are_not_swapped():
    time = np.linspace(0, 40e-9, 8001)
    swapped = 0.55 + SECOND * np.sin(2 * np.pi * 250e6 * time) + FIRST * np.sin(2 * np.pi * 500e6 * time)
    amplitudes, _, _ = spur.harmonics(time, swapped, count=2)
    assert amplitudes == pytest.approx([SECOND, FIRST], rel=0.01)


def test_uneven_steps_a_part_cycle_and_a_drift_are_handled():
    # 10.37 cycles, and a drift of 1 mV over the trace, five times the ripple
    time = uneven_time(41.48e-9)
    values = ripple(time, drift=1e-3 / 41.48e-9)
    amplitudes, level, slope = spur.harmonics(time, values)
    assert amplitudes[0] == pytest.approx(FIRST, rel=0.01)
    assert amplitudes[1] == pytest.approx(SECOND, rel=0.01)
    assert amplitudes[2] == pytest.approx(THIRD, rel=0.01)
    assert slope == pytest.approx(1e-3 / 41.48e-9, rel=0.01)
    assert 0.55 < level < 0.551
    found = spur.spurs(time, values, KVCO)
    assert found[0]["dbc"] == pytest.approx(expected_dbc(FIRST, 1), abs=0.1)


def test_only_whole_cycles_at_the_end_are_used():
    # A large first part cycle must be left out of the DFT
    time = np.linspace(0, 41e-9, 8201)
    values = ripple(time) + np.where(time < 1e-9, 0.1, 0.0)
    amplitudes, _, _ = spur.harmonics(time, values)
    assert amplitudes[0] == pytest.approx(FIRST, rel=0.01)


def test_a_slow_wander_off_the_harmonics_stays_out_of_them():
    # 3 mV at 35.7 MHz, as the loop's limit cycle at ss_hot, over 32 cycles that hold no whole number of its periods
    time = uneven_time(128e-9)
    values = ripple(time) + 3e-3 * np.sin(2 * np.pi * 35.7e6 * time + 0.7)
    amplitudes, _, _ = spur.harmonics(time, values)
    assert amplitudes == pytest.approx([FIRST, SECOND, THIRD], rel=0.02)


def test_wander_counts_the_slow_tone_and_none_of_the_ripple():
    time = uneven_time(128e-9)
    assert spur.wander(time, ripple(time)) < 1e-7
    values = ripple(time) + 3e-3 * np.sin(2 * np.pi * 35.7e6 * time + 0.7)
    # Averaging over 4 ns keeps sinc(pi * 4 / 28) = 0.966 of a 28 ns tone, and 4 ns samples can miss its peaks by 10 %
    assert 5.0e-3 < spur.wander(time, values) < 5.8e-3


# Gain of the fitted curve

def test_gain_of_a_known_parabola():
    def parabola(vctrl):
        return 4.0e9 - 350e6 * (vctrl - 0.5) + 400e6 * (vctrl - 0.5) ** 2

    points = [(v, parabola(v)) for v in (0.43, 0.48, 0.6)]
    fit = fallback.curve(points, 0.48)
    assert spur.fitted_gain(fit, 0.5, points) == pytest.approx(-350e6, rel=1e-6)
    assert spur.fitted_gain(fit, 0.55, points) == pytest.approx(-350e6 + 2 * 400e6 * 0.05, rel=1e-6)
    with pytest.raises(spur.SpurError):
        spur.fitted_gain(fit, 0.65, points)


# Missing or garbled traces

@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0], [0.5]),
    (np.linspace(0, 40e-9, 101), np.full(100, 0.5)),
    (np.linspace(0, 40e-9, 101), np.where(np.arange(101) == 50, np.nan, 0.5)),
    (np.where(np.arange(101) == 50, np.nan, np.linspace(0, 40e-9, 101)), np.full(101, 0.5)),
    (np.linspace(0, 40e-9, 101)[::-1], np.full(101, 0.5)),
    (np.r_[np.linspace(0, 20e-9, 51), np.linspace(19e-9, 40e-9, 50)], np.full(101, 0.5)),
    (np.linspace(0, 10e-9, 101), np.full(101, 0.5)),
])
def test_a_missing_or_garbled_trace_raises(time, values):
    with pytest.raises(spur.SpurError):
        spur.spurs(time, values, KVCO)


def test_a_flat_trace_or_a_bad_gain_gives_no_number():
    time = np.linspace(0, 40e-9, 8001)
    with pytest.raises(spur.SpurError):
        spur.spurs(time, np.full_like(time, 0.5), KVCO)
    for gain in (0.0, math.nan, math.inf):
        with pytest.raises(spur.SpurError):
            spur.spurs(time, ripple(time), gain)
