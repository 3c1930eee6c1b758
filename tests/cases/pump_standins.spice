* Ideal pump for the pump decks' tests
* Known answers: a leak of I into vcp moves the zero-charge offset by I x 4 ns / pump_current,
* and an up current scaled by k reads as a mismatch of |k - 1| / ((k + 1) / 2).
.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss
bup vdd vcp i = pump_current*pump_up_scale*min(max(v(up)/v(vdd), 0), 1)
bdn vcp vss i = pump_current*min(max(v(dn)/v(vdd), 0), 1)
ileak vdd vcp {pump_leak}
.ends cp
