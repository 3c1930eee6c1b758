"""Bench minutes from the run folders' file times"""

import os

import pytest

from towlok import bench_times


def run(folder, start, end):
    folder.mkdir(parents=True)
    cells = folder / "cells.spice"
    cells.write_text("* cells")
    os.utime(cells, (start, start))
    log = folder / "run.log"
    log.write_text("x = 1")
    os.utime(log, (end, end))


def test_each_bench_gives_its_runs_longest_and_summed_minutes(tmp_path):
    spec = tmp_path / "spec"
    run(spec / "loop" / "tt", 1000, 1000 + 20 * 60)
    run(spec / "loop" / "ss_hot", 1000, 1000 + 24 * 60)
    run(spec / "pump" / "tt_vctrl_0.4", 1000 + 60, 1000 + 3 * 60)
    found = bench_times.spans(spec)
    assert sorted(found) == ["loop", "pump"]
    lines = bench_times.table(found).splitlines()
    loop = lines[1].split()
    assert loop[:6] == ["loop", "2", "24.0", "44.0", "0.0", "24.0"]
    pump = lines[2].split()
    assert pump[:6] == ["pump", "1", "2.0", "2.0", "1.0", "3.0"]


def test_the_latest_file_ends_a_run_in_either_order(tmp_path):
    folder = tmp_path / "spec" / "vco" / "tt"
    run(folder, 100, 400)
    post = folder / "post.log"
    post.write_text("done")
    os.utime(post, (700, 700))
    assert bench_times.run_span(folder) == (100, 700)
    os.utime(post, (200, 200))
    assert bench_times.run_span(folder) == (100, 400)


def test_a_run_without_its_start_file_fails(tmp_path):
    folder = tmp_path / "spec" / "vco" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x")
    with pytest.raises(SystemExit, match="cells.spice"):
        bench_times.spans(tmp_path / "spec")


def test_a_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="no spec folder"):
        bench_times.spans(tmp_path / "spec")
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="no bench runs"):
        bench_times.spans(tmp_path / "spec")


def test_each_fault_gives_the_span_of_its_runs(tmp_path):
    run(tmp_path / "spec" / "pump" / "tt", 0, 60)
    run(tmp_path / "faults" / "r1_tenth" / "run" / "spec" / "model" / "tt", 500, 500 + 4 * 60)
    run(tmp_path / "faults" / "r1_tenth" / "run" / "spec" / "model" / "ff_cold", 510, 500 + 5 * 60)
    assert bench_times.faults(tmp_path) == "fault r1_tenth: 2 runs in 5.0 min"
