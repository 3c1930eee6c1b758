div2 input sensitivity at 4 GHz
.include header.spice
.include cells.spice
.param vcm=0.575 amp=0.25 fin=4e9

* supply and bias
vsupply vdd 0 {vdd}
vgnd vss 0 0
iib vdd ib 50u

* oscillator stand-in behind 50 ohm
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 50
rsn sn inn 50

xdut inp inn ib out vdd vss div2

* break the balanced start
.ic v(xdut.mp)=1.1 v(xdut.mn)=0.8

* div8 input stand-in
cload out 0 10f

.control
set num_threads=1

* step the amplitude down until the output stops following fin/2
foreach amplitude 0.25 0.1 0.05 0.035 0.025 0
  alterparam amp=$amplitude
  reset
  tran 1p 20n 0 5p
  let half = mean(v(vdd))/2
  meas tran ta when v(out)=$&half rise=1 td=12n
  meas tran tb when v(out)=$&half rise=11 td=12n
  meas tran tc when v(out)=$&half rise=1 td=16n
  meas tran tdd when v(out)=$&half rise=6 td=16n
  let first = (tb - ta)/10
  let second = (tdd - tc)/5
  let millivolts = $amplitude*1000
  echo "div2_sens: amplitude $amplitude V"
  echo "first_period_{$&millivolts}mv = $&first"
  echo "second_period_{$&millivolts}mv = $&second"
  destroy tran1
end
.endc
.end
