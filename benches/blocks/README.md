# Block testbenches

Each deck in this folder tests one leaf cell on its own, driven by ideal sources and with simple stand-ins
for the cells around it. The decks hold no corner. The runner writes the PDK model sections, the
temperature, the supply parameter `vdd` and the coil model into `header.spice`, and every cell netlist
from `build/netlist/` into `cells.spice`. Every threshold and divisor that depends on the supply is
derived from `vsupply` in the deck's `.control` section, so one deck serves every corner.

## Running the decks

Netlist the cells first, then give the runner a corner and any number of decks:

```
make netlist
benches/blocks/run tt benches/blocks/*.sp
```

The decks run one after another, each in its own folder `build/blocks/CORNER/NAME/`, which holds the
copy `deck.sp`, the two generated files and the ngspice log `run.log`. The runner prints the
`name = value` lines of every deck. When ngspice stops with an error, the runner prints `FAILED` with the
path of the log and exits with status 1 after the remaining decks.

| corner | MOS | resistors and capacitors | temperature (C) | vdd (V) |
|---|---|---|---|---|
| tt | mos_tt | res_typ, cap_typ | 27 | 1.2 |
| ss_hot | mos_ss | res_wcs, cap_wcs | 125 | 1.14 |
| ff_cold | mos_ff | res_bcs, cap_bcs | -40 | 1.26 |
| ss_cold | mos_ss | res_wcs, cap_wcs | -40 | 1.14 |
| ff_hot_low | mos_ff | res_bcs, cap_bcs | 125 | 1.14 |
| ss_bcs | mos_ss | res_bcs, cap_bcs | 27 | 1.2 |
| ff_wcs | mos_ff | res_wcs, cap_wcs | 27 | 1.2 |
| ss_bcs_hot | mos_ss | res_bcs, cap_bcs | 125 | 1.14 |

A full set takes about three minutes at one corner, most of it in `pfd_tran` and `div8_fmax`.

## Decks

| deck | measures |
|---|---|
| bias_dc.sp | operating point: every output current into a diode load, supply current, I x R against a 10 kOhm rppd, vmid, vvar and the internal nodes |
| bias_line.sp | change of every output current, vvar and vmid for a supply step of +-30 mV, and for a 10 MHz ripple on the supply |
| bias_pin.sp | spread of every output current with the pins held from 0.3 V to 0.8 V |
| bias_start.sp | settling of every output to 2 % after en rises at 300 ns, vmid settling from the supply ramp, leakage with en low |
| cp_icp.sp | pump current up and down at codes 0, 8 and 15 over vcp 0.4 to 0.8 V, each switch on alone, and the supply current, at the corner's supply and the other two supplies of the range |
| cp_preset.sp | vctrl settling through the preset buffer from a discharged filter, its offset from vmid, the supply current with preset high and low, and the current that the idle pump drives into vcp at 0.4 and 0.8 V with preset low |
| cp_ideal_drive.sp | static phase error of the pump alone, driven by ideal pulses of equal width |
| cp_clean_fb.sp | static phase error of detector, pump and bias with a clean 40 ps fb edge in place of the divider |
| div2_load.sp | capacitance and parallel resistance on inp at 4 GHz, driven differentially |
| div2_sens.sp | output period for a 4 GHz input of 250 mV down to 0 V amplitude |
| div2_supply.sp | output edge shift for +100 mV of supply |
| div2_tran.sp | period, duty, rise and fall times, supply current, output levels and CML swing at 4 GHz into 10 fF |
| div4_tran.sp | output held during reset, input edge that gives the first output edge and its delay, ratio, duty and supply current at a 250 MHz reference |
| div8_tran.sp | fb held by a reset of exactly 8 clock edges from a state outside the count, fb held after a second reset, first fb edge and its delay, ratio, duty, supply current and clock drive current at 2 GHz |
| div8_fmax.sp | ratio and duty with the clock stepped from 2.0 GHz to 4.0 GHz |
| drv_load.sp | capacitance and parallel resistance on inp at 4 GHz, driven differentially |
| drv_supply.sp | output crossing shift for +100 mV of supply |
| drv_tran.sp | differential swing, duty, supply current, tail bias current and output common mode at 4 GHz into 0.5 pF per pin |
| pfd_tran.sp | the reference lead that aligns the two paths (`lead_ps`), up, dn and net pulse width against the ref to fb offset at the matched points, then at zero offset the reset pulse, the crossing of each output with its complement, the path delays, the pin skew and the current, then the outputs with en low |
| pfd_supply.sp | ref and fb path delays at the corner's supply and 50 mV either side, and their change per 100 mV |

The detector's reference path carries a replica of div2's converter, which these decks do not
place in front of div8. `pfd_tran` therefore first finds the reference time that puts the
replica's edge (`ref_late`) on fb, and steps its offsets from there, so that zero offset is zero
phase at the detector's matched points. `pfd_supply` prints each path's own delay from its
source; the comparison of the two paths with the real converter is made by `towlok/paths.py`.

`div8_fmax` is most useful at the slow corners (ss_hot, ss_cold), where it finds the highest clock that
still gives a ratio of 8.

Sweep results carry the step in their name. In `div2_sens` the amplitude is given in mV
(`first_period_35mv`), in `div8_fmax` the clock in MHz (`ratio_3400mhz`). In `pfd_tran` the offset is
ref minus fb in ps, with `m` for ref early and `p` for ref late (`net_m20_ps`, `net_p0_ps`). The pulse
widths are the area of up or dn over three reference periods, divided by the supply and by three.

## Writing a deck

A new deck must work at every corner without edits. Follow these rules:

- Put `.include header.spice` and `.include cells.spice` right after the title line, and no `.lib`,
  `.temp`, `.param vdd` or absolute path.
- Name the main supply source `vsupply` and feed it `{vdd}`.
- Derive supply-dependent numbers from the source in `.control`, for example `let half = @vsupply[dc]/2`
  and `meas tran t1 when v(out)=$&half rise=1`.
- Print each result as a `name = number` line, with `print` or with `echo "name = $&value"`.

To step the supply around the corner's value, add a parameter `dvdd` to `vsupply` (`{vdd+dvdd}`) and
alter it, as `div2_supply` and `drv_supply` do. `pfd_supply` alters `vdd` itself instead, because its
clock, reference and enable must follow the supply.
