* Stand-in pump for the headroom deck's tests
* Every judged device has its gate 0.55 V from its source and its drain on a copy of vcp, so the
* PMOS devices are worst at vcp 0.8 V and the lower supply, and the NMOS devices at vcp 0.4 V.
* MPOUT and MNOUT fall to 10 mV from source to drain while their own switch is off.
* The up current at code 15 is 100 uA x (1 + headroom_skew15), at lower codes x (1 + headroom_skew8).
.subckt headroom_cp up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss

* Gate drives
vgate_p vdd gate_p 0.55
vgate_n gate_n vss 0.55

* Drain copies of vcp, so device currents stay out of vcp
bcopy drain vss v = v(vcp)
bup_drain up_drain vss v = v(up) > v(vdd)/2 ? v(vcp) : v(vdd) - 0.01
bdn_drain dn_drain vss v = v(dn) > v(vdd)/2 ? v(vcp) : 0.01

* Judged devices
XMPOUT up_drain gate_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMPOUTC drain gate_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMPREP drain gate_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMPREPC drain gate_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMNOUT dn_drain gate_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMNOUTC drain gate_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMNREP drain gate_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMNREPC drain gate_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* Printed nodes
rvpg vpg vss 1k
rrep rep vss 1k

* Output currents
bup vdd vcp i = 100u * (v(up) > v(vdd)/2 ? 1 : 0) * (v(icp0) > v(vdd)/2 ? 1 + headroom_skew15 : 1 + headroom_skew8)
bdn vcp vss i = 100u * (v(dn) > v(vdd)/2 ? 1 : 0)
.ends headroom_cp
