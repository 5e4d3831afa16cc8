* Reset delay
.subckt reset_delay VDD VSS IB START DONE

* bias input
* IB_DLY terminates here, about 50 nA
* five units of XM6, long so that gm/Id is near 9 (about 1.2% sigma against XM6)
XM1a IB IB VSS VSS sg13_hv_nmos w=0.5u l=80u
XM1b IB IB VSS VSS sg13_hv_nmos w=0.5u l=80u
XM1c IB IB VSS VSS sg13_hv_nmos w=0.5u l=80u
XM1d IB IB VSS VSS sg13_hv_nmos w=0.5u l=80u
XM1e IB IB VSS VSS sg13_hv_nmos w=0.5u l=80u

* start inverter
XM2 start_n START VDD VDD sg13_hv_pmos w=1u l=0.45u
XM3 start_n START VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* charge current
* about 10 nA reference, on at all times
* Switched by START, the mirror's gates would slew for tens of us before the charge began, so the
* charge current flows into the discharge switch while START is low instead.
XM6 bias_p IB VSS VSS sg13_hv_nmos w=0.5u l=80u
XM4 bias_p bias_p VDD VDD sg13_hv_pmos w=0.5u l=40u
* three units, about 29 nA, gm/Id near 9 (about 1.2% sigma against XM4)
* Narrow, so that bias_p settles within a few us of IB after power-up; they stay saturated down
* to about 0.2 V, inside the 0.36 V left at the trip.
XM7a ramp bias_p VDD VDD sg13_hv_pmos w=0.5u l=40u
XM7b ramp bias_p VDD VDD sg13_hv_pmos w=0.5u l=40u
XM7c ramp bias_p VDD VDD sg13_hv_pmos w=0.5u l=40u

* timing capacitor
* 1.05 pF, 110 us at 29 nA to a trip about 0.36 V below VDD (tt, 3.3 V)
XC1 ramp VSS cap_cmim w=26.5u l=26.5u
* Discharge at once when START falls, 2.7 V in about 0.1 us, and sink the charge current in reset.
XM8 ramp start_n VSS VSS sg13_hv_nmos w=1u l=0.45u

* trip detector
* The PMOS releases the trip node once its current falls below the 5 nA sink, about 0.36 V below VDD.
XM9 trip_n ramp VDD VDD sg13_hv_pmos w=1u l=1u
* half a unit of XM6, about 5 nA, straight on the trip node
* With a START switch in series, 2 of 10 reset runs stopped ngspice at the trip.
XM11 trip_n IB VSS VSS sg13_hv_nmos w=0.5u l=160u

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

* output filter
* 100 fF on done_n. Without it the trip's snap carried Newton's iterate to -40 V there as a delay
* restarted, and ngspice stopped (reset bench, tt, 10 us ramp, reltol 2e-4).
XCF1 done_n VSS cap_cmim w=8u l=8u
* 100 fF on the trip node. Without it the trip, taken inside a 0.5 us step, carried Newton's iterate
* away there and stopped ngspice (logic_supply bench, tt and ff_cold, reltol 5e-4; design notes,
* Solver setting). With it the trip still stopped a reset run at reltol 5e-4 inside 0.5 us steps;
* the macro's reltol 2e-4 ends that. The inverter charges it in about 60 ns, nothing against the delay.
XCF2 trip VSS cap_cmim w=8u l=8u

* wire loads
XCW1 ramp VSS cparasitic c=5f
XCW2 trip_n VSS cparasitic c=5f
XCW3 bias_p VSS cparasitic c=5f
.ends reset_delay
