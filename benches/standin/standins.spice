* Behavioural stand-ins for loop bring-up
* Each has the ports of the cell it replaces. Never part of the IP.

* Bias: ideal currents into each user's diode
.subckt bias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd vss
icp vdd ib_cp 25u
ivco vdd ib_vco 50u
idiv vdd ib_div2 50u
idrv vdd ib_drv 100u
* Resistive vmid and vvar, as the cell makes them
rmidtop vdd vmid 40k
rmidbottom vmid vss 40k
ivar vdd vvar 250u
rvar vvar vss 800
.ends bias

* Oscillator: quadrature integrators with amplitude control
* Frequency falls as vctrl rises, as the varactor does: f = 3.66 GHz + 45 MHz x band - kvco (vctrl - 0.6)
.subckt vco vctrl vvar band3 band2 band1 band0 en ib outp outn vdd vss
* Sink the reference current as the cell's diode does
rib ib vss 10k
bcode code vss v = 8*(v(band3)>0.6) + 4*(v(band2)>0.6) + 2*(v(band1)>0.6) + (v(band0)>0.6)
rcode code vss 1meg
bfreq freq vss v = 3.66e9 + 45e6*v(code) - 350e6*(v(vctrl)-0.6)
rfreq freq vss 1meg
bx vss x i = 6.283185307e-9*(-v(freq)*v(y)) + 1*(1-v(x)*v(x)-v(y)*v(y))*v(x)
cx x vss 1n ic=1
by vss y i = 6.283185307e-9*(v(freq)*v(x)) + 1*(1-v(x)*v(x)-v(y)*v(y))*v(y)
cy y vss 1n ic=0
* Kick the integrators off their balanced point
ikick vss x pulse(0 5 0 5p 5p 20p)
bp sp vss v = 0.55 + 0.3*v(x)
bn sn vss v = 0.55 - 0.3*v(x)
* Drive the tank nodes through a small resistance, so that the coil neither shorts two sources
* nor swallows the swing
rp sp outp 10
rn sn outn 10
.ends vco

* Divide-by-2 with CMOS output
.subckt div2 inp inn ib out vdd vss
rib ib vss 10k
bsense sense vss v = 0.5 + 2*(v(inp)-v(inn))
asense [sense] [dclk] sense_adc
atoggle one dclk zero zero dq dqb div_tff
adrive [dq] [out] drive_dac
aone one tie_high
azero zero tie_low
.model sense_adc adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model div_tff d_tff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model drive_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model tie_high d_pullup(load=0)
.model tie_low d_pulldown(load=0)
.ends div2

* Divide-by-8 with reset
.subckt div8 in rst fb vdd vss
ain [in rst] [dclk drst] clock_adc
a1 one dclk zero drst q1 q1b tff8
a2 one q1b zero drst q2 q2b tff8
a3 one q2b zero drst q3 q3b tff8
adrive [q3] [fb] drive_dac
aone one tie_high
azero zero tie_low
.model clock_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model tff8 d_tff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model drive_dac dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
.model tie_high d_pullup(load=0)
.model tie_low d_pulldown(load=0)
.ends div8

* Divide-by-4 with reset
.subckt div4 in rst clk_logic vdd vss
ain [in rst] [dclk drst] clock_adc
a1 one dclk zero drst q1 q1b tff4
a2 one q1b zero drst q2 q2b tff4
adrive [q2] [clk_logic] drive_dac
aone one tie_high
azero zero tie_low
.model clock_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model tff4 d_tff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p)
.model drive_dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.model tie_high d_pullup(load=0)
.model tie_low d_pulldown(load=0)
.ends div4

* Detector: two flops reset together after a 150 ps delay
.subckt pfd ref fb en up upb dn dnb vdd vss
rref ref ref_late 1
ain [ref_late fb en] [dref dfb den] clock_adc
aup one dref zero reset qup qupb pfd_dff
adn one dfb zero reset qdn qdnb pfd_dff
aboth [qup qdn] both pfd_and
aoff den off pfd_inv
areset [both off] reset pfd_or
adrive [qup qupb qdn qdnb] [up upb dn dnb] drive_dac
aone one tie_high
azero zero tie_low
.model clock_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model pfd_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=150p fall_delay=20p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model drive_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model tie_high d_pullup(load=0)
.model tie_low d_pulldown(load=0)
.ends pfd

* Pump: ideal switched currents, 18.75 uA a code step over a 150 uA base
.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss
rib ib vss 20k
bcode code vss v = 150e-6 + 18.75e-6*(8*(v(icp3)>0.6) + 4*(v(icp2)>0.6) + 2*(v(icp1)>0.6) + (v(icp0)>0.6))
rcode code vss 1meg
bup vdd vcp i = v(code)*min(max(v(up)/1.2, 0), 1)
bdn vcp vss i = v(code)*min(max(v(dn)/1.2, 0), 1)
bpreset vcp vmid i = 1e-3*(v(vcp)-v(vmid))*(v(preset)>0.6)
.ends cp

* Output driver: limiting stage behind 50 ohm
.subckt drv inp inn ib outp outn vdd vss
rib ib vss 5k
bp sp vss v = 0.95 + 0.17*tanh(8*(v(inp)-v(inn)))
bn sn vss v = 0.95 - 0.17*tanh(8*(v(inp)-v(inn)))
rp sp outp 50
rn sn outn 50
.ends drv
