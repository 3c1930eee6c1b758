div2 divide-by-2 transient at 4 GHz
.include header.spice
.include cells.spice
.param vcm=0.575 amp=0.25 fin=4e9

* supply and bias
vsupply vdd 0 {vdd}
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
echo "div2_tran: 4 GHz input, 10 fF load"
tran 1p 10n 0 5p

* measure the last 2 ns
let half = mean(v(vdd))/2
let low = mean(v(vdd))*0.1
let high = mean(v(vdd))*0.9
meas tran t1 when v(out)=$&half rise=1 td=8n
meas tran tf when v(out)=$&half fall=1 td=$&t1
meas tran t2 when v(out)=$&half rise=2 td=8n
meas tran tr1 when v(out)=$&low rise=1 td=8n
meas tran tr2 when v(out)=$&high rise=1 td=$&tr1
meas tran tf1 when v(out)=$&high fall=1 td=8n
meas tran tf2 when v(out)=$&low fall=1 td=$&tf1
meas tran ivdd avg i(vsupply) from=6n to=10n
meas tran vmin min v(out) from=6n to=10n
meas tran vmax max v(out) from=6n to=10n
let period = t2 - t1
let duty = (tf - t1)/(t2 - t1)
let trise = tr2 - tr1
let tfall = tf2 - tf1
let icell = -ivdd
meas tran cmlpp pp v(xdut.sp) from=6n to=10n
print period duty trise tfall icell vmin vmax cmlpp
.endc
.end
