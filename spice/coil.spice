* Tank coil pi model

* Series L and R between the terminals, oxide capacitance and substrate loss at each end.
* Q is 10 at 4 GHz between la and lb. 2 nH keeps the swing near 0.3 V at 1 mA of tail current,
* and the low current keeps the varactor's load on vctrl down.
.subckt coil la lb vss
Lseries la mid 2n
Rseries mid lb 4.1
Coxa la suba 60f
Rsuba suba vss 300
Coxb lb subb 60f
Rsubb subb vss 300
.ends coil
