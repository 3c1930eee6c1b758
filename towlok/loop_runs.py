"""Preset search, probe and settling runs of the loop, shared by the loop and spur benches"""

from pathlib import Path

from towlok import measure, preset, spice

ROOT = Path(__file__).resolve().parent.parent

PUMP_CODE = 8
PERIOD = 4e-9
RELEASE = 20e-9
# The two runs release div8 later, so that the oscillator's slow bias nodes have moved less of their
# way by the transistor run, and the probe counts the free-running oscillator just before the release
LATE_RELEASE = 40e-9
# The probe counts the oscillator over this time before the late release
FREE_RUN = 14e-9
# KLU takes a fifth off the transistor runs, but it stops the stand-ins' XSPICE bridges with a time
# step too small, so the loop bench drops it for bring-up
SOLVER = ".option method=trap klu"
# The search starts here, and the first trial point uses this gain until two points are measured
FIRST_BAND = 8
FIRST_VCTRL = 0.6
KVCO_GUESS = -360e6
# The replica's output and the fb pin: the two points ahead of the detector's matched input inverters
PROBES = {
    "reference": "v(xtop.xpfd.ref_late)",
    "feedback": "v(fb)",
}
SETTLING_PROBES = {
    "reference": "v(xpfd.ref_late)",
    "feedback": "v(fb)",
}
# The pump's output nodes sit at their held levels straight from the operating point, so a short hold
# before the detector's release gives the first pulses of the runs' 40 ns hold (the same charges to 0.01 fC at tt)
PULSE_HOLD = 8e-9
PULSE_CYCLES = 4
# Nodes that only leakage holds at the start, while the detector is held in reset and the clocks are still.
# At ss and -40 C that leaves the operating point nearly singular, so every deck that holds these cells starts
# them cleared and at zero, as the detector's reset and div8's reset leave them before the release. The
# oscillator decks hold only the bias, oscillator, div2 and driver, which have no such node. The replica flop's
# stack node is driven, but with the replica's eight copies the pump's ripple deck at ss_cold found no
# operating point until it was pinned at zero, where the replica sits before the reference's first edge.
START_PINS = {
    "pfd": ("up_state", "dn_state", "ref_stack"),
    "div8": ("q1", "q2", "q3", "q4", "first_reset", "first_stack1", "first_stack2", "second_stack2",
             "third_stack2", "fourth_stack2"),
    "div4": ("q1", "q2"),
}


def start_pins(instances, prefix=""):
    """.ic lines holding START_PINS at zero for each instance, given as {instance: cell}."""
    lines = []
    for instance, cell in instances.items():
        nodes = " ".join(f"v({prefix}{instance}.{node})=0" for node in START_PINS[cell])
        lines.append(f".ic {nodes}")
    return "\n".join(lines)


def control(name, saved, stop, step="5p"):
    """Run the transient with the loop's solver and write only the saved vectors."""
    return f"""{SOLVER}
.control
set num_threads=1
save {saved}
tran 1p {stop:.6e} 0 {step}
write {name}.raw {saved}
rusage
.endc
.end
"""


def oscillator_loads():
    return """xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcoil tank_p tank_n 0 coil
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p"""


def oscillator_deck(name, header, band, vctrl, stop, saved="v(tank_p) v(tank_n)"):
    """The oscillator with its real loads and filter, vcp held, kicked at 0.2 ns and run to stop."""
    return f"""* oscillator with its loads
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
{control(name, saved, stop)}"""


def oscillator_frequency(header, band, vctrl):
    """Frequency of the oscillator with its real loads at one band and control voltage."""
    name = f"osc_{band}_{round(vctrl * 1000)}"
    vectors, _, _ = spice.launch_transient(name, oscillator_deck(name, header, band, vctrl, 30e-9))
    edges = measure.crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0)
    # Count after the varactor bias has taken up the tank's rectified current
    return measure.oscillator_frequency(edges, after=18e-9)


def free_running(header, band, vctrl, stop):
    """Rising zero crossings of the free-running oscillator at the preset, from its start to stop.

    The tail gate, vvar and the bias filter behind it settle over hundreds of nanoseconds after the
    tank starts, so the oscillator speeds up through the transistor run. This run gives that drift.
    """
    vectors, _, _ = spice.launch_transient("free_running", oscillator_deck("free_running", header, band, vctrl, stop))
    return measure.crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0)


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
{control("varactor", "v(tank_p) v(tank_n) i(vvctrl)", 32e-9)}"""
    vectors, _, _ = spice.launch_transient("varactor", deck)
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0)
    # The source delivers the current, so the current into vctrl is minus its branch current
    return measure.step_capacitance(time, -vectors["i(vvctrl)"], edges, (10e-9, 16e-9), (26e-9, 32e-9), high - low)


def first_pulses(header, vcp, step, reference_path, cycles=PULSE_CYCLES):
    """Charge that the pump puts into a held vcp in each reference cycle after pfd_en rises, and fb's offsets.

    While the detector is held in reset, the cascodes of the pump's outputs pull their source nodes up
    to vcp. The first pulses after the release lift those nodes back to their switching levels, so the
    loop's first cycles take more charge off vcp than their phase offset asks for.
    """
    supply = spice.vdd()
    reference = PULSE_HOLD + 0.8e-9
    # fb stands the probe's reference path plus the step behind the reference; its measured offset is returned
    feedback = reference + reference_path + step
    stop = reference + (cycles + 0.5) * PERIOD + 1e-9
    deck = f"""* pump charge after the detector's release
{header}
vsupply vdd 0 {supply}
ven_bias en_bias 0 {supply}
vref ref_source 0 pulse(0 {supply} {reference:.6e} 40p 40p 1.96n {PERIOD:.6e})
rref ref_source ref_in 100
vfb fb_source 0 pulse(0 {supply} {feedback:.6e} 30p 30p 1.97n {PERIOD:.6e})
rfb fb_source fb 100
{spice.code_sources('icp', PUMP_CODE)}
vpreset preset 0 0
vclk_rst clk_rst 0 0
vpfd_en pfd_en 0 pwl(0 0 {PULSE_HOLD:.6e} 0 {PULSE_HOLD + 40e-12:.6e} {supply})
xbias en_bias ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
rvco ib_vco 0 5k
rdiv2 ib_div2 0 5k
rdrv ib_drv 0 2.5k
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 {vcp:.5f}
xdiv4 ref_in clk_rst clk_logic vdd 0 div4
cclk clk_logic 0 20f
{start_pins({"xpfd": "pfd", "xdiv4": "div4"})}
{control("first_pulses", f"{SETTLING_PROBES['reference']} {SETTLING_PROBES['feedback']} i(vvcp)", stop, "20p")}"""
    vectors, _, _ = spice.launch_transient("first_pulses", deck)
    time = vectors["time"]
    edges = measure.crossings(time, vectors[SETTLING_PROBES["reference"]], supply / 2)
    edges = edges[edges > PULSE_HOLD][:cycles]
    if len(edges) < cycles:
        raise measure.MeasureError(f"{len(edges)} reference edges after the detector's release, {cycles} needed")
    offsets = measure.phase_offsets(edges, measure.crossings(time, vectors[SETTLING_PROBES["feedback"]], supply / 2))
    # The source's branch current flows from vcp into the source, which is the pump's current into vcp
    charges = measure.window_charges(time, vectors["i(vvcp)"], edges - 0.5e-9, PERIOD)
    return charges, offsets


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


def loop_deck(name, header, band, start, reference_delay, stop, release=RELEASE):
    """The whole transistor loop, its filter started at the voltages in start (vcp, zero, vctrl)."""
    released = f"{release + 40e-12:.6e}"
    release = f"{release:.6e}"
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
.ic v(xtop.vcp)={start['vcp']:.5f} v(xtop.vctrl)={start['vctrl']:.5f} v(xtop.xlf.zero)={start['zero']:.5f}
{start_pins({"xpfd": "pfd", "xdiv8": "div8", "xdiv4": "div4"}, "xtop.")}
ikick 0 xtop.tank_p pulse(0 1m 0.2n 20p 20p 100p)
* KLU would break .noise, which this deck does not run
{control(name, saved, stop)}"""


def settling_deck(name, header, start, model_line, reference_delay, stop):
    """Bias, detector, pump, filter and div4 on transistors around the behavioural oscillator and dividers."""
    release = f"{LATE_RELEASE:.6e}"
    released = f"{LATE_RELEASE + 40e-12:.6e}"
    saved = f"{SETTLING_PROBES['reference']} {SETTLING_PROBES['feedback']} v(vcp) v(vctrl) v(xlf.zero)"
    # The fb edges carry no breakpoints, so a 20 ps step keeps them to about a picosecond of a 5 ps run
    return f"""* loop settling run
{header}
.include "{ROOT}/benches/loop_model.spice"
vsupply vdd 0 {spice.vdd()}
vref ref_source 0 pulse(0 {spice.vdd()} {reference_delay:.6e} 40p 40p 1.96n {PERIOD:.6e})
rref ref_source ref_in 100
{spice.code_sources('icp', PUMP_CODE)}
ven_bias en_bias 0 {spice.vdd()}
vpreset preset 0 0
vclk_rst clk_rst 0 0
vpfd_en pfd_en 0 pwl(0 0 {release} 0 {released} {spice.vdd()})
xbias en_bias ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
xlf vcp vctrl 0 lf
xdiv4 ref_in clk_rst clk_logic vdd 0 div4
cclk clk_logic 0 20f
{model_line}
.ic v(vcp)={start['vcp']:.5f} v(vctrl)={start['vctrl']:.5f} v(xlf.zero)={start['zero']:.5f}
{start_pins({"xpfd": "pfd", "xdiv4": "div4"})}
{control(name, saved, stop, "20p")}"""


def edges(vectors, probe, probes=PROBES):
    return measure.crossings(vectors["time"], vectors[probes[probe]], spice.vdd() / 2)


def tank_edges(vectors):
    """Rising zero crossings of the whole loop's differential tank."""
    return measure.crossings(vectors["time"], vectors["v(xtop.tank_p)"] - vectors["v(xtop.tank_n)"], 0.0)


def counted_before_release(tank):
    """The oscillator's frequency from its edges over the FREE_RUN before the late release."""
    return measure.oscillator_frequency(tank[tank < LATE_RELEASE], after=LATE_RELEASE - FREE_RUN)


def probe(header, band, vctrl, release=RELEASE, name="loop_probe"):
    """A short run of the whole loop: the first fb edge after the release, and the reference path's delay."""
    start = {"vcp": vctrl, "zero": vctrl, "vctrl": vctrl}
    deck = loop_deck(name, header, band, start, 1e-9, release + 6e-9, release)
    vectors, cpu, _ = spice.launch_transient(name, deck)
    first = edges(vectors, "feedback")
    first = first[first > release]
    if len(first) == 0:
        raise SystemExit("no feedback edge within 6 ns of the divider's release")
    reference_path = (edges(vectors, "reference")[0] - 1e-9) % PERIOD
    return vectors, first[0], reference_path, cpu


