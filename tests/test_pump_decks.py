"""The pump decks' own arithmetic, on an ideal pump with known answers."""

import math

import pytest

from standin_decks import DeckError, run_deck


@pytest.mark.parametrize("leak", [1.5e-6, -1.5e-6])
def test_static_phase_error_of_a_known_leak(tmp_path, leak):
    figures = run_deck(tmp_path, "pump.sp", pump_leak=leak)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(leak) * 4e-9 / 300e-6 * 1e12, abs=1.0)
    assert figures["charge_slope_ua"] == pytest.approx(300, rel=0.02)
    # A later fb lengthens the detector's up pulse, which drives the pump's down
    assert figures["charge_slope_signed_ua"] == pytest.approx(-300, rel=0.02)


def test_static_phase_error_scales_with_the_leak(tmp_path):
    small = run_deck(tmp_path, "pump.sp", pump_leak=0.5e-6)["static_phase_error_ps"]
    large = run_deck(tmp_path, "pump.sp", pump_leak=1.5e-6)["static_phase_error_ps"]
    assert large == pytest.approx(3 * small, rel=0.1)


def test_a_dead_pump_gives_no_number(tmp_path):
    try:
        figures = run_deck(tmp_path, "pump.sp", pump_current=0.0)
    except DeckError:
        return
    value = figures.get("static_phase_error_ps", math.nan)
    assert not math.isfinite(value)


@pytest.mark.parametrize("deck", ["pump.sp", "pump_match.sp"])
def test_an_ngspice_error_fails(tmp_path, deck):
    with pytest.raises(DeckError):
        run_deck(tmp_path, deck, pump_current="{undefined_parameter}")


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_current_mismatch_of_a_known_pump(tmp_path, scale):
    figures = run_deck(tmp_path, "pump_match.sp", pump_up_scale=scale)
    assert figures["current_mismatch_pct"] == pytest.approx(abs(scale - 1) / ((scale + 1) / 2) * 100, rel=0.01)
    assert figures["down_current_ua"] == pytest.approx(300, rel=1e-3)
