div8 start from each of its 16 states
.param bit1=0 bit2=0 bit3=0 bit4=0

* supply and 2 GHz clock behind 200 ohm
vsupply vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0.2n 40p 40p 210p 500p)
rclock clock_source in 200
vreset rst 0 0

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
echo "div8_states: 16 starting states, 32 clock cycles each"
let supply = @vsupply[dc]

* Run each state, q1 as the most significant bit
let state = 0
while state < 16
  let b1 = floor(state/8)
  let b2 = floor(state/4) - 2*floor(state/8)
  let b3 = floor(state/2) - 2*floor(state/4)
  let b4 = state - 2*floor(state/2)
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
  echo state $&state stored $&b1 $&b2 $&b3 $&b4 fb $samples
  destroy all
  let state = state + 1
end
echo "div8_states: done"
.endc
.end
