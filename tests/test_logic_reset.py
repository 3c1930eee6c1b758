"""Reset test of the logic: its report parser and its runs in Icarus"""

import shutil
import subprocess

import pytest

from towlok import logic_reset

ROOT = logic_reset.ROOT


def report(counts, mode="dead", declared=None):
    lines = [f"check step_{i} unknown {count}" for i, count in enumerate(counts)]
    lines.append(f"done fb={mode} checks {len(counts) if declared is None else declared}")
    lines.append("benches/logic/reset_test.sv:93: $finish called at 6800160 (1ps)")
    return "\n".join(lines) + "\n"


def test_sums_unknown_bits_over_checks():
    assert logic_reset.unknown_bits(report([2, 0, 5]), "dead") == 7
    assert logic_reset.unknown_bits(report([0, 0, 0], "running"), "running") == 0


@pytest.mark.parametrize("text", [
    "",
    "check in_reset unknown 3\n",
    report([1, 2], declared=3),
    report([]),
    report([1]).replace("unknown 1", "unknown x"),
    report([1]) + "VCD warning: something\n",
])
def test_refuses_a_broken_report(text):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.unknown_bits(text, "dead")


def test_refuses_the_other_fb_case():
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.unknown_bits(report([0]), "running")


def test_logic_leaves_no_output_unknown(tmp_path):
    assert logic_reset.run(tmp_path) == 0


def test_catches_a_flop_without_reset(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests/cases/logic_unreset_band.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    # band and register 4 carry 4 unknown bits each in every check under reset, in both fb cases
    assert logic_reset.run(tmp_path / "run", include=tmp_path / "rtl", root=tmp_path) >= 16


def test_compile_failure_raises(tmp_path):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.run(tmp_path, include=tmp_path)
