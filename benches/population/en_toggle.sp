spillway-guard EN toggled under a 60 mA load
.include blocks/spillway.spice

* supply and logic supply
Vsupply supply 0 pwl(0 0 20u {vdd})
Rsupply supply vdd 0.1
Vlogic vddd 0 {vddd}

* 10 uA sunk by RESET_N, fading out within about 0.1 V of VDD
Bload_reset vdd reset_n i=10u*tanh((v(vdd) - v(reset_n))/0.05)

* EN through 10 kOhm: on into the load at 40 us, then off and on every 60 us
Ven_source en_source 0 pwl(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0 160u 0 160.01u {vdd}
+ 220u {vdd} 220.01u 0 280u 0 280.01u {vdd} 340u {vdd} 340.01u 0)
Ren en_source en 10k

* 60 mA load at VDD as a conductance from the start
Rload vout 0 {vdd/60m}
Cout vout 0 100n

* ISENSE held at 0 V
Vpin isense 0 0

* trim pins idle
.include benches/trim_idle.spice

* device under test
Xdut vdd 0 vout en isense reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l spillway

.tran 2u 400u 0 {tmax}
.control
save v(vdd) v(vout) i(vpin)
run
meas tran sense_on avg i(vpin) from=320u to=340u
meas tran vout_on avg v(vout) from=320u to=340u
.endc
.end
