"""Drift of the locked loop between two oscillator tables"""

import json

import pytest

from towlok import drift, logic_bench, logic_params, model, tuning

KVCO = -350e6
STEP = 45e6
SPAN = 140e6
FAST_RAMP = 165e4


def table(temperature, shift=0.0):
    """Bands 45 MHz apart, 140 MHz over 0.4 to 0.8 V, band 9 at 4 GHz at 0.6 V before the shift."""
    oscillator = {band: {"vctrl": [0.4, 0.8],
                         "freq_hz": [4e9 + SPAN / 2 + (band - 9) * STEP + shift,
                                     4e9 - SPAN / 2 + (band - 9) * STEP + shift]}
                  for band in range(16)}
    return {"process": "tt", "vdd": 1.2, "temperature_c": temperature, "oscillator": oscillator, "bench": "vco"}


@pytest.fixture(scope="module")
def inputs():
    calibration = logic_bench.read_calibration(drift.CALIBRATION)
    return (drift.pump_params(calibration), calibration["trim"]["codes"],
            model.logic_constants(logic_params.read()))


def run(inputs, shift, warming, relock):
    """Lock at one end of a table pair whose hot table sits shift above the cold one, then ramp to the other end."""
    pump, codes, constants = inputs
    moving = drift.MovingTable(table(-40.0), table(125.0, shift))
    start, end = (-40.0, 125.0) if warming else (125.0, -40.0)
    result = drift.run_case(pump, moving, codes, constants, start, end, relock, rate_k_per_s=FAST_RAMP)
    return result, drift.summary(result, moving, start, end)


# Tracking inside the band's range

@pytest.mark.parametrize("shift, warming", [(-30e6, True), (30e6, True), (-30e6, False), (30e6, False)])
def test_small_drift_holds_lock_and_moves_vctrl_by_shift_over_kvco(inputs, shift, warming):
    print(f"ramp with the hot table {shift / 1e6:+.0f} MHz, {'warming' if warming else 'cooling'}")
    result, figures = run(inputs, shift, warming, relock=True)
    band_shift = shift if warming else -shift
    assert figures["shift_mhz"] == pytest.approx(band_shift / 1e6, abs=0.01)
    assert figures["vctrl_end_v"] - figures["vctrl_lock_v"] == pytest.approx(-band_shift / KVCO, abs=2e-3)
    assert figures["vctrl_end_v"] == pytest.approx(figures["vctrl_expected_v"], abs=1e-3)
    assert figures["reserve_left_mhz"] == pytest.approx(40.0 if warming else 25.0, abs=0.01)
    assert figures["range_left_at_c"] is None
    assert figures["losses"] == 0 and figures["relocks"] == [] and figures["locked_at_end"]
    assert abs(figures["frequency_error_end_mhz"]) < 0.01
    assert len(result["searches"]) == 1


def test_lock_vctrl_and_range_after_the_search(inputs):
    _, warming = run(inputs, -30e6, True, relock=True)
    assert (warming["band"], warming["residual"]) == (9, 0)
    assert warming["vctrl_lock_v"] == pytest.approx(0.6, abs=1e-3)
    assert (warming["reserve_fall_mhz"], warming["reserve_rise_mhz"]) == pytest.approx((70.0, 70.0), abs=0.01)

    # Hot, band 9 sits 30 MHz low and band 10 15 MHz high, so the search takes band 10
    _, cooling = run(inputs, -30e6, False, relock=True)
    assert cooling["band"] == 10
    assert cooling["vctrl_lock_v"] == pytest.approx(0.6 + 15e6 / 350e6, abs=1e-3)
    assert (cooling["reserve_fall_mhz"], cooling["reserve_rise_mhz"]) == pytest.approx((85.0, 55.0), abs=0.01)


# Drift beyond the range

def test_warming_past_the_range_loses_lock_and_relocks_in_a_higher_band(inputs):
    result, figures = run(inputs, -100e6, True, relock=True)
    # Band 9 reaches 0.4 V when 70 of the 100 MHz have gone, at 75.5 C
    assert 75.5 < figures["loss_temperature_c"] < 100
    assert figures["loss_vctrl_v"] < 0.4
    assert [relock["band"] for relock in figures["relocks"]] == [11]
    assert figures["relocks"][0]["locked"] and figures["locked_at_end"]
    assert figures["vctrl_end_v"] == pytest.approx(0.6 - 10e6 / 350e6, abs=2e-3)
    assert len(result["searches"]) == 2


def test_relock_tries_the_held_band_then_searches(inputs):
    result, figures = run(inputs, -100e6, True, relock=True)
    # Band 9 counts over 4 low by the loss, so its own trial misses and four binary trials follow
    assert result["searches"][1]["trials"] == [9, 8, 12, 10, 11]
    # Relock wait 128, five trials of 13 + 64, trim 1, hold 4, windows of 66 and 64
    assert figures["relocks"][0]["lock_after_loss_us"] == pytest.approx((128 + 5 * 77 + 1 + 4 + 66 + 64) * 16e-3)


def test_cooling_past_the_range_loses_lock_and_relocks_in_a_lower_band(inputs):
    _, figures = run(inputs, -100e6, False, relock=True)
    assert figures["band"] == 11
    # Band 11 reaches 0.8 V when 80 of the 100 MHz have gone, at -7 C
    assert figures["range_left_at_c"] == pytest.approx(-7.0)
    assert -40 < figures["loss_temperature_c"] < -7
    assert figures["loss_vctrl_v"] > 0.8
    assert [relock["band"] for relock in figures["relocks"]] == [9]
    assert figures["locked_at_end"]
    assert figures["vctrl_end_v"] == pytest.approx(0.6, abs=2e-3)


def test_without_relock_vctrl_ends_at_the_rail_on_the_side_of_the_drift(inputs):
    _, warming = run(inputs, -100e6, True, relock=False)
    assert warming["relocks"] == [] and not warming["locked_at_end"] and warming["losses"] >= 1
    assert warming["vctrl_end_v"] < 0.01
    assert warming["frequency_error_end_mhz"] == pytest.approx(-30.0, abs=0.1)

    _, cooling = run(inputs, -100e6, False, relock=False)
    assert cooling["relocks"] == [] and not cooling["locked_at_end"]
    assert cooling["vctrl_end_v"] > 1.19
    assert cooling["frequency_error_end_mhz"] == pytest.approx(20.0, abs=0.1)


def test_band_set_by_hand_locks_where_its_curve_crosses(inputs):
    pump, codes, constants = inputs
    moving = drift.MovingTable(table(-40.0), table(125.0, -10e6))
    result = drift.run_case(pump, moving, codes, constants, -40.0, 125.0, True, rate_k_per_s=FAST_RAMP, first_band=10)
    figures = drift.summary(result, moving, -40.0, 125.0)
    # Band 10 runs 45 MHz high at 0.6 V, 2.88 counts
    assert figures["band"] == 10 and figures["residual"] in (2, 3)
    assert figures["vctrl_lock_v"] == pytest.approx(0.6 + 45 / 350, abs=1e-3)
    assert figures["vctrl_end_v"] == pytest.approx(0.6 + 35 / 350, abs=2e-3)


def test_band_set_by_hand_loses_lock_and_the_relock_searches(inputs):
    pump, codes, constants = inputs
    moving = drift.MovingTable(table(-40.0), table(125.0, -30e6))
    result = drift.run_case(pump, moving, codes, constants, -40.0, 125.0, True, rate_k_per_s=FAST_RAMP, first_band=8)
    figures = drift.summary(result, moving, -40.0, 125.0)
    # Band 8 has 25 MHz to fall at -40 C, gone at 97.5 C
    assert figures["reserve_fall_mhz"] == pytest.approx(25.0, abs=0.01)
    assert figures["reserve_left_mhz"] == pytest.approx(-5.0, abs=0.01)
    assert figures["range_left_at_c"] == pytest.approx(97.5)
    assert 97.5 < figures["loss_temperature_c"] <= 125
    assert len(figures["relocks"]) == 1 and figures["relocks"][0]["band"] in (9, 10)
    assert figures["locked_at_end"]
    assert figures["vctrl_end_v"] == pytest.approx(drift.lock_point(moving, figures["band_at_end"], 125.0), abs=2e-3)


def test_without_relock_a_slow_slip_asserts_lock_again_between_losses(inputs):
    pump, codes, constants = inputs
    moving = drift.MovingTable(table(-40.0), table(125.0, -30e6))
    result = drift.run_case(pump, moving, codes, constants, -40.0, 125.0, False, rate_k_per_s=FAST_RAMP, first_band=8)
    figures = drift.summary(result, moving, -40.0, 125.0)
    # 5 MHz off is 0.32 counts a window: two windows pass the lock test and about nine the loss test
    assert figures["frequency_error_end_mhz"] == pytest.approx(-5.0, abs=0.05)
    assert figures["relocks"] == [] and figures["losses"] >= 3
    assert 50 < figures["locked_after_loss_pct"] < 95


def test_band_margins_known_answer():
    moving = drift.MovingTable(table(-40.0), table(125.0, -100e6))
    margins = drift.band_margins(moving, -40.0, 125.0)
    assert [row["band"] for row in margins] == [8, 9, 10]
    assert [row["reserve_end_mhz"] for row in margins] == pytest.approx([-75.0, -30.0, 15.0])
    assert margins[1]["vctrl_start_v"] == pytest.approx(0.6) and margins[1]["vctrl_end_v"] is None
    assert margins[2]["vctrl_end_v"] == pytest.approx(0.6 - 55 / 350)
    assert drift.weakest_band(margins) == 8


def test_weakest_band_in_either_order():
    rows = [{"band": 8, "reserve_end_mhz": -5.0}, {"band": 10, "reserve_end_mhz": 20.0}]
    assert drift.weakest_band(rows) == 8
    assert drift.weakest_band(rows[::-1]) == 8


def test_no_band_at_the_target_fails():
    moving = drift.MovingTable(table(-40.0, 500e6), table(125.0, 500e6))
    with pytest.raises(drift.DriftError):
        drift.band_margins(moving, -40.0, 125.0)


# Moving table and loop

def test_table_moves_linearly_and_holds_its_ends():
    moving = drift.MovingTable(table(-40.0), table(125.0, -33e6))
    assert moving.frequency(9, 0.6, 42.5) == pytest.approx(4e9 - 16.5e6)
    assert moving.frequency(9, 0.2, -40.0) == pytest.approx(4e9 + SPAN / 2)
    assert moving.frequency(9, 1.0, -40.0) == pytest.approx(4e9 - SPAN / 2)
    params = dict(model.filter_values({key: 1.0 for key in model.FILTER_KEYS}), vdd=1.2,
                  icp_a={8: 300e-6}, oscillator=table(27.0)["oscillator"])
    loop = drift.DriftLoop(params, 9, 8, 0.6)
    assert loop.frequency(0.1) == pytest.approx(4e9 + SPAN / 2)
    assert loop.frequency(0.9) == pytest.approx(4e9 - SPAN / 2)


def test_table_outside_its_temperatures_fails():
    moving = drift.MovingTable(table(-40.0), table(125.0))
    with pytest.raises(drift.DriftError):
        moving.curve(9, 130.0)


@pytest.mark.parametrize("change", ["order", "band", "grid", "supply", "bench"])
def test_unmatched_tables_fail(change):
    cold, hot = table(-40.0), table(125.0)
    if change == "order":
        cold, hot = hot, cold
    elif change == "band":
        del hot["oscillator"][15]
    elif change == "grid":
        hot["oscillator"][3]["vctrl"] = [0.4, 0.7]
    elif change == "supply":
        hot["vdd"] = 1.14
    else:
        hot["bench"] = "calibrate"
    with pytest.raises(drift.DriftError):
        drift.MovingTable(cold, hot)


def test_ramp_profile():
    ramp = drift.Ramp(125.0, -40.0, 165e3)
    assert ramp.temperature(1.0) == 125.0
    ramp.begin(10e-6)
    assert ramp.end_s == pytest.approx(1.01e-3)
    assert ramp.temperature(0.51e-3) == pytest.approx(42.5)
    assert ramp.temperature(2e-3) == -40.0


# Oscillator bench runs

def bench_log(shift_ghz=0.0, dying=None, skip=None):
    lines = []
    for band in range(16):
        for end, frequency in (("lo", 4.07 + (band - 9) * 0.045), ("hi", 3.93 + (band - 9) * 0.045)):
            if (band, end) == skip:
                continue
            lines.append(f"fband_{end}_{band} = {frequency + shift_ghz:.6g}")
            lines.append(f"swing_start_{end}_{band} = 0.9")
            lines.append(f"swing_end_{end}_{band} = {0.5 if (band, end) == dying else 0.9}")
    return "\n".join(lines) + "\n"


def bench_run(folder, temperature, log):
    folder.mkdir(parents=True)
    table = {"process": "tt", "vdd": 1.2, "temperature_c": temperature, "control_v": [0.4, 0.8], "text": log}
    (folder / tuning.TABLE_FILE).write_text(json.dumps(table))
    return folder


def test_bench_run_known_answer(tmp_path):
    found = drift.read_table(bench_run(tmp_path / "hot", 125, bench_log(-0.03)))
    assert (found["process"], found["vdd"], found["temperature_c"]) == ("tt", 1.2, 125.0)
    assert found["oscillator"][9]["vctrl"] == [0.4, 0.8]
    assert found["oscillator"][9]["freq_hz"] == pytest.approx([4.04e9, 3.90e9])
    assert found["oscillator"][10]["freq_hz"][0] == pytest.approx(4.085e9)


@pytest.mark.parametrize("fault", ["no table", "cut short", "no band", "garbled", "dying", "no temperature"])
def test_missing_or_garbled_bench_run_fails(tmp_path, fault):
    folder = bench_run(tmp_path / "run", -40, bench_log(
        skip=(4, "hi") if fault == "no band" else None, dying=(7, "lo") if fault == "dying" else None))
    path = folder / tuning.TABLE_FILE
    table = json.loads(path.read_text())
    if fault == "no table":
        path.unlink()
    elif fault == "cut short":
        path.write_text(path.read_text()[:-30])
    elif fault == "garbled":
        table["text"] = table["text"].replace("fband_lo_3 = ", "fband_lo_3 = x")
        path.write_text(json.dumps(table))
    elif fault == "no temperature":
        del table["temperature_c"]
        path.write_text(json.dumps(table))
    with pytest.raises(drift.DriftError):
        drift.read_table(folder)


def test_command_fails_on_a_missing_run(tmp_path):
    cold = bench_run(tmp_path / "cold", -40, bench_log())
    with pytest.raises(SystemExit, match="drift:"):
        drift.main([str(cold), str(tmp_path / "hot"), "--out", str(tmp_path / "out")])


# Calibrate bench runs

def curves_run(folder, temperature, shift_hz=0.0):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt_cold\n.lib /kit/models/cornerMOSlv.lib mos_tt\n"
                                         f".lib /kit/models/cornerMOShv.lib mos_tt\n.temp {temperature}\n")
    grid = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    oscillator = {str(band): {"vctrl": grid, "freq_hz": [4e9 + (band - 9) * STEP + KVCO * (v - 0.6) + shift_hz
                                                         for v in grid]} for band in range(16)}
    data = {"corner": "tt_cold", "vdd": 1.2, "temperature_c": temperature, "oscillator": oscillator, "icp_a": {}}
    (folder / "calibration.json").write_text(json.dumps(data))
    return folder


def test_calibrate_run_known_answer(tmp_path):
    found = drift.read_table(curves_run(tmp_path / "cold", -40, 5e6))
    assert (found["process"], found["vdd"], found["temperature_c"], found["bench"]) == ("tt", 1.2, -40.0, "calibrate")
    assert found["oscillator"][9]["freq_hz"][0] == pytest.approx(4e9 + 105e6 + 5e6)
    moving = drift.MovingTable(found, drift.read_table(curves_run(tmp_path / "hot", 125)))
    assert moving.ends(9) == (0.3, 0.9)
    assert drift.reserves(moving, 9, -40.0) == pytest.approx((110e6, 100e6))


@pytest.mark.parametrize("fault", ["no header", "no process", "garbled", "no band", "falling grid"])
def test_missing_or_garbled_calibrate_run_fails(tmp_path, fault):
    folder = curves_run(tmp_path / "run", -40)
    data_path, header = folder / "calibration.json", folder / "header.spice"
    data = json.loads(data_path.read_text())
    if fault == "no header":
        header.unlink()
    elif fault == "no process":
        header.write_text(header.read_text().replace("mos_tt", "mos"))
    elif fault == "garbled":
        data_path.write_text(data_path.read_text()[:-20])
    elif fault == "no band":
        del data["oscillator"]["12"]
        data_path.write_text(json.dumps(data))
    else:
        data["oscillator"]["4"]["vctrl"] = data["oscillator"]["4"]["vctrl"][::-1]
        data_path.write_text(json.dumps(data))
    with pytest.raises(drift.DriftError):
        drift.read_table(folder)
