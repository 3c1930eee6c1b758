* Ideal pump for the pump decks' tests
* Known answers: a leak of I into vcp moves the zero-charge offset by I x 4 ns / pump_current,
* an up current scaled by k reads as a mismatch of |k - 1| / ((k + 1) / 2),
* and code c adds c x pump_code_step to both currents.
.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss
bcode code vss v = pump_current + pump_code_step*(8*(v(icp3)>v(vdd)/2) + 4*(v(icp2)>v(vdd)/2) + 2*(v(icp1)>v(vdd)/2) + (v(icp0)>v(vdd)/2))
rcode code vss 1meg
bup vdd vcp i = v(code)*pump_up_scale*min(max(v(up)/v(vdd), 0), 1)
bdn vcp vss i = v(code)*min(max(v(dn)/v(vdd), 0), 1)
ileak vdd vcp {pump_leak}
.ends cp
