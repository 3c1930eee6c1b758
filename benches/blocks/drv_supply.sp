drv delay change with supply
.include header.spice
.include cells.spice
.param vcm=0.575 amp=0.25 fin=4e9 dvdd=0

* supply
vsupply vdd 0 {vdd+dvdd}
vgnd vss 0 0

* 1/R bias stand-in: 0.5 V across a kit rppd, copied into ib
vref ref 0 0.5
xref ref 0 0 rppd w=0.5e-6 l=9.35e-6 b=0 m=1
fib vbias ib vref -1
vbias vbias 0 {vdd}

* oscillator stand-in behind 50 ohm
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 50
rsn sn inn 50

xdut inp inn ib outp outn vdd vss drv

* pad load
cpadp outp 0 0.5p
cpadn outn 0 0.5p

.control
set num_threads=1

* same input, supply 50 mV below and above the corner value
alterparam dvdd=-0.05
reset
tran 1p 6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran tcross when diff=0 rise=1 td=4n
set tlow = "$&tcross"
destroy all
alterparam dvdd=0.05
reset
tran 1p 6n 0 5p
  let diff = v(outp) - v(outn)
  meas tran tcross when diff=0 rise=1 td=4n
set thigh = "$&tcross"

* fold into one input period, the divider may start in either phase
let shift = $thigh - $tlow
let shift = shift - 250e-12*floor(shift/250e-12 + 0.5)
let delay_per_100mv = abs(shift)
echo "drv_supply: output edge shift for +100 mV of vdd"
print delay_per_100mv
.endc
.end
