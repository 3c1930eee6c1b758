div4 divide-by-4 bench
.include header.spice
.include cells.spice

* supply and reference
vsupply vdd 0 {vdd}
vss vss 0 0
vreference reference_source 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
rreference reference_source in 200
vreset rst 0 pwl(0 {vdd} 10.98n {vdd} 11.02n 0)

* divider and its load
xdiv in rst clk_logic vdd vss div4
cload clk_logic 0 20f

.tran 80p 130n

.control
set num_threads=1
run
echo "div4: measuring"

* Measure at half the supply
let supply = @vsupply[dc]
let half = supply/2
meas tran reset_low when v(rst)=$&half fall=1
meas tran held_min min v(clk_logic) from=9n to=11n
meas tran clock_edge1 when v(in)=$&half rise=1 from=reset_low
meas tran out_rise1 when v(clk_logic)=$&half rise=1 from=reset_low
meas tran out_rise2 when v(clk_logic)=$&half rise=2 from=reset_low
meas tran out_rise6 when v(clk_logic)=$&half rise=6 from=reset_low
meas tran out_fall6 when v(clk_logic)=$&half fall=1 from=out_rise6
meas tran out_rise7 when v(clk_logic)=$&half rise=7 from=reset_low
meas tran supply_current avg i(vsupply) from=out_rise2 to=out_rise6
let reference_period = 4n
let edge_number = floor((out_rise1 - clock_edge1) / reference_period) + 1
let delay_ps = (out_rise1 - clock_edge1 - (edge_number - 1) * reference_period) * 1e12
let ratio = (out_rise6 - out_rise2) / 4 / reference_period
let duty = (out_fall6 - out_rise6) / (out_rise7 - out_rise6)
let current_ua = -supply_current * 1e6
print held_min edge_number delay_ps ratio duty current_ua
echo "div4: done"
.endc
.end
