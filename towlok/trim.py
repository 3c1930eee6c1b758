"""Pump-trim table"""

import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4.0e9
COUNT_HZ = 15.625e6
PRESET_V = 0.6
CALIBRATION_VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
RESIDUAL_MIN, RESIDUAL_MAX = -4, 4
RESIDUALS = range(RESIDUAL_MIN, RESIDUAL_MAX + 1)
BANDS = 16
CODES = 16
DEFAULT_CODE = 8
# Half a band step is under 1.5 counts, so a search leaves |residual| <= 2
BAND_STEP_HZ = 45e6
SEARCH_RESIDUAL = 2
CORNERS = ("tt", "ss_hot", "ff_cold")

# Loop budget: 300 uA at code 8, |Kvco| 350 MHz/V, R1 5 kOhm
NOMINAL_ICP_A = 300e-6
NOMINAL_KVCO_HZ_PER_V = 350e6
NOMINAL_R1_OHM = 5e3
NOMINAL_GAIN = NOMINAL_ICP_A * NOMINAL_KVCO_HZ_PER_V * NOMINAL_R1_OHM

CALIBRATION_JSON = ROOT / "towlok/calibration.json"
TRIM_SVH = ROOT / "rtl/trim_table.svh"
RUN_FILE = "calibration.json"


class TrimError(ValueError):
    pass


class LockOutside(TrimError):
    pass


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite: {value!r}")
    return float(value)


def curve_arrays(band, curve):
    """Checked vctrl and frequency arrays of one band; frequency must fall as vctrl rises."""
    try:
        vctrl = [_number(v, f"band {band} vctrl") for v in curve["vctrl"]]
        freq = [_number(f, f"band {band} frequency") for f in curve["freq_hz"]]
    except (KeyError, TypeError):
        raise TrimError(f"band {band} needs lists vctrl and freq_hz") from None
    if len(vctrl) != len(freq) or len(vctrl) < 4:
        raise TrimError(f"band {band}: {len(vctrl)} vctrl points against {len(freq)} frequencies, 4 or more needed")
    vctrl, freq = np.array(vctrl), np.array(freq)
    if np.any(np.diff(vctrl) <= 0):
        raise TrimError(f"band {band}: vctrl must rise")
    if np.any((freq < 1e9) | (freq > 10e9)):
        raise TrimError(f"band {band}: {freq.min():.4g} to {freq.max():.4g} Hz is no oscillation near 4 GHz")
    if np.any(np.diff(freq) >= 0):
        raise TrimError(f"band {band}: frequency must fall as vctrl rises")
    if not vctrl[0] <= PRESET_V <= vctrl[-1]:
        raise TrimError(f"band {band}: the curve does not span the preset {PRESET_V} V")
    return vctrl, freq


def lock_point(band, curve, residual):
    """Lock vctrl and Kvco (Hz/V, negative) of a band, predicted from the residual count at the preset.

    The curve is handled as 1/f^2, which follows the tank's capacitance, so its slope carries over
    from where the band sits at this corner to 4 GHz, where the loop locks.
    """
    vctrl, freq = curve_arrays(band, curve)
    inverse_square = CubicSpline(vctrl, 1.0 / freq**2)
    preset_hz = TARGET_HZ + residual * COUNT_HZ
    target = inverse_square(PRESET_V) + 1.0 / TARGET_HZ**2 - 1.0 / preset_hz**2

    # Find the crossing between grid points, then refine it on the spline
    offset = inverse_square(vctrl) - target
    signs = np.nonzero(np.sign(offset[:-1]) != np.sign(offset[1:]))[0]
    exact = np.nonzero(offset == 0)[0]
    if len(exact):
        vlock = float(vctrl[exact[0]])
    elif len(signs):
        index = signs[0]
        vlock = brentq(lambda v: float(inverse_square(v)) - target, vctrl[index], vctrl[index + 1], xtol=1e-9)
    else:
        raise LockOutside(f"band {band}: residual {residual} puts lock outside vctrl {vctrl[0]} to {vctrl[-1]} V")
    kvco = -TARGET_HZ**3 / 2 * float(inverse_square(vlock, 1))
    return vlock, kvco


def corner_checked(name, data):
    """Oscillator curves of every band, pump current of every code and R1 of one corner."""
    for key in ("oscillator", "icp_a", "r1"):
        if key not in data:
            raise TrimError(f"corner {name} lacks {key}")
    oscillator, icp = data["oscillator"], data["icp_a"]
    if not isinstance(oscillator, dict) or not isinstance(icp, dict):
        raise TrimError(f"corner {name}: oscillator and icp_a must be tables")
    try:
        oscillator = {int(band): curve for band, curve in oscillator.items()}
        icp = {int(code): _number(value, f"corner {name} icp_a[{code}]") for code, value in icp.items()}
    except ValueError as error:
        raise TrimError(f"corner {name}: {error}") from None
    missing = [band for band in range(BANDS) if band not in oscillator]
    if missing:
        raise TrimError(f"corner {name} lacks bands {missing}")
    missing = [code for code in range(CODES) if code not in icp]
    if missing:
        raise TrimError(f"corner {name} lacks pump codes {missing}")
    if any(not 10e-6 < value < 2e-3 for value in icp.values()):
        raise TrimError(f"corner {name}: a pump current lies outside 10 uA to 2 mA")
    r1 = _number(data["r1"], f"corner {name} r1")
    if not 100 < r1 < 1e6:
        raise TrimError(f"corner {name}: R1 of {r1} Ohm")
    return {"oscillator": oscillator, "icp_a": icp, "r1": r1}


def gain_errors(corner, band, residual):
    """Relative error of Icp |Kvco| R1 against the design value, for every code at one corner."""
    _, kvco = lock_point(band, corner["oscillator"][band], residual)
    icp = np.array([corner["icp_a"][code] for code in range(CODES)])
    return icp * abs(kvco) * corner["r1"] / NOMINAL_GAIN - 1.0


def best_code(errors):
    """Code with the smallest worst |error| over the corners; errors is {corner: array over codes}."""
    if not errors:
        raise TrimError("no corner to trim against")
    worst = np.max(np.abs(np.array(list(errors.values()))), axis=0)
    return int(np.argmin(worst))


def preset_hz(corner, band):
    return float(np.interp(PRESET_V, *curve_arrays(band, corner["oscillator"][band])))


def voters(corners, band, residual):
    """Corners where the band sits within one band step of what the residual says, else the nearest one.

    The band that the search keeps tells roughly where the process lies, so a corner whose band sits
    far from the residual's frequency would never show that entry and gets no say in it.
    """
    wanted = TARGET_HZ + residual * COUNT_HZ
    distance = {name: abs(preset_hz(corner, band) - wanted) for name, corner in corners.items()}
    near = [name for name in corners if distance[name] <= BAND_STEP_HZ]
    return near or [min(distance, key=distance.get)]


def trim_table(corners):
    """codes[band][residual - RESIDUAL_MIN], each the code with the smallest worst gain error over its voters.

    A voter where the band cannot reach 4 GHz within the curve at that residual drops out. Where
    none is left, the entry takes the code of the residual next to it towards zero, because the loop
    then rails and the logic searches again.
    """
    corners = {name: corner_checked(name, data) for name, data in corners.items()}
    if not corners:
        raise TrimError("no corner to trim against")
    codes = []
    for band in range(BANDS):
        row = {}
        for residual in sorted(RESIDUALS, key=lambda r: (abs(r), r)):
            errors = {}
            for name in voters(corners, band, residual):
                try:
                    errors[name] = gain_errors(corners[name], band, residual)
                except LockOutside:
                    pass
            if errors:
                row[residual] = best_code(errors)
            elif residual == 0:
                raise TrimError(f"band {band} cannot lock at the preset")
            else:
                row[residual] = row[residual - (1 if residual > 0 else -1)]
        codes.append([row[residual] for residual in RESIDUALS])
    return codes


def outside_entries(corners):
    """(band, residual, corner) of every entry whose lock lies beyond that corner's curve."""
    found = []
    for name, data in corners.items():
        corner = corner_checked(name, data)
        for band in range(BANDS):
            for residual in RESIDUALS:
                try:
                    lock_point(band, corner["oscillator"][band], residual)
                except LockOutside:
                    found.append((band, residual, name))
    return found


def searched_band(oscillator):
    """Band whose frequency at the preset lies nearest 4 GHz, and its residual count."""
    offsets = {band: float(np.interp(PRESET_V, *curve_arrays(band, curve))) - TARGET_HZ
               for band, curve in oscillator.items()}
    band = min(offsets, key=lambda b: abs(offsets[b]))
    residual = int(round(offsets[band] / COUNT_HZ))
    return band, max(RESIDUAL_MIN, min(RESIDUAL_MAX, residual))


def trimmed_errors(corners, codes, near=SEARCH_RESIDUAL):
    """For each corner: the error at the band that its search picks, and the worst |gain error| over
    the entries it votes in (all of them, and those within +-near counts)."""
    checked = {name: corner_checked(name, data) for name, data in corners.items()}
    summary = {}
    for name, corner in checked.items():
        table, close = [], []
        for band in range(BANDS):
            for residual in RESIDUALS:
                if name not in voters(checked, band, residual):
                    continue
                try:
                    error = gain_errors(corner, band, residual)[codes[band][residual - RESIDUAL_MIN]]
                except LockOutside:
                    continue
                table.append(error)
                if abs(residual) <= near:
                    close.append(error)
        band, residual = searched_band(corner["oscillator"])
        errors = gain_errors(corner, band, residual)
        summary[name] = {
            "worst_table": float(np.max(np.abs(table))) if table else float("nan"),
            "worst_near": float(np.max(np.abs(close))) if close else float("nan"),
            "entries": len(table),
            "band": band,
            "residual": residual,
            "untrimmed": float(errors[DEFAULT_CODE]),
            "code": codes[band][residual - RESIDUAL_MIN],
            "trimmed": float(errors[codes[band][residual - RESIDUAL_MIN]]),
        }
    return summary


def checked_codes(codes):
    if len(codes) != BANDS or any(len(row) != len(RESIDUALS) for row in codes):
        raise TrimError(f"the table must hold {BANDS} bands of {len(RESIDUALS)} residuals")
    if any(not isinstance(code, int) or not 0 <= code < CODES for row in codes for code in row):
        raise TrimError("a code lies outside 0 to 15")
    return codes


def svh_text(codes, source):
    checked_codes(codes)
    lines = [f"// {source}",
             "",
             "function automatic logic [3:0] trim_code(input logic [3:0] band, input logic signed [4:0] residual);",
             "  case ({band, residual})"]
    for band in range(BANDS):
        for residual in RESIDUALS:
            lines.append(f"    {{4'd{band}, {residual_literal(residual)}}}: "
                         f"trim_code = 4'd{codes[band][residual - RESIDUAL_MIN]};")
    lines += ["    default: trim_code = 4'd8;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def residual_literal(residual):
    return f"-5'sd{-residual}" if residual < 0 else f"5'sd{residual}"


def read_svh(text):
    """codes[band][residual] from a trim_code function; any line that is not understood raises."""
    entry = re.compile(r"^\s*\{4'd(\d+), (-?)5'sd(\d+)\}: trim_code = 4'd(\d+);\s*$")
    found = {}
    body = text.split("case ({band, residual})", 1)
    if len(body) != 2 or "endcase" not in body[1]:
        raise TrimError("no case over {band, residual}")
    cases = body[1].split("endcase", 1)[0]
    default = None
    for line in cases.strip().splitlines():
        match = entry.match(line)
        if match:
            band, sign, magnitude, code = match.groups()
            residual = -int(magnitude) if sign else int(magnitude)
            if (int(band), residual) in found:
                raise TrimError(f"band {band} residual {residual} appears twice")
            found[(int(band), residual)] = int(code)
        elif re.match(r"^\s*default: trim_code = 4'd8;\s*$", line):
            default = 8
        else:
            raise TrimError(f"unread line in the trim table: {line.strip()}")
    if default is None:
        raise TrimError("the trim table has no default of code 8")
    codes = [[found.get((band, residual)) for residual in RESIDUALS] for band in range(BANDS)]
    if any(code is None for row in codes for code in row):
        raise TrimError("the trim table lacks entries")
    return checked_codes(codes)


def json_text(corners, codes, source, runs=None):
    """Calibration data with the generator on its first line."""
    checked_codes(codes)
    body = {
        "corners": corners,
        "trim": {"residual_min": RESIDUAL_MIN, "residual_max": RESIDUAL_MAX, "codes": codes},
    }
    if runs:
        body["runs"] = runs
    rest = json.dumps(body, indent=1)
    return "{" + json.dumps("generator") + ": " + json.dumps(source) + ",\n" + rest[2:] + "\n"


def read_json(text):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TrimError(f"calibration data is not JSON: {error}") from None
    try:
        trim = data["trim"]
        if (trim["residual_min"], trim["residual_max"]) != (RESIDUAL_MIN, RESIDUAL_MAX):
            raise TrimError("residual range differs")
        codes = checked_codes(trim["codes"])
        corners = data["corners"]
    except (KeyError, TypeError):
        raise TrimError("calibration data lacks trim or corners") from None
    return corners, codes


def report(summary):
    lines = []
    for name, row in summary.items():
        lines.append(f"{name}: search picks band {row['band']} residual {row['residual']:+d}: code 8 gives "
                     f"{100 * row['untrimmed']:+.1f} %, code {row['code']} gives {100 * row['trimmed']:+.1f} %; "
                     f"worst after trim over the {row['entries']} entries it votes in {100 * row['worst_table']:.1f} %, "
                     f"{100 * row['worst_near']:.1f} % within residual +-{SEARCH_RESIDUAL}")
    return "\n".join(lines)


def filter_values():
    """R1, C1, C2, R3 and C3 of the lf cell at the corner, from the admittance at 1 MHz of each node alone.

    Every node is held by a source, and one source at a time carries the AC drive. C3 holds no varactor.
    """
    from towlok import spice
    lines = ["* Loop filter values", spice.header(), "xlf vcp vctrl 0 lf",
             "vvcp vcp 0 dc 0.6 ac 0", "vzero xlf.zero 0 dc 0.6 ac 0", "vvctrl vctrl 0 dc 0.6 ac 0",
             ".control", "set num_threads=1"]
    previous = None
    for source, capacitor, resistor in (("vvcp", "c2", None), ("vzero", "c1", "r1"), ("vvctrl", "c3", "r3")):
        if previous:
            lines.append(f"alter @{previous}[acmag] = 0")
        lines += [f"alter @{source}[acmag] = 1", "ac lin 1 1e6 1e6", f"let y = -i({source})",
                  f"let {capacitor} = imag(y)/(2*pi*1e6)", f'echo "{capacitor}_f = $&{capacitor}"']
        if resistor:
            lines += [f"let {resistor} = 1/real(y)", f'echo "{resistor}_ohm = $&{resistor}"']
        previous = source
    lines += [".endc", ".end", ""]
    text, _ = spice.run("trim_filter", "\n".join(lines))
    found = spice.printed(text, ["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"])
    return {"r1": found["r1_ohm"], "c1": found["c1_f"], "c2": found["c2_f"], "r3": found["r3_ohm"], "c3": found["c3_f"]}


def measure():
    """Calibration bench at one corner: write the corner's data into the run folder and print it."""
    from towlok import oscillator, pump, spice
    corner = spice.corner()
    print(f"calibrating at {corner}: loop filter", flush=True)
    filter_cell = filter_values()
    print(f"calibrating at {corner}: pump current of every code", flush=True)
    icp = {int(code): float(value) for code, value in pump.icp_per_code().items()}
    print(f"calibrating at {corner}: band curves over vctrl {CALIBRATION_VCTRL[0]} to {CALIBRATION_VCTRL[-1]} V",
          flush=True)
    table = oscillator.band_table(range(BANDS), CALIBRATION_VCTRL)
    bands = {int(band): {"vctrl": [float(v) for v in curve["vctrl"]], "freq_hz": [float(f) for f in curve["freq_hz"]]}
             for band, curve in table.items()}
    data = {"corner": corner, "vdd": spice.vdd(), "temperature_c": spice.temperature(),
            "oscillator": bands, "icp_a": icp, **filter_cell}
    checked = corner_checked(corner, data)

    # Take the varactor load where the searched band locks
    band, residual = searched_band(checked["oscillator"])
    vlock, kvco = lock_point(band, checked["oscillator"][band], residual)
    print(f"calibrating at {corner}: varactor load at band {band}, vctrl {vlock:.3f} V", flush=True)
    data["c_vctrl"] = float(oscillator.c_vctrl(band, vlock))
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", version)
    data["run"] = {"corner": corner, "vdd": spice.vdd(), "temperature_c": spice.temperature(),
                   "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
                   "simulator": found.group(0) if found else "ngspice", "netlist": "schematic",
                   "netlist_sha256": hashlib.sha256(Path(os.environ["SIGNOFF_NETLIST"]).read_bytes()).hexdigest()[:16]}
    (spice.folder() / RUN_FILE).write_text(json.dumps(data, indent=1) + "\n")

    print(f"r1_ohm = {filter_cell['r1']:.6g}")
    print(f"icp_code8_ua = {icp[8] * 1e6:.6g}")
    print(f"searched_band = {band}")
    print(f"residual = {residual}")
    print(f"vctrl_lock_v = {vlock:.6g}")
    print(f"kvco_lock_mhz_per_v = {abs(kvco) / 1e6:.6g}")
    print(f"c_vctrl_ff = {data['c_vctrl'] * 1e15:.6g}")
    print(f"untrimmed_gain_error_pct = {100 * abs(gain_errors(checked, band, residual)[DEFAULT_CODE]):.4g}")


def run_files(folder):
    """The newest calibration file of each corner under folder."""
    found = {}
    for path in sorted(Path(folder).rglob(RUN_FILE), key=lambda p: p.stat().st_mtime):
        try:
            data = json.loads(path.read_text())
            corner = data["run"]["corner"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise TrimError(f"{path} is not a calibration run") from None
        found[corner] = (path, data)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise TrimError(f"no calibration run for {', '.join(missing)} under {folder}")
    return {corner: found[corner] for corner in CORNERS}


def combine(folder, json_path=CALIBRATION_JSON, svh_path=TRIM_SVH):
    """Table from the three corners' runs, written to the calibration data and the RTL include."""
    json_path, svh_path = Path(json_path), Path(svh_path)
    runs = run_files(folder)

    # Refuse corners that ran on different circuits
    hashes = {name: data["run"].get("netlist_sha256") for name, (_, data) in runs.items()}
    if None in hashes.values() or len(set(hashes.values())) > 1:
        raise TrimError(f"the corners ran on different or unrecorded netlists: {hashes}")
    corners, records = {}, {}
    for name, (path, data) in runs.items():
        print(f"reading {name} from {path}", flush=True)
        corner_checked(name, data)
        corners[name] = {key: value for key, value in data.items() if key not in ("run", "parameters")}
        records[name] = data["run"]
    print("choosing a code for every band and residual", flush=True)
    codes = trim_table(corners)
    made = ", ".join(f"{name} ({run['date']})" for name, run in records.items())
    simulator = records[CORNERS[0]]["simulator"]
    source = (f"Generated by towlok/trim.py (make trim) from the calibrate bench of calibrate/calibrate.toml "
              f"on the schematics in {simulator} at {made}. Do not edit.")
    json_path.write_text(json_text(corners, codes, source, records))
    svh_path.parent.mkdir(exist_ok=True)
    svh_path.write_text(svh_text(codes, source))
    print(f"wrote {json_path} and {svh_path}")
    print(table_text(codes))
    outside = outside_entries(corners)
    for name in corners:
        entries = [f"{band}/{residual:+d}" for band, residual, corner in outside if corner == name]
        print(f"{name}: {len(entries)} entries lock beyond the curve (band/residual): {' '.join(entries) or 'none'}")
    print(report(trimmed_errors(corners, codes)))


def table_text(codes):
    header = "band " + " ".join(f"{r:+3d}" for r in RESIDUALS)
    rows = [f"{band:4d} " + " ".join(f"{code:3d}" for code in codes[band]) for band in range(BANDS)]
    return "\n".join([header, *rows])


def main(arguments):
    if arguments[:1] == ["measure"]:
        measure()
    elif arguments[:1] == ["combine"] and len(arguments) == 2:
        combine(arguments[1])
    elif arguments[:1] == ["show"]:
        corners, codes = read_json(CALIBRATION_JSON.read_text())
        print(table_text(codes))
        print(report(trimmed_errors(corners, codes)))
    else:
        raise SystemExit("usage: python -m towlok.trim measure | combine FOLDER | show")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TrimError as error:
        raise SystemExit(f"trim: {error}")
