* Reset delay block bench

* supplies
* The delay has its own supply so that its current can be measured alone.
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vdelay vdd_delay 0 PWL(0 0 10u {vdd})

* bias from the bandgap, other outputs into their diode loads
Xbandgap vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XLCMP ib_cmp ib_cmp 0 0 sg13_hv_nmos w=1u l=4u
XLDAC ib_dac ib_dac 0 0 sg13_hv_nmos w=1u l=4u
XLSNS ib_sns ib_sns 0 0 sg13_hv_nmos w=1u l=4u

* start: release, reset, restart, abort mid-delay, restart
Vstart start_source 0 PWL(0 0 30u 0 30.005u {vdd} 300u {vdd} 300.005u 0 310u 0 310.005u {vdd}
+ 360u {vdd} 360.005u 0 370u 0 370.005u {vdd})
Rstart start_source start 10k

* device under test
Xdut vdd_delay 0 ib_dly start done reset_delay

* logic input as load
XLDP done_n done vdd vdd sg13_hv_pmos w=1u l=0.45u
XLDN done_n done 0 0 sg13_hv_nmos w=0.5u l=0.45u

.control
tran 50n 650u
let half = v(vdd)[length(v(vdd))-1]/2
meas tran t_start1 when v(start)=half rise=1
meas tran t_done1 when v(done)=half rise=1
meas tran t_reset when v(start)=half fall=1
meas tran t_cleared when v(done)=half fall=1
meas tran ramp_abort find v(xdut.ramp) at=359.9u
meas tran ramp_cleared find v(xdut.ramp) at=360.5u
meas tran t_start3 when v(start)=half rise=3
meas tran t_done2 when v(done)=half rise=2
meas tran i_delay avg i(Vdelay) from=40u to=100u
meas tran i_idle avg i(Vdelay) from=250u to=300u
meas tran i_hold avg i(Vdelay) from=302u to=309u
let delay_us = (t_done1 - t_start1)*1e6
let clear_ns = (t_cleared - t_reset)*1e9
let after_abort_us = (t_done2 - t_start3)*1e6
let delay_na = -i_delay*1e9
let idle_na = -i_idle*1e9
let hold_na = -i_hold*1e9
echo "delay_us = $&delay_us"
echo "clear_ns = $&clear_ns"
echo "ramp_before_abort_v = $&ramp_abort"
echo "ramp_after_abort_v = $&ramp_cleared"
echo "after_abort_us = $&after_abort_us"
echo "delay_current_na = $&delay_na"
echo "idle_current_na = $&idle_na"
echo "hold_current_na = $&hold_na"
.endc
.end
