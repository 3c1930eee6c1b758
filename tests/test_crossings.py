"""Reading the crossing-corner logs."""

import re
import tomllib
from pathlib import Path

import pytest

from towlok import crossings

ROOT = Path(__file__).resolve().parent.parent

LOG = """== bias_dc at ss_cold
ib_cp_ua = 49.8
vmid = 0.6012
== div8_tran at ss_cold
FAILED: see build/blocks/ss_cold/div8_tran/run.log
== div4_tran at ss_cold
ratio = 4
duty_pct = 50.1
"""


def test_block_log_known_answer():
    decks = crossings.block_results(LOG, "ss_cold")
    assert decks == {"bias_dc": {"ib_cp_ua": "49.8", "vmid": "0.6012"}, "div8_tran": None,
                     "div4_tran": {"ratio": "4", "duty_pct": "50.1"}}


def test_block_log_of_another_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.block_results(LOG, "ff_wcs")


@pytest.mark.parametrize("text", ["", "ratio = 4\n", "FAILED: see x\n== a at ss_cold\n"])
def test_empty_or_garbled_block_log_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.block_results(text, "ss_cold")


def test_deck_table_marks_a_failed_corner():
    decks = {corner: crossings.block_results(LOG.replace("ss_cold", corner), corner) for corner in crossings.CORNERS}
    decks["ff_wcs"]["div4_tran"] = None
    table = crossings.deck_table(decks, "div4_tran")
    assert "FAILED" in table and table.count("ran") == len(crossings.CORNERS) - 1
    assert "| ratio " in table and "50.1" in table


def test_report_rows_are_read_and_a_missing_spec_check_fails():
    report = {"checks": {"spec": {"status": "fail", "items": [
        {"name": "range_low", "status": "pass", "text": "3.7 GHz"},
        {"name": "static_phase_error_corners", "status": "fail", "text": "28.6 ps"}]}}}
    assert crossings.row_results(report) == [("range_low", "pass", "3.7 GHz"),
                                            ("static_phase_error_corners", "fail", "28.6 ps")]
    for broken in ({"checks": {}}, {"checks": {"spec": {"items": []}}}, {"checks": {"spec": {"items": [{"text": "x"}]}}}):
        with pytest.raises(crossings.CrossingError):
            crossings.row_results(broken)


def test_run_figures_lists_runs_without_a_value(tmp_path):
    for run, text in (("ss_cold_vctrl_0.4", "static_phase_error_ps = 19.76\n"),
                      ("ss_cold_vctrl_0.6", "static_phase_error_ps = \nError: Transient op failed\n"),
                      ("ff_wcs_vctrl_0.8", "static_phase_error_ps = 10.37\n")):
        (tmp_path / "pump" / run).mkdir(parents=True)
        (tmp_path / "pump" / run / "run.log").write_text(text)
    (tmp_path / "vco" / "ss_bcs").mkdir(parents=True)
    (tmp_path / "vco" / "ss_bcs" / "post.log").write_text("fmin_ghz = 3.755\n")
    (tmp_path / "vco" / "sf_wcs").mkdir(parents=True)
    (tmp_path / "vco" / "sf_wcs" / "command.log").write_text("vco sf_wcs: 32 starts\nfmin_ghz = 3.612\n")
    found = crossings.run_figures(tmp_path, {"spe": "pump.static_phase_error_ps", "low": "vco.fmin_ghz"})
    assert found == {"spe": {"ff_wcs_vctrl_0.8": "10.37", "ss_cold_vctrl_0.4": "19.76", "ss_cold_vctrl_0.6": "no value"},
                     "low": {"sf_wcs": "3.612", "ss_bcs": "3.755"}}
    with pytest.raises(crossings.CrossingError):
        crossings.run_figures(tmp_path, {"join": "div8_states.join_cycles"})


def test_every_reader_of_the_crossings_knows_the_same_corners():
    limits = tomllib.loads((ROOT / "crossings/crossings.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    print(f"crossing corners: {', '.join(corners)}")
    assert list(crossings.CORNERS) == list(corners)

    # Check the Makefile's list
    found = re.search(r"(?m)^CROSSING_CORNERS := (.*)$", (ROOT / "Makefile").read_text())
    assert found is not None and found.group(1).split() == list(corners)

    # Check the block runner's models, temperature and supply
    runner = (ROOT / "benches/blocks/run").read_text()
    for name, corner in corners.items():
        case = re.search(rf"(?m)^  {name}\) +set -- mos_(\w+) res_(\w+) cap_(\w+) (\S+) (\S+) ", runner)
        assert case is not None, f"benches/blocks/run has no case for {name}"
        process, res, cap, temp, vdd = case.groups()
        assert (process, res, cap) == (corner["process"], corner["res"], corner["cap"])
        assert (float(temp), float(vdd)) == (corner["temp"], corner["vdd"])
