* Pump up and down current match

.param vdd=1.2
.param vctrl=0.6
.param code=8

* Supply, pump code, preset off
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vicp3 icp3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vicp2 icp2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vicp1 icp1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vicp0 icp0 0 {vdd * (code - 2 * floor(code / 2))}

* Switch drives, set by alter below
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* Pump and bias, vcp held at the control voltage
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 {vctrl}

* Diode loads on the bias outputs that this bench does not use (bench stand-ins)
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cvvar vvar 0 1p

.control
set num_threads=1
let supply = @vsupply[dc]

* Up switch on alone: the pump's current into vcp flows on into vvcp
alter vup dc = supply
alter vupb dc = 0
op
let up_ua = i(vvcp) * 1e6
set up_ua = "$&up_ua"
destroy all

* Down switch on alone
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
op
let down_ua = -i(vvcp) * 1e6
let up_ua = $up_ua
let current_mismatch = abs(up_ua - down_ua) / ((up_ua + down_ua) / 2) * 100
echo "up_current_ua = $&up_ua"
echo "down_current_ua = $&down_ua"
echo "current_mismatch_pct = $&current_mismatch"
.endc
.end
