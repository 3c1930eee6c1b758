div2: no free run, poor sensitivity
===================================

With 4 x ib per clock device, 1 kohm loads and equal sample and hold pairs, the divider failed
below 0.1 V of input at tt and did not oscillate with no input (``benches/div2_sens.sp``). The
loop gain at the balanced clock point was too low. The clock devices were raised to 6 x ib, the
loads to about 1.2 kohm and the hold pair made wider than the sample pair. The divider now free
runs at about 2.3 GHz at tt and divides 4 GHz down to 0.05 V of input.
