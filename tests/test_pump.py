"""Pump measurements for the model, on known answers."""

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from towlok import measure, pump, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A tt corner whose cells are the ideal pump and the bias stand-in; returns a function that sets parameters."""
    if shutil.which("ngspice") is None or not MODELS.is_dir():
        pytest.fail("ngspice or the kit's models are missing")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{CASES / "pump_standins.spice"}"\n'
                       f'.include "{ROOT / "benches/standin/standins.spice"}"\n')
    shutil.copy(MODELS / ".spiceinit", tmp_path)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, str(value))

    def parameters(**values):
        values = {"pump_current": 300e-6, "pump_up_scale": 1.0, "pump_leak": 0.0, "pump_code_step": 0.0} | values
        header = tmp_path / "header.spice"
        header.write_text("\n".join([
            f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
            f".lib {MODELS}/models/cornerRES.lib res_typ",
            f".lib {MODELS}/models/cornerCAP.lib cap_typ",
            ".temp 27", ".param vdd=1.2",
            *(f".param {name}={value}" for name, value in values.items())]) + "\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    return parameters


@pytest.fixture
def printed_run(tmp_path, monkeypatch):
    """Replace ngspice by a log text; returns a function that sets the text."""
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"),
                        ("SIGNOFF_NETLIST", tmp_path / "n"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))

    def use(text):
        monkeypatch.setattr(spice, "launch", lambda name, deck, where=None: (text, 0.0))
    return use


# Current per code

def test_current_per_code_of_an_ideal_pump(corner):
    corner(pump_current=150e-6, pump_code_step=20e-6, pump_up_scale=1.1)
    found = pump.icp_per_code(codes=[0, 1, 8, 15])
    for code in (0, 1, 8, 15):
        expected = (150e-6 + 20e-6 * code) * (1 + 1.1) / 2
        assert found[code] == pytest.approx(expected, rel=2e-3)


def test_current_per_code_ignores_a_leak(corner):
    corner(pump_leak=5e-6)
    assert pump.icp_per_code(codes=[8])[8] == pytest.approx(300e-6, rel=2e-3)


def test_current_is_the_mean_of_up_and_down(printed_run):
    printed_run("up_3 = 3.0e-4\ndown_3 = 3.2e-4\nup_9 = 4.2e-4\ndown_9 = 4.0e-4\n")
    assert pump.icp_per_code(codes=[9, 3]) == pytest.approx({3: 3.1e-4, 9: 4.1e-4})


@pytest.mark.parametrize("text", ["up_3 = 3.0e-4\n", "up_3 = 3.0e-4\ndown_3 = lots\n",
                                  "up_3 = 3.0e-4\ndown_3 = -3.0e-4\n", "up_3 = nan\ndown_3 = 3.0e-4\n"])
def test_a_missing_or_garbled_current_fails(printed_run, text):
    printed_run(text)
    with pytest.raises((spice.SimulationError, pump.PumpError)):
        pump.icp_per_code(codes=[3])


def test_codes_outside_the_range_fail(printed_run):
    printed_run("")
    with pytest.raises(pump.PumpError):
        pump.icp_per_code(codes=[16])


# Cold start arithmetic

def start_waveforms(vctrl_tau, amplitude_delay, en_time=100e-9, stop=1.2e-6):
    """vctrl settling from 0 to 0.6 V with one time constant, and a 4 GHz tank whose
    amplitude steps from 1 mV to 0.3 V over a 1 ns ramp after a delay."""
    time = np.arange(0, stop, 5e-12)
    after = np.clip(time - en_time, 0, None)
    vctrl = 0.6 * (1 - np.exp(-after / vctrl_tau))
    grow = np.clip((time - en_time - amplitude_delay) / 1e-9, 0, 1)
    amplitude = 1e-3 + (0.3 - 1e-3) * grow
    return time, vctrl, amplitude * np.sin(2 * np.pi * 4e9 * time)


def test_envelope_of_a_sine():
    time = np.arange(0, 20e-9, 5e-12)
    starts, peaks = pump.envelope(time, 0.25 * np.sin(2 * np.pi * 4e9 * time))
    assert peaks == pytest.approx(0.25, rel=0.01)
    assert starts[1] - starts[0] == pytest.approx(0.5e-9)


def test_envelope_of_coarse_uneven_steps_finds_the_peak():
    # Steps of 13 to 20 ps leave the largest sample up to 3 % below the peak
    steps = np.random.default_rng(1).uniform(13e-12, 20e-12, 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    differential = 0.5 * np.sin(2 * np.pi * 4e9 * time + 0.3)
    _, peaks = pump.envelope(time, differential)
    assert np.abs(differential).max() < 0.5
    assert peaks[1:-1] == pytest.approx(0.5, rel=0.002)
    _, halved = pump.envelope(time, differential * np.where(time > 15e-9, 0.5, 1.0))
    assert halved[-5:] == pytest.approx(0.25, rel=0.002)


def test_vertex_keeps_a_sample_at_the_end_or_without_a_maximum():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([1.0, 2.0, 3.0, 2.0])
    assert pump.vertex(time, value, [0, 3, 1]) == pytest.approx([1.0, 2.0, 2.0])
    # Through (1, 2), (2, 3), (3, 2) the vertex is 3 at t = 2; a shifted middle moves it up
    assert pump.vertex(time, value, [2])[0] == pytest.approx(3.0)
    assert pump.vertex(time, np.array([1.0, 2.5, 3.0, 1.0]), [2])[0] > 3.0


def settle(vctrl_tau, amplitude_delay, en_time=100e-9, stop=1.2e-6):
    time, vctrl, tank = start_waveforms(vctrl_tau, amplitude_delay, en_time, stop)
    return pump.settling_times(time, vctrl, tank, 0.6, 0.3, en_time=en_time)


@pytest.mark.parametrize("tau, delay", [(50e-9, 400e-9), (100e-9, 100e-9)])
def test_startup_takes_the_later_of_vctrl_and_amplitude(tau, delay):
    found = settle(tau, delay)
    assert found["vctrl_s"] == pytest.approx(tau * math.log(0.6 / 0.010), rel=0.01)
    # The amplitude passes 90 % at 0.9 of its ramp, within one envelope window
    assert found["amplitude_s"] == pytest.approx(delay + 0.9e-9, abs=0.6e-9)
    assert found["startup_s"] == max(found["vctrl_s"], found["amplitude_s"])
    assert found["vctrl_final"] == 0.6 and found["amplitude_final"] == 0.3


def test_startup_is_judged_against_the_settled_amplitude():
    time, vctrl, tank = start_waveforms(50e-9, 100e-9, en_time=100e-9)
    # A tank that has only reached 0.28 V of a settled 0.3 V is still above 90 %; of 0.32 V it is not
    found = pump.settling_times(time, vctrl, tank * 0.28 / 0.3, 0.6, 0.3, en_time=100e-9)
    assert found["amplitude_s"] == pytest.approx(100.9e-9, abs=0.6e-9)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl, tank * 0.28 / 0.3, 0.6, 0.32, en_time=100e-9)


def test_ripple_on_vctrl_is_averaged_out():
    time, vctrl, tank = start_waveforms(50e-9, 100e-9, en_time=100e-9)
    rippled = vctrl + 0.02 * np.sin(2 * np.pi * 8e9 * time)
    found = pump.settling_times(time, rippled, tank, 0.6, 0.3, en_time=100e-9)
    assert found["vctrl_s"] == pytest.approx(50e-9 * math.log(0.6 / 0.010), abs=1e-9)


def test_window_means_of_a_ramp():
    time = np.linspace(0, 10e-9, 2001)
    starts, means = pump.window_means(time, time * 1e9, window=1e-9)
    assert means[:5] == pytest.approx(starts[:5] * 1e9 + 0.5, abs=1e-6)


def test_startup_counts_from_en():
    early = settle(50e-9, 300e-9, en_time=100e-9)
    late = settle(50e-9, 300e-9, en_time=200e-9)
    assert late["startup_s"] == pytest.approx(early["startup_s"], abs=1e-9)


def test_a_dead_oscillator_fails():
    time, vctrl, _ = start_waveforms(50e-9, 100e-9, en_time=pump.EN_TIME)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl, 1e-3 * np.sin(2 * np.pi * 4e9 * time), 0.6, 0.3)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl, 1e-3 * np.sin(2 * np.pi * 4e9 * time), 0.6, 1e-3)


def test_an_unsettled_vctrl_fails():
    time, vctrl, tank = start_waveforms(50e-9, 100e-9, en_time=pump.EN_TIME)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl + 0.05 * np.sin(2 * np.pi * 10e6 * time), tank, 0.6, 0.3)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl, tank, 0.62, 0.3)


def test_a_garbled_waveform_fails():
    time, vctrl, tank = start_waveforms(50e-9, 100e-9, en_time=pump.EN_TIME)
    vctrl[1000] = math.nan
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl, tank, 0.6, 0.3)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl[:-5], tank, 0.6, 0.3)
    with pytest.raises(measure.MeasureError):
        pump.settling_times(time, vctrl, tank, 0.6, math.nan)


def test_settled_levels_of_a_steady_tank():
    time = np.arange(0, 40.5e-9, 15e-12)
    vctrl = 0.61 + 0.02 * np.sin(2 * np.pi * 8e9 * time)
    levels = pump.settled_levels(time, vctrl, 0.45 * np.sin(2 * np.pi * 4e9 * time))
    assert levels["amplitude"] == pytest.approx(0.45, rel=0.002)
    assert levels["vctrl"] == pytest.approx(0.61, abs=1e-4)


def test_settled_levels_fail_on_a_moving_dead_or_short_run():
    time = np.arange(0, 40.5e-9, 15e-12)
    vctrl = np.full_like(time, 0.6)
    with pytest.raises(measure.MeasureError):
        pump.settled_levels(time, vctrl, (0.4 + 2e6 * time) * np.sin(2 * np.pi * 4e9 * time))
    with pytest.raises(measure.MeasureError):
        pump.settled_levels(time, vctrl, 1e-3 * np.sin(2 * np.pi * 4e9 * time))
    short = time < 30e-9
    with pytest.raises(measure.MeasureError):
        pump.settled_levels(time[short], vctrl[short], 0.4 * np.sin(2 * np.pi * 4e9 * time[short]))


# Model inputs from printed figures

def test_alignment_of_a_known_replica_delay(corner, monkeypatch):
    corner()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pfd_delay.spice"))
    shifts = pump.alignment([1.2, 1.26])
    assert shifts == pytest.approx([30e-12, 30e-12], abs=0.5e-12)


@pytest.mark.parametrize("text", ["shift_0 = 5e-10\n", "shift_0 = 5e-10\nshift_1 = soon\n",
                                  "shift_0 = 5e-10\nshift_1 = 3e-9\n", "shift_0 = nan\nshift_1 = 5e-10\n"])
def test_a_missing_or_garbled_alignment_fails(printed_run, text):
    printed_run(text)
    with pytest.raises((spice.SimulationError, pump.PumpError)):
        pump.alignment([1.17, 1.23])


def ripple_vectors(offsets, lateness, gain, step=1e-12):
    """Waveforms of the pump's ripple run: one charge pulse a cycle and the flops' clock edges."""
    cycles = len(offsets)
    stop = 1e-9 + cycles * pump.PERIOD + 0.5e-9
    time = np.arange(0.0, stop, step)
    cycle = np.floor(time / pump.PERIOD).astype(int).clip(0, cycles - 1)
    into = time - cycle * pump.PERIOD
    edge = 1.5e-9

    def clock(fall):
        return 1.2 * (1 - np.clip((into - fall) / 20e-12, 0, 1) + np.clip((into - edge - 2e-9) / 20e-12, 0, 1))

    reference, feedback = clock(edge), clock(edge + lateness[cycle])
    # A 100 ps pulse carries gain x (offset - lateness) into vcp
    pulse = (into >= 2e-9) & (into < 2.1e-9)
    charge = gain * (np.asarray(offsets) - lateness)
    return {"time": time, "i(vvcp)": np.where(pulse, charge[cycle] / 100e-12, 0.0),
            "v(xpfd.ref_clock_n)": reference, "v(xpfd.fb_clock_n)": feedback}


@pytest.fixture
def pump_runs(tmp_path, monkeypatch):
    """Replace each pump run by printed figures or waveforms; returns the decks by name and a function that sets
    the ripple run's offsets (s) of each cycle."""
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h"),
                        ("SIGNOFF_NETLIST", tmp_path / "n"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    cycles = pump.RIPPLE_SETTLE_CYCLES + pump.RIPPLE_PERIODS * 25
    starts = np.arange(cycles) * pump.PERIOD
    decks = {}
    # The detector's gain stands a tenth above the code 8 current, as at ff_cold
    wave = {"offsets": 3e-12 + 0.4e-12 * np.sin(2 * np.pi * 10e6 * starts + 0.7), "lateness": np.full(cycles, 2e-12),
            "gain": 1.1 * (1e-4 + 2e-5 * 8)}
    frequencies = np.logspace(3, 9, 61)
    (tmp_path / "pump_noise.txt").write_text(noise_text(frequencies, np.full(61, 1e-22)))

    def fake(name, deck, where=None):
        decks[name] = deck
        if name == "pump_alignment":
            return "shift_0 = 1e-11\n", 0.0
        if name == "pump_icp":
            return "".join(f"up_{code} = {1e-4 + 2e-5 * code}\ndown_{code} = {1e-4 + 2e-5 * code}\n"
                           for code in range(16)), 0.0
        if name == "pump_on":
            return "up_charge = 5.1e-14\ndown_charge = -4.9e-14\n", 0.0
        if name in ("pump_rail_late", "pump_rail_early"):
            side = 1 if name.endswith("late") else -1
            return f"charge = {-side * wave['gain'] * pump.GAIN_STEP}\n", 0.0
        return "", 0.0

    def fake_transient(name, deck, where=None):
        decks[name] = deck
        return ripple_vectors(wave["offsets"], wave["lateness"], wave["gain"]), 0.0, 0.0

    monkeypatch.setattr(spice, "launch", fake)
    monkeypatch.setattr(spice, "launch_transient", fake_transient)
    return decks, wave


def test_model_inputs_take_the_ripple_part_of_the_offset(pump_runs):
    decks, _ = pump_runs
    found = pump.model_inputs()
    current = 1e-4 + 2e-5 * 8
    assert found["icp_a"][8] == pytest.approx(current)
    assert found["pump_on_s"] == pytest.approx(5e-14 / current)
    # 0.8 ps pp of offset for 20 mV pp, the 2 ps of fb lateness taken out
    assert found["pump_offset"] == pytest.approx(0.8e-12 / 0.02, rel=1e-3)
    assert len(found["pump_noise_a2_hz"]["psd"]) == 61

    # The on-time, ripple and gain runs take the shift found at the nominal rail, and the ripple rides the rail
    assert ".param fbshift=1e-11" in decks["pump_on"] and ".param fbshift=1e-11" in decks["pump_ripple"]
    assert ".param fbshift=1.5e-11" in decks["pump_rail_late"] and ".param fbshift=5e-12" in decks["pump_rail_early"]
    assert "vsupply vdd 0 dc 1.2 sin(1.2 0.01 1e+07 0 0 0)" in decks["pump_ripple"]
    assert [line for line in decks["pump_on"].splitlines() if line.startswith("tran ")] == ["tran 2p 1.21e-08 0 5p"]


def test_ripple_offset_keeps_its_phase_against_the_ripple(pump_runs):
    # Each cycle's offset is read at its reference edge at the flops, 1.5 ns into the cycle here
    _, wave = pump_runs
    edges = np.arange(len(wave["offsets"])) * pump.PERIOD + 1.5e-9
    wave["offsets"] = 3e-12 + 0.4e-12 * np.sin(2 * np.pi * 10e6 * edges + 0.7)
    found = pump.model_inputs()
    expected = 0.4e-12 * complex(math.cos(0.7), math.sin(0.7)) / 0.01
    assert complex(*found["pump_offset_iq"]) == pytest.approx(expected, rel=2e-3)
    assert abs(complex(*found["pump_offset_iq"])) == pytest.approx(found["pump_offset"], rel=1e-9)


def test_ripple_offset_reads_half_the_ripple_as_half(pump_runs):
    _, wave = pump_runs
    wave["offsets"] = 3e-12 + (wave["offsets"] - 3e-12) / 2
    assert pump.model_inputs()["pump_offset"] == pytest.approx(0.4e-12 / 0.02, rel=1e-3)


def test_ripple_offset_takes_out_the_moving_lateness(pump_runs):
    # fb's lateness at the flops moves with the ripple too, and only the offset is the pump's
    _, wave = pump_runs
    wave["lateness"] = 1e-12 * np.sin(2 * np.pi * 10e6 * np.arange(len(wave["lateness"])) * pump.PERIOD)
    assert pump.model_inputs()["pump_offset"] == pytest.approx(0.8e-12 / 0.02, rel=1e-3)


def test_ripple_offset_scales_the_charge_by_the_detector_gain_not_the_current(pump_runs):
    # Turned into time with the current, charges of a gain a tenth higher would keep a tenth of the lateness
    decks, wave = pump_runs
    wave["lateness"] = 1e-12 * np.sin(2 * np.pi * 10e6 * np.arange(len(wave["lateness"])) * pump.PERIOD)
    found = pump.model_inputs()["pump_offset"]
    wave["gain"] = 1e-4 + 2e-5 * 8
    assert pump.model_inputs()["pump_offset"] == pytest.approx(found, rel=1e-3)
    assert found == pytest.approx(0.8e-12 / 0.02, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "late", "gain"])
def test_a_garbled_ripple_run_fails(pump_runs, garble):
    _, wave = pump_runs
    if garble == "nan":
        wave["offsets"] = np.r_[wave["offsets"][:-1], math.nan]
    elif garble == "late":
        wave["lateness"] = np.full(len(wave["lateness"]), 1e-9)
    else:
        wave["gain"] = -wave["gain"]
    with pytest.raises((spice.SimulationError, pump.PumpError, measure.MeasureError, ValueError)):
        pump.model_inputs()


def test_on_time_from_the_two_charges():
    # 150 ps and 170 ps at 300 uA
    assert pump.on_seconds(45e-15, 51e-15, 300e-6) == pytest.approx(160e-12)
    assert pump.on_seconds(51e-15, 45e-15, 300e-6) == pytest.approx(160e-12)


@pytest.mark.parametrize("up, down, current", [(-45e-15, 45e-15, 3e-4), (45e-15, math.nan, 3e-4),
                                               (45e-15, 45e-15, 0.0), (1e-18, 1e-18, 3e-4), (1e-12, 1e-12, 3e-4)])
def test_an_implausible_on_time_fails(up, down, current):
    with pytest.raises(pump.PumpError):
        pump.on_seconds(up, down, current)


def test_offset_slope_keeps_its_sign():
    # 0.6 fC more net charge over 60 mV at 300 uA is +2 ps over 60 mV
    assert pump.offset_slope(-0.3e-15, 0.3e-15, 0.06, 300e-6) == pytest.approx(2e-12 / 0.06)
    assert pump.offset_slope(0.3e-15, -0.3e-15, 0.06, 300e-6) == pytest.approx(-2e-12 / 0.06)


@pytest.mark.parametrize("low, high, span, current", [(math.nan, 0.0, 0.06, 3e-4), (0.0, 0.0, 0.0, 3e-4),
                                                       (0.0, 0.0, 0.06, -3e-4)])
def test_a_garbled_offset_fails(low, high, span, current):
    with pytest.raises(pump.PumpError):
        pump.offset_slope(low, high, span, current)


def noise_text(frequencies, values):
    return "".join(f" {f:.6e}\t{v:.6e}\n" for f, v in zip(frequencies, values))


def test_noise_table_reads_every_point():
    frequencies = np.logspace(3, 9, 61)
    table = pump.noise_table(noise_text(frequencies, 1e-22 * (1 + 1e5 / frequencies)))
    assert table["freq_hz"] == pytest.approx(list(frequencies))
    assert table["psd"][0] == pytest.approx(1e-22 * 101, rel=1e-5)
    assert table["psd"][-1] == pytest.approx(1e-22, rel=1e-3)


@pytest.mark.parametrize("text", ["", " 1e3\t1e-22\n 1e9\n", " 1e3\t1e-22\n 1e9\tnoise\n", " 1e3\t1e-22\n 1e8\t1e-22\n",
                                  " 1e4\t1e-22\n 1e9\t1e-22\n", " 1e9\t1e-22\n 1e3\t1e-22\n", " 1e3\t-1e-22\n 1e9\t1e-22\n"])
def test_a_missing_or_garbled_noise_table_fails(text):
    with pytest.raises(pump.PumpError):
        pump.noise_table(text)


# Cold start handed over from the bias phase

def bias_state(tank_p=0.40, tank_n=0.30):
    state = {f"v(node{index})": 0.01 * index for index in range(12)}
    state.update({"v(tank_p)": tank_p, "v(tank_n)": tank_n, "v(xvco.pbias)": 0.7, "v(vdd)": 1.2, "v(band3)": 1.2,
                  "v(xcoil.mid)": 0.4, "v(n.xvco.xm1.nsg13_lv_nmos#gp)": 0.3, "i(vsupply)": -1e-3,
                  "v(upb)": 1.2, "v(dn)": 0.0})
    return state


def test_handover_keeps_every_plain_node_and_rests_the_tank():
    lines = pump.initial_conditions(bias_state()).splitlines()
    assert ".ic v(xvco.pbias)=0.7" in lines
    assert ".ic v(node11)=0.11" in lines
    assert ".ic v(tank_p)=0.35" in lines and ".ic v(tank_n)=0.35" in lines
    assert not [line for line in lines
                if "vdd" in line or "band3" in line or "xcoil" in line or "#" in line or "(upb)" in line or "(dn)" in line]
    assert len(lines) == 15


@pytest.mark.parametrize("state", [dict(bias_state(), **{"v(node3)": math.nan}),
                                   {"v(tank_p)": 0.4, "v(tank_n)": 0.3, "v(vctrl)": 0.6}])
def test_a_broken_or_empty_handover_fails(state):
    with pytest.raises(pump.PumpError):
        pump.initial_conditions(state)


def test_handover_level_lies_part_way_to_the_settled_gate():
    assert pump.handover_level(1.2, 0.6) == pytest.approx(1.2 - pump.TAIL_SHARE * 0.6)
    assert pump.handover_level(1.2, 0.4) < pump.handover_level(1.2, 0.8)
    with pytest.raises(pump.PumpError):
        pump.handover_level(1.2, 1.3)


def test_joined_runs_continue_in_time():
    first = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "v(vctrl)": np.array([0.0, 0.1, 0.2, 0.3]),
             "v(tank_p)": np.zeros(4), "v(tank_n)": np.zeros(4)}
    second = {"time": np.array([0.0, 0.5e-9, 1e-9]), "v(vctrl)": np.array([0.31, 0.32, 0.33]),
              "v(tank_p)": np.ones(3), "v(tank_n)": np.zeros(3)}
    vectors = pump.joined(first, second, 3e-9)
    assert vectors["time"] == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 3.5e-9, 4e-9])
    assert vectors["v(vctrl)"] == pytest.approx([0.0, 0.1, 0.2, 0.31, 0.32, 0.33])
    with pytest.raises(pump.PumpError):
        pump.joined({"time": first["time"]}, second, 3e-9)


def test_a_tank_that_already_swings_at_the_handover_fails():
    time = np.arange(0, 100e-9, 0.2e-9)
    ringing = 1e-3 * np.sin(2 * np.pi * 4e9 * time)
    assert pump.quiet_until(time, ringing, 100e-9) <= 1e-3
    growing = ringing + np.where(time > 90e-9, 0.02, 0.0)
    with pytest.raises(pump.PumpError):
        pump.quiet_until(time, growing, 100e-9)
    with pytest.raises(pump.PumpError):
        pump.quiet_until(time, ringing, 300e-9)

