* Trim current DAC
.subckt trim_dac VDD VSS IREF D0 D1 D2 D3 D4 D5 OUT

* reference mirror
* 72 um2 each, long enough for moderate inversion at 38 nA, 1.1% sigma
XMR IREF IREF VSS VSS sg13_hv_nmos w=1.5u l=48u ng=1
XMC gate IREF VSS VSS sg13_hv_nmos w=1.5u l=48u ng=1

* PMOS reference diode
* Sixteen units at the unit size, so that it sets 2.4 nA per unit. They are
* separate instances, as drawn in the unit array: one 32 um device passes 3.9%
* less current per um than the 2 um units (narrow-width effect).
XMD1 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD2 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD3 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD4 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD5 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD6 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD7 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD8 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD9 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD10 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD11 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD12 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD13 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD14 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD15 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMD16 gate gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1

* bit inverters
* minimum hv logic, PMOS twice the NMOS width
XMIP0 D0_bar D0 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIN0 D0_bar D0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMIP1 D1_bar D1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIN1 D1_bar D1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMIP2 D2_bar D2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIN2 D2_bar D2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMIP3 D3_bar D3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIN3 D3_bar D3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMIP4 D4_bar D4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIN4 D4_bar D4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMIP5 D5_bar D5 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMIN5 D5_bar D5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* unit current sources
* 40 um2 each in weak inversion at 2.4 nA
* Bit k has 2^k separate instances, so each unit mismatches on its own.
* bit 0
XMU1 bit0_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
* bit 1
XMU2 bit1_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU3 bit1_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
* bit 2
XMU4 bit2_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU5 bit2_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU6 bit2_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU7 bit2_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
* bit 3
XMU8 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU9 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU10 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU11 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU12 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU13 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU14 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU15 bit3_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
* bit 4
XMU16 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU17 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU18 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU19 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU20 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU21 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU22 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU23 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU24 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU25 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU26 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU27 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU28 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU29 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU30 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU31 bit4_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
* bit 5
XMU32 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU33 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU34 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU35 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU36 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU37 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU38 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU39 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU40 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU41 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU42 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU43 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU44 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU45 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU46 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU47 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU48 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU49 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU50 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU51 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU52 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU53 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU54 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU55 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU56 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU57 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU58 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU59 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU60 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU61 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU62 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMU63 bit5_drain gate VDD VDD sg13_hv_pmos w=2u l=20u ng=1

* steering switches
* The dump side holds the unit drains within about 20 mV of their level when
* steered to OUT, so a code change disturbs neither the units nor the gate
* line. The dumped current goes to VSS, so the VDD current does not depend
* on the code.
XMSO0 OUT D0_bar bit0_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSD0 VSS D0 bit0_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSO1 OUT D1_bar bit1_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSD1 VSS D1 bit1_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSO2 OUT D2_bar bit2_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSD2 VSS D2 bit2_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSO3 OUT D3_bar bit3_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSD3 VSS D3 bit3_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSO4 OUT D4_bar bit4_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSD4 VSS D4 bit4_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSO5 OUT D5_bar bit5_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSD5 VSS D5 bit5_drain VDD sg13_hv_pmos w=1u l=0.45u ng=1

.ends trim_dac
