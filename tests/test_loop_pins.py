"""Start pins of the loop's decks"""

import re
from pathlib import Path

import pytest

from towlok import loop_runs

ROOT = Path(__file__).resolve().parent.parent
PIN = re.compile(r"v\(([\w.]+)\)=")
INSTANCE = re.compile(r"(?m)^(x\w+) (?:.*\n\+ )*.* (\w+)$")
START = {"vcp": 0.6, "zero": 0.6, "vctrl": 0.6}
DETECTOR = {"up_state", "dn_state", "ref_stack"}
DIV8 = {"q1", "q2", "q3", "q4", "first_reset", "first_stack1", "first_stack2", "second_stack2", "third_stack2",
        "fourth_stack2"}
DIV4 = {"q1", "q2"}


class Captured(Exception):
    pass


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")


def netlist(cell):
    path = ROOT / "build/netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist")
    return path.read_text()


def pinned(deck):
    """Every node held by an .ic line, as a dotted path."""
    lines = [line for line in deck.splitlines() if line.lower().startswith(".ic")]
    return [node for line in lines for node in PIN.findall(line)]


def cell_nets(cell):
    """Every net named in a cell's netlist, instance names and models left out."""
    nets = set()
    for line in netlist(cell).splitlines():
        words = line.split()
        if words and words[0].lower().startswith(("xm", "xc", "xr")):
            nets.update(words[1:5])
    return nets


def lost_pins(deck, top_instances):
    """Pins of leaf cells whose node is no net of that cell; ngspice drops such a pin with a bare warning."""
    instances = dict(INSTANCE.findall(deck))
    lost = []
    for node in pinned(deck):
        parts = node.split(".")
        if len(parts) == 1:
            continue
        if parts[0] == "xtop":
            parts = parts[1:]
            cells = top_instances
        else:
            cells = instances
        if len(parts) != 2:
            continue
        instance, net = parts
        if instance not in cells or net not in cell_nets(cells[instance]):
            lost.append(node)
    return lost


def analog_instances():
    return dict(INSTANCE.findall((ROOT / "spice/towlok_analog.spice").read_text()))


def leaf_pins(deck, prefix=""):
    """{instance: nodes} of the pins below prefix."""
    found = {}
    for node in pinned(deck):
        if node.startswith(prefix) and node.count(".") == prefix.count(".") + 1:
            instance, net = node[len(prefix):].split(".")
            found.setdefault(instance, set()).add(net)
    return found


def test_the_whole_loop_starts_with_every_leakage_node_pinned():
    print("whole-loop deck")
    deck = loop_runs.loop_deck("loop", "* header", 8, START, 1e-9, 46e-9)
    pins = leaf_pins(deck, "xtop.")
    assert pins["xpfd"] == DETECTOR
    assert pins["xdiv8"] == DIV8
    assert pins["xdiv4"] == DIV4
    assert lost_pins(deck, analog_instances()) == []


def test_the_settling_deck_starts_the_detector_cleared_and_div4_at_zero():
    print("settling deck")
    deck = loop_runs.settling_deck("settling", "* header", START, "xmodel vctrl fb 0 loop_model", 1e-9, 100e-9)
    pins = leaf_pins(deck)
    assert pins["xpfd"] == DETECTOR
    assert pins["xdiv4"] == DIV4
    assert lost_pins(deck, {}) == []


def test_the_pulse_deck_starts_the_detector_cleared_and_div4_at_zero(monkeypatch):
    print("first-pulse deck")
    decks = []

    def capture(name, deck, where=None):
        decks.append(deck)
        raise Captured

    monkeypatch.setattr(loop_runs.spice, "launch_transient", capture)
    with pytest.raises(Captured):
        loop_runs.first_pulses("* header", 0.6, 60e-12, 0.7e-9)
    pins = leaf_pins(decks[0])
    assert pins["xpfd"] == DETECTOR
    assert pins["xdiv4"] == DIV4
    assert lost_pins(decks[0], {}) == []


def test_a_renamed_node_is_reported(monkeypatch):
    print("renamed detector node")
    monkeypatch.setitem(loop_runs.START_PINS, "pfd", ("up_state", "dn_latch"))
    deck = loop_runs.settling_deck("settling", "* header", START, "xmodel vctrl fb 0 loop_model", 1e-9, 100e-9)
    assert lost_pins(deck, {}) == ["xpfd.dn_latch"]


def test_a_pin_on_an_unknown_instance_is_reported():
    print("pin on an instance the deck does not hold")
    deck = "xpfd ref fb en up upb dn dnb vdd 0 pfd\n.ic v(xdiv9.q1)=0 v(xpfd.up_state)=0\n"
    assert lost_pins(deck, {}) == ["xdiv9.q1"]
