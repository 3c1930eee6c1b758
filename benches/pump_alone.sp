* Pump alone: static phase error from up and down pulses

.param vdd=1.2
.param vctrl=0.6
.param shift=0
.param start=1n
.param edge=40p
.param width=130p

* Supply and controls, nominal pump code 8, preset low
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0

* Bias from the bias cell's own schematic, as in the loop
* The bias cell is not one of this library's cells, so its netlist is read in here and stays a schematic on the extracted runs.
.include $ROOT/build/netlist/bias.spice
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cvvar vvar 0 1p

* Detector state pulses, both ending together as the detector's reset ends them
* The pump's dn side carries the detector's up (reference edge at start) and its up side the detector's dn (feedback edge at start + shift).
* A 130 ps top with 40 ps edges keeps each source on for 169 ps at tt, as the detector's reset pulse does in lock.
vdn_state dn_source 0 pulse(0 {vdd} {start} {edge} {edge} {width + max(shift, 0)} 4n)
rdn_state dn_source dn_state 200
vup_state up_source 0 pulse(0 {vdd} {start + shift} {edge} {edge} {width + max(-shift, 0)} 4n)
rup_state up_source up_state 200

* Output stages of the detector's form, alike on both sides: two inverters for the true output, a pass gate and an inverter for the complement
xdn_first_p dn_inner dn_state vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xdn_first_n dn_inner dn_state 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xdn_out_p dn dn_inner vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xdn_out_n dn dn_inner 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xdn_pass_n dn_passed vdd dn_state 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdn_pass_p dn_passed 0 dn_state vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xdn_outb_p dnb dn_passed vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xdn_outb_n dnb dn_passed 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

xup_first_p up_inner up_state vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xup_first_n up_inner up_state 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xup_out_p up up_inner vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xup_out_n up up_inner 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
xup_pass_n up_passed vdd up_state 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xup_pass_p up_passed 0 up_state vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xup_outb_p upb up_passed vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
xup_outb_n upb up_passed 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1

* Pump with vcp held at the control voltage
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 {vctrl}

.control
set num_threads=1
* Vectors made before the first analysis outlive each destroy
let offsets = vector(2)
let charges = vector(2)
let index = 0

* Net charge per cycle at fb 20 ps early and 20 ps late, the mean of the second and third cycles
* The first cycle still carries the start from the operating point, and the later ones agree with these to about 0.3 fC.
foreach step -20e-12 20e-12
  alterparam shift = $step
  reset
  tran 1p 12.5n 0 5p
  meas tran charge integ i(vvcp) from=4.5n to=12.5n
  let offsets[index] = $step
  let charges[index] = charge / 2
  let index = index + 1
  destroy all
end

* Solve the line through both points for zero charge
let slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
let zero = offsets[0] - charges[0] / slope
let static_phase_error = abs(zero) * 1e12
let signed_error = zero * 1e12
let signed_slope = slope * 1e6
echo "fb minus reference (s): $&offsets"
echo "net charge per cycle (C): $&charges"
echo "static_phase_error_ps = $&static_phase_error"
* Positive: the pump alone settles with fb late
echo "static_phase_error_signed_ps = $&signed_error"
* Negative in the loop's sense: a later fb lengthens the pump's down pulse
echo "charge_slope_signed_ua = $&signed_slope"
.endc
.end
