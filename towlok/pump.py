"""Pump measurements for the model"""

import math

import numpy as np

from towlok import measure, ripple, spice
from towlok.loop_runs import start_pins

CODES = range(16)
NOMINAL_CODE = 8
START_BAND = 8
EN_TIME = 50e-9
VCTRL_BAND = 0.010
AMPLITUDE_SHARE = 0.9
STOP_SHARE = 0.95
ENVELOPE_WINDOW = 0.5e-9
PERIOD = 4e-9
CYCLES = 3
KICK_PERIOD = 10e-9
TAIL_SHARE = 0.7
BIAS_STEP = 200e-12
OSCILLATOR_STEP = 20e-12
SETTLED_STEP = 10e-12
QUIET_WINDOW = 20e-9
QUIET_LIMIT = 5e-3
VCTRL_HOLD = 20e-9
RAIL_STEP = 0.03
# The ripple run of the pump's offset starts the ripple with the run, lets the first cycles settle the
# pump's nodes and then reads whole ripple periods
RIPPLE_SETTLE_CYCLES = 5
RIPPLE_PERIODS = 1
# fb is moved this much either side of the alignment to read the detector's gain, well inside its linear range
GAIN_STEP = 5e-12
NOISE_START = 1e3
NOISE_STOP = 1e9

# Cold start's run lengths
# The settled tank reaches full swing within 10 ns of its kick at tt and ss_hot, and vctrl under it moves by
# about 2 mV after 20 ns. The oscillator run may go on past the logic's 1024 ns wait after en.
SETTLED_WINDOW = (20e-9, 40e-9)
SETTLED_SPREAD = 0.02
START_LIMIT = 1.2e-6


# Start the detector cleared, as the loop releases it
# With ref and fb low, its state nodes have no DC path but leakage, which at ss and -40 C is too small for the
# solver, and the operating point of the decks with pumps on its outputs fails.
DETECTOR_CLEARED = start_pins({"xpfd": "pfd"})


class PumpError(ValueError):
    pass


def bias_loads():
    return """xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cvvar vvar 0 1p"""


def code_levels(code, supply):
    """Levels of icp3..icp0 for one code, as ngspice alter lines."""
    return "\n".join(f"alter vicp{bit} dc = {supply if code >> bit & 1 else 0}" for bit in range(4))


def positive(found, name):
    value = found[name]
    if not math.isfinite(value) or value <= 0:
        raise PumpError(f"{name} is {value}, not a positive current")
    return value


def icp_per_code(codes=CODES, vcp=0.6):
    """Pump current of each code (A): the mean of up and down, each switch on alone, vcp held."""
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] > 15:
        raise PumpError(f"codes must lie in 0..15: {codes}")
    supply = spice.vdd()

    # One operating point per switch and code, all in one run
    # The figures are kept in variables and echoed after the last operating point, because
    # ngspice's gmin-stepping notes can land inside a line echoed between two analyses.
    steps = []
    names = [f"{side}_{code}" for code in codes for side in ("up", "down")]
    for code in codes:
        steps += [
            code_levels(code, supply),
            f"alter vup dc = {supply}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {supply}",
            "op", "let up = i(vvcp)", f'set up_{code} = "$&up"', "destroy all",
            "alter vup dc = 0", f"alter vupb dc = {supply}", f"alter vdn dc = {supply}", "alter vdnb dc = 0",
            "op", "let down = -i(vvcp)", f'set down_{code} = "$&down"', "destroy all",
        ]
    steps += [f'echo "{name} = ${name}"' for name in names]
    deck = f"""* Pump current per code
{spice.header()}
* The direct iteration never finds these points, so each starts with gmin stepping
.option noopiter
vsupply vdd 0 {supply}
ven en 0 {supply}
vpreset preset 0 0
{spice.code_sources('icp', 0, supply=supply)}
vup up 0 0
vupb upb 0 {supply}
vdn dn 0 0
vdnb dnb 0 {supply}
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 {vcp}
{bias_loads()}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    text, _ = spice.launch("pump_icp", deck)
    found = spice.printed(text, names)
    return {code: (positive(found, f"up_{code}") + positive(found, f"down_{code}")) / 2 for code in codes}


def windows(time, window):
    """Start indices and start times of back-to-back windows that fit in the run; at least two."""
    starts = np.arange(time[0], time[-1] - window, window)
    if len(starts) < 2:
        raise measure.MeasureError("the run is shorter than two windows")
    return np.searchsorted(time, starts), starts


def envelope(time, differential, window=ENVELOPE_WINDOW):
    """Largest |differential| in each window: the window's start times and the peaks.

    Each peak is the vertex of a parabola through the largest sample and its two neighbours,
    because the run's steps are too coarse for the largest sample alone (up to 3 % low at 20 ps).
    """
    time, (differential,) = measure._checked(time, differential)
    index, starts = windows(time, window)
    size = np.abs(differential)
    top = np.array([start + int(np.argmax(size[start:stop]))
                    for start, stop in zip(index, np.append(index[1:], len(time)))])
    return starts, vertex(time, size, top)


def vertex(time, value, top):
    """The value at the vertex of the parabola through each top sample and its neighbours.

    A top at either end of the run, or whose parabola has no maximum between its neighbours, keeps its sample.
    """
    top = np.asarray(top, dtype=int)
    peaks = value[top].astype(float)
    inner = (top > 0) & (top < len(time) - 1)
    middle = top[inner]
    before, after = time[middle] - time[middle - 1], time[middle + 1] - time[middle]
    left = (value[middle] - value[middle - 1]) / before
    right = (value[middle + 1] - value[middle]) / after
    curvature = (right - left) / (before + after)
    slope = left + curvature * before
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = -slope / (2 * curvature)
        refined = value[middle] - slope ** 2 / (4 * curvature)
    usable = (curvature < 0) & (offset >= -before) & (offset <= after)
    peaks[np.nonzero(inner)[0][usable]] = refined[usable]
    return peaks


def window_means(time, value, window=ENVELOPE_WINDOW):
    """Time-weighted mean of value in each window, which removes the tank's ripple on vctrl."""
    time, (value,) = measure._checked(time, value)
    index, starts = windows(time, window)
    step = np.diff(time)
    area = np.concatenate([[0.0], np.cumsum(step * (value[1:] + value[:-1]) / 2)])
    bounds = np.append(index, len(time) - 1)
    return starts, (area[bounds[1:]] - area[bounds[:-1]]) / (time[bounds[1:]] - time[bounds[:-1]])


def settled_from(time, value, final, band):
    """The first time from which value stays within band of final; inf if it never does."""
    outside = np.nonzero(np.abs(np.asarray(value) - final) > band)[0]
    if not len(outside):
        return float(time[0])
    if outside[-1] + 1 >= len(time):
        return math.inf
    return float(time[outside[-1] + 1])


def settled_levels(time, vctrl, differential, window=SETTLED_WINDOW, spread=SETTLED_SPREAD):
    """Mean vctrl and amplitude of the settled oscillator over the window; fails unless the amplitude is flat there."""
    time, (vctrl, differential) = measure._checked(time, vctrl, differential)
    start, stop = window
    if time[0] > start or time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the settled run does not cover {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    starts, peaks = envelope(time, differential)
    peaks = peaks[(starts >= start) & (starts < stop - ENVELOPE_WINDOW / 2)]
    amplitude = float(np.mean(peaks))
    if not amplitude > 0.05:
        raise measure.MeasureError(f"the oscillator does not run: {amplitude * 1e3:.1f} mV when settled")
    if (peaks.max() - peaks.min()) / amplitude > spread:
        raise measure.MeasureError(f"the settled amplitude moves from {peaks.min() * 1e3:.1f} to {peaks.max() * 1e3:.1f} mV "
                                   f"within {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return {"vctrl": measure.time_average(time, vctrl, start, stop), "amplitude": amplitude}


def settling_times(time, vctrl, differential, vctrl_final, amplitude_final, en_time=EN_TIME):
    """Seconds from en until vctrl stays within 10 mV of its final value, and until the amplitude stays above 90 %
    of its final value, up to the end of the run; the finals are the settled oscillator's.

    vctrl must have stayed in its band for the last VCTRL_HOLD of the run.
    """
    time, (vctrl, differential) = measure._checked(time, vctrl, differential)
    if not (math.isfinite(vctrl_final) and math.isfinite(amplitude_final)) or not amplitude_final > 0.05:
        raise measure.MeasureError(f"finals of {vctrl_final} V and {amplitude_final} V are no settled oscillator")
    if time[-1] <= en_time:
        raise measure.MeasureError("the run ends before en rises")
    starts, means = window_means(time, vctrl)
    after = starts >= en_time
    vctrl_time = settled_from(starts[after], means[after], vctrl_final, VCTRL_BAND)

    starts, peaks = envelope(time, differential)
    after = starts >= en_time
    amplitude_time = settled_from(starts[after], np.minimum(peaks[after], amplitude_final), amplitude_final,
                                  (1 - AMPLITUDE_SHARE) * amplitude_final)
    if not (math.isfinite(vctrl_time) and math.isfinite(amplitude_time)) or vctrl_time > time[-1] - VCTRL_HOLD:
        raise measure.MeasureError(f"vctrl has not stayed settled for {VCTRL_HOLD * 1e9:.0f} ns, or the amplitude "
                                   "has not settled, by the end of the run")
    found = {"vctrl_s": vctrl_time - en_time, "amplitude_s": amplitude_time - en_time,
             "vctrl_final": float(vctrl_final), "amplitude_final": float(amplitude_final)}
    found["startup_s"] = max(found["vctrl_s"], found["amplitude_s"])
    return found


# div8's input load on clk_2g, as in the oscillator's and the paths' decks
DIVIDER_LOAD_F = "31f"


def cold_start_circuit(sources, kick_delay=None, start_kick=False):
    """Bias, pump, filter and oscillator with the cells it drives, as in the cold start.

    kick_delay sets the 10 ns grid of the small kicks, None leaves them out. start_kick adds one large
    kick at 0.2 ns that starts the tank at once.
    """
    kicks = ""
    if kick_delay is not None:
        kicks = f"""
* Small kicks every 10 ns stand in for the noise that starts a real tank
ikick 0 tank_p pulse(0 1u {kick_delay:.6e} 20p 20p 60p {KICK_PERIOD:.6e})"""
    if start_kick:
        kicks += "\nistart 0 tank_p pulse(0 1m 0.2n 20p 20p 100p)"
    return f"""{sources}

* Detector held in reset by pfd_en, as the logic holds it during the start
* Its outputs are held at their reset levels, because the reset detector only holds the pump's switches off.
vhold_up up 0 0
vhold_dn dn 0 0
vhold_upb upb vdd 0
vhold_dnb dnb vdd 0
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
xlf vcp vctrl 0 lf

* Oscillator with its coil and the cells it drives
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xvco vctrl vvar band3 band2 band1 band0 en ib_vco tank_p tank_n vdd 0 vco
xcoil tank_p tank_n 0 coil
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
cdiv8 clk_2g 0 {DIVIDER_LOAD_F}
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p
{kicks}"""


def control_sources(supply, rail, enable):
    """Supply, enable, preset and the start codes (band 8, pump code 8), with the given rail and enable levels."""
    lines = [f"vsupply vdd 0 {rail}", f"ven en 0 {enable}", f"vpreset preset 0 {rail}"]
    lines += [f"vband{bit} band{bit} 0 {rail if START_BAND >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"vicp{bit} icp{bit} 0 {rail if NOMINAL_CODE >> bit & 1 else 0}" for bit in range(4)]
    return "\n".join(lines)


def biased_tail_gate():
    """The tail gate's level (V) with everything on and settled, from an operating point."""
    supply = spice.vdd()
    deck = f"""* Tail gate with the bias settled
{spice.header()}
{cold_start_circuit(control_sources(supply, supply, supply))}
.control
set num_threads=1
op
let gate = v(xvco.pbias)
echo "tail_gate = $&gate"
.endc
.end
"""
    text, _ = spice.launch("startup_bias_point", deck)
    gate = spice.printed(text, ["tail_gate"])["tail_gate"]
    if not 0.1 < gate < supply - 0.15:
        raise PumpError(f"the tail gate settles at {gate:.3f} V, so the bias point holds no tail current")
    return gate


def handover_level(supply, gate):
    """Tail gate level at which the bias phase hands over: the gate has moved TAIL_SHARE of its way from the rail."""
    if not 0 < gate < supply:
        raise PumpError(f"a tail gate at {gate} V lies outside the rail")
    return supply - TAIL_SHARE * (supply - gate)


def initial_conditions(state, tank=("tank_p", "tank_n")):
    """.ic lines for every node that the bias phase left, the tank's two sides at their mean.

    Device-internal nodes, the nodes that sources drive and the coil's inner node are left for the
    operating point to solve. The tank starts at rest, because the coil's current cannot be handed over
    and a held difference would start it with far more than a kick's charge.
    """
    driven = {"vdd", "en", "preset", "up", "upb", "dn", "dnb"} | {f"band{bit}" for bit in range(4)} \
        | {f"icp{bit}" for bit in range(4)}
    lines = []
    middle = (state[f"v({tank[0]})"] + state[f"v({tank[1]})"]) / 2
    for name, value in state.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in driven or node.startswith("xcoil."):
            continue
        if not math.isfinite(value):
            raise PumpError(f"node {node} ends the bias phase at {value}")
        lines.append(f".ic v({node})={middle if node in tank else value:.9g}")
    if len(lines) < 10:
        raise PumpError(f"the bias phase left {len(lines)} nodes to hand over")
    return "\n".join(lines)


def joined(first, second, handover):
    """One waveform from the bias phase up to the handover and the oscillator's run after it."""
    names = ("time", "v(vctrl)", "v(tank_p)", "v(tank_n)")
    for vectors in (first, second):
        missing = [name for name in names if name not in vectors]
        if missing:
            raise PumpError(f"the cold start's run holds no {missing[0]}")
    keep = first["time"] < handover
    return {name: np.concatenate([first[name][keep], second[name] + (handover if name == "time" else 0.0)])
            for name in names}


def quiet_until(time, differential, stop, window=QUIET_WINDOW, limit=QUIET_LIMIT):
    """Fail unless the tank's swing stays below limit over the window before stop."""
    time, differential = np.asarray(time, dtype=float), np.asarray(differential, dtype=float)
    inside = (time >= stop - window) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PumpError(f"the run holds no samples from {(stop - window) * 1e9:.1f} to {stop * 1e9:.1f} ns")
    swing = float(np.max(np.abs(differential[inside])))
    if swing > limit:
        raise PumpError(f"the tank already swings {swing * 1e3:.1f} mV within {window * 1e9:.0f} ns of the handover, "
                        "so the oscillator started in the coarse bias phase")
    return swing


def settled_oscillator():
    """vctrl and the tank's amplitude with the bias settled: the finals of the cold start.

    The run starts from the operating point with everything on and a large kick, so the tank is at
    full swing within a few ns and vctrl has settled under it by SETTLED_WINDOW.
    """
    # Hold the steps to 10 ps, because at ss_cold steps of up to 20 ps stopped with "timestep too small" at
    # 3.9 ns, while the tank rang up from the kick; at tt the finer steps read the amplitude 0.4 % higher.
    supply = spice.vdd()
    deck = f"""* Cold start, settled oscillator
{spice.header()}
.option method=trap klu trtol=20
{cold_start_circuit(control_sources(supply, supply, supply), 0.0, start_kick=True)}
.control
set num_threads=1
save v(vctrl) v(tank_p) v(tank_n)
tran 10p {SETTLED_WINDOW[1]:.6e} 0 {SETTLED_STEP:.3e}
write startup_settled.raw v(vctrl) v(tank_p) v(tank_n)
.endc
.end
"""
    vectors, cpu, _ = spice.launch_transient("startup_settled", deck)
    levels = settled_levels(vectors["time"], vectors["v(vctrl)"], vectors["v(tank_p)"] - vectors["v(tank_n)"])
    spice.say(f"startup: settled oscillator {levels['amplitude'] * 1e3:.1f} mV, vctrl {levels['vctrl']:.4f} V, "
              f"CPU {cpu:.0f} s")
    return levels


def bias_phase(stop):
    """The bias phase from en low until the tail gate reaches the handover level: its vectors and the level."""
    supply = spice.vdd()
    level = handover_level(supply, biased_tail_gate())
    rise = f"pwl(0 0 20n {supply})"
    enable = f"pwl(0 0 {EN_TIME} 0 {EN_TIME + 50e-12} {supply})"

    # Gear damps the tank and div2's free-running latch, which this phase need not follow
    # Left to trap, div2's free run held the steps near 30 ps; the bias nodes at the handover moved by less than 0.1 mV.
    deck = f"""* Cold start, bias phase
{spice.header()}
.option method=gear trtol=50 klu
{cold_start_circuit(control_sources(supply, rise, enable))}
.control
set num_threads=1
stop when time gt {EN_TIME:.6e} when v(xvco.pbias) lt {level:.6f}
tran {BIAS_STEP:.3e} {stop:.6e} 0 {BIAS_STEP:.3e} uic
write startup_bias.raw
.endc
.end
"""
    vectors, cpu, _ = spice.launch_transient("startup_bias", deck)
    return vectors, level, cpu


def startup(limit=START_LIMIT):
    """Cold start: seconds from en rising until vctrl and the oscillator's amplitude have settled.

    The bias phase runs with coarse steps until the tail gate has moved TAIL_SHARE of its way, where the
    tail still carries almost no current; every node is then handed to a run that follows the tank.
    That run ends once the tank reaches STOP_SHARE of the settled oscillator's amplitude, so it covers
    the rise through AMPLITUDE_SHARE and the climb beyond it. A run that reaches limit without that ends
    the bench.
    """
    supply = spice.vdd()
    settled, (first, level, cpu_first) = spice.in_parallel(lambda task: task(), [
        settled_oscillator, lambda: bias_phase(limit)])
    handover = float(first["time"][-1])
    if not EN_TIME < handover < limit - QUIET_WINDOW:
        raise PumpError(f"the bias phase handed over at {handover * 1e9:.1f} ns")
    state = {name: float(vector[-1]) for name, vector in first.items() if name != "time"}

    # Run the oscillator's start from the handed-over state, kicks on the same 10 ns grid
    # Trap with trtol 20 and steps of up to 20 ps gave the start-up of 10 ps steps at tt with a third fewer
    # time points; steps of up to 25 ps stopped with "timestep too small" once the tank swung fully.
    kick_delay = (EN_TIME - handover) % KICK_PERIOD
    stop_level = STOP_SHARE * settled["amplitude"]
    deck = f"""* Cold start, oscillator
{spice.header()}
.option method=trap klu trtol=20
{cold_start_circuit(control_sources(supply, supply, supply), kick_delay)}
etank tank_diff 0 tank_p tank_n 1
{initial_conditions(state)}
.control
set num_threads=1
save v(vctrl) v(tank_p) v(tank_n) v(tank_diff)
stop when v(tank_diff) gt {stop_level:.6f}
tran 10p {limit - handover:.6e} 0 {OSCILLATOR_STEP:.3e}
write startup.raw v(vctrl) v(tank_p) v(tank_n)
.endc
.end
"""
    second, cpu_second, _ = spice.launch_transient("startup", deck)
    differential = second["v(tank_p)"] - second["v(tank_n)"]
    end = handover + float(second["time"][-1])
    if float(np.max(differential)) < stop_level:
        raise PumpError(f"the tank has not reached {STOP_SHARE:.0%} of its settled "
                        f"{settled['amplitude'] * 1e3:.0f} mV by {end * 1e9:.0f} ns")
    quiet_until(second["time"], differential, QUIET_WINDOW)
    vectors = joined(first, second, handover)
    found = settling_times(vectors["time"], vectors["v(vctrl)"], vectors["v(tank_p)"] - vectors["v(tank_n)"],
                           settled["vctrl"], settled["amplitude"])
    spice.say(f"startup: handed over at {handover * 1e9:.1f} ns (tail gate {level:.3f} V), run to {end * 1e9:.1f} ns; "
              f"vctrl within {VCTRL_BAND * 1e3:.0f} mV of {found['vctrl_final']:.4f} V after {found['vctrl_s'] * 1e9:.1f} ns, "
              f"amplitude above {AMPLITUDE_SHARE:.0%} of {found['amplitude_final'] * 1e3:.0f} mV after "
              f"{found['amplitude_s'] * 1e9:.1f} ns, CPU {cpu_first:.0f} + {cpu_second:.0f} s")
    return found["startup_s"]


def clock_sources(supply, shift=0.0):
    """Reference and feedback with 40 ps edges, each behind 200 Ohm; fb is moved by the parameter fbshift."""
    pulse = f"0 {supply} {{}} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD}"
    return f""".param fbshift={shift:.12g}
vref ref_source 0 pulse({pulse.format('1n')})
rref ref_source ref_in 200
vfb fb_source 0 pulse({pulse.format('{1n + fbshift}')})
rfb fb_source fb 200"""


def alignment(rails):
    """fb shift (s) at each rail that lines fb up with the detector's replica of the reference, as in lock.

    The detector runs alone, because its reference replica and fb input hardly see the pumps on its
    outputs. At tt the shift read the same to the printed digit as with both pumps of on_charges on
    them, in a run that cost seven times the CPU, and 1 fs apart from the rail run's pump at 1.23 V.
    """
    supply = spice.vdd()
    lines = []
    for index, rail in enumerate(rails):
        # The run needs the second reference edge and its replica, under 1 ns later
        lines += [f"alterparam rail = {rail}", "reset", f"tran 2p {1e-9 + 1.5 * PERIOD} 0 5p",
                  "let half = v(vdd)[0] / 2",
                  "meas tran tref when v(xpfd.ref_late)=$&half rise=2",
                  "meas tran tfb when v(fb)=$&half rise=2",
                  "let shift = tref - tfb", f'echo "shift_{index} = $&shift"', "destroy all"]
    deck = f"""* fb shift for equal detector inputs
{spice.header()}
.option klu
.param rail={supply}
vsupply vdd 0 {{rail}}
vpfd_en pfd_en vdd 0
{clock_sources(supply)}
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""
    text, _ = spice.launch("pump_alignment", deck)
    found = spice.printed(text, [f"shift_{index}" for index in range(len(rails))])
    shifts = [found[f"shift_{index}"] for index in range(len(rails))]
    if not all(abs(shift) < PERIOD / 2 for shift in shifts):
        raise PumpError(f"fb shifts of {[round(shift * 1e12, 1) for shift in shifts]} ps are no alignment")
    return shifts


def cycle_charges(names):
    """ngspice lines that run up to the end of the integrated cycle and integrate i(NAME) over it into
    NAME_charge for each name.

    The run ends 0.1 ns after the integrated cycle, the last of CYCLES reference cycles.
    """
    start = 1e-9 + (CYCLES - 1) * PERIOD - 1e-9
    lines = [f"tran 2p {start + PERIOD + 0.1e-9} 0 5p"]
    lines += [f"meas tran {name}_charge integ i({name}) from={start} to={start + PERIOD}" for name in names]
    return lines


def on_charges(shift):
    """Charges (C) that the up and the down source deliver in one reference cycle with equal detector inputs.

    Two pumps share the detector, one driven by its up side alone and one by its down side alone,
    so each detector output carries exactly one pump's switches, as in the loop.
    """
    supply = spice.vdd()
    deck = f"""* Pump on-time in lock
{spice.header()}
.option klu
vsupply vdd 0 {supply}
ven en 0 {supply}
vpfd_en pfd_en 0 {supply}
vpreset preset 0 0
{spice.code_sources('icp', NOMINAL_CODE, supply=supply)}
{clock_sources(supply, shift)}
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
{DETECTOR_CLEARED}

* One pump for each side, each with its own bias cell; the detector's dn drives the pump's up
vlow low 0 0
vhigh high 0 {supply}
xbias_up en ib_up ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp_up dn dnb low high icp3 icp2 icp1 icp0 ib_up vmid preset vcp_up vdd 0 cp
vup vcp_up 0 0.6
xbias_down en ib_down ib_vco2 ib_div22 ib_drv2 vmid2 vvar2 vdd 0 bias
xcp_down low high up upb icp3 icp2 icp1 icp0 ib_down vmid2 preset vcp_down vdd 0 cp
vdown vcp_down 0 0.6
{bias_loads()}
xloadvco2 ib_vco2 ib_vco2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddiv2 ib_div22 ib_div22 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddrv2 ib_drv2 ib_drv2 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cvvar2 vvar2 0 1p
.control
set num_threads=1
{chr(10).join(cycle_charges(['vup', 'vdown']))}
echo "up_charge = $&vup_charge"
echo "down_charge = $&vdown_charge"
.endc
.end
"""
    text, _ = spice.launch("pump_on", deck)
    found = spice.printed(text, ["up_charge", "down_charge"])
    return found["up_charge"], -found["down_charge"]


def on_time(current=None, shift=None):
    """Seconds both pump sources conduct each reference cycle with equal detector inputs.

    The two charges of on_charges are divided by the code 8 current, measured here unless given.
    """
    current = icp_per_code(codes=[NOMINAL_CODE])[NOMINAL_CODE] if current is None else current
    shift = alignment([spice.vdd()])[0] if shift is None else shift
    return on_seconds(*on_charges(shift), current)


def on_seconds(up_charge, down_charge, current):
    """Mean conduction time of the two sources from their charges per cycle (C) and the current (A)."""
    for name, value in (("up charge", up_charge), ("down charge", down_charge), ("current", current)):
        if not math.isfinite(value) or value <= 0:
            raise PumpError(f"the {name} is {value}, not positive")
    seconds = (up_charge + down_charge) / 2 / current
    if not 1e-12 < seconds < PERIOD / 2:
        raise PumpError(f"an on-time of {seconds * 1e12:.1f} ps is no detector reset pulse")
    return seconds


def pump_on_rail(rail_source, supply, shift):
    """Detector, pump and bias at code 8 on the given rail source, equal inputs with fb shifted, vcp held at 0.6 V."""
    return f"""{rail_source}
ven en vdd 0
vpfd_en pfd_en vdd 0
vpreset preset 0 0
vicp3 icp3 vdd 0
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
{clock_sources(supply, shift)}
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
{DETECTOR_CLEARED}
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 0.6
{bias_loads()}"""


def rail_charge(rail, shift, tag):
    """Net charge (C) that the pump delivers into vcp in one reference cycle with equal detector inputs,
    detector and pump on a rail of the given voltage."""
    deck = f"""* Pump offset at a rail of {rail:.4f} V
{spice.header()}
.option klu
{pump_on_rail(f"vsupply vdd 0 {rail}", spice.vdd(), shift)}
.control
set num_threads=1
{chr(10).join(cycle_charges(['vvcp']))}
echo "charge = $&vvcp_charge"
.endc
.end
"""
    text, _ = spice.launch(f"pump_rail_{tag}", deck)
    return spice.printed(text, ["charge"])["charge"]


def ripple_run(shift):
    """Each reference cycle's start, net charge into vcp and the flops' clock edges, with RIPPLE_VPP of 10 MHz
    on the rail of the detector, pump and bias.

    The detector sees equal inputs, fb shifted by the alignment at the nominal rail, and vcp is held
    at 0.6 V. The charge is taken over each reference cycle from 1 ns ahead of the reference edge.
    """
    supply = spice.vdd()
    cycles = RIPPLE_SETTLE_CYCLES + RIPPLE_PERIODS * ripple.CYCLES_PER_RIPPLE
    stop = 1e-9 + cycles * PERIOD + 0.5e-9
    saved = "i(vvcp) v(xpfd.ref_clock_n) v(xpfd.fb_clock_n)"
    deck = f"""* Pump offset under 10 MHz rail ripple
{spice.header()}
.option klu
{pump_on_rail(ripple.rail_source(supply), supply, shift)}
.control
set num_threads=1
save {saved}
tran 2p {stop:.6e} 0 5p
write pump_ripple.raw {saved}
.endc
.end
"""
    vectors, cpu, _ = spice.launch_transient("pump_ripple", deck)
    time = vectors["time"]

    # Take the flops' clock edges, both falling, and each cycle's charge
    reference = measure.crossings(time, vectors["v(xpfd.ref_clock_n)"], supply / 2, rising=False)
    feedback = measure.crossings(time, vectors["v(xpfd.fb_clock_n)"], supply / 2, rising=False)
    starts = np.arange(cycles) * PERIOD
    reference = np.array([first_inside(reference, begin, begin + PERIOD) for begin in starts])
    charges = measure.window_charges(time, vectors["i(vvcp)"], starts, PERIOD)
    return {"starts": starts, "charges": charges, "reference": reference, "feedback": feedback, "cpu_s": cpu}


def first_inside(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    if not len(inside):
        raise PumpError(f"no reference edge at the detector from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return inside[0]


def detector_gain(shift):
    """Charge into vcp per second of fb lateness (A) around the alignment, at the nominal rail.

    It reads about a tenth above the code 8 current at ff_cold (365 against 332 uA), and the ripple
    run's charge must be turned into time with it: the reference path's own delay swings about
    7 ps pp under the ripple there and leaves 9.5 ps pp of charge, of which the offset is the rest.
    """
    late, early = spice.in_parallel(lambda job: rail_charge(*job), [
        (spice.vdd(), shift + GAIN_STEP, "late"), (spice.vdd(), shift - GAIN_STEP, "early")])
    gain = (early - late) / (2 * GAIN_STEP)
    if not math.isfinite(gain) or gain <= 0:
        raise PumpError(f"the detector's gain reads {gain * 1e6:.1f} uA: fb late must take charge off vcp")
    return gain


def ripple_offset(run, gain, current):
    """ripple.pump_offset of a ripple run, its charges turned into time with the detector's gain, reported."""
    offsets = ripple.cycle_offsets(run["charges"], run["reference"], run["feedback"], gain)
    # Each cycle's offset is placed at its reference edge at the flops, where the detector decides, so
    # that its phase against the ripple holds; the cycle's charge is taken from 1 ns ahead of that edge.
    found = ripple.pump_offset(run["reference"], offsets, RIPPLE_SETTLE_CYCLES * PERIOD, RIPPLE_PERIODS)
    spice.say(f"pump ripple: {ripple.RIPPLE_VPP * 1e3:.0f} mV pp of {ripple.RIPPLE_HZ / 1e6:.0f} MHz, "
              f"offset {found['fit_pp_s'] * 1e12:.3f} ps pp at 10 MHz ({found['fit_pp_s'] * gain * 1e15:.3f} fC), "
              f"{found['raw_pp_s'] * 1e12:.3f} ps pp cycle to cycle, {found['s_per_v'] * 1e9:.4f} ns/V "
              f"(in phase {found['phasor_s_per_v'].real * 1e9:+.4f}, quadrature {found['phasor_s_per_v'].imag * 1e9:+.4f}); "
              f"detector gain {gain * 1e6:.1f} uA against {current * 1e6:.1f} uA at code {NOMINAL_CODE}, "
              f"{len(run['starts'])} cycles, CPU {run['cpu_s']:.0f} s")
    return found


def model_inputs():
    """Every pump figure of the model: the current of each code, the noise, the on-time and the offset per volt,
    as a magnitude and as its in-phase and quadrature parts against the ripple (ripple.pump_offset).

    The alignment comes first, then the on-time, ripple and gain runs go beside the current and noise runs.
    """
    def aligned():
        shift = alignment([spice.vdd()])[0]
        return spice.in_parallel(lambda task: task(), [
            lambda: ripple_run(shift), lambda: on_charges(shift), lambda: detector_gain(shift)])

    (run, (up, down), gain), icp, table = spice.in_parallel(lambda task: task(), [aligned, icp_per_code, noise])
    current = icp[NOMINAL_CODE]
    offset = ripple_offset(run, gain, current)
    phasor = offset["phasor_s_per_v"]
    return {"icp_a": icp, "pump_noise_a2_hz": table, "pump_on_s": on_seconds(up, down, current),
            "pump_offset": offset["s_per_v"], "pump_offset_iq": [phasor.real, phasor.imag]}


def offset_slope(low_charge, high_charge, rail_span, current):
    """Seconds of offset per volt from the net charge per cycle at the low and the high rail."""
    for name, value in (("low charge", low_charge), ("high charge", high_charge)):
        if not math.isfinite(value):
            raise PumpError(f"the {name} is {value}")
    if not current > 0 or not rail_span > 0:
        raise PumpError("the current and the rail span must be positive")
    return (high_charge - low_charge) / current / rail_span


def noise():
    """One-sided noise of the pump's output current (A^2/Hz) with both sources on, 1 kHz to 1 GHz."""
    supply = spice.vdd()
    deck = f"""* Pump output current noise
{spice.header()}
vsupply vdd 0 {supply}
ven en 0 {supply}
vpreset preset 0 0
{spice.code_sources('icp', NOMINAL_CODE, supply=supply)}
vup up 0 {supply}
vupb upb 0 0
vdn dn 0 {supply}
vdnb dnb 0 0
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 dc 0.6 ac 1
{bias_loads()}

* The current into vcp as a noiseless voltage, 1 V per A
hsense sense 0 vvcp 1
.control
set num_threads=1
noise v(sense) vvcp dec 10 {NOISE_START} {NOISE_STOP}
setplot noise1
let psd = onoise_spectrum * onoise_spectrum
wrdata pump_noise.txt psd
.endc
.end
"""
    spice.launch("pump_noise", deck)
    return noise_table((spice.folder() / "pump_noise.txt").read_text())


def noise_table(text):
    """Frequencies and PSD from ngspice's wrdata columns; every line must parse and the span must reach 1 kHz to 1 GHz."""
    frequencies, values = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PumpError(f"unparsed noise line: {line!r}")
        try:
            frequency, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise PumpError(f"unparsed noise line: {line!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(value)) or frequency <= 0 or value < 0:
            raise PumpError(f"bad noise point: {line!r}")
        frequencies.append(frequency)
        values.append(value)
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
        raise PumpError("the noise table needs rising frequencies")
    if frequencies[0] > NOISE_START * 1.001 or frequencies[-1] < NOISE_STOP * 0.999:
        raise PumpError(f"the noise table spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz only")
    return {"freq_hz": frequencies, "psd": values}
