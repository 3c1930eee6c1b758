pump static phase error, cp alone with bench pulses
.include header.spice
.include cells.spice
.param vctrl=0.6
.param tw=150p tedge=40p

vsupply vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 25u
Vvcp vcp 0 {vctrl}
Vmid vmid 0 0.6
Vpre preset 0 0

* nominal code 8
Vb3 icp3 0 {vdd}
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 0

* Detector stand-in. Three groups of three 4 ns cycles, up leading dn by offset1,
* offset2 and offset3, both reset together tw later. One transient holds all
* three groups, so a mismatch sample is drawn once for the whole fit.
.param offset1=-40p offset2=0 offset3=40p
.param tup1={1n - offset1/2} tdn1={1n + offset1/2} tend1={1n + abs(offset1)/2 + tw}
.param tup2={1n - offset2/2} tdn2={1n + offset2/2} tend2={1n + abs(offset2)/2 + tw}
.param tup3={1n - offset3/2} tdn3={1n + offset3/2} tend3={1n + abs(offset3)/2 + tw}
Vupsrc upsrc 0 PWL(
+ 0 0 {0n + tup1} 0 {0n + tup1 + tedge} {vdd} {0n + tend1} {vdd}
+ {0n + tend1 + tedge} 0 {4n + tup1} 0 {4n + tup1 + tedge} {vdd} {4n + tend1} {vdd}
+ {4n + tend1 + tedge} 0 {8n + tup1} 0 {8n + tup1 + tedge} {vdd} {8n + tend1} {vdd}
+ {8n + tend1 + tedge} 0 {12n + tup2} 0 {12n + tup2 + tedge} {vdd} {12n + tend2} {vdd}
+ {12n + tend2 + tedge} 0 {16n + tup2} 0 {16n + tup2 + tedge} {vdd} {16n + tend2} {vdd}
+ {16n + tend2 + tedge} 0 {20n + tup2} 0 {20n + tup2 + tedge} {vdd} {20n + tend2} {vdd}
+ {20n + tend2 + tedge} 0 {24n + tup3} 0 {24n + tup3 + tedge} {vdd} {24n + tend3} {vdd}
+ {24n + tend3 + tedge} 0 {28n + tup3} 0 {28n + tup3 + tedge} {vdd} {28n + tend3} {vdd}
+ {28n + tend3 + tedge} 0 {32n + tup3} 0 {32n + tup3 + tedge} {vdd} {32n + tend3} {vdd}
+ {32n + tend3 + tedge} 0)
Vupbsrc upbsrc 0 PWL(
+ 0 {vdd} {0n + tup1} {vdd} {0n + tup1 + tedge} 0 {0n + tend1} 0
+ {0n + tend1 + tedge} {vdd} {4n + tup1} {vdd} {4n + tup1 + tedge} 0 {4n + tend1} 0
+ {4n + tend1 + tedge} {vdd} {8n + tup1} {vdd} {8n + tup1 + tedge} 0 {8n + tend1} 0
+ {8n + tend1 + tedge} {vdd} {12n + tup2} {vdd} {12n + tup2 + tedge} 0 {12n + tend2} 0
+ {12n + tend2 + tedge} {vdd} {16n + tup2} {vdd} {16n + tup2 + tedge} 0 {16n + tend2} 0
+ {16n + tend2 + tedge} {vdd} {20n + tup2} {vdd} {20n + tup2 + tedge} 0 {20n + tend2} 0
+ {20n + tend2 + tedge} {vdd} {24n + tup3} {vdd} {24n + tup3 + tedge} 0 {24n + tend3} 0
+ {24n + tend3 + tedge} {vdd} {28n + tup3} {vdd} {28n + tup3 + tedge} 0 {28n + tend3} 0
+ {28n + tend3 + tedge} {vdd} {32n + tup3} {vdd} {32n + tup3 + tedge} 0 {32n + tend3} 0
+ {32n + tend3 + tedge} {vdd})
Vdnsrc dnsrc 0 PWL(
+ 0 0 {0n + tdn1} 0 {0n + tdn1 + tedge} {vdd} {0n + tend1} {vdd}
+ {0n + tend1 + tedge} 0 {4n + tdn1} 0 {4n + tdn1 + tedge} {vdd} {4n + tend1} {vdd}
+ {4n + tend1 + tedge} 0 {8n + tdn1} 0 {8n + tdn1 + tedge} {vdd} {8n + tend1} {vdd}
+ {8n + tend1 + tedge} 0 {12n + tdn2} 0 {12n + tdn2 + tedge} {vdd} {12n + tend2} {vdd}
+ {12n + tend2 + tedge} 0 {16n + tdn2} 0 {16n + tdn2 + tedge} {vdd} {16n + tend2} {vdd}
+ {16n + tend2 + tedge} 0 {20n + tdn2} 0 {20n + tdn2 + tedge} {vdd} {20n + tend2} {vdd}
+ {20n + tend2 + tedge} 0 {24n + tdn3} 0 {24n + tdn3 + tedge} {vdd} {24n + tend3} {vdd}
+ {24n + tend3 + tedge} 0 {28n + tdn3} 0 {28n + tdn3 + tedge} {vdd} {28n + tend3} {vdd}
+ {28n + tend3 + tedge} 0 {32n + tdn3} 0 {32n + tdn3 + tedge} {vdd} {32n + tend3} {vdd}
+ {32n + tend3 + tedge} 0)
Vdnbsrc dnbsrc 0 PWL(
+ 0 {vdd} {0n + tdn1} {vdd} {0n + tdn1 + tedge} 0 {0n + tend1} 0
+ {0n + tend1 + tedge} {vdd} {4n + tdn1} {vdd} {4n + tdn1 + tedge} 0 {4n + tend1} 0
+ {4n + tend1 + tedge} {vdd} {8n + tdn1} {vdd} {8n + tdn1 + tedge} 0 {8n + tend1} 0
+ {8n + tend1 + tedge} {vdd} {12n + tdn2} {vdd} {12n + tdn2 + tedge} 0 {12n + tend2} 0
+ {12n + tend2 + tedge} {vdd} {16n + tdn2} {vdd} {16n + tdn2 + tedge} 0 {16n + tend2} 0
+ {16n + tend2 + tedge} {vdd} {20n + tdn2} {vdd} {20n + tdn2 + tedge} 0 {20n + tend2} 0
+ {20n + tend2 + tedge} {vdd} {24n + tdn3} {vdd} {24n + tdn3 + tedge} 0 {24n + tend3} 0
+ {24n + tend3 + tedge} {vdd} {28n + tdn3} {vdd} {28n + tdn3 + tedge} 0 {28n + tend3} 0
+ {28n + tend3 + tedge} {vdd} {32n + tdn3} {vdd} {32n + tdn3 + tedge} 0 {32n + tend3} 0
+ {32n + tend3 + tedge} {vdd})
Rup upsrc up 200
Rupb upbsrc upb 200
Rdn dnsrc dn 200
Rdnb dnbsrc dnb 200

X1 up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss cp

.control
set num_threads=1
echo "running 36 ns transient, offsets -40, 0, +40 ps"
tran 2p 36.5n 0 2p

* charge into vcp over the last cycle of each group
meas tran q1 integ i(Vvcp) from=8.5n to=12.5n
meas tran q2 integ i(Vvcp) from=20.5n to=24.5n
meas tran q3 integ i(Vvcp) from=32.5n to=36.5n

* fit charge against offset and solve for zero charge
let offsets = vector(3)
let offsets[0] = -40e-12
let offsets[1] = 0
let offsets[2] = 40e-12
let charges = vector(3)
let charges[0] = q1
let charges[1] = q2
let charges[2] = q3
let slope = (charges[2] - charges[0])/(offsets[2] - offsets[0])
let zero_offset = mean(offsets) - mean(charges)/slope
let spe = abs(zero_offset)*1e12
let charges_fc = charges*1e15
let icp_ua = slope*1e6
echo "net charge per cycle (fC) at -40, 0, +40 ps: $&charges_fc"
echo "charge slope (uA) $&icp_ua"
echo "static_phase_error_ps = $&spe"
.endc
.end
