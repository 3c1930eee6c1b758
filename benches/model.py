"""Model bench"""

import json
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import logic_params, model, oscillator, paths, pump, spice, trim  # noqa: E402

BAND_VCTRL = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
ROWS = ("jitter_rms_ps", "dj_pp_ps", "bw_mhz", "peaking_db", "lock_time_us")
SOURCE_NAMES = {"vco": "oscillator", "pump": "pump current", "r1": "R1", "r3": "R3",
                "ref_path": "reference path", "fb_path": "fb path", "driver": "driver"}


def step(text):
    print(f"model {spice.corner()}: {text}", flush=True)


def gather(logic):
    """Model parameters from the block benches at this corner."""
    params = {"corner": spice.corner(), "temperature_c": spice.temperature(), "vdd": spice.vdd()}

    # Measure the loop filter
    step("loop filter")
    params.update(trim.filter_values())

    # Measure every band at the preset, then the whole curve of the band that the search keeps
    step("oscillator bands at the preset")
    params["oscillator"] = curves(oscillator.band_table(range(16), [model.PRESET_V]))
    band = model.band_search(params, model.logic_constants(logic))["band"]
    step(f"oscillator curve of band {band}")
    params["oscillator"].update(curves(oscillator.band_table([band], BAND_VCTRL)))

    # Measure the varactor load, phase noise and pushing where that band locks
    vctrl = model.lock_vctrl(params, band)
    step(f"varactor load, phase noise and pushing at band {band}, vctrl {vctrl:.3f} V")
    params["c_vctrl"] = float(oscillator.c_vctrl(band, vctrl))
    params["vco_pn"] = oscillator.vco_pn(band, vctrl)
    pushing = oscillator.ripple(band, vctrl)

    # Measure the pump
    step("pump current, noise and on-time")
    params["icp_a"] = {int(code): float(value) for code, value in pump.icp_per_code().items()}
    params["pump_noise_a2_hz"] = pump.noise()
    params["pump_on_s"] = float(pump.on_time())
    pump_offset = float(pump.offset_per_volt())

    # Measure the reference, fb and driver paths
    step("reference, fb and driver paths")
    jitter = paths.jitter()
    delays = paths.delay_per_volt()
    params.update(ref_path_jitter_s=jitter["ref"], fb_path_jitter_s=jitter["fb"], drv_jitter_s=jitter["drv"])
    params["ripple"] = {"vco_hz_per_v": pushing["vco_hz_per_v"], "vco_parts": pushing["vco_parts"],
                        "fb_delay_s_per_v": delays["fb"], "ref_delay_s_per_v": delays["ref"],
                        "pump_offset_s_per_v": pump_offset, "drv_delay_s_per_v": delays["drv"]}

    # Start the bias, oscillator and preset filter from cold
    step("cold start")
    params["startup_s"] = float(pump.startup())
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
    params = gather(logic)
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
    if failure:
        print(f"lock_time_us not measured: {failure}", flush=True)
    for name in ROWS + tuple(sorted(set(figures) - set(ROWS))):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
