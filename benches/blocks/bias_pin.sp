Bias cell output current against pin voltage
.include header.spice
.include cells.spice

* Power the cell and enable it
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xdut en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias

* Hold every output pin at the swept voltage through its own ammeter
vpin pin 0 0.55
vcp ib_cp pin 0
vvco ib_vco pin 0
vdiv ib_div2 pin 0
vdrv ib_drv pin 0

.control
set num_threads=1
dc vpin 0.3 0.8 0.01
echo "bias: output current, pin 0.3 to 0.8 V"

* Compare the spread over the pin range with the value at 0.55 V
let middle = 25
let cp_pin_spread_pct = (vecmax(i(vcp)) - vecmin(i(vcp)))/i(vcp)[middle]*100
let vco_pin_spread_pct = (vecmax(i(vvco)) - vecmin(i(vvco)))/i(vvco)[middle]*100
let div2_pin_spread_pct = (vecmax(i(vdiv)) - vecmin(i(vdiv)))/i(vdiv)[middle]*100
let drv_pin_spread_pct = (vecmax(i(vdrv)) - vecmin(i(vdrv)))/i(vdrv)[middle]*100
let cp_at_0v3_ua = i(vcp)[0]*1e6
let cp_at_0v55_ua = i(vcp)[middle]*1e6
let cp_at_0v8_ua = i(vcp)[50]*1e6
let drv_at_0v3_ua = i(vdrv)[0]*1e6
let drv_at_0v8_ua = i(vdrv)[50]*1e6
print cp_pin_spread_pct vco_pin_spread_pct div2_pin_spread_pct drv_pin_spread_pct
print cp_at_0v3_ua cp_at_0v55_ua cp_at_0v8_ua drv_at_0v3_ua drv_at_0v8_ua
.endc
.end
