drv load on the tank nodes at 4 GHz
.include header.spice
.include cells.spice
.param vcm=0.575

* supply and bias
vsupply vdd 0 {vdd}
vgnd vss 0 0
iib vdd ib 100u

* differential small signal at the tank common mode
vsp inp 0 dc {vcm} ac 1 0
vsn inn 0 dc {vcm} ac 1 180

xdut inp inn ib outp outn vdd vss drv
cpadp outp 0 0.5p
cpadn outn 0 0.5p

.control
set num_threads=1
ac lin 1 4e9 4e9
let cnode = -imag(i(vsp))/(2*pi*4e9)
let rnode = 1/real(-i(vsp))
echo "drv_load: capacitance on inp at 4 GHz, differential drive"
print cnode rnode
.endc
.end
