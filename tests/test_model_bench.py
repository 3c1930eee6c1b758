"""Model bench: a failed part leaves only its own rows unprinted"""

import importlib.util
import json
import re
from pathlib import Path

import numpy as np
import pytest

from towlok import logic_params, oscillator, paths, pump, spice, trim

ROOT = Path(__file__).resolve().parent.parent
KVCO = -360e6


@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "cells.spice")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    found = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)

    # Block measurements with known values
    def band_table(bands, vctrls, name="band_table", groups=1):
        return {band: {"vctrl": list(vctrls), "freq_hz": [4e9 + (band - 8) * 45e6 + KVCO * (v - 0.6) for v in vctrls]}
                for band in bands}
    monkeypatch.setattr(trim, "filter_values", lambda: dict(r1=4.95e3, c1=79e-12, c2=2e-12, r3=1.89e3, c3=0.28e-12))
    monkeypatch.setattr(oscillator, "band_table", band_table)
    monkeypatch.setattr(oscillator, "vco_pn", lambda band, vctrl, frequency: {
        "offset_hz": [1e3, 1e6, 1e9], "dbc_hz": [-50.0, -110.0, -170.0]})
    monkeypatch.setattr(oscillator, "c_vctrl", lambda band, vctrl: 0.417e-12)
    monkeypatch.setattr(oscillator, "ripple", lambda band, vctrl: {
        "vco_hz_per_v": 20e6, "vco_parts": {"vdd": 20e6, "vvar": 0.0, "ib": 0.0}, "vco_iq_hz_per_v": [20e6, 0.0],
        "vco_static_hz_per_v": 20e6, "vco_static_iq_hz_per_v": [20e6, 0.0]})
    monkeypatch.setattr(pump, "startup", lambda: 0.5e-6)
    monkeypatch.setattr(pump, "model_inputs", lambda: {
        "icp_a": {code: 150e-6 + 18e-6 * code for code in range(16)},
        "pump_noise_a2_hz": {"freq_hz": [1e3, 1e9], "psd": [1e-22, 1e-22]}, "pump_on_s": 150e-12,
        "pump_offset": 1e-10, "pump_offset_iq": [0.6e-10, -0.8e-10]})
    return module


def path_runs(failing):
    """What the paths' decks print, with the named run failing as ngspice does."""
    def run(name, deck, where=None):
        if name == failing:
            raise spice.SimulationError(f"ngspice failed in {name}: ['Timestep too small']")
        if "_delay_" in name:
            count = len(re.findall(r'echo "slope_', deck))
            supply = float(re.search(r"(?m)^vsupply vdd 0 (\S+)", deck).group(1))
            lines = f"edge_time = {1e-9 - 0.4e-9 * supply}\n"
            lines += "".join(f"slope_{index} = {2e10 * (index + 1)}\n" for index in range(count))
            return lines + ("fb_high_time = 2e-9\n" if 'echo "fb_high_time' in deck else ""), 0.0
        if "_point_" in name:
            count = len(re.findall(r'echo "level_', deck))
            return "".join(f"level_{index} = 0.6\n" for index in range(count)), 0.0
        return "output_noise = 4e-6\n", 0.0
    return run


def printed(bench):
    logic = logic_params.read(ROOT / "rtl/towlok_pkg.sv")
    parts = bench.Parts()
    params = bench.gather(logic, parts)
    figures, failures = bench.model.evaluate_parts(params, logic)
    figures.pop("details")
    return "\n".join(bench.row_lines(figures, failures, parts.failed)), params


def figure(text, name):
    match = re.search(rf"(?m)^{name} = (\S+)$", text)
    return float(match.group(1)) if match else None


def test_every_row_is_printed_when_every_part_runs(bench, monkeypatch):
    monkeypatch.setattr(spice, "launch", path_runs(None))
    text, params = printed(bench)
    print(text)
    assert "not measured" not in text and "failed" not in text
    for name in bench.ROWS:
        assert figure(text, name) > 0
    assert params["fb_path_jitter_s"] > 0 and params["ripple"]["fb_delay_s_per_v"] == pytest.approx(-0.4e-9)


def test_failed_path_noise_deck_leaves_jitter_unprinted_and_bandwidth_printed(bench, monkeypatch):
    monkeypatch.setattr(spice, "launch", path_runs("path_fb_noise_2"))
    text, params = printed(bench)
    print(text)
    assert figure(text, "jitter_rms_ps") is None and figure(text, "jitter_fb_path_ps") is None
    assert re.search(r"(?m)^part fb path jitter failed: SimulationError: .*path_fb_noise_2", text)
    assert re.search(r"(?m)^jitter_rms_ps not measured: KeyError: .*fb_path_jitter_s", text)
    assert "fb_path_jitter_s" not in params and params["ref_path_jitter_s"] > 0
    for name in ("bw_mhz", "peaking_db", "lock_time_us", "dj_pp_ps"):
        assert figure(text, name) > 0
    assert 5.6 < figure(text, "bw_mhz") < 10.4


def test_failed_path_delay_deck_leaves_jitter_and_supply_unprinted(bench, monkeypatch):
    monkeypatch.setattr(spice, "launch", path_runs("path_ref_delay_high"))
    text, params = printed(bench)
    print(text)
    assert figure(text, "jitter_rms_ps") is None and figure(text, "dj_pp_ps") is None
    assert "dj_pp_ps not measured" in text and "part path delays failed" in text
    assert "ref_delay_s_per_v" not in params["ripple"]
    for name in ("bw_mhz", "peaking_db", "lock_time_us"):
        assert figure(text, name) > 0


def test_failed_cold_start_leaves_lock_time_unprinted(bench, monkeypatch):
    monkeypatch.setattr(spice, "launch", path_runs(None))

    def failed():
        raise pump.PumpError("the tank has not reached 95 % of its settled swing")
    monkeypatch.setattr(pump, "startup", failed)
    text, _ = printed(bench)
    assert figure(text, "lock_time_us") is None and "lock_time_us not measured" in text
    assert figure(text, "bw_mhz") > 0 and figure(text, "jitter_rms_ps") > 0


def test_a_bug_in_a_part_is_no_measurement_failure(bench, monkeypatch):
    monkeypatch.setattr(spice, "launch", path_runs(None))
    monkeypatch.setattr(oscillator, "c_vctrl", lambda band, vctrl: np.float64(1) / "x")
    with pytest.raises(TypeError):
        printed(bench)


def test_whole_bench_with_a_failed_path_deck_prints_the_loop_rows(bench, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "launch", path_runs("path_fb_noise_4"))
    bench.main()
    text = capsys.readouterr().out
    assert figure(text, "jitter_rms_ps") is None and "jitter_rms_ps not measured" in text
    for name in ("bw_mhz", "peaking_db", "dj_pp_ps", "lock_time_us"):
        assert figure(text, name) > 0
    summary = json.loads((tmp_path / "model_summary.json").read_text())
    assert "fb path jitter" in summary["failed_parts"] and set(summary["failed_rows"]) == {"jitter"}
    assert not (tmp_path / "phase_noise.png").exists()
