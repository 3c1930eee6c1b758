* Pump headroom: drain-source margin over saturation of each stack device

.param vdd=1.2

* Supply, bias and controls
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* Bias and pump, vcp held
xbias en ib_cp ib_vco ib_div2 ib_drv vmid vvar vdd 0 bias
xcp up upb dn dnb icp3 icp2 icp1 icp0 ib_cp vmid preset vcp vdd 0 cp
vvcp vcp 0 0.6

* Diode loads on the unused bias outputs
xloadvco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddiv ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloaddrv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cvvar vvar 0 1p

.control
set num_threads=1

* Vectors made before the first analysis outlive each destroy
let supplies = vector(2)
let supplies[0] = @vsupply[dc]
let supplies[1] = 1.14
let codes = vector(2)
let codes[0] = 8
let codes[1] = 15
let levels = vector(2)
let levels[0] = 0.4
let levels[1] = 0.8
let worst = unitvec(8)
let here = vector(8)
let currents = vector(2)
let short_worst = 0
let points = 0
let code = 0
let supply_index = 0
let code_index = 0
let level_index = 0
let side = 0
let high = 0

* Step supply, code, vcp and the side switched on
while supply_index < 2
  let supply = supplies[supply_index]
  alter vsupply dc = $&supply
  alter ven dc = $&supply
  alter vicp3 dc = $&supply
  let code_index = 0
  while code_index < 2
    let code = codes[code_index]
    let high = 0
    if code > 8
      let high = supply
    end
    alter vicp2 dc = $&high
    alter vicp1 dc = $&high
    alter vicp0 dc = $&high
    let level_index = 0
    while level_index < 2
      let level = levels[level_index]
      alter vvcp dc = $&level
      let side = 0
      while side < 2
        let on_up = 0
        if side = 0
          let on_up = supply
        end
        let off_up = supply - on_up
        alter vup dc = $&on_up
        alter vupb dc = $&off_up
        alter vdn dc = $&off_up
        alter vdnb dc = $&on_up
        op

        * Margins in volts, PMOS signs folded
        let here[0] = abs(@n.xcp.xmpout.nsg13_lv_pmos[vds]) - abs(@n.xcp.xmpout.nsg13_lv_pmos[vdss])
        let here[1] = abs(@n.xcp.xmpoutc.nsg13_lv_pmos[vds]) - abs(@n.xcp.xmpoutc.nsg13_lv_pmos[vdss])
        let here[2] = abs(@n.xcp.xmprep.nsg13_lv_pmos[vds]) - abs(@n.xcp.xmprep.nsg13_lv_pmos[vdss])
        let here[3] = abs(@n.xcp.xmprepc.nsg13_lv_pmos[vds]) - abs(@n.xcp.xmprepc.nsg13_lv_pmos[vdss])
        let here[4] = @n.xcp.xmnout.nsg13_lv_nmos[vds] - @n.xcp.xmnout.nsg13_lv_nmos[vdss]
        let here[5] = @n.xcp.xmnoutc.nsg13_lv_nmos[vds] - @n.xcp.xmnoutc.nsg13_lv_nmos[vdss]
        let here[6] = @n.xcp.xmnrep.nsg13_lv_nmos[vds] - @n.xcp.xmnrep.nsg13_lv_nmos[vdss]
        let here[7] = @n.xcp.xmnrepc.nsg13_lv_nmos[vds] - @n.xcp.xmnrepc.nsg13_lv_nmos[vdss]
        let currents[side] = abs(i(vvcp))
        let vpg = v(xcp.vpg)
        let rep = v(xcp.rep)

        * Judge the side that carries current, and the replica in both
        let device = 0
        while device < 8
          let active = 1
          if device < 2
            let active = 1 - side
          end
          if device = 4
            let active = side
          end
          if device = 5
            let active = side
          end
          if active
            if here[device] < worst[device]
              let worst[device] = here[device]
            end
          end
          let device = device + 1
        end
        echo point vdd $&supply code $&code vcp $&level side $&side margins $&here vpg $&vpg rep $&rep
        destroy all
        let side = side + 1
      end

      * Up current short of down, in percent of down
      let current_up = currents[0]
      let current_dn = currents[1]
      let short = 100 * (current_dn - current_up) / current_dn
      echo point vdd $&supply code $&code vcp $&level up $&current_up dn $&current_dn short_pct $&short
      if code > 8
        if abs(short) > short_worst
          let short_worst = abs(short)
        end
      end
      let points = points + 1
      let level_index = level_index + 1
    end
    let code_index = code_index + 1
  end
  let supply_index = supply_index + 1
end

* Smallest margin of each device over every point, in mV
let margin = worst * 1000
echo "points = $&points"
let margin_mpout_mv = margin[0]
echo "margin_mpout_mv = $&margin_mpout_mv"
let margin_mpoutc_mv = margin[1]
echo "margin_mpoutc_mv = $&margin_mpoutc_mv"
let margin_mprep_mv = margin[2]
echo "margin_mprep_mv = $&margin_mprep_mv"
let margin_mprepc_mv = margin[3]
echo "margin_mprepc_mv = $&margin_mprepc_mv"
let margin_mnout_mv = margin[4]
echo "margin_mnout_mv = $&margin_mnout_mv"
let margin_mnoutc_mv = margin[5]
echo "margin_mnoutc_mv = $&margin_mnoutc_mv"
let margin_mnrep_mv = margin[6]
echo "margin_mnrep_mv = $&margin_mnrep_mv"
let margin_mnrepc_mv = margin[7]
echo "margin_mnrepc_mv = $&margin_mnrepc_mv"
echo "code15_mismatch_pct = $&short_worst"
.endc
.end
