"""Temperature drift of the locked loop"""

import argparse
import json
import re
from pathlib import Path

import numpy as np

from towlok import logic_bench, logic_params, loop, model, tuning

CALIBRATION = model.ROOT / "towlok/calibration.json"
PUMP_CORNER = "tt"
TARGET_HZ = model.TARGET_HZ
CONTROL_V = (0.4, 0.8)

# The whole range in 1 ms is at least as fast as a die can warm, so the loop's tracking lag is the
# largest that the part can see. The loop's bandwidth is near 8 MHz, so any slower ramp gives the
# same vctrl at each temperature.
RAMP_K_PER_S = 165e3
HOLD_BEFORE_S = 10e-6
HOLD_AFTER_S = 50e-6

# One close phase (fb late) serves here, because the case is about holding lock, not reaching it
CLOSE_PHASE_S = 0.5e-9
FIRST_LOCK_WINDOWS = 64
SEARCH_LIMIT = 16


class DriftError(ValueError):
    pass


# Oscillator tables

def read_table(folder):
    """Process, supply, temperature and band table of one run of the oscillator bench or of the calibrate bench."""
    folder = Path(folder)
    if (folder / CURVES_FILE).is_file():
        return read_curves(folder)
    path = folder / tuning.TABLE_FILE
    if not path.is_file():
        raise DriftError(f"{path} is missing: run the oscillator bench first")
    try:
        data = json.loads(path.read_text())
        process, supply, temperature, text = (str(data["process"]), float(data["vdd"]), float(data["temperature_c"]),
                                              str(data["text"]))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DriftError(f"{path} is no oscillator bench run: {error}") from None

    # Read the band table, refusing a band that dies out or swings too little for div2
    try:
        ends = tuning.ends_table(text)
        failures = tuning.failing_bands(tuning.swings(text), ends)
    except tuning.TuningError as error:
        raise DriftError(f"{path}: {error}") from None
    if failures:
        raise DriftError(f"{path}: " + "; ".join(failures))
    oscillator = {band: {"vctrl": list(CONTROL_V), "freq_hz": [low * 1e9, high * 1e9]}
                  for band, (low, high) in ends.items()}
    return {"process": process, "vdd": supply, "temperature_c": temperature, "oscillator": oscillator,
            "bench": "vco", "source": str(folder)}


CURVES_FILE = "calibration.json"
PROCESS = re.compile(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)\s*$")


def read_curves(folder):
    """The same from a run of the calibrate bench (towlok.trim measure), whose curves span 0.3 to 0.9 V."""
    header_path = folder / "header.spice"
    if not header_path.is_file():
        raise DriftError(f"{header_path} is missing")
    process = PROCESS.findall(header_path.read_text())
    if len(process) != 1:
        raise DriftError(f"{header_path} names no single transistor corner")
    try:
        data = json.loads((folder / CURVES_FILE).read_text())
        supply, temperature = float(data["vdd"]), float(data["temperature_c"])
        oscillator = {int(band): curve for band, curve in data["oscillator"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise DriftError(f"{folder / CURVES_FILE} is no calibration run: {error}") from None
    missing = sorted(set(range(tuning.BANDS)) - set(oscillator))
    if missing:
        raise DriftError(f"{folder / CURVES_FILE} lacks bands {missing}")
    for band in oscillator:
        try:
            model.oscillator_curve({"oscillator": oscillator}, band)
        except (KeyError, TypeError, model.ModelError) as error:
            raise DriftError(f"{folder / CURVES_FILE}: {error}") from None
    return {"process": process[0], "vdd": supply, "temperature_c": temperature, "oscillator": oscillator,
            "bench": "calibrate", "source": str(folder)}


class MovingTable:
    """Band curves that move linearly from one table to the other with temperature."""

    def __init__(self, cold, hot):
        if hot["temperature_c"] <= cold["temperature_c"]:
            raise DriftError(f"the hot table ({hot['temperature_c']} C) is not hotter than the cold one "
                             f"({cold['temperature_c']} C)")
        if any(cold.get(key) != hot.get(key) for key in ("process", "vdd", "bench")):
            raise DriftError("the two tables come from different benches, processes or supplies")
        self.low, self.high = float(cold["temperature_c"]), float(hot["temperature_c"])
        self.bands = sorted(cold["oscillator"])
        if sorted(hot["oscillator"]) != self.bands:
            raise DriftError("the two tables hold different bands")
        self.grid, self.cold, self.hot = {}, {}, {}
        for band in self.bands:
            grid, cold_hz = model.oscillator_curve(cold, band)
            hot_grid, hot_hz = model.oscillator_curve(hot, band)
            if not np.array_equal(grid, hot_grid):
                raise DriftError(f"band {band} is measured at other control voltages in the two tables")
            self.grid[band], self.cold[band], self.hot[band] = grid, cold_hz, hot_hz

    def weight(self, temperature):
        if not self.low - 1e-9 <= temperature <= self.high + 1e-9:
            raise DriftError(f"{temperature} C lies outside the tables' {self.low} to {self.high} C")
        return (temperature - self.low) / (self.high - self.low)

    def curve(self, band, temperature):
        weight = self.weight(temperature)
        return self.grid[band], self.cold[band] + weight * (self.hot[band] - self.cold[band])

    def oscillator(self, temperature):
        curves = {}
        for band in self.bands:
            grid, frequency = self.curve(band, temperature)
            curves[band] = {"vctrl": list(grid), "freq_hz": list(frequency)}
        return curves

    def ends(self, band):
        return float(self.grid[band][0]), float(self.grid[band][-1])

    def frequency(self, band, vctrl, temperature):
        return float(np.interp(vctrl, *self.curve(band, temperature)))


class DriftLoop(model.PhaseLoop):
    """PhaseLoop whose band curve can be replaced between cycles.

    The frequency is held at the curve's end values beyond its control voltages, because nothing
    is measured there. The oscillator bench measures 0.4 to 0.8 V, the range over which the
    pump's rows are judged.
    """

    def frequency(self, vctrl):
        return float(np.interp(vctrl, *self.curve))


# Temperature profile

class Ramp:
    def __init__(self, start_c, end_c, rate_k_per_s=RAMP_K_PER_S):
        if not rate_k_per_s > 0:
            raise DriftError(f"ramp rate {rate_k_per_s} K/s")
        self.start_c, self.end_c, self.rate = float(start_c), float(end_c), float(rate_k_per_s)
        self.duration = abs(self.end_c - self.start_c) / self.rate
        self.start_s = None

    def begin(self, time):
        if self.start_s is None:
            self.start_s = time

    @property
    def end_s(self):
        return None if self.start_s is None else self.start_s + self.duration

    def temperature(self, time):
        if self.start_s is None or time <= self.start_s:
            return self.start_c
        if time >= self.end_s:
            return self.end_c
        return self.start_c + (self.end_c - self.start_c) * (time - self.start_s) / self.duration


# Sequencer replay

def manual_trial(params, constants, band):
    """The sequencer's single trial with manual_band set: one count of the band at the preset."""
    period = constants["LOGIC_PERIOD_PS"] * 1e-12
    counter = model.OpenCounter(params, period)
    edge = 2 + constants["STARTUP_CYCLES"]
    counter.run(edge, band)
    start = edge + constants["SETTLE_CYCLES"]
    edge = start + constants["WINDOW_CYCLES"]
    lag = constants["SAMPLE_DELAY"]
    count = counter.edges((edge - lag) * period) - counter.edges((start - lag) * period)
    return {"band": band, "residual": count - constants["TARGET_COUNT"], "edge": edge,
            "trials": [{"band": band, "count": count}]}


class DriftCase:
    """Cold start, lock and ramp; with first_band, the first lock is taken in that band.

    A first band stands for manual_band set with the band override for the restart, and cleared
    again before the ramp, so a relock searches as after reset.
    """

    def __init__(self, pump, table, codes, constants, ramp, relock, first_band=None, close_phase_s=CLOSE_PHASE_S,
                 hold_before_s=HOLD_BEFORE_S, hold_after_s=HOLD_AFTER_S):
        self.pump, self.table, self.codes, self.constants = pump, table, codes, constants
        self.ramp, self.relock, self.first_band, self.close_phase = ramp, relock, first_band, close_phase_s
        self.hold_before, self.hold_after = hold_before_s, hold_after_s
        self.period = constants["LOGIC_PERIOD_PS"] * 1e-12
        self.windows, self.searches, self.losses = [], [], []

    def params(self, temperature):
        return dict(self.pump, oscillator=self.table.oscillator(temperature))

    def run(self):
        offset, held = 0, None
        while True:
            # Search and trim at the temperature the search starts at
            wait = self.constants["STARTUP_CYCLES" if held is None else "RELOCK_HOLD_CYCLES"]
            start = (offset + 2 + wait) * self.period
            temperature = self.ramp.temperature(start)
            try:
                if self.first_band is not None and not self.searches:
                    search = manual_trial(self.params(temperature), self.constants, self.first_band)
                else:
                    search = model.band_search(self.params(temperature), self.constants, held=held,
                                                 codes=self.codes)
            except model.ModelError as error:
                # The logic would try a failed relock again after each wait, on a table that has
                # not moved in that time, so the first failure ends the case.
                self.searches.append({"time_s": start, "temperature_c": temperature, "failed": str(error)})
                return self.result()
            code = model.trim_code(self.codes, self.constants, search["band"], search["residual"])
            close_edge = offset + search["edge"] + 1 + self.constants["DIVIDER_HOLD_CYCLES"]
            self.searches.append({"time_s": start, "temperature_c": temperature, "band": search["band"],
                                  "residual": search["residual"], "code": code,
                                  "trials": [trial["band"] for trial in search["trials"]],
                                  "close_s": close_edge * self.period, "lock_s": None})

            # Track until the run ends or lock is lost with relock allowed
            loss_edge = self.track(search["band"], code, close_edge)
            if loss_edge is None:
                return self.result()
            if len(self.searches) >= SEARCH_LIMIT:
                raise DriftError(f"{SEARCH_LIMIT} searches without holding lock")
            # The relock's wait starts at the loss edge, as the start-up wait starts two edges
            # after reset, and the relock tries the band it held first.
            offset, held = loss_edge - 2, search["band"]

    def track(self, band, code, close_edge):
        """Windows after a close; the loss edge when lock is lost and relock is allowed, else None."""
        constants = self.constants
        window, target, lag = constants["WINDOW_CYCLES"], constants["TARGET_COUNT"], constants["SAMPLE_DELAY"]
        release = close_edge * self.period
        temperature = self.ramp.temperature(release)
        loop = DriftLoop(self.params(temperature), band, code, model.PRESET_V, phase_s=self.close_phase)
        first_reference = release + max(0.0, -self.close_phase)
        search = self.searches[-1]

        rule, cycle = model.LockRule(constants), 0
        number = 0
        while True:
            number += 1
            edge = close_edge + lag + number * window
            sample = (close_edge + number * window) * self.period

            # Step the loop over every fb edge up to the sample
            edges, elapsed = 0, 0.0
            while first_reference + cycle * model.REFERENCE_PERIOD + loop.phase_s <= sample:
                moment = first_reference + cycle * model.REFERENCE_PERIOD
                loop.curve = self.table.curve(band, self.ramp.temperature(moment))
                elapsed += loop.cycle()
                edges += 1
                cycle += 1
            residual = edges - target

            # Apply the lock and loss rules to the summed residual
            lost = rule.update(residual) == "lost"
            locked, lock_sum = rule.locked, rule.lock_sum

            time = edge * self.period
            temperature = self.ramp.temperature(sample)
            frequency = model.DIVIDE * edges / elapsed if elapsed > 0 else 0.0
            self.windows.append({"time_s": time, "temperature_c": temperature, "vctrl_v": loop.vctrl,
                                 "frequency_error_hz": frequency - TARGET_HZ, "count": edges, "sum": lock_sum,
                                 "locked": locked, "band": band, "search": len(self.searches) - 1})
            if locked and search["lock_s"] is None:
                search["lock_s"] = time
                self.ramp.begin(time + self.hold_before)
            if lost:
                self.losses.append({"time_s": time, "temperature_c": temperature, "vctrl_v": loop.vctrl,
                                    "band": band})
                if self.relock:
                    return edge

            if self.ramp.start_s is None and number >= FIRST_LOCK_WINDOWS:
                raise DriftError(f"no lock within {FIRST_LOCK_WINDOWS} windows after the first close "
                                 f"(band {band}, code {code})")
            if self.ramp.end_s is not None and time >= self.ramp.end_s + self.hold_after:
                return None

    def result(self):
        return {"windows": self.windows, "searches": self.searches, "losses": self.losses,
                "ramp_start_s": self.ramp.start_s, "ramp_end_s": self.ramp.end_s}


def run_case(pump, table, codes, constants, start_c, end_c, relock, rate_k_per_s=RAMP_K_PER_S, **options):
    """One ramp from start_c to end_c after a cold start and lock at start_c."""
    ramp = Ramp(start_c, end_c, rate_k_per_s)
    return DriftCase(pump, table, codes, constants, ramp, relock, **options).run()


# Figures of a case

def before(windows, time):
    """The last window that ends at or before time."""
    earlier = [window for window in windows if window["time_s"] <= time]
    if not earlier:
        raise DriftError("no window ends before the ramp")
    return earlier[-1]


def reserves(table, band, temperature):
    """How far (Hz) the band can fall and rise before its lock vctrl leaves the measured range."""
    low, high = table.ends(band)
    return (table.frequency(band, low, temperature) - TARGET_HZ,
            TARGET_HZ - table.frequency(band, high, temperature))


def lock_point(table, band, temperature):
    try:
        return model.lock_vctrl({"oscillator": table.oscillator(temperature)}, band)
    except model.ModelError:
        return None


def band_margins(table, start_c, end_c):
    """Every band that locks at start_c, with its lock vctrl at both ends and its least reserve at end_c."""
    rows = []
    for band in table.bands:
        if min(reserves(table, band, start_c)) < 0:
            continue
        rows.append({"band": band, "vctrl_start_v": lock_point(table, band, start_c),
                     "vctrl_end_v": lock_point(table, band, end_c),
                     "reserve_end_mhz": min(reserves(table, band, end_c)) / 1e6})
    if not rows:
        raise DriftError(f"no band reaches {TARGET_HZ / 1e9:g} GHz inside its measured range at {start_c} C")
    return rows


def weakest_band(margins):
    """The band with the least reserve left at the end; the first of equals."""
    return min(margins, key=lambda row: row["reserve_end_mhz"])["band"]


def loop_figures(pump, table, band, code, vctrl, temperature):
    """Bandwidth (MHz) and peaking (dB) with Kvco the slope of the band's curve at vctrl and temperature."""
    kvco = model.kvco_at({"oscillator": table.oscillator(temperature)}, band, vctrl)
    bandwidth, peaking = loop.bandwidth_and_peaking(**model.loop_values(pump, model.pump_current(pump, code), kvco))
    return {"kvco_mhz_per_v": kvco / 1e6, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking}


def summary(result, table, start_c, end_c, pump=None):
    searches, windows, losses = result["searches"], result["windows"], result["losses"]
    first = searches[0]
    if "failed" in first:
        return {"search_failed": first["failed"]}
    band = first["band"]
    start = before(windows, result["ramp_start_s"])
    vctrl = start["vctrl_v"]

    # Take the band's shift at the lock vctrl and the reserve left on its side at the end
    shift = table.frequency(band, vctrl, end_c) - table.frequency(band, vctrl, start_c)
    fall, rise = reserves(table, band, start_c)
    end_fall, end_rise = reserves(table, band, end_c)
    left_start, left_end = (fall, end_fall) if shift < 0 else (rise, end_rise)
    leaves = start_c + (end_c - start_c) * left_start / (left_start - left_end) if left_end < 0 else None
    ramp_end, last = before(windows, result["ramp_end_s"]), windows[-1]
    after = [window for window in windows if losses and window["time_s"] > losses[0]["time_s"]]
    return {
        "band": band, "residual": first["residual"], "code": first["code"],
        "lock_us": first["lock_s"] * 1e6, "vctrl_lock_v": vctrl,
        "reserve_fall_mhz": fall / 1e6, "reserve_rise_mhz": rise / 1e6, "shift_mhz": shift / 1e6,
        "reserve_left_mhz": left_end / 1e6, "range_left_at_c": leaves,
        "vctrl_expected_v": lock_point(table, band, end_c), "vctrl_ramp_end_v": ramp_end["vctrl_v"],
        "loss_temperature_c": losses[0]["temperature_c"] if losses else None,
        "loss_vctrl_v": losses[0]["vctrl_v"] if losses else None, "losses": len(losses),
        "locked_after_loss_pct": 100 * sum(w["locked"] for w in after) / len(after) if after else None,
        "relocks": [{"temperature_c": search["temperature_c"], "band": search.get("band"),
                     "code": search.get("code"), "failed": search.get("failed"),
                     "locked": search.get("lock_s") is not None,
                     "lock_after_loss_us": (search["lock_s"] - loss["time_s"]) * 1e6 if search.get("lock_s") else None}
                    for search, loss in zip(searches[1:], losses)],
        "locked_at_end": last["locked"], "band_at_end": last["band"], "vctrl_end_v": last["vctrl_v"],
        "frequency_error_end_mhz": last["frequency_error_hz"] / 1e6,
        "largest_error_locked_mhz": max(abs(w["frequency_error_hz"]) for w in windows if w["locked"]) / 1e6,
        **({} if pump is None else end_figures(pump, table, result, first, vctrl, start_c, end_c)),
    }


def end_figures(pump, table, result, first, vctrl, start_c, end_c):
    """The loop's bandwidth and peaking at the ramp's start and, if it is locked, at its end."""
    figures = {f"{name}_start": value for name, value in
               loop_figures(pump, table, first["band"], first["code"], vctrl, start_c).items()}
    last = result["windows"][-1]
    if last["locked"]:
        code = result["searches"][last["search"]]["code"]
        figures.update({f"{name}_end": value for name, value in
                        loop_figures(pump, table, last["band"], code, last["vctrl_v"], end_c).items()})
    return figures


# Inputs of the recorded case

def pump_params(calibration, corner=PUMP_CORNER):
    """Pump and filter of a calibration corner; its oscillator table is replaced by the moving one."""
    params = logic_bench.corner_params(calibration, corner)
    params.pop("oscillator")
    return params


DIRECTIONS = (("warming", "cold", "hot"), ("cooling", "hot", "cold"))


def run_all(cold_folder, hot_folder, calibration_path=CALIBRATION, rate_k_per_s=RAMP_K_PER_S, report=print):
    cold, hot = read_table(cold_folder), read_table(hot_folder)
    table = MovingTable(cold, hot)
    calibration = logic_bench.read_calibration(calibration_path)
    pump = pump_params(calibration)
    codes = calibration["trim"]["codes"]
    constants = model.logic_constants(logic_params.read())
    ends = {"cold": table.low, "hot": table.high}
    report(f"oscillator tables of the {cold['bench']} bench: {cold['process']}, {cold['vdd']:g} V, "
           f"{table.low:g} C from {cold['source']}, "
           f"{table.high:g} C from {hot['source']}")
    pump_temperature = calibration["corners"][PUMP_CORNER]["temperature_c"]
    report(f"pump and filter: calibration corner {PUMP_CORNER} ({pump_temperature:g} C) from {calibration_path}, "
           "held over the ramp")
    report(f"ramp: {rate_k_per_s / 1e3:g} K/ms from {HOLD_BEFORE_S * 1e6:g} us after the first lock")

    # Run the searched band, then the band with the least reserve, each with relock on and off
    cases, margins = [], {}
    for name, start, end in DIRECTIONS:
        margins[name] = band_margins(table, ends[start], ends[end])
    for first in ("search", "weakest"):
        for name, start, end in DIRECTIONS:
            band = None if first == "search" else weakest_band(margins[name])
            for relock in (True, False):
                report(f"running {name} from {ends[start]:g} to {ends[end]:g} C, "
                       f"{'searched band' if band is None else f'band {band} set by hand'}, "
                       f"relock {'on' if relock else 'off'}")
                result = run_case(pump, table, codes, constants, ends[start], ends[end], relock, rate_k_per_s,
                                  first_band=band)
                cases.append({"name": name, "first": first, "start_c": ends[start], "end_c": ends[end],
                              "relock": relock, "summary": summary(result, table, ends[start], ends[end], pump),
                              **result})
    return {"tables": {"cold": cold["source"], "hot": hot["source"]}, "bench": cold["bench"], "process": cold["process"],
            "vdd": cold["vdd"], "control_v": sorted({end for band in table.bands for end in table.ends(band)}),
            "pump_corner": PUMP_CORNER, "pump_temperature_c": pump_temperature,
            "ramp_k_per_s": rate_k_per_s, "margins": margins, "cases": cases}


# Report

def number(value, form):
    return "-" if value is None else format(value, form)


def aligned(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def case_table(results):
    rows = [("case", "relock", "first band", "res/code", "vctrl lock V", "shift MHz", "reserve left MHz",
             "out of range at C", "loss at C", "losses", "searched again", "lock after loss %", "vctrl end V", "error end MHz")]
    for case in results["cases"]:
        figures = case["summary"]
        name = f"{case['name']} {case['start_c']:g} to {case['end_c']:g} C"
        relock = "on" if case["relock"] else "off"
        if "search_failed" in figures:
            rows.append((name, relock, "search failed: " + figures["search_failed"]) + ("",) * 11)
            continue
        again = ", ".join(
            (f"band {r['band']} at {r['temperature_c']:.1f} C, "
             + (f"lock {r['lock_after_loss_us']:.1f} us after the loss" if r["locked"] else "no lock"))
            if r["failed"] is None else f"failed at {r['temperature_c']:.1f} C" for r in figures["relocks"])
        rows.append((
            name, relock, f"{figures['band']} ({'search' if case['first'] == 'search' else 'by hand'})",
            f"{figures['residual']:+d}/{figures['code']}", f"{figures['vctrl_lock_v']:.4f}",
            f"{figures['shift_mhz']:+.1f}", f"{figures['reserve_left_mhz']:+.1f}",
            number(figures["range_left_at_c"], ".1f"), number(figures["loss_temperature_c"], ".1f"),
            str(figures["losses"]), again or "no",
            number(figures["locked_after_loss_pct"], ".0f"), f"{figures['vctrl_end_v']:.4f}",
            f"{figures['frequency_error_end_mhz']:+.2f}"))
    return aligned(rows)


def loop_table(results):
    rows = [("case", "first band", "code", "Kvco MHz/V", "bandwidth MHz", "peaking dB")]
    for case in results["cases"]:
        figures = case["summary"]
        if not case["relock"] or "kvco_mhz_per_v_start" not in figures:
            continue
        ends = [suffix for suffix in ("start", "end") if f"bw_mhz_{suffix}" in figures]
        rows.append((f"{case['name']} {case['start_c']:g} to {case['end_c']:g} C",
                     f"{figures['band']} ({'search' if case['first'] == 'search' else 'by hand'})",
                     " to ".join(str(code) for code in [figures["code"]] + [r["code"] for r in figures["relocks"]]),
                     " to ".join(f"{figures[f'kvco_mhz_per_v_{suffix}']:.0f}" for suffix in ends),
                     " to ".join(f"{figures[f'bw_mhz_{suffix}']:.2f}" for suffix in ends),
                     " to ".join(f"{figures[f'peaking_db_{suffix}']:.2f}" for suffix in ends)))
    return aligned(rows)


def margin_table(results):
    rows = [("ramp", "band", "lock vctrl at start V", "lock vctrl at end V", "least reserve at end MHz")]
    for name, _, _ in DIRECTIONS:
        for row in results["margins"][name]:
            rows.append((name, str(row["band"]), number(row["vctrl_start_v"], ".4f"), number(row["vctrl_end_v"], ".4f"),
                         f"{row['reserve_end_mhz']:+.1f}"))
    return aligned(rows)


def plot(results, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(10, 6.5))
    colours = {"warming": "tab:red", "cooling": "tab:blue"}
    for column, first in enumerate(("search", "weakest")):
        upper, lower = axes[0][column], axes[1][column]
        for case in (c for c in results["cases"] if c["first"] == first):
            start = case["ramp_start_s"]
            windows = [w for w in case["windows"] if start is not None and w["time_s"] >= start]
            if not windows:
                continue
            line = "-" if case["relock"] else "--"
            label = f"{case['name']} in band {case['summary']['band']}, relock {'on' if case['relock'] else 'off'}"
            temperature = [w["temperature_c"] for w in windows]
            upper.plot(temperature, [w["vctrl_v"] for w in windows], line, color=colours[case["name"]], label=label)
            lower.plot(temperature, [w["frequency_error_hz"] / 1e6 for w in windows], line,
                       color=colours[case["name"]], label=label)
            for loss in case["losses"][:1]:
                upper.plot(loss["temperature_c"], loss["vctrl_v"], "x", color=colours[case["name"]], markersize=8)
        for value in results["control_v"]:
            upper.axhline(value, color="grey", linewidth=0.8, linestyle=":")
        upper.set_title("band from the search" if first == "search" else "band with the least reserve, set by hand",
                        fontsize=10)
        upper.legend(fontsize=7)
        lower.set_xlabel("temperature (C)")
    axes[0][0].set_ylabel("vctrl (V)")
    axes[1][0].set_ylabel("frequency error (MHz)")
    figure.suptitle(f"Drift after lock (model on the {results['bench']} bench's schematic tables at "
                    f"{results['process']}, {results['vdd']:g} V, "
                    f"{results['ramp_k_per_s'] / 1e3:g} K/ms)", fontsize=11)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Drift of the locked loop between two oscillator tables")
    parser.add_argument("cold", help="run folder of the vco or calibrate bench at the cold end")
    parser.add_argument("hot", help="run folder of the same bench at the hot end")
    parser.add_argument("--out", default="build/drift", help="folder for drift.json and drift.png")
    parser.add_argument("--calibration", default=str(CALIBRATION))
    options = parser.parse_args(arguments)
    try:
        results = run_all(options.cold, options.hot, options.calibration)
    except (DriftError, KeyError, logic_bench.BenchError, model.ModelError) as error:
        raise SystemExit(f"drift: {error}")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "drift.json").write_text(json.dumps(results, indent=1) + "\n")
    plot(results, out / "drift.png")
    print(case_table(results))
    print()
    print(loop_table(results))
    if results["bench"] == "vco":
        print("Kvco is the slope between the bench's two points of the band, so these are rough")
    print()
    print(margin_table(results))
    print(f"wrote {out / 'drift.json'} and {out / 'drift.png'}")


if __name__ == "__main__":
    main()
