"""ngspice raw files: a real one written by ngspice, and broken ones."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from towlok import raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_rc_step_follows_its_time_constant(rc_raw):
    vectors = raw.transient(rc_raw)
    time, out = vectors["time"], vectors["v(out)"]
    expected = 1 - np.exp(-(time - 1e-9).clip(0) / 1e-9)
    assert np.max(np.abs(out[time > 1.2e-9] - expected[time > 1.2e-9])) < 0.01
    assert vectors["v(in)"][-1] == pytest.approx(1.0)


def test_cut_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "none.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(empty)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: x\nNo. Variables: 2\nVariables:\n\t0\ttime\n")
    with pytest.raises(raw.RawError):
        raw.read(garbled)
