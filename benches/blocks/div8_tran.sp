div8 divide-by-8 bench
.include header.spice
.include cells.spice

* supply and clock
vsupply vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0.2n 40p 40p 2.1e-10 5e-10)
rclock clock_source in 200
vreset rst 0 pwl(0 {vdd} 3.98n {vdd} 4.02n 0 46.48n 0 46.52n {vdd})

* divider and its load
xdiv in rst fb vdd vss div8
cload fb 0 15f

* Start outside the count and hold reset for exactly 8 clock edges, the shortest the logic gives
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.q4)=0

.tran 10p 60n

.control
set num_threads=1
run
echo "div8: measuring"

* Measure at half the supply
let supply = @vsupply[dc]
let half = supply/2
meas tran reset_low when v(rst)=$&half fall=1
meas tran clock_edge1 when v(in)=$&half rise=1 from=reset_low
meas tran fb_rise1 when v(fb)=$&half rise=1 from=reset_low
meas tran fb_rise2 when v(fb)=$&half rise=2 from=reset_low
meas tran fb_rise10 when v(fb)=$&half rise=10 from=reset_low
meas tran fb_fall10 when v(fb)=$&half fall=10 from=reset_low
meas tran fb_rise11 when v(fb)=$&half rise=11 from=reset_low
meas tran held_fb_max max v(fb) from=2.5n to=4n
meas tran low_fb_max max v(fb) from='fb_fall10+50p' to='fb_rise11-50p'
let clock_power_trace = -v(clock_source) * i(vclock)
meas tran clock_power avg clock_power_trace from=20n to=44n
meas tran reset_again_fb_max max v(fb) from=50n to=60n
meas tran supply_current avg i(vsupply) from=20n to=44n
let clock_period = 5e-10
let fb_edge_number = floor((fb_rise1 - clock_edge1) / clock_period) + 1
let start_delay = fb_rise1 - clock_edge1 - (fb_edge_number - 1) * clock_period
let fb_period = (fb_rise10 - fb_rise2) / 8
let ratio = fb_period / clock_period
let duty = (fb_fall10 - fb_rise10) / (fb_rise11 - fb_rise10)
let current_ma = -supply_current * 1000
let clock_current_ma = clock_power / supply * 1000
let start_delay_ps = start_delay * 1e12
print held_fb_max reset_again_fb_max low_fb_max fb_edge_number start_delay_ps ratio duty current_ma clock_current_ma
echo "div8: done"
.endc
.end
