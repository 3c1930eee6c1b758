* Towlok analog top level

* Every analog block, with the coil, and the logic's controls brought out as ports
.subckt towlok_analog vdd vss ref_in outp outn clk_logic fb
+ band3 band2 band1 band0 icp3 icp2 icp1 icp0 en_bias en_vco pfd_en div_rst clk_rst preset

xbias en_bias ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd vss bias

* Detector and pump
* The varactor lowers the frequency as vctrl rises, so the detector's up drives the pump's down.
xpfd ref_in fb pfd_en up upb dn dnb vdd vss pfd
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd vss cp
xlf vcp vctrl vss lf

* Oscillator and coil
xvco vctrl vvar band3 band2 band1 band0 en_vco ib_vco tank_p tank_n vdd vss vco
xcoil tank_p tank_n vss coil

* Feedback dividers
xdiv2 tank_p tank_n ib_div2 clk_2g vdd vss div2
xdiv8 clk_2g div_rst fb vdd vss div8

* Logic clock
xdiv4 ref_in clk_rst clk_logic vdd vss div4

* Output driver
xdrv tank_p tank_n ib_drv outp outn vdd vss drv
.ends towlok_analog
