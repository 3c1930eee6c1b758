cp pump current and up/down mismatch, DC
.include header.spice
.include cells.spice

.param vctrl=0.6
vsupply vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib 25u
Vvcp vcp 0 {vctrl}
Vmid vmid 0 0.6
Vpre preset 0 0

* pump inputs held static
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vb3 icp3 0 {vdd}
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 0

X1 up upb dn dnb icp3 icp2 icp1 icp0 ib vmid preset vcp vdd vss cp

.control
set num_threads=1
set vs = $&@vsupply[dc]
set codes = ( 0 8 15 )
set supplies = ( $vs )
if $vs < 1.2
  set supplies = ( $vs 1.26 )
end
if $vs > 1.2
  set supplies = ( 1.14 $vs )
end
if $vs = 1.2
  set supplies = ( 1.14 1.2 1.26 )
end

foreach sup $supplies
  alter vsupply dc = $sup
  alter Vupb dc = $sup
  alter Vdnb dc = $sup
  foreach code $codes
    echo "running vdd $sup code $code"
    let q3 = floor($code/8)
    let q2 = floor(($code - 8*q3)/4)
    let q1 = floor(($code - 8*q3 - 4*q2)/2)
    let q0 = $code - 8*q3 - 4*q2 - 2*q1
    alter Vb3 dc = $&q3*$sup
    alter Vb2 dc = $&q2*$sup
    alter Vb1 dc = $&q1*$sup
    alter Vb0 dc = $&q0*$sup

    * idle supply current
    alter Vup dc = 0
    alter Vupb dc = $sup
    alter Vdn dc = 0
    alter Vdnb dc = $sup
    dc Vvcp 0.4 0.8 0.1
    let idd_ua = -i(vsupply)*1e6
    set p_idle = $curplot

    * down switch alone
    alter Vdn dc = $sup
    alter Vdnb dc = 0
    dc Vvcp 0.4 0.8 0.1
    let idn_ua = -i(Vvcp)*1e6
    set p_dn = $curplot

    * up switch alone
    alter Vdn dc = 0
    alter Vdnb dc = $sup
    alter Vup dc = $sup
    alter Vupb dc = 0
    dc Vvcp 0.4 0.8 0.1
    let iup_ua = i(Vvcp)*1e6
    let idn_ua = {$p_dn}.idn_ua
    let mismatch_pct = 100*(iup_ua - idn_ua)/idn_ua
    let idd_ua = {$p_idle}.idd_ua
    print v(vcp) iup_ua idn_ua mismatch_pct idd_ua
  end
end
.endc
.end
