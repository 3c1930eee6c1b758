"""Supply sensitivity and jitter of the detector's paths and the driver"""

import math
import threading

from towlok import spice
from towlok.loop_runs import start_pins
from towlok.pump import DETECTOR_CLEARED

STEP = 0.05
SUPPLY_RANGE = (1.14, 1.26)
TANK_HZ = 4e9
TANK_COMMON = 0.575
TANK_AMPLITUDE = 0.25
NOISE_START = 1e7
NOISE_STOP = 1e11
PATHS = ("ref", "fb", "drv")

# div8's reset in the fb path runs is let go at 4.8 ns, after div2's clock has flushed the ring. At
# ss_cold div2's first clock edge comes near 1.75 ns, and a ring let go after one edge runs a wrong
# cycle with three fb pulses every 4 ns. fb's first edge then falls between the reference's edges at
# 5 and 7 ns: at a release of 4 ns the count of one rail's run at ff_cold moved its edge across the
# reference's rise, which put 1.3 ps on it.
RELEASE = 4.8e-9

# Start pins of the leakage-only nodes
# At ss and -40 C the detector's state nodes and div8's ring have no DC path but leakage, and the matrix is
# nearly singular: Newton gives up at whichever node it reaches (xbias.tap, xbias.sense, ib_div2). A transient
# starts with the detector cleared and the ring at zero, as the loop releases them. An operating point or a
# noise run holds the detector's state nodes at zero with sources, which is its armed state at a reference
# edge, and puts div8's input load in place of div8 unless the stage reaches div8 (DIVIDER_STAGES). Left to
# leakage at tt, the solver had put the detector half reset (up_state 1.2 V, reset_n 0.70 V).
RING_AT_ZERO = start_pins({"xdiv8": "div8"})
DIVIDER_LOAD = 31e-15

# fb stages that reach div8: clk_2g drives its input, and its buffer drives fb from q2
DIVIDER_STAGES = {3, 4}

# Stages of each path: output node, held input nodes, edge direction of the output.
# "trip" is swept until the output sits at half the rail, "balanced" holds a differential
# input at its free operating point's mean, and a number shifts a node from that point (V).
# The reference replica's rppd and cmim edge is held at its driver's rail: its noise is the
# resistor's, and it turns into timing on the slow edge at ref_ci.
STAGES = {
    "ref": [
        ("xpfd.ref_a", {"ref": "trip"}, "fall"),
        ("xpfd.ref_ci", {"xpfd.ref_a": 0.0}, "fall"),
        ("xpfd.ref_co", {"xpfd.ref_ci": "trip"}, "rise"),
        ("xpfd.ref_cx", {"xpfd.ref_co": "trip"}, "fall"),
        ("xpfd.ref_clock2g", {"xpfd.ref_cx": "trip"}, "rise"),
        ("xpfd.ref_flop", {"xpfd.ref_clock2g": "trip"}, "fall"),
        ("xpfd.ref_late", {"xpfd.ref_flop": "trip"}, "rise"),
        ("xpfd.ref_clock_n", {"xpfd.ref_late": "trip"}, "fall"),
    ],
    "fb": [
        ("xdiv2.sp,xdiv2.sn", {"xdiv2.mp,xdiv2.mn": "balanced", "xdiv2.ckn": TANK_AMPLITUDE, "xdiv2.ckp": -TANK_AMPLITUDE}, "rise"),
        ("xdiv2.co", {"xdiv2.ci": "trip"}, "rise"),
        ("xdiv2.cx", {"xdiv2.co": "trip"}, "fall"),
        ("clk_2g", {"xdiv2.cx": "trip"}, "rise"),
        ("fb", {"xdiv8.q2": "trip"}, "rise"),
        ("xpfd.fb_clock_n", {"fb": "trip"}, "fall"),
    ],
    "drv": [
        ("xdrv.ap,xdrv.an", {"xdrv.gn,xdrv.gp": "balanced"}, "rise"),
        ("xdrv.bp,xdrv.bn", {"xdrv.an,xdrv.ap": "balanced"}, "rise"),
        ("outp,outn", {"xdrv.bn,xdrv.bp": "balanced"}, "rise"),
    ],
}

# div8's q2 falls through its clocked stack with the pull-up off, so it has no static switching
# point; the detector's reference replica copies that stage, and its figure stands in for it.
DYNAMIC_STAND_IN = {"fb": ("ref", "xpfd.ref_flop")}

# fb path's ac-coupled converter input (xdiv2.ci) is taken as noiseless: the latch's noise on
# sp and sn is counted, and the 38 um rppd feedback resistor's share is left out.


class PathError(ValueError):
    pass


def slope(delay_low, delay_high, supply_low, supply_high):
    """Delay change per volt of the rail from delays at two supplies."""
    if not supply_high > supply_low:
        raise PathError(f"supplies {supply_low} and {supply_high} are not in rising order")
    return (delay_high - delay_low) / (supply_high - supply_low)


def rails(supply, step=STEP, lowest=SUPPLY_RANGE[0], highest=SUPPLY_RANGE[1]):
    """Rails of the delay runs around a corner's rail, every one inside the specified supply range.

    A step either side where both fit, else the corner's rail and two half steps inward from it.
    """
    margin = 1e-9
    if not lowest - margin <= supply <= highest + margin:
        raise PathError(f"rail {supply} V is outside the supply range {lowest} to {highest} V")
    below, above = supply - step >= lowest - margin, supply + step <= highest + margin
    if below and above:
        return [supply - step, supply + step]
    if not below and not above:
        raise PathError(f"a step of {step} V fits neither side of {supply} V inside {lowest} to {highest} V")
    side = 1 if above else -1
    return sorted([supply, supply + side * step / 2, supply + side * step])


def rate_at(supplies, delays, supply):
    """Delay change per volt at the given rail: the line through two runs or the parabola through three."""
    if len(supplies) != len(delays) or len(supplies) not in (2, 3):
        raise PathError(f"{len(delays)} delays at {len(supplies)} supplies give no slope")
    if len(supplies) == 2:
        return slope(delays[0], delays[1], *supplies)
    if not supplies[0] < supplies[1] < supplies[2]:
        raise PathError(f"supplies {supplies} are not in rising order")

    # Differentiate the Lagrange parabola at the rail
    rate = 0.0
    for index, (point, delay) in enumerate(zip(supplies, delays)):
        others = [other for number, other in enumerate(supplies) if number != index]
        denominator = (point - others[0]) * (point - others[1])
        rate += delay * ((supply - others[0]) + (supply - others[1])) / denominator
    return rate


def at_rail(supplies, values, supply):
    """A stage's figure at the given rail: its run there, or the mean of a pair either side of it."""
    for point, value in zip(supplies, values):
        if abs(point - supply) < 1e-9:
            return value
    if len(supplies) != 2 or abs(supplies[0] + supplies[1] - 2 * supply) > 1e-9:
        raise PathError(f"runs at {supplies} V neither hold nor straddle {supply} V")
    return (values[0] + values[1]) / 2


def divided(high_time, clock_hz=TANK_HZ / 2):
    """Raise unless fb stayed high for the four clock cycles of div8's count."""
    cycles = high_time * clock_hz
    if not math.isfinite(cycles) or abs(cycles - 4) > 0.5:
        raise PathError(f"fb stayed high for {high_time * 1e12:.0f} ps ({cycles:.2f} clock cycles), "
                        "so div8 is not dividing by 8 in this run")


def folded(shift, period):
    """A time shift folded into half a period either side of zero."""
    if period <= 0:
        raise PathError("the period must be positive")
    return shift - period * round(shift / period)


def edge_jitter(noise_v2, slope_v_per_s):
    """rms timing error of one edge from the integrated noise at its switching point and its slope."""
    if noise_v2 < 0 or not math.isfinite(noise_v2):
        raise PathError(f"integrated noise {noise_v2} V^2 is not a power")
    if slope_v_per_s == 0 or not math.isfinite(slope_v_per_s):
        raise PathError(f"edge slope {slope_v_per_s} V/s cannot scale noise to time")
    return math.sqrt(noise_v2) / abs(slope_v_per_s)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def _probe(node):
    """ngspice vector of a node or a differential pair of nodes."""
    return f"v({node})"


def circuit(path, supply, stage=None):
    """The path's cells with their real neighbours, on a rail of the given voltage.

    With stage None the circuit is a transient's, with its start pins. With a stage number it is that
    stage's operating point or noise circuit, with the detector held cleared and div8 in place where needed.
    """
    # Keep the reference's driver at the corner's rail: the ripple is on the IP's own rail
    nominal = spice.vdd()
    cleared = "" if stage is None else "vhold_up xpfd.up_state 0 0\nvhold_dn xpfd.dn_state 0 0"
    pump_switches = "cup up 0 10f\ncupb upb 0 10f\ncdn dn 0 10f\ncdnb dnb 0 10f"
    tank = (f"vtank_p tank_p_source 0 sin({TANK_COMMON} {TANK_AMPLITUDE} {TANK_HZ:.6g} 0 0 0)\n"
            f"vtank_n tank_n_source 0 sin({TANK_COMMON} {-TANK_AMPLITUDE} {TANK_HZ:.6g} 0 0 0)\n"
            "rtank_p tank_p_source tank_p 50\nrtank_n tank_n_source tank_n 50")
    bias = (f"ven_bias en_bias 0 {supply}\n"
            "xbias en_bias ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias")
    if path == "ref":
        return f"""vsupply vdd 0 {supply}
vreference reference_source 0 pulse(0 {nominal} 1n 40p 40p 1.96n 4n)
rreference reference_source ref 200
* fb from its own driver, so that the detector resets every cycle
vfeedback feedback_source 0 pulse(0 {nominal} 1.05n 40p 40p 1.96n 4n)
rfeedback feedback_source fb 200
ven en 0 {supply}
xpfd ref fb en up upb dn dnb vdd 0 pfd
{pump_switches}
{DETECTOR_CLEARED if stage is None else cleared}"""
    if path == "fb":
        divider = f"""vdiv_rst div_rst 0 pwl(0 {supply} {RELEASE - 20e-12:.4g} {supply} {RELEASE + 20e-12:.4g} 0)
xdiv8 clk_2g div_rst fb vdd 0 div8"""
        pins = f"{DETECTOR_CLEARED}\n{RING_AT_ZERO}\n.ic v(xdiv2.mp)={0.9 * supply:.4f} v(xdiv2.mn)={0.65 * supply:.4f}"
        if stage is not None:
            pins = cleared
            if stage not in DIVIDER_STAGES:
                held = {node for nodes in STAGES["fb"][stage][1] for node in nodes.split(",")}
                divider = f"cdiv8 clk_2g 0 {DIVIDER_LOAD:.4g}" + ("" if "fb" in held else "\nvfb_low fb 0 0")
        return f"""vsupply vdd 0 {supply}
{bias}
{tank}
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
{divider}
vreference reference_source 0 pulse(0 {nominal} 1n 40p 40p 1.96n 4n)
rreference reference_source ref 200
ven en 0 {supply}
xpfd ref fb en up upb dn dnb vdd 0 pfd
{pump_switches}
{pins}"""
    if path == "drv":
        return f"""vsupply vdd 0 {supply}
{bias}
{tank}
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p"""
    raise PathError(f"unknown path {path}")


# Edge of each path whose time is taken: the last stage's output
# Each delay run ends at least 0.6 ns after its last timed edge at tt and ss_hot (the reference's second edge
# at 5.6 to 5.9 ns, the driver's near 3.1 ns). fb's first edge comes 0.7 to 1.3 ns after div8's release,
# and the fb run goes on past fb's fall 2 ns later, which shows that div8 counts by 8. A differential
# stage's swing is taken from MEASURE_FROM to the end, so the run's length moves its slope a little.
TIMED = {"ref": ("xpfd.ref_clock_n", "fall"), "fb": ("xpfd.fb_clock_n", "fall"), "drv": ("outp,outn", "rise")}
STOP = {"ref": 6.5e-9, "fb": RELEASE + 4e-9, "drv": 4.5e-9}
MEASURE_FROM = {"ref": 5e-9, "fb": RELEASE, "drv": 3e-9}
PERIOD = {"ref": 4e-9, "fb": 1 / TANK_HZ, "drv": 1 / TANK_HZ}


def _difference(node):
    """Expression for a node, or for the difference of a pair, that meas can take."""
    if "," in node:
        positive, negative = node.split(",")
        return f"v({positive}) - v({negative})"
    return f"v({node})"


def _level(node, supply):
    return 0.0 if "," in node else supply / 2


def _slope_lines(path, supply):
    """Measures of each stage's output slope between 40 and 60 % of its swing."""
    lines = []
    for index, (node, _, direction) in enumerate(STAGES[path]):
        if "," in node:
            lines += [f"let stage{index} = {_difference(node)}",
                      f"meas tran swing{index} pp stage{index} from={MEASURE_FROM[path]}",
                      f"let high{index} = swing{index} * 0.1",
                      f"let low{index} = -swing{index} * 0.1"]
        else:
            lines += [f"let stage{index} = v({node})",
                      f"let high{index} = {0.6 * supply:.5f}",
                      f"let low{index} = {0.4 * supply:.5f}"]
        first, second = ("low", "high") if direction == "rise" else ("high", "low")
        lines += [f"meas tran first{index} when stage{index}=$&{first}{index} {direction}=1 from={MEASURE_FROM[path]}",
                  f"let search{index} = first{index} - 20e-12",
                  f"meas tran second{index} when stage{index}=$&{second}{index} {direction}=1 from=search{index}",
                  f"let slope{index} = (high{index} - low{index}) / (second{index} - first{index})",
                  f'echo "slope_{index} = $&slope{index}"']
    return "\n".join(lines)


def _count_lines(path, supply):
    """Measures of fb's first high time after div8's release, for the fb path alone."""
    if path != "fb":
        return ""
    return (f"meas tran fb_rise when v(fb)={supply / 2:.5f} rise=1 from={MEASURE_FROM[path]}\n"
            f"meas tran fb_fall when v(fb)={supply / 2:.5f} fall=1 from=fb_rise\n"
            "let fb_high = fb_fall - fb_rise\n"
            'echo "fb_high_time = $&fb_high"\n')


def delay_deck(path, supply, name):
    """Transient that prints the path's edge time and every stage's slope."""
    node, direction = TIMED[path]
    level = _level(node, supply)
    if path == "ref":
        reference = f"meas tran start when v(ref)={spice.vdd() / 2} rise=1 from={MEASURE_FROM[path]}\n"
    else:
        reference = "let start = 0\n"
    return f"""* {path} path delay at {supply:.4f} V
{spice.header()}
{circuit(path, supply)}
.option method=trap
.control
set num_threads=1
tran 1p {STOP[path]:.4g} 0 4p
{reference}let timed = {_difference(node)}
meas tran edge when timed={level} {direction}=1 from={MEASURE_FROM[path]}
let delay = edge - start
echo "edge_time = $&delay"
{_count_lines(path, supply)}{_slope_lines(path, supply)}
.endc
.end
"""


# Results of runs that several figures share, once for each corner and run folder
_measured = {}
_guards = {}
_guards_lock = threading.Lock()


def _once(key, compute):
    """compute() once for key, even when threads ask side by side; the kept result, or its failure, after that."""
    with _guards_lock:
        guard = _guards.setdefault(key, threading.Lock())
    with guard:
        if key not in _measured:
            try:
                _measured[key] = (compute(), None)
            except (spice.SimulationError, PathError) as error:
                _measured[key] = (None, error)
        result, error = _measured[key]
    if error is not None:
        raise error
    return result


def _transients(path):
    """Edge times and stage slopes at the rails that rails() gives around the corner's value."""
    def run():
        runs = []
        supplies = rails(spice.vdd())
        tags = ["low", "middle", "high"] if len(supplies) == 3 else ["low", "high"]
        for tag, supply in zip(tags, supplies):
            name = f"path_{path}_delay_{tag}"
            text, _ = spice.launch(name, delay_deck(path, supply, name))
            names = ["edge_time"] + [f"slope_{index}" for index in range(len(STAGES[path]))]
            found = spice.printed(text, names + (["fb_high_time"] if path == "fb" else []))
            if path == "fb":
                divided(found["fb_high_time"])
            runs.append((supply, found))
        return runs
    return _once(("delay", path, spice.vdd(), str(spice.folder())), run)


def delay_per_volt(paths=PATHS):
    """{path: delay change per volt of the shared rail (s/V)}; negative when the edge comes earlier."""
    result = {}
    for path in paths:
        runs = _transients(path)
        supplies = [supply for supply, _ in runs]

        # Fold every edge onto the first run's, a whole tank period apart at most
        first = runs[0][1]["edge_time"]
        edges = [first + folded(found["edge_time"] - first, PERIOD[path]) for _, found in runs]
        result[path] = rate_at(supplies, edges, spice.vdd())
    return result


def slopes(path):
    """Output slope (V/s) of each stage at its switching point, at the corner's rail."""
    runs = _transients(path)
    supplies = [supply for supply, _ in runs]
    return [at_rail(supplies, [found[f"slope_{index}"] for _, found in runs], spice.vdd())
            for index in range(len(STAGES[path]))]


def _free_nodes(forced):
    return [node for nodes, value in forced.items() if value != "trip" for node in nodes.split(",")]


def _forcing(forced, supply, free):
    """Sources that hold a stage's inputs, and the name of the one at the switching point."""
    lines, held = [], None
    for index, (nodes, value) in enumerate(forced.items()):
        name = f"vforce{index}"
        if value == "trip":
            lines.append(f"{name} {nodes} 0 dc {supply / 2:.4f} ac 1")
            held = name
        elif value == "balanced":
            positive, negative = nodes.split(",")
            common = (free[positive] + free[negative]) / 2
            lines += [f"{name} {positive} 0 dc {common:.5f} ac 1", f"{name}_pair {negative} {positive} 0"]
            held = held or name
        else:
            lines.append(f"{name} {nodes} 0 dc {free[nodes] + value:.5f} ac 1")
            held = held or name
    if held is None:
        raise PathError(f"a stage held by {forced} has no input at its switching point")
    return lines, held


def operating_point_deck(path, nodes, stage=0):
    """Operating point of the free circuit at the listed nodes, in the given stage's circuit."""
    prints = "\n".join(f'let level{index} = v({node})\necho "level_{index} = $&level{index}"'
                        for index, node in enumerate(nodes))
    return f"""* {path} path operating point
{spice.header()}
{circuit(path, spice.vdd(), stage)}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def noise_deck(path, index, free=None):
    """Integrated output noise (V^2) of one stage held at its switching point by noiseless sources."""
    supply = spice.vdd()
    node, forced, _ = STAGES[path][index]
    lines, held = _forcing(forced, supply, free or {})
    find = ""
    if "trip" in forced.values():
        find = (f"dc {held} {0.38 * supply:.4f} {0.62 * supply:.4f} 0.002\n"
                f"meas dc trip when {_probe(node)}={supply / 2:.4f} cross=1\n"
                f"alter {held} dc = $&trip\n")
    forcing = "\n".join(lines)

    # The noise analysis finds its own operating point; an op ahead of it cost a third more CPU in the fb stages
    return f"""* {path} path stage {index} noise at its switching point
{spice.header()}
{circuit(path, supply, index)}
{forcing}
.control
set num_threads=1
set sqrnoise
{find}noise {_probe(node)} {held} dec 20 {NOISE_START:.3g} {NOISE_STOP:.3g}
setplot noise2
echo "output_noise = $&onoise_total"
.endc
.end
"""


def stage_noise(path, index):
    """Integrated output noise (V^2) of one stage at its switching point."""
    return _once(("noise", path, index, spice.vdd(), str(spice.folder())), lambda: _stage_noise(path, index))


def _stage_noise(path, index):
    _, forced, _ = STAGES[path][index]
    free = {}
    nodes = _free_nodes(forced)
    if nodes:
        text, _ = spice.launch(f"path_{path}_point_{index}", operating_point_deck(path, nodes, index))
        levels = spice.printed(text, [f"level_{number}" for number in range(len(nodes))])
        free = {node: levels[f"level_{number}"] for number, node in enumerate(nodes)}
    text, _ = spice.launch(f"path_{path}_noise_{index}", noise_deck(path, index, free))
    return spice.printed(text, ["output_noise"])["output_noise"]


def jitter(paths=PATHS):
    """{path: rms timing jitter per edge (s)}, white, from every stage's noise and slope.

    An estimate: each stage's output noise at its switching point, integrated from NOISE_START
    to NOISE_STOP with its input held by a noiseless source, over the slope of its edge; the
    stages add in power. It counts the whole noise bandwidth, so it errs high for slow stages."""
    result = {}
    for path in paths:
        stages = [(path, index) for index in range(len(STAGES[path]))]
        if path in DYNAMIC_STAND_IN:
            source, node = DYNAMIC_STAND_IN[path]
            stages.append((source, [stage[0] for stage in STAGES[source]].index(node)))

        # Run the delay runs and every stage's noise side by side
        tasks = [lambda name=name: slopes(name) for name in sorted({name for name, _ in stages})]
        tasks += [lambda stage=stage: stage_noise(*stage) for stage in stages]
        found = spice.in_parallel(lambda task: task(), tasks)
        noises = found[-len(stages):]
        result[path] = root_sum_square(edge_jitter(noise, slopes(name)[index])
                                       for noise, (name, index) in zip(noises, stages))
    return result


def delays_and_jitter():
    """Every figure of the three paths at the corner that signoff passes in."""
    return {"delay_s_per_v": delay_per_volt(), "jitter_s": jitter()}


def ref_delay_s_per_v():
    return delay_per_volt(["ref"])["ref"]


def fb_delay_s_per_v():
    return delay_per_volt(["fb"])["fb"]


def drv_delay_s_per_v():
    return delay_per_volt(["drv"])["drv"]


def ref_path_jitter_s():
    return jitter(["ref"])["ref"]


def fb_path_jitter_s():
    return jitter(["fb"])["fb"]


def drv_jitter_s():
    return jitter(["drv"])["drv"]


def main():
    delays = delay_per_volt()
    for path in PATHS:
        print(f"{path}_delay_ps_per_100mv = {delays[path] * 0.1 * 1e12:.4g}")
    print(f"fb_minus_ref_ps_per_100mv = {(delays['fb'] - delays['ref']) * 0.1 * 1e12:.4g}")
    for path, value in jitter().items():
        print(f"{path}_jitter_fs = {value * 1e15:.4g}")


if __name__ == "__main__":
    main()
