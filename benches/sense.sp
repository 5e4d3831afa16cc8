* Sense ratio and switch drop
.param vpin=0

* supply and bias
VDD vdd 0 {vdd}
IBS vdd ib 200n

* enable through 10 kOhm, 5 ns edge at 5 us
VEN enable_drive 0 pwl(0 0 5u 0 5.005u {vdd})
REN enable_drive enable 10k

* sense pin held at vpin
VPIN isense 0 {vpin}

* load, 60 mA then 15 mA, after the gate has slewed
ILOAD vout 0 pwl(0 0 100u 0 102u 60m 160u 60m 162u 15m)
CLOAD vout 0 100n

XDUT vdd 0 enable vout isense ib switch_sense

.control
tran 0.2u 240u

* average on a uniform 0.2 us grid, 150 to 160 us and 230 to 240 us
* Take the averages from vector slices rather than meas, so that the deck prints its three figures alone.
linearize v(vdd) v(vout) i(VPIN)
let sense = i(VPIN)
let supply = v(vdd)
let output = v(vout)
let sense_60 = mean(sense[750,800])
let sense_15 = mean(sense[1150,1200])
let drop_60 = mean(supply[750,800]) - mean(output[750,800])

* figures
let ratio_60 = 100 * (sense_60 * 100 / 60m - 1)
let ratio_15 = 100 * (sense_15 * 100 / 15m - 1)
let drop = drop_60 * 1000
echo "ratio_err_pct = $&ratio_60"
echo "ratio_err_15ma_pct = $&ratio_15"
echo "drop_mv = $&drop"
.endc
.end
