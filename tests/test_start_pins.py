"""Start pins of the pump decks"""

import re
from pathlib import Path

import pytest

from towlok import paths, pump

ROOT = Path(__file__).resolve().parent.parent
PIN = re.compile(r"v\((x\w+)\.(\w+)\)")
INSTANCE = re.compile(r"(?m)^(x\w+) .* (\w+)$")


def pinned(text):
    """(instance, node) of every v(xINSTANCE.NODE) on the .ic lines of a deck."""
    lines = [line for line in text.splitlines() if line.lower().startswith(".ic")]
    return [match.groups() for line in lines for match in PIN.finditer(line)]


def missing(pins, cells, netlists):
    """Pins whose node is no net of the instance's cell; ngspice drops those with a bare warning."""
    lost = []
    for instance, node in pins:
        text = netlists[cells[instance]]
        if not re.search(rf"(?m)^\S+(?: \S+)*? {re.escape(node)}(?: |$)", text):
            lost.append(f"{instance}.{node}")
    return lost


def netlist(cell):
    path = ROOT / "build/netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist")
    return path.read_text()


def test_every_pin_of_the_pump_bench_is_a_net():
    deck = (ROOT / "benches/pump.sp").read_text()
    pins = pinned(deck)
    assert {node for _, node in pins} >= {"up_state", "dn_state", "q1", "q2", "q3", "q4", "first_stack2", "first_reset"}
    cells = dict(INSTANCE.findall(deck))
    assert missing(pins, cells, {cells[instance]: netlist(cells[instance]) for instance, _ in pins}) == []


def test_every_pin_of_the_model_decks_is_a_net():
    pins = pinned(pump.DETECTOR_CLEARED)
    assert sorted(node for _, node in pins) == ["dn_state", "ref_stack", "up_state"]
    assert missing(pins, {"xpfd": "pfd"}, {"pfd": netlist("pfd")}) == []


def test_a_renamed_node_is_reported():
    text = "XM1 up_latch ref vdd vdd sg13_lv_pmos w=1u l=0.13u\nXM2 dn_state fb vss vss sg13_lv_nmos w=1u l=0.13u\n"
    pins = [("xpfd", "up_state"), ("xpfd", "dn_state")]
    assert missing(pins, {"xpfd": "pfd"}, {"pfd": text}) == ["xpfd.up_state"]


def test_a_deck_without_pins_gives_none():
    assert pinned("* no pins\n.ic\nvsupply vdd 0 1.2\n") == []


def held(text):
    """(instance, node) of every inner node that a source holds in a deck."""
    return re.findall(r"(?m)^v\w+ (x\w+)\.(\w+) 0 ", text)


def test_every_pin_of_the_path_decks_is_a_net(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    cells = {"xpfd": "pfd", "xdiv8": "div8", "xdiv2": "div2"}
    netlists = {cell: netlist(cell) for cell in cells.values()}
    transient = paths.delay_deck("fb", 1.14, "path_fb_delay_low")
    pins = pinned(transient)
    assert {node for _, node in pins} >= {"up_state", "dn_state", "q1", "q2", "q3", "q4", "first_stack2"}
    assert missing(pins, cells, netlists) == []
    sources = held(paths.noise_deck("fb", 1))
    assert sorted(node for _, node in sources) == ["ci", "dn_state", "up_state"]
    assert missing(sources, cells, netlists) == []
