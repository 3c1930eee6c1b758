pfd path delays and supply sensitivity with div8 fb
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

.tran 10p 16n

.control
set num_threads=1
set nomoreprogress
echo "pfd: path delays against vdd"

* Set the three supplies from the corner's value
let supply = @vsupply[dc]
let low = supply - 0.05
let high = supply + 0.05
set supply_low = "$&low"
set supply_nominal = "$&supply"
set supply_high = "$&high"

* Run 50 mV below the corner supply
alterparam vdd = $supply_low
reset
run
let half = @vsupply[dc]/2
meas tran reference_edge when v(ref)=$&half rise=3
meas tran clock_edge when v(in)=$&half rise=1 from=11.1n
meas tran ref_input when v(xpfd.ref_clock_n)=$&half fall=1 from=11n
meas tran fb_input when v(xpfd.fb_clock_n)=$&half fall=1 from=11n
meas tran up_rise when v(up)=$&half rise=1 from=11n
meas tran dn_rise when v(dn)=$&half rise=1 from=11n
let ref_to_input_ps = (ref_input - reference_edge) * 1e12
let fb_to_input_ps = (fb_input - clock_edge) * 1e12
let ref_to_up_ps = (up_rise - reference_edge) * 1e12
let fb_to_dn_ps = (dn_rise - clock_edge) * 1e12
echo "pfd: vdd $supply_low V"
echo "ref_to_input_low_ps = $&ref_to_input_ps"
echo "fb_to_input_low_ps = $&fb_to_input_ps"
echo "ref_to_up_low_ps = $&ref_to_up_ps"
echo "fb_to_dn_low_ps = $&fb_to_dn_ps"
set ref_input_low = $&ref_to_input_ps
set fb_input_low = $&fb_to_input_ps
set ref_up_low = $&ref_to_up_ps
set fb_dn_low = $&fb_to_dn_ps
destroy all

* Run at the corner supply
alterparam vdd = $supply_nominal
reset
run
let half = @vsupply[dc]/2
meas tran reference_edge when v(ref)=$&half rise=3
meas tran clock_edge when v(in)=$&half rise=1 from=11.1n
meas tran ref_input when v(xpfd.ref_clock_n)=$&half fall=1 from=11n
meas tran fb_input when v(xpfd.fb_clock_n)=$&half fall=1 from=11n
meas tran up_rise when v(up)=$&half rise=1 from=11n
meas tran dn_rise when v(dn)=$&half rise=1 from=11n
let ref_to_input_ps = (ref_input - reference_edge) * 1e12
let fb_to_input_ps = (fb_input - clock_edge) * 1e12
let ref_to_up_ps = (up_rise - reference_edge) * 1e12
let fb_to_dn_ps = (dn_rise - clock_edge) * 1e12
echo "pfd: vdd $supply_nominal V"
echo "ref_to_input_nominal_ps = $&ref_to_input_ps"
echo "fb_to_input_nominal_ps = $&fb_to_input_ps"
echo "ref_to_up_nominal_ps = $&ref_to_up_ps"
echo "fb_to_dn_nominal_ps = $&fb_to_dn_ps"
set ref_input_nominal = $&ref_to_input_ps
set fb_input_nominal = $&fb_to_input_ps
set ref_up_nominal = $&ref_to_up_ps
set fb_dn_nominal = $&fb_to_dn_ps
destroy all

* Run 50 mV above the corner supply
alterparam vdd = $supply_high
reset
run
let half = @vsupply[dc]/2
meas tran reference_edge when v(ref)=$&half rise=3
meas tran clock_edge when v(in)=$&half rise=1 from=11.1n
meas tran ref_input when v(xpfd.ref_clock_n)=$&half fall=1 from=11n
meas tran fb_input when v(xpfd.fb_clock_n)=$&half fall=1 from=11n
meas tran up_rise when v(up)=$&half rise=1 from=11n
meas tran dn_rise when v(dn)=$&half rise=1 from=11n
let ref_to_input_ps = (ref_input - reference_edge) * 1e12
let fb_to_input_ps = (fb_input - clock_edge) * 1e12
let ref_to_up_ps = (up_rise - reference_edge) * 1e12
let fb_to_dn_ps = (dn_rise - clock_edge) * 1e12
echo "pfd: vdd $supply_high V"
echo "ref_to_input_high_ps = $&ref_to_input_ps"
echo "fb_to_input_high_ps = $&fb_to_input_ps"
echo "ref_to_up_high_ps = $&ref_to_up_ps"
echo "fb_to_dn_high_ps = $&fb_to_dn_ps"
set ref_input_high = $&ref_to_input_ps
set fb_input_high = $&fb_to_input_ps
set ref_up_high = $&ref_to_up_ps
set fb_dn_high = $&fb_to_dn_ps
destroy all

* Take the delay at the low supply minus the delay at the high supply
let ref_to_input_per_100mv = $ref_input_low - $ref_input_high
let fb_to_input_per_100mv = $fb_input_low - $fb_input_high
let ref_to_up_per_100mv = $ref_up_low - $ref_up_high
let fb_to_dn_per_100mv = $fb_dn_low - $fb_dn_high
print ref_to_input_per_100mv fb_to_input_per_100mv ref_to_up_per_100mv fb_to_dn_per_100mv
echo "pfd: done"
.endc
.end
