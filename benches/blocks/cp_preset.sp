cp preset buffer: settling from a discharged filter, current, leakage with preset low
.include header.spice
.include cells.spice

vsupply vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 25u
Vpre preset 0 {vdd}

* Stand-in for the bias cell's vmid divider: half the supply behind 20.6 kOhm and 2.4 pF
Bmid vmidsrc 0 v = v(vdd)/2
Rmid vmidsrc vmid 20.6k
Cmid vmid 0 2.4p

* Pump idle, code 8
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vb3 icp3 0 {vdd}
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 0

* The filter and the varactor's 0.42 pF on vctrl
X1 up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss cp
X2 vcp vctrl vss lf
Cvar vctrl 0 0.42p

* Holds vcp only once Rhold is set to 1 Ohm
Rhold vcp hold 1e12
Vhold hold 0 0.6

.control
set num_threads=1
* Settling from every node at 0 V
tran 1n 3u uic
meas tran final avg v(vctrl) from=2.9u to=3u
meas tran mid_final find v(vmid) at=3u
let late = time * (abs(v(vctrl) - final) gt 0.01)
let settle_10mv_ns = vecmax(late) * 1e9
let offset_mv = (final - mid_final) * 1000
echo "settle_10mv_ns = $&settle_10mv_ns"
echo "offset_mv = $&offset_mv"
destroy all

* Supply current with preset high, the buffer holding vcp
op
let idd_preset_ua = -i(vsupply) * 1e6
echo "idd_preset_ua = $&idd_preset_ua"
set idd_preset = "$&idd_preset_ua"
destroy all

* Supply current with preset low, vcp held at 0.6 V
alter Vpre dc = 0
alter Rhold 1
op
let idd_idle_ua = -i(vsupply) * 1e6
let buffer_ua = $idd_preset - idd_idle_ua
echo "idd_idle_ua = $&idd_idle_ua"
echo "buffer_ua = $&buffer_ua"
destroy all

* Current that the idle pump drives into vcp with preset low, at the ends of the control range
alter Vhold dc = 0.4
op
let leak_0v4_na = i(vhold) * 1e9
echo "leak_0v4_na = $&leak_0v4_na"
destroy all
alter Vhold dc = 0.8
op
let leak_0v8_na = i(vhold) * 1e9
echo "leak_0v8_na = $&leak_0v8_na"
.endc
.end
