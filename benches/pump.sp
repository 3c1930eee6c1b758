* Pump static phase error: detector, pump and bias

.param vdd=1.2
.param vctrl=0.6
.param shift=0

* Supply and controls, nominal pump code 8
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0

* Reference with 40 ps edges behind 200 ohm, moved by shift
vref ref_source 0 pulse(0 {vdd} {1n + shift} 40p 40p 1.96n 4n)
rref ref_source ref 200

* Feedback from the divide-by-8, so fb has the edges it has in the loop
* Its reset must span at least four clock edges to flush the Johnson ring, and ends between two edges.
vclock clock_source 0 pulse(0 {vdd} 0.1n 40p 40p 210p 500p)
rclock clock_source clock 200
vdiv_rst div_rst 0 pwl(0 {vdd} 3.33n {vdd} 3.37n 0)
xdiv8 clock div_rst fb vdd 0 div8

* Detector, pump and bias, wired as in the top level
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp dn dnb up upb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 {vctrl}

* Diode loads on the bias outputs that this bench does not use (bench stand-ins)
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cvvar vvar 0 1p

* Start the detector cleared and the divider's ring at zero
* With ref, fb and the clock low, these nodes have no DC path but leakage, which at ss and -40 C is too small
* for the solver, so the operating point fails. The loop also releases the detector cleared, and the divider's
* reset flushes its ring before fb runs.
.ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0 v(xdiv8.q1)=0 v(xdiv8.q2)=0 v(xdiv8.q3)=0 v(xdiv8.q4)=0
.ic v(xdiv8.first_reset)=0 v(xdiv8.first_stack1)=0
.ic v(xdiv8.first_stack2)=0 v(xdiv8.second_stack2)=0 v(xdiv8.third_stack2)=0 v(xdiv8.fourth_stack2)=0

* Find the operating point by dynamic gmin stepping
* Source stepping and a fixed gmin ladder both stall where the bias cell's beta multiplier turns on, near 0.18 V
* of supply at ss and -40 C, and some mismatch samples never get past it. Dynamic gmin stepping ends at the
* same gmin, so it finds the same operating point wherever the other methods converge.
.option gminsteps=1 noopiter

.control
set num_threads=1
save v(fb) v(ref) v(xpfd.ref_late) i(vvcp)
* Vectors made before the first analysis outlive each destroy
let half = @vsupply[dc] / 2
let offsets = vector(2)
let charges = vector(2)
let paths = vector(2)
let index = 0

* Find the offset of fb's first edge against the replica's first reference edge
tran 2p 5.5n 0 7p
meas tran tfb when v(fb)=$&half rise=1 td=3.4n
meas tran tref when v(xpfd.ref_late)=$&half rise=1 td=0.5n
let lead = tfb - tref
let finish = tfb + 15.1n
set lead = "$&lead"
set finish = "$&finish"
destroy all

* Move the reference 30 ps either side of fb and keep the fourth cycle's net charge
* The net charge still differs by up to 0.5 fC between the second, third and fourth cycles, so every point keeps the fourth.
* The fourth cycle's net charge differs from the fifth's by 0.05 fC or less (0.16 ps of the zero) at tt and ss_hot.
* A 7 ps step limit moves the zero by 0.12 ps or less from a 5 ps run, which is within 0.03 ps of 2.5 ps.
foreach step -30e-12 30e-12
  let moved = $lead + $step
  alterparam shift = $&moved
  reset
  tran 2p $finish 0 7p
  meas tran tfb when v(fb)=$&half rise=1 td=14n
  let start = tfb - 1n
  let stop = tfb + 3n
  meas tran tref when v(xpfd.ref_late)=$&half rise=1 td=$&start
  let pin_start = tref - 2n
  meas tran tpin when v(ref)=$&half rise=1 td=$&pin_start
  meas tran charge integ i(vvcp) from=$&start to=$&stop
  let offsets[index] = tfb - tref
  let paths[index] = tref - tpin
  let charges[index] = charge
  let index = index + 1
  destroy all
end

* Solve the line through both points for zero charge
let slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
let zero = offsets[0] - charges[0] / slope
let static_phase_error = abs(zero) * 1e12
let pump_slope = abs(slope) * 1e6
let signed_zero = zero * 1e12
let ref_path = (paths[0] + paths[1]) / 2 * 1e12
let signed_slope = slope * 1e6
echo "fb minus reference (s): $&offsets"
echo "net charge (C): $&charges"
echo "static_phase_error_ps = $&static_phase_error"
echo "signed_zero_ps = $&signed_zero"
* Reference pin to ref_late, the replica path that the zero above leaves out
echo "ref_path_ps = $&ref_path"
echo "charge_slope_ua = $&pump_slope"
* Negative in the loop's sense: a later fb gives a longer up pulse, which drives the pump's down
echo "charge_slope_signed_ua = $&signed_slope"
.endc
.end
