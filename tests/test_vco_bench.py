"""Decks and figures of the oscillator tuning bench"""

import importlib.util
from pathlib import Path

import pytest

from towlok import spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def bench():
    found = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches/vco.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def printed(bands, skip=None):
    lines = []
    for band in bands:
        for end in ("lo", "hi"):
            for kind, value in (("fband", 3.5 + band * 0.07 + (0.1 if end == "lo" else 0)),
                                ("swing_start", 0.9), ("swing_end", 0.89)):
                if f"{kind}_{end}_{band}" != skip:
                    lines.append(f"{kind}_{end}_{band} = {value:.6g}")
    return "ngspice notes\n" + "\n".join(lines) + "\nTotal elapsed time (seconds) = 3\n"


def test_groups_hold_every_start_once(bench):
    starts = [start for group in bench.GROUPS for start in group]
    assert sorted(starts) == sorted((band, end) for band in range(16) for end in ("lo", "hi"))
    assert [len(group) for group in bench.GROUPS] == [11, 11, 10]


def test_group_deck_starts_each_band_and_end_from_rest(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    deck = bench.group_deck([(6, "lo"), (6, "hi"), (7, "lo"), (7, "hi")])
    assert deck.count("tran 5.000e-12 2.8500e-08 0 5.000e-12") == 4
    assert deck.count("destroy all") == 4
    assert "alter vband3 dc = 0\nalter vband2 dc = 1.14\nalter vband1 dc = 1.14\nalter vband0 dc = 0" in deck
    assert "alter vband3 dc = 0\nalter vband2 dc = 1.14\nalter vband1 dc = 1.14\nalter vband0 dc = 1.14" in deck
    assert deck.index("alter vctrl dc = 0.4") < deck.index("echo fband_lo_6") < deck.index("alter vctrl dc = 0.8")
    assert "meas tran c21 when vd=0 rise=21 td=2.200e-08" in deck
    assert deck.rstrip().endswith(".end")


def test_figures_in_order_and_a_missing_one_fails(bench):
    starts = [(3, "lo"), (3, "hi"), (4, "lo"), (4, "hi")]
    lines = bench.figures(printed(range(3, 5)), starts)
    assert lines[0] == "fband_lo_3 = 3.81" and lines[3] == "fband_hi_3 = 3.71" and len(lines) == 12
    assert bench.figures(printed(range(3, 5)), starts[::-1])[0] == "fband_hi_4 = 3.78"
    with pytest.raises(spice.SimulationError, match="swing_end_hi_4"):
        bench.figures(printed(range(3, 5), skip="swing_end_hi_4"), starts)


def test_nearest_band_takes_the_centre_and_the_lower_band_on_a_tie(bench):
    assert bench.nearest_band({0: (3.7, 3.9), 1: (3.9, 4.05), 2: (4.1, 4.3)}) == 1
    assert bench.nearest_band({2: (4.1, 4.3), 1: (3.9, 4.05), 0: (3.7, 3.9)}) == 1
    assert bench.nearest_band({5: (4.0, 4.5), 4: (3.5, 4.0)}) == 4
