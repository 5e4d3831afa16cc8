spillway-guard sense current at no load

* supply ramp of 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.1

* reference with its next-stage loads
Vreference_meter vdd reference_supply 0
Xreference reference_supply 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
Cvbg vbg 0 50f
Cready ready 0 20f

* enable through 10 kOhm from 30 us, 5 ns edge
Venable enable_drive 0 pwl(0 0 30u 0 30.005u {vdd})
Renable enable_drive enable 10k

* no load, ISENSE held at 0 V
Vpin isense 0 0
Iload vout 0 0
Cload vout 0 100n

Vswitch_meter vdd switch_supply 0
Xdut switch_supply 0 enable vout isense ib_sns switch_sense

* settle after enable
* The switch gate slews for about 55 us, then the detector's start-up kicks decay. Print every
* 1 us; the configuration's largest step, tmax, bounds every step.
.tran 1u 240u 0 {tmax}

.control
save i(Vpin) i(Vswitch_meter) v(xdut.detect_release)
echo "sense_idle: enable and settle"
run

* average on a uniform 1 us grid, 200 to 240 us
* Take the averages from vector slices rather than meas, so that the deck prints its figures alone.
linearize i(Vpin) i(Vswitch_meter) v(xdut.detect_release)
let sense = i(Vpin)
let supply = i(Vswitch_meter)
let release = v(xdut.detect_release)
let isense_na = abs(mean(sense[200,240])) * 1e9
let supply_ua = mean(supply[200,240]) * 1e6
let release_v = vecmax(release[200,240])
echo "isense_idle_na = $&isense_na"
echo "supply_ua = $&supply_ua"
echo "release_at_idle_v = $&release_v"
.endc
.end
