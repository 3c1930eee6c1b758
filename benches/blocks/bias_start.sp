Bias cell start-up from en low
.include header.spice
.include cells.spice
.param ten=300n

* Ramp the supply with every node discharged and en low, then raise en at ten
vsupply vdd 0 pwl(0 0 20n {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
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
tran 0.5n 2.3u uic
echo "bias: start-up, en rises at 300 ns"
let ten = 300e-9

* Find the last moment each output sits outside 2 % of its final value
let final = i(vcp)[length(time)-1]
let late = time * (abs(i(vcp)/final - 1) gt 0.02)
let start_cp_ns = (vecmax(late) - ten)*1e9
let final = i(vvco)[length(time)-1]
let late = time * (abs(i(vvco)/final - 1) gt 0.02)
let start_vco_ns = (vecmax(late) - ten)*1e9
let final = i(vdiv)[length(time)-1]
let late = time * (abs(i(vdiv)/final - 1) gt 0.02)
let start_div2_ns = (vecmax(late) - ten)*1e9
let final = i(vdrv)[length(time)-1]
let late = time * (abs(i(vdrv)/final - 1) gt 0.02)
let start_drv_ns = (vecmax(late) - ten)*1e9
let final = v(vvar)[length(time)-1]
let late = time * (abs(v(vvar)/final - 1) gt 0.02)
let start_vvar_ns = (vecmax(late) - ten)*1e9

* Time vmid from the supply ramp, because en does not switch it
let final = v(vmid)[length(time)-1]
let late = time * (abs(v(vmid)/final - 1) gt 0.02)
let vmid_from_supply_ns = vecmax(late)*1e9

* Take the slowest output
let start_all_ns = start_cp_ns
if start_vco_ns > start_all_ns
  let start_all_ns = start_vco_ns
end
if start_div2_ns > start_all_ns
  let start_all_ns = start_div2_ns
end
if start_drv_ns > start_all_ns
  let start_all_ns = start_drv_ns
end
if start_vvar_ns > start_all_ns
  let start_all_ns = start_vvar_ns
end

* Check the final value and the leakage with en low
let ib_cp_end_ua = i(vcp)[length(time)-1]*1e6
meas tran ib_cp_off_a avg i(vcp) from=200n to=290n
let ib_cp_off_na = ib_cp_off_a*1e9
print start_cp_ns start_vco_ns start_div2_ns start_drv_ns start_vvar_ns start_all_ns
print vmid_from_supply_ns ib_cp_end_ua ib_cp_off_na
.endc
.end
