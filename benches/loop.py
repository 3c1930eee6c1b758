"""Closed-loop transient on transistors"""

import argparse
import json
import sys
import time as clock
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import fallback, loop_runs, measure, preset, spice, standins as standin_library  # noqa: E402
from towlok.loop_runs import (  # noqa: E402
    LATE_RELEASE, PERIOD, PROBES, PUMP_CODE, RELEASE, SETTLING_PROBES, counted_before_release, edges, first_pulses,
    free_running, loop_deck, oscillator_frequency, probe, search, settling_deck, tank_edges, varactor_capacitance)

# Run lengths
# The search's oscillator runs count from 18 to 30 ns, once the varactor bias has taken up the tank's
# rectified current. The probe runs 6 ns past the release, which holds the two fb edges that give
# the model's edge shape, and counts the oscillator over the 14 ns before the release.
# The specification's settling run goes on 1 us past the release, and its lock rows read its last 20 cycles.
SETTLE = 1.0e-6
STEP = 200e-12
# The transistor run starts in lock with fb this much late. It stands well clear of the static phase
# error, the 1 ps scatter of the offsets and the few ps that the oscillator's own drift adds over the
# run, and stays far inside the detector's linear range, so the pump's correction reads to a few percent.
LOCK_STEP = 60e-12
# The count row's window is the last 20 reference cycles. The run gives the pump 13 cycles before
# that window, because the step's own correction moves fb by about a third of an oscillator cycle,
# which can put one edge more or less into a window that holds it.
LOCK_CYCLES = 33
WINDOW_CYCLES = 20
DRIFT_CYCLES = 10
# The free-running run covers every reference cycle of the transistor run, so the model gets the drift of each
TRANSISTOR_STOP = LATE_RELEASE + LOCK_CYCLES * PERIOD + 1e-9


def arguments():
    parser = argparse.ArgumentParser(description="whole transistor loop at the corner that signoff sets")
    parser.add_argument("--standin", default="",
                        help="cells replaced by their behavioural stand-ins, with commas between them (bring-up only)")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor loop for 1 us instead of the settling and transistor runs")
    return parser.parse_args()


def standin_file(names):
    """Write the named stand-ins, and only those, into the run folder."""
    path = spice.folder() / "standins.spice"
    path.write_text(standin_library.select(names))
    return path


def block_parameters(header, band, vctrl, points, capacitance=None):
    """Model parameters from this run's own measurements at the corner."""
    from towlok import pump, trim

    spice.part("model inputs")
    filter_values = trim.filter_values()
    # Take the pump current at the loop's own vcp
    current = pump.icp_per_code([PUMP_CODE], vcp=round(vctrl, 3))
    if capacitance is None:
        capacitance = varactor_capacitance(header, band, vctrl)
    print(f"model inputs: icp {current[PUMP_CODE] * 1e6:.1f} uA, c_vctrl {capacitance * 1e15:.0f} fF, "
          + ", ".join(f"{key} {value:.4g}" for key, value in filter_values.items()), flush=True)
    table = points if isinstance(points, dict) else {"vctrl": [v for v, _ in points], "freq_hz": [f for _, f in points]}
    return {
        "corner": spice.corner(), "temperature_c": spice.temperature(), "vdd": spice.vdd(),
        "oscillator": {band: table},
        "icp_a": {PUMP_CODE: current[PUMP_CODE]},
        "c_vctrl": capacitance,
        **{key: filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3")},
    }


def traces(time, vctrl, reference, after_release, offsets):
    """A run's phase offsets (ps) at each reference edge and vctrl averaged over each reference cycle, for the plots."""
    middles, averages = measure.cycle_averages(time, vctrl, reference)
    return {"phase_ps": [[float(t), float(o) * 1e12] for t, o in zip(after_release, offsets)],
            "vctrl": [[float(t), float(v)] for t, v in zip(middles, averages)]}


def report(figures, keys):
    for key in keys:
        print(f"{key} = {figures[key]:.6g}", flush=True)


def model_failed(failure):
    # Keep the traceback out of the log, where its source lines would read as figures
    (spice.folder() / "model_error.txt").write_text(traceback.format_exc())
    print(f"model_error_pct not measured: {type(failure).__name__}: {failure} (traceback in model_error.txt)",
          flush=True)


def full_loop(header, standins, band, vctrl, slope, points):
    """The whole transistor loop for 1 us after the release, then the model's response to the same step."""
    spice.part("probe")
    _, first, reference_path, cpu_first = probe(header, band, vctrl)
    reference_delay = preset.reference_delay(first, reference_path, STEP, PERIOD)

    # Whole loop
    stop = RELEASE + SETTLE
    print(f"loop run: {stop * 1e9:.0f} ns", flush=True)
    start = {"vcp": vctrl, "zero": vctrl, "vctrl": vctrl}
    spice.part("loop")
    deck = loop_deck("loop", header, band, start, reference_delay, stop)
    vectors, cpu_loop, wall_loop = spice.launch_transient("loop", deck)
    time = vectors["time"]
    reference = edges(vectors, "reference")
    feedback = edges(vectors, "feedback")
    tank = tank_edges(vectors)

    # Keep reference edges with a feedback edge on either side inside the run
    reference = reference[reference < stop - PERIOD / 2]
    window = measure.last_reference_edges(reference, WINDOW_CYCLES)
    start_window, stop_window = window[0], window[-1]
    output = vectors["v(outp)"] - vectors["v(outn)"]
    after_release = reference[reference > RELEASE]
    offsets = measure.phase_offsets(after_release, feedback)

    figures = {
        "lock_error_ps": measure.lock_error_ps(reference, feedback, WINDOW_CYCLES),
        "drift_ps": measure.drift_ps(reference, feedback, DRIFT_CYCLES),
        "count_error": measure.count_error(reference, tank, WINDOW_CYCLES),
        "swing_mvpp": measure.swing_mvpp(time, output, start_window, stop_window),
        "duty_pct": measure.duty_pct(time, output, start_window, stop_window),
        "power_mw": measure.average_power_mw(time, vectors["v(vdd)"], -vectors["i(vsupply)"], start_window, stop_window),
        # Signed, so a step of the wrong sign fails its row
        "initial_step_ps": offsets[0] * 1e12,
        "standin_blocks": len(standins),
        "preset_band": band,
        "preset_vctrl_v": vctrl,
        "kvco_preset_mhz_per_v": slope / 1e6,
        "final_vctrl_v": measure.time_average(time, vectors["v(xtop.vctrl)"], start_window, stop_window),
        "sim_ns": stop * 1e9,
        "loop_cpu_s": cpu_loop + cpu_first,
    }
    summary = {"corner": spice.corner(), "standins": standins, "figures": figures,
               **traces(time, vectors["v(xtop.vctrl)"], reference, after_release, offsets)}
    print(f"loop run: {stop * 1e9:.0f} ns simulated in {wall_loop / 60:.1f} min ({cpu_loop:.0f} s CPU)", flush=True)
    report(figures, figures)

    # Model against the transistor loop, for the same step from the same preset
    # A failure here leaves model_error_pct unprinted, so its row fails, while the loop's own rows are still judged.
    try:
        from towlok import model

        if "vco" in (name.lower() for name in standins):
            raise measure.MeasureError("the stand-in oscillator puts no varactor on vctrl, and the model needs its capacitance")
        params = block_parameters(header, band, vctrl, points)
        response = model.step_response(params, band, PUMP_CODE, vctrl, offsets[0], len(offsets))
        figures["model_error_pct"] = measure.model_error_pct(offsets, response, offsets[0])
    except Exception as failure:
        model_failed(failure)
    else:
        summary["model_ps"] = [[float(t), float(o) * 1e12] for t, o in zip(after_release, response)]
        summary["model_params"] = params
        print(f"model_error_pct = {figures['model_error_pct']:.6g}", flush=True)
    return figures, summary


def task(name, function, *arguments, after=()):
    """function(*arguments) under a part name of the CPU ledger, once the futures in after are done."""
    def run():
        for future in after:
            future.result()
        spice.part(name)
        return function(*arguments)
    return run


def settling_run(header, fitted, vctrl):
    """The 200 ps step from the preset with the behavioural oscillator and dividers, fitted at the corner."""
    started = clock.time()
    reference_delay = preset.reference_delay(fitted["first"], fitted["reference_path"], STEP, PERIOD)
    stop = LATE_RELEASE + SETTLE
    start = {"vcp": vctrl, "zero": vctrl, "vctrl": vctrl}
    vectors, cpu, _ = spice.launch_transient("settling", settling_deck("settling", header, start, fitted["line"],
                                                                       reference_delay, stop))
    time = vectors["time"]
    reference = edges(vectors, "reference", SETTLING_PROBES)
    feedback = edges(vectors, "feedback", SETTLING_PROBES)
    reference = reference[reference < stop - PERIOD / 2]
    after_release = reference[reference > LATE_RELEASE]
    offsets = measure.phase_offsets(after_release, feedback)
    window = measure.last_reference_edges(reference, WINDOW_CYCLES)
    lock = measure.last_reference_edges(reference, DRIFT_CYCLES)
    final = {node: measure.time_average(time, vectors[f"v({name})"], lock[0], lock[-1])
             for node, name in (("vcp", "vcp"), ("zero", "xlf.zero"), ("vctrl", "vctrl"))}

    figures = {
        "lock_error_ps": measure.lock_error_ps(reference, feedback, WINDOW_CYCLES),
        "drift_ps": measure.drift_ps(reference, feedback, DRIFT_CYCLES),
        # Signed, so a step of the wrong sign fails its row
        "initial_step_ps": offsets[0] * 1e12,
        "settling_lock_offset_ps": float(np.mean(offsets[-DRIFT_CYCLES:])) * 1e12,
        "settling_final_vctrl_v": final["vctrl"],
        "settling_final_vcp_v": final["vcp"],
        "settling_final_zero_v": final["zero"],
        "settling_sim_ns": stop * 1e9,
        "settling_alone_cpu_s": cpu,
        "settling_alone_minutes": (clock.time() - started) / 60,
    }
    run = {"name": "settling run", **traces(time, vectors["v(vctrl)"], reference, after_release, offsets),
           "window_ns": [window[0] * 1e9, window[-1] * 1e9]}
    return figures, run, offsets


def transistor_run(header, band, start):
    """Every block on transistors, started in lock with fb LOCK_STEP late, for LOCK_CYCLES after the release."""
    started = clock.time()

    # Find fb's first edge at the run's own start
    # The tank runs 40 ns at the start voltage before the release, so a start away from the preset moves the tank's
    # phase there, and the dividers can then let fb go a whole tank cycle later than in the probe at the preset.
    if not start["vcp"] == start["zero"] == start["vctrl"]:
        raise SystemExit("the transistor run's probe needs vcp, the zero and vctrl at one voltage")
    spice.part("transistor probe")
    _, first, reference_path, probe_cpu = probe(header, band, start["vctrl"], LATE_RELEASE, "transistor_probe")
    spice.part("transistor")
    print(f"transistor run's probe: first fb edge {first * 1e9:.4f} ns at {start['vctrl']:.4f} V", flush=True)

    # The lock offset of the settling run is not known yet, so the step is taken from a zero offset
    reference_delay = preset.reference_delay(first, reference_path, LOCK_STEP, PERIOD)
    vectors, cpu, _ = spice.launch_transient("transistor", loop_deck("transistor", header, band, start, reference_delay,
                                                                     TRANSISTOR_STOP, LATE_RELEASE))
    time = vectors["time"]
    reference = edges(vectors, "reference")
    feedback = edges(vectors, "feedback")
    tank = tank_edges(vectors)
    reference = reference[reference < TRANSISTOR_STOP - PERIOD / 2]
    after_release = reference[reference > LATE_RELEASE]
    if len(after_release) < WINDOW_CYCLES + 1:
        raise SystemExit(f"the transistor run holds {len(after_release)} reference edges after the release, "
                         f"{WINDOW_CYCLES + 1} needed")
    window = measure.last_reference_edges(after_release, WINDOW_CYCLES)
    start_window, stop_window = window[0], window[-1]
    output = vectors["v(outp)"] - vectors["v(outn)"]
    offsets = measure.phase_offsets(after_release, feedback)

    figures = {
        "count_error": measure.count_error(after_release, tank, WINDOW_CYCLES),
        "transistor_window_largest_offset_ps": measure.lock_error_ps(after_release, feedback, WINDOW_CYCLES),
        "swing_mvpp": measure.swing_mvpp(time, output, start_window, stop_window),
        "duty_pct": measure.duty_pct(time, output, start_window, stop_window),
        "power_mw": measure.average_power_mw(time, vectors["v(vdd)"], -vectors["i(vsupply)"], start_window, stop_window),
        "standin_blocks": 0,
        "transistor_last_offset_ps": offsets[-1] * 1e12,
        "transistor_sim_ns": TRANSISTOR_STOP * 1e9,
        "transistor_cpu_s": cpu,
        "transistor_probe_cpu_s": probe_cpu,
        "transistor_first_fb_ns": first * 1e9,
        "transistor_minutes": (clock.time() - started) / 60,
        "transistor_start_vcp_v": start["vcp"],
    }
    run = {"name": "transistor run", **traces(time, vectors["v(xtop.vctrl)"], reference, after_release, offsets),
           "start": start}
    return figures, run, offsets, after_release


def fitted_model(band, vctrl, points, capacitance, probed):
    """The behavioural oscillator's fit and instance line, the probe's fb edge and the free-running gap."""
    vectors, first, reference_path, _ = probed
    edge = fallback.fb_edge(vectors["time"], vectors[PROBES["feedback"]], LATE_RELEASE, spice.vdd())
    free_running_hz = counted_before_release(tank_edges(vectors))
    fit = fallback.curve(points, vctrl)
    print(f"fitted model: f {fit['frequency'] / 1e9:.5f} GHz at {vctrl:.4f} V, slope {fit['slope'] / 1e6:.1f} MHz/V, "
          f"bend {fit['bend'] / 1e6:.0f} MHz/V2, c_vctrl {capacitance * 1e15:.0f} fF, first fb edge "
          f"{edge['first'] * 1e9:.4f} ns, rise {edge['rise'] * 1e12:.1f} ps, duty {edge['duty'] * 100:.1f} %, "
          f"transistor oscillator {free_running_hz / 1e9:.5f} GHz before the release", flush=True)
    return {"fit": fit, "edge": edge, "first": first, "reference_path": reference_path,
            "free_running_hz": free_running_hz,
            "line": fallback.instance(fit, capacitance, edge, spice.vdd())}


def disturbances(free_edges, after_release, cycles, pulse_charges, current):
    """The transistor loop's drift (Hz a cycle) and first-pulse phase errors (s) for the model."""
    # Drift from the count before the release, in each of the transistor run's reference cycles
    counted = counted_before_release(free_edges)
    drift = measure.window_frequencies(free_edges, after_release[:cycles], PERIOD) - counted

    # Extra charge into vcp in the first cycles, as the phase error that would take it off
    charges, offsets = pulse_charges
    if np.max(np.abs(offsets)) > PERIOD / 4:
        raise measure.MeasureError(f"fb stands {np.max(np.abs(offsets)) * 1e12:.0f} ps off the reference in the "
                                   "pump's pulse run, outside the detector's linear range")
    excess = measure.first_cycles_excess(charges, offsets, current)
    return drift, -excess / current, excess, offsets


def two_runs(header, band, vctrl, slope, points):
    """The settling run and the transistor run started in lock, side by side, then the model against both."""
    from towlok import model

    started = clock.time()
    third = fallback.third_vctrl(points, vctrl)

    # Short runs of the fit and the model's disturbances, the probe first because both runs wait for it
    with ThreadPoolExecutor(7) as pool:
        probing = pool.submit(task("probe", probe, header, band, vctrl, LATE_RELEASE))
        curve = pool.submit(task("third point", oscillator_frequency, header, band, third))
        loading = pool.submit(task("varactor", varactor_capacitance, header, band, vctrl))
        free = pool.submit(task("free running", free_running, header, band, vctrl, TRANSISTOR_STOP + PERIOD,
                                after=[curve]))
        pulses = pool.submit(task("first pulses", lambda: first_pulses(header, vctrl, LOCK_STEP, probing.result()[2]),
                                  after=[loading, probing]))
        frequency, capacitance, probed = curve.result(), loading.result(), probing.result()
        print(f"band {band}: {frequency / 1e9:.5f} GHz at {third:.3f} V", flush=True)
        points = sorted(points + [(third, frequency)])
        fitted = fitted_model(band, vctrl, points, capacitance, probed)
        start, lock, gap = fallback.lock_start(fitted["fit"], fitted["free_running_hz"], vctrl)

        # Settling run and transistor run
        # The transistor run starts at the fitted curve's lock voltage, moved to take out the gap between
        # the probe's count and the curve, with no current in the filter, so it needs nothing from the settling run.
        transistor_job = pool.submit(task("transistor", transistor_run, header, band, start))
        settling_job = pool.submit(task("settling", settling_run, header, fitted, vctrl))
        settling, settling_summary, settling_offsets = settling_job.result()
        transistor, transistor_summary, transistor_offsets, after_release = transistor_job.result()
        free_edges, pulse_charges = free.result(), pulses.result()

    ledger = spice.ledger_by_part()
    settling["settling_cpu_s"] = settling["settling_alone_cpu_s"] + ledger["probe"][1]
    settling["settling_minutes"] = settling["settling_alone_minutes"] + ledger["probe"][2] / 60
    print("settling run: bias, pfd, cp, lf and div4 on transistors, oscillator, div2 and div8 behavioural "
          f"(fitted at {spice.corner()}), 200 ps step from the preset, {settling['settling_sim_ns']:.0f} ns", flush=True)
    report(settling, settling)
    transistor["free_running_gap_mhz"] = gap / 1e6
    transistor["transistor_lock_vctrl_v"] = lock
    print(f"transistor run: every block on transistors, started in lock with fb {LOCK_STEP * 1e12:.0f} ps late, "
          f"{transistor['transistor_sim_ns']:.0f} ns", flush=True)
    report(transistor, transistor)
    figures = {"preset_band": band, "preset_vctrl_v": vctrl, "kvco_preset_mhz_per_v": slope / 1e6,
               **settling, **transistor}
    settling_summary.update({"fit": {**fitted["fit"], "c_vctrl": capacitance, **fitted["edge"]},
                             "free_running_hz": fitted["free_running_hz"]})
    summary = {"corner": spice.corner(), "standins": [], "figures": figures,
               "runs": {"settling": settling_summary, "transistor": transistor_summary}}
    transistor_summary["lock_offset_ps"] = settling["settling_lock_offset_ps"]

    # Model against both runs
    # A failure here leaves the model's figures unprinted, so their rows fail, while the runs' own rows are still judged.
    try:
        low, high = points[0][0], points[-1][0]
        params = block_parameters(header, band, vctrl, fallback.oscillator_table(fitted["fit"], low, high), capacitance)
        current = params["icp_a"][PUMP_CODE]
        lock_offset = fallback.equilibrium_offset(settling["settling_lock_offset_ps"] * 1e-12,
                                                  settling["settling_final_vcp_v"], settling["settling_final_zero_v"],
                                                  params["r1"], current)
        relative = transistor_offsets - lock_offset
        drift, first_errors, excess, pulse_offsets = disturbances(free_edges, after_release, len(relative),
                                                                  pulse_charges, current)
        response = fallback.step_response(params, band, PUMP_CODE, vctrl, settling_offsets[0], len(settling_offsets),
                                          first_errors)
        settling_error = measure.model_error_pct(settling_offsets, response, settling_offsets[0])
        own = fallback.step_response(params, band, PUMP_CODE, lock, relative[0], len(relative), first_errors, drift)
        transistor_error = measure.model_error_pct(relative, own, relative[0])
        transistor_gap = measure.window_gap_ps(relative, own, WINDOW_CYCLES)
        correction = measure.correction_ratio(transistor_offsets, lock_offset, own)

        # The model without the transistor loop's disturbances, for the record
        plain = model.step_response(params, band, PUMP_CODE, lock, relative[0], len(relative))
        plain_settling = model.step_response(params, band, PUMP_CODE, vctrl, settling_offsets[0], len(settling_offsets))
    except Exception as failure:
        model_failed(failure)
    else:
        figures.update({
            "settling_equilibrium_offset_ps": lock_offset * 1e12,
            "transistor_step_ps": relative[0] * 1e12,
            "first_pulse_fc": float(np.sum(excess)) * 1e15,
            "first_pulse_offset_ps": float(np.mean(pulse_offsets)) * 1e12,
            "oscillator_drift_mhz": float(drift[-1]) / 1e6,
            "model_error_settling_pct": settling_error, "model_error_transistor_pct": transistor_error,
            "model_error_pct": max(settling_error, transistor_error), "correction_ratio": correction,
            "transistor_model_gap_ps": transistor_gap,
            "model_error_settling_plain_pct": measure.model_error_pct(settling_offsets, plain_settling,
                                                                      settling_offsets[0]),
            "model_error_transistor_plain_pct": measure.model_error_pct(relative, plain, relative[0]),
        })
        transistor_summary["lock_offset_ps"] = lock_offset * 1e12
        settling_summary["model_ps"] = [[t, float(o) * 1e12] for (t, _), o in zip(settling_summary["phase_ps"], response)]
        transistor_summary["model_ps"] = [[float(t), float(o + lock_offset) * 1e12] for t, o in zip(after_release, own)]
        transistor_summary["drift_hz"] = [float(value) for value in drift]
        summary["model_params"] = params
        print("model: the phase-domain model on this bench's block measurements, against each run's own step, "
              "with the pump's first-pulse charge and, for the transistor run, the free-running oscillator's drift",
              flush=True)
        report(figures, ["settling_equilibrium_offset_ps", "transistor_step_ps", "first_pulse_fc",
                         "first_pulse_offset_ps", "oscillator_drift_mhz", "model_error_settling_pct",
                         "model_error_transistor_pct", "model_error_pct", "correction_ratio", "transistor_model_gap_ps",
                         "model_error_settling_plain_pct", "model_error_transistor_plain_pct"])
    print(f"runs side by side: {(clock.time() - started) / 60:.1f} min", flush=True)
    return figures, summary


def cpu_by_run(figures):
    """Print each part's ngspice runs with their CPU seconds, and the bench's whole CPU."""
    for name, (runs, cpu, wall) in spice.ledger_by_part().items():
        print(f"{name}: {runs} ngspice runs, {cpu:.0f} s CPU, {wall / 60:.1f} min", flush=True)
        key = f"{name.replace(' ', '_')}_cpu_s"
        if key not in figures:
            figures[key] = cpu
            print(f"{key} = {cpu:.6g}", flush=True)
    # Every child has ended, so this holds the block measurements of the model too
    figures["bench_cpu_s"] = spice.children_cpu_s()
    print(f"bench_cpu_s = {figures['bench_cpu_s']:.6g}", flush=True)


def main():
    options = arguments()
    started = clock.time()
    standins = standin_library.parse(options.standin)
    if standins and not options.full:
        raise SystemExit("stand-ins are for bring-up, which runs the whole loop: add --full")
    extra = [standin_file(standins)] if standins else []
    if standins:
        loop_runs.SOLVER = ".option method=trap"
    header = spice.header(extra)
    print(f"stand-ins: {', '.join(standins) or 'none'}", flush=True)

    # Preset band and control voltage
    spice.part("search")
    band, vctrl, slope, points = search(header)

    if options.full:
        figures, summary = full_loop(header, standins, band, vctrl, slope, points)
    else:
        figures, summary = two_runs(header, band, vctrl, slope, points)

    cpu_by_run(figures)
    figures["loop_minutes"] = (clock.time() - started) / 60
    print(f"loop_minutes = {figures['loop_minutes']:.3g}", flush=True)
    (spice.folder() / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    main()
