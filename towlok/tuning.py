"""Tuning range and band overlap from the oscillator bench's log"""

import os
import re
import sys
from pathlib import Path

BANDS = 16


class TuningError(ValueError):
    pass


def band_table(text, bands=BANDS):
    """{band: (lowest, highest) frequency in GHz} from the lines fband_lo_K and fband_hi_K."""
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
        pair = sorted((found[("lo", band)], found[("hi", band)]))
        if not all(0 < f < 100 for f in pair):
            raise TuningError(f"band {band}: {pair} GHz is no oscillation")
        table[band] = tuple(pair)
    return table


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
    fmin, fmax, overlap = range_and_overlap(band_table(log.read_text()))
    print(f"fmin_ghz = {fmin:.6g}")
    print(f"fmax_ghz = {fmax:.6g}")
    print(f"overlap_steps = {overlap:.6g}")


if __name__ == "__main__":
    main()
