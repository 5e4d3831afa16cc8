spillway-guard sense ratio and switch drop
.param vpin=0

* supply ramp of 10 us
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.1

* reference with its next-stage loads
* IB_SNS biases the amplifier, so the sense rows see its spread with process, temperature and mismatch.
Xreference vdd 0 vbg ready ib_cmp ib_dac ib_dly ib_sns bandgap
XMcomparator_bias ib_cmp ib_cmp 0 0 sg13_hv_nmos w=3u l=24u
XMdac_bias ib_dac ib_dac 0 0 sg13_hv_nmos w=1.5u l=48u
XMdelay_bias ib_dly ib_dly 0 0 sg13_hv_nmos w=2u l=8u
Cvbg vbg 0 50f
Cready ready 0 20f

* enable through 10 kOhm from 20 us, 5 ns edge
Venable enable_drive 0 pwl(0 0 20u 0 20.005u {vdd})
Renable enable_drive enable 10k

* sense pin rising with the supply to vpin
* A pin held at vpin from time zero forward-biased the sense cascode's drain into the unpowered
* VDD (6.8 mA at ss_cold), a state that no start-up reaches, and ngspice found that operating
* point only by its transient fallback (design notes, switch_sense).
Vpin isense 0 pwl(0 0 10u {vpin})

* load, 60 mA then 15 mA, after the gate has slewed
Iload vout 0 pwl(0 0 90u 0 92u 60m 140u 60m 142u 15m)
Cload vout 0 100n

Xdut vdd 0 enable vout isense ib_sns switch_sense

* power-up, enable and load steps at the macro's largest time step
.tran 1u 190u 0 {tmax}

.control
save v(vdd) v(vout) i(Vpin) v(xdut.gate) v(xdut.amplifier_out) v(xdut.detect_release)
run
wrdata sense.txt i(Vpin) v(xdut.gate) v(xdut.amplifier_out) v(xdut.detect_release) v(vout)

* average on a uniform 1 us grid, 130 to 140 us and 180 to 190 us
* Take the averages from vector slices rather than meas, so that the deck prints its three figures alone.
linearize v(vdd) v(vout) i(Vpin)
let sense = i(Vpin)
let supply = v(vdd)
let output = v(vout)
let sense_60 = mean(sense[130,140])
let sense_15 = mean(sense[180,190])
let drop_60 = mean(supply[130,140]) - mean(output[130,140])

* figures
let ratio_60 = 100 * (sense_60 * 100 / 60m - 1)
let ratio_15 = 100 * (sense_15 * 100 / 15m - 1)
let drop = drop_60 * 1000
echo "ratio_err_pct = $&ratio_60"
echo "ratio_err_15ma_pct = $&ratio_15"
echo "drop_mv = $&drop"
.endc
.end
