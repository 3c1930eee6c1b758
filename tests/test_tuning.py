"""Tuning range and overlap on band tables with known answers."""

import pytest

from towlok import tuning


def log_text(bands, swap=False):
    lines = []
    for band, (low, high) in bands.items():
        first, second = (high, low) if swap else (low, high)
        lines += [f"fband_lo_{band} = {first}", f"fband_hi_{band} = {second}"]
    return "\n".join(lines)


def even_bands(step=0.045, span=0.14, base=3.66):
    return {band: (base + band * step, base + band * step + span) for band in range(16)}


@pytest.mark.parametrize("swap", [False, True])
def test_even_bank(swap):
    fmin, fmax, overlap = tuning.range_and_overlap(tuning.band_table(log_text(even_bands(), swap)))
    assert fmin == pytest.approx(3.66)
    assert fmax == pytest.approx(3.66 + 15 * 0.045 + 0.14)
    assert overlap == pytest.approx((0.14 - 0.045) / 0.045)


def test_smallest_overlap_is_found_wherever_it_lies():
    for gap_band in (2, 13):
        bands = even_bands()
        low, high = bands[gap_band]
        bands[gap_band] = (low + 0.03, low + 0.06)
        _, _, overlap = tuning.range_and_overlap(tuning.band_table(log_text(bands)))
        # The narrow band reaches 0.015 GHz into the next one, whose centre lies 0.07 GHz above its own
        assert overlap == pytest.approx(0.015 / 0.07, rel=1e-6)


def test_gap_between_bands_is_negative():
    bands = even_bands(step=0.2, span=0.1)
    _, _, overlap = tuning.range_and_overlap(tuning.band_table(log_text(bands)))
    assert overlap == pytest.approx(-0.5)


def test_missing_or_garbled_bands_fail():
    text = log_text(even_bands())
    with pytest.raises(tuning.TuningError):
        tuning.band_table(text.replace("fband_hi_7 =", "fband_xx_7 ="))
    with pytest.raises(tuning.TuningError):
        tuning.band_table(text.replace("fband_lo_3 = 3.795", "fband_lo_3 = nan"))
    with pytest.raises(tuning.TuningError):
        tuning.band_table(text.replace("fband_lo_3 = 3.795", "fband_lo_3 = 0"))
