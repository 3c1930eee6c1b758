"""Closed-loop transient on transistors"""

import argparse
import json
import sys
import time as clock
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import measure, preset, spice, standins as standin_library  # noqa: E402

PUMP_CODE = 8
PERIOD = 4e-9
RELEASE = 20e-9
SETTLE = 1.0e-6
STEP = 200e-12
WINDOW_CYCLES = 20
DRIFT_CYCLES = 10
# The search starts here, and the first trial point uses this gain until two points are measured
FIRST_BAND = 8
FIRST_VCTRL = 0.6
KVCO_GUESS = -360e6
# The replica's output and the fb pin: the two points ahead of the detector's matched input inverters
PROBES = {
    "reference": "v(xtop.xpfd.ref_late)",
    "feedback": "v(fb)",
}


def arguments():
    parser = argparse.ArgumentParser(description="whole transistor loop at the corner that signoff sets")
    parser.add_argument("--standin", default="",
                        help="cells replaced by their behavioural stand-ins, with commas between them (bring-up only)")
    return parser.parse_args()


def standin_file(names):
    """Write the named stand-ins, and only those, into the run folder."""
    path = spice.folder() / "standins.spice"
    path.write_text(standin_library.select(names))
    return path


def oscillator_loads():
    return """xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcoil tank_p tank_n 0 coil
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p"""


def oscillator_frequency(header, band, vctrl):
    """Frequency of the oscillator with its real loads at one band and control voltage."""
    name = f"osc_{band}_{round(vctrl * 1000)}"
    deck = f"""* oscillator preset search
{header}
vsupply vdd 0 {spice.vdd()}
ven en 0 {spice.vdd()}
* Hold the pump side of the real filter, so vctrl carries the varactor's own ripple as in the loop
vcp vcp 0 {vctrl:.4f}
xlf vcp vctrl 0 lf
{spice.code_sources('band', band)}
xvco vctrl vvar band3 band2 band1 band0 en ib_vco tank_p tank_n vdd 0 vco
{oscillator_loads()}
* Kick the tank off its balanced operating point
ikick 0 tank_p pulse(0 1m 0.2n 20p 20p 100p)
.option method=trap klu
.control
set num_threads=1
save v(tank_p) v(tank_n)
tran 1p 30n 0 5p
write {name}.raw v(tank_p) v(tank_n)
.endc
.end
"""
    vectors, _, _ = spice.transient(name, deck)
    edges = measure.crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0)
    # Count after the varactor bias has taken up the tank's rectified current
    return measure.oscillator_frequency(edges, after=18e-9)


def varactor_capacitance(header, band, vctrl):
    """Capacitance on vctrl from the charge taken over a 100 mV step, averaged over whole cycles."""
    low, high = vctrl - 0.05, vctrl + 0.05
    deck = f"""* varactor load on vctrl
{header}
vsupply vdd 0 {spice.vdd()}
ven en 0 {spice.vdd()}
vvctrl vctrl 0 pwl(0 {low:.4f} 16n {low:.4f} 17n {high:.4f})
{spice.code_sources('band', band)}
xvco vctrl vvar band3 band2 band1 band0 en ib_vco tank_p tank_n vdd 0 vco
{oscillator_loads()}
ikick 0 tank_p pulse(0 1m 0.2n 20p 20p 100p)
.option method=trap klu
.control
set num_threads=1
save v(tank_p) v(tank_n) i(vvctrl)
tran 1p 32n 0 5p
write varactor.raw v(tank_p) v(tank_n) i(vvctrl)
.endc
.end
"""
    vectors, _, _ = spice.transient("varactor", deck)
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0)
    # The source delivers the current, so the current into vctrl is minus its branch current
    return measure.step_capacitance(time, -vectors["i(vvctrl)"], edges, (10e-9, 16e-9), (26e-9, 32e-9), high - low)


def search(header):
    """The band, the control voltage at which the oscillator runs at the target, and the band's measured points."""
    band = FIRST_BAND
    tried = set()
    while band not in tried:
        tried.add(band)
        frequency = oscillator_frequency(header, band, FIRST_VCTRL)
        guess = FIRST_VCTRL + (preset.TARGET_HZ - frequency) / KVCO_GUESS
        print(f"band {band}: {frequency / 1e9:.4f} GHz at {FIRST_VCTRL} V, target near {guess:.3f} V", flush=True)
        if 0.45 <= guess <= 0.75:
            break
        band = preset.next_band(band, frequency)
    else:
        raise SystemExit("no band reaches the target within vctrl 0.45-0.75 V")

    # Keep the two points 50 mV apart at least, so the secant's slope is not noise
    trial = round(guess, 3)
    if abs(trial - FIRST_VCTRL) < 0.05:
        trial = FIRST_VCTRL + (0.05 if trial >= FIRST_VCTRL else -0.05)
    trial_frequency = oscillator_frequency(header, band, trial)
    points = sorted([(FIRST_VCTRL, frequency), (trial, trial_frequency)])
    vctrl, slope = preset.line_crossing(*points)
    print(f"band {band}: {trial_frequency / 1e9:.5f} GHz at {trial:.3f} V, target at {vctrl:.4f} V", flush=True)
    return band, vctrl, slope, points


def loop_deck(name, header, band, vctrl, reference_delay, stop):
    release = f"{RELEASE:.6e}"
    released = f"{RELEASE + 40e-12:.6e}"
    # Keep only what is written, since storing every node slows the long run
    saved = f"{PROBES['reference']} {PROBES['feedback']} v(xtop.tank_p) v(xtop.tank_n) v(outp) v(outn) v(xtop.vctrl) v(vdd) i(vsupply)"
    return f"""* whole transistor loop
{header}
vsupply vdd 0 {spice.vdd()}
vref ref_source 0 pulse(0 {spice.vdd()} {reference_delay:.6e} 40p 40p 1.96n {PERIOD:.6e})
rref ref_source ref_in 100
{spice.code_sources('band', band)}
{spice.code_sources('icp', PUMP_CODE)}
ven_bias en_bias 0 {spice.vdd()}
ven_vco en_vco 0 {spice.vdd()}
vpreset preset 0 0
vclk_rst clk_rst 0 0
vpfd_en pfd_en 0 pwl(0 0 {release} 0 {released} {spice.vdd()})
vdiv_rst div_rst 0 pwl(0 {spice.vdd()} {release} {spice.vdd()} {released} 0)
xtop vdd 0 ref_in outp outn clk_logic fb band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ en_bias en_vco pfd_en div_rst clk_rst preset towlok_analog
cpadp outp 0 0.5p
cpadn outn 0 0.5p
cclk clk_logic 0 20f
.ic v(xtop.vcp)={vctrl:.4f} v(xtop.vctrl)={vctrl:.4f} v(xtop.xlf.zero)={vctrl:.4f}
ikick 0 xtop.tank_p pulse(0 1m 0.2n 20p 20p 100p)
* KLU takes a fifth off the 1 us run; it would break .noise, which this deck does not run
.option method=trap klu
.control
set num_threads=1
save {saved}
tran 1p {stop:.6e} 0 5p
write {name}.raw {saved}
rusage
.endc
.end
"""


def edges(vectors, probe):
    return measure.crossings(vectors["time"], vectors[PROBES[probe]], spice.vdd() / 2)


def block_parameters(header, band, vctrl, points):
    """Model parameters from this run's own measurements at the corner."""
    from towlok import pump, trim

    filter_values = trim.filter_values()
    # Take the pump current at the loop's own vcp
    current = pump.icp_per_code([PUMP_CODE], vcp=round(vctrl, 3))
    capacitance = varactor_capacitance(header, band, vctrl)
    print(f"model inputs: icp {current[PUMP_CODE] * 1e6:.1f} uA, c_vctrl {capacitance * 1e15:.0f} fF, "
          + ", ".join(f"{key} {value:.4g}" for key, value in filter_values.items()), flush=True)
    return {
        "corner": spice.corner(), "temperature_c": spice.temperature(), "vdd": spice.vdd(),
        "oscillator": {band: {"vctrl": [v for v, _ in points], "freq_hz": [f for _, f in points]}},
        "icp_a": {PUMP_CODE: current[PUMP_CODE]},
        "c_vctrl": capacitance,
        **{key: filter_values[key] for key in ("r1", "c1", "c2", "r3", "c3")},
    }


def main():
    options = arguments()
    started = clock.time()
    standins = standin_library.parse(options.standin)
    extra = [standin_file(standins)] if standins else []
    header = spice.header(extra)
    print(f"stand-ins: {', '.join(standins) or 'none'}", flush=True)

    # Preset band and control voltage
    band, vctrl, slope, points = search(header)

    # Place a reference edge the step ahead of the first feedback edge
    vectors, cpu_first, _ = spice.transient("loop_probe", loop_deck("loop_probe", header, band, vctrl, 1e-9, RELEASE + 6e-9))
    first = edges(vectors, "feedback")
    first = first[first > RELEASE]
    if len(first) == 0:
        raise SystemExit("no feedback edge within 6 ns of the divider's release")
    reference_path = (edges(vectors, "reference")[0] - 1e-9) % PERIOD
    reference_delay = preset.reference_delay(first[0], reference_path, STEP, PERIOD)

    # Whole loop
    stop = RELEASE + SETTLE
    print(f"loop run: {stop * 1e9:.0f} ns", flush=True)
    vectors, cpu_loop, wall_loop = spice.transient("loop", loop_deck("loop", header, band, vctrl, reference_delay, stop))
    time = vectors["time"]
    reference = edges(vectors, "reference")
    feedback = edges(vectors, "feedback")
    tank = measure.crossings(time, vectors["v(xtop.tank_p)"] - vectors["v(xtop.tank_n)"], 0.0)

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
    middles, averages = measure.cycle_averages(time, vectors["v(xtop.vctrl)"], reference)
    summary = {"corner": spice.corner(), "standins": standins, "figures": figures,
               "phase_ps": [[float(t), float(o) * 1e12] for t, o in zip(after_release, offsets)],
               "vctrl": [[float(t), float(v)] for t, v in zip(middles, averages)]}
    print(f"loop run: {stop * 1e9:.0f} ns simulated in {wall_loop / 60:.1f} min ({cpu_loop:.0f} s CPU)", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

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
        # Keep the traceback out of the log, where its source lines would read as figures
        (spice.folder() / "model_error.txt").write_text(traceback.format_exc())
        print(f"model_error_pct not measured: {type(failure).__name__}: {failure} (traceback in model_error.txt)",
              flush=True)
    else:
        summary["model_ps"] = [[float(t), float(o) * 1e12] for t, o in zip(after_release, response)]
        summary["model_params"] = params
        print(f"model_error_pct = {figures['model_error_pct']:.6g}", flush=True)

    figures["loop_minutes"] = (clock.time() - started) / 60
    print(f"loop_minutes = {figures['loop_minutes']:.3g}", flush=True)
    (spice.folder() / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    main()
