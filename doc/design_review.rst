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
     - Mirror balanced at the cascode gate level, residual offset toward cut-off. The drop detector that holds the cascode off below 1.5 mV is not built yet and stands in the pending list.
     - iq bench (prints ``isense_ua``), row ``quiescent``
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
     - None needed.
     - not yet run: bor_core is not drawn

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
     - VDD rises to 2.7 V over 20 ms at ss_hot (or to 3.3 V over 50 ms at tt). The start-up sense node, lifted only by a capacitor from VDD, never rises, the core stays in its zero state, READY stays low and RESET_N is never released.
     - blocking
     - A start-up current with a DC path (a long PMOS with its gate at VSS) kicks the core through a mirror while four spare 1x units see no current, and READY cuts it off once the core runs.
     - startup bench, rows ``bandgap_startup`` (10 us and 1 ms) and ``bandgap_startup_slow`` (100 ms); startup_dip bench, row ``bandgap_restart`` (dip to 0.1 V, 10 ms return); every corner
   * - 12
     - A falling threshold ramp at 1 mV/us at tt, once per fuse code: 25 of 64 runs of the whole circuit stop with "timestep too small" at the bandgap's HBT arrays, so the threshold and the reset cannot be shown over the code range.
     - blocking
     - Newton's current tolerance abstol is set to 1 fA in the sign-off configuration's solver options, with the reason beside it, because the default 1 pA is close to the HBT base currents and the subthreshold currents of the bandgap.
     - ``make fuse-sweep`` (doc/fuse_sweep.txt, 64 codes at tt and at ss_cold); every bench of the sign-off configuration runs with the same options
   * - 13
     - A 10 us ramp at ff_cold: READY rises while VBG is still 1.34 V. A 100 ms ramp at tt: READY rises at VDD of 1.5 V with VBG 40% low.
     - major
     - The READY delay charges only when VDD exceeds VBG plus two PMOS thresholds and a headroom flag shows the PMOS gates a VBE and an NMOS threshold above VSS, half of its charge is sunk so that no trickle charges it, and the kick is limited so that the overshoot is shorter.
     - startup bench, figure ``ready_err_pct``, row ``bandgap_ready`` (10 us, 1 ms and 100 ms); startup_dip bench, row ``bandgap_restart_ready``; every corner
