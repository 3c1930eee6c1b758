"""Oscillator inputs of the model"""

import functools
import os
import re
import time as clock
from pathlib import Path

import numpy as np

from towlok import measure, raw, ripple as rail_ripple, spice

BANDS = 16
COIL_PATH = spice.ROOT / "spice/coil.spice"

# Every (band, vctrl) point is held in turn within one transient, or within a few side by side,
# bands in Gray order so that one bank bit flips at a time, and vctrl rising in one band and
# falling in the next. A point is counted over the last 5 ns of its dwell: 26 ns for the first
# (start-up and vvar), 12 ns after a band change and 16 ns after a 0.1 V step of vcp. The
# varactor's coupled nodes return to vvar through the bias cell's filter, and shorter dwells left
# errors of 0.5 to 2 MHz (band 8, tt). The kick and varactor runs at the lock keep the 26 ns start,
# and the pushing and tail runs wait PUSHING_DWELL, because their small steps read the start-up drift.
FIRST_DWELL = 26e-9
BAND_DWELL = 12e-9
STEP_DWELL = 16e-9
WINDOW = 5e-9
EDGE = 0.1e-9
MAX_STEP = 5e-12
LEAST_CYCLES = 8


class OscillatorError(ValueError):
    pass


def neighbours(controls, supply="vsupply vdd 0 {vdd}", oscillator_supply="vdd", through_filter=True, coil=True):
    """The oscillator with its bias, filter, coil, divider and driver, each with its real load.

    div8 is its input capacitance here: the real div8 moved no band by more than 10 kHz at tt
    and cost 40 % more CPU time.
    """
    filter_line = "xlf vcp vctrl 0 lf" if through_filter else ""
    coil_lines = "xcoil tank_p tank_n 0 coil\nikick 0 tank_p pulse(0 1m 0.2n 20p 20p 100p)" if coil else ""
    return f"""{supply}
ven en 0 {{vdd}}
{controls}
{filter_line}
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xloadcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xvco vctrl vvar band3 band2 band1 band0 en ib_vco tank_p tank_n {oscillator_supply} 0 vco
{coil_lines}
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
cdiv8 clk_2g 0 31f
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p
"""


def band_bits(band):
    if not 0 <= band < BANDS:
        raise OscillatorError(f"band {band} lies outside 0 to {BANDS - 1}")
    return [band >> bit & 1 for bit in range(4)]


def gray_order(bands):
    """The bands sorted by their Gray code, so that neighbours differ in one bit where they can."""
    bands = sorted(set(int(band) for band in bands))
    for band in bands:
        band_bits(band)
    rank = {}
    for position in range(BANDS):
        rank[position ^ (position >> 1)] = position
    return sorted(bands, key=rank.__getitem__)


def plan(bands, vctrls):
    """The (band, vctrl) points in the order they are held, with each point's counting window."""
    levels, bands = [float(value) for value in vctrls], [int(band) for band in bands]
    if not levels or not bands:
        raise OscillatorError("no band or no control voltage to measure")
    if any(not 0.0 <= value <= 1.3 for value in levels) or np.any(np.diff(levels) <= 0):
        raise OscillatorError(f"control voltages must rise within 0 to 1.3 V: {levels}")
    order = []
    for position, band in enumerate(gray_order(bands)):
        order += [(band, value) for value in (levels if position % 2 == 0 else levels[::-1])]
    return timed(order)


def timed(order):
    """Counting windows for (band, vctrl) points held in this order in one transient."""
    points, end = [], 0.0
    for band, value in order:
        if not points:
            end += FIRST_DWELL
        else:
            end += BAND_DWELL if band != points[-1][0] else STEP_DWELL
        points.append((band, value, end - WINDOW, end))
    return points


def split(points, groups):
    """A plan cut into groups of about equal count, in order, each retimed from its own first dwell.

    A cut never falls just ahead of a point whose band switches the bank's largest capacitor (bit 3): it
    moves one point earlier. Band 12 is read 12 ns after that switch in one run, and read from a first
    dwell it came out 1.7 MHz higher at tt and 2.3 MHz at ss_hot, which moved the search's residual at ss_hot.
    """
    if not 1 <= groups <= len(points):
        raise OscillatorError(f"{len(points)} points cannot go into {groups} runs")
    size, extra = divmod(len(points), groups)
    cuts = [0]
    for index in range(1, groups):
        cut = index * size + min(index, extra)
        if (points[cut][0] ^ points[cut - 1][0]) & 8:
            cut -= 1
        if cut <= cuts[-1]:
            raise OscillatorError(f"{len(points)} points cannot go into {groups} runs")
        cuts.append(cut)
    cuts.append(len(points))
    return [timed([(band, value) for band, value, *_ in points[start:stop]]) for start, stop in zip(cuts[:-1], cuts[1:])]


def sources(points, level):
    """PWL sources of vcp and of the four band bits that hold each point over its dwell."""
    vcp, bits = [(0.0, points[0][1])], [[(0.0, level * on)] for on in band_bits(points[0][0])]
    for (_, value, _, end), (band, next_value, _, _) in zip(points[:-1], points[1:]):
        vcp += [(end, vcp[-1][1]), (end + EDGE, next_value)]
        for bit, on in enumerate(band_bits(band)):
            bits[bit] += [(end, bits[bit][-1][1]), (end + EDGE, level * on)]
    stop = points[-1][3]
    lines = [f"vcp vcp 0 {pwl(vcp + [(stop, vcp[-1][1])])}"]
    lines += [f"vband{bit} band{bit} 0 {pwl(wave + [(stop, wave[-1][1])])}" for bit, wave in enumerate(bits)]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{when:.6e} {value:.6g}" for when, value in points) + ")"


def count_frequency(time, differential, start, stop, least=LEAST_CYCLES):
    """Whole cycles between the first and last rising zero crossing in the window, over their span."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1] + 1e-15:
        raise OscillatorError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    inside = (time >= start - MAX_STEP * 2) & (time <= stop + MAX_STEP * 2)
    edges = measure.crossings(time[inside], np.asarray(differential, dtype=float)[inside], 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least + 1:
        raise OscillatorError(f"{max(len(edges) - 1, 0)} cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                              f"{least} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_table(bands, vctrls, name="band_table", groups=1):
    """{band: {"vctrl": [...], "freq_hz": [...]}} from transients through the real filter from a held vcp.

    groups > 1 cuts the plan into that many transients side by side, each from its own first dwell.
    The first point of each later group then reads after a first dwell instead of a band change or step.
    """
    runs = split(plan(bands, vctrls), groups)
    names = [name] if groups == 1 else [f"{name}_{index}" for index in range(groups)]

    # Start the longest run first
    jobs = sorted(zip(names, runs), key=lambda job: -job[1][-1][3])
    found = {}
    for counted in spice.in_parallel(lambda job: held_points(*job), jobs):
        found.update(counted)

    # Gather each band's points in rising vctrl
    table = {}
    for band in sorted({band for band, _ in found}):
        levels = sorted(value for other, value in found if other == band)
        table[band] = {"vctrl": levels, "freq_hz": [found[(band, value)] for value in levels]}
    return table


def tank_deck(title, circuit, name, stop):
    """A transient of the circuit to stop that writes the tank's two nodes to name.raw."""
    return f"""* {title}
{spice.header()}
.option klu
{circuit}
.control
set num_threads=1
save v(tank_p) v(tank_n)
tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
write {name}.raw v(tank_p) v(tank_n)
.endc
.end
"""


def held_points(name, points):
    """{(band, vctrl): frequency} of the points of one plan, counted in one transient."""
    stop = points[-1][3]
    deck = tank_deck("oscillator band table", neighbours(sources(points, spice.vdd())), name, stop)
    vectors, cpu, wall = spice.launch_transient(name, deck)

    # Count every point in its window
    differential = vectors["v(tank_p)"] - vectors["v(tank_n)"]
    found = {(band, value): count_frequency(vectors["time"], differential, start, end)
             for band, value, start, end in points}
    bands = len({band for band, *_ in points})
    spice.say(f"{name}: {bands} bands, {len(points)} points, {stop * 1e9:.0f} ns, "
              f"CPU {cpu:.1f} s ({cpu / len(points):.2f} s a point), wall {wall:.1f} s")
    return found


# ---- Model inputs at the band and vctrl where the loop will lock

# The pushing and tail steps wait for the start-up drift of the tail gate and vvar, which runs for
# about 100 ns after the tank starts. Stepped at 26 ns they read the drift as well: the model's supply
# jitter moved from 2.86 to 3.72 ps pp at ff_cold when the steps waited 104 ns (design review E13).
PUSHING_DWELL = 104e-9
# A second start this much later checks that the first has settled (towlok.ripple.pushing_settled)
LATER_START = 48e-9
RIPPLE_HZ = 10e6
BOLTZMANN = 1.380649e-23
KICKS = 24
KICK_CHARGE = 10e-15
KICK_SPACING_CYCLES = 10
BIAS_POINTS = 16
HARMONICS = 3
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10


def band_sources(band):
    return spice.code_sources("band", band)


def c_vctrl(band, vctrl):
    """Varactor load on vctrl (F): charge over whole cycles against a 0.1 V step centred on vctrl."""
    low, high = vctrl - 0.05, vctrl + 0.05

    # Start up and settle vvar over the first dwell, then hold the 0.1 V step as the band table does
    step_at = FIRST_DWELL
    stop = step_at + STEP_DWELL
    controls = f"vctrl vctrl 0 pwl(0 {low:.6g} {step_at:.6e} {low:.6g} {step_at + EDGE:.6e} {high:.6g} {stop:.6e} {high:.6g})\n"
    controls += band_sources(band)
    deck = f"""* varactor load on vctrl
{spice.header()}
.option klu
{neighbours(controls, through_filter=False)}
.control
set num_threads=1
save v(tank_p) v(tank_n) i(vctrl)
tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
write c_vctrl.raw v(tank_p) v(tank_n) i(vctrl)
.endc
.end
"""
    vectors, cpu, _ = spice.launch_transient("c_vctrl", deck)
    capacitance = step_charge(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], -vectors["i(vctrl)"],
                              (step_at - WINDOW, step_at), (stop - WINDOW, stop)) / (high - low)
    if not 0 < capacitance < 10e-12:
        raise OscillatorError(f"varactor load {capacitance * 1e15:.1f} fF is no measurement")
    spice.say(f"c_vctrl: band {band}, vctrl {vctrl:.3f} V: {capacitance * 1e15:.1f} fF, CPU {cpu:.1f} s")
    return capacitance


def step_charge(time, differential, current, before, after):
    """Charge delivered between two windows, each averaged over its whole tank cycles.

    The varactor draws a ripple current at twice the tank frequency, so the charge is averaged
    over whole cycles on each side of the step rather than read at two instants.
    """
    time = np.asarray(time, dtype=float)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    means = []
    for start, stop in (before, after):
        edges = measure.crossings(time, differential, 0.0)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 3:
            raise OscillatorError(f"fewer than two tank cycles from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        means.append(measure.time_average(time, charge, edges[0], edges[-1]))
    return means[1] - means[0]


def static_pushing(band, vctrl, start=PUSHING_DWELL):
    """Frequency sensitivity (Hz/V) to the oscillator's own supply, to vvar and to its ib node.

    The phase noise and the ripple both need it, so one run serves each corner, band and vctrl.
    """
    return dict(_static_pushing(int(band), float(vctrl), spice.corner(), spice.vdd(), spice.temperature(),
                                float(start)))


@functools.cache
def _static_pushing(band, vctrl, corner, rail, temperature, start=PUSHING_DWELL):
    """Sensitivities and the frequency before the steps.

    vctrl is held at the pin. The first step comes start seconds after the tank's kick, once the
    start-up drift has settled. The oscillator's supply is stepped by 30 mV, then about 25 uA is
    pushed into vvar and 5 uA into ib, each through a 40 kOhm rppd from a stepped source, and
    each state is held 16 ns. The three sensitivities solve the frequency change of each state
    against the measured means of the three nodes, as vvar keeps creeping on its filter.

    The tail gate's 20 pF to vdd follows ib with a time constant near 40 ns, so the 16 ns step
    sees about a third of the DC sensitivity to ib. It would read the tail's own noise low, so that
    noise goes through tail_pushing instead, and 10 MHz ripple is read under the ripple itself
    (ripple_pushing).
    """
    ends = [start + index * STEP_DWELL for index in range(4)]
    stop = ends[-1]

    def stepped(name, node, base, delta, when):
        return (f"{name} {node} 0 pwl(0 {base:.6g} {when:.6e} {base:.6g} {when + EDGE:.6e} {base + delta:.6g} "
                f"{stop:.6e} {base + delta:.6g})")

    controls = "\n".join([
        f"vctrl vctrl 0 {vctrl:.6g}", band_sources(band),
        stepped("vsupply_osc", "vdd_osc", rail, 0.03, ends[0]),
        stepped("vinject_var", "inject_var", 0.2, 1.0, ends[1]),
        "xinject_var inject_var vvar 0 rppd w=0.5e-6 l=80e-6 b=0 m=1",
        stepped("vinject_ib", "inject_ib", 0.45, 0.2, ends[2]),
        "xinject_ib inject_ib ib_vco 0 rppd w=0.5e-6 l=80e-6 b=0 m=1"])
    name = "static_pushing" if start == PUSHING_DWELL else f"static_pushing_{round(start * 1e9)}"
    deck = f"""* oscillator pushing, static
{spice.header()}
.option klu
{neighbours(controls, oscillator_supply="vdd_osc", through_filter=False)}
.control
set num_threads=1
save v(tank_p) v(tank_n) v(vdd_osc) v(vvar) v(ib_vco)
tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
write {name}.raw v(tank_p) v(tank_n) v(vdd_osc) v(vvar) v(ib_vco)
.endc
.end
"""
    vectors, cpu, _ = spice.launch_transient(name, deck)
    time, differential = vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"]
    rows = []
    for end in ends:
        begin, end = end - WINDOW, min(end, time[-1])
        rows.append([count_frequency(time, differential, begin, end)]
                    + [measure.time_average(time, vectors[f"v({node})"], begin, end) for node in ("vdd_osc", "vvar", "ib_vco")])
    sensitivity = solve_sensitivity(np.array(rows))
    sensitivity["frequency_hz"] = rows[0][0]
    spice.say(f"static pushing: band {band}, vctrl {vctrl:.3f} V, steps from {start * 1e9:.0f} ns: "
              f"vdd {sensitivity['vdd'] / 1e6:.2f}, "
              f"vvar {sensitivity['vvar'] / 1e6:.1f}, ib {sensitivity['ib'] / 1e6:.1f} MHz/V, CPU {cpu:.1f} s")
    return tuple(sensitivity.items())


def tail_pushing(band, vctrl, vvar_hz_per_v):
    """Frequency change per ampere of tail current (Hz/A), injected at the tail device's drain.

    The tail's own noise enters there, so no gate filter stands between it and the frequency,
    which follows within a few ns. About 24 uA goes in through an 80 kOhm rppd from a source
    stepped once the start-up drift has settled, and each state is counted over its last 5 ns.
    vvar's creep over the step is taken out with its sensitivity from the pushing run.
    """
    return tail_result(band, vctrl, tail_states(band, vctrl), vvar_hz_per_v)


def tail_result(band, vctrl, states, vvar_hz_per_v):
    """tail_sensitivity of a tail run's states, reported."""
    sensitivity = tail_sensitivity(states, vvar_hz_per_v)
    spice.say(f"tail pushing: band {band}, vctrl {vctrl:.3f} V: {sensitivity / 1e9:.2f} MHz/mA "
              f"for {(states[1][2] - states[0][2]) * 1e6:.1f} uA")
    return sensitivity


def tail_states(band, vctrl, start=PUSHING_DWELL):
    """The tail run of tail_pushing: [frequency, vvar, injected current] before and after the step at start."""
    stop = start + STEP_DWELL
    name = "tail_pushing" if start == PUSHING_DWELL else f"tail_pushing_{round(start * 1e9)}"
    controls = "\n".join([
        f"vctrl vctrl 0 {vctrl:.6g}", band_sources(band),
        f"vinject_tail inject_tail 0 pwl(0 0.8 {start:.6e} 0.8 {start + EDGE:.6e} 2.8 {stop:.6e} 2.8)",
        "xinject_tail inject_tail oscillator_tail 0 rppd w=0.5e-6 l=160e-6 b=0 m=1"])
    circuit = neighbours(controls, through_filter=False).replace(" 0 vco\n", " 0 oscillator_tail vco_tail\n")
    deck = f"""* oscillator pushing by the tail current
{spice.header()}
{tail_port_oscillator(Path(os.environ["SIGNOFF_NETLIST"]).read_text())}
.option klu
{circuit}
.control
set num_threads=1
save v(tank_p) v(tank_n) v(vvar) i(vinject_tail)
tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
write {name}.raw v(tank_p) v(tank_n) v(vvar) i(vinject_tail)
.endc
.end
"""
    vectors, cpu, _ = spice.launch_transient(name, deck)
    time, differential = vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"]

    # The source's own current is negative while it pushes current into the tail node
    states = []
    for end in (start, min(stop, time[-1])):
        begin = end - WINDOW
        states.append([count_frequency(time, differential, begin, end),
                       measure.time_average(time, vectors["v(vvar)"], begin, end),
                       -measure.time_average(time, vectors["i(vinject_tail)"], begin, end)])
    spice.say(f"tail run: band {band}, vctrl {vctrl:.3f} V, step at {start * 1e9:.0f} ns, CPU {cpu:.1f} s")
    return states


def tail_sensitivity(states, vvar_hz_per_v):
    """Hz/A from two states [frequency, vvar, injected current], vvar's share of the change taken out."""
    states = np.asarray(states, dtype=float)
    if states.shape != (2, 3) or not np.all(np.isfinite(states)) or not np.isfinite(vvar_hz_per_v):
        raise OscillatorError(f"the tail step needs two finite states of three values, not {states.shape}")
    frequency, vvar, current = states[1] - states[0]
    if abs(current) < 1e-6:
        raise OscillatorError(f"the tail step injected {current * 1e6:.2f} uA, less than 1 uA")
    return float((frequency - vvar_hz_per_v * vvar) / current)


def tail_port_oscillator(netlist):
    """A copy of the oscillator cell, vco_tail, with its tail node brought out as a last port."""
    start, end = netlist.find(".subckt vco "), None
    if start >= 0:
        end = netlist.find(".ends", start)
    if start < 0 or end < 0:
        raise OscillatorError("the netlist holds no oscillator cell")
    cell = netlist[start:end]
    if not re.search(r"(?mi)^xm6\s+tail\s+pbias\s", cell):
        raise OscillatorError("the oscillator's tail device M6 (tail, pbias) is missing")
    header, body = cell.split("\n", 1)
    return header.replace(".subckt vco ", ".subckt vco_tail ", 1) + " tail\n" + body + ".ends vco_tail\n"


def solve_sensitivity(rows):
    """dF/dV for each node from states [frequency, vdd, vvar, ib], each state moving one more node."""
    rows = np.asarray(rows, dtype=float)
    if rows.shape != (4, 4) or not np.all(np.isfinite(rows)):
        raise OscillatorError(f"pushing needs four finite states of four values, not {rows.shape}")
    changes = rows[1:] - rows[0]
    moves = changes[:, 1:]
    if np.any(np.abs(np.diag(moves)) < 1e-4):
        raise OscillatorError(f"a step moved its node by less than 0.1 mV: {np.diag(moves)}")
    solved = np.linalg.solve(moves, changes[:, 0])
    return dict(zip(("vdd", "vvar", "ib"), (float(value) for value in solved)))


def rail_transfer(band, vctrl):
    """Complex ripple of vvar and of the ib node per volt of 10 MHz on the shared rail (AC, bias point)."""
    controls = f"vctrl vctrl 0 {vctrl:.6g}\n" + band_sources(band)
    deck = f"""* rail ripple into vvar and ib
{spice.header()}
{neighbours(controls, supply="vsupply vdd 0 dc {vdd} ac 1", through_filter=False)}
.control
set num_threads=1
ac lin 1 {RIPPLE_HZ:.6e} {RIPPLE_HZ:.6e}
let vvar_re = real(v(vvar))
let vvar_im = imag(v(vvar))
let ib_re = real(v(ib_vco))
let ib_im = imag(v(ib_vco))
echo vvar_re = $&vvar_re
echo vvar_im = $&vvar_im
echo ib_re = $&ib_re
echo ib_im = $&ib_im
.endc
.end
"""
    text, _ = spice.launch("rail_transfer", deck)
    found = spice.printed(text, ["vvar_re", "vvar_im", "ib_re", "ib_im"])
    return {"vvar": complex(found["vvar_re"], found["vvar_im"]), "ib": complex(found["ib_re"], found["ib_im"])}


def pushing_phasors(sensitivity, transfer):
    """Pushing by rail ripple of each path (Hz/V), complex against the rail's ripple: the frequency rises
    with the rail where the real part is above zero."""
    return {"vdd": sensitivity["vdd"] + 0j, "vvar": sensitivity["vvar"] * transfer["vvar"],
            "ib": sensitivity["ib"] * transfer["ib"]}


def combine_pushing(sensitivity, transfer):
    """Pushing by rail ripple (Hz/V): each path alone, and all together with their phases."""
    paths = pushing_phasors(sensitivity, transfer)
    return abs(sum(paths.values())), {name: abs(value) for name, value in paths.items()}


# Pushing under the ripple itself: a quiet and a rippled run of the oscillator with its neighbours,
# vctrl held, read over whole ripple periods from PUSHING_DWELL, once the start-up drift has settled
RIPPLE_PERIODS = 2
RIPPLE_PERIOD_SPREAD = 0.1


def ripple_pushing(band, vctrl):
    """Pushing by 10 MHz ripple on the shared rail (Hz/V), complex against the ripple (towlok.ripple.ripple_phasor),
    and each ripple period's alone.

    The oscillator, its bias, coil, divider and driver run twice with vctrl held, once on a quiet rail
    and once with RIPPLE_VPP of 10 MHz on the rail that they all share. Each tank edge of the rippled
    run less the same edge of the quiet one gives the time shift, whose 10 MHz part over whole ripple
    periods turns into frequency: a phase of -f0 times the shift in cycles, whose rate is the
    frequency's change. The steps of static_pushing read the tail gate and vvar, which follow the rail
    through filters of tens of ns, at one instant after a step, and so miss the phase that they
    take at 10 MHz (failure note "Model: supply jitter inputs read before the start settled").
    """
    supply = spice.vdd()
    stop = PUSHING_DWELL + RIPPLE_PERIODS / rail_ripple.RIPPLE_HZ + 6e-9
    controls = f"vctrl vctrl 0 {vctrl:.6g}\n" + band_sources(band)
    decks = {}
    for name, rail in (("pushing_quiet", f"vsupply vdd 0 {supply:.6g}"),
                       ("pushing_rippled", rail_ripple.rail_source(supply))):
        decks[name] = tank_deck("oscillator pushing under 10 MHz rail ripple",
                                neighbours(controls, supply=rail, through_filter=False), name, stop)
    runs = dict(zip(decks, spice.in_parallel(lambda name: spice.launch_transient(name, decks[name]), decks)))
    edges = {name: rail_ripple.output_edges(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"])
             for name, (vectors, _, _) in runs.items()}
    shifts = rail_ripple.edge_shifts(edges["pushing_rippled"], edges["pushing_quiet"])
    times = edges["pushing_rippled"][0]
    quiet = edges["pushing_quiet"][0][edges["pushing_quiet"][1] > 0]
    quiet = quiet[(quiet >= PUSHING_DWELL) & (quiet < stop - 6e-9)]
    if len(quiet) < 2:
        raise OscillatorError("the quiet pushing run has no tank cycles in its window")
    frequency = (len(quiet) - 1) / (quiet[-1] - quiet[0])
    omega = 2 * np.pi * rail_ripple.RIPPLE_HZ

    def pushing(start, periods):
        inside = rail_ripple.whole_periods(times, start, periods)
        shift = rail_ripple.ripple_phasor(times[inside], shifts[inside])
        return complex(-1j * omega * frequency * shift / (rail_ripple.RIPPLE_VPP / 2))

    total = pushing(PUSHING_DWELL, RIPPLE_PERIODS)
    each = [pushing(PUSHING_DWELL + index / rail_ripple.RIPPLE_HZ, 1) for index in range(RIPPLE_PERIODS)]
    spread = max(abs(value - total) for value in each)
    cpu = sum(run[1] for run in runs.values())
    spice.say(f"ripple pushing: band {band}, vctrl {vctrl:.3f} V, {frequency / 1e9:.4f} GHz: in phase "
              f"{total.real / 1e6:+.2f}, quadrature {total.imag / 1e6:+.2f} MHz/V ({abs(total) / 1e6:.2f}); each period "
              + ", ".join(f"{value.real / 1e6:+.2f} {value.imag / 1e6:+.2f}j" for value in each) + f"; CPU {cpu:.0f} s")
    if spread > RIPPLE_PERIOD_SPREAD * abs(total):
        raise OscillatorError(f"the ripple periods' pushing differs by {spread / 1e6:.2f} MHz/V, more than "
                              f"{RIPPLE_PERIOD_SPREAD:.0%} of {abs(total) / 1e6:.2f}: the start has not settled")
    return total, each


def ripple(band, vctrl):
    """{"vco_hz_per_v", "vco_iq_hz_per_v", "vco_parts": {"vdd", "vvar", "ib"}, "vco_static_hz_per_v",
    "vco_static_iq_hz_per_v"}: pushing by 10 MHz ripple on the shared rail.

    The model takes the pushing read under the ripple (ripple_pushing), its magnitude and its in-phase
    and quadrature parts against the ripple. The sum of the static sensitivities, each weighted by the
    rail's 10 MHz transfer to its node from an AC run of the bias point, is kept beside it with each
    path's magnitude: it reads the tail gate's and vvar's slow response at one instant after a step,
    and at ff_cold it put the pushing's quadrature part on the wrong side (failure note "Model: supply
    jitter inputs read before the start settled").
    """
    sensitivity, transfer = static_pushing(band, vctrl), rail_transfer(band, vctrl)
    total, parts = combine_pushing(sensitivity, transfer)
    static = sum(pushing_phasors(sensitivity, transfer).values())
    measured, _ = ripple_pushing(band, vctrl)
    spice.say(f"ripple: band {band}, vctrl {vctrl:.3f} V: {abs(measured) / 1e6:.2f} MHz/V under the ripple; from the "
              f"static steps {total / 1e6:.2f} MHz/V (vdd {parts['vdd'] / 1e6:.2f}, vvar {parts['vvar'] / 1e6:.2f}, "
              f"ib {parts['ib'] / 1e6:.2f}), in phase {static.real / 1e6:+.2f}, quadrature {static.imag / 1e6:+.2f}")
    return {"vco_hz_per_v": abs(measured), "vco_iq_hz_per_v": [measured.real, measured.imag], "vco_parts": parts,
            "vco_static_hz_per_v": total, "vco_static_iq_hz_per_v": [static.real, static.imag]}


# ---- Phase noise estimate

def spice_number(text):
    """A SPICE value with its scale suffix (2n, 60f, 4.1, 1meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.strip().lower())
    if not match:
        raise OscillatorError(f"{text!r} is not a SPICE value")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def coil_elements(text):
    """Series L and R, oxide C and substrate R of the coil's pi model."""
    found = {}
    for name in ("Lseries", "Rseries", "Coxa", "Rsuba"):
        match = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text)
        if not match:
            raise OscillatorError(f"the coil model has no {name}")
        found[name] = spice_number(match.group(1))
    return found


def coil_noise(elements, frequency, temperature_c):
    """Current noise (A^2/Hz) across the coil's terminals at a frequency, from its real admittance."""
    omega = 2 * np.pi * frequency
    series = 1 / (elements["Rseries"] + 1j * omega * elements["Lseries"])
    substrate = 1 / (2 * (elements["Rsuba"] + 1 / (1j * omega * elements["Coxa"])))
    return 4 * BOLTZMANN * (temperature_c + 273.15) * (series + substrate).real


def line_at(edges, when):
    """Cycle count of a straight line through rising-edge times, evaluated at an instant."""
    if len(edges) < 3:
        raise OscillatorError(f"{len(edges)} edges cannot fix a phase")
    slope, intercept = np.polyfit(edges, np.arange(len(edges)), 1)
    return slope * when + intercept, slope


def kick_response(edges, kicks, settle):
    """Phase (cycles) of each kick in the tank's cycle, and the phase step (rad) that it left.

    The edges between kicks are fitted with straight lines, the line before a kick from the end
    of the previous kick's settling, and the step is the difference of the two lines at the kick.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    phases, steps = [], []
    for index, when in enumerate(kicks):
        start = kicks[index - 1] + settle if index else when - (kicks[1] - kicks[0]) + settle
        stop = kicks[index + 1] if index + 1 < len(kicks) else np.inf
        before = edges[(edges >= start) & (edges < when)]
        after = edges[(edges >= when + settle) & (edges < stop)]
        count_before, _ = line_at(before, when)
        # Number the edges after the kick on from those before it
        count_after, _ = line_at(after, when)
        offset = np.count_nonzero((edges >= before[0]) & (edges < after[0]))
        count_after += offset
        phases.append(count_before % 1.0)
        steps.append(2 * np.pi * (count_after - count_before))
    return np.array(phases), np.array(steps)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [c0, a1, b1, ...] of c0 + sum(a_k cos k phi + b_k sin k phi), phases in cycles."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if len(phases) < 2 * harmonics + 3 or not np.all(np.isfinite(values)):
        raise OscillatorError(f"{len(phases)} finite samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * phases) + coefficients[2 * k] * np.sin(2 * np.pi * k * phases)
    return value


def isf_summary(coefficients):
    """Gamma_dc and Gamma_rms of an ISF given by its Fourier coefficients."""
    dc = coefficients[0]
    return float(dc), float(np.sqrt(dc ** 2 + np.sum(np.asarray(coefficients[1:]) ** 2) / 2))


def hajimiri(weighted_noise, q_max, offset):
    """L (linear, 1/Hz) = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2), weighted_noise = Gamma_rms^2 i_n^2/df."""
    omega = 2 * np.pi * np.asarray(offset, dtype=float)
    return np.asarray(weighted_noise) / (2 * q_max ** 2 * omega ** 2)


def log_interpolate(frequency, psd, at):
    """PSD at other frequencies, straight in log-log; outside the sweep is refused."""
    frequency, psd, at = (np.asarray(value, dtype=float) for value in (frequency, psd, at))
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise OscillatorError("a noise spectrum needs rising frequencies and positive finite values")
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise OscillatorError("a frequency lies outside the noise sweep")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(psd)))


def kick_times(period, first):
    """Kicks KICK_SPACING_CYCLES cycles and 1/KICKS of a cycle apart, so that they sweep one cycle."""
    spacing = (KICK_SPACING_CYCLES + 1 / KICKS) * period
    return first + spacing * np.arange(KICKS)


def kick_source(times, charge, rise=2e-12, flat=8e-12):
    level = charge / (flat + rise)
    points = ["0 0"]
    for when in times:
        points += [f"{when:.6e} 0", f"{when + rise:.6e} {level:.6g}", f"{when + rise + flat:.6e} {level:.6g}",
                   f"{when + 2 * rise + flat:.6e} 0"]
    return "iisf tank_n tank_p pwl(" + " ".join(points) + ")"


def isf(band, vctrl, frequency):
    """Kicks across the tank: ISF Fourier coefficients, q_max (C), one cycle of both tank nodes, and the
    tank's own frequency ahead of the kicks.

    frequency only spaces the kicks, so the value that the band table gives at vctrl will do.
    """
    period = 1 / frequency

    # Kicks ten cycles apart leave 1.2 ns for the tank to settle and about five edges on each side to fit
    times = kick_times(period, FIRST_DWELL + 1e-9)
    stop = times[-1] + KICK_SPACING_CYCLES * period
    controls = f"vctrl vctrl 0 {vctrl:.6g}\n{band_sources(band)}\n{kick_source(times, KICK_CHARGE)}"
    deck = tank_deck("oscillator impulse sensitivity", neighbours(controls, through_filter=False), "isf", stop)
    vectors, cpu, _ = spice.launch_transient("isf", deck)
    time, positive, negative = vectors["time"], vectors["v(tank_p)"], vectors["v(tank_n)"]
    differential = positive - negative
    edges = measure.crossings(time, differential, 0.0)

    # Clean cycles ahead of the kicks give the frequency, the swing and the bias points
    clean = edges[(edges > FIRST_DWELL - 2e-9) & (edges < times[0])]
    if len(clean) < 3:
        raise OscillatorError("no clean cycle ahead of the kicks")
    frequency = count_frequency(time, differential, FIRST_DWELL - 2e-9, times[0])
    start, end = clean[-2], clean[-1]
    inside = (time >= start) & (time <= end)
    amplitude = (differential[inside].max() - differential[inside].min()) / 2
    q_max = amplitude / ((2 * np.pi * frequency) ** 2 * coil_elements(COIL_PATH.read_text())["Lseries"])
    sample = start + (end - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    cycle = {"phase": np.arange(BIAS_POINTS) / BIAS_POINTS, "tank_p": np.interp(sample, time, positive),
             "tank_n": np.interp(sample, time, negative)}

    phases, steps = kick_response(edges, times, settle=1.2e-9)
    coefficients = fourier_fit(phases, steps * q_max / KICK_CHARGE)
    dc, rms = isf_summary(coefficients)
    spice.say(f"isf: band {band}, vctrl {vctrl:.3f} V: Gamma_rms {rms:.3f}, Gamma_dc {dc:.4f}, "
              f"q_max {q_max * 1e15:.0f} fC, {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC, CPU {cpu:.1f} s")
    return coefficients, q_max, cycle, frequency


def noise_spectra(name, deck):
    """Run a deck of noise analyses that writes NAME_K.raw files; {K: (frequency, V^2/Hz)}."""
    _, cpu = spice.launch(name, deck)
    spectra = {}
    for path in sorted(spice.folder().glob(f"{name}_*.raw")):
        plots = [vectors for plot, vectors in raw.read(path) if "noise spectral density" in plot.lower()]
        if not plots or "onoise_spectrum" not in plots[-1]:
            raise OscillatorError(f"{path.name} holds no output noise spectrum")
        spectra[int(path.stem.rsplit("_", 1)[1])] = (plots[-1]["frequency"], plots[-1]["onoise_spectrum"] ** 2)
    return spectra, cpu


def noise_sweep(output, source):
    return f"noise {output} {source} dec 5 {NOISE_START_HZ:.3e} {NOISE_STOP_HZ:.3e}"


def tank_noise(band, vctrl, cycle):
    """Differential current noise into the held tank at each bias point of the cycle: {K: (f, A^2/Hz)}."""
    for stale in spice.folder().glob("tank_noise_*.raw"):
        stale.unlink()
    controls = "\n".join([f"vctrl vctrl 0 {vctrl:.6g}", band_sources(band),
                          f"vhold_p tank_p 0 dc {cycle['tank_p'][0]:.6g} ac 1", f"vhold_n tank_n 0 {cycle['tank_n'][0]:.6g}",
                          "hsense_p sense_p 0 vhold_p 0.5", "hsense_n sense_n 0 vhold_n 0.5"])
    lines = []
    for index in range(BIAS_POINTS):
        lines += [f"alter vhold_p dc = {cycle['tank_p'][index]:.6g}", f"alter vhold_n dc = {cycle['tank_n'][index]:.6g}",
                  noise_sweep("v(sense_p,sense_n)", "vhold_p"), f"setplot noise{2 * index + 1}",
                  f"write tank_noise_{index}.raw onoise_spectrum"]
    deck = f"""* tank noise at the bias points of one cycle
{spice.header()}
{neighbours(controls, through_filter=False, coil=False)}
.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""
    spectra, cpu = noise_spectra("tank_noise", deck)
    if sorted(spectra) != list(range(BIAS_POINTS)):
        raise OscillatorError(f"tank noise came back for bias points {sorted(spectra)}")
    spice.say(f"tank noise: {BIAS_POINTS} bias points, CPU {cpu:.1f} s")
    return spectra


def probed_oscillator(netlist):
    """A copy of the oscillator cell, vco_probe, whose tail current is read by a 0 V source."""
    start, end = netlist.find(".subckt vco "), None
    if start >= 0:
        end = netlist.find(".ends", start)
    if start < 0 or end < 0:
        raise OscillatorError("the netlist holds no oscillator cell")
    cell, count = re.subn(r"(?mi)^(xm6\s+)tail(\s+pbias\s)", r"\1tail_sense\2", netlist[start:end])
    if count != 1:
        raise OscillatorError(f"the oscillator's tail device M6 (tail, pbias) was found {count} times")
    cell = cell.replace(".subckt vco ", ".subckt vco_probe ", 1)
    return cell + "vtail_sense tail_sense tail 0\nhtail_sense tail_current 0 vtail_sense 1\n.ends vco_probe\n"


def bias_noise(band, vctrl, cycle):
    """Noise of vvar (V^2/Hz) and of the tail current (A^2/Hz).

    The tank is held at its mean, because a free tank sits at its balanced operating point,
    whose negative resistance makes a small-signal analysis ring at the tank frequency.
    """
    for stale in spice.folder().glob("bias_noise_*.raw"):
        stale.unlink()
    controls = "\n".join([f"vctrl vctrl 0 {vctrl:.6g}", band_sources(band),
                          f"vhold_p tank_p 0 {np.mean(cycle['tank_p']):.6g}", f"vhold_n tank_n 0 {np.mean(cycle['tank_n']):.6g}",
                          "iinject 0 ib_vco dc 0 ac 1"])
    circuit = neighbours(controls, supply="vsupply vdd 0 dc {vdd} ac 1", through_filter=False, coil=False)
    circuit = circuit.replace(" 0 vco\n", " 0 vco_probe\n")
    deck = f"""* vvar and tail current noise
{spice.header()}
{probed_oscillator(Path(os.environ["SIGNOFF_NETLIST"]).read_text())}
{circuit}
.control
set num_threads=1
{noise_sweep("v(vvar)", "vsupply")}
setplot noise1
write bias_noise_0.raw onoise_spectrum
{noise_sweep("v(xvco.tail_current)", "vsupply")}
setplot noise3
write bias_noise_1.raw onoise_spectrum
.endc
.end
"""
    spectra, _ = noise_spectra("bias_noise", deck)
    if sorted(spectra) != [0, 1]:
        raise OscillatorError("vvar or tail noise is missing")
    return {"vvar": spectra[0], "tail": spectra[1]}


def phase_noise(offsets, frequency, coefficients, q_max, tank, coil, sensitivity, bias):
    """Each part of L (linear, 1/Hz) at the offsets: the tank's white and flicker noise through the
    ISF, and the frequency modulation by the noise of vvar and of the tail current."""
    offsets = np.asarray(offsets, dtype=float)
    points = sorted(tank)
    gamma = fourier_value(coefficients, np.arange(len(points)) / len(points))
    white = [log_interpolate(*tank[point], [frequency])[0] + coil for point in points]
    parts = {"tank_white": hajimiri(np.mean(gamma ** 2 * np.array(white)), q_max, offsets)}

    # Flicker: the excess over white near the carrier, up-converted by Gamma_dc
    excess = np.mean([np.clip(log_interpolate(*tank[point], offsets) - (white[index] - coil), 0, None)
                      for index, point in enumerate(points)], axis=0)
    parts["tank_flicker"] = hajimiri(coefficients[0] ** 2 * excess, q_max, offsets)

    # Frequency modulation by the noise of vvar and of the tail current
    parts["vvar"] = sensitivity["vvar"] ** 2 * log_interpolate(*bias["vvar"], offsets) / (2 * offsets ** 2)
    parts["tail"] = sensitivity["tail"] ** 2 * log_interpolate(*bias["tail"], offsets) / (2 * offsets ** 2)
    return parts


def vco_pn(band, vctrl, frequency, offsets=None):
    """Free-running phase noise {"offset_hz", "dbc_hz"} at the band and vctrl where the loop locks.

    frequency is the band table's figure at vctrl, which spaces the kicks. The pushing, kick and
    tail runs go side by side, and the two noise runs follow the kick run.

    This is an estimate, since ngspice devices are silent in transient and ngspice has no
    periodic noise analysis. The impulse sensitivity function comes from 24 small differential
    charge kicks spread over one cycle in one transient. The noise current into the tank comes
    from .noise with the tank held at 16 bias points of the cycle (flicker included, default
    sparse solver, as KLU breaks .noise), and the coil's own noise from its pi model. The white
    part follows L = 10 log(Gamma_rms^2 (i_n^2/df) / (2 q_max^2 dw^2)) with Gamma weighted by the
    noise at each bias point, and the 1/f^3 part uses Gamma_dc. The noise of vvar and of the
    tail current (bias, mirror and tail device) is added as frequency modulation through the
    measured static sensitivities, the tail's in Hz/A from current injected at its drain. The
    tank's low-frequency excess and the tail path can both carry the tail's flicker, so the sum
    errs high.
    """
    offsets = np.logspace(3, 9, 25) if offsets is None else np.asarray(offsets, dtype=float)

    def kicked():
        coefficients, q_max, cycle, _ = isf(band, vctrl, frequency)
        tank, bias = spice.in_parallel(lambda task: task(), [
            lambda: tank_noise(band, vctrl, cycle), lambda: bias_noise(band, vctrl, cycle)])
        return coefficients, q_max, tank, bias

    # Run the kicks, the pushing steps and the tail step together, and the noise as soon as the kicked cycle is in
    # The kick run is the longest, so it is listed first.
    (coefficients, q_max, tank, bias), sensitivity, tail = spice.in_parallel(lambda task: task(), [
        kicked, lambda: static_pushing(band, vctrl), lambda: tail_states(band, vctrl)])
    frequency = sensitivity["frequency_hz"]
    sensitivity["tail"] = tail_result(band, vctrl, tail, sensitivity["vvar"])
    coil = coil_noise(coil_elements(COIL_PATH.read_text()), frequency, spice.temperature())
    parts = phase_noise(offsets, frequency, coefficients, q_max, tank, coil, sensitivity, bias)

    # Scale to 4 GHz from the band's own frequency
    dbc = 10 * np.log10(sum(parts.values())) + 20 * np.log10(4e9 / frequency)
    spice.say(f"vco_pn: band {band}, vctrl {vctrl:.3f} V, {frequency / 1e9:.4f} GHz, dBc/Hz at 4 GHz:")
    for index in range(0, len(offsets), 4):
        shares = ", ".join(f"{name} {10 * np.log10(part[index]):.1f}" if part[index] > 0 else f"{name} none"
                           for name, part in parts.items())
        spice.say(f"  {offsets[index]:8.0e} Hz: {dbc[index]:7.1f} ({shares})")
    return {"offset_hz": [float(value) for value in offsets], "dbc_hz": [float(value) for value in dbc]}
