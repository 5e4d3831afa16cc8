Drop detector static threshold block bench

* supply and enable held, so the sweep starts from the operating point
Vsupply vdd 0 {vdd}
Venable enable_drive 0 {vdd}
Renable enable_drive enable 10k

* reference with its next-stage loads
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u

* load swept, ISENSE held at 0 V
Vpin isense 0 0
Iload vout 0 0

Xdut vdd 0 enable vout isense ib_sns switch_sense

.control
* Step the load up in DC and keep the drop of the last point that still holds the cascode.
echo "drop detector: DC load sweep"
dc Iload 0 12m 0.05m
let drop_mv = (v(xdut.source_tap) - v(xdut.sense_tap)) * 1000
let supply = v(vdd)
let held = v(xdut.detect_release) lt (supply[0] / 2)
let index = 0
let threshold = -1
let threshold_load = -1
while index lt length(held)
  if held[index] gt 0.5
    let threshold = drop_mv[index]
    let threshold_load = index * 0.05
  else
    break
  end
  let index = index + 1
end
echo "threshold_mv = $&threshold"
echo "threshold_load_ma = $&threshold_load"
.endc
.end
