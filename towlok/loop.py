"""Loop gain of the charge-pump PLL."""

import numpy as np

REFERENCE_HZ = 250e6
DIVIDE = 16


def filter_impedance(s, r1, c1, c2):
    """Impedance at the pump output: C2 in parallel with R1 in series with C1."""
    return 1.0 / (s * c2 + 1.0 / (r1 + 1.0 / (s * c1)))


def open_loop(frequency_hz, icp, kvco_hz_per_v, r1, c1, c2, r3=0.0, c3=0.0,
              divide=DIVIDE, reference_hz=REFERENCE_HZ, sampling_delay=True):
    """Open-loop gain at the detector, with the R3-C3 pole and the half-period sampling delay."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    # R3 and C3 load the pump node: add their branch to the admittance
    admittance = 1.0 / filter_impedance(s, r1, c1, c2)
    if c3 > 0:
        admittance = admittance + 1.0 / (r3 + 1.0 / (s * c3))
    pole = 1.0 / (1.0 + s * r3 * c3)
    gain = icp / admittance * pole * kvco_hz_per_v / (divide * s)
    if sampling_delay:
        gain = gain * np.exp(-s / (2.0 * reference_hz))
    return gain


def closed_loop(frequency_hz, **loop):
    """Jitter transfer from the reference to the output, normalised to 1 at low frequency."""
    gain = open_loop(frequency_hz, **loop)
    return gain / (1.0 + gain)


def bandwidth_and_peaking(**loop):
    """The -3 dB frequency of the jitter transfer (Hz) and its peaking (dB)."""
    frequency = np.logspace(4, 9, 20001)
    magnitude_db = 20 * np.log10(np.abs(closed_loop(frequency, **loop)))
    peaking = max(0.0, float(magnitude_db.max()))
    below = np.nonzero(magnitude_db < -3.0103)[0]
    if len(below) == 0:
        raise ValueError("the jitter transfer never falls 3 dB below its low-frequency value")
    first = below[0]
    if first == 0:
        raise ValueError("the jitter transfer is already 3 dB down at the lowest frequency")
    # Interpolate the crossing in log frequency
    f0, f1 = np.log10(frequency[first - 1]), np.log10(frequency[first])
    m0, m1 = magnitude_db[first - 1], magnitude_db[first]
    crossing = f0 + (-3.0103 - m0) * (f1 - f0) / (m1 - m0)
    return 10 ** crossing, peaking
