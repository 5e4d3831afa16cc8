* Brown-out core
.subckt bor_core VDD VSS VBG IB_CMP IB_DAC D0 D1 D2 D3 D4 D5 RSTN HOLD BELOW

* divider and trim
XDIV VDD VSS fall rise divider
XDAC VDD VSS IB_DAC D0 D1 D2 D3 D4 D5 fall trim_dac

* tap select
* NOR2 and inverter of minimum hv devices. select_rise is high only while
* RSTN and HOLD are both low.
XMSP1 select_mid RSTN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSP2 select_rise HOLD select_mid VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSN1 select_rise RSTN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSN2 select_rise HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMSP3 select_fall select_rise VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSN3 select_fall select_rise VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* transmission gates
* Small devices, because the tap carries no DC current. Both devices of a
* gate conduct at 1.2 V from VDD of 2.7 V.
XMTRN tap select_rise rise VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMTRP tap select_fall rise VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMTFN tap select_fall fall VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMTFP tap select_rise fall VDD sg13_hv_pmos w=1u l=0.45u ng=1

* comparator
XCMP VDD VSS VBG tap IB_CMP BELOW comparator

.ends bor_core
