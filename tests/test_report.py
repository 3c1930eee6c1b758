"""Plots and table read from the spec run only"""

import json

import pytest

from towlok import report, tuning


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def summary(corner, lock_error):
    return json.dumps({"corner": corner, "standins": [], "figures": {"lock_error_ps": lock_error}})


def test_a_faults_run_is_never_taken_for_the_phase_noise_plot(tmp_path):
    # Put the fault's run where a recursive glob meets it first
    write(tmp_path / "faults/r1_tenth/run/spec/model/tt/phase_noise.png", "fault")
    write(tmp_path / "spec/model/tt/phase_noise.png", "spec")
    write(tmp_path / "spec/model/ss_hot/phase_noise.png", "ss_hot")

    plots = tmp_path / "plots"
    plots.mkdir()
    report.copy_phase_noise(tmp_path, plots)
    assert (plots / "phase_noise_tt.png").read_text() == "spec"


def test_only_a_faults_run_gives_no_phase_noise_plot(tmp_path, capsys):
    write(tmp_path / "faults/r1_tenth/run/spec/model/tt/phase_noise.png", "fault")
    plots = tmp_path / "plots"
    plots.mkdir()
    report.copy_phase_noise(tmp_path, plots)
    assert not (plots / "phase_noise_tt.png").exists()
    assert "no model bench run at tt" in capsys.readouterr().out


def test_loop_summaries_come_from_the_spec_run_in_corner_order(tmp_path):
    write(tmp_path / "faults/amplifier_swap/run/spec/loop/tt/loop_summary.json", summary("tt", 999.0))
    write(tmp_path / "spec/loop/ss_hot/loop_summary.json", summary("ss_hot", 2.0))
    write(tmp_path / "spec/loop/tt/loop_summary.json", summary("tt", 3.0))
    found = report.summaries(tmp_path)
    assert [(item["corner"], item["figures"]["lock_error_ps"]) for item in found] == [("tt", 3.0), ("ss_hot", 2.0)]


def test_a_folder_with_only_faults_runs_has_no_loop_summary(tmp_path):
    write(tmp_path / "faults/amplifier_swap/run/spec/loop/tt/loop_summary.json", summary("tt", 1.0))
    with pytest.raises(SystemExit, match="loop_summary.json"):
        report.summaries(tmp_path)


def test_a_garbled_summary_fails(tmp_path):
    write(tmp_path / "spec/loop/tt/loop_summary.json", "{not json")
    with pytest.raises(json.JSONDecodeError):
        report.summaries(tmp_path)


def test_tuning_logs_skip_the_faults_runs(tmp_path):
    write(tmp_path / "faults/div8_plain_twist/run/spec/vco/tt/run.log", "fault")
    write(tmp_path / "spec/vco/ff_cold/run.log", "ff")
    write(tmp_path / "spec/vco/tt/run.log", "tt")
    found = report.spec_runs(tmp_path, "vco", "run.log")
    assert [path.read_text() for path in found] == ["tt", "ff"]


def band_ends(low_ghz):
    lines = []
    for band in range(16):
        lines.append(f"fband_lo_{band} = {low_ghz + 0.045 * band + 0.1:.4f}")
        lines.append(f"fband_hi_{band} = {low_ghz + 0.045 * band:.4f}")
    return json.dumps({"process": "tt", "vdd": 1.2, "temperature_c": 27.0, "text": "\n".join(lines)})


def test_tuning_plot_reads_each_corners_band_table(tmp_path, capsys):
    write(tmp_path / "spec/vco/tt/band_ends.json", band_ends(3.6))
    write(tmp_path / "spec/vco/ss_hot/band_ends.json", band_ends(3.5))
    report.plot_tuning(tmp_path, tmp_path / "tuning.png")
    assert (tmp_path / "tuning.png").stat().st_size > 1000
    assert "wrote" in capsys.readouterr().out


def test_tuning_plot_fails_on_a_band_table_without_its_bands(tmp_path):
    write(tmp_path / "spec/vco/tt/band_ends.json", json.dumps({"text": "fband_lo_0 = 3.7"}))
    with pytest.raises(tuning.TuningError):
        report.plot_tuning(tmp_path, tmp_path / "tuning.png")
