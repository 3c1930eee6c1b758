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
SOURCE_NAMES = {"vco": "oscillator", "pump": "pump current", "r1": "R1", "r3": "R3",
                "ref_path": "reference path", "fb_path": "fb path", "driver": "driver"}


def step(text):
    spice.say(f"model {spice.corner()}: {text}")


class Parts:
    """Wall time of each part of the bench; the ngspice CPU time of its runs comes from spice.ledger."""

    def __init__(self):
        self.wall = {}

    def run(self, name, function, *arguments, rank=None):
        spice.part(name, rank)
        step(f"{name} starts")
        started = clock.time()
        result = function(*arguments)
        self.wall[name] = clock.time() - started
        step(f"{name} done in {self.wall[name] / 60:.2f} min")
        return result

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
    """Band table, the kept band's curve, the varactor load, phase noise and pushing."""
    found = {}

    # Measure every band at the preset, then the whole curve of the band that the search keeps
    # The bands go in two runs side by side, which cost one more first dwell and halve the chain's longest run.
    found["oscillator"] = parts.run("oscillator bands", lambda: curves(
        oscillator.band_table(range(16), [model.PRESET_V], name="band_table", groups=BAND_GROUPS)))
    band = model.band_search(dict(params, **found), model.logic_constants(logic))["band"]
    found["oscillator"].update(parts.run("oscillator curve", lambda: curves(
        oscillator.band_table([band], BAND_VCTRL, name="band_curve"))))

    # Measure the varactor load, phase noise and pushing where that band locks
    # The varactor load waits behind the phase noise's three runs, ahead of the pump's and the paths' runs.
    vctrl = model.lock_vctrl(found, band)
    frequency = float(model.frequency_at(model.oscillator_curve(found, band), vctrl))
    step(f"varactor load, phase noise and pushing at band {band}, vctrl {vctrl:.3f} V")
    found["vco_pn"], capacitance = spice.in_parallel(lambda task: task(), [
        lambda: parts.run("oscillator phase noise", oscillator.vco_pn, band, vctrl, frequency),
        lambda: parts.run("varactor load", oscillator.c_vctrl, band, vctrl, rank=0.5)])
    found["c_vctrl"] = float(capacitance)
    found["pushing"] = parts.run("oscillator pushing", oscillator.ripple, band, vctrl)
    return found


def path_inputs():
    # Each path's jitter runs its delay decks too, which delay_per_volt then reads back
    jitter = dict(zip(paths.PATHS, spice.in_parallel(lambda path: paths.jitter([path])[path], paths.PATHS)))
    return {"jitter": jitter, "delays": paths.delay_per_volt()}


def gather(logic, parts):
    """Model parameters from the block benches at this corner, at most spice.JOBS ngspice runs at once."""
    params = {"corner": spice.corner(), "temperature_c": spice.temperature(), "vdd": spice.vdd()}
    params.update(parts.run("loop filter", trim.filter_values))

    # Start the two long chains first: the cold start and the oscillator's band table, curve and runs at the lock
    # The pump's and then the paths' runs fill the free slots, because a waiting run of a chain starts ahead of
    # theirs. They start a second later, so that the chains' first runs have asked for their slots. The pump's
    # runs of 20 to 30 s go ahead of the paths' short ones, so that short runs fill the end.
    with ThreadPoolExecutor(4) as pool:
        cold = pool.submit(parts.run, "cold start", pump.startup, rank=0)
        oscillator_part = pool.submit(oscillator_inputs, parts, params, logic)
        clock.sleep(1)
        pump_part = pool.submit(parts.run, "pump", pump.model_inputs, rank=1)
        path_part = pool.submit(parts.run, "paths", path_inputs, rank=2)
        found, pumped, timing = oscillator_part.result(), pump_part.result(), path_part.result()
        startup = cold.result()

    # Assemble the parameters
    pushing = found.pop("pushing")
    params.update(found)
    params.update({key: pumped[key] for key in ("icp_a", "pump_noise_a2_hz", "pump_on_s")})
    jitter, delays = timing["jitter"], timing["delays"]
    params.update(ref_path_jitter_s=jitter["ref"], fb_path_jitter_s=jitter["fb"], drv_jitter_s=jitter["drv"])
    params["ripple"] = {"vco_hz_per_v": pushing["vco_hz_per_v"], "vco_parts": pushing["vco_parts"],
                        "fb_delay_s_per_v": delays["fb"], "ref_delay_s_per_v": delays["ref"],
                        "pump_offset_s_per_v": pumped["pump_offset"], "drv_delay_s_per_v": delays["drv"]}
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


def main():
    started = clock.time()
    folder = spice.folder()
    logic = logic_params.read(ROOT / "rtl/towlok_pkg.sv")
    parts = Parts()
    params = gather(logic, parts)
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # Run the model on the corner's parameters
    # A failed cold start leaves lock_time_us unprinted, so its row fails while the other rows are still judged.
    step("model")
    failure = None
    try:
        figures = model.evaluate(params, logic)
    except model.ModelError as error:
        if not hasattr(error, "figures"):
            raise
        failure, figures = error, dict(error.figures, details=error.details)
    details = figures.pop("details")
    plot(figures, details["spectra"], folder / "phase_noise.png")
    summary = {"corner": spice.corner(), "figures": figures, "failure": str(failure or ""),
               **{key: value for key, value in details.items() if key != "spectra"}}
    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")

    # Print the rows first, then every part
    figures["model_minutes"] = (clock.time() - started) / 60
    parts.report(folder / "run_times.json")
    if failure:
        print(f"lock_time_us not measured: {failure}", flush=True)
    for name in ROWS + tuple(sorted(set(figures) - set(ROWS))):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
