* spillway-guard supervisor
.subckt supervisor VDD VSS IB_SNS RESET_N BOR FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 TRIM
+ VDDD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD_L BELOW_L TRIM_L

* reference and bias
Xreference VDD VSS vbg ready ib_cmp ib_dac ib_dly IB_SNS bandgap

* threshold core
Xcore VDD VSS vbg ib_cmp ib_dac d0 d1 d2 d3 d4 d5 rstn hold below bor_core

* reset timing
Xdelay VDD VSS ib_dly delay_start delay_done reset_delay
Xpor VDD VSS ready below delay_done hold delay_start RESET_N BOR rstn por_logic

* trim path
Xtrim VDD VSS VDDD TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ HOLD_L below d0 d1 d2 d3 d4 d5 hold BELOW_L TRIM_L trim_interface

* estimated wire loads between blocks
* Each bias and reference net runs about 200 um across the macro, near 0.1 fF/um to VSS.
XCvbg vbg VSS cparasitic c=20f
XCib_cmp ib_cmp VSS cparasitic c=20f
XCib_dac ib_dac VSS cparasitic c=20f
XCib_dly ib_dly VSS cparasitic c=20f
XCready ready VSS cparasitic c=15f
XCbelow below VSS cparasitic c=15f
XCrstn rstn VSS cparasitic c=15f
XChold hold VSS cparasitic c=15f
XCstart delay_start VSS cparasitic c=10f
XCdone delay_done VSS cparasitic c=10f
XCd0 d0 VSS cparasitic c=10f
XCd1 d1 VSS cparasitic c=10f
XCd2 d2 VSS cparasitic c=10f
XCd3 d3 VSS cparasitic c=10f
XCd4 d4 VSS cparasitic c=10f
XCd5 d5 VSS cparasitic c=10f
.ends supervisor
