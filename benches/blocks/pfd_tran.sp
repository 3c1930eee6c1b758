pfd detector bench with div8 fb
.include header.spice
.include cells.spice
.param offset=0
.param enable_time=2.6n

* supplies, the detector on its own source
vsupply vdd 0 {vdd}
vdetector vdd_detector 0 {vdd}
vss vss 0 0

* 2 GHz clock into div8, fb rises at the clock edges at 3.2 ns + k 4 ns
vclock clock_source 0 pulse(0 {vdd} 0.2n 40p 40p 210p 500p)
rclock clock_source in 200
vreset rst 0 pwl(0 {vdd} 2.48n {vdd} 2.52n 0)
xdiv in rst fb vdd vss div8

* reference, offset from the fb clock edge
vreference reference_source 0 pulse(0 {vdd} {3.2n+offset} 40p 40p 1.96n 4n)
rreference reference_source ref 200
venable en 0 pwl(0 0 {enable_time-20p} 0 {enable_time+20p} {vdd})

* detector and pump switch stand-ins
xpfd ref fb en up upb dn dnb vdd_detector vss pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.tran 10p 24n

.control
set num_threads=1
set nomoreprogress

* Measure at half the supply
let supply = @vsupply[dc]
let half = supply/2

* Find the reference time that puts the replica's edge on fb's, ahead of the matched input inverters
echo "pfd: finding the reference lead"
run
meas tran fb_edge when v(fb)=$&half rise=1 from=11n
meas tran replica_edge when v(xpfd.ref_late)=$&half rise=1 from=11n
let lead = fb_edge - replica_edge
let lead_ps = lead * 1e12
print lead_ps
set lead = "$&lead"
destroy all

* Step the offset, named m for ref early and p for ref late
echo "pfd: transfer, offset = ref - fb at the matched points"
foreach offset_ps -300 -200 -100 -50 -20 -10 -5 0 5 10 20 50 100 200 300
  let offset_value = $offset_ps * 1e-12 + $lead
  alterparam offset = $&offset_value
  reset
  run
  meas tran up_area integ v(up) from=10.7n to=22.7n
  meas tran dn_area integ v(dn) from=10.7n to=22.7n
  let up_ps = up_area / supply / 3 * 1e12
  let dn_ps = dn_area / supply / 3 * 1e12
  let net_ps = up_ps - dn_ps
  let magnitude = abs($offset_ps)
  set side = p
  if $offset_ps < 0
    set side = m
  end
  echo "pfd: offset $offset_ps ps"
  echo "up_$side{$&magnitude}_ps = $&up_ps"
  echo "dn_$side{$&magnitude}_ps = $&dn_ps"
  echo "net_$side{$&magnitude}_ps = $&net_ps"
  destroy all
end

echo "pfd: reset pulse, crossing, current, delays at zero offset"
alterparam offset = $lead
reset
run
meas tran reference_edge when v(ref)=$&half rise=3
meas tran clock_edge when v(in)=$&half rise=1 from=11.1n
meas tran up_rise when v(up)=$&half rise=1 from=11n
meas tran up_fall when v(up)=$&half fall=1 from=up_rise
meas tran dn_rise when v(dn)=$&half rise=1 from=11n
meas tran dn_fall when v(dn)=$&half fall=1 from=dn_rise
meas tran upb_fall when v(upb)=$&half fall=1 from=11n
meas tran upb_rise when v(upb)=$&half rise=1 from=upb_fall
meas tran dnb_fall when v(dnb)=$&half fall=1 from=11n
meas tran dnb_rise when v(dnb)=$&half rise=1 from=dnb_fall
meas tran detector_current avg i(vdetector) from=10.7n to=22.7n
let latest_rise = up_rise
if dn_rise > up_rise
  let latest_rise = dn_rise
end
let earliest_fall = up_fall
if dn_fall < up_fall
  let earliest_fall = dn_fall
end
let reset_pulse_ps = (earliest_fall - latest_rise) * 1e12
let up_cross_rise_ps = (upb_fall - up_rise) * 1e12
let up_cross_fall_ps = (upb_rise - up_fall) * 1e12
let dn_cross_rise_ps = (dnb_fall - dn_rise) * 1e12
let dn_cross_fall_ps = (dnb_rise - dn_fall) * 1e12
let ref_path_ps = (up_rise - reference_edge) * 1e12
let fb_path_ps = (dn_rise - clock_edge) * 1e12
let pin_skew_ps = (clock_edge - reference_edge) * 1e12
let current_ma = -detector_current * 1000
print reset_pulse_ps up_cross_rise_ps up_cross_fall_ps dn_cross_rise_ps dn_cross_fall_ps
print ref_path_ps fb_path_ps pin_skew_ps current_ma

echo "pfd: enable low"
alterparam enable_time = 100n
reset
run
meas tran up_held max v(up) from=4n to=24n
meas tran dn_held max v(dn) from=4n to=24n
meas tran upb_held min v(upb) from=4n to=24n
print up_held dn_held upb_held
echo "pfd: done"
.endc
.end
