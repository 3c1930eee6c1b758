Bias cell DC operating point
.include header.spice
.include cells.spice

* Power the cell and enable it
vsupply vdd 0 {vdd}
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

* Measure a 10 kOhm rppd of the loop filter's kind to form I x R
xrref rref 0 0 rppd w=0.5e-6 l=19.5e-6 m=1 b=0
vrref rref 0 1

.control
set num_threads=1
op
echo "bias: operating point"
let rref = -1/i(vrref)
let ib_cp_ua = i(vcp)*1e6
let ib_vco_ua = i(vvco)*1e6
let ib_div2_ua = i(vdiv)*1e6
let ib_drv_ua = i(vdrv)*1e6
let idd_ua = -i(vsupply)*1e6
let cp_times_r_v = i(vcp)*rref
let drv_times_r_v = i(vdrv)*rref
let vmid_v = v(vmid)
let vvar_v = v(vvar)
let vpin_cp_v = v(ib_cp)
let vpin_drv_v = v(ib_drv)
let rref_kohm = rref/1e3
print ib_cp_ua ib_vco_ua ib_div2_ua ib_drv_ua idd_ua
print cp_times_r_v drv_times_r_v rref_kohm
let pgate_v = v(xdut.pgate)
let sense_v = v(xdut.sense)
let drive_v = v(xdut.drive)
let degen_v = v(xdut.degen)
let kick_v = v(xdut.kick)
print vmid_v vvar_v vpin_cp_v vpin_drv_v
print pgate_v sense_v drive_v degen_v kick_v
.endc
.end
