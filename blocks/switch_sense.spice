* Load switch with current sense
.subckt switch_sense VDD VSS EN VOUT ISENSE IB

* power buses
* The metal is a plain resistor with the kit's Rparasitic temperature coefficient, because signoff takes no Rparasitic subcircuit.
* 10 mOhm feeds outside the Kelvin loop, 2 mOhm spread to each half of the array
RRW1 VDD source_center 0.010 tc1=3.53e-3
RRW2 source_center source_left 0.002 tc1=3.53e-3
RRW3 source_center source_right 0.002 tc1=3.53e-3
RRW4 drain_left drain_center 0.002 tc1=3.53e-3
RRW5 drain_right drain_center 0.002 tc1=3.53e-3
RRW6 drain_center VOUT 0.010 tc1=3.53e-3

* Kelvin taps on the drain and source buses
RRW7 drain_center sense_tap 1 tc1=3.53e-3
XCW1 sense_tap VSS cparasitic c=10f
RRW8 source_center source_tap 1 tc1=3.53e-3
XCW21 source_tap VSS cparasitic c=10f

* switch array
* 100 units of 16 fingers of 11.875 um at 0.45 um, 19 mm in all, 17 mV at 60 mA typical
* Each half's 50 units are five instances of m=10. The kit scales an instance's threshold and
* mobility mismatch by the square root of m, so the array keeps its spread for a tenth of the
* model evaluations. The 3 nm length and width spread is drawn per instance; its length part
* moves the array's current by 0.21% sigma instead of 0.07%.
XS0 drain_left gate source_left VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS1 drain_left gate source_left VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS2 drain_left gate source_left VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS3 drain_left gate source_left VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS4 drain_left gate source_left VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS5 drain_right gate source_right VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS6 drain_right gate source_right VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS7 drain_right gate source_right VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS8 drain_right gate source_right VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10
XS9 drain_right gate source_right VDD sg13_hv_pmos w=190u l=0.45u ng=16 m=10

* replica
* 16 single fingers of the switch's unit, 8 in each half, so 1:100 with identical geometry
XR00 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR01 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR02 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR03 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR04 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR05 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR06 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR07 replica gate source_left VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR08 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR09 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR10 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR11 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR12 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR13 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR14 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XR15 replica gate source_right VDD sg13_hv_pmos w=11.875u l=0.45u ng=1
XCW2 replica VSS cparasitic c=20f
XCW3 gate VSS cparasitic c=50f

* enable pull-down
* about 0.3 uA at 3.3 V, three long devices in series
XMEN1 EN VDD enable_leak_1 VSS sg13_hv_nmos w=0.3u l=100u
XMEN2 enable_leak_1 VDD enable_leak_2 VSS sg13_hv_nmos w=0.3u l=100u
XMEN3 enable_leak_2 VDD VSS VSS sg13_hv_nmos w=0.3u l=100u

* enable inverters
XMEI1 enable_bar EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMEI2 enable_bar EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMEI3 enable enable_bar VSS VSS sg13_hv_nmos w=1u l=0.5u
XMEI4 enable enable_bar VDD VDD sg13_hv_pmos w=1u l=0.5u
XCW4 EN VSS cparasitic c=5f

* bias input
* 200 nA from IB, dumped to VSS while the switch is off
* The discharge devices are long, so that the bias lines fall over about a microsecond when EN
* falls. Discharged in nanoseconds, bias_n and bias_p kicked the small drains of the devices they
* bias 0.4 V below VSS and 0.1 V above VDD through their overlap, and ngspice stopped there with
* 'timestep too small' (power_up bench, ff_hot, EN falling under 60 mA).
XMB1 IB enable bias_n VSS sg13_hv_nmos w=2u l=0.5u
XMB2 bias_n bias_n VSS VSS sg13_hv_nmos w=4u l=20u
XMB3 IB enable_bar VSS VSS sg13_hv_nmos w=0.5u l=10u
XMB9 bias_n enable_bar VSS VSS sg13_hv_nmos w=0.5u l=10u
XCW5 bias_n VSS cparasitic c=10f

* fold source bias
* 200 nA into a PMOS diode, the resistor sets the cascode gate 0.2 V below it
XMB4 bias_p bias_p VDD VDD sg13_hv_pmos w=10u l=40u
XRB1 bias_p cascode_p VSS rhigh w=1u l=680u
XMB5 cascode_p bias_n VSS VSS sg13_hv_nmos w=4u l=20u
XMB6 bias_p enable VDD VDD sg13_hv_pmos w=0.5u l=10u
XCW6 bias_p VSS cparasitic c=10f
XCW7 cascode_p VSS cparasitic c=10f

* fold bias start-up
* Pull 2 uA from the fold bias until its own mirror conducts, because 0.2 uA alone takes
* tens of microseconds to bring the fold sources' gate capacitance down from VDD.
XMK1 start_kick bias_ready bias_p VDD sg13_hv_pmos w=1u l=1u
XMK2 start_kick bias_n VSS VSS sg13_hv_nmos w=40u l=20u
XMK3 bias_ready bias_p VDD VDD sg13_hv_pmos w=2u l=40u
XMK4 bias_ready bias_n VSS VSS sg13_hv_nmos w=1u l=40u
XCW19 start_kick VSS cparasitic c=5f
XCW20 bias_ready VSS cparasitic c=5f
* kick filters
* The kick's decision node and its drain each carry 100 fF; at 5 fF the decision, taken inside a
* long time step as EN rose, carried Newton's iterate to 16 V there (design notes, Solver setting).
XCF2 start_kick VSS cap_cmim w=8u l=8u
XCF3 bias_ready VSS cap_cmim w=8u l=8u

* NMOS cascode bias
* 200 nA into a mirror-type diode, 0.15 V above it for 0.3 V across the mirror
XMB7 cascode_n bias_p VDD VDD sg13_hv_pmos w=10u l=40u
XRB2 cascode_n cascode_n_low VSS rhigh w=1u l=551u
XMB8 cascode_n_low cascode_n_low VSS VSS sg13_hv_nmos w=6.67u l=80u
XCW8 cascode_n VSS cparasitic c=10f

* tail
* about 1 uA, 0.5 uA per input device
* Mirror the tail from the PMOS-fed cascode reference, not from IB, so that it rises no
* faster than the fold sources at enable and never drags the fold nodes below the tail.
XMT1 tail cascode_n_low VSS VSS sg13_hv_nmos w=8.34u l=20u
XCW9 tail VSS cparasitic c=20f

* input pair
* 5000 um2 each for 0.14 mV pair offset sigma, gates near VDD
XMI1 fold_1 sense_tap tail VSS sg13_hv_nmos w=200u l=25u
XMI2 fold_2 replica tail VSS sg13_hv_nmos w=200u l=25u

* fold sources
* 0.8 uA each, 1600 um2 and long for low gm, about 0.07 mV at the input
XMF1 fold_1 bias_p VDD VDD sg13_hv_pmos w=40u l=40u
XMF2 fold_2 bias_p VDD VDD sg13_hv_pmos w=40u l=40u
XCW10 fold_1 VSS cparasitic c=20f
XCW11 fold_2 VSS cparasitic c=20f

* PMOS cascodes
* 0.3 uA each, long for output resistance
XMC1 load_gate cascode_p fold_1 VDD sg13_hv_pmos w=10u l=8u
XMC2 amplifier_out cascode_p fold_2 VDD sg13_hv_pmos w=10u l=8u

* NMOS cascodes
XMC3 load_gate cascode_n load_1 VSS sg13_hv_nmos w=10u l=8u
XMC4 amplifier_out cascode_n load_2 VSS sg13_hv_nmos w=10u l=8u
XCW12 load_1 VSS cparasitic c=10f
XCW13 load_2 VSS cparasitic c=10f

* active load mirror
* 800 um2 each for about 0.05 mV at the input, drains held equal by the cascodes
* The output side is 0.2% narrower to set about 40 uV of offset toward cut-off.
XMM1 load_1 load_gate VSS VSS sg13_hv_nmos w=10u l=80u
XMM2 load_2 load_gate VSS VSS sg13_hv_nmos w=9.98u l=80u
XCW14 load_gate VSS cparasitic c=10f

* sense hold until the switch is on
* Keep the cascode off until the switch gate is below about 0.6 V, because the load
* capacitor's inrush would otherwise pull the amplifier output down and leave sense current
* flowing for hundreds of microseconds at no load.
XMH1 switch_on gate VSS VSS sg13_hv_nmos w=2u l=1u
XMH2 switch_on gate VDD VDD sg13_hv_pmos w=0.5u l=20u
XMH3 amplifier_out switch_on VDD VDD sg13_hv_pmos w=0.5u l=5u
XCW18 switch_on VSS cparasitic c=5f

* precharge while disabled
* Hold the tail and fold nodes at VDD while disabled, because the input pair's large gate
* capacitance would otherwise take over 100 us to settle from the 1 uA tail current.
XMO1 amplifier_out enable VDD VDD sg13_hv_pmos w=0.5u l=5u
XMO2 tail enable VDD VDD sg13_hv_pmos w=0.5u l=5u
XMO3 fold_1 enable VDD VDD sg13_hv_pmos w=0.5u l=5u
XMO4 fold_2 enable VDD VDD sg13_hv_pmos w=0.5u l=5u

* compensation
* dominant pole at the cascode gate, 0.6 pF beside the cascode's own gate
XCC1 amplifier_out VDD cap_cmim w=20u l=20u
XCW15 amplifier_out VSS cparasitic c=20f

* sense cascode
* 0.6 mA at 60 mA load at about 1.25 V source-gate
* Make it long, because its leakage at the amplifier's top swing flows into ISENSE at no load.
XMS1 ISENSE amplifier_out replica VDD sg13_hv_pmos w=240u l=2u ng=16
XCW16 ISENSE VSS cparasitic c=50f

* drop detector
* Hold the sense cascode off while the switch drops less than about 1.6 mV, because the
* amplifier's offset would otherwise pass up to 25 uA into ISENSE at no load. A common-gate
* PMOS pair compares the drop with 40 nA across an rhigh resistor of the bandgap's own type,
* so the threshold follows VBG rather than the resistor corner.

* sink reference, 40 nA from the fold bias
XMD1 detect_n bias_p VDD VDD sg13_hv_pmos w=2u l=40u
XMD2 detect_n detect_n VSS VSS sg13_hv_nmos w=2u l=400u
XCW22 detect_n VSS cparasitic c=5f

* threshold resistor, about 37 kOhm
XRD1 source_tap detect_source VSS rhigh w=1u l=27u
XCW23 detect_source VSS cparasitic c=5f

* common-gate pair
* 2500 um2 each in weak inversion for 0.13 mV pair sigma
XMD3 detect_gate detect_gate detect_source VDD sg13_hv_pmos w=100u l=25u
XMD4 detect_out detect_gate sense_tap VDD sg13_hv_pmos w=100u l=25u
XCW24 detect_gate VSS cparasitic c=10f
XCW25 detect_out VSS cparasitic c=5f

* matched sinks
* 800 um2 each with gm/Id near 4.5, so their mismatch adds about 0.06 mV at the input
XMD5 detect_gate detect_n VSS VSS sg13_hv_nmos w=2u l=400u
XMD6 detect_out detect_n VSS VSS sg13_hv_nmos w=2u l=400u

* output stage, 10 nA while the sense is released and none while it is held
XMD7 detect_release detect_out VDD VDD sg13_hv_pmos w=1u l=2u
XMD8 detect_release detect_n VSS VSS sg13_hv_nmos w=0.5u l=400u
XCW26 detect_release VSS cparasitic c=5f

* cascode hold
XMD9 amplifier_out detect_release VDD VDD sg13_hv_pmos w=0.5u l=5u

* detector start-up
* Pull 1 uA from the pair's gate while the switch gate slews, because 40 nA alone takes
* hundreds of microseconds to bring 25 pF of gate down from VDD. The kick leaves the
* detector in its hold state.
XMD10 detect_kick switch_on detect_gate VDD sg13_hv_pmos w=1u l=1u
XMD11 detect_kick bias_n VSS VSS sg13_hv_nmos w=20u l=20u
XCW27 detect_kick VSS cparasitic c=5f
* Push 1 uA into the sinks' diode until a copy sink carries 36 nA, because 40 nA alone takes
* hundreds of microseconds to charge their 10 pF. A kick timed by the switch gate instead
* overcharged the diode at 3.6 V with slow resistors and held the detector for over 100 us.
* The source is a long PMOS with its gate at VSS, in triode, so its current falls to nothing as
* its drain rises once the switch opens: 0.7 to 1.4 uA from 2.7 to 3.6 V at tt. A saturated
* 1 uA source left its current on this 5 fF node each time the switch opened, and ngspice's
* Newton iterate ran volts past VDD there, where the kit's MOS model returns NaN.
XMD12 detect_charge VSS VDD VDD sg13_hv_pmos w=0.5u l=40u
XMD13 detect_charge detect_low detect_n VSS sg13_hv_nmos w=1u l=1u
XCW28 detect_charge VSS cparasitic c=5f
* copy sink against 36 nA, 10% under the reference so that the kick stays off once settled
XMD14 detect_low bias_p VDD VDD sg13_hv_pmos w=1.8u l=40u
XMD15 detect_low detect_n VSS VSS sg13_hv_nmos w=2u l=400u
XCW29 detect_low VSS cparasitic c=5f
* 100 fF, so that the copy sink's nanoamps turn the kick off over a few microseconds. With 5 fF alone,
* Newton's iterate ran to tens of kilovolts on this node and the kick's source node as the kick ended
* (sense_idle bench, tt, mismatch sample 22, reltol 2e-4).
XCF1 detect_low VSS cap_cmim w=8u l=8u

* gate driver
* 2.2 uA sink slews the gate over about 50 us, a fast pull-up turns the switch off
XMG1 gate enable gate_sink VSS sg13_hv_nmos w=2u l=0.5u
XMG2 gate_sink bias_n VSS VSS sg13_hv_nmos w=44u l=20u
XMG3 gate enable VDD VDD sg13_hv_pmos w=4u l=0.5u
XCW17 gate_sink VSS cparasitic c=10f

.ends switch_sense
