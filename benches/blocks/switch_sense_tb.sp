* Switch and current sense block bench
.param vpin=0

* supply and bias
VDD vdd 0 {vdd}
VIB vdd ib_supply 0
IBS ib_supply ib 200n

* enable through 10 kOhm, 5 ns edges, on at 5 us and off at 400 us
VEN enable_drive enable_step pwl(0 0 5u 0 5.005u {vdd} 400u {vdd} 400.005u 0)
VENDC enable_step 0 0
REN enable_drive enable 10k

* sense pin held at vpin
VPIN isense 0 {vpin}

* load steps 0, 15, 60, 15 mA
ILOAD vout 0 pwl(0 0 100u 0 101u 15m 180u 15m 181u 60m 260u 60m 261u 15m 340u 15m 341u 0)
CLOAD vout 0 100n

* DC load for the loop gain runs
ILOOP vout 0 0

* loop break
* The probes reach the amplifier output and the replica drain by their flattened names.
* RBREAK is lowered to 1 mOhm for the open-loop run only, so that the 1 F shunt holds the
* replica drain at AC ground and opens the loop there.
IINJ 0 xdut.amplifier_out dc 0 ac 1
RBREAK xdut.replica break_node 1e12
CBREAK break_node 0 1

XDUT vdd 0 enable vout isense ib switch_sense

.control
save v(vdd) i(VDD) i(VIB) i(VPIN) i(VEN) v(vout) v(enable) v(xdut.gate) v(xdut.replica) v(xdut.sense_tap) v(xdut.amplifier_out)
tran 0.2u 460u

* disabled
echo "switch_sense block bench: disabled"
meas tran idd_off avg i(VDD) from=1u to=4u
meas tran iib_off avg i(VIB) from=1u to=4u
let block_off_ua = (-idd_off - iib_off) * 1e6
echo "iq_off_ua = $&block_off_ua"

* gate slew
echo "switch_sense block bench: gate slew"
meas tran supply avg v(vdd) from=1u to=4u
let gate_high = 0.9 * supply
let gate_low = 0.1 * supply
meas tran t_start when v(xdut.gate)=gate_high fall=1
meas tran t_end when v(xdut.gate)=gate_low fall=1
let slew_us = (t_end - t_start) * 1e6
echo "gate_slew_us = $&slew_us"

* quiescent, enabled and no load
echo "switch_sense block bench: enabled, no load"
meas tran idd_on avg i(VDD) from=85u to=99u
meas tran iib_on avg i(VIB) from=85u to=99u
meas tran ipin_on avg i(VPIN) from=85u to=99u
meas tran ien_on avg i(VEN) from=85u to=99u
let block_on_ua = (-idd_on - iib_on) * 1e6
let isense_idle_na = ipin_on * 1e9
let enable_pull_ua = -ien_on * 1e6
echo "iq_on_ua = $&block_on_ua"
echo "isense_idle_na = $&isense_idle_na"
echo "enable_pulldown_ua = $&enable_pull_ua"

* ratio at each step
echo "switch_sense block bench: load steps"
meas tran i15a avg i(VPIN) from=170u to=179u
meas tran i60 avg i(VPIN) from=250u to=259u
meas tran i15b avg i(VPIN) from=330u to=339u
meas tran v60 avg v(vout) from=250u to=259u
meas tran x60 avg v(xdut.replica) from=250u to=259u
meas tran k60 avg v(xdut.sense_tap) from=250u to=259u
let err15_up = 100 * (i15a * 100 / 15m - 1)
let err60 = 100 * (i60 * 100 / 60m - 1)
let err15_down = 100 * (i15b * 100 / 15m - 1)
let offset_uv = (x60 - k60) * 1e6
echo "ratio_15ma_rising_pct = $&err15_up"
echo "ratio_60ma_pct = $&err60"
echo "ratio_15ma_falling_pct = $&err15_down"
echo "replica_minus_tap_uv = $&offset_uv"

* settling after each step, to 1% of the final sense current
echo "switch_sense block bench: settling"
let band60_high = 1.01 * i60
let band60_low = 0.99 * i60
let band15_high = 1.01 * i15b
meas tran s60 when i(VPIN)=band60_low rise=1 from=181u
meas tran s15 when i(VPIN)=band15_high fall=last from=261u to=339u
meas tran peak60 max i(VPIN) from=181u to=259u
let settle60_us = (s60 - 181u) * 1e6
let settle15_us = (s15 - 261u) * 1e6
let overshoot60_pct = 100 * (peak60 / i60 - 1)
echo "settle_60ma_us = $&settle60_us"
echo "settle_15ma_us = $&settle15_us"
echo "overshoot_60ma_pct = $&overshoot60_pct"

* switched off again
echo "switch_sense block bench: disabled again"
meas tran t_off when v(xdut.gate)=gate_high rise=1 from=400u
meas tran idd_end avg i(VDD) from=450u to=459u
meas tran iib_end avg i(VIB) from=450u to=459u
meas tran ipin_end avg i(VPIN) from=450u to=459u
let off_us = (t_off - 400u) * 1e6
let block_end_ua = (-idd_end - iib_end) * 1e6
let isense_end_na = ipin_end * 1e9
echo "gate_off_us = $&off_us"
echo "iq_off_end_ua = $&block_end_ua"
echo "isense_off_na = $&isense_end_na"

* loop gain by impedance ratio at the amplifier output
* T = Z_open / Z_closed - 1, with the loop opened by shunting the replica drain.
echo "switch_sense block bench: loop gain"
alter VENDC dc = $&supply
foreach load 60m 15m
  alter ILOOP dc = $load
  alter RBREAK r = 1e12
  ac dec 20 10 100meg
  let zclosed = v(xdut.amplifier_out)
  set closed_plot = $curplot
  alter RBREAK r = 1m
  ac dec 20 10 100meg
  let loop = v(xdut.amplifier_out) / {$closed_plot}.zclosed - 1
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac f_unity when loop_mag=1 fall=1
  meas ac phase_unity find loop_phase at=f_unity
  meas ac gain_low find loop_mag at=10
  let margin = 180 + phase_unity
  let unity_khz = f_unity / 1000
  let gain_db = 20 * log10(gain_low)
  echo "loop_$load: pm_deg = $&margin unity_khz = $&unity_khz dc_gain_db = $&gain_db"
end
.endc
.end
