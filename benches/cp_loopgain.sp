* Pump error amplifier loop gain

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

* Switches in lock, both output currents in their dumps
* In lock the pump sits in this state for all but a few tens of picoseconds of each reference cycle.
* The replica branch has its own switches, and the up switch held on moves the margin by 0.02 degrees.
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

* Test currents into the two nodes of the amplifier's loop
* The loop runs inside the pump with no port on it, so it is not cut. A unit current goes into vpg and
* then into rep, and towlok.loopgain forms the loop gain from the four transfer impedances.
iprobe_vpg 0 xcp.vpg dc 0 ac 1
iprobe_rep 0 xcp.rep dc 0 ac 0

.control
set num_threads=1
save v(xcp.vpg) v(xcp.rep)
let held = @vvcp[dc]
echo "cp_loopgain: vcp held at $&held V"

* Operating point
op
let vpg_dc = v(xcp.vpg)
let rep_dc = v(xcp.rep)
echo "operating point: vpg $&vpg_dc V, rep $&rep_dc V"

* Current into vpg
ac dec 20 1 10g
let zvv = v(xcp.vpg)
let zrv = v(xcp.rep)

* Current into rep
alter iprobe_vpg acmag = 0
alter iprobe_rep acmag = 1
ac dec 20 1 10g
let zvr = v(xcp.vpg)
let zrr = v(xcp.rep)

* Print the four impedances, one frequency a line
let count = length(frequency)
let index = 0
while index < count
  let hz = real(frequency[index])
  let vv_real = real(ac1.zvv[index])
  let vv_imag = imag(ac1.zvv[index])
  let rv_real = real(ac1.zrv[index])
  let rv_imag = imag(ac1.zrv[index])
  let vr_real = real(zvr[index])
  let vr_imag = imag(zvr[index])
  let rr_real = real(zrr[index])
  let rr_imag = imag(zrr[index])
  echo "loop_point $&hz $&vv_real $&vv_imag $&rv_real $&rv_imag $&vr_real $&vr_imag $&rr_real $&rr_imag"
  let index = index + 1
end
echo "cp_loopgain: $&count frequencies"
.endc
.end
