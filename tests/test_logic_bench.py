"""Expected answers and result tally of the logic bench"""

import importlib.util
import json
from pathlib import Path

import pytest

from towlok import logic_bench, loop, model

ROOT = Path(__file__).resolve().parent.parent


def load_runner():
    spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches/logic/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_code(band, residual):
    """A trim table in which a swapped band and residual read another code."""
    return (band + 5 * (residual + 4)) % 16


def linear_params(base_hz=3.7e9, step_hz=42.5e6, kvco=-360e6):
    grid = [0.3, 0.6, 0.9]
    oscillator = {str(band): {"vctrl": grid, "freq_hz": [base_hz + band * step_hz + kvco * (v - 0.6) for v in grid]}
                  for band in range(16)}
    entry = {"oscillator": oscillator, "icp_a": {str(code): 150e-6 + 18e-6 * code for code in range(16)},
             "c_vctrl": 0.4e-12, "r1": 4.95e3, "c1": 79e-12, "c2": 2e-12, "r3": 1.89e3, "c3": 0.28e-12}
    codes = [[table_code(band, residual) for residual in range(-4, 5)] for band in range(16)]
    return {"corners": {"tt": entry}, "trim": {"residual_min": -4, "residual_max": 4, "codes": codes}}


def write_json(tmp_path, data):
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps(data))
    return path


# Counts

def test_count_at_target_and_one_count_off():
    assert logic_bench.exact_count(4e9) == pytest.approx(256)
    assert logic_bench.exact_count(4e9 - 15.625e6) == pytest.approx(255)
    assert logic_bench.exact_count(2e9) == pytest.approx(128)


def test_count_range():
    assert logic_bench.count_range(255.6) == (255, 256)
    assert logic_bench.count_range(256.0) == (255, 257)
    assert logic_bench.count_fits(258, 257.62)
    assert not logic_bench.count_fits(259, 257.62)
    assert not logic_bench.count_fits(256, 257.62)


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_band_on_either_side(reverse):
    below = {5: 252.84, 6: 255.6, 7: 258.36}
    above = {6: 253.67, 7: 256.4, 8: 259.13}
    for counts, answer in ((below, [6]), (above, [7])):
        if reverse:
            counts = dict(reversed(list(counts.items())))
        assert logic_bench.acceptable_bands(counts) == answer


def test_bands_that_quantisation_cannot_separate():
    assert logic_bench.acceptable_bands({7: 254.9, 8: 257.62}) == [7, 8]
    assert logic_bench.acceptable_bands({0: 230.0, 15: 290.0}) == [0]
    assert logic_bench.acceptable_bands({0: 290.0, 15: 230.0}) == [15]


# Trim table

def test_trim_code_reads_band_then_residual():
    trim = linear_params()["trim"]
    assert logic_bench.trim_code(trim, 3, -2) == 13
    assert logic_bench.trim_code(trim, 2, 3) == 5
    assert logic_bench.trim_code(trim, 1, -9) == logic_bench.trim_code(trim, 1, -4)
    assert logic_bench.trim_code(trim, 1, 9) == logic_bench.trim_code(trim, 1, 4)


def test_codes_for_both_measurable_counts():
    trim = linear_params()["trim"]
    assert logic_bench.acceptable_codes(trim, 1, 257.3) == [10, 15]
    assert logic_bench.acceptable_codes(trim, 1, 240.5) == [1]


def test_code_inside_the_pump_range():
    assert [code for code in range(16) if model.code_inside(code)] == list(range(1, 15))
    assert not model.code_inside(0)
    assert not model.code_inside(15)


# Loop after a relock

LIMIT_ROWS = """
[[spec]]
name = "peaking"
figure = "model.peaking_db"
max = 1.5
unit = "dB"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 5.6
max = 10.4
unit = "MHz"
"""


def test_loop_limits_of_the_locked_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMIT_ROWS)
    assert logic_bench.loop_limits(path) == {"bw_min_hz": 5.6e6, "bw_max_hz": 10.4e6, "peaking_max_db": 1.5}
    assert logic_bench.loop_limits()["bw_min_hz"] > 1e6


@pytest.mark.parametrize("text", [
    LIMIT_ROWS.replace('"bandwidth"', '"bandwidth_tt"'),
    LIMIT_ROWS.replace("min = 5.6\n", ""),
    LIMIT_ROWS.replace('"MHz"', '"Hz"'),
    LIMIT_ROWS.replace("min = 5.6", "min = 12.0"),
    LIMIT_ROWS.replace("max = 1.5", "max = 'high'"),
    LIMIT_ROWS.replace("[[spec]]", "[[spec]", 1),
    "",
])
def test_loop_limits_refuse_a_missing_or_garbled_row(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.loop_limits(path)


def test_loop_at_lock_on_a_linear_table(tmp_path):
    params = logic_bench.corner_params(logic_bench.read_calibration(write_json(tmp_path, linear_params())), "tt")
    result = logic_bench.loop_at_lock(params, 7, 9)
    # Band 7 runs at 3.9975 GHz at 0.6 V and falls by 360 MHz/V
    assert result["vctrl"] == pytest.approx(0.6 - 2.5e6 / 360e6)
    assert result["kvco_hz_per_v"] == pytest.approx(-360e6)
    bandwidth, peaking = loop.bandwidth_and_peaking(icp=150e-6 + 18e-6 * 9, kvco_hz_per_v=360e6, r1=4.95e3, c1=79e-12,
                                                    c2=2e-12, r3=1.89e3, c3=0.68e-12)
    assert result["bw_hz"] == pytest.approx(bandwidth)
    assert result["peaking_db"] == pytest.approx(peaking)

    # Swapped band and code, and a doubled current, each move the bandwidth
    assert logic_bench.loop_at_lock(params, 9, 7)["bw_hz"] < 0.95 * result["bw_hz"]
    doubled = dict(params, icp_a={code: 2 * current for code, current in params["icp_a"].items()})
    assert logic_bench.loop_at_lock(doubled, 7, 9)["bw_hz"] > 1.5 * result["bw_hz"]


def test_loop_at_lock_refuses_a_band_that_misses_4_ghz(tmp_path):
    params = logic_bench.corner_params(logic_bench.read_calibration(write_json(tmp_path, linear_params())), "tt")
    with pytest.raises(ValueError):
        logic_bench.loop_at_lock(params, 0, 8)


@pytest.mark.parametrize("bandwidth, peaking, missed", [
    (8e6, 0.8, []),
    (5.6e6, 1.5, []),
    (3.68e6, 1.28, ["bandwidth"]),
    (10.5e6, 0.8, ["bandwidth"]),
    (8e6, 1.6, ["peaking"]),
    (11e6, 1.6, ["bandwidth", "peaking"]),
])
def test_loop_verdict(bandwidth, peaking, missed):
    limits = {"bw_min_hz": 5.6e6, "bw_max_hz": 10.4e6, "peaking_max_db": 1.5}
    misses = logic_bench.loop_verdict({"bw_hz": bandwidth, "peaking_db": peaking}, limits)
    assert [miss.split()[0] for miss in misses] == missed


# Calibration

def test_calibration_and_frequency(tmp_path):
    calibration = logic_bench.read_calibration(write_json(tmp_path, linear_params()))
    params = logic_bench.corner_params(calibration, "tt")
    assert logic_bench.frequency(params, 2) == pytest.approx(3.785e9)
    assert logic_bench.frequency(params, 2, 0.9) == pytest.approx(3.785e9 - 108e6)
    assert logic_bench.frequency(logic_bench.scaled(params, 2.0), 2) == pytest.approx(7.57e9)
    counts = logic_bench.band_counts(params)
    assert counts[7] == pytest.approx(logic_bench.exact_count(3.9975e9))


def test_target_midway_between_two_bands(tmp_path):
    params = logic_bench.corner_params(logic_bench.read_calibration(write_json(tmp_path, linear_params())), "tt")
    counts = logic_bench.band_counts(logic_bench.midway(params, 7))
    # Bands 7 and 8 count 255.84 and 258.56, and the scale keeps their ratio
    assert counts[7] == pytest.approx(255.84 * 512 / 514.4)
    assert counts[8] == pytest.approx(258.56 * 512 / 514.4)
    assert counts[7] + counts[8] == pytest.approx(512)
    assert logic_bench.acceptable_bands(counts) == [7, 8]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.midway(params, 15)


def test_calibration_faults_raise(tmp_path):
    data = linear_params()
    data["trim"]["codes"] = data["trim"]["codes"][:15]
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_calibration(write_json(tmp_path, data))

    data = linear_params()
    del data["corners"]["tt"]["r1"]
    calibration = logic_bench.read_calibration(write_json(tmp_path, data))
    with pytest.raises(KeyError):
        logic_bench.corner_params(calibration, "tt")
    with pytest.raises(KeyError):
        logic_bench.corner_params(calibration, "ss_hot")

    data = linear_params()
    del data["corners"]["tt"]["oscillator"]["15"]
    calibration = logic_bench.read_calibration(write_json(tmp_path, data))
    with pytest.raises(KeyError):
        logic_bench.corner_params(calibration, "tt")


# Sampled outputs

def held(*pattern):
    """Samples from (div_rst, en_vco, count) runs."""
    return [{"div_rst": div_rst, "en_vco": en_vco} for div_rst, en_vco, count in pattern for _ in range(count)]


def test_held_runs_known_answer_in_either_order():
    samples = held((1, 1, 4), (0, 1, 10), (1, 1, 128), (1, 0, 3), (1, 1, 130))
    assert logic_bench.held_runs(samples, 64) == [128, 130]
    assert logic_bench.held_runs(samples[::-1], 64) == [130, 128]
    assert logic_bench.held_runs(samples, 2) == [4, 128, 130]
    assert logic_bench.held_runs(held((1, None, 100)), 64) == []


def test_held_runs_refuse_a_sample_without_its_outputs():
    with pytest.raises(KeyError):
        logic_bench.held_runs([{"div_rst": 1}], 1)


def test_edges_of_a_flag():
    assert logic_bench.edges([0, 1, 1, 0, 0, 1]) == (2, 1)
    assert logic_bench.edges([1, 0, 1, 1]) == (1, 1)
    assert logic_bench.edges([0, None, 1, None]) == (1, 1)
    assert logic_bench.edges([]) == (0, 0)


# Printed figures and the tally of results

def test_figure():
    assert logic_bench.figure("reset test: start\nreset_unknown = 3\n", "reset_unknown") == 3
    for text in ("", "reset_unknown = x", "reset_unknown = -1", "reset_unknown = 1\nreset_unknown = 1"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.figure(text, "reset_unknown")


def results_file(tmp_path, lines):
    path = tmp_path / "results.jsonl"
    path.write_text("".join(line if isinstance(line, str) else json.dumps(line) + "\n" for line in lines))
    return path


def test_tally_counts_failed_checks(tmp_path):
    run = load_runner()
    path = results_file(tmp_path, [
        {"plan": ["first", "second"]},
        {"case": "first", "check": "a", "passed": True},
        {"case": "first", "check": "b", "passed": False},
        {"case": "first", "end": True},
        {"case": "second", "check": "a", "passed": False},
        {"case": "second", "check": "b", "passed": False},
        {"case": "second", "check": "c", "passed": True},
        {"case": "second", "end": True},
    ])
    plan, checks, failed = run.tally(path)
    assert plan == ["first", "second"]
    assert checks == {"first": 2, "second": 3}
    assert failed == {"first": 1, "second": 2}


@pytest.mark.parametrize("lines", [
    [{"plan": ["first"]}, {"case": "first", "check": "a", "passed": True}],
    [{"plan": ["first"]}, {"case": "first", "end": True}],
    [{"case": "first", "check": "a", "passed": True}, {"case": "first", "end": True}],
    [{"plan": ["first"]}, "not json\n", {"case": "first", "end": True}],
])
def test_tally_refuses_incomplete_results(tmp_path, lines):
    run = load_runner()
    with pytest.raises(run.BenchFailure):
        run.tally(results_file(tmp_path, lines))


def test_tally_refuses_a_missing_file(tmp_path):
    run = load_runner()
    with pytest.raises(run.BenchFailure):
        run.tally(tmp_path / "results.jsonl")
