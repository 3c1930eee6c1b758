div8 start from each of its 16 states, and two starts out of reset
.param bit1=0 bit2=0 bit3=0 bit4=0 edge=40p high=210p held=0

* supply and 2 GHz clock behind 200 ohm
vsupply vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0.2n {edge} {edge} {high} 500p)
rclock clock_source in 200
vreset rst 0 pwl(0 {held*vdd} 0.5n {held*vdd} 0.55n 0)

* divider, with the detector as fb's load
xdiv in rst fb vdd vss div8
vreference ref 0 0
venable en 0 0
xpfd ref fb en up upb dn dnb vdd vss pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

* Load the stored state; the clock is low at the start, so the latches follow
.ic v(xdiv.q1)={bit1*vdd} v(xdiv.q2)={bit2*vdd} v(xdiv.q3)={bit3*vdd} v(xdiv.q4)={bit4*vdd}

* A 50 ps step limit reads every fb sample within 0.1 mV of the 5 ps run's, with the same joins
.tran 5p 16.2n 0 50p

.control
set num_threads=1
save v(fb)
echo "div8_states: 16 starting states and 2 starts out of reset, 32 clock cycles each"
let supply = @vsupply[dc]

* Run each state, q1 as the most significant bit, then the starts
let run_index = 0
while run_index < 18
  let state = run_index
  let b1 = floor(state/8)
  let b2 = floor(state/4) - 2*floor(state/8)
  let b3 = floor(state/2) - 2*floor(state/4)
  let b4 = state - 2*floor(state/2)
  let clock_edge = 40e-12
  let clock_high = 210e-12
  let reset_held = 0

  * Start out of reset, from 0000 and from every q at half the supply
  * The clock is high for 270 ps with 66 ps edges, longer than div2's at ss, which leaves the fold of
  * states 1000 and 1100 less than half a clock period. The stored states never test that, because
  * they fold before their first edge.
  if run_index >= 16
    let state = run_index - 16
    let b1 = state/2
    let b2 = state/2
    let b3 = state/2
    let b4 = state/2
    let clock_edge = 66e-12
    let clock_high = 270e-12
    let reset_held = 1
  end
  alterparam edge = $&clock_edge
  alterparam high = $&clock_high
  alterparam held = $&reset_held
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset
  run

  * Sample fb before the first edge and late in every clock cycle
  * The 33 samples hold a join as late as cycle 17 with two whole periods after it, more than twice the row's limit of 8.
  set samples = ( )
  let cycle = 0
  while cycle <= 32
    let when = 0.15e-9 + cycle*0.5e-9
    if cycle > 0
      let when = 0.2e-9 + 0.45e-9 + (cycle - 1)*0.5e-9
    end
    meas tran level find v(fb) at=$&when
    let fraction = level/supply
    set samples = ( $samples $&fraction )
    let cycle = cycle + 1
  end
  if run_index < 16
    echo state $&state stored $&b1 $&b2 $&b3 $&b4 fb $samples
  else
    echo start $&state stored $&b1 $&b2 $&b3 $&b4 fb $samples
  end
  destroy all
  let run_index = run_index + 1
end
echo "div8_states: done"
.endc
.end
