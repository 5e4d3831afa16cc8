* Threshold comparator
.subckt comparator VDD VSS INP INN IB OUT

* bias mirror
* 100 nA reference, the 72 um2 unit of every current sink here
XMB IB IB VSS VSS sg13_hv_nmos w=3u l=24u ng=1
* tail of 200 nA, two units
XMT1 tail IB VSS VSS sg13_hv_nmos w=3u l=24u ng=1
XMT2 tail IB VSS VSS sg13_hv_nmos w=3u l=24u ng=1

* input pair
* 100 um2 each in weak inversion, 1.0 mV sigma for the pair
XM1 mirror INP tail VSS sg13_hv_nmos w=20u l=5u ng=1
XM2 first INN tail VSS sg13_hv_nmos w=20u l=5u ng=1

* mirror load
* 50 um2 each in moderate inversion, under 0.9 mV sigma at the input
XM3 mirror mirror VDD VDD sg13_hv_pmos w=5u l=10u ng=1
XM4 first mirror VDD VDD sg13_hv_pmos w=5u l=10u ng=1

* first stage clamp
* Holds the first stage within about 0.9 V of the mirror voltage when INN is
* far above INP, so a 1 mV decision does not slew it across the rail. It is
* off near balance.
XM11 VDD mirror first VSS sg13_hv_nmos w=0.5u l=2u ng=1

* second stage
* Twice the W/L of a load device at twice its current, so the first stage
* balances at the mirror voltage. Kept small because its gate loads the
* high-impedance first stage.
XM5 second first VDD VDD sg13_hv_pmos w=3u l=3u ng=1
XM7 second IB VSS VSS sg13_hv_nmos w=3u l=24u ng=1
XM8 second IB VSS VSS sg13_hv_nmos w=3u l=24u ng=1

* output inverter
* minimum devices, the second stage slews in well under 1 us
XM9 OUT second VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XM10 OUT second VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends comparator
