"""Supply ripple bench"""

import argparse
import json
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import fallback, loop_runs, measure, oscillator, preset, pump, ripple, spice  # noqa: E402
from towlok.loop_runs import LATE_RELEASE, PERIOD  # noqa: E402

# Run lengths, in reference cycles after div8's release
# The loop starts in lock with its filter at rest, and the ripple runs from time 0. The first ripple
# period lets the start and the loop's own response to the ripple's onset die out.
SETTLE_CYCLES = ripple.CYCLES_PER_RIPPLE
PERIODS = 2
# Edge times need 200 steps a tank cycle, where the loop bench's frequency runs take 50
MAX_STEP = "1.25p"
STOP = LATE_RELEASE + (SETTLE_CYCLES + PERIODS * ripple.CYCLES_PER_RIPPLE) * PERIOD + 1e-9


def arguments():
    parser = argparse.ArgumentParser(description="10 MHz supply ripple at the corner that signoff sets")
    parser.add_argument("--inputs", action="store_true",
                        help="check the model's ripple inputs instead: the pushing and tail steps at three starts, "
                             "and the pump's offset from rail steps against the ripple run")
    return parser.parse_args()


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def fine_steps(deck):
    """The loop deck with the transient's largest step cut to MAX_STEP."""
    line = f"tran 1p {STOP:.6e} 0 5p\n"
    if deck.count(line) != 1:
        raise SystemExit("the loop deck's transient line was not found once")
    return deck.replace(line, f"tran 1p {STOP:.6e} 0 {MAX_STEP}\n")


def with_ripple(deck):
    """The loop deck with RIPPLE_VPP of 10 MHz on the shared rail."""
    line = f"vsupply vdd 0 {spice.vdd()}\n"
    if deck.count(line) != 1:
        raise SystemExit("the loop deck's supply line was not found once")
    return deck.replace(line, ripple.rail_source(spice.vdd()) + "\n")


def lock_point(header):
    """Band, start voltages and reference delay for a run that starts in lock, as the loop bench's transistor run."""
    band, vctrl, _, points = loop_runs.search(header)
    third = fallback.third_vctrl(points, vctrl)
    probed, frequency = spice.in_parallel(lambda task: task(), [
        lambda: loop_runs.probe(header, band, vctrl, LATE_RELEASE),
        lambda: loop_runs.oscillator_frequency(header, band, third)])
    vectors, first, reference_path, _ = probed
    points = sorted(points + [(third, frequency)])
    free_running = loop_runs.counted_before_release(loop_runs.tank_edges(vectors))
    start, lock, gap = fallback.lock_start(fallback.curve(points, vctrl), free_running, vctrl)
    delay = preset.reference_delay(first, reference_path, 0.0, PERIOD)
    print(f"lock point: band {band}, preset {vctrl:.4f} V, lock on the fitted curve {lock:.4f} V, "
          f"free-running gap {gap / 1e6:.2f} MHz, filter started at {start['vctrl']:.4f} V", flush=True)
    return band, start, delay


def in_lock(name, vectors, window):
    """Count error and largest offset over the window; a run out of lock ends the bench."""
    reference = loop_runs.edges(vectors, "reference")
    feedback = loop_runs.edges(vectors, "feedback")
    tank = loop_runs.tank_edges(vectors)
    reference = reference[(reference >= window[0]) & (reference <= window[1])]
    cycles = len(reference) - 1
    count = measure.count_error(reference, tank, cycles)
    offsets = measure.phase_offsets(reference, feedback)
    print(f"{name}: count error {count} over {cycles} reference cycles, offset {np.min(offsets) * 1e12:.2f} to "
          f"{np.max(offsets) * 1e12:.2f} ps", flush=True)
    if count != 0:
        raise SystemExit(f"the {name} run is not in lock: count error {count}")
    return float(np.mean(offsets)), float(np.ptp(offsets))


def loop_ripple():
    """The whole transistor loop in lock with and without ripple, and the output's deterministic jitter."""
    header = spice.header()
    spice.part("lock point")
    band, start, delay = lock_point(header)

    # Run the loop with and without ripple side by side
    spice.part("loop")
    decks = {"quiet": fine_steps(loop_runs.loop_deck("quiet", header, band, start, delay, STOP, LATE_RELEASE))}
    decks["rippled"] = with_ripple(fine_steps(loop_runs.loop_deck("rippled", header, band, start, delay, STOP,
                                                                  LATE_RELEASE)))
    print(f"loop runs: {STOP * 1e9:.0f} ns each, steps of {MAX_STEP} at most, {ripple.RIPPLE_VPP * 1e3:.0f} mV pp of "
          f"{ripple.RIPPLE_HZ / 1e6:.0f} MHz in one", flush=True)
    runs = dict(zip(decks, spice.in_parallel(lambda name: spice.launch_transient(name, decks[name]), decks)))

    # Pair the output edges over whole ripple periods after the settling period
    begin = LATE_RELEASE + SETTLE_CYCLES * PERIOD
    window = (begin, begin + PERIODS / ripple.RIPPLE_HZ)
    edges = {}
    figures = {}
    for name, (vectors, cpu, wall) in runs.items():
        mean, spread = in_lock(name, vectors, window)
        edges[name] = ripple.output_edges(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"])
        figures[f"{name}_offset_ps"] = mean * 1e12
        figures[f"{name}_offset_pp_ps"] = spread * 1e12
        figures[f"{name}_cpu_s"] = cpu
        figures[f"{name}_minutes"] = wall / 60
    times = edges["rippled"][0]
    shifts = ripple.edge_shifts(edges["rippled"], edges["quiet"])
    found = ripple.deterministic_jitter(times, shifts, begin, PERIODS)
    rippled = runs["rippled"][0]
    inside = (rippled["time"] >= window[0]) & (rippled["time"] <= window[1])
    figures = {"ripple_dj_pp_ps": found["pp_s"] * 1e12, "ripple_dj_fit_pp_ps": found["fit_pp_s"] * 1e12,
               **{f"ripple_dj_period{index}_pp_ps": value * 1e12 for index, value in enumerate(found["period_pp_s"])},
               "ripple_mean_shift_ps": found["mean_s"] * 1e12,
               # The 10 MHz shift against the rail's ripple: in phase is later while the rail is high
               "ripple_dj_inphase_ps": found["phasor_s"].real * 1e12,
               "ripple_dj_quadrature_ps": found["phasor_s"].imag * 1e12,
               "ripple_dj_phase_deg": float(np.degrees(np.angle(found["phasor_s"]))),
               "rail_pp_mv": float(np.ptp(rippled["v(vdd)"][inside])) * 1e3,
               "output_edges": int(np.count_nonzero((times >= window[0]) & (times < window[1]))),
               "preset_band": band, "sim_ns": STOP * 1e9, **figures}
    print(f"rippled against quiet: output edges over {PERIODS} ripple periods from {begin * 1e9:.0f} ns", flush=True)
    report(figures)

    # Keep the shifts for the plot and the record
    summary = {"corner": spice.corner(), "figures": figures, "window_ns": [value * 1e9 for value in window],
               "shifts_ps": [[float(when) * 1e9, float(shift) * 1e12] for when, shift in zip(times, shifts)
                             if window[0] <= when < window[1]]}
    (spice.folder() / "ripple_summary.json").write_text(json.dumps(summary, indent=1))


def model_inputs():
    """The pushing and tail steps at the old start and two settled ones, and the pump's static and ripple offsets."""
    header = spice.header()
    spice.part("lock point")
    band, vctrl, _, _ = loop_runs.search(header)
    starts = [26e-9, oscillator.PUSHING_DWELL, oscillator.PUSHING_DWELL + oscillator.LATER_START]

    # Run the pushing and tail steps, two at a time, and the rail's transfer to vvar and ib
    spice.part("pushing")
    jobs = [lambda start=start: oscillator.static_pushing(band, vctrl, start) for start in starts]
    jobs += [lambda start=start: oscillator.tail_states(band, vctrl, start) for start in starts]
    jobs.append(lambda: oscillator.rail_transfer(band, vctrl))
    results = spice.in_parallel(lambda job: job(), jobs)
    pushing, tails, transfer = results[:3], results[3:6], results[6]
    figures = {}
    for start, sensitivity, states in zip(starts, pushing, tails):
        total, parts = oscillator.combine_pushing(sensitivity, transfer)
        signed = sum(oscillator.pushing_phasors(sensitivity, transfer).values())
        tail = oscillator.tail_sensitivity(states, sensitivity["vvar"])
        label = f"{round(start * 1e9)}ns"
        figures.update({f"pushing_{label}_mhz_per_v": total / 1e6,
                        f"pushing_{label}_inphase_mhz_per_v": signed.real / 1e6,
                        f"pushing_{label}_quadrature_mhz_per_v": signed.imag / 1e6,
                        **{f"pushing_{label}_{name}_mhz_per_v": value / 1e6 for name, value in parts.items()},
                        f"tail_{label}_mhz_per_ma": tail / 1e9})
    later = [f"{round(start * 1e9)}ns" for start in starts[1:]]
    figures["pushing_later_change_pct"] = 100 * abs(figures[f"pushing_{later[1]}_mhz_per_v"]
                                                    / figures[f"pushing_{later[0]}_mhz_per_v"] - 1)
    figures["tail_later_change_pct"] = 100 * abs(figures[f"tail_{later[1]}_mhz_per_ma"]
                                                 / figures[f"tail_{later[0]}_mhz_per_ma"] - 1)

    # Take the pump's offset from 30 mV rail steps and from the ripple
    spice.part("pump")
    supply = spice.vdd()
    rails = [supply, supply - pump.RAIL_STEP, supply + pump.RAIL_STEP]
    current = pump.icp_per_code(codes=[pump.NOMINAL_CODE])[pump.NOMINAL_CODE]
    shifts = pump.alignment(rails)
    low, high, run, gain = spice.in_parallel(lambda job: job(), [
        lambda: pump.rail_charge(rails[1], shifts[1], "low"), lambda: pump.rail_charge(rails[2], shifts[2], "high"),
        lambda: pump.ripple_run(shifts[0]), lambda: pump.detector_gain(shifts[0])])
    static = pump.offset_slope(low, high, 2 * pump.RAIL_STEP, current)
    offset = pump.ripple_offset(run, gain, current)
    figures.update({"pump_static_ns_per_v": static * 1e9, "pump_ripple_ns_per_v": offset["s_per_v"] * 1e9,
                    "pump_ripple_inphase_ns_per_v": offset["phasor_s_per_v"].real * 1e9,
                    "pump_ripple_quadrature_ns_per_v": offset["phasor_s_per_v"].imag * 1e9,
                    "pump_static_fc_pp": abs(static) * ripple.RIPPLE_VPP * current * 1e15,
                    "pump_ripple_fc_pp": offset["fit_pp_s"] * gain * 1e15,
                    "pump_ripple_raw_fc_pp": offset["raw_pp_s"] * gain * 1e15,
                    "pump_charge_fc_pp": ripple.ripple_fit(run["starts"][pump.RIPPLE_SETTLE_CYCLES:],
                                                           run["charges"][pump.RIPPLE_SETTLE_CYCLES:]) * 1e15,
                    "icp_ua": current * 1e6, "detector_gain_ua": gain * 1e6, "band": band, "vctrl_v": vctrl})
    print(f"model inputs at band {band}, vctrl {vctrl:.4f} V: pushing and tail steps from 26, "
          f"{starts[1] * 1e9:.0f} and {starts[2] * 1e9:.0f} ns; pump offset from rail steps of "
          f"{pump.RAIL_STEP * 1e3:.0f} mV and from the ripple", flush=True)
    report(figures)


def main():
    options = arguments()
    started = clock.time()
    if options.inputs:
        model_inputs()
    else:
        loop_ripple()
    for line in spice.ledger_lines():
        print(line, flush=True)
    print(f"bench_cpu_s = {spice.children_cpu_s():.6g}", flush=True)
    print(f"bench_minutes = {(clock.time() - started) / 60:.3g}", flush=True)


if __name__ == "__main__":
    main()
