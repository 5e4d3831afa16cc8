* Bandgap block bench
.param tramp=10u

* supply
Vsupply vdd 0 PWL(0 0 {tramp} {vdd})

* device under test
Xdut vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap

* bias loads, one diode-connected NMOS per output
Vcmp ib_cmp cmp_load 0
Vdac ib_dac dac_load 0
Vdly ib_dly dly_load 0
Vsns ib_sns sns_load 0
XLCMP cmp_load cmp_load 0 0 sg13_hv_nmos w=1u l=4u
XLDAC dac_load dac_load 0 0 sg13_hv_nmos w=1u l=4u
XLDLY dly_load dly_load 0 0 sg13_hv_nmos w=1u l=4u
XLSNS sns_load sns_load 0 0 sg13_hv_nmos w=1u l=4u

* comparator input and logic input as loads
XLVBG 0 vbg 0 0 sg13_hv_nmos w=10u l=2u
XLRDP ready_n ready vdd vdd sg13_hv_pmos w=1u l=0.45u
XLRDN ready_n ready 0 0 sg13_hv_nmos w=0.5u l=0.45u

.control
* start up from both supply ramps at the corner temperature
foreach ramp 10u 1m
  alterparam tramp = $ramp
  reset
  if $ramp eq 10u
    tran 20n 60u
  else
    tran 200n 1.05m
  end
  let final = v(vbg)[length(v(vbg))-1]
  let error = abs(v(vbg)/final - 1)
  meas tran tsettle when error=0.01 cross=last
  meas tran tready when v(ready)=1.2 rise=last
  meas tran vbg_ready find v(vbg) when v(ready)=1.2 rise=last
  meas tran vdd_ready find v(vdd) when v(ready)=1.2 rise=last
  let ramp_end = $ramp
  let settle_us = (tsettle - ramp_end)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  let ready_us = (tready - ramp_end)*1e6
  echo "tramp = $ramp"
  echo "settle_us = $&settle_us"
  echo "ready_us = $&ready_us"
  echo "vbg_at_ready = $&vbg_ready"
  echo "vdd_at_ready = $&vdd_ready"
end

* hold the supply at three temperatures
alterparam tramp = 10u
reset
foreach t -20 27 85
  set temp = $t
  tran 20n 150u
  meas tran vbg_now find v(vbg) at=149u
  meas tran ready_now find v(ready) at=149u
  meas tran idd_now avg i(Vsupply) from=100u to=150u
  meas tran icmp avg i(Vcmp) from=100u to=150u
  meas tran idac avg i(Vdac) from=100u to=150u
  meas tran idly avg i(Vdly) from=100u to=150u
  meas tran isns avg i(Vsns) from=100u to=150u
  let idd_ua = -idd_now*1e6
  let bias_ua = (icmp+idac+idly+isns)*1e6
  let core_ua = idd_ua - bias_ua
  let ib_cmp_na = icmp*1e9
  let ib_dac_na = idac*1e9
  let ib_dly_na = idly*1e9
  let ib_sns_na = isns*1e9
  echo "temperature_c = $t"
  echo "vbg = $&vbg_now"
  echo "ready = $&ready_now"
  echo "idd_ua = $&idd_ua"
  echo "core_ua = $&core_ua"
  echo "bias_ua = $&bias_ua"
  echo "ib_cmp_na = $&ib_cmp_na"
  echo "ib_dac_na = $&ib_dac_na"
  echo "ib_dly_na = $&ib_dly_na"
  echo "ib_sns_na = $&ib_sns_na"
end
.endc
.end
