* Behavioural oscillator and dividers for the loop's settling run

* The oscillator and div2-div8 chain reduced to the fb edge: fb rises each time the integrated
* phase passes a whole reference cycle, so the run never resolves the 4 GHz tank. Every parameter is
* fitted by benches/loop.py at the corner from its own transistor runs.
.subckt loop_model vctrl ib_vco ib_div2 ib_drv fb vss
+ center=0.6 frequency=4e9 slope=-3.6e8 bend=0 varactor=400f first=21n sharpness=30 offset=0 shift=0 high=1.2

* Varactor load on vctrl
cvaractor vctrl vss {varactor}

* Bias mirror loads
* Resistors hold the bias cell's unused outputs near the voltage of the diodes they would feed.
rvco ib_vco vss 5k
rdiv2 ib_div2 vss 5k
rdrv ib_drv vss 2.5k

* fb lateness, 1 V a ns
* The integral starts at the first fb edge, so fb keeps the edge time that the transistor probe found.
blate vss late i = u(time - first) * (1 - (frequency + slope*(v(vctrl) - center) + bend*(v(vctrl) - center)*(v(vctrl) - center)) / 4e9)
clate late vss 1n
rlate late vss 1e15

* fb edges
* A tanh of the cycle's sine gives edges of the fitted rise time at whole cycles of the phase, and
* the offset sets the duty cycle. The gate holds fb low until a nanosecond before its first edge.
bedge edge vss v = high/2 * (1 + tanh(sharpness*(sin(6.283185307*(250e6*(time - first) - 0.25*v(late) + shift)) - offset)))
+ * 0.5*(1 + tanh((time - first + 1n)/20p))
rfb edge fb 100
.ends loop_model
