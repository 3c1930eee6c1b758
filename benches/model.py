"""Model bench"""

import json
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import logic_params, model, oscillator, paths, pump, spice, trim  # noqa: E402

BAND_VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
BAND_GROUPS = 2
ROWS = ("jitter_rms_ps", "dj_pp_ps", "bw_mhz", "peaking_db", "lock_time_us")
MEASUREMENT_ERRORS = (spice.SimulationError, ValueError)
SOURCE_NAMES = {"vco": "oscillator", "pump": "pump current", "r1": "R1", "r3": "R3",
                "ref_path": "reference path", "fb_path": "fb path", "driver": "driver"}


def step(text):
    spice.say(f"model {spice.corner()}: {text}")


class Parts:
    """Wall time of each part of the bench, and the error of each part that failed; the ngspice CPU time of its
    runs comes from spice.ledger."""

    def __init__(self):
        self.wall = {}
        self.failed = {}

    def run(self, name, function, *arguments, rank=None):
        """function(*arguments), or None when a measurement in it fails, which is kept under the part's name."""
        spice.part(name, rank)
        step(f"{name} starts")
        started = clock.time()
        try:
            result = function(*arguments)
        except MEASUREMENT_ERRORS as error:
            self.fail(name, error)
            result = None
        self.wall[name] = clock.time() - started
        step(f"{name} {'failed' if result is None else 'done'} in {self.wall[name] / 60:.2f} min")
        return result

    def fail(self, name, error):
        self.failed[name] = f"{type(error).__name__}: {error}"
        step(f"{name} failed: {self.failed[name]}")

    def report(self, path):
        path.write_text(json.dumps([{"part": part, "run": name, "cpu_s": cpu, "wall_s": wall}
                                    for part, name, cpu, wall in spice.ledger], indent=1) + "\n")
        runs = spice.ledger_by_part()
        for name in self.wall:
            count, cpu, _ = runs.get(name, (0, 0.0, 0.0))
            counted = f"ngspice CPU {cpu / 60:.2f} min in {count} runs" if count else "ngspice CPU not counted"
            spice.say(f"part {name}: wall {self.wall[name] / 60:.2f} min, {counted}")
        total = sum(cpu for _, cpu, _ in runs.values())
        spice.say(f"parts together: ngspice CPU {total / 60:.2f} min in {sum(count for count, _, _ in runs.values())} "
                  f"runs, at most {spice.JOBS} at once")


def oscillator_inputs(parts, params, logic):
    """Band table, the kept band's curve, the varactor load, phase noise and pushing; a failed part's key is left out."""
    found = {}

    # Measure every band at the preset, then the whole curve of the band that the search keeps
    # The bands go in two runs side by side, which cost one more first dwell and halve the chain's longest run.
    table = parts.run("oscillator bands", lambda: curves(
        oscillator.band_table(range(16), [model.PRESET_V], name="band_table", groups=BAND_GROUPS)))
    if table is None:
        return found
    found["oscillator"] = table
    try:
        band = model.band_search(dict(params, **found), model.logic_constants(logic))["band"]
    except model.ModelError as error:
        parts.fail("band search", error)
        return found
    curve = parts.run("oscillator curve", lambda: curves(oscillator.band_table([band], BAND_VCTRL, name="band_curve")))
    if curve is None:
        return found
    found["oscillator"].update(curve)

    # Measure the varactor load, phase noise and pushing where that band locks
    # The varactor load waits behind the phase noise's three runs, ahead of the pump's and the paths' runs.
    try:
        vctrl = model.lock_vctrl(found, band)
    except model.ModelError as error:
        parts.fail("lock point", error)
        return found
    frequency = float(model.frequency_at(model.oscillator_curve(found, band), vctrl))
    step(f"varactor load, phase noise and pushing at band {band}, vctrl {vctrl:.3f} V")
    noise, capacitance = spice.in_parallel(lambda task: task(), [
        lambda: parts.run("oscillator phase noise", oscillator.vco_pn, band, vctrl, frequency),
        lambda: parts.run("varactor load", oscillator.c_vctrl, band, vctrl, rank=0.5)])
    if noise is not None:
        found["vco_pn"] = noise
    if capacitance is not None:
        found["c_vctrl"] = float(capacitance)
    pushing = parts.run("oscillator pushing", oscillator.ripple, band, vctrl)
    if pushing is not None:
        found["pushing"] = pushing
    return found


def path_inputs(parts):
    """Each path's jitter and the paths' delays per volt; a failed path leaves its own figures out."""
    def jitter(path):
        try:
            return paths.jitter([path])[path]
        except MEASUREMENT_ERRORS as error:
            parts.fail(f"{path} path jitter", error)
            return None

    # Each path's jitter runs its delay decks too, which delay_per_volt then reads back
    found = {"jitter": dict(zip(paths.PATHS, spice.in_parallel(jitter, paths.PATHS))), "delays": None}
    try:
        found["delays"] = paths.delay_per_volt()
    except MEASUREMENT_ERRORS as error:
        parts.fail("path delays", error)
    return found


def gather(logic, parts):
    """Model parameters from the block benches at this corner, at most spice.JOBS ngspice runs at once.

    A part that fails leaves its parameters out, so that the model leaves unprinted only the rows that need them.
    """
    params = {"corner": spice.corner(), "temperature_c": spice.temperature(), "vdd": spice.vdd()}
    params.update(parts.run("loop filter", trim.filter_values) or {})

    # Start the two long chains first: the cold start and the oscillator's band table, curve and runs at the lock
    # The pump's and then the paths' runs fill the free slots, because a waiting run of a chain starts ahead of
    # theirs. They start a second later, so that the chains' first runs have asked for their slots. The pump's
    # runs of 20 to 30 s go ahead of the paths' short ones, so that short runs fill the end.
    with ThreadPoolExecutor(4) as pool:
        cold = pool.submit(parts.run, "cold start", pump.startup, rank=0)
        oscillator_part = pool.submit(oscillator_inputs, parts, params, logic)
        clock.sleep(1)
        pump_part = pool.submit(parts.run, "pump", pump.model_inputs, rank=1)
        path_part = pool.submit(parts.run, "paths", path_inputs, parts, rank=2)
        found, pumped, timing = oscillator_part.result(), pump_part.result(), path_part.result()
        startup = cold.result()

    # Assemble the parameters
    pushing = found.pop("pushing", None)
    params.update(found)
    ripple = {}
    if pumped is not None:
        params.update({key: pumped[key] for key in ("icp_a", "pump_noise_a2_hz", "pump_on_s")})
        ripple.update(pump_offset_s_per_v=pumped["pump_offset"], pump_offset_iq_s_per_v=pumped["pump_offset_iq"])
    if pushing is not None:
        ripple.update({key: pushing[key] for key in ("vco_hz_per_v", "vco_iq_hz_per_v", "vco_parts",
                                                     "vco_static_hz_per_v", "vco_static_iq_hz_per_v")})
    jitter, delays = timing["jitter"], timing["delays"]
    for path, key in (("ref", "ref_path_jitter_s"), ("fb", "fb_path_jitter_s"), ("drv", "drv_jitter_s")):
        if jitter[path] is not None:
            params[key] = jitter[path]
    if delays is not None:
        ripple.update(fb_delay_s_per_v=delays["fb"], ref_delay_s_per_v=delays["ref"], drv_delay_s_per_v=delays["drv"])
    params["ripple"] = ripple
    if startup is not None:
        params["startup_s"] = float(startup)
    return params


def curves(table):
    return {int(band): {"vctrl": [float(v) for v in curve["vctrl"]], "freq_hz": [float(f) for f in curve["freq_hz"]]}
            for band, curve in table.items()}


def plot(figures, spectra, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = spectra["frequency_hz"]
    total = sum(spectra[name] for name in SOURCE_NAMES)
    figure, axes = pyplot.subplots(figsize=(8, 5))
    for name, label in SOURCE_NAMES.items():
        axes.semilogx(frequency, model.ssb_dbc(spectra[name]),
                      label=f"{label}: {figures[f'jitter_{name}_ps'] * 1e3:.0f} fs rms")
    axes.semilogx(frequency, model.ssb_dbc(total), "k", linewidth=2,
                  label=f"total: {figures['jitter_rms_ps']:.3f} ps rms")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at {spice.corner()}: estimate, model")
    axes.set_ylim(max(-200, float(np.min(model.ssb_dbc(total))) - 40), float(np.max(model.ssb_dbc(total))) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def row_lines(figures, failures, parts_failed):
    """The lines that the bench prints: each failed part and row with its reason, then the rows and every other figure.

    A row whose figure is missing is never printed as a number, so signoff fails it as not measured.
    """
    lines = [f"part {name} failed: {reason}" for name, reason in parts_failed.items()]
    for group, error in failures.items():
        rows = ", ".join(model.ROW_GROUPS[group])
        lines.append(f"{rows} not measured: {type(error).__name__}: {error}")
    for name in ROWS + tuple(sorted(set(figures) - set(ROWS))):
        if name in figures:
            lines.append(f"{name} = {figures[name]:.6g}")
    return lines


def main():
    started = clock.time()
    folder = spice.folder()
    logic = logic_params.read(ROOT / "rtl/towlok_pkg.sv")
    parts = Parts()
    params = gather(logic, parts)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # Run the model on the corner's parameters
    # A row group whose parameters or model fail is left unprinted, so its rows fail while the others are judged.
    step("model")
    figures, failures = model.evaluate_parts(params, logic)
    details = figures.pop("details")
    if "spectra" in details:
        plot(figures, details["spectra"], folder / "phase_noise.png")
    summary = {"corner": spice.corner(), "figures": figures, "failed_parts": parts.failed,
               "failed_rows": {group: str(error) for group, error in failures.items()},
               **{key: value for key, value in details.items() if key != "spectra"}}
    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")

    # Print the rows first, then every part
    figures["model_minutes"] = (clock.time() - started) / 60
    parts.report(folder / "run_times.json")
    for line in row_lines(figures, failures, parts.failed):
        print(line, flush=True)


if __name__ == "__main__":
    main()
