"""Pump measurements for the model"""

import math

import numpy as np

from towlok import measure, spice

CODES = range(16)
NOMINAL_CODE = 8
START_BAND = 8
EN_TIME = 50e-9
VCTRL_BAND = 0.010
AMPLITUDE_SHARE = 0.9
FINAL_WINDOW = 50e-9
ENVELOPE_WINDOW = 0.5e-9
PERIOD = 4e-9
CYCLES = 3
RAIL_STEP = 0.03
NOISE_START = 1e3
NOISE_STOP = 1e9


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
    steps = []
    for code in codes:
        steps += [
            code_levels(code, supply),
            f"alter vup dc = {supply}", "alter vupb dc = 0", "alter vdn dc = 0", f"alter vdnb dc = {supply}",
            "op", "let up = i(vvcp)", f'echo "up_{code} = $&up"', "destroy all",
            "alter vup dc = 0", f"alter vupb dc = {supply}", f"alter vdn dc = {supply}", "alter vdnb dc = 0",
            "op", "let down = -i(vvcp)", f'echo "down_{code} = $&down"', "destroy all",
        ]
    deck = f"""* Pump current per code
{spice.header()}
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
    text, _ = spice.run("pump_icp", deck)
    names = [f"{side}_{code}" for code in codes for side in ("up", "down")]
    found = spice.printed(text, names)
    return {code: (positive(found, f"up_{code}") + positive(found, f"down_{code}")) / 2 for code in codes}


def windows(time, window):
    """Start indices and start times of back-to-back windows that fit in the run; at least two."""
    starts = np.arange(time[0], time[-1] - window, window)
    if len(starts) < 2:
        raise measure.MeasureError("the run is shorter than two windows")
    return np.searchsorted(time, starts), starts


def envelope(time, differential, window=ENVELOPE_WINDOW):
    """Largest |differential| in each window: the window's start times and the peaks."""
    time, (differential,) = measure._checked(time, differential)
    index, starts = windows(time, window)
    return starts, np.maximum.reduceat(np.abs(differential), index)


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


def settling_times(time, vctrl, differential, en_time=EN_TIME, final_window=FINAL_WINDOW):
    """Seconds from en until vctrl stays within 10 mV of its final value, and until the amplitude stays above 90 %."""
    time, (vctrl, differential) = measure._checked(time, vctrl, differential)
    stop = time[-1]
    if stop - final_window <= en_time:
        raise measure.MeasureError("the run ends before its final window")
    vctrl_final = measure.time_average(time, vctrl, stop - final_window, stop)
    starts, means = window_means(time, vctrl)
    after = starts >= en_time
    vctrl_time = settled_from(starts[after], means[after], vctrl_final, VCTRL_BAND)

    starts, peaks = envelope(time, differential)
    amplitude_final = float(np.mean(peaks[starts >= stop - final_window]))
    if not amplitude_final > 0.05:
        raise measure.MeasureError(f"the oscillator does not run: {amplitude_final * 1e3:.1f} mV at the end")
    low = np.nonzero((peaks < AMPLITUDE_SHARE * amplitude_final) & (starts >= en_time))[0]
    amplitude_time = float(starts[low[-1] + 1]) if len(low) else float(starts[starts >= en_time][0])
    if not math.isfinite(vctrl_time) or amplitude_time >= stop - final_window or vctrl_time >= stop - final_window:
        raise measure.MeasureError("vctrl or the amplitude has not settled before the final window")
    found = {"vctrl_s": vctrl_time - en_time, "amplitude_s": amplitude_time - en_time,
             "vctrl_final": vctrl_final, "amplitude_final": amplitude_final}
    found["startup_s"] = max(found["vctrl_s"], found["amplitude_s"])
    return found


def startup(stop=650e-9):
    """Cold start: seconds from en rising until vctrl and the oscillator's amplitude have settled."""
    supply = spice.vdd()
    rise = f"pwl(0 0 20n {supply})"
    enable = f"pwl(0 0 {EN_TIME} 0 {EN_TIME + 50e-12} {supply})"
    levels = "\n".join(f"vband{bit} band{bit} 0 {rise if START_BAND >> bit & 1 else 0}" for bit in range(4))
    codes = "\n".join(f"vicp{bit} icp{bit} 0 {rise if NOMINAL_CODE >> bit & 1 else 0}" for bit in range(4))
    deck = f"""* Cold start of bias, oscillator and preset filter
{spice.header()}
* The run follows an envelope, not a frequency, so 25 steps a cycle do; KLU takes a fifth off too
.option method=trap klu
vsupply vdd 0 {rise}
ven en 0 {enable}
vpreset preset 0 {rise}
{levels}
{codes}

* Detector held reset by pfd_en, as the logic holds it during the start
vref ref_in 0 0
vfb fb 0 0
vpfd_en pfd_en 0 0
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
xlf vcp vctrl 0 lf

* Oscillator with its coil and the cells it drives
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xvco vctrl vvar band3 band2 band1 band0 en ib_vco tank_p tank_n vdd 0 vco
xcoil tank_p tank_n 0 coil
xdiv2 tank_p tank_n ib_div2 clk_2g vdd 0 div2
cdiv8 clk_2g 0 10f
xdrv tank_p tank_n ib_drv outp outn vdd 0 drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p

* Small kicks every 10 ns stand in for the noise that starts a real tank
ikick 0 tank_p pulse(0 1u {EN_TIME} 20p 20p 60p 10n)
.control
set num_threads=1
save v(vctrl) v(tank_p) v(tank_n)
tran 10p {stop} 0 10p uic
write startup.raw v(vctrl) v(tank_p) v(tank_n)
.endc
.end
"""
    vectors, cpu, _ = spice.transient("startup", deck)
    found = settling_times(vectors["time"], vectors["v(vctrl)"], vectors["v(tank_p)"] - vectors["v(tank_n)"])
    print(f"startup: vctrl within {VCTRL_BAND * 1e3:.0f} mV of {found['vctrl_final']:.4f} V after "
          f"{found['vctrl_s'] * 1e9:.1f} ns, amplitude above {AMPLITUDE_SHARE:.0%} of "
          f"{found['amplitude_final'] * 1e3:.0f} mV after {found['amplitude_s'] * 1e9:.1f} ns, {cpu:.0f} s CPU", flush=True)
    return found["startup_s"]


def clock_sources(supply):
    """Reference and feedback with 40 ps edges, each behind 200 Ohm; fb is moved by the parameter fbshift."""
    pulse = f"0 {supply} {{}} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD}"
    return f""".param fbshift=0
vref ref_source 0 pulse({pulse.format('1n')})
rref ref_source ref_in 200
vfb fb_source 0 pulse({pulse.format('{1n + fbshift}')})
rfb fb_source fb 200"""


def aligned_cycle(names):
    """ngspice lines that line fb up with the detector's replica of the reference (equal inputs, as in lock),
    then integrate i(NAME) over the last reference cycle into NAME_charge for each name.

    Each reset rebuilds the circuit from its parameters, so a changed rail must be a parameter too.
    """
    start = 1e-9 + (CYCLES - 1) * PERIOD - 1e-9
    lines = ["alterparam fbshift = 0", "reset", f"tran 2p {1e-9 + 2 * PERIOD} 0 5p",
             "let half = v(vdd)[0] / 2",
             "meas tran tref when v(xpfd.ref_late)=$&half rise=2",
             "meas tran tfb when v(fb)=$&half rise=2",
             "let shift = tref - tfb",
             "alterparam fbshift = $&shift", "reset", f"tran 2p {1e-9 + CYCLES * PERIOD} 0 5p"]
    lines += [f"meas tran {name}_charge integ i({name}) from={start} to={start + PERIOD}" for name in names]
    return lines


def on_time():
    """Seconds both pump sources conduct each reference cycle with equal detector inputs.

    Two pumps share the detector, one driven by its up side alone and one by its down side alone,
    so each detector output carries exactly one pump's switches, as in the loop. The two charges per
    cycle are divided by the code 8 current.
    """
    supply = spice.vdd()
    current = icp_per_code(codes=[NOMINAL_CODE])[NOMINAL_CODE]
    deck = f"""* Pump on-time in lock
{spice.header()}
vsupply vdd 0 {supply}
ven en 0 {supply}
vpfd_en pfd_en 0 {supply}
vpreset preset 0 0
{spice.code_sources('icp', NOMINAL_CODE, supply=supply)}
{clock_sources(supply)}
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd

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
{chr(10).join(aligned_cycle(['vup', 'vdown']))}
echo "up_charge = $&vup_charge"
echo "down_charge = $&vdown_charge"
.endc
.end
"""
    text, _ = spice.run("pump_on", deck)
    found = spice.printed(text, ["up_charge", "down_charge"])
    up, down = found["up_charge"], -found["down_charge"]
    return on_seconds(up, down, current)


def on_seconds(up_charge, down_charge, current):
    """Mean conduction time of the two sources from their charges per cycle (C) and the current (A)."""
    for name, value in (("up charge", up_charge), ("down charge", down_charge), ("current", current)):
        if not math.isfinite(value) or value <= 0:
            raise PumpError(f"the {name} is {value}, not positive")
    seconds = (up_charge + down_charge) / 2 / current
    if not 1e-12 < seconds < PERIOD / 2:
        raise PumpError(f"an on-time of {seconds * 1e12:.1f} ps is no detector reset pulse")
    return seconds


def offset_per_volt():
    """Change of the static phase offset (s) per volt of rail, detector and pump on the same rail.

    The offset is the net charge that the pump delivers into vcp per cycle with equal detector inputs,
    divided by the code 8 current; positive means the loop must settle with fb late.
    """
    supply = spice.vdd()
    current = icp_per_code(codes=[NOMINAL_CODE])[NOMINAL_CODE]
    steps = []
    for sign, name in ((-1, "low"), (1, "high")):
        steps += [f"alterparam rail = {supply + sign * RAIL_STEP}", *aligned_cycle(["vvcp"]),
                  f'echo "{name}_charge = $&vvcp_charge"', "destroy all"]
    deck = f"""* Pump offset against the rail
{spice.header()}
.param rail={supply}
vsupply vdd 0 {{rail}}
ven en vdd 0
vpfd_en pfd_en vdd 0
vpreset preset 0 0
vicp3 icp3 vdd 0
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
{clock_sources(supply)}
xpfd ref_in fb pfd_en up upb dn dnb vdd 0 pfd
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 0.6
{bias_loads()}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    text, _ = spice.run("pump_rail", deck)
    found = spice.printed(text, ["low_charge", "high_charge"])
    return offset_slope(found["low_charge"], found["high_charge"], 2 * RAIL_STEP, current)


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
    spice.run("pump_noise", deck)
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
