"""Oscillator tuning bench"""

import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from towlok import spice, tuning  # noqa: E402

# The oscillator with the bias cell on the same rail, so vvar and the tail current are the real
# ones, and its next stages with their pad and divider loads. It has a supply source of its own,
# to measure its current.
CIRCUIT = """vsupply vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 0.6
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xloadcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vsupply_vco vdd_vco 0 {vdd}
xvco vctrl vvar band3 band2 band1 band0 en ib_vco outp outn vdd_vco 0 vco
xcoil outp outn 0 coil
xdiv2 outp outn ib_div2 clk_2g vdd 0 div2
xdrv outp outn ib_drv padp padn vdd 0 drv
cdiv8 clk_2g 0 31f
cpadp padp 0 0.5p
cpadn padn 0 0.5p
* Kick the tank off its balanced operating point
ikick 0 outp pulse(0 1m 0.2n 20p 20p 100p)
"""

# Every band runs from rest at each end of the control range. Cycles are counted from 22 ns, after
# the varactor bias has taken up the tank's rectified current (about 20 ns). The differential swing
# over the first and the last two cycles of the count shows a ring that is dying out, which
# towlok.tuning fails. The 32 starts run in three groups side by side.
ENDS = {"lo": 0.4, "hi": 0.8}
COUNT_FROM = 22e-9
CYCLES = 20
RUN_LENGTH = 28.5e-9
MAX_STEP = 5e-12
STARTS = [(band, end) for band in range(16) for end in ENDS]
GROUPS = [STARTS[0:11], STARTS[11:22], STARTS[22:]]
TARGET_GHZ = 4.0
FIGURE = re.compile(r"(?m)^\s*((?:fband|swing_start|swing_end)_(?:lo|hi)_\d+)\s*=\s*(\S+)\s*$")


def say(text):
    spice.say(f"vco {spice.corner()}: {text}")


def header():
    return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"'


def band_lines(band):
    """alter lines that set the four band bits of one band."""
    return [f"alter vband{bit} dc = {spice.vdd() if band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]


def end_lines(band, end):
    """One start from rest at one end of the control range, counted over CYCLES cycles."""
    return [f"alter vctrl dc = {ENDS[end]}",
            f"tran {MAX_STEP:.3e} {RUN_LENGTH:.4e} 0 {MAX_STEP:.3e}",
            "let vd = v(outp) - v(outn)",
            f"meas tran c1 when vd=0 rise=1 td={COUNT_FROM:.3e}",
            f"meas tran c3 when vd=0 rise=3 td={COUNT_FROM:.3e}",
            f"meas tran c19 when vd=0 rise={CYCLES - 1} td={COUNT_FROM:.3e}",
            f"meas tran c21 when vd=0 rise={CYCLES + 1} td={COUNT_FROM:.3e}",
            "meas tran s1 pp vd from=$&c1 to=$&c3",
            "meas tran s2 pp vd from=$&c19 to=$&c21",
            f"let frequency = {CYCLES}/(c21 - c1)/1e9",
            f"echo fband_{end}_{band} = $&frequency",
            f"echo swing_start_{end}_{band} = $&s1",
            f"echo swing_end_{end}_{band} = $&s2",
            "destroy all"]


def deck(title, lines):
    return "\n".join([f"* {title}", header(), CIRCUIT, ".control", "set num_threads=1",
                      "save outp outn vsupply_vco#branch vctrl#branch", *lines, ".endc", ".end", ""])


def group_deck(starts):
    lines = []
    for band, end in starts:
        lines += band_lines(band) + end_lines(band, end)
    return deck(f"oscillator bands {starts[0][0]} to {starts[-1][0]}", lines)


# Hold the nearest band at 0.6 V, then step to 0.55 V and 0.65 V. Each level is held for 16 ns and
# counted over its last 5 ns, so that vvar has settled.
NEAR_LINES = """alter vctrl pwl = [ 0 0.6 30n 0.6 31n 0.55 47n 0.55 48n 0.65 64n 0.65 ]
tran 5p 64n 0 5p
let vd = v(outp) - v(outn)
* amplitude, common mode and current at 0.6 V
meas tran t06 trig vd val=0 td=22n rise=1 targ vd val=0 td=22n rise=21
meas tran swingmax max v(outp) from=22n to=30n
meas tran swingmin min v(outp) from=22n to=30n
meas tran cmp avg v(outp) from=22n to=30n
meas tran cmn avg v(outn) from=22n to=30n
meas tran iddavg avg vsupply_vco#branch from=22n to=30n
let fnear = 20/t06/1e9
let amp = (swingmax - swingmin)/2
let cm = (cmp + cmn)/2
let idd = -iddavg*1e3
echo fnear_ghz = $&fnear
echo vco_amp_v = $&amp
echo vco_cm_v = $&cm
echo vco_idd_ma = $&idd
* gain from 0.55 V and 0.65 V
meas tran tlow trig vd val=0 td=41n rise=1 targ vd val=0 td=41n rise=21
meas tran thigh trig vd val=0 td=58n rise=1 targ vd val=0 td=58n rise=21
let kvco = (20/thigh - 20/tlow)/0.1/1e6
echo kvco_mhz_per_v = $&kvco
* Take dq/dv at vctrl from the charge averaged over whole cycles on each side of the step, because
* the varactor's ripple current at twice the frequency swamps a plain integral.
let charge = integ(vctrl#branch)
meas tran low1 when vd=0 rise=1 td=41n
meas tran low2 when vd=0 rise=21 td=41n
meas tran high1 when vd=0 rise=1 td=58n
meas tran high2 when vd=0 rise=21 td=58n
meas tran qlow avg charge from=$&low1 to=$&low2
meas tran qhigh avg charge from=$&high1 to=$&high2
let cvctrl = -(qhigh - qlow)/0.1*1e15
echo cvctrl_ff = $&cvctrl""".splitlines()
NEAR_FIGURES = ("fnear_ghz", "vco_amp_v", "vco_cm_v", "vco_idd_ma", "kvco_mhz_per_v", "cvctrl_ff")


def figures(text, starts):
    """The band figures that one group printed, in order; a missing one raises."""
    found = {name: value for name, value in FIGURE.findall(text)}
    wanted = [f"{kind}_{end}_{band}" for band, end in starts for kind in ("fband", "swing_start", "swing_end")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise spice.SimulationError(f"the band runs printed no {', '.join(missing[:3])}")
    return [f"{name} = {found[name]}" for name in wanted]


def nearest_band(ends, target=TARGET_GHZ):
    """The band whose centre lies nearest the target, the lower band on a tie."""
    return min(sorted(ends), key=lambda band: abs(sum(ends[band]) / 2 - target))


def main():
    # Count every band at both ends, the groups side by side
    say(f"{len(STARTS)} starts from rest in {len(GROUPS)} groups")
    runs = spice.in_parallel(lambda starts: spice.launch(f"starts_{STARTS.index(starts[0])}", group_deck(starts)),
                             GROUPS)
    lines = [line for starts, (text, _) in zip(GROUPS, runs) for line in figures(text, starts)]
    text = "\n".join(lines)
    print(text)

    # Fail a band that dies out or swings too little for div2
    ends = tuning.ends_table(text)
    failures = tuning.failing_bands(tuning.swings(text), ends)
    if failures:
        raise SystemExit("the oscillator does not hold every band:\n" + "\n".join(failures))

    # Hold the band nearest 4 GHz and step vctrl
    band = nearest_band(ends)
    print(f"band_near_4g = {band}")
    near, cpu = spice.launch("near_band", deck(f"oscillator band {band} at 0.55 to 0.65 V",
                                                band_lines(band) + NEAR_LINES))
    found = spice.printed(near, NEAR_FIGURES)
    for name in NEAR_FIGURES:
        print(f"{name} = {found[name]:.6g}")

    # Range and overlap, and the table for the drift case
    fmin, fmax, overlap = tuning.range_and_overlap(tuning.band_table(text))
    print(f"fmin_ghz = {fmin:.6g}")
    print(f"fmax_ghz = {fmax:.6g}")
    print(f"overlap_steps = {overlap:.6g}")
    table = {"process": os.environ["SIGNOFF_PROCESS"], "vdd": spice.vdd(), "temperature_c": spice.temperature(),
             "control_v": [ENDS[end] for end in ENDS], "text": text}
    (spice.folder() / tuning.TABLE_FILE).write_text(json.dumps(table, indent=1) + "\n")
    cpu_total = sum(seconds for _, seconds in runs) + cpu
    say(f"ngspice CPU {cpu_total / 60:.2f} min in {len(runs) + 1} runs, at most {spice.JOBS} at once")


if __name__ == "__main__":
    main()
