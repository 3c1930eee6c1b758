"""The pump-alone deck's own arithmetic, on an ideal pump with known answers."""

import math
import re

import pytest

from standin_decks import DeckError, run_deck

BIAS_LINE = re.compile(r"(?m)^\.include \$ROOT/build/netlist/bias\.spice\n")


def without_bias_netlist(body):
    """The bias cell's netlist is swapped for the stand-in, which the header already holds."""
    body, found = BIAS_LINE.subn("", body)
    if found != 1:
        pytest.fail("the deck no longer reads the bias cell's netlist in one line")
    return body


def run_alone(folder, **parameters):
    return run_deck(folder, "pump_alone.sp", without_bias_netlist, **parameters)


# A leak into vcp must be met by a longer down pulse, so fb settles late by leak x 4 ns / current
@pytest.mark.parametrize("leak", [1.5e-6, -0.75e-6])
def test_a_known_leak(tmp_path, leak):
    figures = run_alone(tmp_path, pump_leak=leak)
    expected = leak * 4e-9 / 300e-6 * 1e12
    assert figures["static_phase_error_signed_ps"] == pytest.approx(expected, abs=0.5)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(expected), abs=0.5)
    assert figures["charge_slope_signed_ua"] == pytest.approx(-300, rel=0.02)


def test_the_slope_follows_the_current(tmp_path):
    figures = run_alone(tmp_path, pump_current=150e-6, pump_leak=0.75e-6)
    assert figures["charge_slope_signed_ua"] == pytest.approx(-150, rel=0.02)
    assert figures["static_phase_error_signed_ps"] == pytest.approx(20, abs=0.5)


def test_a_dead_pump_gives_no_number(tmp_path):
    try:
        figures = run_alone(tmp_path, pump_current=0.0)
    except DeckError:
        return
    assert not math.isfinite(figures.get("static_phase_error_ps", math.nan))


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(DeckError):
        run_alone(tmp_path, pump_current="{undefined_parameter}")
