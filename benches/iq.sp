spillway-guard quiescent current
.include blocks/spillway.spice

* supply and logic supply
Vsupply vdd 0 pwl(0 0 20u {vdd})
Vlogic vddd 0 {vddd}

* switch on from 50 us, no load, ISENSE at 0 V
Ven_source en_source 0 pwl(0 0 50u 0 50.01u {vdd})
Ren en_source en 10k
Vpin isense 0 0
Cout vout 0 100n

* trim pins idle
.include benches/trim_idle.spice

* device under test
Xdut vdd 0 vout en isense reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l spillway
Creset reset_n 0 1p
Cbor bor 0 1p

* Print every 0.5 us; the configuration's largest step, tmax, bounds every step.
.tran 0.5u 600u 0 {tmax}
.control
save v(reset_n) i(vsupply) i(vpin)
run
meas tran release when v(reset_n)=1.6 rise=1
let start = release + 100u
meas tran supply_current avg i(vsupply) from=$&start to=600u
meas tran isense_current avg i(vpin) from=$&start to=600u
let iq = -supply_current*1e6
let isense = isense_current*1e6
echo "iq_ua = $&iq"
echo "isense_ua = $&isense"
.endc
.end
