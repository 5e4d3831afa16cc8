spillway-guard power-on reset
.include blocks/supervisor.spice

.param tramp=1m
.param vhigh=3.3

* supply phases
* Hold 320 us after the ramp, so that the release comes first and the DAC reference has settled
* (230 us at ss_cold) before the dip.
.param dip={tramp + 320u}
* Dip to 2.7 V, below every falling threshold, so that RESET_N asserts and the rising tap is in force.
.param low=2.7
* Cross 2.84 to 3.08 V at 0.5 mV/us to read the rising threshold; BOR lags it by about 3 mV there
* (tt: 1.3 mV at 0.25 mV/us, 6 mV at 1 mV/us), about 1 us of the 1 ms ramp.
.param window=480u
* Phases run: 2 for the power-up, the dip and the slow rise; 1 for the power-up alone, which is
* all that a mismatch die's delay needs (reset_check times it from the middle of the rising range).
.param phases=2

* supply: a 0 to 3.3 V ramp of tramp, then a dip and a slow rise through the rising threshold
Vsupply supply 0 pwl(0 0 {tramp} {vhigh} {dip} {vhigh} {dip + 20u} {low} {dip + 40u} {low}
+ {dip + 50u} 2.84 {dip + 50u + window} 3.08)
Rsupply supply vdd 0.1
Vlogic vddd 0 {vddd}

* 10 uA sunk by RESET_N, fading out within about 0.1 V of VDD
* A smooth fade keeps Newton's method away from the corners of a clipped source.
Bload vdd reset_n i=10u*tanh((v(vdd) - v(reset_n))/0.05)

* trim pins idle, load switch off
.include benches/trim_idle.spice
.include benches/switch_off.spice

* device under test
Xdut vdd 0 ib_sns reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l supervisor

* Print every 5 us; the configuration's largest step, tmax, bounds every step.
.tran 5u {phases > 1 ? dip + 50u + window : dip} 0 {tmax}
.control
save v(vdd) v(reset_n) v(bor)
run
set wr_vecnames
set wr_singlescale
wrdata reset.txt v(vdd) v(reset_n) v(bor)
.endc
.end
