Design notes
============

Each design failure met while building spillway-guard, with its cause and fix. Figures are from schematic simulations at the corner named.

Departures from the plan
------------------------

The pins of the architecture are unchanged. These blocks differ from its Blocks table or its text, and the architecture's meaning is changed nowhere else.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Plan
     - As built, and why
   * - bandgap
     - npn13G2 at 1:8 in a 3 by 3 common-centroid array
     - 1:8 area as 10 and 80 separate units, with the 1x side at four times the current, because the kit's per-instance emitter mismatch made a single 1x unit dominate VBG's spread.
   * - reset_delay
     - About 3.5 pF charged by about 50 nA into a Schmitt trigger
     - 1.05 pF charged by about 29 nA into a PMOS trip detector with a 5 nA sink, tripping about 0.36 V below VDD, because a Schmitt trigger on a slow ramp draws microamps through most of the delay.
   * - por_logic
     - READY, the low-voltage POR and BELOW start the delay
     - HOLD also holds the delay discharged and RESET_N low, so reset stays asserted through the trim search.
   * - switch_sense
     - Input pair near 2500 um2 per device; drop detector
     - 5000 um2 per device, because the kit's coefficient applies to each device of the pair. The drop detector is a common-gate PMOS comparator whose 1.5 mV threshold is 40 nA across an rhigh resistor, described below.
   * - divider
     - Rising tap about 2.4% lower
     - 120 equal units, falling tap 46 units up (k_F = 0.383), rising tap one unit lower (2.2%).

Block ports
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Ports, in order
   * - bandgap
     - VDD VSS VBG READY IB_CMP IB_DAC IB_DLY IB_SNS
   * - bor_core
     - VDD VSS VBG IB_CMP IB_DAC D0 D1 D2 D3 D4 D5 RSTN HOLD BELOW
   * - comparator
     - VDD VSS INP INN IB OUT
   * - divider
     - VDD VSS FALL RISE
   * - trim_dac
     - VDD VSS IREF D0 D1 D2 D3 D4 D5 OUT
   * - reset_delay
     - VDD VSS IB START DONE
   * - por_logic
     - VDD VSS READY BELOW DONE HOLD START RESET_N BOR RSTN
   * - trim_interface
     - VDD VSS VDDD TRIM FUSE0..5 CODE0..5 HOLD_L BELOW D0..5 HOLD BELOW_L TRIM_L
   * - switch_sense
     - VDD VSS EN VOUT ISENSE IB
   * - spillway (analog top)
     - VDD VSS VOUT EN ISENSE RESET_N BOR FUSE0..5 TRIM VDDD CODE0..5 HOLD_L BELOW_L TRIM_L

Each IB port of the bandgap is a PMOS source from VDD into a diode-connected NMOS of the block it biases (IB_CMP 100 nA, IB_DAC 38 nA, IB_DLY about 50 nA, IB_SNS 200 nA at 3.3 V, 27 C). The trim logic sits outside the analog top; HOLD_L, BELOW_L and TRIM_L are its VDDD-domain nets.

switch_sense
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The amplifier was still settling 130 us after EN rose (tt).
     - The 1 uA tail had to charge the large gate capacitance of the input pair from zero.
     - The tail and fold nodes are precharged to VDD while EN is low.
   * - The fold nodes were dragged below the tail at turn-on.
     - The tail, mirrored from IB, came up before the fold bias, which takes tens of microseconds at 0.2 uA.
     - The tail is mirrored from the PMOS-fed cascode reference, so it tracks the fold sources.
   * - Microamps of ISENSE kept flowing at no load after the inrush (tt).
     - The inrush into the load capacitor pulled the amplifier output down, and with almost no loop gain at no load it recovered slowly.
     - The cascode gate is held at VDD until the switch gate is below about 0.6 V.
   * - 0.8 uA of ISENSE at no load at ss_cold.
     - The inrush coupled the tail above VDD and the fold bias settled too late.
     - A 2 uA start-up kick on the fold bias that switches itself off once the bias conducts (25 nA static).
   * - Offset sigma of 1.73% at 60 mA, tt, 30 seeds (about 0.31 mV), with 2500 um2 input devices.
     - The kit's 7 mV um coefficient applies to each device, so a pair's sigma is larger by the square root of 2 than the plan assumed.
     - Input pair of 5000 um2 per device, fold sources of 1600 um2, mirror of 800 um2: 0.98% sigma (about 0.17 mV).
   * - 116 to 600 nA of ISENSE at no load at ff_hot.
     - The sense cascode leaks with its gate at the amplifier's highest output, about 0.3 V below VDD.
     - A 2 um long sense cascode brought it to 116 to 230 nA. The drop detector now holds the cascode gate at VDD at no load.
   * - The sense rows ran with an ideal 200 nA bias, so the amplifier's current never moved with process, temperature or the bandgap's mismatch.
     - The sense bench fed IB from a current source.
     - The sense, sense_idle and sense_loop benches take IB_SNS from a bandgap instance whose other outputs end in copies of their next-stage diodes.
   * - The first drop detector released the cascode 100 to 200 us after EN at no load (tt, sense_idle bench).
     - The sinks' diode (about 10 pF of gate) and the common gate of the pair (about 25 pF) came up with 40 nA, so the pair's gate lagged the rising sink current and the output side starved. An output stage of 250 um2 slowed the output further.
     - Two start-up kicks run while the switch gate slews: 1 uA pulled from the pair's gate and 1 uA pushed into the sinks' diode. Both decay toward the hold state. The output stage is 1 by 2 um. ISENSE at no load is 41 pA at tt.
   * - The loop gain broken at the replica drain read -180 degrees at DC at 60 mA (tt).
     - A second return path runs from the replica current through the shared source bus to VOUT and the Kelvin tap, and it was not broken. With the main path open it is positive feedback with a gain above one.
     - The loop is broken at the sense cascode's gate, through which both paths run (see the next section).
   * - An operating point near the detector threshold took about 30 s and settled with the detector output above VDD and no sense current (tt, 6 mA).
     - The detector output is in its steep transition there, and Newton falls back on gmin stepping.
     - The sense_loop bench places its lowest closed load at 2.5 mV of drop, scaled from the drop at 1 mA, and takes no operating point in the transition.
   * - At 3.6 V with slow resistors (crossed corners x_ff_wcs_cold and x_ff_wcs_hot) the sense bench read -100% at 60 and 15 mA.
     - IB_SNS is about 20% lower, so the switch gate slews for about 110 us instead of 55 us, and the 1 uA kick overcharges the sinks' diode to 2.1 V for all that time. The diode then decays for over 100 us, and meanwhile the sink current times the 37 kOhm resistor puts the threshold tens of millivolts up, so the detector holds.
     - The kick now flows through an NMOS that a copy sink opens only while the sinks carry less than 36 nA, so it stops at the diode's own level whatever the slew time. The switch gate still slews for about 90 us there, longer than the CI sense bench waits before its 60 mA step, so the crossing was rerun with the load stepped 100 us later (a copy of the sense deck, configuration benches/blocks/blocks.toml, schematic, nominal die): 0.51 / 0.41% at 60 mA and 0.63 / 0.42% at 15 mA at x_ff_wcs_cold, 0.54 / 0.45% and 1.31 / 1.12% at x_ff_wcs_hot.
   * - At 3.6 V, ss, -20 C (crossed corner x_ss_cold_hv) the sense bench read -41.8% at 60 mA.
     - The switch gate slews for about 100 us, so the 60 mA step lands before the switch is fully on and the averaging window catches the rise.
     - None in the block. ISENSE settles at 599.9 uA (-0.02%) 49 us after the step, and with the load stepped 100 us later the bench reads 0.27 / 0.17% at 60 mA and -0.07 / -0.29% at 15 mA. The CI corners keep the bench's timing.
   * - One sense run in 120 stopped ngspice with "timestep too small" about 41 us in, as the drop detector's kick ended (ff_cold, ISENSE at 1.5 V, mismatch sample 19, CI runs of c4a73c6 and ff86572).
     - The kick source was a saturated 1 uA PMOS, and the switch between it and the sinks' diode left that current on a 5 fF node each time it opened. Newton's iterate ran volts past VDD there, where the kit's MOS model returns NaN (see Tools).
     - The kick source is a 0.5 by 40 um PMOS with its gate at VSS. It works in triode, 0.7 to 1.4 uA from 2.7 to 3.6 V at tt, so its current falls to nothing as the node rises. The sense, sense_idle and sense_loop benches then completed all 166 runs, every row met (schematic); ISENSE at no load, the block's supply current and the step response are as before. Tried first: 0.5 pF on the node with a smaller copy sink (no stop, but the stored charge reached the diode at every new kick and the 1 to 60 mA step rang at ff_cold), the smaller copy sink alone (3 runs stopped), the switch moved to the source's own source with an inverter (2 stopped, and a die went on kicking).
   * - A DC sweep of the load, run after a transient in the same deck, failed with "timestep too small".
     - A DC analysis evaluates each PWL source at 0 s, so the supply was 0 V.
     - The static threshold is swept in its own deck (benches/blocks/drop_detector_dc_tb.sp) with DC supply and enable. Its spread over mismatch comes from a load ramp (benches/blocks/drop_detector_tb.sp), because the DC sweep takes about 2 minutes per die.
   * - IB had no path while EN was low.
     - The first cut cut the bias branch off.
     - IB is diverted to VSS while EN is low.
   * - The whole macro stopped ngspice with "timestep too small" 46 to 63 ns after EN fell under a 60 mA load (power_up bench at tt, ff_cold and ff_hot at reltol 2e-4; ff_hot at 1e-4), and the switch_sense block bench stopped at EN's fall at tt, ff_cold, ff_hot and two crossed corners.
     - EN's fall discharged bias_n and bias_p within nanoseconds through 1 by 0.5 um devices, and the overlap of the large devices they bias kicked the small drains below them 0.4 V below VSS (gate_sink, start_kick, detect_kick) and the fold nodes 0.13 V above VDD, where Newton failed at every step size (bandgap with switch_sense at ff_hot, reltol 2e-4, EN falling at 150 us under 60 Ohm). A first mend, IB steered into a dummy diode instead of VSS, and a second, IB fed straight to the diode, changed nothing.
     - The three discharge devices (XMB3, XMB9, XMB6) are 0.5 by 10 um, so the bias lines fall over about a microsecond; the drains then stay within 0.17 V of the rails. The same deck finishes at 1e-3 and 2e-4, the switch gate still reaches VDD within 0.5 us and ISENSE falls to 3 nA; the power_up bench finishes at tt, ff_cold and ff_hot (schematic, reltol 2e-4). Turn-on is unchanged: these devices are off while EN is high.
   * - A sense_idle run stopped ngspice as the drop detector's kick ended (tt, mismatch sample 22, 54 us, clean-clone CI run at reltol 2e-4).
     - The copy sink's node (detect_low) carries nanoamps on 5 fF, and as it switched the kick off Newton's iterate ran to tens of kilovolts there and on the kick's source node.
     - 100 fF on detect_low, so that the kick turns off over a few microseconds. The run finishes; at tt the sense, sense_idle, sense_loop and power_up figures are unchanged (ISENSE at no load 41.2 pA, 60 mA error 0.135%, phase margin 71.6 deg).
   * - After the bandgap's READY mend (cb89ced), 3 of the 62 sense runs at ff_cold stopped ngspice 33 to 41 us in, as the fold bias came up (mismatch samples 7, 8 and 21; clean-clone CI run of cb89ced).
     - The fold bias start-up decides on bias_ready, a ratioed node of two 40 um long devices with 5 fF, and drives start_kick, a 5 fF drain node; the decision, taken inside a long step, carried Newton's first iterate to -6.5 V on start_kick and 16 V on bias_ready (traced with the preloaded logger, sample 7).
     - 100 fF MIM capacitors on start_kick and bias_ready. All 62 sense runs at ff_cold then finish, and the sense rows there are met (signoff sim sense --corner ff_cold, schematic: ratio error over 30 dies -3.94 to +4.11% at 60 mA).

Drop detector
-------------

The drop detector compares the switch drop between Kelvin taps on the source and drain buses with 40 nA across a 27 um rhigh resistor (about 1.6 mV at tt). The tap side is the source of a common-gate PMOS pair of 2500 um2 per device in weak inversion, whose matched NMOS sinks of 800 um2 run at a gm/Id near 4.5, so their mismatch adds about 0.06 mV at the input against 0.13 mV from the pair. The 40 nA comes from IB_SNS, which is VBG over an rhigh resistance of the bandgap, so the threshold follows VBG and not the resistor corner. While the drop is below the threshold, the output side wins, a small PMOS inverter with a 10 nA sink pulls the gate of a hold PMOS low, and the sense cascode's gate sits at VDD. The detector draws about 120 nA while it holds (40 nA diode, 40 nA in each side of the pair, the output stage off) and about 130 nA once released. The whole circuit's quiescent current rose from 5.34 to 5.46 uA with it (iq bench, tt, schematic), and ISENSE at no load is 41 pA there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Run
   * - Static threshold, switch drop of the last held point of a DC load sweep
     - 1.68 mV, at 5.95 mA
     - drop_detector_dc block bench (benches/blocks/drop_detector_dc_tb.sp), tt, schematic
   * - Threshold sigma over 30 mismatch dies, from the release point on a 0.1 mA/us load ramp
     - 0.134 mV (three sigma 0.40 mV)
     - drop_detector block bench, tt, schematic
   * - Release point on that ramp, nominal die
     - 2.90 mV (lags the static threshold because the output node slews on nanoamps)
     - drop_detector block bench, tt, schematic
   * - Lowest static threshold at three sigma, against the amplifier's 0.66 mV
     - about 1.28 mV
     - the two rows above
   * - ISENSE at no load, 30 mismatch dies
     - 41.09 to 41.19 pA
     - sense_idle bench, tt, schematic
   * - switch_sense supply current at no load, VDD pin, IB_SNS not included
     - 2.13 to 2.24 uA over 30 dies
     - sense_idle bench, tt, schematic

Sense loop
----------

The sense loop runs from the amplifier output through the sense cascode's gate, the cascode and the replica back to the amplifier's inputs. It has two return paths: the replica drain to the input pair, and the replica current through the shared source bus and the switch to VOUT and the Kelvin tap. The sense_loop bench breaks the loop in the wire from the amplifier output to the cascode gate, because both paths run through that wire and nothing else does. A break at the replica drain leaves the second path closed, and at 60 mA that path alone, with the first one open, is positive feedback with a gain above one, so the measured loop gain read -180 degrees at DC.

The bench uses the double injection of Tian and others: a series voltage source in the wire and a current source into the amplifier output, driven one at a time in two AC runs at the same operating point. The return ratio T = (Tv Ti - 1) / (Tv + Ti + 2) is exact whatever the impedances on either side, which matters here because both the amplifier output (0.6 pF of compensation and the cascoded output) and the cascode gate (about 2.5 pF) are high-impedance nodes. The probes are put in a copy of the netlist that the bench edits for its own run, and the block itself holds no probe. The bench checks that T is above one and in phase at DC before it takes a margin, and it takes the smallest margin over every downward unity crossing.

At 1 mA the drop is about 0.3 mV at tt, so the detector holds the cascode off and the loop is open. The bench then takes the loop at the lowest load that gives 2.5 mV of drop, scaled from the drop at 1 mA (8.5 mA at tt), which is above the detector's static threshold and its transition. Every AC run solves its own operating point, and from scratch Newton fails at the cold corners, where gmin stepping left the bandgap at 1.5 V. The bench therefore solves the full-load point once and gives it to the loop deck as a nodeset, which also brings each operating point down from about 5 s to 0.3 s.

The table gives the worst case over the loads (lowest closed, 15 and 60 mA) and the pin cases (held at 0 and 1.5 V, and 2.5 kOhm with 10 pF) of the sense_loop bench, schematic. In every corner the worst margin is at 60 mA. The load step goes from 1 to 60 mA and back, with the pin into 2.5 kOhm and 10 pF.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 20 20

   * - Corner
     - Phase margin (deg)
     - Crossover (kHz)
     - Lowest closed load (mA)
     - Step overshoot (% of 600 uA)
     - Turning points beyond 1%
   * - tt
     - 71.6
     - 43.3
     - 8.5
     - 1.0
     - 0
   * - ss_hot
     - 69.2
     - 43.7
     - 5.5
     - 2.4
     - 1
   * - ss_cold
     - 67.8
     - 49.0
     - 6.5
     - 3.0
     - 1
   * - ff_cold
     - 72.6
     - 47.5
     - 12
     - 0.7
     - 0
   * - ff_hot
     - 73.3
     - 42.4
     - 9.5
     - 0.6
     - 0

After the load falls back to 1 mA, ISENSE decays slowly (12 to 15 uA are left 48 us later), because the loop runs at the replica's small current until the detector holds the cascode again.

Sense at the crossed corners
----------------------------

The sense and sense_loop benches were run once at each crossing of process with supply and passives (schematic, nominal die, configuration benches/blocks/blocks.toml, not part of CI). The ratio columns are the sense bench's errors at 60 and 15 mA with the pin at 0 V and at 1.5 V.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 10 10 10 18

   * - Crossing
     - Ratio at 60 mA, 0 / 1.5 V (%)
     - Ratio at 15 mA, 0 / 1.5 V (%)
     - Drop at 60 mA (mV)
     - Phase margin (deg)
     - Crossover (kHz)
     - Step overshoot (%), turning points
   * - x_ss_cold_hv
     - -41.8 / -41.6
     - -0.10 / -0.32
     - 20.97
     - 69.2
     - 45.5
     - 1.9, 1
   * - x_ff_hot_lv
     - 0.14 / 0.14
     - -0.79 / -0.79
     - 20.15
     - 70.3
     - 50.9
     - 1.7, 1
   * - x_ss_bcs_cold
     - 0.05 / 0.05
     - -0.57 / -0.57
     - 23.49
     - 64.6
     - 74.7
     - 6.5, 1
   * - x_ss_bcs_hot
     - 0.08 / 0.08
     - -0.59 / -0.59
     - 28.56
     - 65.6
     - 65.6
     - 5.6, 1
   * - x_ff_wcs_cold
     - -98.4 / -98.4
     - 0.35 / 0.13
     - 12.95
     - 75.3
     - 30.6
     - 3.8, 0
   * - x_ff_wcs_hot
     - -19.2 / -19.5
     - 1.36 / 1.16
     - 16.15
     - 76.2
     - 27.7
     - 0.1, 0

The loop is stable with at least 64.6 degrees at every crossing. The three failing ratios in the table were start-up faults, not sense errors (see the switch_sense table): at x_ss_cold_hv the switch gate is still slewing when the bench steps the load, and at x_ff_wcs_cold and x_ff_wcs_hot the first detector kick held the cascode for over 100 us. With the kick stopped by its copy sink and the load stepped 100 us later, all three read within 0.6% at 60 mA and 1.4% at 15 mA.

The sense and sense_loop benches were run again at the six crossings on the circuit of ca32c68 (READY's weak driver, the fold-bias kick's filters), with the block configuration's 30 mismatch dies at each pin voltage; every run finished. Nominal die at 60 mA: x_ss_cold_hv +1.42 / +1.33%, x_ff_hot_lv 0.11%, x_ss_bcs_cold 0.03%, x_ss_bcs_hot 0.06%, and at 15 mA -0.10 to -0.80% at those four. x_ff_wcs_cold and x_ff_wcs_hot still read -97.1 and -15.5% at 60 mA, the start-up fault above, with 15 mA read after it within 1.3%; at a VDD of 3.0 V they read -1.46 and +0.42%. Over the mismatch dies at the four other crossings the 60 mA error spans -1.93 to +3.23% and the 15 mA error -8.57 to +7.18%. sense_loop: phase margin 64.6 to 76.2 degrees, crossover 27.7 to 74.7 kHz, step overshoot 0.08 to 6.9% with at most one turning point (blocks configuration, schematic).

bandgap
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - VBG rose 47 mV from -20 to 85 C (tt).
     - R1 was too small, so the PTAT share of the current was too large.
     - R1 was raised 1.25 times and the output resistor rescaled: 3.4 mV over the range.
   * - VBG overshot to 2.1 V at power-up, and READY rose about 9 us before VBG was within 1%.
     - A 150 fF filter on the 4.8 MOhm output, and READY taken straight from the start-up sense node.
     - The filter was removed, READY is delayed by a 4 nA current into a small capacitor, and the sense pull-up was raised to 40 nA.
   * - The untrimmed threshold of 30 mismatch dies spread from trim code 5 to 63 (tt, trim bench), and one die (seed 29) ran out of trim range with VBG 12.8% high.
     - The kit draws 10% emitter-area mismatch on every npn13G2 instance whatever its Nx, and the 1x side was one unit; the core mirror sat in moderate inversion. Per device group over 30 seeds, the npn array gave 28.8 mV of VBG sigma, the PMOS mirror 20.0 mV, the NMOS pair 9.3 mV.
     - The array is 10 and 80 separate units instead of a 3 by 3 array, the 1x side runs at four times the current for a larger ΔVBE, and the mirror is long and in strong inversion. VBG sigma went from 48.0 to 9.0 mV (0.76%) over 30 seeds at tt, 27 C. The 1.5% three-sigma aim is not reached (2.26%).
   * - READY rose while VBG still overshot after a 10 us ramp (1.25 V at tt, 1.34 V at ff_cold), since the mismatch rework. With the DC start-up below, READY also rose at VDD of 1.3 to 1.6 V on 100 ms ramps, where the starved core gave VBG 30 to 60% low.
     - The READY delay was shorter than the overshoot, and nothing in READY checked that VDD gave the core its headroom. The core needs about 2.0 V, set by the XM4 diode, XM2 and a VBE.
     - The 5 nA that charges the READY delay passes a PMOS diode and a PMOS gated by VBG, each in its own well, so it flows only above VBG plus two PMOS thresholds. A switch driven by a headroom flag (the PMOS gates a VBE and an NMOS threshold above VSS) blocks it while a starved core drags VBG down, and half of the charge is sunk again, so a subthreshold trickle cannot charge the node over a slow ramp. The kick is now a quarter of the start-up current, so the overshoot is shorter. The largest VBG error while READY is high (startup bench, ready_err_pct) is 0.08 to 0.69% at every corner for 10 us, 1 ms and 100 ms ramps, at most 0.66% after a dip, and at most 0.71% at the six crossed corners.
   * - The reference started only on a fast supply ramp. After 20 ms to 2.7 V at ss_hot VBG stayed at 33 uV, after 50 ms to 3.3 V at tt at 5 uV, after 100 ms to 3.6 V at ff_cold at 15 uV, so RESET_N was never released.
     - The start-up sense node was lifted only by a 24 fF capacitor from VDD and had no DC pull-up, so on a slow ramp it never rose and the core stayed in its zero state.
     - A 0.5 by 40 um PMOS with its gate at VSS drives a start-up current into an NMOS diode. A quarter of it pulls the PMOS gates down, and a sixteenth, turned at a PMOS diode, pulls the sense node up against four spare 1x units. Once the 1x units conduct they pull the sense node down, which ends the kick, and READY cuts the start-up current off, so none flows while the reference runs. The reference is within 1% at the end of 100 ms ramps at every corner and the six crossed corners, and restarts after a dip to 0.1 V with a 10 ms return at every corner (startup and startup_dip benches, settle_us = 0). The 40 nA sense pull-up of the old design is gone, so the core draws 1.49 uA at tt, 27 C (1.53 uA before).
   * - A start-up current source of ten 0.5 by 100 um PMOS in series drove its inner nodes to -8 V in transient and stopped the run with "timestep too small".
     - The inner nodes carry almost no current while the stack turns on, so each is set only by the charge of 50 um2 gates, which the quasi-static model shares between source and drain. A test stack of three 40 um devices did the same.
     - One 0.5 by 40 um device, cut off by READY once the core runs.
   * - Start-up settling of 22.5 us at ss_cold after a 10 us ramp, with a 3 by 60 um mirror diode.
     - The gate capacitance of the mirror against a transconductance of about 0.7 uS set a slow pole.
     - A 2 by 40 um diode and 1 by 20 um mirror units: 17.5 us at ss_cold.
   * - A threshold ramp at -20 C stopped with "timestep too small" at the core's gate node (tt, 2 us steps).
     - The self-biased core does not tolerate 2 us steps while VDD changes slope.
     - The trim bench ramps with 1 us steps. The current tolerance below may be the common cause; the trim bench has not been rerun with 2 us steps since.
   * - The whole circuit stopped ngspice with "timestep too small" in 25 of 64 runs of a 1 mV/us falling threshold ramp at tt (one run per fuse code, TRIM low, EN low), almost all at the HBT arrays (xqa1 or xq10a): 18 as the comparator switched, 5 just after the 20 us supply ramp, 2 at 177 us.
     - Newton's absolute current tolerance (abstol, 1 pA by default) is close to the HBT base currents (about 90 pA per 1x unit) and to the subthreshold currents at the start-up and READY nodes. A point was accepted whose currents did not balance there, and the next step then failed at every size, so any fast edge elsewhere (a comparator decision, a ramp corner, the READY edge) could end a run. Changes of the circuit or of other options only moved the failure: on a set of 15 bandgap start-up runs (five corners, 10, 30 and 100 ms ramps) with a start-up variant that failed 9 of them, rshunt=1e12 left 6 failing, maxord=1 left 1 and abstol=1e-14 none, and itl4=50 did not help the one case tried. This reading of the cause was wrong: the stops are NaN from the MOS model at runaway Newton iterates (see Tools). The smaller abstol moved the iterates and did not remove the hazard.
     - The sign-off configuration's [spice] options add abstol=1e-15, for every bench. ``make fuse-sweep`` then completed all 64 codes at tt and at ss_cold, and every bandgap bench completed at every corner and crossed corner. abstol=1e-14 still stopped fuse code 40 at its crossing with a 5 us print step. The sweep's results are below.
   * - READY's rise stopped whole-macro runs at reltol 5e-4 in the power-up (power_up at ff_cold in the CI run of 7808602; 5 of 60 runs of a wider population, see Tools).
     - The buffer flips inside a step of about 0.12 us, and its 1 by 0.45 um PMOS into about 30 fF carried Newton's first iterate to 100 V on READY and -15 V on ready_n, where the kit's MOS model returns NaN.
     - READY is driven by a 0.5 by 4 um PMOS and a 0.5 by 2 um NMOS into a 0.4 pF MIM capacitor, with 100 fF on ready_n. READY rises over 0.13 to 0.24 us, 10 to 90% (startup bench, 10 us ramp, ff_cold, tt and ss_cold, schematic, circuit of 7bb092e). None of the same 60 runs stopped in the power-up; the startup rows at tt (12.6 us settling, READY error at most 0.45%) and the startup_dip rows at ss_cold (restart within 14.6 us) are as before (signoff sim, schematic).
   * - A supply dip to 0.5 V for 200 us with a 10 us return left VBG at 3 mV and READY high at ss_cold (0.47 V at ff_cold); dips to 0.9 V and more recovered (bandgap with its next-stage loads, schematic).
     - READY cut the start-up current off, and READY itself survived the dip: the READY delay node was clamped only to VDD plus a junction drop and was lifted again by the well capacitance of its PMOS switches as VDD returned. With the core stopped and READY high, nothing restarted it.
     - The start-up no longer depends on READY (next row). Dips to 0.5, 1.0 and 1.5 V for 200 us with a 10 us return restart the core at every corner within 4.0 to 14.6 us, and READY stays honest (startup_dip bench, rows bandgap_dip_restart and bandgap_dip_ready).
   * - With ngspice's default reltol of 1e-3, the trim bench stopped with "timestep too small" in 5 to 13 of its 35 runs (mostly the -20 C ramp), 37 to 50 us after power-up, as READY rose; the trouble was reported at the core's HBT units, gate_n or the kick node. At reltol 1e-4 the same stop hit 1 sense run in 120. Newton failed at that time point for every step size down to 2.5e-18 s, even with 100 iterations a step. The bandgap alone did not stop in 80 mismatch power-ups; the trim bench's power-up alone (83 runs to 100 us) stopped 5 times.
     - The kick was limited by a second NMOS fed from the start-up current that READY switched off, so at READY's rise the kick node, between two off devices, and the core's PMOS gates were driven through devices in deep subthreshold at once. Options only moved the stop (abstol 1e-14, vntol 1e-7, a 1e-18 F shunt on every node, a slower READY buffer: 3 to 11 of 35 still stopped; HBT self-heating on: 32 of 83). Removing that node alone, same seeds, left 0 of 83 stopping.
     - The start-up current (a 0.3 by 60 um PMOS with its gate at VSS, 0.25 to 1 uA) now runs at all times, an eighth of it pulls the sense node up against the four spare 1x units, and a 0.5 by 20 um NMOS on the sense node pulls the PMOS gates down while the sense node is high. The switch, the limited kick node and every use of READY inside the block are gone. At reltol 1e-3 the trim bench then stopped 2 of its 35 runs (5 to 13 before), and a variant whose sense pull-up was a long device of its own (next row) none. The whole circuit's quiescent current rises by the start-up current, from 5.46 to 6.07 uA at tt (iq bench).
   * - A 0.3 by 800 um PMOS with its gate at VSS, tried as a 50 nA sense pull-up, pulled the sense node 0.54 V below VSS during a 20 us supply ramp, and the runs stopped at the HBT units.
     - The quasi-static model gives part of a gate's channel charge to the drain, and on a device that long the charge current (about 40 nA on the ramp) matched its DC current.
     - The pull-up is a mirrored share of a 60 um device's current, whose charge current is a few percent of its DC current.
   * - At reltol 1e-3 the supervisor benches that run the whole supervisor, reset and logic_supply, still stopped in 7 to 10 of their 15 runs, at comparator decisions, at the power-up and at ramp corners, with the trouble again at the HBT units; at 1e-4, 1 in 15. abstol of 1e-12 or 1e-13, gmin 1e-10, rshunt 1e12, a clamp on the reset delay's cut-off bias node and a near-ideal supply did not change that; trapezoidal integration stopped 11; backward Euler stopped none but took twice as long as 1e-4.
     - NaN from the MOS model at runaway Newton iterates on small one-sided nodes, most of them in por_logic (see Tools); the HBT units named in the message were not the cause.
     - The logic_supply and iq decks and the trim bench set reltol 1e-4 for themselves (at 1e-3 the trim bench still stopped 2 of 35 runs at power-up and the iq run once), and the reset deck integrates by backward Euler (gear of order 1), which finished all ten where gear 2 at 1e-4 stopped one (now with trtol=20, see Tools); each deck gives its reason beside the line. Every other bench runs at the configuration's 1e-3. The one sense run in 120 that still stopped is mended at its node (switch_sense). Superseded since: every deck runs at the configuration's one option set (see Tools).

Bandgap loop
~~~~~~~~~~~~

The core has one feedback loop. A rise of gate_p lowers the current of the 4x PMOS (XM3), gate_n follows it down through the XM1 diodes, XM2 passes less current, and the XM4 diode lets gate_p rise further. The loop is positive, and at the wanted operating point its gain is gm3 (1/gm1 + r_a) gm2,eff / gm4, about 0.37 by hand (r_a is the diode_a node, gm2,eff is XM2 degenerated by R1, QB and R2B). At the zero state the same loop has a gain above one, which is why the core needs its start-up.

The bandgap_loop bench breaks the loop at the drain of XM2. The bench moves that drain to a node of its own in its copy of the netlist and puts a zero-volt source in series there and an idle current source into the drain, so the block itself holds no probe. XM2's drain is a current-source output into the low impedance of the XM4 diode, so the break barely changes the loading, and Tian's double injection accounts for what remains: one AC run drives the series source, the other the current source, and the return ratio is formed from both. The bench takes the operating point after a start-up transient, keeps the next-stage loads (the diode of each bias input, the comparator's input device on VBG) and the wire loads, and prints the return ratio with negative feedback at 0 deg.

The return ratio stays below unity at every frequency: -9.4 dB at DC at tt, -8.7 to -10.1 dB at every corner and crossed corner, falling from there. There is therefore no unity-gain crossover. The bench then prints pm_deg = 180 and crossover_hz = 0, and loop_peak_db as the margin that counts: the loop would need about 9 dB more gain to reach the critical point. A loop with a positive DC gain of one or more would print pm_deg = 0. The row bandgap_loop_peak (project's own) holds that peak at -6 dB or lower at every corner, so a pm_deg of 180 always means a loop that cannot cross.

The bandgap_step bench steps VDD by 0.3 V in 1 us (down from 3.3 and 3.6 V, up from 2.7 V, so that VDD stays in range) and back. VBG moves by 13 to 18 mV and is back within 1 mV after 13 to 23 us at every corner, with one sign change of its error at most and no ringing (step_reversals).

Fuse sweep
~~~~~~~~~~

``make fuse-sweep`` runs the supervisor without the load switch (IB_SNS ends in the switch's input devices with EN low) once per fuse code with TRIM low, ramps VDD to 3.35 V in 20 us, holds it until RESET_N is released, falls at 10 mV/us to 80 mV above the expected threshold and then at 1 mV/us, and takes VDD at BOR's rising edge. It writes doc/fuse_sweep.txt. The record below is from this revision's circuit (schematic core, reltol 1e-4 of the block configuration), made after the bandgap's start-up rework; it took about 20 minutes at tt and 32 at ss_cold with four runs at a time, the two corners side by side on eight cores. The LSB is 2.9% smaller than before the DAC reference diode was split into 16 units (7.67 mV at tt); the narrow-width effect had put 3.9% between the single diode and the units.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Codes completed
     - LSB
     - Steps
     - INL
   * - tt
     - 64 of 64
     - 7.439 mV
     - 7.42 to 7.46 mV, monotonic
     - 0.19 mV at most
   * - ss_cold
     - 64 of 64
     - 7.711 mV
     - 7.69 to 7.74 mV, monotonic
     - 0.22 mV at most

reset_delay and por_logic
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A CMOS Schmitt trigger at the timing capacitor would draw microamps for most of the delay.
     - The capacitor voltage crosses the trigger's conducting region slowly.
     - The trip detector is a PMOS with its gate on the ramp against a 6 nA footed sink, tripping about 0.36 V below VDD, so the capacitor is 1.35 pF charged with 28 nA rather than 3.5 pF with 50 nA. It draws 43 nA during the delay.
   * - The first delay was 207 us (tt).
     - The charge mirror gave about 19 nA instead of 25 nA.
     - The mirror output was widened from 2 to 3 um: 144 us at 3.3 V.
   * - The low-voltage detector oscillated when its hysteresis shorted part of its divider.
     - The pull-up reacts at once, but the tap follows VDD only through the divider's RC.
     - The hysteresis acts on the sense side instead.
   * - por_logic runs stopped with "timestep too small" at ff_hot and at the crossing x_ff_wcs_cold in its block bench, as the low-voltage detector snapped.
     - Two causes. Newton accepted points whose nanoamp currents did not add up under the default abstol of 1 pA, and the Schmitt trigger's stack nodes carried only 1 fF, so its regenerative edge needed steps near 1e-19 s.
     - abstol of 1 fA for every run (see Benches), and 5 fF on each stack node, which joins three devices. The block bench then completes at all five corners and all six crossings.
   * - The reset delay spread from 149 to 222 us over 30 mismatch dies at ss_cold (sigma 9.9%, reset_delay block bench), and the worst corner of the reset row was 253.6 us (ss_cold, 10 us ramp): with the seeds, a three-sigma die reached about 307 us against 300.
     - The mirrors that set the charge current were small and in moderate inversion (gm/Id 17 to 20): XM6 against XM1 about 8% sigma, XM4 against XM7 3.5%, the bandgap's XM10 against XM11 2.4% (ss_cold, from the kit's 7 and 4.5 mV um, its 3 nm width term and 0.5 and 0.4% um current factor).
     - Separate 0.5 by 80 um NMOS units (XM1 five, XM6 one) and 0.5 by 40 um PMOS units (XM4 one, XM7 three) near gm/Id 9.5, and XM10 and XM11 at 4.2 by 16 um, whose W/L keeps the currents of the bandgap's other copies of delay_p within 1%: about 2.2% sigma in all. The capacitor went from 1.35 to 1.05 pF to re-centre the delay. Block bench, 30 seeds at ss_cold: 119 to 131 us, sigma 2.4%. Reset bench, 30 seeds at ss_hot (now the slowest corner) on the 10 us ramp: 188 to 203 us, sigma 1.9% (schematic, bor_core extracted, solver line of that time).
   * - With the reference switched by START, the larger mirror's gates would slew for tens of microseconds before the charge began, and 1 um wide PMOS units still added 14 us at ss_hot (START 30 us after a 10 us ramp).
     - About 160 um2 of gate on bias_p, charged by 10 nA.
     - The 10 nA reference runs at all times and the charge current flows into the discharge switch while START is low (about 39 nA during reset, none once the capacitor is charged); 0.5 um wide units bring the added delay to 3 us.
   * - ngspice stopped at the reset delay's trip in 2 of 10 reset runs (tt and ff_cold, 10 us ramp).
     - The 5 nA trip sink sat behind a START switch, leaving a small node between two devices.
     - The 0.5 by 160 um sink hangs straight on the trip node; both runs finished.
   * - At brown-out entry, BELOW hovered near the gates' switching level for about 20 ns while RSTN switched the comparator's tap, and RESET_N pulsed to VDD about six times for about 1 ns (reset bench, tt, 10 us ramp, in its dip).
     - The tap switch kicks the comparator's output back, and nothing between BELOW and RESET_N filters a nanosecond pulse.
     - 100 fF MIM capacitors on start_int, bor_n and release_n filter it; they also bound the iterates there (see Tools).
   * - A reset run stopped ngspice as a delay restarted on the slow rise through the rising threshold (tt, 10 us ramp, 696 us, clean-clone CI run at reltol 2e-4).
     - The trip's snap carried Newton's iterate to -40 V on done_n, a small node between two inverters.
     - 100 fF on done_n; the run finishes with the same delay (139.6 us at tt).

trim_interface
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With VDDD at 0 V the up-shifter latches floated in an undefined state, and the whole circuit stopped with "timestep too small" as BELOW switched (tt, VDD falling at 0.5 mV/us).
     - Both pull-downs of each latch are driven from VDDD, so without it neither conducts and one side of the latch is held by leakage alone.
     - Each latch is cleared by an NMOS on trim_bar while TRIM is low, and its set side is cut off by a series NMOS on trim_on, so the latch has one defined state with VDDD absent and no VDDD level can fight the clear. The brown-out bench with VDDD absent (logic_supply) detects, resets and releases, and VDDD rising with every CODE and HOLD_L input high moves the threshold by under 1 uV (tt). The trim_interface block bench still gives every output right at ss_cold, with 10 pA from VDD.

bor_core
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The comparator needed over 200 us for a 1 mV decision (tt).
     - The first stage swung down to the tail, and 3 nA of signal current had to slew it back across about 0.5 pF of second-stage gate.
     - A 9 um2 second stage and an NMOS follower that clamps the first stage: 23 us rising, 12 us falling.
   * - The DAC reference mirror moved 1.56% per mV of offset at 3 by 24 um.
     - Weak inversion gives the largest current error per mV.
     - 1.5 by 48 um in moderate inversion: 0.96% per mV, about 1.1% sigma against the 2.2% allowed.
   * - The trimmed falling threshold read 5 to 10 mV low on 0.64 mV/us ramps (tt).
     - The comparator lags a ramp by a few microseconds.
     - The trim bench crosses each expected threshold at 0.2 mV/us, and the whole-circuit dip at 0.4 mV/us.
   * - At ss_cold a supply falling 250 mV in 15 us from 3.2 V, 100 us after power-up, gave BELOW a pulse of up to 30 us about 140 mV above the falling threshold (trim bench, extracted core). Neither 1 pF from the DAC gate line to VDD nor 2 pF on the tap removed it.
     - The DAC reference had not settled yet. Its gate line rises with VDD through the units' gate capacitance (about 12 pF) and only the 38 nA reference sink pulls it back, so 100 us after power-up at ss_cold the units stood at 0.48 V source-gate against 0.72 V settled and the tap lacked the whole DAC current: tap minus VBG reached -61 mV at every code. The same fall 300 us after power-up takes the difference 4 to 11 mV below its settled value at codes 28, 48 and 63 (VBG dips with the tap) and gives no pulse.
     - No circuit change: the fall is not the cause. The trim bench now holds 3.2 V for 230 us and then falls 250 mV in 15 us before each falling window, and counts BELOW's edges on the way (row threshold_fast_fall, every corner). The top bench raises TRIM 230 us after power-up for the same reason, and the datasheet gives the settling time.

bor_core layout
---------------

``layout/bor_core.py`` draws the core with the kit's SG13_dev PCells into ``build/layout/bor_core.gds`` (``make layout``, 2 s). ``make extracted`` runs Magic through ``signoff extract``, and ``layout/lump.py`` trims its netlist for the benches (see the failures below); both configurations simulate that netlist. ``make layout-picture`` draws ``doc/bor_core_layout.png``. The core is 361 by 140 um. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Drawing and matching
   * - Divider
     - 120 rhigh units of 1 by 28 um at a 2 um pitch in one row, with two dummies at each end whose ends and substrate are on VSS. The top section (T, 74 units) and the bottom section with the hysteresis unit (B and H, 46 units) alternate in segments mirrored about the centre: T12 B11 T13 B11 T12 [B H] T12 B11 T13 B11 T12. A linear gradient along the row moves the falling tap not at all; it moves the rising tap only through B's offset from the centre, 0.011 of a slot (the hysteresis unit's half slot over 45 units). The falling tap leaves from the link above the hysteresis unit, the rising tap from the link below it.
   * - NMOS row
     - Comparator bias and second-stage sinks (3 by 24 um, a substrate tie after each), the input pair as four 10 by 5 um halves in A B B A order with a tied-off dummy at each end, the clamp, the output inverter, the tap select, the DAC bit inverters and the 1.5 by 48 um reference mirror.
   * - Channel
     - 38 Metal2 tracks, one per net and a second VDD track. The comparator's first stage runs at the bottom, far from its second stage and from the taps; VBG, tap, rise and fall lie together between bias tracks; the DAC gate line runs between two VDD tracks; switching nets run at the top. NMOS pins rise to their tracks on Metal1 and PMOS pins fall to theirs on Metal3, so the two rows never meet. Every wire is 0.3 um wide: the core carries nanoamps to about 1 uA.
   * - PMOS row
     - The mirror load as four 2.5 by 10 um halves in A B B A order with dummies and well ties placed symmetrically, the second stage, the output inverter, the tap select, the DAC bit inverters and the twelve steering switches.
   * - DAC array
     - 121 units of 2 by 20 um in 11 rows of 11: a ring of 40 dummies, all terminals on VDD, around a 9 by 9 array. Bit 0 sits at the centre; bits 1 to 5 and the reference diode's 16 units are pairs mirrored through the centre, dealt out from the centre outward in proportion to each group's size, so every group has its centroid at the centre and about the same spread (3.4 to 3.7 pitches rms); two inner dummies take opposite corners. Gates are poly ladders per column. Each drain rises to a Metal2 track of its row, which runs to a Metal3 bus at the left. The gate line is poly inside the array and a VDD-flanked track in the channel, away from the switches in the PMOS row.

Sign-off and extraction results, from ``signoff run signoff/bor_core.toml`` (SIGNOFF PASS, 22 s wall and 1.0 CPU-minute on this machine; the core bench takes 8 to 11 CPU-seconds a corner) and from ``signoff sim signoff/spillway.toml BENCH --corner tt``:

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Check or figure
     - Result
     - From
   * - DRC, kit's KLayout deck, one thread
     - 0 errors
     - drawn layout
   * - LVS, Magic and netgen
     - 248 devices and 14 ports match, after parallel units and series resistors merge and shorted dummies drop
     - drawn layout
   * - Area
     - 50,549 um2
     - drawn layout
   * - Wiring capacitance
     - 3,109 fF in the simulated netlist: Magic's 3,657 fF less 566 fF on floating nets (rhigh bodies, buried layer), with 18 fF of couplings under 0.1 fF counted on both of their nets
     - extracted layout
   * - Core falling threshold, VBG 1.2 V through 100 kOhm, mid-scale code (row core_threshold, 2.75 to 3.05 V)
     - tt 2.8836, ss_hot 2.8615, ss_cold 2.7932, ff_cold 2.9228, ff_hot 2.9636 V
     - extracted layout
   * - Same, crossed corners
     - x_ss_cold_hv 2.7929, x_ff_hot_lv 2.9638, x_ss_bcs_cold 2.9231, x_ss_bcs_hot 2.9636, x_ff_wcs_cold 2.7926, x_ff_wcs_hot 2.8613 V; the resistor corner sets the spread, which the trim takes out
     - extracted layout
   * - Planted fault ``divider_taps_swapped``
     - caught by LVS
     - drawn layout
   * - Trimmed falling threshold at -20, 27, 85 C (tt)
     - 2.8812, 2.8922, 2.9063 V at code 29, against 2.8818, 2.8930, 2.9072 V at code 29 on the schematic; 2.4 CPU-minutes either way
     - extracted layout
   * - Hysteresis after trim (tt)
     - 78.3 to 78.4 mV, against 76.5 to 76.8 mV on the schematic
     - extracted layout
   * - Untrimmed error (tt)
     - -1.19%, against -1.15% on the schematic
     - extracted layout
   * - Whole circuit at tt: top bench errors, quiescent current, reset delay (10 us and 1 ms ramps), bandgap settling (10 us ramp)
     - 0 errors; 5.336 uA; 160.7 and 150.8 us with RESET_N at 11 mV; 12.2 us
     - extracted core, other blocks schematic

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - DRC found 44 places more than 20 um from a tie (LU.a, LU.b): the middle rows of the DAC array, the mirror-load halves, the 24 um bias sinks.
     - Ties only at the array's rails and at the ends of each group of devices.
     - Well ties in three row gaps of the array, ties between the load halves placed symmetrically, a substrate tie after each bias sink.
   * - DRC M2.d: a Metal2 area under the minimum.
     - The VDD shield track beside the gate line held only the via of its VDD bus.
     - The shield runs the length of the gate track.
   * - The extracted core's threshold read 6.5 mV above the schematic's (tt, core bench).
     - The schematic drew the DAC's reference diode as one 32 um device, which passes 3.9% less current per um than the 2 um units (narrow-width effect); the layout draws it as 16 units.
     - The schematic now holds 16 separate unit instances, as drawn. The extracted threshold then reads 1.0 mV below the schematic's, the lag of the added wiring.
   * - With the comparator's first-stage track beside the falling tap (14 fF), the extracted threshold read 6 mV lower than with the final track order (tt).
     - The first stage's swing at the decision kicks the 1.2 MOhm tap through that coupling.
     - The first stage runs at the bottom of the channel, five tracks below the tap; the tap's largest coupling to a switching net is now 1.7 fF, to the first stage.
   * - The extracted core bench (then a 900 us ramp) took 2.5 CPU-minutes at tt, 20 times the schematic's, and the trim bench 10.0 against 2.6 CPU-minutes (tt).
     - About 900 couplings under 0.1 fF, where pins cross other nets' tracks, filled ngspice's Sparse matrix: factoring took 21 times as long. KLU was fast but stopped with "timestep too small" at the trim bench's code step.
     - ``layout/lump.py`` moves each coupling under 0.1 fF to VSS on both of its nets, drops the 50 dummies whose terminals share one net, and drops the 126 nets that Magic leaves floating: the rhigh bodies, whose capacitance the kit's rhigh model carries already, and the buried layer under the well ties. The core's threshold moved by 0.01 mV; at tt the trim bench takes 2.4 CPU-minutes as on the schematic, and the top bench 9.8 against 7.8 CPU-minutes.
   * - With the reference diode as 16 unit instances, the reset bench on the schematic core stopped with "timestep too small" at 712 us in the bandgap's npn13G2 (tt, 1 ms ramp). With one 32 um diode it completed (151.5 us, 7.2 CPU-minutes).
     - Not found. The stop is in the bandgap, whose core does not tolerate every time step (see bandgap above).
     - Open for the schematic. The benches simulate the extracted core, where the same run completes (150.8 us, 6.5 CPU-minutes).

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at six crossings of the specification's ranges that the five locked corners do not reach. They are corners of ``benches/blocks/blocks.toml``, and every figure below is from that configuration's runs (schematic transistors, nominal die, except the core bench, which simulates the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 50

   * - Crossing
     - MOS
     - VDD
     - Temperature
     - Passives (rhigh, cap_cmim, HBT)
   * - x_ss_cold_hv
     - ss
     - 3.6 V
     - -20 C
     - wcs
   * - x_ff_hot_lv
     - ff
     - 2.7 V
     - 85 C
     - bcs
   * - x_ss_bcs_cold, x_ss_bcs_hot
     - ss
     - 2.7 V
     - -20 C, 85 C
     - bcs
   * - x_ff_wcs_cold, x_ff_wcs_hot
     - ff
     - 3.6 V
     - -20 C, 85 C
     - wcs

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Block
     - Bench
     - Result at the six crossings
   * - bandgap
     - startup (10 us and 100 ms ramps), startup_dip (dips to 0.5, 1.0 and 1.5 V, 10 us return), bandgap_loop
     - Works at all six with the start-up of this revision (rerun after its rework). Settling after a 10 us ramp 11.3 to 15.2 us (limit 20), 0 after 100 ms, after a dip 0 to 13.3 us; VBG error while READY is high 0.09 to 0.74% (limit 1%); loop peak gain -8.7 to -10.1 dB. Rerun on ca32c68 with READY's weak driver: startup at 10 us and 1 ms ramps (settling 11.3 to 15.2 us after 10 us, 0 after 1 ms), startup_dip at its own dip to 0.1 V with a 10 ms return (settling 0), VBG error while READY is high 0.10 to 0.71%, loop peak gain -8.7 to -10.1 dB; the 100 ms ramps and the dips with a 10 us return were not rerun.
   * - bor_core
     - core (extracted)
     - Works at all six. Falling threshold at mid-scale and a fixed 1.2 V reference 2.7926 to 2.9638 V; the resistor corner sets the spread, which the trim takes out.
   * - switch_sense
     - sense, sense_loop; switch_sense block bench
     - Works at all six; rerun with this revision's kick source. Phase margin 64.6 to 76.2 degrees. At x_ff_wcs_cold and x_ff_wcs_hot the gate slews for about 90 to 110 us, longer than the CI bench waits before its 60 mA step, so the bench reads low at 60 mA there (-97.9 and -19.6%; the previous kick source gave -98.7 and -20.7%); with the load stepped 100 us later the ratio is within 0.6% (see Sense at the crossed corners). x_ss_cold_hv reads +1.3%. The first drop detector held the cascode for over 100 us at x_ff_wcs_cold and x_ff_wcs_hot; its kick is now stopped by a copy sink. The block bench stopped ngspice with "timestep too small" at EN's 5 ns fall at 400 us at x_ff_wcs_cold and x_ff_wcs_hot, and at tt, ff_cold and ff_hot; the cause was the fast discharge of the bias lines (see switch_sense). After the mend the block bench completes at ff_hot (blocks configuration, schematic). Rerun at the six crossings on ca32c68 (with the kick filters): it completes at all six; 60 mA error 0.03 to 0.27%, 15 mA after the 60 mA step -0.57 to +0.05%, gate slew 38 to 57 us; the first 15 mA reading, taken before the sense loop has closed, reads -100% at x_ff_wcs_cold and x_ff_wcs_hot (the start-up fault of Sense at the crossed corners) and -1.42 to -0.42% at the other four. The locked corners of the block bench were not rerun.

   * - reset_delay
     - reset_delay block bench
     - Works at all six. Delay 73.4 to 259.4 us (x_ss_bcs_hot to x_ff_wcs_cold), clearing in 5.9 to 11.1 ns. At x_ff_wcs_cold and x_ss_cold_hv the delay is still running in the bench's idle window (250 to 300 us), so its idle current reads 0.5 to 0.8 uA there.
   * - por_logic
     - por_logic block bench
     - Works at all six after the trigger fix (see reset_delay and por_logic). RESET_N at most 16.2 mV while sinking 10 uA; the low-voltage detector rises at 1.77 to 2.55 V on the 1 ms ramp and falls at 1.5 to 2.41 V; 0.10 to 0.16 uA.
   * - trim_interface
     - trim_interface block bench
     - Works at all six: every output right in all 37 cases, static current at most 1.6 nA from VDD and 27 nA from VDDD (x_ff_wcs_hot, x_ff_hot_lv).

The reset delay comes closest to its limit: 259 us at x_ff_wcs_cold against 300 us. The whole-circuit reset row is not run at the crossings.

Model
-----

The Python model (``model/``) predicts the trimmed falling threshold of a die from the equation

.. math::

   V_{fall}(code, T) = \frac{V_{BG}(T) + V_{os}(T) - \sum_k b_k(code)\, w_k\, I_{LSB}(T)\, R_{par}(T)}{k_F}

where b_k is bit k of the DAC code, w_k its weight in LSBs, I_LSB the mean unit current and R_par the resistance that the DAC current sees at the falling tap. The rising threshold is the same form at the rising tap (k_R, and the DAC's share there). The ``model`` bench (``benches/model.py``) fits every parameter at each corner from block runs of that corner, in the same netlists as the sign-off benches (bandgap and switch_sense schematic, bor_core extracted):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - VBG, IB_DAC, IB_CMP at -20, 27, 85 C
     - bandgap at its working point, from a nodeset taken at the end of an 80 us power-up and checked against it
   * - Sensitivity of VBG and IB_DAC to each device group
     - one DC sweep of switched B-sources on the bandgap, one group per point (ngspice's ``.sens`` stops on the kit's compiled devices)
   * - k_F, k_R, R_par, each bit's current
     - extracted core driven by that VBG and those bias currents, a 40 us transient stepping the code from 0 to full scale
   * - Comparator offset at each temperature
     - DC sweep of VDD through the trip at code 0
   * - Switch on-resistance, systematic sense error at 15 and 60 mA, ISENSE sensitivity to each MOS group
     - switch_sense with its bandgap; a load sweep gives the drop detector's release
   * - Threshold noise
     - ``.noise`` of the bandgap and of the core at its trip point, referred to VDD and integrated from 100 Hz through the comparator's own response. This is an estimate from ``.noise``, because ngspice has no periodic noise. The bench checks that the rhigh resistors make noise (the bandgap's R1 gives up to 49% of VBG's noise density).

Mismatch is drawn from the kit's own coefficients (its mismatch library: hv NMOS 7 mV um and 0.5% um, hv PMOS 4.5 mV um and 0.4% um, 3 nm per instance in width and length, rhigh 5% um, npn13G2 10% of area per instance), each draw turned into an equivalent voltage on its device and moved to the threshold by the slopes above. Every draw is shared by the three temperatures of a die. The bench draws 10,000 dies with a fixed seed, trims each at 27 C as the trim logic does (VDD forced to 2.90 V less half an LSB, MSB first, each decision the majority of three comparisons with the estimated noise), and prints the spare codes (``spare_lsb``), the share of dies within 2% at -20, 27 and 85 C (``yield_pct``), the noise, and the sense error at 15 and 60 mA with its three sigma. It then simulates the nominal die in transistors at the code that the model's search gives it, with the trim bench's 0.2 mV/us ramps at -20, 27 and 85 C, and prints the largest difference (``error_mv``). It writes its curves to ``model.json`` in its run folder for the datasheet.

Untrimmed spread at tt, mid-scale code: the model gives a mean of -0.87% and a three sigma of 2.21% (-3.08% to +1.34%) over 10,000 dies; the 30-seed transistor run of the untrimmed_mismatch row in the clean-clone CI run of 2b2e072 gave -3.40% to +1.31% (mean -1.05%, three sigma 2.35%). The three-sigma values agree within the sampling error of a 30-die standard deviation (about 13%). The means differ by 0.17%, about the comparator's lag on that row's 0.6 mV/us ramp. The largest contributors are the ten 1x HBT units (13.6 mV sigma at VDD), then XM4, XM5 and XM2 of the bandgap.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``.sens`` stopped with "node allocation in DEVsetup() during sensitivity analysis" (bandgap, tt).
     - ngspice's sensitivity analysis does not serve the kit's compiled devices.
     - Sensitivities come from one DC sweep of switched B-sources, one device group per point.
   * - The DC operating point of bandgap and core together landed at VBG 1.474 V after about 18 s of gmin stepping (tt).
     - A self-biased core has more than one DC solution, and gmin stepping found a wrong one.
     - The blocks run separately, and the bandgap's operating point starts from a nodeset taken at the end of a power-up transient.
   * - DC runs of the extracted core met singular matrices at the rhigh units' inner nodes; switching every bit at once failed at -20 C (tt), half-bit steps took up to 330 CPU-seconds.
     - Newton from a far starting point on a string of 120 nodes fed by nanoamps.
     - The code step is a 40 us transient from the code-0 operating point, and the trip sweep runs at code 0.
   * - No noise contribution per device.
     - ngspice gives them only with ``pts_per_summary`` and a save list hides them.
     - The ``.noise`` runs come first, before any save, with one point per summary.
   * - The model sits above the transistors by 4.5 to 6.5 mV at every corner.
     - The model is static, as the trim search is, while the transistor check ramps at 0.2 mV/us and the comparator (4 to 6 kHz) lags the ramp by a few millivolts. For the same reason the model's hysteresis is 69.1 mV (static) against 78.3 mV from the trim bench's two ramps.
     - None needed: within the 10 mV of the model_agreement row at every corner.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole-circuit bench took 3.7 minutes for the first 100 us.
     - A 1 MHz analog clock with 5 ns edges forced about 100 time points per microsecond, each costing 20 ms with the 116 switch instances.
     - The clock reaches only the logic model, so it is a digital oscillator that adds no analog time points: 2.4 ms in about 3 minutes.
   * - The fast-corner whole-circuit runs and 9 of 30 mismatch threshold runs stopped with "timestep too small" at the bandgap's 1x transistor.
     - Digital steps of 1 ns from the bench's bridges, met with a 1 us time step on nanoamp nodes, and the default charge tolerance of 1e-14 C, which is coarse against femtofarad nodes charged with nanoamps.
     - The bridges ramp in 20 ns and every run uses chgtol=1e-16. A mismatch sample that failed at -20 C then completed, and so did ff_cold and ff_hot.
   * - The Icarus reset test reported unknown outputs while every output bit printed as 0 or 1.
     - ``$isunknown`` on a concatenation misbehaved in Icarus 13.
     - The test checks the XOR reduction of the outputs against x with ``===``.
   * - The reset bench stopped with "timestep too small" at the power-down between its two ramps (tt and ff_cold).
     - VDD fell 3.15 V in 20 us, and the 10 uA load on RESET_N was a clipped source whose slope jumps at its corners.
     - VDD falls over 100 us and the load fades in and out through a tanh.
   * - 7 of 30 mismatch dies gave no untrimmed threshold.
     - Their untrimmed threshold lay below the end of the ramp at 2.75 V.
     - The untrimmed ramp runs from 3.5 to 2.55 V, at 27 C only, where its figure is taken.
   * - ``if $tap = fall`` in a control section took the else branch.
     - ngspice compares such strings unreliably.
     - The loop uses a numeric variable.
   * - ``{vdd}`` inside a control section was taken as the vector of node vdd.
     - Parameters are not expanded in control lines.
     - Control lines use measured vectors only.
   * - A clean clone's CI took 51 minutes on 8 cores and 325 CPU-minutes (trim 96, whole circuit about 60, sense 64, reset 34).
     - Every run solved to reltol 1e-4, each mismatch die of the trim bench crossed its rising threshold too, and the reset bench spent 500 us before its ramp and 600 us after it.
     - reltol 1e-3 wherever runs finish at it (the bandgap rework made that possible for most benches); a mismatch die crosses its falling thresholds only, since no row takes its hysteresis; the reset bench starts its ramp at 400 us and ends 400 us after it. The CI run of this revision is in the README.
   * - Clean-clone CI runs of c4a73c6 and ff86572 took 27 and 24 minutes on 8 cores and 180 and 157 CPU-minutes, over the 150 that CI aims at.
     - The reset deck integrated by backward Euler at the default error tolerance (38 CPU-minutes for its ten runs, each 2.5 to 6.5 minutes, most of it before the measured ramp), and the whole circuit printed every 1 us.
     - The reset deck keeps backward Euler at 20 times the default error tolerance (21 CPU-minutes, reset delay within 2.4 us), and the whole circuit prints every 2 us. Clean clones' CI runs of f652a0f and 309a530 took 17 and 18 minutes and 109 and 113 CPU-minutes (README). Superseded since: every deck runs at the configuration's one option set (see Tools).
   * - The trim ramps crossed each trimmed threshold in a 100 mV falling and a 110 mV rising window at 0.2 mV/us, most of each ramp's time.
     - The windows were set before the search was in the bench.
     - The search leaves the threshold within half an LSB of the target at 27 C, so each window spans 35 mV either side of the target (70 mV falling from 2.935 V, 90 mV rising from 2.935 V), wider than any drift with temperature and mismatch in the CI run of 2b2e072 (26 mV); a threshold outside its window fails the bench. A nominal die's three ramps took 10 to 13 CPU-seconds each at reltol 1e-3 (tt).
   * - The reset bench read the rising threshold 80 to 230 us after power-up on a 2 mV/us ramp, before the DAC reference settled at the slow corners (2.988 V at ss_cold, about 2.94 V settled), so the 1 ms ramp's delay read up to 14 us short; and each corner's two runs simulated the same 400 us (slow rise and power-down) before their ramps.
     - The deck measured the threshold first and in a hurry.
     - The deck ramps 0 to 3.3 V in tramp, holds 320 us, dips to 2.7 V so that RESET_N asserts and the rising tap is in force, and crosses 2.84 to 3.08 V at 0.5 mV/us with the reference settled; the delay is timed from the first ramp's crossing of that threshold. Old against new reading (mV): tt 9.4, ss_hot 11.3, ss_cold 45.9, ff_cold 6.8, ff_hot 6.4, of which about 7.6 mV at tt is the comparator's lag on the old 2 mV/us ramp (reset bench, schematic, bor_core extracted, backward Euler of that time).
   * - The review's clean-clone CI run of 2b2e072 took 254 CPU-minutes on its machine, more than twice the README's figure; on this machine the same clone took 143 CPU-minutes (43 minutes on 8 cores, beside other simulations), and two thirds of that, 96, was the aim.
     - The trim and reset benches spent most of their time outside the windows that they measure, and four decks solved tighter than the configuration.
     - The trim ramps cross a 70 mV window and the reset bench runs one ramp. The fall-back solver option (reltol 5e-4 for every deck) and the added rows (30 reset dies, the power_up bench, the model and its fault) took the savings back: the clean-clone runs of 5c9a4e8, 7808602 and ca32c68 took 140, 152 and 156 CPU-minutes and 20, 22 and 22 minutes on 8 cores, the run of f16a405 at reltol 2e-4 took 227 (README, CI time). Wall time per bench, summed over its runs, in the run of 5c9a4e8 (minutes): trim 31 (35 runs), top 29 (5), reset 26 (40), sense 20 (131), sense_idle 5, power_up 4, model 3, logic_supply 3, the rest under 3 each. The aim is not met.
   * - The clean-clone CI runs of ca32c68 to 446508c took 156 to 176 CPU-minutes against the aim of 96, two thirds of 2b2e072's 143 in its first run.
     - ngspice spends about three quarters of a whole-macro run evaluating the device models (power_up at tt: 59 of 78 s in loading the matrix, 14 s in factoring and solving it, by ngspice's rusage), once per instance and Newton iteration. The switch array was written as 100 identical instances on the same four nets, and the extracted DAC as 79 units, so a whole-macro deck evaluated the kit's MOS model about 160 times more per Newton iteration than the circuit needs.
     - The switch array is ten instances of m=10 (switch_sense) and the extracted core's identical parallel units are merged into one instance each (layout/lump.py: DAC 79 units to 7, the comparator's bias sinks 4 to 2); the model counts an instance with m=N as N units (the first CI run with the merge, 1964a1f, failed the model bench: it sorted the DAC's bits by the number of instances on each drain and found one each, so its three rows and its fault failed; the model now reads m, and splits one unit out of such an instance for its perturbation). The kit scales an instance's threshold and mobility mismatch with the square root of m, so the spreads keep their size; only the 3 nm length and width spread is drawn per instance, which moves the switch array's current by 0.21% sigma instead of 0.07%. A sense deck at tt took 6.0 instead of 11.3 CPU-seconds with the same ISENSE error within 0.0001 percentage points, and the model's agreement at tt read 5.8453 against 5.8452 mV. The clean-clone CI run of 2c9e655 took 119.9 CPU-minutes and 17 minutes 28 seconds, and a run of 446508c right after it 155.3 and 21 minutes 40 seconds. A run of 2b2e072 right after cc980d8 (2c9e655 with documents), with nothing beside either, took 115.7 CPU-minutes against 118.3: the first run of 2b2e072 (143.4) had simulations beside it, so the aim, two thirds of 2b2e072, is about 77 CPU-minutes and is not met. Not kept: ngspice's KLU solver (factoring and solving fell from 14 to 8 s of 78 in the power_up deck, while the loading, three quarters of the time, stays, and any change of the solver moves the stops), and the tester's clock stopped outside the trim window (the whole-circuit deck kept its 10,900 time points: the clock adds none).

Tools
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Runs stopped with "timestep too small" at every step size down to 2.5e-18 s, the trouble reported at the bandgap's HBT units or at node vdd: about half of the reset runs at reltol 1e-3 with gear integration, 2 of 30 trim dies with their ramps at 1e-3, one sense run in 120 (see bandgap and switch_sense).
     - At an edge inside a 1 to 2 us step, Newton's iterate flew to kilovolts on small nodes driven from one side, whose driver sat in saturation with almost no output conductance: por_logic's NOR stack nodes (up to 1.8 MV in a tt reset run), the bandgap's READY inverter node (-10 kV in a trim ramp), the drop detector's kick node. The kit's compiled PSP model has no voltage limiting and returned NaN there: a floating-point trap stopped ngspice inside psp103.osdi at the log of a negative number, and ngspice's debug output printed "non-convergence, node vdd is nan". ngspice starts each shorter retry from the failed iterate, so every retry held the NaN. The HBT instance that the message names was not where the NaN arose, so the HBT units and the current tolerance were wrong leads.
     - Where one node was the cause, it is mended in the circuit (the drop detector's kick source, see switch_sense). At the time each supervisor deck kept a solver line of its own (reltol 1e-4, or backward Euler for the reset deck); those lines are gone, see the next rows.
   * - The whole macro stopped ngspice on a plain 20 us power-up at the configuration's options (reltol 1e-3) in 13 of 15 decks (tt, ff_cold, ff_hot, each at five print steps giving a maximum step of 1 to 3 us; trim pins idle, RESET_N sinking 10 uA, EN low).
     - Traced by logging every evaluation of the kit's compiled MOS model from a preloaded library (a diagnostic outside the project): a logic edge lands inside a 1.4 to 3 us step and the first Newton iterate flies out on small nodes driven from one side, growing each iteration (12, 11, 4, 21, -88, 167, -742, -1399 V) until the model returns NaN. Origins seen: por_logic's NOR stack nodes (start_1 and bor_1 at 57 and 59 V as READY rose), its gate outputs start_int and bor_n (38 V), its low-voltage detector's snap, the bandgap's READY buffer (READY 9.8 V, ready_n -13.6 V) and, once, the comparator's second stage in the drawn core at a 3 us step. The npn13G2 units named in the messages were never the origin.
     - Three recorded attempts, each on the same 15 decks at 1e-3 (schematic, bor_core extracted): (1) por_logic's stacks reordered so that READY's device sits next to the output, with a 0.5 by 4 um PMOS keeper from divider_top on every stack node (no current once released): 5 of 15 stopped; (2) weak feedback (0.5 by 20 um) from READY to ready_n, hysteresis on the bandgap's READY buffer: 10 of 15, and 3 or 4 of 15 with (1); (3) 100 fF filters on start_int, bor_n and release_n with (1) and (2): 1 of 15. A filter on ready_n or a slower READY driver with a filter on READY left 1 to 3 of 15; itl4=5 left 3. The mends stay, and the fall-back is one option set for every deck. On the attempt-3 circuit, reltol 2e-4 stopped none of the 15 (662 CPU-seconds against 370 at 1e-3), 5e-4 stopped 2 and 3e-4 stopped 3. A clean-clone CI run at 2e-4 (f16a405) then stopped three runs at edges elsewhere (the reset delay's done_n as a delay restarted, the drop detector's copy-sink node as its kick ended, a DC sweep of the model bench at the detector's trip), each mended since: 100 fF filters on done_n and on the copy-sink node, and the sweep taken downward. That run took 227 CPU-minutes, too much for a 2-core machine inside CI's 120 minutes. With every mend in place, the 15 decks stopped 2 at 1e-3 (349 CPU-seconds), none at 5e-4 (518) and none at 2e-4 (710, before the last two filters), so every deck runs at reltol 5e-4. The node is not mended everywhere, so it stands in the pending list with its best figure.
   * - At reltol 5e-4, 5 of the clean-clone CI run's runs still stopped (696c5bc): reset at tt (10 us ramp, 38 us) and ff_cold (1 ms ramp, 1337 us), logic_supply at tt (16.9 us) and ff_cold (1012 us), power_up at ff_cold (33 us).
     - The same runaway. Traced in the two reset runs: as READY rose, por_logic's bor_n and start_int reached 24 V in the first iterate despite their 100 fF filters; as BELOW rose in the dip, the output of trim_interface's BELOW down-shifter (supplied from VDDD) reached -29 V. The logic_supply and power_up runs were not traced.
     - Not mended at the time: each mend so far moved the stops rather than ending them, and each node mended was followed by another logic edge. See the next row.
   * - The five stopped runs of the CI run of 7808602, and 11 of 60 runs of a wider population at reltol 5e-4: the reset, logic_supply and power_up decks of the CI run at every corner, each at its own print step and at 1.3 and 3 us (the print step sets ngspice's largest step), on the circuit of f60850a.
     - Traced with the preloaded logger: the power_up ff_cold run (this time) and both reset runs (before). At READY's edge in the power-up, the bandgap's READY buffer flipped inside a 0.12 us step and its minimum-size driver carried the first iterate to 100 V on READY and -15 V on its ready_n (power_up ff_cold), and por_logic's start_int and bor_n followed (reset tt). At BELOW's edge in the reset bench's dip, trim_interface's down-shifter output reached -29 V (reset ff_cold). The two logic_supply runs were not traced; the tt one stopped at 16.9 us, in the power-up. Of the population's 11 stops, 5 were in the first 45 us, at the power-up, and 6 in the dips or on the slow rise, as VDD crossed a threshold; one of the latter, traced on the circuit with the READY mend below (logic_supply tt, 436.8 us, a 2 us step at VDD falling 1 mV/us), shows the comparator tripping inside the step and BELOW's 0.5 by 0.45 um pull-downs in por_logic taking start_int, bor_n and their stack nodes to -17 V; a reset run at ff_cold (346 us, 1.3 us print step) shows the same.
     - Kept: READY driven by a 0.5 by 4 um PMOS into 0.4 pF with 100 fF on ready_n (bandgap). On the same 60 runs 9 stopped, none in the power-up; every stop left comes in a dip or on the slow rise as VDD crosses a threshold (schematic, bor_core extracted, circuit of cb89ced). In the clean-clone CI run of ca32c68 (with the kick mend of switch_sense) the power_up row is met at every corner and 3 runs stop: reset at ff_cold with the 10 us ramp and logic_supply at tt and ff_hot, the runs that the population predicted. Tried on the 20 runs at the CI print steps and not kept, each on top of the READY mend: 1 pF on BELOW, 2 of the five runs that had stopped in the CI run of 7808602 stopped, and as many with the down-shifter's devices made long and 100 fF on its output as well; the kit's clamp diodes (dantenna and dpantenna, 2 by 2 um) on 24 logic nodes made each run about ten times slower, and one of the first two runs to finish stopped, the comparator's second stage in the drawn core running to 7.5 V instead (at reltol 1e-3, three of three); every por_logic gate made long-channel, 3 of 20 at about 1.5 times the CPU time, the NOR stack nodes running to -500 V; only BELOW's pull-downs made 0.5 by 8 um, 3 of 20. Options tried: backward Euler at reltol 1e-3 ran more than five times as long as the configuration's options and was stopped; reltol 1e-3 with a 0.5 us largest step stopped 4 of the first 14 and cost more. The comparator's trip inside a long step is the origin left where traced; it lies in the drawn core (the second stage's PMOS pull-up onto a few femtofarads), and a bounded second stage there is the next step. The rows that lose a run stand in the pending list.
   * - On the circuit of ca32c68, 10 of 54 runs of the same population stopped at reltol 5e-4 (3 of the 14 run at the CI print steps, 7 of 40 at 1.3 and 3 us), and 8 of the first 22 at reltol 1e-3.
     - Traced with the preloaded logger: the reset run at ff_cold with the 10 us ramp, at 578.7 us, as VDD crossed the rising threshold: the drawn comparator's second stage reached 6.4 V in the first iterate, then por_logic's start_int and bor_n 106 V. After each attempt below the runaway began at the next small node that switched inside a long step (traced each time): the slow BELOW stage's own inner nodes, por_logic's ready_n in the power-up, the reset delay's Schmitt trigger, the bandgap's start-up path. The kit's MOS model is PSP 103.6.0, with no voltage limiting. A one-device check of both hv devices at up to 300 V on a terminal and 18 V of forward body bias returned finite currents, so the NaN comes from iterates beyond that, as logged before (kilovolts).
     - Tried and not kept, each on the 60 runs unless said (schematic blocks, bor_core extracted): (1) BELOW slowed for por_logic's gates by two current-starved inverters of about 50 nA into 100 fF each: 10 of the first 44 to finish stopped; (2) npn13G2 junctions from ten por_logic nodes to VSS and to VDD: 4 of the 5 runs tried still stopped, one of them now in the power-up, the clamped nodes reaching 42 V, because every device is evaluated at the same iterate; (3) the bounded second stage named before: XM5's source through a 400 nA PMOS limiter biased from the mirror node, and 0.4 pF on the second stage's output. With the schematic core, 6 of 60 runs stopped against 20 of 60 without it; with the extracted core (the limiter and the capacitor written into the extracted netlist, not drawn), 7 of 60 against 10 of 54, the stops then starting in the reset delay and the bandgap. A drawn 0.4 pF capacitor for a change of that size, within what any circuit change moves, was not kept. The netlists of 2c9e655 (the switch array as ten instances of m=10, the extracted core's parallel units merged, see Benches) stop 7 of the 60; its CI run lost the reset runs at ff_cold (at the reset delay's trigger on the slow rise, and at READY's edge on the 1 ms ramp) and the logic_supply run at ff_cold (the comparator's trip, then por_logic's bor_n), each traced in a rerun.
   * - Every deck ran at its own solver options: reltol 1e-4 in the trim ramps, iq and logic_supply, backward Euler in the reset deck.
     - Each line only dodged the stops above.
     - The lines are gone; every deck and command bench runs at the configuration's one set, method=gear reltol=5e-4 chgtol=1e-16 abstol=1e-15, which an integrator's deck of the macro needs too (datasheet, integration notes).
   * - signoff refused switch_sense: "no .subckt Rparasitic".
     - signoff takes the kit's cparasitic as a wire load but has no Rparasitic subcircuit.
     - The bus metal is a plain resistor with Rparasitic's temperature coefficient of 3.53e-3 per K. The item stays in the pending list as a tool row.
   * - A block bench run failed on a node named ``mirror_*``.
     - The block runner took any line holding "rror" for an error.
     - It matches the whole word "error".
