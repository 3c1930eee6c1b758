* LC oscillator tuning bench

.param vdd=1.2

* Supply and controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 0.6
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* Bias cell on the same rail, so vvar and the tail current are the real ones
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xloadcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* Oscillator and coil
* The oscillator has a supply source of its own, to measure its current
vsupply_vco vdd_vco 0 {vdd}
xvco vctrl vvar band3 band2 band1 band0 en ib_vco outp outn vdd_vco 0 vco
xcoil outp outn 0 coil

* Next stages: divide-by-2 and output driver with their pad and divider loads
xdiv2 outp outn ib_div2 clk_2g vdd 0 div2
xdrv outp outn ib_drv padp padn vdd 0 drv
cdiv8 clk_2g 0 31f
cpadp padp 0 0.5p
cpadn padn 0 0.5p

* Kick the tank off its balanced operating point
ikick 0 outp pulse(0 1m 0.2n 20p 20p 100p)

.control
set num_threads=1
save outp outn vsupply_vco#branch vctrl#branch
let vddv = @vsupply[dc]

* Sweep every band at the ends of the control range, each point from a fresh start. Cycles are
* counted from 22 ns, after the varactor bias has taken up the tank's rectified current (about
* 20 ns). The differential swing over the first and the last two cycles of the count shows a
* ring that is dying out, which towlok.tuning fails.
set bestband = 0
set besterr = 100
let band = 0
while band < 16
  let bit3 = floor(band/8)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  alter vband3 dc = vddv*bit3
  alter vband2 dc = vddv*bit2
  alter vband1 dc = vddv*bit1
  alter vband0 dc = vddv*bit0
  set bandnum = "$&band"

  * measure the band at vctrl 0.4 V
  alter vctrl dc = 0.4
  tran 5p 28.5n 0 5p
  let vd = v(outp) - v(outn)
  meas tran c1 when vd=0 rise=1 td=22n
  meas tran c3 when vd=0 rise=3 td=22n
  meas tran c19 when vd=0 rise=19 td=22n
  meas tran c21 when vd=0 rise=21 td=22n
  meas tran s1 pp vd from=$&c1 to=$&c3
  meas tran s2 pp vd from=$&c19 to=$&c21
  let flo = 20/(c21 - c1)/1e9
  echo fband_lo_$bandnum = $&flo
  echo swing_start_lo_$bandnum = $&s1
  echo swing_end_lo_$bandnum = $&s2
  set flo = "$&flo"
  destroy all

  * measure the band at vctrl 0.8 V
  alter vctrl dc = 0.8
  tran 5p 28.5n 0 5p
  let vd = v(outp) - v(outn)
  meas tran c1 when vd=0 rise=1 td=22n
  meas tran c3 when vd=0 rise=3 td=22n
  meas tran c19 when vd=0 rise=19 td=22n
  meas tran c21 when vd=0 rise=21 td=22n
  meas tran s1 pp vd from=$&c1 to=$&c3
  meas tran s2 pp vd from=$&c19 to=$&c21
  let fhi = 20/(c21 - c1)/1e9
  echo fband_hi_$bandnum = $&fhi
  echo swing_start_hi_$bandnum = $&s1
  echo swing_end_hi_$bandnum = $&s2

  * keep the band nearest 4 GHz
  let flo = $flo
  let centre = (flo + fhi)/2
  let err = abs(centre - 4)
  if err < $besterr
    set besterr = "$&err"
    set bestband = "$&band"
  end
  destroy all
  let band = $bandnum + 1
end
echo band_near_4g = $bestband

* Hold the nearest band at 0.6 V, then step to 0.55 V and 0.65 V. Each level is held for 16 ns
* and counted over its last 5 ns, so that vvar has settled.
let band = $bestband
let bit3 = floor(band/8)
let bit2 = floor(band/4) - 2*floor(band/8)
let bit1 = floor(band/2) - 2*floor(band/4)
let bit0 = band - 2*floor(band/2)
alter vband3 dc = vddv*bit3
alter vband2 dc = vddv*bit2
alter vband1 dc = vddv*bit1
alter vband0 dc = vddv*bit0
alter vctrl pwl = [ 0 0.6 30n 0.6 31n 0.55 47n 0.55 48n 0.65 64n 0.65 ]
tran 5p 64n 0 5p
let vd = v(outp) - v(outn)

* amplitude, common mode and current at 0.6 V
meas tran t06 trig vd val=0 td=22n rise=1 targ vd val=0 td=22n rise=21
meas tran swingmax max v(outp) from=22n to=30n
meas tran swingmin min v(outp) from=22n to=30n
meas tran cmp avg v(outp) from=22n to=30n
meas tran cmn avg v(outn) from=22n to=30n
meas tran iddavg avg vsupply_vco#branch from=22n to=30n
let fnear = 20/t06/1e9
let amp = (swingmax - swingmin)/2
let cm = (cmp + cmn)/2
let idd = -iddavg*1e3
echo fnear_ghz = $&fnear
echo vco_amp_v = $&amp
echo vco_cm_v = $&cm
echo vco_idd_ma = $&idd

* gain from 0.55 V and 0.65 V
meas tran tlow trig vd val=0 td=41n rise=1 targ vd val=0 td=41n rise=21
meas tran thigh trig vd val=0 td=58n rise=1 targ vd val=0 td=58n rise=21
let kvco = (20/thigh - 20/tlow)/0.1/1e6
echo kvco_mhz_per_v = $&kvco

* Take dq/dv at vctrl from the charge averaged over whole cycles on each side of the step,
* because the varactor's ripple current at twice the frequency swamps a plain integral.
let charge = integ(vctrl#branch)
meas tran low1 when vd=0 rise=1 td=41n
meas tran low2 when vd=0 rise=21 td=41n
meas tran high1 when vd=0 rise=1 td=58n
meas tran high2 when vd=0 rise=21 td=58n
meas tran qlow avg charge from=$&low1 to=$&low2
meas tran qhigh avg charge from=$&high1 to=$&high2
let cvctrl = -(qhigh - qlow)/0.1*1e15
echo cvctrl_ff = $&cvctrl
.endc

.end
