"""Closed-loop transient on transistors"""

import functools
import json
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import measure, raw  # noqa: E402

TARGET_HZ = 4.0e9
BAND_STEP_HZ = 45e6
PUMP_CODE = 8
RELEASE = 20e-9
SETTLE = 320e-9
STEP = 200e-12
WINDOW_CYCLES = 20
# The replica's output and the fb pin: the two points ahead of the detector's matched input inverters
PROBES = {
    "reference": "v(xtop.xpfd.ref_late)",
    "feedback": "v(fb)",
}


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


@functools.cache
def includes():
    """Header, bring-up stand-ins (first, so ngspice keeps them), cells and top level."""
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    standins = [name for name in os.environ.get("TOWLOK_STANDIN", "").split(",") if name]
    if standins:
        lines.append(f'.include "{chosen_standins(standins)}"')
    lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    lines.append(f'.include "{ROOT}/spice/towlok_analog.spice"')
    return "\n".join(lines), standins


def chosen_standins(names):
    """Write the named stand-ins, and only those, into the run folder."""
    text = (ROOT / "benches/standin/standins.spice").read_text()
    found = {name.lower(): block for block, name in re.findall(r"(?ims)^(\.subckt\s+(\w+)\b.*?^\.ends\b[^\n]*)", text)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SystemExit(f"no stand-in for {', '.join(missing)}")
    path = folder() / "standins.spice"
    path.write_text("* bring-up stand-ins\n" + "\n\n".join(found[name.lower()] for name in names) + "\n")
    return path


def code_sources(prefix, code, bits=4):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {{{vdd() if code >> bit & 1 else 0}}}" for bit in range(bits))


def simulate(name, deck):
    """Run one deck in the run folder; fail on any ngspice error."""
    path = folder() / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = clock.time()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder() / f"{name}.log").write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed in {name}: {errors[:3] or done.returncode}; see {folder() / (name + '.log')}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return raw.transient(folder() / f"{name}.raw"), cpu, clock.time() - started


def oscillator_frequency(band, vctrl):
    """Frequency of the oscillator with its real loads at one band and control voltage."""
    text, _ = includes()
    deck = f"""* oscillator preset search
{text}
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
* Hold the pump side of the real filter, so vctrl carries the varactor's own ripple as in the loop
vcp vcp 0 {vctrl}
xlf vcp vctrl 0 lf
{code_sources('band', band)}
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xvco vctrl vvar band3 band2 band1 band0 en ib_vco tank_p tank_n vdd 0 vco
xcoil tank_p tank_n 0 coil
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p
* Kick the tank off its balanced operating point
ikick 0 tank_p pulse(0 1m 0.2n 20p 20p 100p)
.control
set num_threads=1
tran 1p 30n 0 5p
write osc_{band}_{int(vctrl * 1000)}.raw v(tank_p) v(tank_n)
.endc
.end
"""
    vectors, _, _ = simulate(f"osc_{band}_{int(vctrl * 1000)}", deck)
    edges = measure.crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0)
    # Count after the varactor bias has taken up the tank's rectified current
    edges = edges[edges > 18e-9]
    if len(edges) < 10:
        raise SystemExit(f"the oscillator gave {len(edges)} cycles at band {band}, vctrl {vctrl}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def preset():
    """The band and the control voltage at which the oscillator runs at the target."""
    band = 8
    for _ in range(4):
        low, high = oscillator_frequency(band, 0.5), oscillator_frequency(band, 0.7)
        slope = (high - low) / 0.2
        vctrl = 0.5 + (TARGET_HZ - low) / slope
        print(f"band {band}: {low / 1e9:.4f} GHz at 0.5 V, {high / 1e9:.4f} GHz at 0.7 V, target at {vctrl:.3f} V", flush=True)
        if 0.45 <= vctrl <= 0.75:
            # Refine once by the secant through the nearer end, since Kvco is curved
            trial = round(vctrl, 3)
            middle = oscillator_frequency(band, trial)
            near, f_near = (0.5, low) if abs(trial - 0.5) < abs(trial - 0.7) else (0.7, high)
            slope = (middle - f_near) / (trial - near)
            vctrl = trial + (TARGET_HZ - middle) / slope
            print(f"band {band}: {middle / 1e9:.5f} GHz at {trial:.3f} V, target at {vctrl:.4f} V", flush=True)
            return band, vctrl, slope
        middle = (low + high) / 2
        move = int(np.clip(round((TARGET_HZ - middle) / BAND_STEP_HZ), -4, 4)) or int(np.sign(TARGET_HZ - middle))
        band = int(np.clip(band + move, 0, 15))
    raise SystemExit("no band reaches the target within vctrl 0.45-0.75 V")


def loop_deck(name, band, vctrl, reference_delay, stop):
    text, _ = includes()
    release = f"{RELEASE:.6e}"
    return f"""* whole transistor loop
{text}
vsupply vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {reference_delay:.6e} 40p 40p 1.96n 4n)
rref ref_source ref_in 100
{code_sources('band', band)}
{code_sources('icp', PUMP_CODE)}
ven_bias en_bias 0 {{vdd}}
ven_vco en_vco 0 {{vdd}}
vpreset preset 0 0
vclk_rst clk_rst 0 0
vpfd_en pfd_en 0 pwl(0 0 {release} 0 {RELEASE + 40e-12:.6e} {{vdd}})
vdiv_rst div_rst 0 pwl(0 {{vdd}} {release} {{vdd}} {RELEASE + 40e-12:.6e} 0)
xtop vdd 0 ref_in outp outn clk_logic fb band3 band2 band1 band0 icp3 icp2 icp1 icp0
+ en_bias en_vco pfd_en div_rst clk_rst preset towlok_analog
cpadp outp 0 0.5p
cpadn outn 0 0.5p
cclk clk_logic 0 20f
.ic v(xtop.vcp)={vctrl:.4f} v(xtop.vctrl)={vctrl:.4f} v(xtop.xlf.zero)={vctrl:.4f}
ikick 0 xtop.tank_p pulse(0 1m 0.2n 20p 20p 100p)
.control
set num_threads=1
tran 1p {stop:.6e} 0 5p
write {name}.raw {PROBES['reference']} {PROBES['feedback']} v(xtop.tank_p) v(xtop.tank_n) v(outp) v(outn) v(xtop.vctrl) v(vdd) i(vsupply)
rusage
.endc
.end
"""


def edges(vectors, probe):
    return measure.crossings(vectors["time"], vectors[PROBES[probe]], vdd() / 2)


def main():
    os.chdir(folder())
    _, standins = includes()
    if standins:
        print(f"bring-up stand-ins: {', '.join(standins)}", flush=True)
    started = clock.time()
    band, vctrl, slope = preset()

    # Place a reference edge the step ahead of the first feedback edge
    vectors, cpu_first, _ = simulate("loop_probe", loop_deck("loop_probe", band, vctrl, 1e-9, RELEASE + 6e-9))
    first = edges(vectors, "feedback")
    first = first[first > RELEASE]
    if len(first) == 0:
        raise SystemExit("no feedback edge within 6 ns of the divider's release")
    reference_path = (edges(vectors, "reference")[0] - 1e-9) % 4e-9
    reference_delay = (first[0] - STEP - reference_path) % 4e-9

    stop = RELEASE + SETTLE
    vectors, cpu_loop, wall_loop = simulate("loop", loop_deck("loop", band, vctrl, reference_delay, stop))
    time = vectors["time"]
    reference = edges(vectors, "reference")
    feedback = edges(vectors, "feedback")
    tank = measure.crossings(time, vectors["v(xtop.tank_p)"] - vectors["v(xtop.tank_n)"], 0.0)
    window = measure.last_reference_edges(reference, WINDOW_CYCLES)
    start_window, stop_window = window[0], window[-1]
    output = vectors["v(outp)"] - vectors["v(outn)"]
    after_release = reference[reference > RELEASE]
    offsets = measure.phase_offsets(after_release, feedback)

    figures = {
        "lock_error_ps": measure.lock_error_ps(reference, feedback, WINDOW_CYCLES),
        "count_error": measure.count_error(reference, tank, WINDOW_CYCLES),
        "swing_mvpp": measure.swing_mvpp(time, output, start_window, stop_window),
        "duty_pct": measure.duty_pct(time, output, start_window, stop_window),
        "power_mw": measure.average_power_mw(time, vectors["v(vdd)"], -vectors["i(vsupply)"], start_window, stop_window),
        "initial_step_ps": abs(offsets[0]) * 1e12,
        "preset_band": band,
        "preset_vctrl_v": vctrl,
        "kvco_preset_mhz_per_v": slope / 1e6,
        "final_vctrl_v": measure.time_average(time, vectors["v(xtop.vctrl)"], start_window, stop_window),
        "sim_ns": stop * 1e9,
        "loop_cpu_s": cpu_loop + cpu_first,
        "bench_wall_s": clock.time() - started,
    }
    sample = np.arange(0, stop, 1e-9)
    summary = {"corner": os.environ.get("SIGNOFF_CORNER"), "standins": standins, "figures": figures,
               "phase_ps": [[float(t), float(o) * 1e12] for t, o in zip(after_release, offsets)],
               "vctrl": [[float(t), float(v)] for t, v in zip(sample, np.interp(sample, time, vectors["v(xtop.vctrl)"]))]}
    (folder() / "loop_summary.json").write_text(json.dumps(summary, indent=1, default=float))
    print(f"loop run: {stop * 1e9:.0f} ns simulated in {wall_loop / 60:.1f} min ({cpu_loop:.0f} s CPU)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
