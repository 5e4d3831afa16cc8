* Power-on reset logic
.subckt por_logic VDD VSS READY BELOW DONE HOLD START RESET_N BOR RSTN

* low-voltage detector
* The divider current through the PMOS diode also biases the pull-up, so the detector needs no reference and stays asserted from VDD of about 0.7 V.
XM1 divider_top divider_top VDD VDD sg13_hv_pmos w=2u l=4u
* 24 MOhm, 110 nA at 3.3 V
XR1 divider_top tap VSS rhigh w=0.5u l=4955u
XR2 tap VSS VSS rhigh w=0.5u l=3160u
* pull-up, a third of the divider current
XM2 low_supply divider_top VDD VDD sg13_hv_pmos w=0.6u l=4u
* weak inversion sense, trips near 0.55 V on the tap
XM3 low_supply tap VSS VSS sg13_hv_nmos w=1u l=4u

* detector hysteresis
* A second sense device joins once VDD is good, so the detector releases lower than it trips.
* It acts on the sense side because the tap follows VDD only through the slow divider.
XM4 low_supply tap hysteresis VSS sg13_hv_nmos w=0.5u l=4u
XM5 hysteresis supply_good VSS VSS sg13_hv_nmos w=0.5u l=2u

* detector trigger
* The Schmitt stage snaps on the slow detector node, so the gates below see one clean edge.
XM6 trigger_p low_supply VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XM7 supply_good low_supply trigger_p VDD sg13_hv_pmos w=0.5u l=0.45u
XM40 supply_good low_supply trigger_n VSS sg13_hv_nmos w=0.5u l=0.45u
XM41 trigger_n low_supply VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM42 trigger_n supply_good VDD VSS sg13_hv_nmos w=0.5u l=0.45u
XM43 trigger_p supply_good VSS VDD sg13_hv_pmos w=0.5u l=0.45u
XM8 supply_low supply_good VDD VDD sg13_hv_pmos w=1u l=0.45u
XM9 supply_low supply_good VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* ready inverter
XM10 ready_n READY VDD VDD sg13_hv_pmos w=2u l=0.45u
XM11 ready_n READY VSS VSS sg13_hv_nmos w=1u l=0.45u

* start gate
* START = NOT (supply_low OR ready_n OR BELOW OR HOLD)
* READY comes last at power-up, so its device sits next to the output and the stack above it is
* at VDD before READY rises.
XM12 start_1 HOLD VDD VDD sg13_hv_pmos w=2u l=0.45u
XM13 start_2 BELOW start_1 VDD sg13_hv_pmos w=2u l=0.45u
XM14 start_3 supply_low start_2 VDD sg13_hv_pmos w=2u l=0.45u
XM15 start_int ready_n start_3 VDD sg13_hv_pmos w=2u l=0.45u
XM16 start_int supply_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM17 start_int ready_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM18 start_int BELOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM19 start_int HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* start stack keepers
* A quarter of the divider current (about 30 nA) pulls each stack node toward VDD, so no node floats
* between two off devices and then meets a turning-on device from one side. Once the macro is
* released every stack node sits at VDD and the keepers carry nothing.
XM44 start_1 divider_top VDD VDD sg13_hv_pmos w=0.5u l=4u
XM45 start_2 divider_top VDD VDD sg13_hv_pmos w=0.5u l=4u
XM46 start_3 divider_top VDD VDD sg13_hv_pmos w=0.5u l=4u

* start buffer
XM20 start_n start_int VDD VDD sg13_hv_pmos w=1u l=0.45u
XM21 start_n start_int VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM22 START start_n VDD VDD sg13_hv_pmos w=1u l=0.45u
XM23 START start_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* release gate
* release_n = NOT (start_int AND DONE), high by default through either PMOS
XM24 release_n start_int VDD VDD sg13_hv_pmos w=1u l=0.45u
XM25 release_n DONE VDD VDD sg13_hv_pmos w=1u l=0.45u
XM26 release_n start_int release_mid VSS sg13_hv_nmos w=1u l=0.45u
XM27 release_mid DONE VSS VSS sg13_hv_nmos w=1u l=0.45u

* reset driver
* 4 um pull-down sinks 10 uA at 25 mV with 1.2 V on its gate
XM28 RESET_N release_n VDD VDD sg13_hv_pmos w=2u l=0.45u
XM29 RESET_N release_n VSS VSS sg13_hv_nmos w=4u l=0.45u

* tap select copy
XM30 RSTN release_n VDD VDD sg13_hv_pmos w=1u l=0.45u
XM31 RSTN release_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* brown-out gate
* bor_n = NOT (supply_low OR ready_n OR BELOW)
* READY's device sits next to the output, as in the start gate.
XM32 bor_1 BELOW VDD VDD sg13_hv_pmos w=2u l=0.45u
XM33 bor_2 supply_low bor_1 VDD sg13_hv_pmos w=2u l=0.45u
XM34 bor_n ready_n bor_2 VDD sg13_hv_pmos w=2u l=0.45u
XM35 bor_n supply_low VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM36 bor_n ready_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XM37 bor_n BELOW VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* brown-out stack keepers
XM47 bor_1 divider_top VDD VDD sg13_hv_pmos w=0.5u l=4u
XM48 bor_2 divider_top VDD VDD sg13_hv_pmos w=0.5u l=4u

* brown-out driver
* The PMOS asserts BOR from a low bor_n, on by default at low VDD.
XM38 BOR bor_n VDD VDD sg13_hv_pmos w=4u l=0.45u
XM39 BOR bor_n VSS VSS sg13_hv_nmos w=2u l=0.45u

* wire loads
XCW1 tap VSS cparasitic c=5f
XCW2 low_supply VSS cparasitic c=5f
XCW6 hysteresis VSS cparasitic c=2f
XCW7 supply_low VSS cparasitic c=5f
XCW8 start_int VSS cparasitic c=5f
XCW9 bor_n VSS cparasitic c=5f
XCW10 ready_n VSS cparasitic c=10f
XCW11 divider_top VSS cparasitic c=2f
XCW12 start_1 VSS cparasitic c=1f
XCW13 start_2 VSS cparasitic c=1f
XCW14 start_3 VSS cparasitic c=1f
XCW15 bor_1 VSS cparasitic c=1f
XCW16 bor_2 VSS cparasitic c=1f
XCW17 release_mid VSS cparasitic c=1f
XCW3 release_n VSS cparasitic c=5f
XCW4 RSTN VSS cparasitic c=5f
* output filters
* 100 fF on each gate output that drives RESET_N or BOR. Without them, BELOW hovering at the falling
* threshold while the tap switched pulsed RESET_N to VDD for about 1 ns six times (reset bench, tt),
* and edges landing inside a long time step carried Newton's iterate to tens of volts on these
* outputs, where the kit's MOS model returns NaN (design notes, Solver setting).
XCF1 start_int VSS cap_cmim w=8u l=8u
XCF2 bor_n VSS cap_cmim w=8u l=8u
XCF3 release_n VSS cap_cmim w=8u l=8u
* detector trigger filters
* 100 fF on the trigger's output and both stack nodes. At 5 fF the snap, taken inside an 85 ns step
* of the power-up ramp, carried Newton's iterate away and stopped ngspice (logic_supply bench,
* ff_hot, 5 us print step; design notes, Solver setting). With them the snap still stopped a ripple
* run at reltol 5e-4 inside 70 ns steps; the macro's reltol 2e-4 ends that.
XCF4 supply_good VSS cap_cmim w=8u l=8u
XCF5 trigger_p VSS cap_cmim w=8u l=8u
XCF6 trigger_n VSS cap_cmim w=8u l=8u
.ends por_logic
