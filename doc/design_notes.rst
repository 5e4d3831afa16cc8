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
     - 1.35 pF charged by about 28 nA into a PMOS trip detector with a 6 nA footed sink, tripping about 0.36 V below VDD, because a Schmitt trigger on a slow ramp draws microamps through most of the delay.
   * - por_logic
     - READY, the low-voltage POR and BELOW start the delay
     - HOLD also holds the delay discharged and RESET_N low, so reset stays asserted through the trim search.
   * - switch_sense
     - Input pair near 2500 um2 per device; drop detector
     - 5000 um2 per device, because the kit's coefficient applies to each device of the pair. The drop detector is not built yet.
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
     - A 2 um long sense cascode brought it to 116 to 230 nA. The drop detector, not built yet, is the full fix.
   * - IB had no path while EN was low.
     - The first cut cut the bias branch off.
     - IB is diverted to VSS while EN is low.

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
     - Newton's absolute current tolerance (abstol, 1 pA by default) is close to the HBT base currents (about 90 pA per 1x unit) and to the subthreshold currents at the start-up and READY nodes. A point was accepted whose currents did not balance there, and the next step then failed at every size, so any fast edge elsewhere (a comparator decision, a ramp corner, the READY edge) could end a run. Changes of the circuit or of other options only moved the failure: on a set of 15 bandgap start-up runs (five corners, 10, 30 and 100 ms ramps) with a start-up variant that failed 9 of them, rshunt=1e12 left 6 failing, maxord=1 left 1 and abstol=1e-14 none, and itl4=50 did not help the one case tried.
     - The sign-off configuration's [spice] options add abstol=1e-15, for every bench. ``make fuse-sweep`` then completed all 64 codes at tt and at ss_cold, and every bandgap bench completed at every corner and crossed corner. abstol=1e-14 still stopped fuse code 40 at its crossing with a 5 us print step. The sweep's results are below.

Bandgap loop
~~~~~~~~~~~~

The core has one feedback loop. A rise of gate_p lowers the current of the 4x PMOS (XM3), gate_n follows it down through the XM1 diodes, XM2 passes less current, and the XM4 diode lets gate_p rise further. The loop is positive, and at the wanted operating point its gain is gm3 (1/gm1 + r_a) gm2,eff / gm4, about 0.37 by hand (r_a is the diode_a node, gm2,eff is XM2 degenerated by R1, QB and R2B). At the zero state the same loop has a gain above one, which is why the core needs its start-up.

The bandgap_loop bench breaks the loop at the drain of XM2. The subcircuit holds a zero-volt source (VLOOP) in series there and an idle current source (ILOOP) into the drain, a plain wire in the layout. XM2's drain is a current-source output into the low impedance of the XM4 diode, so the break barely changes the loading, and Tian's double injection accounts for what remains: one AC run drives the series source, the other the current source, and the return ratio is formed from both. The bench takes the operating point after a start-up transient, keeps the next-stage loads (the diode of each bias input, the comparator's input device on VBG) and the wire loads, and prints the return ratio with negative feedback at 0 deg.

The return ratio stays below unity at every frequency: -9.4 dB at DC at tt, -8.7 to -10.1 dB at every corner and crossed corner, falling from there. There is therefore no unity-gain crossover. The bench then prints pm_deg = 180 and crossover_hz = 0, and loop_peak_db as the margin that counts: the loop would need about 9 dB more gain to reach the critical point. A loop with a positive DC gain of one or more would print pm_deg = 0.

The bandgap_step bench steps VDD by 0.3 V in 1 us (down from 3.3 and 3.6 V, up from 2.7 V, so that VDD stays in range) and back. VBG moves by 13 to 18 mV and is back within 1 mV after 13 to 23 us at every corner, with one sign change of its error at most and no ringing (step_reversals).

Fuse sweep
~~~~~~~~~~

``make fuse-sweep`` runs the supervisor without the load switch (IB_SNS ends in the switch's input devices with EN low) once per fuse code with TRIM low, ramps VDD to 3.35 V in 20 us, holds it until RESET_N is released, falls at 10 mV/us to 80 mV above the expected threshold and then at 1 mV/us, and takes VDD at BOR's rising edge. It writes doc/fuse_sweep.txt.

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
     - 7.665 mV
     - 7.65 to 7.68 mV, monotonic
     - 0.19 mV at most
   * - ss_cold
     - 64 of 64
     - 8.117 mV
     - 8.09 to 8.14 mV, monotonic
     - 0.23 mV at most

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
   * - por_logic runs stop with "timestep too small" at ff_cold and ff_hot in its block bench.
     - Not found. The stops come near the low-voltage detector's trip.
     - Open; see the pending list.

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

Tools
-----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - signoff refused switch_sense: "no .subckt Rparasitic".
     - signoff takes the kit's cparasitic as a wire load but has no Rparasitic subcircuit.
     - The bus metal is a plain resistor with Rparasitic's temperature coefficient of 3.53e-3 per K. The item stays in the pending list as a tool row.
   * - A block bench run failed on a node named ``mirror_*``.
     - The block runner took any line holding "rror" for an error.
     - It matches the whole word "error".
