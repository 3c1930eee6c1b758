"""Expected answers of the logic bench"""

import json
import math
import re
import tomllib
from pathlib import Path

from towlok import loop, model

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/towlok.limits.toml"

LOGIC_PERIOD_S = 16e-9
WINDOW_CYCLES = 64
WINDOW_S = WINDOW_CYCLES * LOGIC_PERIOD_S
TARGET_COUNT = 256
VMID = 0.6
BANDS = range(16)
PARAMETER_KEYS = ("oscillator", "icp_a", "c_vctrl", "r1", "c1", "c2", "r3", "c3")


class BenchError(ValueError):
    pass


# Calibration data

def read_calibration(path):
    """The calibration file, with its trim table checked for shape."""
    data = json.loads(Path(path).read_text())
    for key in ("corners", "trim"):
        if key not in data:
            raise BenchError(f"{path} has no {key!r}")
    trim = data["trim"]
    low, high = int(trim["residual_min"]), int(trim["residual_max"])
    codes = trim["codes"]
    if len(codes) != len(BANDS) or any(len(row) != high - low + 1 for row in codes):
        raise BenchError(f"{path}: the trim codes must be {len(BANDS)} rows of {high - low + 1}")
    if any(not 0 <= int(code) <= 15 for row in codes for code in row):
        raise BenchError(f"{path}: a trim code lies outside 0 to 15")
    return data


def corner_params(calibration, corner):
    """PhaseLoop's parameters at one corner; a missing key raises."""
    corners = calibration["corners"]
    if corner not in corners:
        raise KeyError(f"the calibration has no corner {corner!r}")
    entry = corners[corner]
    params = {key: entry[key] for key in PARAMETER_KEYS}
    if "vdd" in entry:
        params["vdd"] = entry["vdd"]
    params["oscillator"] = {int(band): curve for band, curve in entry["oscillator"].items()}
    params["icp_a"] = {int(code): current for code, current in entry["icp_a"].items()}
    missing = [band for band in BANDS if band not in params["oscillator"]]
    if missing:
        raise KeyError(f"corner {corner!r} lacks bands {missing}")
    return params


def scaled(params, factor):
    """The same parameters with every oscillator frequency multiplied by factor."""
    oscillator = {band: {"vctrl": list(curve["vctrl"]), "freq_hz": [f * factor for f in curve["freq_hz"]]}
                  for band, curve in params["oscillator"].items()}
    return dict(params, oscillator=oscillator)


def midway(params, band):
    """The same parameters scaled so that 256 lies midway between the counts of band and band + 1."""
    counts = band_counts(params)
    if band + 1 not in counts:
        raise BenchError(f"band {band} has no band above it")
    return scaled(params, 2 * TARGET_COUNT / (counts[band] + counts[band + 1]))


def frequency(params, band, vctrl=VMID):
    return float(model.frequency_at(model.oscillator_curve(params, band), vctrl))


# Counts

def exact_count(frequency_hz):
    """fb edges in one window for an oscillator at frequency_hz (256 at 4 GHz)."""
    return frequency_hz / model.DIVIDE * WINDOW_S


def count_range(exact):
    """Lowest and highest whole count that a window can give for an exact count."""
    return math.floor(exact - 1e-6), math.ceil(exact + 1e-6)


def count_fits(count, exact):
    low, high = count_range(exact)
    return low <= count <= high


def distances(exact):
    low, high = count_range(exact)
    return [abs(count - TARGET_COUNT) for count in range(low, high + 1)]


def acceptable_bands(exact_counts):
    """Bands that some set of measurable counts makes the nearest to 256 (ties allowed)."""
    worst = min(max(distances(exact)) for exact in exact_counts.values())
    return sorted(band for band, exact in exact_counts.items() if min(distances(exact)) <= worst)


def band_counts(params):
    return {band: exact_count(frequency(params, band)) for band in BANDS}


# Trim table

def trim_code(trim, band, residual):
    low, high = int(trim["residual_min"]), int(trim["residual_max"])
    residual = min(max(int(residual), low), high)
    return int(trim["codes"][band][residual - low])


def acceptable_codes(trim, band, exact):
    low, high = count_range(exact)
    return sorted({trim_code(trim, band, count - TARGET_COUNT) for count in range(low, high + 1)})


# Loop after a relock

def loop_limits(path=LIMITS):
    """Bandwidth (Hz) and peaking (dB) bounds of the locked rows bandwidth and peaking."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        bandwidth, peaking = rows["bandwidth"], rows["peaking"]
        if bandwidth["unit"] != "MHz" or peaking["unit"] != "dB":
            raise BenchError(f"{path}: bandwidth in {bandwidth['unit']}, peaking in {peaking['unit']}")
        limits = {"bw_min_hz": float(bandwidth["min"]) * 1e6, "bw_max_hz": float(bandwidth["max"]) * 1e6,
                  "peaking_max_db": float(peaking["max"])}
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: no usable bandwidth and peaking rows ({type(error).__name__}: {error})") from None
    if not 0 < limits["bw_min_hz"] < limits["bw_max_hz"]:
        raise BenchError(f"{path}: bandwidth bounds {limits['bw_min_hz']} and {limits['bw_max_hz']} Hz")
    return limits


def loop_at_lock(params, band, code):
    """Lock vctrl, Kvco, bandwidth and peaking of a band and pump code at 4 GHz, as the model bench takes them."""
    vctrl = model.lock_vctrl(params, band)
    kvco = model.kvco_at(params, band, vctrl)
    bandwidth, peaking = loop.bandwidth_and_peaking(**model.loop_values(params, model.pump_current(params, code), kvco))
    return {"vctrl": vctrl, "kvco_hz_per_v": kvco, "bw_hz": float(bandwidth), "peaking_db": float(peaking)}


def loop_verdict(result, limits):
    """Misses of a loop_at_lock result against loop_limits, as text; empty when both rows hold."""
    misses = []
    if not limits["bw_min_hz"] <= result["bw_hz"] <= limits["bw_max_hz"]:
        misses.append(f"bandwidth {result['bw_hz'] / 1e6:.2f} MHz outside {limits['bw_min_hz'] / 1e6:g} "
                      f"to {limits['bw_max_hz'] / 1e6:g}")
    if result["peaking_db"] > limits["peaking_max_db"]:
        misses.append(f"peaking {result['peaking_db']:.2f} dB above {limits['peaking_max_db']:g}")
    return misses


# Sampled outputs

def held_runs(samples, shortest):
    """Lengths of the runs of samples with div8 held in reset and the oscillator on, of at least shortest."""
    runs, length = [], 0
    for sample in samples:
        if sample["div_rst"] == 1 and sample["en_vco"] == 1:
            length += 1
            continue
        runs.append(length)
        length = 0
    return [run for run in runs + [length] if run >= shortest]


def edges(levels):
    """Rises and falls of a sampled flag; an unknown sample counts as low."""
    high = [level == 1 for level in levels]
    rises = sum(1 for before, after in zip(high, high[1:]) if after and not before)
    falls = sum(1 for before, after in zip(high, high[1:]) if before and not after)
    return rises, falls


# Printed figures

def figure(text, name):
    """The single whole number printed as 'name = N'; missing, repeated or garbled raises."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{name} is printed {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} is not a whole number: {found[0]!r}")
    return int(found[0])
