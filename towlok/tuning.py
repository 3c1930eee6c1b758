"""Tuning range, band overlap and swing from the oscillator bench's log"""

import os
import re
import sys
from pathlib import Path

import numpy as np

BANDS = 16

# Smallest differential input (V peak to peak, against GHz) that div2 still divides, from
# div2_sens.sp at 3.5, 4.0 and 4.5 GHz with finer amplitude steps: the worst of tt, ss_hot,
# ff_cold and ss_cold, which is ff_cold at every frequency (80, 60 and 35 mV a side; 10 mV
# less failed). The oscillator must give twice that, held flat outside 3.5 to 4.5 GHz.
DIV2_SENSITIVITY_VPP = {3.5: 0.32, 4.0: 0.24, 4.5: 0.14}
SENSITIVITY_MARGIN = 2

# A band whose swing falls by more than this over its count is a decaying ring, not an oscillator
SHRINK_LIMIT = 0.03
ENDS = ("lo", "hi")

# The oscillator bench leaves its corner and printed band figures here for the drift case
TABLE_FILE = "band_ends.json"


class TuningError(ValueError):
    pass


def ends_table(text, bands=BANDS):
    """{band: (frequency at vctrl 0.4 V, frequency at vctrl 0.8 V)} in GHz, from fband_lo_K and fband_hi_K."""
    found = {}
    for end, band, value in re.findall(r"(?m)^\s*fband_(lo|hi)_(\d+)\s*=\s*(\S+)", text):
        try:
            found[(end, int(band))] = float(value)
        except ValueError:
            raise TuningError(f"fband_{end}_{band} is not a number: {value}") from None
    table = {}
    for band in range(bands):
        if ("lo", band) not in found or ("hi", band) not in found:
            raise TuningError(f"band {band} lacks its frequencies")
        pair = tuple(found[(end, band)] for end in ENDS)
        if not all(0 < f < 100 for f in pair):
            raise TuningError(f"band {band}: {pair} GHz is no oscillation")
        table[band] = pair
    return table


def band_table(text, bands=BANDS):
    """{band: (lowest, highest) frequency in GHz} from the lines fband_lo_K and fband_hi_K."""
    return {band: tuple(sorted(pair)) for band, pair in ends_table(text, bands).items()}


def swings(text, bands=BANDS):
    """{band: {end: (swing at the start, swing at the end of the count)}} in V differential peak to peak."""
    found = {}
    for moment, end, band, value in re.findall(r"(?m)^\s*swing_(start|end)_(lo|hi)_(\d+)\s*=\s*(\S+)", text):
        try:
            found[(moment, end, int(band))] = float(value)
        except ValueError:
            raise TuningError(f"swing_{moment}_{end}_{band} is not a number: {value}") from None
    table = {}
    for band in range(bands):
        table[band] = {}
        for end in ENDS:
            if ("start", end, band) not in found or ("end", end, band) not in found:
                raise TuningError(f"band {band} lacks its swing at the {end} end")
            pair = found[("start", end, band)], found[("end", end, band)]
            if not all(0 <= swing < 10 for swing in pair):
                raise TuningError(f"band {band}: swing {pair} V is no measurement")
            table[band][end] = pair
    return table


def swing_floor(frequency_ghz, sensitivity=DIV2_SENSITIVITY_VPP, margin=SENSITIVITY_MARGIN):
    """The smallest differential swing (V peak to peak) that the oscillator must give at a frequency."""
    points = sorted(sensitivity)
    return margin * float(np.interp(frequency_ghz, points, [sensitivity[point] for point in points]))


def failing_bands(swing_table, frequency_table, shrink=SHRINK_LIMIT, floor=swing_floor):
    """One line for each band end whose swing falls during the count or sits below div2's floor."""
    failures = []
    for band in sorted(swing_table):
        for end, frequency in zip(ENDS, frequency_table[band]):
            start, stop = swing_table[band][end]
            if stop < (1 - shrink) * start:
                failures.append(f"band {band} at the {end} end is dying out: {start:.3f} V to {stop:.3f} V")
            least = floor(frequency)
            if min(start, stop) < least:
                failures.append(f"band {band} at the {end} end swings {min(start, stop):.3f} V at {frequency:.3f} GHz, "
                                f"below {least:.3f} V for div2")
    return failures


def range_and_overlap(table):
    """Lowest and highest frequency, and the smallest overlap of adjacent bands in steps between centres."""
    bands = sorted(table)
    overlaps = []
    for band, upper in zip(bands[:-1], bands[1:]):
        (low_a, high_a), (low_b, high_b) = table[band], table[upper]
        step = abs((low_b + high_b) - (low_a + high_a)) / 2
        if step == 0:
            raise TuningError(f"bands {band} and {upper} have the same centre")
        overlaps.append((min(high_a, high_b) - max(low_a, low_b)) / step)
    return min(low for low, _ in table.values()), max(high for _, high in table.values()), min(overlaps)


def main():
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = log.read_text()
    failures = failing_bands(swings(text), ends_table(text))
    if failures:
        raise SystemExit("the oscillator does not hold every band:\n" + "\n".join(failures))
    fmin, fmax, overlap = range_and_overlap(band_table(text))
    print(f"fmin_ghz = {fmin:.6g}")
    print(f"fmax_ghz = {fmax:.6g}")
    print(f"overlap_steps = {overlap:.6g}")


if __name__ == "__main__":
    main()
