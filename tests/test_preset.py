"""Preset search and step placement with known answers."""

import pytest

from towlok import preset


@pytest.mark.parametrize("swap", [False, True])
def test_line_crossing_of_a_falling_curve_in_either_order(swap):
    points = [(0.5, 4.012e9), (0.7, 3.9413e9)]
    if swap:
        points.reverse()
    vctrl, slope = preset.line_crossing(*points)
    assert slope == pytest.approx(-353.5e6, rel=1e-6)
    assert vctrl == pytest.approx(0.5 + 12e6 / 353.5e6, abs=1e-9)


def test_line_crossing_of_a_rising_curve_and_another_target():
    vctrl, slope = preset.line_crossing((0.4, 3.9e9), (0.6, 4.1e9), target=4.05e9)
    assert slope == pytest.approx(1e9)
    assert vctrl == pytest.approx(0.55)


def test_line_crossing_refuses_degenerate_points():
    with pytest.raises(preset.PresetError):
        preset.line_crossing((0.6, 4.0e9), (0.6, 4.1e9))
    with pytest.raises(preset.PresetError):
        preset.line_crossing((0.5, 4.0e9), (0.7, 4.0e9))


@pytest.mark.parametrize("frequency, band", [
    (3.80e9, 12),    # far below: four bands up at most
    (3.91e9, 10),    # two band steps below
    (3.99e9, 9),     # close below: one band up
    (4.01e9, 7),     # close above: one band down
    (4.09e9, 6),     # two band steps above
    (4.30e9, 4),     # far above: four bands down at most
])
def test_next_band_moves_toward_the_target(frequency, band):
    assert preset.next_band(8, frequency) == band


def test_next_band_stays_inside_the_bank():
    assert preset.next_band(14, 3.7e9) == 15
    assert preset.next_band(1, 4.3e9) == 0


def test_reference_delay_puts_the_reference_the_step_ahead():
    delay = preset.reference_delay(21.3e-9, 0.15e-9, 0.2e-9, 4e-9)
    assert delay == pytest.approx(0.95e-9, abs=1e-15)
    # The fifth reference edge reaches the detector exactly 200 ps before the feedback edge
    assert delay + 0.15e-9 + 5 * 4e-9 == pytest.approx(21.3e-9 - 0.2e-9, abs=1e-15)


def test_reference_delay_wraps_into_one_period():
    delay = preset.reference_delay(20.1e-9, 0.15e-9, 0.2e-9, 4e-9)
    assert 0 <= delay < 4e-9
    assert delay == pytest.approx(3.75e-9, abs=1e-15)


def test_reference_delay_refuses_a_path_outside_one_period():
    with pytest.raises(preset.PresetError):
        preset.reference_delay(21.3e-9, 4.2e-9, 0.2e-9, 4e-9)
    with pytest.raises(preset.PresetError):
        preset.reference_delay(21.3e-9, -0.1e-9, 0.2e-9, 4e-9)
