spillway-guard bandgap start-up
.param tramp=1m

* supply ramp from 0 V, then 200 us at the corner supply
Vsupply supply 0 pwl(0 0 {tramp} {vdd})
Rsupply supply vdd 0.1

* reference with its next-stage loads
* Each bias output ends in a copy of the diode-connected device of the block it feeds.
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
XMsense_bias ib_sns ib_sns 0 0 sg13_hv_nmos w=1u l=4u
Cvbg vbg 0 50f
Cready ready 0 20f

* Scale the print step with the ramp, because it also caps the time step.
.tran {max(0.1u, tramp/5000)} {tramp + 200u}
.control
save v(vdd) v(vbg) v(ready)
run
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vdd) v(vbg) v(ready)
.endc
.end
