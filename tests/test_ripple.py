"""Supply ripple measurements, on known answers."""

import math

import numpy as np
import pytest

from towlok import oscillator, ripple, spice

PERIOD = 4e-9
RIPPLE = 1 / ripple.RIPPLE_HZ


def sine(times, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * ripple.RIPPLE_HZ * np.asarray(times) + phase)


def test_rail_source_carries_half_the_peak_to_peak_as_amplitude():
    line = ripple.rail_source(1.14)
    print(line)
    assert line.startswith("vsupply vdd 0 dc 1.14 sin(1.14 0.01 1e+07 0 0 0)")


def test_fit_reads_the_sine_under_a_mean_and_a_slope():
    times = np.arange(50) * PERIOD
    values = sine(times, 3e-12) + 1e-12 + 2e-3 * times
    assert ripple.ripple_fit(times, values) == pytest.approx(6e-12, rel=1e-6)
    # Half the amplitude reads half
    assert ripple.ripple_fit(times, sine(times, 1.5e-12)) == pytest.approx(3e-12, rel=1e-6)


def test_fit_ignores_a_harmonic():
    times = np.arange(25) * PERIOD
    values = sine(times, 1e-12) + 0.5e-12 * np.cos(4 * np.pi * ripple.RIPPLE_HZ * times)
    assert ripple.ripple_fit(times, values) == pytest.approx(2e-12, rel=1e-6)


@pytest.mark.parametrize("times, values", [
    (np.arange(10) * PERIOD, np.zeros(10)),
    (np.arange(25) * PERIOD, np.zeros(24)),
    (np.arange(25) * PERIOD, np.r_[np.zeros(24), math.nan]),
])
def test_fit_refuses_short_or_garbled_samples(times, values):
    with pytest.raises(ripple.RippleError):
        ripple.ripple_fit(times, values)


def test_whole_periods_keeps_exactly_the_window():
    times = np.arange(100) * PERIOD
    inside = ripple.whole_periods(times, 20 * PERIOD, 2)
    assert np.count_nonzero(inside) == 50
    assert times[inside][0] == pytest.approx(20 * PERIOD)
    with pytest.raises(ripple.RippleError):
        ripple.whole_periods(times, 60 * PERIOD, 2)
    with pytest.raises(ripple.RippleError):
        ripple.whole_periods(times, 0.0, 1.5)


def test_cycle_offsets_take_out_the_lateness_with_its_sign():
    current = 100e-6
    reference = 1e-9 + np.arange(4) * PERIOD
    lateness = np.array([5e-12, -3e-12, 0.0, 2e-12])
    offset = np.array([1e-12, 1e-12, 2e-12, -1e-12])
    charges = -current * lateness + current * offset
    found = ripple.cycle_offsets(charges, reference, reference + lateness, current)
    assert found == pytest.approx(offset, abs=1e-18)
    # fb early instead of late reads otherwise
    swapped = ripple.cycle_offsets(charges, reference, reference - lateness, current)
    assert not np.allclose(swapped, offset, atol=1e-13)


@pytest.mark.parametrize("charges, current", [([0.0, 0.0], 0.0), ([0.0, math.nan], 1e-4), ([0.0], 1e-4)])
def test_cycle_offsets_refuse_garbled_input(charges, current):
    reference = 1e-9 + np.arange(2) * PERIOD
    with pytest.raises(ripple.RippleError):
        ripple.cycle_offsets(charges, reference, reference, current)


def test_cycle_offsets_refuse_a_detector_far_from_lock():
    reference = 1e-9 + np.arange(2) * PERIOD
    with pytest.raises(ripple.RippleError):
        ripple.cycle_offsets([0.0, 0.0], reference, reference + 1e-9, 1e-4)


def test_pump_offset_scales_the_ripple_part_to_a_volt():
    starts = np.arange(30) * PERIOD
    offsets = sine(starts, 0.5e-12) + 3e-12
    offsets[:5] += 4e-12
    found = ripple.pump_offset(starts, offsets, 5 * PERIOD, 1)
    assert found["fit_pp_s"] == pytest.approx(1e-12, rel=1e-6)
    assert found["s_per_v"] == pytest.approx(1e-12 / ripple.RIPPLE_VPP, rel=1e-6)
    # The settling cycles before the window are left out of the raw figure
    assert found["raw_pp_s"] <= 1e-12 + 1e-18


@pytest.mark.parametrize("phase", [0.0, 0.5 * np.pi, np.pi, -2.0])
def test_ripple_phasor_reads_the_phase_against_the_rail(phase):
    # The rail's ripple is a sine from time 0: a shift a sin(wt) + b cos(wt) reads a + jb
    times = np.arange(40) * PERIOD + 0.3e-9
    found = ripple.ripple_phasor(times, sine(times, 1e-12, phase) + 2e-12 + 1e-15 * times / PERIOD)
    assert found == pytest.approx(1e-12 * complex(np.cos(phase), np.sin(phase)), abs=1e-18)
    assert ripple.ripple_fit(times, sine(times, 1e-12, phase)) == pytest.approx(2 * abs(found), rel=1e-6)


def test_pump_offset_keeps_the_sign_of_its_ripple_part():
    starts = np.arange(30) * PERIOD
    found = ripple.pump_offset(starts, -sine(starts, 0.5e-12, phase=0.0), 5 * PERIOD, 1)
    assert found["phasor_s_per_v"] == pytest.approx(-0.5e-12 / (ripple.RIPPLE_VPP / 2), rel=1e-6)
    assert abs(found["phasor_s_per_v"]) == pytest.approx(found["s_per_v"], rel=1e-9)


def tank(times, frequency=4e9, shift=None):
    shift = np.zeros_like(times) if shift is None else shift
    return np.sin(2 * np.pi * frequency * (times - shift))


def test_output_edges_are_both_senses_in_order():
    times = np.arange(0, 2e-9, 1e-12)
    found, sense = ripple.output_edges(times, tank(times))
    assert found[:4] == pytest.approx([125e-12, 250e-12, 375e-12, 500e-12], abs=1e-15)
    assert list(sense[:4]) == [-1, 1, -1, 1]


def test_edge_shifts_read_a_known_delay_of_either_sign():
    times = np.arange(0, 20e-9, 0.5e-12)
    delay = 2e-12 * np.sin(2 * np.pi * 50e6 * times)
    quiet = ripple.output_edges(times, tank(times))
    rippled = ripple.output_edges(times, tank(times, shift=delay))
    shifts = ripple.edge_shifts(rippled, quiet)
    expected = 2e-12 * np.sin(2 * np.pi * 50e6 * rippled[0])
    assert shifts == pytest.approx(expected, abs=0.02e-12)
    assert ripple.edge_shifts(quiet, rippled) == pytest.approx(
        -2e-12 * np.sin(2 * np.pi * 50e6 * quiet[0]), abs=0.02e-12)


def test_edge_shifts_refuse_runs_a_cycle_apart_or_missing_a_sense():
    times = np.arange(0, 5e-9, 1e-12)
    quiet = ripple.output_edges(times, tank(times))
    slipped = ripple.output_edges(times, tank(times, shift=np.full_like(times, 100e-12)))
    with pytest.raises(ripple.RippleError):
        ripple.edge_shifts(slipped, quiet)
    with pytest.raises(ripple.RippleError):
        ripple.edge_shifts(quiet, (quiet[0][quiet[1] > 0], quiet[1][quiet[1] > 0]))


@pytest.mark.parametrize("large", [0, 1])
def test_jitter_takes_the_worst_period_either_way(large):
    edges = np.arange(0, 3 * RIPPLE, 125e-12)
    shifts = sine(edges, 1e-12)
    # One period holds a larger excursion, placed first or second
    window = RIPPLE + large * RIPPLE
    bump = (edges >= window + 10e-9) & (edges < window + 11e-9)
    shifts[bump] += 3e-12
    found = ripple.deterministic_jitter(edges, shifts, RIPPLE, 2)
    assert found["period_pp_s"][large] > found["period_pp_s"][1 - large]
    assert found["pp_s"] == pytest.approx(max(found["period_pp_s"]))
    assert found["pp_s"] == pytest.approx(np.ptp(shifts[(edges >= RIPPLE) & (edges < 3 * RIPPLE)]))
    assert found["period_pp_s"][1 - large] == pytest.approx(2e-12, rel=1e-3)


def test_jitter_refuses_a_window_past_the_run():
    edges = np.arange(0, 2 * RIPPLE, 125e-12)
    with pytest.raises(ripple.RippleError):
        ripple.deterministic_jitter(edges, np.zeros_like(edges), RIPPLE, 2)


class Stop(Exception):
    pass


@pytest.mark.parametrize("function", ["pushing", "tail"])
def test_pushing_and_tail_steps_wait_for_the_settled_start(function, monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vctrl vvar b3 b2 b1 b0 en ib tank_p tank_n vdd vss\n"
                       "xm6 tail pbias vdd vdd sg13_lv_pmos w=1u l=1u\n.ends\n")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", netlist),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))
    decks = []

    def captured(name, deck, where=None):
        decks.append(deck)
        raise Stop

    monkeypatch.setattr(spice, "launch_transient", captured)
    assert oscillator.PUSHING_DWELL >= 100e-9
    assert oscillator.FIRST_DWELL == pytest.approx(26e-9)
    with pytest.raises(Stop):
        if function == "pushing":
            oscillator.static_pushing(8, 0.6)
        else:
            oscillator.tail_states(8, 0.6)
    source = "vsupply_osc" if function == "pushing" else "vinject_tail"
    line = next(line for line in decks[0].splitlines() if line.startswith(source))
    print(line)
    assert f"{oscillator.PUSHING_DWELL:.6e}" in line
    assert f"{oscillator.FIRST_DWELL:.6e}" not in line
