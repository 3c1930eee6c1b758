div2 delay change with supply
.include header.spice
.include cells.spice
.param vcm=0.575 amp=0.25 fin=4e9 dvdd=0

* supply and bias
vsupply vdd 0 {vdd+dvdd}
vgnd vss 0 0
iib vdd ib 50u

* oscillator stand-in behind 50 ohm
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 50
rsn sn inn 50

xdut inp inn ib out vdd vss div2

* break the balanced start
.ic v(xdut.mp)=1.1 v(xdut.mn)=0.8

* div8 input stand-in
cload out 0 10f

.control
set num_threads=1

* same input, supply 50 mV below and above the corner value
alterparam dvdd=-0.05
reset
tran 1p 10n 0 5p
  let level = mean(v(vdd))/2
  meas tran tcross when v(out)=$&level rise=1 td=8n
set tlow = "$&tcross"
destroy all
alterparam dvdd=0.05
reset
tran 1p 10n 0 5p
  let level = mean(v(vdd))/2
  meas tran tcross when v(out)=$&level rise=1 td=8n
set thigh = "$&tcross"

* fold into one input period, the divider may start in either phase
let shift = $thigh - $tlow
let shift = shift - 250e-12*floor(shift/250e-12 + 0.5)
let delay_per_100mv = abs(shift)
echo "div2_supply: output edge shift for +100 mV of vdd"
print delay_per_100mv
.endc
.end
