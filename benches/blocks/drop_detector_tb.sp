Drop detector threshold block bench

* supply and enable held, so the run starts from the operating point with the cascode held off
Vsupply vdd 0 {vdd}
Venable enable_drive 0 {vdd}
Renable enable_drive enable 10k

* reference with its next-stage loads
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u

* load ramp of 0.1 mA/us from 2 mA, ISENSE held at 0 V
* A DC sweep is avoided, because operating points inside the detector's transition take tens of seconds.
Vpin isense 0 0
Iload vout 0 pwl(0 2m 120u 14m)
Cload vout 0 100n

Xdut vdd 0 enable vout isense ib_sns switch_sense

.control
save v(vdd) v(xdut.detect_release) v(xdut.source_tap) v(xdut.sense_tap)
echo "drop detector: load ramp"
tran 0.2u 120u
let drop_mv = (v(xdut.source_tap) - v(xdut.sense_tap)) * 1000
let half = v(vdd)[0] / 2
meas tran release_time when v(xdut.detect_release)=half rise=1
meas tran threshold_mv find drop_mv at=release_time
let threshold_load_ma = 2 + release_time * 1e6 * 0.1
echo "threshold_load_ma = $&threshold_load_ma"
.endc
.end
