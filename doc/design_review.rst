Design review
=============

The plan was reviewed before any circuit was designed, and a second set of cases was read against it later. Each row gives the failing case, its severity, the fix (or the reason for none) and the run that covers it. Runs named here are benches of ``signoff/spillway.toml`` or block benches under ``benches/blocks``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VDD stops at 2.93 V between the thresholds at ss_cold while VBG is still settling. With the tap chosen by BELOW, the comparator moves to the falling tap and reset is released below the rising threshold.
     - blocking
     - The tap follows the reset state, not BELOW. bor_core selects the rising tap while RSTN and HOLD are low, so the delay runs against the rising threshold and any fall of START discharges it.
     - top bench, checkpoint ``reset_low_in_pause`` (400 us at 2.92 V); reset bench ``delay_us``
   * - 2
     - Sense ratio at ff_cold with mismatch: too small a drop and one switch instance against one replica instance give 10 to 12% against 10%.
     - blocking
     - Switch of about 19 mm; switch and replica from separate unit instances of identical fingers, replica of 16; amplifier input pair near 2500 um2 per device.
     - sense bench, rows ``sense_ratio``, ``sense_ratio_mismatch``, ``switch_drop``
   * - 3
     - tt, no load: an offset toward conduction passes about 4 uA per 0.1 mV into ISENSE and breaks the 12 uA row.
     - major
     - Mirror balanced at the cascode gate level, residual offset toward cut-off, and a drop detector that holds the cascode off below about 1.6 mV of drop (row 12).
     - iq bench (prints ``isense_ua``), row ``quiescent``; sense_idle bench, row ``sense_idle``
   * - 4
     - The search ran on the fuse encoding while the DAC saw the MSB inverted, so it searched half the range.
     - minor
     - The search register holds the DAC code; CODE is that register with its MSB inverted, and trim_interface inverts the MSB after the FUSE/CODE mux.
     - logic bench (85 dies across and beyond the range, comparator taking CODE through the MSB inversion) and its planted fault ``search_in_fuse_encoding``; top bench checkpoints ``code_inside_range`` and ``fused_threshold``
   * - 5
     - The LSB is I_LSB times the resistance above the injection node, so 1.5 nA gave only 4.5 mV and too small a range.
     - minor
     - I_LSB of about 2.4 nA from IB_DAC, which is VBG over an rhigh resistance, injected at the falling tap.
     - trim bench ``untrim_err_pct``; row ``trim_coverage`` waits for the model
   * - 6
     - A settle time counted from the end of a 1 ms ramp can be negative, and so can a signed model error.
     - minor
     - The start-up bench prints 0 when VBG is already within 1% at the end of the ramp. The model is to print its error's magnitude; it is not built yet.
     - startup bench (row ``bandgap_startup``, both ramps, every corner) and its tests; the model stands in the pending list
   * - 7
     - The drawn core's configuration of kind analog has no locked limits file.
     - not a fault
     - None needed: it copies the corner tables of the specification, and its one row is the project's own.
     - ``signoff run signoff/bor_core.toml`` (lock check passes with that note)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - During the trim search at 2.896 V the comparator on the held falling tap reports "above" for several steps, the delay expires and RESET_N rises below the rising threshold.
     - major
     - por_logic takes NOT HOLD into START, so the delay capacitor stays discharged and RESET_N low while the TRIM-gated HOLD is active.
     - top bench checkpoint ``reset_low_in_search``
   * - 9
     - A bandgap stuck in a wrong stable state is already within 1% of its own final value, so the start-up bench would print 0 and pass.
     - major
     - The start-up bench requires the final VBG within 5% of its designed 1.20 V and READY high before it prints a settle time, and fails the run otherwise.
     - startup bench; its tests feed it a core stuck at 0.5 V and one without READY, and both must fail
   * - 10
     - No bench covered the shipped state (TRIM low, fuses burnt), so an MSB inverter on the CODE path only, or swapped FUSE bits, would escape.
     - major
     - The MSB inverter sits after the mux. The top bench latches CODE into the FUSE inputs when DONE rises, lowers TRIM and measures the falling threshold in the dip against 2.90 V within 15 mV. The trim_interface block bench drives each FUSE bit alone to its DAC input.
     - top bench checkpoint ``fused_threshold``; trim_interface block bench
   * - 11
     - The sense bench fed the amplifier from an ideal 200 nA source, so the sense rows at the corners and under mismatch never saw IB_SNS move with process, temperature and the bandgap's own mismatch.
     - major
     - The sense, sense_idle and sense_loop benches take IB_SNS from a bandgap instance, with its other outputs loaded by copies of their next-stage diodes.
     - sense bench, rows ``sense_ratio``, ``sense_ratio_mismatch`` (30 seeds at tt and ff_cold), ``switch_drop``
   * - 12
     - No drop detector: at tt with no load, every die whose amplifier offset points toward conduction passes about 4 uA per 0.1 mV from VDD into ISENSE, up to 25 uA at three sigma, and breaks the 12 uA row.
     - major
     - A common-gate PMOS comparator holds the sense cascode's gate at VDD while the switch drops less than 40 nA times an rhigh resistor (about 1.6 mV), with about 0.14 mV of threshold sigma, so its lowest three-sigma threshold stays above the amplifier's 0.66 mV. It draws about 120 nA.
     - sense_idle bench, row ``sense_idle`` (30 seeds at tt, every die); iq bench, row ``quiescent``; drop_detector block bench for the threshold
   * - 13
     - With VDDD at 0 V and VDD lowered through the falling threshold at 0.5 mV/us (tt), the whole circuit stopped as BELOW switched, and the up-shifter latches were left in an undefined state, since both of their pull-downs run from VDDD.
     - major
     - Each up-shifter latch is cleared while TRIM is low and its set side is cut off, so it has one state without VDDD and no VDDD level reaches the VDD domain. abstol of 1 fA for every run resolved the stop (see row 16).
     - logic_supply bench at every corner: rows ``logic_supply_absent`` (power-up, brown-out, reset and release with VDDD at 0 V, then VDDD rising with every CODE and HOLD_L input high, no glitch on RESET_N or BOR) and ``logic_supply_threshold`` (threshold with VDDD against without, at most 1 mV)
   * - 14
     - The block benches were run outside CI by a runner that rebuilt signoff's corner headers and mismatch libraries by hand, and the por_logic bench stopped with "timestep too small" at ff_cold and ff_hot.
     - minor
     - The runner is retired. The block benches and the six crossed corners have a configuration of their own, ``benches/blocks/blocks.toml``, run with ``signoff sim`` outside CI. The por_logic stop came from the default abstol and from 1 fF on the Schmitt trigger's stack nodes (now 5 fF).
     - ``signoff sim benches/blocks/blocks.toml por_logic --corner X``: completes at all five corners and six crossings
   * - 15
     - On a fresh machine ``make test`` stopped at once, because pytest was installed only by .ci/run.
     - minor
     - ``make test``, ``make sim`` and .ci/run install the Python packages from one file, requirements.txt.
     - .ci/run in a clean clone
   * - 16
     - A falling threshold ramp at 1 mV/us at tt, once per fuse code: 25 of 64 runs of the whole circuit stop with "timestep too small" at the bandgap's HBT arrays, so the threshold and the reset cannot be shown over the code range.
     - blocking
     - Newton's current tolerance abstol is 1 fA in the sign-off configuration's solver options, because the default 1 pA is close to the HBT base currents. The bandgap's start-up lost its limited kick node, which READY's rise left between two off devices and which stopped about one power-up in six at ngspice's default reltol of 1e-3 (design notes, bandgap). The configuration now solves to reltol 1e-3, with both reasons beside the line. The stops that remained were traced to their cause: at an edge inside a long step, Newton's iterate runs away on a small node driven from one side, the kit's compiled MOS model returns NaN there, and ngspice retries every shorter step from that iterate (design notes, Tools); the HBT units named in the messages were not the cause. The drop detector's kick source, whose node stopped one sense run in 120, now works in triode so that its current dies as the node rises, and all sense runs complete. The supervisor's stops that were traced ran away on por_logic's stack nodes and on the bandgap's READY inverter node, which are not mended in the circuit (pending list): the trim, iq and logic_supply decks keep reltol 1e-4 and the reset deck integrates by backward Euler at trtol=20, each with its reason.
     - ``make fuse-sweep`` (doc/fuse_sweep.txt, 64 codes at tt and at ss_cold); every bench of the sign-off configuration at every corner in the CI run (README, Results)
   * - 17
     - A clean clone's CI took 40 minutes on 8 cores and 249 CPU-minutes, against 30 minutes and 150.
     - major
     - Supervisor benches leave the 19 mm switch out and load IB_SNS with its next stage; reltol 1e-3 for every bench but trim, iq, logic_supply and reset (row 16); a mismatch die in the trim bench crosses its falling thresholds only, since no row takes its hysteresis; the reset bench's supply profile is 0.9 ms plus the ramp, integrated by backward Euler at trtol=20; the whole circuit prints every 2 us; the trim bench runs the trim logic's own search through d_cosim.
     - Met. Clean clones' CI runs of f652a0f and 309a530 took 17 and 18 minutes on 8 cores and 109 and 113 CPU-minutes (README, Results), after the reset deck's backward Euler went to 20 times the default error tolerance and the whole circuit to a 2 us print step. The earlier runs of c4a73c6 and ff86572 took 27 and 24 minutes and 180 and 157 CPU-minutes.
   * - 18
     - At ss_cold, a supply falling 250 mV in 15 us above the threshold (3.2 to 2.95 V), 100 us after power-up, gave BELOW a false pulse of up to 30 us, about 140 mV above the falling threshold.
     - minor
     - Cause found: 100 us after power-up the DAC reference had not settled (its gate line, lifted with VDD through 12 pF of unit gates, is pulled back by 38 nA alone), so the tap lacked the DAC current. The fall itself gives no pulse once the reference has settled. The trim bench holds 3.2 V for 230 us before each fast fall; the datasheet gives the settling time after power-up.
     - trim bench, row ``threshold_fast_fall`` (false BELOW edges on that fall, every corner)
   * - 19
     - VDD rises to 2.7 V over 20 ms at ss_hot (or to 3.3 V over 50 ms at tt). The start-up sense node, lifted only by a capacitor from VDD, never rises, the core stays in its zero state, READY stays low and RESET_N is never released.
     - blocking
     - A start-up current with a DC path (a long PMOS with its gate at VSS) runs at all times; an eighth of it pulls the sense node up against four spare 1x units, and while the sense node is high a weak NMOS pulls the core's PMOS gates down.
     - startup bench, rows ``bandgap_startup`` (10 us and 1 ms) and ``bandgap_startup_slow`` (100 ms); startup_dip bench, row ``bandgap_restart`` (dip to 0.1 V, 10 ms return); every corner
   * - 20
     - A 10 us ramp at ff_cold: READY rises while VBG is still 1.34 V. A 100 ms ramp at tt: READY rises at VDD of 1.5 V with VBG 40% low.
     - major
     - The READY delay charges only when VDD exceeds VBG plus two PMOS thresholds and a headroom flag shows the PMOS gates a VBE and an NMOS threshold above VSS, half of its charge is sunk so that no trickle charges it, and the kick is limited so that the overshoot is shorter.
     - startup bench, figure ``ready_err_pct``, row ``bandgap_ready`` (10 us, 1 ms and 100 ms); startup_dip bench, row ``bandgap_restart_ready``; every corner
   * - 21
     - A supply dip to 0.5 V for 200 us with a 10 us return: READY survives the dip, the start-up it had cut off stays off, and the core stays at zero (VBG 3 mV at ss_cold), so the brown-out detector has no reference.
     - blocking
     - The start-up no longer depends on READY (row 19), so a stopped core kicks itself back on whatever READY says.
     - startup_dip bench, rows ``bandgap_dip_restart`` and ``bandgap_dip_ready`` (dips to 0.5, 1.0 and 1.5 V, 10 us return, every corner)

Third review
------------

The drawn core was read and run again with the whole macro in ordinary decks, with the CPU time of the sign-off run measured on one machine.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The whole macro (trim pins idle, RESET_N sinking 10 uA, VDD from 0 V in 20 us through 0.1 Ohm) stops ngspice 11 to 21 us after the ramp in 7 of 7 runs to 3.3 or 3.6 V at the configuration's options, while the iq, logic_supply and trim decks carry reltol 1e-4 and the reset deck backward Euler to dodge it. EN falling under 60 mA stops it too.
     - blocking
     - The runaway iterates were traced to por_logic's stack nodes and gate outputs and the bandgap's READY buffer (design notes, Tools). por_logic's stacks have keepers and READY's device next to the output, the READY buffer has hysteresis, and 100 fF filters sit on the gate outputs that drive RESET_N and BOR; switch_sense discharges its bias lines over about a microsecond when EN falls. The reset delay's done_n and the drop detector's copy-sink node have filters too. With the mends 2 of 15 power-ups still stop at reltol 1e-3, so every deck runs at one option set, reltol 5e-4 (none of 15), and the node stands in the pending list (supervisor_runaway_nodes). Since then READY's driver is weak and loaded with 0.4 pF, and the fold-bias kick's nodes in switch_sense carry 100 fF: no run of a 60-run population stops in a 20 us power-up any more, while 7 of 60 still stop on a 1 ms ramp, in a supply dip or on a slow rise, as VDD crosses a threshold or READY rises (circuit of 2c9e655); three more circuit attempts did not end them (design notes, Tools).
     - power_up bench, row ``power_up`` (reset, release window, ISENSE at 60 mA, EN low under load and on again: met at every corner in the CI runs of ca32c68 and 2c9e655); every deck of the CI run at the configuration's options, where 3 runs of 2c9e655 still stop, reset at ff_cold (both ramps) and logic_supply at ff_cold (pending list)
   * - 23
     - The reset delay has no mismatch run, and 30 seeds of the reset_delay block at ss_cold spread 149 to 222 us (sigma 9.9%), which on the row's worst corner (253.6 us) puts a three-sigma die near 307 us. The reset bench read the rising threshold before the DAC reference settled (2.988 V at ss_cold against about 2.94 V settled).
     - major
     - Charge mirrors of separate long units near gm/Id 9.5 and the bandgap's XM10 and XM11 at 4.2 by 16 um, about 2.2% sigma; capacitor 1.05 pF. The reset bench ramps once, holds 320 us, dips below the falling threshold and reads the rising threshold at 0.5 mV/us with the reference settled; the delay is timed from the first ramp's crossing of it.
     - reset bench at every corner and both ramps (in the CI run of 2c9e655, 8 of 10 runs finish and meet both rows; the two ff_cold runs stop, pending); row ``reset_delay_mismatch`` (30 seeds at ss_hot, now the slowest corner, 10 us ramp: 193 to 211 us in the same run)
   * - 24
     - A clean clone's CI of 2b2e072 took 36 minutes on 8 cores and 254 CPU-minutes on the review machine, where the README gave 18 and 113; a 2-core machine as fast would pass CI's 120-minute stop.
     - major
     - The trim ramps cross each threshold in a 70 mV window around the target; the reset bench simulates one ramp, not a slow rise and a power-down before it. The fall-back solver option of row 22 (reltol 5e-4 for every deck) costs about 1.5 times the CPU of 1e-3, and the new rows (power_up, the model and its fault, 30 reset dies) add their own; the clean-clone runs of 7808602 and ca32c68 took 152 and 156 CPU-minutes against 143 for 2b2e072 on the same machine. The switch array is now ten instances of m=10 and the extracted core's parallel units are merged, so each Newton iteration evaluates the kit's MOS model about 160 times fewer: the run of 2c9e655 took 119.9 CPU-minutes, against 155.3 for a run of 446508c right after it (175.8 the session before). A run of 2b2e072 right after cc980d8, with nothing beside it, took 115.7 CPU-minutes against 118.3 for cc980d8 (its first run, 143.4, had simulations beside it): the run with its added rows costs about what 2b2e072 cost, and the aim of two thirds, about 77, is not met (README, CI time).
     - .ci/run of 2b2e072 (twice), 7808602, ca32c68, 446508c, 2c9e655 and cc980d8 on clean clones, one machine, user plus system time from /usr/bin/time -v (README, CI time)
   * - 25
     - The README's CI figures were not reproduced: its total was not the sum of its runs.
     - minor
     - Each time in the README and the design notes says how it was measured and on which run.
     - README, Results

Fourth review
-------------

The stops of the CI run of 7a2a7fe were read again, the whole-macro decks were run as a population at several solver settings, and the CPU time of the sign-off run was measured side by side with that revision.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - reset_low, reset_delay, logic_supply_absent and logic_supply_threshold have no value at ff_cold because ngspice stops in three of their runs (the 10 us ramp at 647.4 us, the 1 ms ramp at 759.6 us, logic_supply at 442.2 us), the same stops at the same times in every run. A row once met fails when missed, and a simulation stop is no reason for the pending list.
     - blocking
     - One solver setting chosen on a population of whole-macro runs (design notes, Solver setting): reltol 2e-4 and a largest time step of 0.5 us in every transient that holds the supervisor's edges, in every configuration. At reltol 5e-4 with the same step 3 of 75 supervisor runs still stopped, at the reset delay's trip and the low-voltage detector's snap, after filters on both (attempts 13 to 15); at 2e-4 none of 110 stopped.
     - ``make population`` (doc/population.txt); rows ``reset_low``, ``reset_delay``, ``logic_supply_absent`` and ``logic_supply_threshold`` at every corner in the CI run (README, Results)
   * - 27
     - CI's cost: the new setting must cost no more CPU than 7a2a7fe, measured side by side, and stay under 25 minutes on 8 cores. Each of the 30 reset dies simulated the dip and the slow rise that only the nominal runs read.
     - major
     - Each reset die runs the power-up alone (its delay timed from the middle of the rising threshold's range, within 0.4 us on the 10 us ramp), and the bandgap-alone start-up decks take the largest step of the setting where they printed finer before. The stop-free setting costs 1.1 to 1.7 times reltol 5e-4 on the same decks, and three circuit attempts did not make 5e-4 stop-free, so the run costs more than 7a2a7fe: 290.4 against 215.0 CPU-minutes, 39 min 56 s against 28 min 51 s on 8 cores, so a 2-core machine as fast would not finish inside CI's 120 minutes (pending list, ci_cpu_time).
     - .ci/run of 7a2a7fe and of add607d on clean clones, one after the other on an earlier session's machine with nothing else running, user plus system time from /usr/bin/time -v (README, CI time)
   * - 28
     - After EN rises into 60 mA, VOUT is within 5% of VDD 19 to 37 us later but ISENSE reaches 90% of its final value only 75 to 86 us after EN: for about 50 us the switch carries 60 mA while ISENSE reads zero, which hides an inrush or a short on enable.
     - major
     - Found: the sense cascode is held until the switch gate is at 0.6 V, and the drop detector's start-up kick, run off the same signal, holds the detector about 15 us longer (design notes, switch_sense). Ending the kick where the switch starts to conduct and dropping the hold brought ISENSE within 10% 25 to 52 us after EN, but one power_up run of the population then stopped at the detector's copy-sink node, so that change is not kept in this revision. The row holds the figure reached with the hold as it is, and the faster enable stands in the pending list.
     - power_up bench, row ``sense_enable`` (at most 100 us, every corner); pending list, sense_enable_fast
   * - 29
     - signoff noted for the sense bench that an operating point converged only by ngspice's transient fallback, which can leave a latch or the drop detector in a state that no start-up reaches.
     - minor
     - The pin rises to vpin with the supply, so each run starts from the unpowered circuit; the pin held at 1.5 V from time zero had forward-biased the sense cascode's drain into the unpowered VDD (design notes, switch_sense). No run gives the note; the ratio errors moved by at most 0.006 percentage points.
     - sense bench at every corner and pin voltage, 30 dies at tt and ff_cold (the note's text searched in each run's log)
   * - 30
     - The datasheet's trim section gave "about 1.5 ms in all without the burn".
     - minor
     - It gives the test time per die, about 1.5 ms, and says that the tester adds the fuse burn, whose time is the fuse macro's own.
     - datasheet, Trimming a die
   * - 31
     - The runaway history filled over a third of the design notes, so a reader met it before the setting.
     - minor
     - The design notes open with the solver setting, its reason and the population that chose it; the attempts before it are one table, and the rows of the Tools section are folded into one.
     - design notes, Solver setting
   * - 32
     - CLK rated to 10 MHz, where the 64-clock settle ends early at ss; threshold rows omitted their 0.2 mV/us ramp.
     - major
     - CLK max 1 MHz; ramp named; static hysteresis row.
     - search at ss_hot: code 31 (10 MHz), 29 (1 MHz)
