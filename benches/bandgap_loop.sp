spillway-guard bandgap loop gain

* supply at the corner, through the source impedance of the other benches
Vsupply supply 0 {vdd}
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
XCib_cmp ib_cmp 0 cparasitic c=20f
XCib_dac ib_dac 0 cparasitic c=20f
XCib_dly ib_dly 0 cparasitic c=20f
XCib_sns ib_sns 0 cparasitic c=30f
Cready ready 0 20f

* Break the loop at the drain of XM2 by Tian's double injection: a series voltage and a shunt current.
* The core starts from a ramp and settles before the operating point is taken.
.control
save all
tran 0.5u 300u uic
op
alter @v.xreference.vloop[acmag] = 1
alter @i.xreference.iloop[acmag] = 0
ac dec 40 1 1g
let drive_v = v(xreference.loop_drive)
let drive_i = i(v.xreference.vloop)
alter @v.xreference.vloop[acmag] = 0
alter @i.xreference.iloop[acmag] = 1
ac dec 40 1 1g
let drive_v2 = v(xreference.loop_drive)
let drive_i2 = i(v.xreference.vloop)
let loop = -1/(1-1/(2*(ac1.drive_i*drive_v2-ac1.drive_v*drive_i2)+ac1.drive_v+drive_i2))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
set wr_vecnames
set wr_singlescale
wrdata loop.txt loop_db loop_deg
.endc
.end
