"""Tuning range and overlap on band tables with known answers."""

import pytest

from towlok import tuning


def log_text(bands, swap=False, swing=None):
    swing = swing or {}
    lines = []
    for band, (low, high) in bands.items():
        first, second = (high, low) if swap else (low, high)
        lines += [f"fband_lo_{band} = {first}", f"fband_hi_{band} = {second}"]
        for end in ("lo", "hi"):
            start, stop = swing.get((band, end), (1.1, 1.1))
            lines += [f"swing_start_{end}_{band} = {start}", f"swing_end_{end}_{band} = {stop}"]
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


# Swing of each band over its count

def failures(text):
    return tuning.failing_bands(tuning.swings(text), tuning.ends_table(text))


def test_steady_bands_pass():
    assert failures(log_text(even_bands())) == []


@pytest.mark.parametrize("band, end", [(2, "lo"), (2, "hi"), (13, "lo"), (13, "hi")])
def test_a_decaying_band_fails_at_either_end(band, end):
    # A ring with a loop gain of 0.9 loses about 40 % of its swing over a 5 ns count
    text = log_text(even_bands(), swing={(band, end): (1.2, 0.7)})
    found = failures(text)
    assert len(found) == 1
    assert f"band {band} at the {end} end is dying out" in found[0]


def test_shrink_limit_separates_a_slow_decay_from_a_steady_band():
    within = log_text(even_bands(), swing={(5, "lo"): (1.0, 0.975)})
    beyond = log_text(even_bands(), swing={(5, "lo"): (1.0, 0.96)})
    assert failures(within) == []
    assert len(failures(beyond)) == 1


def test_a_growing_band_is_not_dying():
    text = log_text(even_bands(), swing={(7, "hi"): (0.9, 1.1)})
    assert failures(text) == []


@pytest.mark.parametrize("lo, hi", [((0.3, 0.3), (1.1, 1.1)), ((1.1, 1.1), (0.3, 0.3))])
def test_a_steady_band_below_the_divider_floor_fails(lo, hi):
    text = log_text(even_bands(), swing={(0, "lo"): lo, (0, "hi"): hi})
    found = failures(text)
    assert len(found) == 1
    assert "for div2" in found[0]
    assert "0.300 V" in found[0]


def test_floor_follows_the_dividers_sensitivity_with_frequency():
    assert tuning.swing_floor(3.5) == pytest.approx(0.64)
    assert tuning.swing_floor(4.0) == pytest.approx(0.48)
    assert tuning.swing_floor(4.25) == pytest.approx(0.38)
    assert tuning.swing_floor(3.2) == pytest.approx(0.64)
    assert tuning.swing_floor(4.8) == pytest.approx(0.28)


@pytest.mark.parametrize("slow_end", ["lo", "hi"])
def test_the_same_swing_fails_only_at_the_slower_end(slow_end):
    # 0.55 V is below the floor at 3.6 GHz (0.608 V) and above it at 4.4 GHz (0.32 V)
    fast_end = "hi" if slow_end == "lo" else "lo"
    text = log_text({band: (3.6, 4.4) for band in range(16)}, swap=slow_end == "hi",
                    swing={(6, "lo"): (0.55, 0.55), (6, "hi"): (0.55, 0.55)})
    found = failures(text)
    assert len(found) == 1
    assert f"band 6 at the {slow_end} end swings 0.550 V at 3.600 GHz" in found[0]
    assert f"{fast_end} end" not in found[0]


def test_missing_or_garbled_swings_fail():
    text = log_text(even_bands())
    with pytest.raises(tuning.TuningError):
        tuning.swings(text.replace("swing_end_hi_4 =", "swing_xxx_hi_4 ="))
    with pytest.raises(tuning.TuningError):
        tuning.swings(text.replace("swing_start_lo_11 = 1.1", "swing_start_lo_11 = garbled"))
    with pytest.raises(tuning.TuningError):
        tuning.swings(text.replace("swing_start_lo_11 = 1.1", "swing_start_lo_11 = -1"))


def test_main_stops_on_a_dying_band(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(even_bands(), swing={(3, "hi"): (0.8, 0.6)}))
    monkeypatch.setattr("sys.argv", ["tuning", str(log)])
    with pytest.raises(SystemExit) as stop:
        tuning.main()
    assert "band 3 at the hi end is dying out" in str(stop.value.code)
    assert "fmin_ghz" not in capsys.readouterr().out


def test_main_prints_the_rows_of_a_healthy_bank(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(even_bands()))
    monkeypatch.setattr("sys.argv", ["tuning", str(log)])
    tuning.main()
    assert "fmin_ghz = 3.66" in capsys.readouterr().out
