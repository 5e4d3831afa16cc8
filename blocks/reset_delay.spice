* Reset delay
.subckt reset_delay VDD VSS IB START DONE

* bias input
* IB_DLY terminates here, 50 nA
XM1 IB IB VSS VSS sg13_hv_nmos w=2u l=8u

* start inverter
XM2 start_n START VDD VDD sg13_hv_pmos w=1u l=0.45u
XM3 start_n START VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* charge current
* 12.5 nA reference, switched off while START is low
XM4 bias_p bias_p VDD VDD sg13_hv_pmos w=1u l=8u
XM5 bias_p START reference VSS sg13_hv_nmos w=0.5u l=0.45u
XM6 reference IB VSS VSS sg13_hv_nmos w=0.5u l=8u
* about 28 nA into the timing capacitor
XM7 ramp bias_p VDD VDD sg13_hv_pmos w=3u l=8u

* timing capacitor
* 1.35 pF, 140 us at 28 nA to a trip about 0.36 V below VDD
XC1 ramp VSS cap_cmim w=30u l=30u
* Discharge at once when START falls, 2.7 V in about 0.1 us.
XM8 ramp start_n VSS VSS sg13_hv_nmos w=1u l=0.45u

* trip detector
* The PMOS releases the trip node once its current falls below the 6 nA sink, about 0.36 V below VDD.
XM9 trip_n ramp VDD VDD sg13_hv_pmos w=1u l=1u
XM10 trip_n START sink VSS sg13_hv_nmos w=0.5u l=0.45u
XM11 sink IB VSS VSS sg13_hv_nmos w=0.5u l=16u

* trigger feedback
* The weak pull-down latches the trip, and the discharged ramp overrides it at once.
XM12 trip trip_n VDD VDD sg13_hv_pmos w=0.5u l=2u
XM13 trip trip_n VSS VSS sg13_hv_nmos w=0.5u l=2u
XM14 trip_n trip VSS VSS sg13_hv_nmos w=0.35u l=20u

* output buffer
XM15 done_n trip VDD VDD sg13_hv_pmos w=1u l=0.45u
XM16 done_n trip VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM17 DONE done_n VDD VDD sg13_hv_pmos w=1u l=0.45u
XM18 DONE done_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* wire loads
XCW1 ramp VSS cparasitic c=5f
XCW2 trip_n VSS cparasitic c=5f
XCW3 bias_p VSS cparasitic c=5f
.ends reset_delay
