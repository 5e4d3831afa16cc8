Design notes
============

Each design failure met while building spillway-guard, with its cause and fix. Figures are from schematic simulations at the corner named.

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
