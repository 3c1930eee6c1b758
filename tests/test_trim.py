"""Pump-trim table on synthetic band curves with known answers."""

import copy
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from towlok import trim

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def runs():
    return json.loads((CASES / "trim_corners.json").read_text())["runs"]


def closed_form(parameters, residual):
    """Lock vctrl and |Kvco| at 4 GHz of the synthetic quadratic in 1/f^2."""
    slope, curvature = parameters["slope"], parameters["curvature"]
    target = 1 / 4e9**2 - 1 / (4e9 + residual * 15.625e6) ** 2
    shift = (-slope + math.sqrt(slope**2 + 4 * curvature * target)) / (2 * curvature)
    return 0.6 + shift, 4e9**3 / 2 * (slope + 2 * curvature * shift)


def nearest_linear_code(parameters, kvco):
    """Code whose linear pump current brings Icp |Kvco| R1 nearest 300 uA x 350 MHz/V x 5 kOhm."""
    wanted = 300e-6 * 350e6 * 5e3 / (kvco * parameters["r1"])
    return int(np.clip(round((wanted - parameters["icp0_a"]) / parameters["icp_step_a"]), 0, 15))


def test_case_file_matches_its_generator(tmp_path):
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_trim_corners", CASES / "make_trim_corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path / "again.json")
    assert json.loads((tmp_path / "again.json").read_text()) == json.loads((CASES / "trim_corners.json").read_text())


def test_lock_point_known_answer_both_signs(runs):
    parameters = runs["tt"]["parameters"]
    curve = runs["tt"]["oscillator"]["5"]
    for residual in (-4, -1, 0, 3, 4):
        vlock, kvco = trim.lock_point(5, curve, residual)
        expected_v, expected_k = closed_form(parameters, residual)
        assert vlock == pytest.approx(expected_v, abs=1e-6)
        assert kvco == pytest.approx(-expected_k, rel=1e-6)
    # Fast at the preset means vctrl must rise to lock, because Kvco is negative
    assert trim.lock_point(5, curve, 4)[0] > 0.6 + 0.1 > trim.lock_point(5, curve, -4)[0] + 0.2


def test_literal_answer_at_the_preset():
    # |Kvco| 420 MHz/V is 20 % over the design value, so 250 uA is wanted: code 5 of 150 + 18.75 k uA
    slope = 2 * 420e6 / 4e9**3
    curve = {"vctrl": [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9],
             "freq_hz": [(1 / 4e9**2 + slope * (v - 0.6)) ** -0.5 for v in [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]]}
    vlock, kvco = trim.lock_point(0, curve, 0)
    assert vlock == pytest.approx(0.6, abs=1e-9)
    assert kvco == pytest.approx(-420e6, rel=1e-9)
    corner = {"oscillator": {band: curve for band in range(16)},
              "icp_a": {code: 150e-6 + 18.75e-6 * code for code in range(16)}, "r1": 5000.0}
    assert trim.trim_table({"tt": corner})[7][4] == 5
    errors = trim.gain_errors(trim.corner_checked("tt", corner), 7, 0)
    assert errors[8] == pytest.approx(0.2, rel=1e-9)
    assert errors[5] == pytest.approx(243.75e-6 * 420 / (300e-6 * 350) - 1, rel=1e-9)
    assert errors[5] == pytest.approx(-0.025, rel=1e-9)
    codes = trim.trim_table({"tt": corner})
    assert codes == [[5] * 9] * 16
    summary = trim.trimmed_errors({"tt": corner}, codes)["tt"]
    assert (summary["band"], summary["residual"], summary["code"]) == (0, 0, 5)
    assert summary["untrimmed"] == pytest.approx(0.2)
    assert summary["trimmed"] == pytest.approx(-0.025)
    assert summary["worst_near"] == pytest.approx(0.025) and summary["worst_table"] == pytest.approx(0.025)


def test_bands_share_the_lock_gain(runs):
    # Bands 0 and 15 differ in slope by the cube of their frequencies, yet lock at the same 4 GHz
    curves = runs["tt"]["oscillator"]
    raw = [abs(np.polyfit(curves[b]["vctrl"][2:5], curves[b]["freq_hz"][2:5], 1)[0]) for b in ("0", "15")]
    assert raw[1] / raw[0] > 1.3
    assert trim.lock_point(0, curves["0"], 2)[1] == pytest.approx(trim.lock_point(15, curves["15"], 2)[1], rel=1e-9)


def test_one_corner_table_is_nearest_code(runs):
    for name in trim.CORNERS:
        parameters = runs[name]["parameters"]
        codes = trim.trim_table({name: runs[name]})
        for band in (0, 9, 15):
            for residual in trim.RESIDUALS:
                _, kvco = closed_form(parameters, residual)
                assert codes[band][residual + 4] == nearest_linear_code(parameters, kvco)
    tt = trim.trim_table({"tt": runs["tt"]})
    assert tt[3][0] > tt[3][8]


def test_worst_corner_is_minimised_in_both_orders():
    # Worst of the two: 0.08 at code 5, 0.06 at code 6, 0.10 at code 7
    low = np.abs(np.arange(16) - 5.0) * 0.05
    high = np.abs(np.arange(16) - 9.0) * 0.02
    for errors in ({"a": low, "b": high}, {"b": high, "a": low}):
        assert trim.best_code(errors) == 6
    for errors in ({"a": -low, "b": high}, {"b": high, "a": -low}):
        assert trim.best_code(errors) == 6
    # A single corner that wants code 12 wins against one that is flat
    assert trim.best_code({"a": np.abs(np.arange(16) - 12.0), "b": np.full(16, 0.1)}) == 12


def test_voters_are_the_corners_whose_band_sits_near_the_residual(runs):
    checked = {name: trim.corner_checked(name, runs[name]) for name in trim.CORNERS}
    # Band 8 sits at 4.005 GHz at tt, 3.84 at ss_hot and 4.08 at ff_cold; band 7 at 3.96 and 4.035
    assert trim.voters(checked, 8, 0) == ["tt"]
    assert trim.voters(checked, 8, 4) == ["ff_cold"]
    assert sorted(trim.voters(checked, 7, 0)) == ["ff_cold", "tt"]
    # Band 0 sits 280 MHz or more from 4 GHz everywhere, and ff_cold is the nearest
    assert trim.voters(checked, 0, 0) == ["ff_cold"]
    assert trim.voters(checked, 12, 1) == ["ss_hot"]


def test_corners_that_disagree_share_the_minimax(runs):
    codes = trim.trim_table(runs)
    checked = {name: trim.corner_checked(name, runs[name]) for name in trim.CORNERS}
    for order in (("tt", "ff_cold"), ("ff_cold", "tt")):
        errors = {name: trim.gain_errors(checked[name], 7, 0) for name in order}
        assert codes[7][4] == trim.best_code(errors)
    wanted = [nearest_linear_code(runs[name]["parameters"], closed_form(runs[name]["parameters"], 0)[1])
              for name in ("tt", "ff_cold")]
    assert wanted[0] != wanted[1]
    assert min(wanted) <= codes[7][4] <= max(wanted)

    # An entry with one voter takes that corner's own nearest code
    assert codes[8][4] == nearest_linear_code(runs["tt"]["parameters"], closed_form(runs["tt"]["parameters"], 0)[1])
    assert codes[8][8] == nearest_linear_code(runs["ff_cold"]["parameters"],
                                              closed_form(runs["ff_cold"]["parameters"], 4)[1])


def test_search_picks_the_band_nearest_4_ghz(runs):
    # ss_hot has band 8 at 3.84 GHz and 45 MHz steps, so band 12 sits at 4.02 GHz, residual +1
    checked = trim.corner_checked("ss_hot", runs["ss_hot"])
    assert trim.searched_band(checked["oscillator"]) == (12, 1)
    checked = trim.corner_checked("ff_cold", runs["ff_cold"])
    assert trim.searched_band(checked["oscillator"]) == (6, -1)


def write_runs(folder, runs):
    for name, run in runs.items():
        (folder / name).mkdir()
        (folder / name / "calibration.json").write_text(json.dumps(run))


def iverilog_codes(svh, folder):
    """trim_code for every band and residual, evaluated by Icarus."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed to read the trim table")
    (folder / "table.svh").write_text(svh)
    (folder / "bench.sv").write_text(
        "module bench;\n`include \"table.svh\"\n  initial begin\n"
        "    for (int b = 0; b < 16; b++)\n      for (int r = -4; r <= 4; r++)\n"
        "        $display(\"%0d %0d %0d\", b, r, trim_code(b[3:0], r[4:0]));\n"
        "    $display(\"outside %0d\", trim_code(4'd3, 5'sd9));\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv"], cwd=folder, check=True)
    lines = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True,
                           text=True).stdout.splitlines()
    codes = [[None] * 9 for _ in range(16)]
    outside = None
    for line in lines:
        words = line.split()
        if words[:1] == ["outside"]:
            outside = int(words[1])
        elif len(words) == 3:
            band, residual, code = map(int, words)
            codes[band][residual + 4] = code
    return codes, outside


def test_svh_and_json_agree(runs, tmp_path):
    write_runs(tmp_path, runs)
    trim.combine(tmp_path, tmp_path / "calibration.json", tmp_path / "trim_table.svh")
    svh = (tmp_path / "trim_table.svh").read_text()
    text = (tmp_path / "calibration.json").read_text()
    assert svh.startswith("// Generated by towlok/trim.py")
    assert text.startswith('{"generator": "Generated by towlok/trim.py')
    corners, codes = trim.read_json(text)
    assert codes == trim.trim_table(runs)
    assert trim.read_svh(svh) == codes
    evaluated, outside = iverilog_codes(svh, tmp_path)
    assert evaluated == codes
    assert outside == 8
    assert set(corners) == set(trim.CORNERS)


def test_committed_table_agrees_with_its_data(tmp_path):
    corners, codes = trim.read_json(trim.CALIBRATION_JSON.read_text())
    svh = trim.TRIM_SVH.read_text()
    assert trim.read_svh(svh) == codes
    assert iverilog_codes(svh, tmp_path)[0] == codes
    assert trim.trim_table(corners) == codes
    assert svh.splitlines()[0][3:] == json.loads(trim.CALIBRATION_JSON.read_text())["generator"]


def broken(runs, change):
    runs = copy.deepcopy(runs)
    change(runs)
    return runs


@pytest.mark.parametrize("change", [
    lambda r: r["tt"]["oscillator"].pop("7"),
    lambda r: r["ss_hot"]["icp_a"].pop("15"),
    lambda r: r["ff_cold"].pop("r1"),
    lambda r: r["tt"].pop("oscillator"),
    lambda r: r["tt"]["oscillator"]["3"]["freq_hz"].__setitem__(2, "nan"),
    lambda r: r["tt"]["oscillator"]["3"]["freq_hz"].__setitem__(2, float("nan")),
    lambda r: r["tt"]["oscillator"]["3"]["freq_hz"].reverse(),
    lambda r: r["tt"]["oscillator"]["3"]["freq_hz"].pop(),
    lambda r: r["tt"]["oscillator"]["3"].update(vctrl=[0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]),
    lambda r: r["tt"]["icp_a"].__setitem__("4", 0.0),
    lambda r: r["tt"]["oscillator"]["3"]["freq_hz"].__setitem__(0, 40e6),
    lambda r: r["tt"]["oscillator"].__setitem__("three", r["tt"]["oscillator"]["3"]),
], ids=["band", "code", "r1", "oscillator", "text", "nan", "rising", "short", "span", "zero-current", "dead",
        "band-name"])
def test_garbled_or_missing_input_fails(runs, change):
    with pytest.raises(trim.TrimError):
        trim.trim_table(broken(runs, change))


def test_missing_corner_run_fails(runs, tmp_path):
    write_runs(tmp_path, {name: run for name, run in runs.items() if name != "ss_hot"})
    with pytest.raises(trim.TrimError, match="ss_hot"):
        trim.combine(tmp_path, tmp_path / "out.json", tmp_path / "out.svh")
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / "calibration.json").write_text('{"oscillator": ')
    with pytest.raises(trim.TrimError):
        trim.combine(tmp_path, tmp_path / "out.json", tmp_path / "out.svh")


def test_corners_on_different_netlists_fail(runs, tmp_path):
    mixed = broken(runs, lambda r: r["ss_hot"]["run"].update(netlist_sha256="another"))
    write_runs(tmp_path, mixed)
    with pytest.raises(trim.TrimError, match="different"):
        trim.combine(tmp_path, tmp_path / "out.json", tmp_path / "out.svh")
    assert not (tmp_path / "out.json").exists()


def test_lock_beyond_the_curve_fails(runs):
    curve = copy.deepcopy(runs["tt"]["oscillator"]["2"])
    curve["vctrl"], curve["freq_hz"] = curve["vctrl"][2:5], curve["freq_hz"][2:5]
    with pytest.raises(trim.TrimError):
        trim.lock_point(2, curve, 4)
    curve = copy.deepcopy(runs["tt"]["oscillator"]["2"])
    curve["vctrl"], curve["freq_hz"] = curve["vctrl"][1:5], curve["freq_hz"][1:5]
    with pytest.raises(trim.TrimError, match="outside"):
        trim.lock_point(2, curve, 4)


def test_garbled_table_fails(runs):
    codes = trim.trim_table(runs)
    svh = trim.svh_text(codes, "Generated for a test")
    assert trim.read_svh(svh) == codes
    for bad in (svh.replace("4'd3, -5'sd2}", "4'd3, -5'sd2 }", 1),
                svh.replace("    default: trim_code = 4'd8;\n", ""),
                "\n".join(line for line in svh.splitlines() if "{4'd9, 5'sd1}" not in line),
                svh.replace("endcase", "")):
        with pytest.raises(trim.TrimError):
            trim.read_svh(bad)
    for bad in ('{"trim": ', '{"corners": {}}', json.dumps({"corners": {}, "trim": {
            "residual_min": -3, "residual_max": 3, "codes": codes}})):
        with pytest.raises(trim.TrimError):
            trim.read_json(bad)
    with pytest.raises(trim.TrimError):
        trim.svh_text([row[:-1] for row in codes], "short")
    with pytest.raises(trim.TrimError):
        trim.svh_text([[16] * 9] * 16, "too large")


def test_entry_beyond_a_curve_is_left_to_the_other_corners(runs):
    short = broken(runs, lambda r: r["tt"]["oscillator"]["3"].update(
        vctrl=r["tt"]["oscillator"]["3"]["vctrl"][:5], freq_hz=r["tt"]["oscillator"]["3"]["freq_hz"][:5]))
    assert (3, 4, "tt") in trim.outside_entries(short)
    assert (3, 2, "tt") not in trim.outside_entries(short)
    others = {name: run for name, run in runs.items() if name != "tt"}
    assert trim.trim_table(short)[3][8] == trim.trim_table(others)[3][8]

    # With no corner able to lock, the entry takes the code of the residual next to it towards zero
    alone = trim.trim_table({"tt": short["tt"]})
    assert alone[3][8] == alone[3][7] == alone[3][6] != trim.trim_table({"tt": runs["tt"]})[3][8]
