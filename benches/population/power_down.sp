spillway-guard fast power-down and power-up again
.include blocks/supervisor.spice

.param vtop={max(vdd, 3.3)}

* supply: power-up, release, a fall to 0 V in 2 us, 50 us off and a second power-up
Vsupply supply 0 pwl(0 0 20u {vtop} 450u {vtop} 452u 0 502u 0 522u {vtop} 950u {vtop})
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

.tran 2u 950u 0 {tmax}
.control
save v(vdd) v(reset_n) v(bor)
run
meas tran second_release when v(reset_n)=1.45 rise=1 from=500u
meas tran reset_end find v(reset_n) at=950u
.endc
.end
