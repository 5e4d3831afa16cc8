* Trim interface
.subckt trim_interface VDD VSS VDDD TRIM FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 FUSE5
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD_L BELOW D0 D1 D2 D3 D4 D5 HOLD BELOW_L TRIM_L

* TRIM pull-down
* Long device held on by VDD. It takes about 4 uA from the pin when TRIM is
* driven high at 3.3 V and nothing from VDD.
XMPD TRIM VDD VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1

* TRIM buffer
* minimum hv logic, PMOS twice the NMOS width
XMTP1 trim_bar TRIM VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMTN1 trim_bar TRIM VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* drives fifteen gates
XMTP2 trim_on trim_bar VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMTN2 trim_on trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* up-shifters
* The hv pull-downs see only VDDD on their gates, so they are eight times
* wider than the long cross-coupled PMOS to win at 1.08 V and a slow corner.
* Clear each latch while TRIM is low and cut its set side off, so that it has
* a defined state with VDDD absent and no VDDD level can fight the clear.
* CODE0
XMcode0_lowp code0_low_bar CODE0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcode0_lown code0_low_bar CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcode0_pull1 code0_high_bar CODE0 code0_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode0_set code0_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode0_pull2 code0_high code0_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode0_latch1 code0_high_bar code0_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode0_latch2 code0_high code0_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode0_clear code0_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* CODE1
XMcode1_lowp code1_low_bar CODE1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcode1_lown code1_low_bar CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcode1_pull1 code1_high_bar CODE1 code1_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode1_set code1_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode1_pull2 code1_high code1_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode1_latch1 code1_high_bar code1_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode1_latch2 code1_high code1_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode1_clear code1_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* CODE2
XMcode2_lowp code2_low_bar CODE2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcode2_lown code2_low_bar CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcode2_pull1 code2_high_bar CODE2 code2_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode2_set code2_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode2_pull2 code2_high code2_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode2_latch1 code2_high_bar code2_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode2_latch2 code2_high code2_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode2_clear code2_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* CODE3
XMcode3_lowp code3_low_bar CODE3 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcode3_lown code3_low_bar CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcode3_pull1 code3_high_bar CODE3 code3_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode3_set code3_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode3_pull2 code3_high code3_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode3_latch1 code3_high_bar code3_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode3_latch2 code3_high code3_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode3_clear code3_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* CODE4
XMcode4_lowp code4_low_bar CODE4 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcode4_lown code4_low_bar CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcode4_pull1 code4_high_bar CODE4 code4_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode4_set code4_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode4_pull2 code4_high code4_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode4_latch1 code4_high_bar code4_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode4_latch2 code4_high code4_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode4_clear code4_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* CODE5
XMcode5_lowp code5_low_bar CODE5 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMcode5_lown code5_low_bar CODE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcode5_pull1 code5_high_bar CODE5 code5_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode5_set code5_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode5_pull2 code5_high code5_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMcode5_latch1 code5_high_bar code5_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode5_latch2 code5_high code5_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMcode5_clear code5_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* HOLD_L
XMhold_lowp hold_low_bar HOLD_L VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhold_lown hold_low_bar HOLD_L VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMhold_pull1 hold_high_bar HOLD_L hold_set VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMhold_set hold_set trim_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMhold_pull2 hold_high hold_low_bar VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMhold_latch1 hold_high_bar hold_high VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMhold_latch2 hold_high hold_high_bar VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XMhold_clear hold_high trim_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* down-shifters
* The first inverter runs from VDDD on hv devices, whose gates stand VDD.
* The second is a minimum lv inverter that restores the polarity.
* BELOW
XMbelow_p1 below_low_bar BELOW VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1
XMbelow_n1 below_low_bar BELOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMbelow_p2 BELOW_L below_low_bar VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMbelow_n2 BELOW_L below_low_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* TRIM
XMtrim_p1 trim_low_bar trim_on VDDD VDDD sg13_hv_pmos w=1u l=0.45u ng=1
XMtrim_n1 trim_low_bar trim_on VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMtrim_p2 TRIM_L trim_low_bar VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMtrim_n2 TRIM_L trim_low_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* code mux
* Each bit forms mux_bar = NOT (TRIM AND CODE OR NOT TRIM AND FUSE) in one
* AOI22, with its series PMOS twice as wide, and an inverter restores it.
* bit 0
XMmux0_p1 mux0_pullup trim_on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux0_p2 mux0_pullup code0_high VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux0_p3 mux0_bar trim_bar mux0_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux0_p4 mux0_bar FUSE0 mux0_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux0_n1 mux0_bar trim_on mux0_code VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux0_n2 mux0_code code0_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux0_n3 mux0_bar trim_bar mux0_fuse VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux0_n4 mux0_fuse FUSE0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMout0_p D0 mux0_bar VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMout0_n D0 mux0_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* bit 1
XMmux1_p1 mux1_pullup trim_on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux1_p2 mux1_pullup code1_high VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux1_p3 mux1_bar trim_bar mux1_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux1_p4 mux1_bar FUSE1 mux1_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux1_n1 mux1_bar trim_on mux1_code VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux1_n2 mux1_code code1_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux1_n3 mux1_bar trim_bar mux1_fuse VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux1_n4 mux1_fuse FUSE1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMout1_p D1 mux1_bar VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMout1_n D1 mux1_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* bit 2
XMmux2_p1 mux2_pullup trim_on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux2_p2 mux2_pullup code2_high VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux2_p3 mux2_bar trim_bar mux2_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux2_p4 mux2_bar FUSE2 mux2_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux2_n1 mux2_bar trim_on mux2_code VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux2_n2 mux2_code code2_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux2_n3 mux2_bar trim_bar mux2_fuse VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux2_n4 mux2_fuse FUSE2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMout2_p D2 mux2_bar VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMout2_n D2 mux2_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* bit 3
XMmux3_p1 mux3_pullup trim_on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux3_p2 mux3_pullup code3_high VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux3_p3 mux3_bar trim_bar mux3_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux3_p4 mux3_bar FUSE3 mux3_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux3_n1 mux3_bar trim_on mux3_code VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux3_n2 mux3_code code3_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux3_n3 mux3_bar trim_bar mux3_fuse VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux3_n4 mux3_fuse FUSE3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMout3_p D3 mux3_bar VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMout3_n D3 mux3_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* bit 4
XMmux4_p1 mux4_pullup trim_on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux4_p2 mux4_pullup code4_high VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux4_p3 mux4_bar trim_bar mux4_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux4_p4 mux4_bar FUSE4 mux4_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux4_n1 mux4_bar trim_on mux4_code VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux4_n2 mux4_code code4_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux4_n3 mux4_bar trim_bar mux4_fuse VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux4_n4 mux4_fuse FUSE4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMout4_p D4 mux4_bar VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMout4_n D4 mux4_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* bit 5
* The AOI22 output is D5 itself, which inverts the MSB.
XMmux5_p1 mux5_pullup trim_on VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux5_p2 mux5_pullup code5_high VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux5_p3 D5 trim_bar mux5_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux5_p4 D5 FUSE5 mux5_pullup VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMmux5_n1 D5 trim_on mux5_code VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux5_n2 mux5_code code5_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux5_n3 D5 trim_bar mux5_fuse VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMmux5_n4 mux5_fuse FUSE5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* hold gate
* NAND2 with its series NMOS twice as wide, then an inverter
XMhold_p1 hold_bar trim_on VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMhold_p2 hold_bar hold_high VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMhold_n1 hold_bar trim_on hold_series VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhold_n2 hold_series hold_high VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhold_p3 HOLD hold_bar VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMhold_n3 HOLD hold_bar VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends trim_interface
