* spillway-guard analog top
.include supervisor.spice
.subckt spillway VDD VSS VOUT EN ISENSE RESET_N BOR FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 TRIM
+ VDDD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD_L BELOW_L TRIM_L

* supervisor
Xsupervisor VDD VSS ib_sns RESET_N BOR FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5 TRIM
+ VDDD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD_L BELOW_L TRIM_L supervisor

* load switch
Xswitch VDD VSS EN VOUT ISENSE ib_sns switch_sense

* estimated wire load of the sense bias
* It runs about 300 um from the reference to the switch.
XCib_sns ib_sns VSS cparasitic c=30f
.ends spillway
