"""Loop gain of the pump's error amplifier"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

POINT = re.compile(r"(?m)^\s*loop_point\s+(.*)$")
COUNT = re.compile(r"(?m)^\s*cp_loopgain:\s+(\S+)\s+frequencies\s*$")


class LoopGainError(ValueError):
    pass


def points(text):
    """Frequencies and the impedances (zvv, zrv, zvr, zrr) from the bench's loop_point lines.

    zrv is the voltage at rep for a unit current into vpg, zvr the voltage at vpg for a unit
    current into rep."""
    rows = []
    for line in POINT.findall(text):
        words = line.split()
        if len(words) != 9:
            raise LoopGainError(f"loop_point line with {len(words)} numbers, 9 expected: {line[:80]}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoopGainError(f"unreadable loop_point line: {line[:80]}") from None
    if len(rows) < 2:
        raise LoopGainError(f"{len(rows)} loop_point lines, at least 2 needed")

    # Check the count that the bench printed after its last point
    counts = COUNT.findall(text)
    if len(counts) != 1:
        raise LoopGainError("the bench's frequency count is missing or printed twice")
    try:
        expected = int(float(counts[0]))
    except ValueError:
        raise LoopGainError(f"unreadable frequency count {counts[0]!r}") from None
    if expected != len(rows):
        raise LoopGainError(f"{len(rows)} loop_point lines, the bench printed {expected}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopGainError("a loop_point line holds nan or inf")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequencies must be positive and rise strictly")
    impedances = [data[:, column] + 1j * data[:, column + 1] for column in (1, 3, 5, 7)]
    return frequency, impedances


def loop_gain(zvv, zrv, zvr, zrr):
    """Return ratio of the two-node loop from its transfer impedances, positive for negative feedback.

    With Y the admittance matrix of the nodes vpg and rep (every other node eliminated), the loop's
    determinant is yvv yrr (1 + T), so T = -yvr yrv / (yvv yrr) = -zvr zrv / (zvv zrr).

    XCC and XRZ couple the two nodes both ways, and this T counts that path in the loop. A break in
    one wire (at the amplifier's inputs or at its output) puts that path on one side of the break.
    Against the damping of the closed loop's step response at six points over five corners, this T
    read at most 5 degrees too much margin, and up to 22 too little at the slow corners. The breaks
    read up to 45 degrees too much at tt and ff_cold."""
    zvv, zrv, zvr, zrr = (np.asarray(value, dtype=complex) for value in (zvv, zrv, zvr, zrr))
    if np.any(zvv == 0) or np.any(zrr == 0):
        raise LoopGainError("a driving-point impedance is zero")
    if np.all(zrv == 0) or np.all(zvr == 0):
        raise LoopGainError("no transfer between vpg and rep: a probed net is missing from the pump")
    return -zvr * zrv / (zvv * zrr)


def _crossing(frequency, values, index, level):
    """Log frequency where values passes level between points index and index + 1, and the fraction."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
    return 10 ** (low + fraction * (high - low)), fraction


def margins(frequency, gain):
    """Phase margin, unity-gain frequency, DC gain and gain margin of a loop gain.

    Every unity crossing is judged and the one with the least phase margin is kept. A loop that stays
    below unity over the whole sweep has no crossing, so its phase margin and unity-gain frequency are
    None while its DC gain is still read. The gain margin is None where the phase never reaches -180
    degrees with the gain below unity."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 2:
        raise LoopGainError("frequency and gain differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopGainError("the loop gain holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("frequencies must be positive and rise strictly")
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))

    # Start the phase from the lowest frequency, where negative feedback reads near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise LoopGainError(f"the loop gain's phase at {frequency[0]:g} Hz is {phase[0]:.1f} degrees: "
                            "positive feedback")
    if abs(magnitude_db[1] - magnitude_db[0]) > 0.1:
        step = magnitude_db[1] - magnitude_db[0]
        raise LoopGainError(f"the loop gain moves {step:.2f} dB between the two lowest frequencies, "
                            "so the sweep starts above its first pole")

    # Keep the DC gain of a loop that never reaches unity
    # A loop that starts below unity and rises through it later has crossings whose margin means
    # nothing, so it fails like any other unreadable sweep.
    if magnitude_db[0] <= 0:
        if np.any(magnitude_db > 0):
            rise = frequency[np.argmax(magnitude_db > 0)]
            raise LoopGainError(f"the loop gain is {magnitude_db[0]:.2f} dB at {frequency[0]:g} Hz and "
                                f"rises above unity at {rise:g} Hz: its margin cannot be read")
        phase_margin, unity_hz, crossings = None, None, []
    else:
        if magnitude_db[-1] >= 0:
            raise LoopGainError(f"the loop gain is still {magnitude_db[-1]:.2f} dB at {frequency[-1]:g} Hz: "
                                "a crossing may lie beyond the sweep")

        # Judge every unity crossing
        crossings = []
        for index in range(len(frequency) - 1):
            above, next_above = magnitude_db[index] >= 0, magnitude_db[index + 1] >= 0
            if above != next_above:
                hertz, fraction = _crossing(frequency, magnitude_db, index, 0.0)
                angle = phase[index] + fraction * (phase[index + 1] - phase[index])
                crossings.append((180 + angle, hertz))
        phase_margin, unity_hz = min(crossings)
        if not -180 < phase_margin <= 180:
            raise LoopGainError(f"phase margin {phase_margin:.1f} degrees at {unity_hz:g} Hz: the phase "
                                "turned a whole circle from the lowest frequency")

    # Gain margin where the phase passes -180 degrees below unity gain
    gain_margins = []
    for index in range(len(frequency) - 1):
        if (phase[index] + 180) * (phase[index + 1] + 180) < 0:
            fraction = (-180 - phase[index]) / (phase[index + 1] - phase[index])
            level_db = magnitude_db[index] + fraction * (magnitude_db[index + 1] - magnitude_db[index])
            if level_db < 0:
                gain_margins.append(-level_db)
    gain_margin = min(gain_margins) if gain_margins else None

    return {
        "phase_margin_deg": phase_margin,
        "unity_gain_hz": unity_hz,
        "dc_gain_db": magnitude_db[0],
        "peak_gain_db": magnitude_db.max(),
        "gain_margin_db": gain_margin,
        "crossings": len(crossings),
    }


def report(text):
    """The bench's figures as printable lines.

    A loop without a unity crossing prints its DC gain and a line that gives the reason in place of
    phase_margin_deg, so the margin row reads no value and fails while the gain row is judged."""
    frequency, impedances = points(text)
    result = margins(frequency, loop_gain(*impedances))
    lines = [f"unity crossings: {result['crossings']}"]
    if result["phase_margin_deg"] is None:
        lines.append(f"phase margin not measured: the loop gain stays below unity from {frequency[0]:g} "
                     f"to {frequency[-1]:g} Hz (at most {result['peak_gain_db']:.2f} dB), "
                     "so it has no unity crossing")
    else:
        lines += [
            f"phase_margin_deg = {result['phase_margin_deg']:.2f}",
            f"unity_gain_mhz = {result['unity_gain_hz'] / 1e6:.3f}",
        ]
    lines.append(f"dc_gain_db = {result['dc_gain_db']:.2f}")
    if result["gain_margin_db"] is None:
        lines.append(f"gain margin: the phase stays above -180 degrees up to {frequency[-1]:g} Hz")
    else:
        lines.append(f"gain_margin_db = {result['gain_margin_db']:.2f}")
    return lines


def main():
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"loopgain: reading {log}", flush=True)
    try:
        lines = report(log.read_text())
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for line in lines:
        print(line, flush=True)


if __name__ == "__main__":
    main()
