spillway-guard brown-out with the logic supply absent
.include blocks/supervisor.spice

.param vtop={max(vdd, 3.3)}

* supply: power-up and a dip through the falling threshold with VDDD at 0 V, recovery,
* VDDD up at 850 us, then the same dip again
Vsupply supply 0 pwl(0 0 20u {vtop} 330u {vtop} 340u 2.96 520u 2.78 540u 2.78 560u {vtop}
+ 900u {vtop} 910u 2.96 1090u 2.78 1110u {vtop})
Rsupply supply vdd 0.1
Vlogic vddd_source 0 pwl(0 0 850u 0 860u {vddd})
Rlogic vddd_source vddd 1

* trim logic outputs high as VDDD rises, as from a logic that wakes in any state
Rcode0 code0 vddd 10k
Rcode1 code1 vddd 10k
Rcode2 code2 vddd 10k
Rcode3 code3 vddd 10k
Rcode4 code4 vddd 10k
Rcode5 code5 vddd 10k
Rhold hold_l vddd 10k
Cbelow below_l 0 10f
Ctrim trim_l 0 10f

* TRIM low, fuses unburnt, load switch off
Rtrim trim 0 10k
Rfuse0 fuse0 0 10k
Rfuse1 fuse1 0 10k
Rfuse2 fuse2 0 10k
Rfuse3 fuse3 0 10k
Rfuse4 fuse4 0 10k
Rfuse5 fuse5 0 10k
.include benches/switch_off.spice

* device under test
Xdut vdd 0 ib_sns reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l supervisor
Creset reset_n 0 1p
Cbor bor 0 1p

* Print every 2 us; the configuration's largest step, tmax, bounds every step.
.tran 2u 1150u 0 {tmax}
.control
save v(vdd) v(vddd) v(reset_n) v(bor)
run
set wr_vecnames
set wr_singlescale
wrdata logic_supply.txt v(vdd) v(vddd) v(reset_n) v(bor)
.endc
.end
