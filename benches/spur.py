"""Reference spur in lock"""

import json
import sys
import threading
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import fallback, loop_runs, measure, preset, spice, spur  # noqa: E402
from towlok.loop_runs import LATE_RELEASE, PERIOD, PROBES, RELEASE, SETTLING_PROBES  # noqa: E402

# The run starts in lock, so only the static phase error and the slow bias nodes are left to settle.
# The 250 MHz ripple over the last 32 cycles reads within 0.15 dB of its value 80 ns later at tt and
# ss_hot. It keeps drifting slowly, to 0.5 dB lower at tt and 0.3 dB higher at ss_hot by 840 ns.
SETTLE = 320e-9
# The probe releases div8 at 20 ns, not at the lock run's 40 ns, because the model takes only the
# shape of fb's first edge and its phase to the reference from it. Its first edge then lands 1.7 ps
# later in the reference cycle and its rise time within 0.1 ps.
PROBE_RELEASE = RELEASE
WINDOW_CYCLES = 32
DRIFT_CYCLES = 10
HARMONICS = 3
# The lock row's own limit: a loop further off than this is not in lock, and its ripple means nothing
LOCK_LIMIT_PS = 50
_slots = threading.BoundedSemaphore(spice.JOBS)


def held(task):
    with _slots:
        return task()


def say(text):
    spice.say(f"spur {spice.corner()}: {text}")


def window(time, value, cycles):
    """The trace from the last sample at or before the start of its last cycles reference cycles."""
    start = time[-1] - cycles * PERIOD
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    return time[first:], value[first:]


def fitted_oscillator(header, band, vctrl, points):
    """The band's three-point curve, the varactor's load and the probe's fb edge, run side by side."""
    third = fallback.third_vctrl(points, vctrl)
    frequency, capacitance, probed = spice.in_parallel(held, [
        lambda: loop_runs.oscillator_frequency(header, band, third),
        lambda: loop_runs.varactor_capacitance(header, band, vctrl),
        lambda: loop_runs.probe(header, band, vctrl, PROBE_RELEASE)])
    say(f"band {band}: {frequency / 1e9:.5f} GHz at {third:.3f} V, c_vctrl {capacitance * 1e15:.0f} fF")
    vectors, first, reference_path, _ = probed
    points = sorted(points + [(third, frequency)])
    fit = fallback.curve(points, vctrl)
    edge = fallback.fb_edge(vectors["time"], vectors[PROBES["feedback"]], PROBE_RELEASE, spice.vdd())
    return points, fit, capacitance, edge, first, reference_path


def lock_run(header, vctrl, model_line, first, reference_path):
    """Bias, detector, pump, filter and div4 on transistors around the fitted oscillator, started in lock."""
    reference_delay = preset.reference_delay(first, reference_path, 0.0, PERIOD)
    stop = LATE_RELEASE + SETTLE
    start = {"vcp": vctrl, "zero": vctrl, "vctrl": vctrl}
    deck = loop_runs.settling_deck("spur_lock", header, start, model_line, reference_delay, stop)
    vectors, cpu, wall = held(lambda: spice.launch_transient("spur_lock", deck))
    say(f"lock run: {stop * 1e9:.0f} ns in {wall / 60:.1f} min ({cpu:.0f} s CPU)")
    return vectors, stop


def main():
    started = clock.time()
    header = spice.header()

    # Band and control voltage of the preset
    spice.part("search")
    band, vctrl, _, points = loop_runs.search(header)

    # Oscillator fitted at the corner
    spice.part("fit")
    points, fit, capacitance, edge, first, reference_path = fitted_oscillator(header, band, vctrl, points)
    model_line = fallback.instance(fit, capacitance, edge, spice.vdd())
    say(f"fitted model: f {fit['frequency'] / 1e9:.5f} GHz at {vctrl:.4f} V, slope {fit['slope'] / 1e6:.1f} MHz/V, "
        f"bend {fit['bend'] / 1e6:.0f} MHz/V2, first fb edge {edge['first'] * 1e9:.4f} ns, "
        f"rise {edge['rise'] * 1e12:.1f} ps, duty {edge['duty'] * 100:.1f} %")

    # Lock run at the nominal pump code
    # Start the filter where the fitted oscillator runs at 4 GHz. The preset comes from a line through two points
    # and stood 4.3 MHz off the curve at ff_hot, where the loop of about 2.6 MHz had not settled that by the window.
    spice.part("lock")
    start = fallback.lock_vctrl(fit)
    say(f"lock run starts at {start:.4f} V, the fitted curve's 4 GHz point")
    vectors, stop = lock_run(header, start, model_line, first, reference_path)
    time = vectors["time"]
    reference = loop_runs.edges(vectors, "reference", SETTLING_PROBES)
    feedback = loop_runs.edges(vectors, "feedback", SETTLING_PROBES)
    reference = reference[reference < stop - PERIOD / 2]
    offsets = measure.phase_offsets(measure.last_reference_edges(reference, WINDOW_CYCLES), feedback)
    lock_error = measure.lock_error_ps(reference, feedback, WINDOW_CYCLES)
    if lock_error > LOCK_LIMIT_PS:
        raise SystemExit(f"the loop is not in lock: fb is up to {lock_error:.1f} ps off over the last "
                         f"{WINDOW_CYCLES} reference cycles")

    # Ripple on vctrl and vcp over the last whole reference cycles
    ripple, level, slope = spur.harmonics(*window(time, vectors["v(vctrl)"], WINDOW_CYCLES), count=HARMONICS)
    pump_ripple, _, _ = spur.harmonics(*window(time, vectors["v(vcp)"], WINDOW_CYCLES), count=HARMONICS)

    # Oscillator gain where the loop locked, then the sidebands
    kvco = spur.fitted_gain(fit, level, points)
    sidebands = spur.spurs(*window(time, vectors["v(vctrl)"], WINDOW_CYCLES), kvco, count=HARMONICS)

    figures = {
        "ref_spur_dbc": sidebands[0]["dbc"],
        "spur_500mhz_dbc": sidebands[1]["dbc"],
        "spur_750mhz_dbc": sidebands[2]["dbc"],
        **{f"ripple_{250 * k}mhz_uv": amplitude * 1e6 for k, amplitude in enumerate(ripple, start=1)},
        **{f"vcp_ripple_{250 * k}mhz_uv": amplitude * 1e6 for k, amplitude in enumerate(pump_ripple, start=1)},
        "kvco_mhz_per_v": kvco / 1e6,
        "lock_vctrl_v": level,
        "vctrl_drift_uv": slope * WINDOW_CYCLES * PERIOD * 1e6,
        "vctrl_wander_uvpp": spur.wander(*window(time, vectors["v(vctrl)"], WINDOW_CYCLES)) * 1e6,
        "lock_offset_ps": float(np.mean(offsets[1:])) * 1e12,
        "lock_error_ps": lock_error,
        "drift_ps": measure.drift_ps(reference, feedback, DRIFT_CYCLES),
        "preset_band": band,
        "preset_vctrl_v": vctrl,
        "start_vctrl_v": start,
        "c_vctrl_ff": capacitance * 1e15,
        "window_cycles": WINDOW_CYCLES,
        "sim_ns": stop * 1e9,
    }
    for line in spice.ledger_lines():
        say(line)
    figures["spur_cpu_s"] = spice.children_cpu_s()
    figures["spur_minutes"] = (clock.time() - started) / 60
    say(f"band {band}, pump code {loop_runs.PUMP_CODE}, started in lock and settled for {SETTLE * 1e9:.0f} ns, "
        f"ripple over the last {WINDOW_CYCLES} reference cycles")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)

    summary = {"corner": spice.corner(), "figures": figures, "fit": {**fit, "c_vctrl": capacitance, **edge},
               "points": points}
    (spice.folder() / "spur_summary.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    main()
