spillway-guard power-up on a 5 ms supply ramp
.include blocks/supervisor.spice

.param vtop={max(vdd, 3.3)}

* supply: 0 to vtop in 5 ms, five times the specification's slower ramp, then a hold
Vsupply supply 0 pwl(0 0 5m {vtop} 5.4m {vtop})
Rsupply supply vdd 0.1
Vlogic vddd 0 {vddd}

* 10 uA sunk by RESET_N, fading out within about 0.1 V of VDD
Bload vdd reset_n i=10u*tanh((v(vdd) - v(reset_n))/0.05)

* trim pins idle, load switch off
.include benches/trim_idle.spice
.include benches/switch_off.spice

* device under test
Xdut vdd 0 ib_sns reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l supervisor

.tran 10u 5.4m 0 {tmax}
.control
save v(vdd) v(reset_n) v(bor)
run
meas tran release_us when v(reset_n)=1.45 rise=last
meas tran reset_end find v(reset_n) at=5.4m
.endc
.end
