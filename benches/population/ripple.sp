spillway-guard supply ripple about the falling threshold after release
.include blocks/supervisor.spice

.param vtop={max(vdd, 3.3)}

* supply: power-up, release, then 30 mV of 100 kHz ripple about 2.90 V for 200 us and back up
Vsupply supply_base 0 pwl(0 0 20u {vtop} 450u {vtop} 460u 2.90 660u 2.90 670u {vtop})
Vgate ripple_gate 0 pwl(0 0 460u 0 460.01u 1 660u 1 660.01u 0)
Bripple supply supply_base v=0.03*sin(6.283185e5*time)*v(ripple_gate)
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

.tran 1u 1050u 0 {tmax}
.control
save v(vdd) v(reset_n) v(bor)
run
meas tran bor_rises when v(bor)=1.45 rise=1 from=455u
meas tran reset_end find v(reset_n) at=1050u
.endc
.end
