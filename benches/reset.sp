spillway-guard power-on reset
.include blocks/supervisor.spice

.param tramp=1m

* Integrate by backward Euler here (gear of order 1), against gear 2 in the configuration: with the
* whole supervisor, gear 2 at reltol 1e-3 stopped about half of these runs with 'timestep too small'
* as Newton's iterate ran away on por_logic's stack nodes, where the kit's MOS model returns NaN
* (design notes, Tools). Backward Euler finished every run; its error tolerance is 20 times the
* default, which halves the time and moved the reset delay by at most 2.4 us (ss_cold, 1 ms ramp)
* against the default.
.option maxord=1 trtol=20
.param vhigh=3.3

* supply: slow rise through the rising threshold, power down, then a 0 to 3.3 V ramp of tramp
Vsupply supply 0 pwl(0 0 20u 2.85 100u 2.85 250u 3.15 270u 3.15 370u 0 400u 0 {400u + tramp} {vhigh})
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

* Print every 2 us: the ramps' corners and the logic edges set the finer steps.
.tran 2u {800u + tramp}
.control
save v(vdd) v(reset_n) v(bor)
run
set wr_vecnames
set wr_singlescale
wrdata reset.txt v(vdd) v(reset_n) v(bor)
.endc
.end
