"""Path delay slopes and jitter arithmetic with known answers."""

import math
import re
import threading
import time

import pytest

from towlok import paths, spice


def test_slope_from_two_delays():
    assert paths.slope(110e-12, 94e-12, 1.15, 1.25) == pytest.approx(-160e-12)
    assert paths.slope(94e-12, 110e-12, 1.15, 1.25) == pytest.approx(160e-12)


def test_slope_needs_rising_supplies():
    with pytest.raises(paths.PathError):
        paths.slope(110e-12, 94e-12, 1.25, 1.15)


def test_fold_into_half_a_period():
    assert paths.folded(251e-12, 250e-12) == pytest.approx(1e-12)
    assert paths.folded(-3e-12, 250e-12) == pytest.approx(-3e-12)
    assert paths.folded(-248e-12, 250e-12) == pytest.approx(2e-12)


def test_jitter_from_noise_and_slope():
    # 1 mV rms on a 30 mV/ps edge is 1/30 ps; a falling edge gives the same
    assert paths.edge_jitter(1e-6, 3e10) == pytest.approx(1e-3 / 3e10)
    assert paths.edge_jitter(1e-6, -3e10) == pytest.approx(1e-3 / 3e10)
    assert paths.edge_jitter(4e-6, 3e10) == pytest.approx(2 * 1e-3 / 3e10)


@pytest.mark.parametrize("noise, edge", [(-1e-6, 3e10), (float("nan"), 3e10), (1e-6, 0.0)])
def test_jitter_refuses_bad_inputs(noise, edge):
    with pytest.raises(paths.PathError):
        paths.edge_jitter(noise, edge)


@pytest.fixture
def corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def supply_of(deck):
    return float(re.search(r"(?m)^vsupply vdd 0 (\S+)", deck).group(1))


def slope_lines(deck):
    count = len(re.findall(r'echo "slope_', deck))
    return "".join(f"slope_{index} = {2e10 * (index + 1)}\n" for index in range(count))


def test_delay_per_volt_keeps_sign_and_folds(corner, monkeypatch):
    def fake_run(name, deck, where=None):
        # ref: 160 ps/V earlier at the high rail; fb: one tank period apart plus 3 ps later
        supply = supply_of(deck)
        if "ref path" in deck:
            return f"edge_time = {100e-12 - 160e-12 * (supply - 1.2)}\n" + slope_lines(deck), 0.0
        return f"edge_time = {1e-9 + (250e-12 + 3e-12) * (supply > 1.2)}\n" + slope_lines(deck), 0.0
    monkeypatch.setattr(spice, "launch", fake_run)
    found = paths.delay_per_volt(["ref", "fb"])
    assert found["ref"] == pytest.approx(-160e-12)
    assert found["fb"] == pytest.approx(3e-12 / 0.1)


@pytest.mark.parametrize("log", ["edge_time = 1.0x-10\n", "edge = 1e-10\n", ""])
def test_delay_with_garbled_or_missing_line_fails(corner, monkeypatch, log):
    monkeypatch.setattr(spice, "launch", lambda name, deck, where=None: (log, 0.0))
    with pytest.raises(spice.SimulationError):
        paths.delay_per_volt(["ref"])


def path_outputs(name, deck, where=None):
    """What each of the paths' decks prints, with a noise of 4e-6 V^2 in every stage."""
    if "_delay_" in name:
        return "edge_time = 1e-10\n" + slope_lines(deck), 0.0
    if "_point_" in name:
        count = len(re.findall(r"echo \"level_", deck))
        return "".join(f"level_{index} = 0.6\n" for index in range(count)), 0.0
    return "output_noise = 4e-6\n", 0.0


def test_path_jitter_adds_stages_and_the_dynamic_stand_in(corner, monkeypatch):
    monkeypatch.setattr(spice, "launch", path_outputs)
    found = paths.jitter(["ref", "fb"])
    ref_stages = [2e-3 / (2e10 * (index + 1)) for index in range(len(paths.STAGES["ref"]))]
    fb_stages = [2e-3 / (2e10 * (index + 1)) for index in range(len(paths.STAGES["fb"]))]
    assert found["ref"] == pytest.approx(math.sqrt(sum(value ** 2 for value in ref_stages)))
    position = [stage[0] for stage in paths.STAGES["ref"]].index(paths.DYNAMIC_STAND_IN["fb"][1])
    stand_in = ref_stages[position]
    assert found["fb"] == pytest.approx(math.sqrt(sum(value ** 2 for value in fb_stages + [stand_in])))


def test_noise_with_a_missing_line_fails(corner, monkeypatch):
    def fake_run(name, deck, where=None):
        if "_delay_" in name:
            return "edge_time = 1e-10\nslope_0 = 1e10\nslope_1 = 1e10\n", 0.0
        return "output_noise = 1e-6\n", 0.0
    monkeypatch.setattr(spice, "launch", fake_run)
    with pytest.raises(spice.SimulationError):
        paths.jitter(["ref"])


def test_paths_side_by_side_share_each_run_once(corner, monkeypatch):
    calls, lock = {}, threading.Lock()

    def fake_run(name, deck, where=None):
        with lock:
            calls[name] = calls.get(name, 0) + 1
        time.sleep(0.01)
        return path_outputs(name, deck)
    monkeypatch.setattr(spice, "launch", fake_run)
    together = spice.in_parallel(lambda path: paths.jitter([path])[path], ["fb", "ref"])
    assert calls and set(calls.values()) == {1}
    assert "path_ref_noise_5" in calls and "path_ref_delay_low" in calls
    assert min(together) > 0
