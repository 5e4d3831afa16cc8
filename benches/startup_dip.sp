spillway-guard bandgap restart after a supply dip
.param tramp=10m
.param vdip=0.1

* start at the corner supply, dip to vdip for 200 us, then return over tramp and hold 200 us
Vsupply supply 0 pwl(0 0 10u {vdd} 200u {vdd} 300u {vdip} 500u {vdip} {500u + tramp} {vdd})
Rsupply supply vdd 0.1

* reference with its next-stage loads
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
XMsense_bias ib_sns ib_sns 0 0 sg13_hv_nmos w=1u l=4u
Cvbg vbg 0 50f
Cready ready 0 20f

* Scale the print step with the return ramp, because it also caps the time step.
.tran {max(0.1u, tramp/5000)} {tramp + 700u}
.control
save v(vdd) v(vbg) v(ready)
run
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(vdd) v(vbg) v(ready)
.endc
.end
