spillway-guard bandgap supply step

* start-up, then a 0.3 V step and back, each in 1 us
* The step goes up from 2.7 V, so that it stays inside the supply range.
.param vstep={vdd < 3 ? vdd + 0.3 : vdd - 0.3}
Vsupply supply 0 pwl(0 0 10u {vdd} 150u {vdd} 151u {vstep} 250u {vstep} 251u {vdd} 350u {vdd})
Rsupply supply vdd 0.1

* reference with its next-stage loads and wire loads
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
XMsense_bias ib_sns ib_sns 0 0 sg13_hv_nmos w=1u l=4u
XMcomparator_input 0 vbg comparator_tail 0 sg13_hv_nmos w=20u l=5u
XCcomparator_tail comparator_tail 0 cparasitic c=20f
XCvbg vbg 0 cparasitic c=50f
Cready ready 0 20f

.tran 0.2u 350u
.control
save v(vdd) v(vbg)
run
set wr_vecnames
set wr_singlescale
wrdata step.txt v(vdd) v(vbg)
.endc
.end
