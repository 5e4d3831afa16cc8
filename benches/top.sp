spillway-guard whole circuit with the trim search
.include blocks/spillway.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* levels of this corner
.param vtrim=2.896
.param vpause=2.92
.param vtop={max(vdd, 3.3)}
.param vlow={min(vdd, 2.75)}
.param vpin=1.0

* supplies
Vsupply supply 0 pwl(0 0 20u {vtrim} 730u {vtrim} 750u {vpause} 1150u {vpause} 1160u {vtop}
+ 1850u {vtop} 1870u 2.94 2070u 2.86 2080u {vlow} 2150u {vlow} 2160u {vtop})
Rsupply supply vdd 0.1
Vlogic vddd 0 {vddd}

* tester: 1 MHz clock
* The clock reaches only the logic model, so it stays digital and adds no analog time points.
.model tester_clock d_osc(cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180)
Aclock 0 clock_digital tester_clock

* tester: TRIM, EN and FUSE at VDD level through 10 kOhm
* TRIM rises 230 us after VDD reaches the trim voltage, because the DAC reference settles for
* about 150 us after power-up at the slow corners and an earlier first decision picks a wrong MSB.
Vtrim_control trim_control 0 pwl(0 0 250u 0 250.01u 1 710u 1 710.01u 0)
Btrim trim_source 0 v=v(vdd)*v(trim_control)
Rtrim trim_source trim 10k
Ven_control en_control 0 pwl(0 0 1550u 0 1550.01u 1)
Ben en_source 0 v=v(vdd)*v(en_control)
Ren en_source en 10k

* tester: burn CODE into the fuses when DONE rises
.model fuse_latch d_dff
.model to_unit dac_bridge(out_low=0 out_high=1 t_rise=20n t_fall=20n)
Afuse0 code_digital0 done_digital null null fuse_bit0 null fuse_latch
Afuse1 code_digital1 done_digital null null fuse_bit1 null fuse_latch
Afuse2 code_digital2 done_digital null null fuse_bit2 null fuse_latch
Afuse3 code_digital3 done_digital null null fuse_bit3 null fuse_latch
Afuse4 code_digital4 done_digital null null fuse_bit4 null fuse_latch
Afuse5 code_digital5 done_digital null null fuse_bit5 null fuse_latch
Afuse_level [fuse_bit0 fuse_bit1 fuse_bit2 fuse_bit3 fuse_bit4 fuse_bit5]
+ [fuse_control0 fuse_control1 fuse_control2 fuse_control3 fuse_control4 fuse_control5] to_unit
Bfuse0 fuse_source0 0 v=v(vdd)*v(fuse_control0)
Bfuse1 fuse_source1 0 v=v(vdd)*v(fuse_control1)
Bfuse2 fuse_source2 0 v=v(vdd)*v(fuse_control2)
Bfuse3 fuse_source3 0 v=v(vdd)*v(fuse_control3)
Bfuse4 fuse_source4 0 v=v(vdd)*v(fuse_control4)
Bfuse5 fuse_source5 0 v=v(vdd)*v(fuse_control5)
Rfuse0 fuse_source0 fuse0 10k
Rfuse1 fuse_source1 fuse1 10k
Rfuse2 fuse_source2 fuse2 10k
Rfuse3 fuse_source3 fuse3 10k
Rfuse4 fuse_source4 fuse4 10k
Rfuse5 fuse_source5 fuse5 10k

* trim logic in Verilator
* d_cosim lists each vector MSB first.
* The bridges ramp in 20 ns, because 1 ns steps stopped the fast corners with 'timestep too small'.
.model trim_logic d_cosim simulation="$ROOT/build/trim_fsm_cosim.so"
.model to_digital adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd})
.model to_logic dac_bridge(out_low=0 out_high={vddd} t_rise=20n t_fall=20n)
Alogic_in [below_l trim_l] [below_digital reset_digital] to_digital
Alogic [below_digital reset_digital clock_digital]
+ [done_digital hold_digital code_digital5 code_digital4 code_digital3 code_digital2 code_digital1 code_digital0]
+ trim_logic
Alogic_out [code_digital0 code_digital1 code_digital2 code_digital3 code_digital4 code_digital5 hold_digital done_digital]
+ [code_raw0 code_raw1 code_raw2 code_raw3 code_raw4 code_raw5 hold_raw done] to_logic

* logic output drivers
Xcode0 code0 code_raw0 vddd 0 sg13g2_buf_1
Xcode1 code1 code_raw1 vddd 0 sg13g2_buf_1
Xcode2 code2 code_raw2 vddd 0 sg13g2_buf_1
Xcode3 code3 code_raw3 vddd 0 sg13g2_buf_1
Xcode4 code4 code_raw4 vddd 0 sg13g2_buf_1
Xcode5 code5 code_raw5 vddd 0 sg13g2_buf_1
Xhold hold_l hold_raw vddd 0 sg13g2_buf_1

* device under test
Xdut vdd 0 vout en isense reset_n bor fuse0 fuse1 fuse2 fuse3 fuse4 fuse5 trim
+ vddd code0 code1 code2 code3 code4 code5 hold_l below_l trim_l spillway

* loads: 60 mA from 1650 us, ISENSE held at vpin once VDD is up
Cout vout 0 100n
Iload vout 0 pwl(0 0 1650u 0 1660u 60m)
Vpin isense 0 pwl(0 0 20u {vpin})

* Print every 2 us; the configuration's largest step, tmax, bounds every step.
.tran 2u 2550u 0 {tmax}
.control
save v(vdd) v(reset_n) v(bor) v(vout) i(vpin) v(done) v(trim) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
run
set wr_vecnames
set wr_singlescale
wrdata top.txt v(vdd) v(reset_n) v(bor) v(vout) i(vpin) v(done) v(trim) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
