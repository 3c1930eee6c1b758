div8 highest input frequency
.include header.spice
.include cells.spice
.param period=500p

* supply and clock
vsupply vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
rclock clock_source in 200
vreset rst 0 pwl(0 {vdd} 1.48n {vdd} 1.52n 0)

* divider and its load
xdiv in rst fb vdd vss div8
cload fb 0 15f

.tran 5p 40n

.control
set num_threads=1

* Measure at half the supply
let supply = @vsupply[dc]
let half = supply/2

* Step the clock frequency
foreach frequency 2.0 2.5 3.0 3.2 3.4 3.6 3.8 4.0
  let clock_period = 1e-9 / $frequency
  let step = clock_period / 50
  alterparam period = $&clock_period
  reset
  tran $&step 40n
  meas tran fb_rise3 when v(fb)=$&half rise=3
  meas tran fb_rise6 when v(fb)=$&half rise=6
  meas tran fb_fall when v(fb)=$&half fall=1 from=fb_rise6
  meas tran fb_rise7 when v(fb)=$&half rise=7
  let ratio = (fb_rise6 - fb_rise3) / 3 / clock_period
  let duty = (fb_fall - fb_rise6) / (fb_rise7 - fb_rise6)
  let megahertz = $frequency*1000
  echo "div8: $frequency GHz in"
  echo "ratio_{$&megahertz}mhz = $&ratio"
  echo "duty_{$&megahertz}mhz = $&duty"
  destroy all
end
.endc
.end
