* Bandgap reference
.subckt bandgap VDD VSS VBG READY IB_CMP IB_DAC IB_DLY IB_SNS

* core mirror
* 230 nA per branch, 80 um2 for 0.5 mV sigma, long for low output conductance
XM3 gate_n gate_p VDD VDD sg13_hv_pmos w=10u l=8u
XM4 gate_p gate_p VDD VDD sg13_hv_pmos w=10u l=8u

* common-gate pair
* The diode sits on the 1x side so that the loop gain through the pair stays below one at the operating point.
* weak inversion, 80 um2 for 0.8 mV sigma
XM1 gate_n gate_n diode_a VSS sg13_hv_nmos w=20u l=4u
XM2 gate_p gate_n node_b VSS sg13_hv_nmos w=20u l=4u

* 1:8 array, 1x unit at the centre of the 3x3 array
XQ1 diode_a diode_a VSS VSS npn13G2 Nx=1 selft=0
XQ2 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ3 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ4 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ5 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ6 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ7 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ8 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0
XQ9 diode_b diode_b VSS VSS npn13G2 Nx=1 selft=0

* PTAT and CTAT resistors
* 54 mV over 580 kOhm gives 93 nA PTAT, sized for a flat VBG from -20 to 85 C
XR1 node_b diode_b VSS rhigh w=0.5u l=196u
* VBE over 4.5 MOhm gives 135 nA CTAT
XR2A diode_a VSS VSS rhigh w=0.5u l=1520u
XR2B node_b VSS VSS rhigh w=0.5u l=1520u

* output branch
XM5 VBG gate_p VDD VDD sg13_hv_pmos w=10u l=8u
* 5.2 MOhm sets VBG at 1.2 V
XR3 VBG VSS VSS rhigh w=0.5u l=1750u

* bias outputs
* Each output is a ratio of the branch current, so IB_DAC is VBG over the output resistor.
XM7 IB_CMP gate_p VDD VDD sg13_hv_pmos w=4.7u l=8u
XM8 IB_SNS gate_p VDD VDD sg13_hv_pmos w=9.4u l=8u
XM9 IB_DAC gate_p VDD VDD sg13_hv_pmos w=1.7u l=8u

* delay current
* source follower at the density of XM1 copies VBE onto an 11 MOhm resistor
XM6 delay_p gate_n delay_s VSS sg13_hv_nmos w=4u l=4u
XR4 delay_s VSS VSS rhigh w=0.5u l=3710u
XM10 delay_p delay_p VDD VDD sg13_hv_pmos w=2u l=8u
XM11 IB_DLY delay_p VDD VDD sg13_hv_pmos w=2u l=8u

* start-up and ready
* A spare unit senses the 1x current, pulled against a 40 nA copy of the branch current.
XQ10 sense diode_a VSS VSS npn13G2 Nx=1 selft=0
XM12 sense gate_p VDD VDD sg13_hv_pmos w=1u l=5u
* Couple the sense node to VDD so that it rises with the supply while no current flows.
XC2 VDD sense cap_cmim w=4u l=4u
* weak pull-down of the mirror gates while the 1x unit is off
XM13 gate_p sense VSS VSS sg13_hv_nmos w=0.5u l=10u

* ready delay
* A 4 nA copy of the branch current charges the delay node, so READY rises some us after the sense node falls and the reference has settled.
XM14 ready_supply gate_p VDD VDD sg13_hv_pmos w=0.5u l=20u
XM15 ready_delay sense ready_supply VDD sg13_hv_pmos w=0.5u l=2u
XM16 ready_delay sense VSS VSS sg13_hv_nmos w=0.5u l=2u
XC3 ready_delay VSS cap_cmim w=5u l=5u

* ready buffer
* long devices to limit the crossover current on the slow edge
XM17 ready_n ready_delay VDD VDD sg13_hv_pmos w=0.5u l=4u
XM18 ready_n ready_delay VSS VSS sg13_hv_nmos w=0.5u l=4u
XM19 READY ready_n VDD VDD sg13_hv_pmos w=1u l=0.45u
XM20 READY ready_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire loads
XCW1 gate_p VSS cparasitic c=10f
XCW2 gate_n VSS cparasitic c=10f
XCW3 diode_a VSS cparasitic c=5f
XCW4 node_b VSS cparasitic c=5f
XCW5 VBG VSS cparasitic c=10f
XCW6 sense VSS cparasitic c=5f
XCW7 delay_s VSS cparasitic c=5f
.ends bandgap
