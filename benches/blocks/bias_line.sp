Bias cell line sensitivity
.include header.spice
.include cells.spice

* Step the supply through a series source, for the sweep and the ripple
vsupply vdd_dc 0 {vdd}
vstep vdd vdd_dc 0 ac 1
ven en 0 {vdd}
xdut en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias

* Load each output with a diode-connected NMOS standing in for its user
vcp ib_cp dcp 0
xdcp dcp dcp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vvco ib_vco dvco 0
xdvco dvco dvco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2
vdiv ib_div2 ddiv 0
xddiv ddiv ddiv 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=2
vdrv ib_drv ddrv 0
xddrv ddrv ddrv 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=4

.control
set num_threads=1
echo "bias: line sensitivity, supply +-30 mV about the corner's value"

* Sweep the supply and take each slope against the middle point
dc vstep -0.03 0.03 0.03
let cp_line_pct_per_v = (i(vcp)[2] - i(vcp)[0])/0.06/i(vcp)[1]*100
let vco_line_pct_per_v = (i(vvco)[2] - i(vvco)[0])/0.06/i(vvco)[1]*100
let div2_line_pct_per_v = (i(vdiv)[2] - i(vdiv)[0])/0.06/i(vdiv)[1]*100
let drv_line_pct_per_v = (i(vdrv)[2] - i(vdrv)[0])/0.06/i(vdrv)[1]*100
let vvar_dc_mv_per_v = (v(vvar)[2] - v(vvar)[0])/0.06*1000
let vmid_dc_mv_per_v = (v(vmid)[2] - v(vmid)[0])/0.06*1000
print cp_line_pct_per_v vco_line_pct_per_v div2_line_pct_per_v drv_line_pct_per_v
print vvar_dc_mv_per_v vmid_dc_mv_per_v

* Ripple the supply at 10 MHz
echo "bias: 10 MHz ripple on the supply"
ac lin 1 10e6 10e6
let vvar_10mhz_mv_per_v = mag(v(vvar))*1000
let vmid_10mhz_mv_per_v = mag(v(vmid))*1000
let cp_10mhz_pct_per_v = mag(i(vcp))/dc1.vcp#branch[1]*100
let drv_10mhz_pct_per_v = mag(i(vdrv))/dc1.vdrv#branch[1]*100
print vvar_10mhz_mv_per_v vmid_10mhz_mv_per_v cp_10mhz_pct_per_v drv_10mhz_pct_per_v
.endc
.end
