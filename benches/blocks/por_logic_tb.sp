* Power-on reset logic block bench
.param tramp=10u
.param t0={tramp+40u}

* supply: ramp, hold, then a dip to 1.5 V and back
Vsupply vdd_source 0 PWL(0 0 {tramp} {vdd} {t0+60u} {vdd} {t0+160u} 1.5 {t0+180u} 1.5 {t0+280u} {vdd} {t0+400u} {vdd})
Vload vdd_load 0 PWL(0 0 {tramp} {vdd} {t0+60u} {vdd} {t0+160u} 1.5 {t0+180u} 1.5 {t0+280u} {vdd} {t0+400u} {vdd})

* input drivers
* Each pin is driven through 10 kOhm by a kit inverter on the ideal supply.
* The inverter inputs are ideal sources, low for a high pin, that follow the supply ramp and dip.
.subckt driver level_n out vdd
XP1 out level_n vdd vdd sg13_hv_pmos w=1u l=0.45u
XN1 out level_n 0 0 sg13_hv_nmos w=0.5u l=0.45u
XC1 out 0 cparasitic c=5f
.ends driver

* inverted input levels
* READY and BELOW are good from the start, so the detector alone holds reset until DONE.
Vready ready_n_level 0 PWL(0 0 {t0+20u} 0 {t0+20.005u} {vdd} {t0+30u} {vdd} {t0+30.005u} 0)
Vbelow below_n_level 0 PWL(0 0 {tramp} {vdd} {t0+10u} {vdd} {t0+10.005u} 0 {t0+20u} 0 {t0+20.005u} {vdd}
+ {t0+60u} {vdd} {t0+160u} 1.5 {t0+180u} 1.5 {t0+280u} {vdd} {t0+400u} {vdd})
Vhold hold_n_level 0 PWL(0 0 {tramp} {vdd} {t0+30u} {vdd} {t0+30.005u} 0 {t0+40u} 0 {t0+40.005u} {vdd}
+ {t0+60u} {vdd} {t0+160u} 1.5 {t0+180u} 1.5 {t0+280u} {vdd} {t0+400u} {vdd})
Vdone done_n_level 0 PWL(0 0 {tramp} {vdd} {tramp+20u} {vdd} {tramp+20.005u} 0 {t0+40u} 0 {t0+40.005u} {vdd} {t0+50u} {vdd} {t0+50.005u} 0)
Xready ready_n_level ready_source vdd_source driver
Xbelow below_n_level below_source vdd_source driver
Xhold hold_n_level hold_source vdd_source driver
Xdone done_n_level done_source vdd_source driver
Rready ready_source ready 10k
Rbelow below_source below 10k
Rhold hold_source hold 10k
Rdone done_source done 10k
XCR1 ready 0 cparasitic c=20f
XCR2 below 0 cparasitic c=20f
XCR3 hold 0 cparasitic c=20f
XCR4 done 0 cparasitic c=20f

* supply source resistance
* The block is fed through 1 Ohm, which also helps ngspice through the detector's trip at the fast corners.
XRS vdd_source vdd Rparasitic r=1

* device under test
Xdut vdd 0 ready below done hold start reset_n bor rstn por_logic

* loads: 10 uA into RESET_N until after release, logic inputs on START and BOR, the tap select gate on RSTN
Isink vdd_load reset_n PWL(0 10u {t0} 10u {t0+0.005u} 0)
XLSP start_n start vdd vdd sg13_hv_pmos w=1u l=0.45u
XLSN start_n start 0 0 sg13_hv_nmos w=0.5u l=0.45u
XLBP bor_n bor vdd vdd sg13_hv_pmos w=1u l=0.45u
XLBN bor_n bor 0 0 sg13_hv_nmos w=0.5u l=0.45u
XCR rstn 0 cparasitic c=10f

.control
foreach ramp 10u 1m
  alterparam tramp = $ramp
  reset
  if $ramp eq 10u
    tran 20n 470u
  else
    tran 100n 1.46m
  end
  echo "tramp = $ramp"
  let t0 = $ramp + 40u
  let tend = time[length(time)-1]

  * measure the detector and the reset level during power-up
  meas tran t_vdd12 when v(vdd)=1.2 rise=1
  meas tran t_good when v(xdut.supply_good)=1.2 rise=1
  meas tran lvpor_rise_v find v(vdd) when v(xdut.supply_good)=1.2 rise=1
  meas tran t_release when v(reset_n)=1.5 rise=1
  let t_done = $ramp + 20u
  meas tran vol_v max v(reset_n) from=$&t_vdd12 to=$&t_done
  let t_before_good = 0.95*t_good
  meas tran bor_min min v(bor) from=$&t_vdd12 to=$&t_before_good
  meas tran lvpor_fall_v find v(vdd) when v(xdut.supply_good)=1.2 fall=1
  let release_after_done_ns = (t_release - $ramp - 20u)*1e9
  echo "vdd_1v2_s = $&t_vdd12"
  echo "release_s = $&t_release"
  let good_us = t_good*1e6
  echo "lvpor_good_us = $&good_us"
  echo "lvpor_rise_v = $&lvpor_rise_v"
  echo "lvpor_fall_v = $&lvpor_fall_v"
  echo "vol_v = $&vol_v"
  echo "bor_min_v = $&bor_min"
  echo "release_after_done_ns = $&release_after_done_ns"

  * sample the logic table
  foreach case 5 15 25 35 45 55
    let tc = t0 + $case*1e-6
    meas tran s find v(start) at=$&tc
    meas tran r find v(reset_n) at=$&tc
    meas tran b find v(bor) at=$&tc
    meas tran q find v(rstn) at=$&tc
    meas tran i_ready find v(ready) at=$&tc
    meas tran i_below find v(below) at=$&tc
    meas tran i_hold find v(hold) at=$&tc
    meas tran i_done find v(done) at=$&tc
    let logic = v(vdd)[length(v(vdd))-1]/2
    let in_ready = i_ready gt logic
    let in_below = i_below gt logic
    let in_hold = i_hold gt logic
    let in_done = i_done gt logic
    let out_start = s gt logic
    let out_reset_n = r gt logic
    let out_bor = b gt logic
    let out_rstn = q gt logic
    echo "table READY=$&in_ready BELOW=$&in_below HOLD=$&in_hold DONE=$&in_done gives START=$&out_start RESET_N=$&out_reset_n BOR=$&out_bor RSTN=$&out_rstn"
  end

  * supply current after release
  let ta = t0 + 2u
  let tb = t0 + 8u
  meas tran idd avg i(Vsupply) from=$&ta to=$&tb
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
