spillway-guard power-up with the load switch
.include blocks/spillway.spice

* supply and logic supply
Vsupply supply 0 pwl(0 0 20u {vdd})
Rsupply supply vdd 0.1
Vlogic vddd 0 {vddd}

* 10 uA sunk by RESET_N, fading out within about 0.1 V of VDD
* A smooth fade keeps Newton's method away from the corners of a clipped source.
Bload_reset vdd reset_n i=10u*tanh((v(vdd) - v(reset_n))/0.05)

* EN through 10 kOhm: on at no load, off while loaded, on again
Ven_source en_source 0 pwl(0 0 40u 0 40.01u {vdd} 240u {vdd} 240.01u 0 290u 0 290.01u {vdd})
Ren en_source en 10k

* 60 mA load
* A conductance of 60 mA at VDD, switched in over 1 us at 160 us; Vload measures its current.
.param gload={60m/vdd}
Vconductance conductance 0 pwl(0 0 160u 0 161u {gload})
Vload vout load 0
Bload load 0 i=v(load)*v(conductance)
Cout vout 0 100n

* ISENSE held at 0 V
Vpin isense 0 0

* trim pins idle
.include benches/trim_idle.spice

* device under test
Xdut vdd 0 vout en isense reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l spillway
Cbor bor 0 1p

* Print every 2 us; the configuration's largest step, tmax, bounds every step.
.tran 2u 480u 0 {tmax}
.control
save v(vdd) v(reset_n) v(en) v(vout) i(vpin) i(vload)
run
set wr_vecnames
set wr_singlescale
wrdata power_up.txt v(vdd) v(reset_n) v(en) v(vout) i(vpin) i(vload)
.endc
.end
