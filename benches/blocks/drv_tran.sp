drv output swing and duty at 4 GHz
.include header.spice
.include cells.spice
.param vcm=0.575 amp=0.25 fin=4e9

* supply
vsupply vdd 0 {vdd}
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
tran 1p 6n 0 5p

* measure the last 2 ns
let diff = v(outp) - v(outn)
meas tran vmax max diff from=4n to=6n
meas tran vmin min diff from=4n to=6n
meas tran t1 when diff=0 rise=1 td=4n
meas tran tf when diff=0 fall=1 td=$&t1
meas tran t2 when diff=0 rise=2 td=4n
meas tran ivdd avg i(vsupply) from=4n to=6n
meas tran iref avg i(vbias) from=4n to=6n
meas tran vcmout avg v(outp) from=4n to=6n
let swing = vmax - vmin
let duty = (tf - t1)/(t2 - t1)
let icell = -ivdd
let ib = -iref
echo "drv_tran: 4 GHz input, 0.5 pF per pin"
print swing duty icell ib vcmout
.endc
.end
