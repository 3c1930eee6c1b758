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


def slope_lines(deck, high_time=2e-9):
    count = len(re.findall(r'echo "slope_', deck))
    lines = "".join(f"slope_{index} = {2e10 * (index + 1)}\n" for index in range(count))
    if 'echo "fb_high_time' in deck:
        lines += f"fb_high_time = {high_time}\n"
    return lines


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


@pytest.mark.parametrize("supply, expected", [
    (1.2, [1.15, 1.25]), (1.14, [1.14, 1.165, 1.19]), (1.26, [1.21, 1.235, 1.26])])
def test_rails_stay_inside_the_supply_range(supply, expected):
    assert paths.rails(supply) == pytest.approx(expected)


@pytest.mark.parametrize("supply, step", [(1.09, 0.05), (1.31, 0.05), (1.2, 0.2)])
def test_rails_refuse_a_rail_or_step_that_does_not_fit(supply, step):
    with pytest.raises(paths.PathError):
        paths.rails(supply, step)


def curved(supply, base=1.14):
    # -160 ps/V at the base rail, bending by 800 ps/V^2
    return 100e-12 - 160e-12 * (supply - base) + 800e-12 * (supply - base) ** 2


def test_rate_at_an_edge_rail_is_the_derivative_there():
    # A straight line from 1.14 to 1.19 V would read -120 ps/V; the parabola gives the rail's own slope
    for supplies in ([1.14, 1.165, 1.19], [1.09, 1.115, 1.14]):
        delays = [curved(supply) for supply in supplies]
        assert paths.rate_at(supplies, delays, 1.14) == pytest.approx(-160e-12)
    assert paths.rate_at([1.09, 1.19], [curved(1.09), curved(1.19)], 1.14) == pytest.approx(-160e-12)


@pytest.mark.parametrize("supplies, delays", [
    ([1.14, 1.19, 1.165], [1e-10, 1e-10, 1e-10]), ([1.14, 1.165, 1.19], [1e-10, 1e-10]), ([1.14], [1e-10])])
def test_rate_at_refuses_unordered_or_missing_runs(supplies, delays):
    with pytest.raises(paths.PathError):
        paths.rate_at(supplies, delays, 1.14)


def test_stage_figure_at_the_rail():
    assert paths.at_rail([1.14, 1.165, 1.19], [3.0, 5.0, 9.0], 1.14) == 3.0
    assert paths.at_rail([1.21, 1.235, 1.26], [3.0, 5.0, 9.0], 1.26) == 9.0
    assert paths.at_rail([1.15, 1.25], [3.0, 5.0], 1.2) == pytest.approx(4.0)
    with pytest.raises(paths.PathError):
        paths.at_rail([1.165, 1.19], [3.0, 5.0], 1.14)


def test_fb_must_count_by_eight():
    paths.divided(2.0e-9)
    paths.divided(1.97e-9)
    for high_time in (0.5e-9, 1.0e-9, 4.0e-9, float("nan")):
        with pytest.raises(paths.PathError):
            paths.divided(high_time)


def test_fb_deck_releases_div8_late_and_measures_after_it(corner):
    deck = paths.delay_deck("fb", 1.14, "path_fb_delay_low")
    release = re.search(r"(?m)^vdiv_rst div_rst 0 pwl\(0 1.14 (\S+) 1.14 (\S+) 0\)", deck)
    assert float(release.group(1)) == pytest.approx(paths.RELEASE - 20e-12)
    assert float(release.group(2)) == pytest.approx(paths.RELEASE + 20e-12)
    assert paths.MEASURE_FROM["fb"] >= paths.RELEASE
    assert 'echo "fb_high_time' in deck and 'echo "fb_high_time' not in paths.delay_deck("ref", 1.14, "x")


def test_delay_per_volt_at_an_edge_corner_runs_inside_the_range(corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    supplies = []

    def fake_run(name, deck, where=None):
        # fb's middle run lands one tank period later, which the fold must take out
        supply = supply_of(deck)
        supplies.append(supply)
        later = 250e-12 if "fb path" in deck and "_middle" in name else 0.0
        return f"edge_time = {curved(supply) + later}\n" + slope_lines(deck), 0.0
    monkeypatch.setattr(spice, "launch", fake_run)
    found = paths.delay_per_volt(["ref", "fb"])
    assert found["ref"] == pytest.approx(-160e-12)
    assert found["fb"] == pytest.approx(-160e-12)
    assert min(supplies) == pytest.approx(1.14) and max(supplies) == pytest.approx(1.19)
    assert len(supplies) == 6


@pytest.mark.parametrize("log_end, error", [("fb_high_time = 1e-9\n", paths.PathError),
                                             ("", spice.SimulationError)])
def test_fb_run_in_a_wrong_cycle_or_without_its_count_fails(corner, monkeypatch, log_end, error):
    def fake_run(name, deck, where=None):
        return "edge_time = 1e-9\n" + slope_lines(deck).split("fb_high_time")[0] + log_end, 0.0
    monkeypatch.setattr(spice, "launch", fake_run)
    with pytest.raises(error):
        paths.delay_per_volt(["fb"])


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


def test_a_failed_delay_run_fails_every_later_figure_without_a_rerun(corner, monkeypatch):
    calls = []

    def fake_run(name, deck, where=None):
        calls.append(name)
        if name == "path_ref_delay_high":
            raise spice.SimulationError("ngspice failed in path_ref_delay_high")
        return path_outputs(name, deck)
    monkeypatch.setattr(spice, "launch", fake_run)
    with pytest.raises(spice.SimulationError):
        paths.jitter(["ref"])
    with pytest.raises(spice.SimulationError):
        paths.delay_per_volt(["ref"])
    assert calls.count("path_ref_delay_high") == 1


def test_transients_start_pinned_and_dc_decks_hold_the_detector(corner):
    for path in ("ref", "fb"):
        deck = paths.delay_deck(path, 1.2, f"path_{path}_delay_low")
        assert ".ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0" in deck
        assert ("v(xdiv8.q4)=0" in deck) == (path == "fb")
        assert "vhold_up" not in deck
        for index in range(len(paths.STAGES[path])):
            free = {node: 0.6 for node in paths._free_nodes(paths.STAGES[path][index][1])}
            deck = paths.noise_deck(path, index, free)
            assert re.search(r"(?m)^vhold_up xpfd\.up_state 0 0$", deck) and re.search(r"(?m)^vhold_dn xpfd\.dn_state 0 0$", deck)
            assert ".ic" not in deck


@pytest.mark.parametrize("index", range(len(paths.STAGES["fb"])))
def test_fb_dc_decks_keep_div8_only_where_the_stage_reaches_it(corner, index):
    free = {"xdiv2.mp": 0.8, "xdiv2.mn": 0.8, "xdiv2.ckn": 0.7, "xdiv2.ckp": 0.7}
    deck = paths.noise_deck("fb", index, free)
    kept = bool(re.search(r"(?m)^xdiv8 clk_2g div_rst fb vdd 0 div8$", deck))
    assert kept == (index in (3, 4))
    assert kept != bool(re.search(r"(?m)^cdiv8 clk_2g 0 3.1e-14$", deck))

    # fb gets exactly one source: the stage's own where it forces fb, else a hold at zero without div8
    sources_on_fb = re.findall(r"(?m)^v\w+ fb 0 ", deck)
    assert len(sources_on_fb) == (0 if kept else 1)
    assert paths.operating_point_deck("fb", ["xdiv2.mp"], index).count("cdiv8") == (0 if kept else 1)
