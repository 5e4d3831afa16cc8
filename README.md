# spillway-guard

spillway-guard is a supervisor hard macro for the 3.3 V rail of a power-management chip on IHP SG13G2. It holds a trimmed brown-out detector with power-on reset, and a load switch of up to 60 mA that reports its own current on a pin, within 12 uA of quiescent current.

The switch also does the sensing. A 19 mm sg13_hv PMOS switch and a 1:100 replica of separate unit instances run in deep triode at the same drop, held there by a folded-cascode amplifier, and a PMOS cascode passes I_load/100 to ISENSE. A drop detector holds the cascode off while the switch drops less than about 1.7 mV, so no amplifier offset can pass sense current at no load; ISENSE reads from a few milliamps up and is specified from 15 mA. The brown-out comparator watches VDD through an rhigh divider against a current-mode bandgap, which starts from any supply ramp through a DC start-up path and reports READY only once its output has settled. A 6-bit current DAC, set once at 27 C by an on-chip binary search, places the falling threshold at 2.90 V. Reset is never released while VDD is below the rising threshold, and the brown-out detector, reset and switch work with VDDD absent. The comparator, divider and DAC form the drawn core (bor_core), which every threshold bench simulates as extracted from its layout.

```
            +-----------+  VBG, bias   +--------------------------------+
   VDD -----+  bandgap  +------------->+ bor_core                       |
            |  + READY  |              |  divider -> tap -> comparator  +--- BELOW
            +-----+-----+              |  trim_dac -> falling tap       |      |
                  | READY, IB_DLY      +----------------+---------------+      |
                  v                        D[5:0], HOLD ^                      v
            +-------------+   START/DONE   +------------+---+  TRIM   +--------------+
            | reset_delay +<-------------->+   por_logic    |  FUSE -->+ trim_interface+<-- CODE, HOLD_L
            +-------------+                +---+--------+---+         +------+-------+      (trim_fsm,
                                               |        |                    |               VDDD, CLK)
                                           RESET_N     BOR              BELOW_L, TRIM_L
   EN ----> +---------------------------------------+
   VDD ---->+ switch_sense: switch, 1:100 replica,  +----> VOUT (0 to 60 mA)
            | amplifier, cascode, gate driver       +----> ISENSE (I_load/100)
            +---------------------------------------+
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | Monitored rail and supply of every analog block |
| VOUT | output | VDD | Switched rail, 0 to 60 mA |
| EN | input | VDD | Switch on when high; internal pull-down |
| ISENSE | output | current | I_load/100 into a pin held between 0 and 1.5 V |
| RESET_N | output | VDD | Active-low reset, low from VDD of 1.2 V upward |
| BOR | output | VDD | High while VDD is below the threshold in force |
| FUSE[5:0] | input | VDD | Burnt trim code; 000000 is mid-scale |
| TRIM | input | VDD | Trim mode; internal pull-down |
| VDDD | supply | 1.08 to 1.32 V | Supply of the trim logic only |
| CLK | input | VDDD | Trim clock, 1 MHz nominal |
| CODE[5:0] | output | VDDD | Code found by the search, in the FUSE encoding |
| DONE | output | VDDD | Search finished |

## Trimming a die

At 27 C, force VDD to 2.896 V (2.90 V less half an LSB), apply VDDD and a 1 MHz CLK, wait at least 250 us for the DAC reference to settle, and raise TRIM. The search holds the comparator on its falling tap and keeps RESET_N low. After about 0.42 ms DONE rises. Read CODE[5:0], burn it into the fuses and lower TRIM. The DAC then takes its code from FUSE[5:0].

## Results

The table below is the specification table of `signoff run signoff/spillway.toml` as `make test` ran it in a clean clone of this revision (2026-12-19, 8 cores, 16 minutes for the whole CI run, last line SIGNOFF OPEN). Every analog figure is from schematic transistors, because no block is drawn yet; the logic rows are from Verilator, Icarus and the OpenROAD flow. Rows that are not measured have no bench yet and stand in `signoff/pending`, with the parts not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current, VDD pin, switch on, no load | at most 12 | 5.3401 | uA | tt | 5.3401 | 5.3401 | met on the schematic |
| Falling threshold after trim at 27 C, measured at -20, 27 and 85 C | at least 2.842, at most 2.958 | 2.8642 | V | ss_hot | 2.8642 | 2.9192 | met on the schematic |
| Falling threshold after trim, fixed-seed mismatch, every die | at least 2.842, at most 2.958 | 2.8681 | V | tt sample 8 | 2.8681 | 2.9279 | met on the schematic |
| Rising minus falling threshold after trim | at least 40, at most 100 | 77.948 | mV | ss_hot | 75.446 | 77.948 | met on the schematic |
| RESET_N level while sinking 10 uA, from VDD of 1.2 V until release | at most 0.2 | 0.01622 | V | ss_hot tramp=10u | 0.00752 | 0.01622 | met on the schematic |
| Reset release after VDD crosses the rising threshold | at least 50, at most 300 | 97.26 | us | ff_hot tramp=1m | 97.26 | 234.11 | met on the schematic |
| Sense current error against I_load/100 at 60 mA | at least -10, at most 10 | 0.34718 | % | ff_hot vpin=0 | 0.031144 | 0.34718 | met on the schematic |
| Sense current error at 60 mA, mean and three sigma of mismatch | at least -10, at most 10 | 4.5583 | % | ff_cold vpin=0, 3sigma of 30 samples | -3.9526 | 4.5583 | met on the schematic |
| VDD to VOUT drop at 60 mA | at most 30 | 27.057 | mV | ss_hot vdd=3.0 | 27.057 | 27.057 | met on the schematic |
| Untrimmed threshold spread inside the code range, spare codes on the tighter side (model) | at least 1 |  | LSB |  |  |  | not measured |
| Whole circuit with the trim logic: power-up, trim, load, brown-out and recovery | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole circuit with the trim logic at every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the bandgap loop | at least 45 |  | deg |  |  |  | not measured |
| Phase margin of the sense loop over load | at least 45 |  | deg |  |  |  | not measured |
| Reference within 1% of final after the supply ramp ends | at most 20 | 16.531 | us | ss_cold tramp=10u | 0 | 16.531 | met on the schematic |
| Model against transistors, trimmed falling threshold at the same code | at most 10 |  | mV |  |  |  | not measured |
| Trim logic self-checking and reset benches, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic setup slack, slow and fast corners, 5% derate | at least 0 | 77.937 | ns | tt | 77.937 | 77.937 | met |
| Trim logic hold slack, slow and fast corners, 5% derate | at least 0 | 0.2218 | ns | tt | 0.2218 | 0.2218 | met |
| Trim logic routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sense current error at 15 mA | at least -25, at most 25 | 0.76813 | % | ff_hot vpin=0 | -0.65762 | 0.76813 | met on the schematic (stretch) |
| Sense current error at 15 mA, mean and three sigma of mismatch | at least -25, at most 25 | 16.841 | % | ff_cold vpin=0, 3sigma of 30 samples | -16.146 | 16.841 | met on the schematic (stretch) |
| Falling threshold at fuse code 0, error against 2.90 V | at least -3, at most 3 | -1.4123 | % | tt | -1.4123 | -1.1815 | met on the schematic (stretch) |
| Falling threshold at fuse code 0, mean and three sigma of mismatch | at least -3, at most 3 | -3.7451 | % | tt, 3sigma of 30 samples | -3.7451 | 1.2468 | missed on the schematic (stretch) |

## Layout

bor_core, the divider, trim DAC, tap select and comparator, is drawn (below; 361 by 140 um). `signoff/bor_core.toml` signs it off alone: DRC, LVS, extraction, one row on its falling threshold and a planted layout fault. Every row of `signoff/spillway.toml` that holds bor_core simulates its extracted netlist; the other blocks are still schematics. The floorplan, the matching of each part and the results are in the design notes, under "bor_core layout".

![bor_core layout](doc/bor_core_layout.png)

## Building and testing

You need the design tools of the `chip` machine (ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and pytest) and the sign-off command `signoff`, which runs every check of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

```
make sim             # whole circuit with the trim logic at typical, with its figures
make test            # measurement tests, then signoff run on every configuration, then the pending list
make layout          # draw the brown-out core into build/layout/bor_core.gds
make extracted       # extract it with Magic, for the benches that simulate it
make layout-picture  # redraw doc/bor_core_layout.png
make fuse-sweep      # falling threshold at all 64 fuse codes at tt and ss_cold, outside CI, into doc/fuse_sweep.txt
```

`make` alone compiles the trim logic for ngspice's d_cosim into `build/`. To run one bench at one corner while you work, use `signoff sim signoff/spillway.toml BENCH --corner tt`. Block benches under `benches/blocks` have a configuration of their own, `benches/blocks/blocks.toml`, which CI does not run: use `signoff sim benches/blocks/blocks.toml BLOCK --corner tt` (add `--samples N` for mismatch dies). It also holds the six crossed corners of process, passives, supply and temperature (`x_ss_cold_hv` and the others) named in the design notes.

## Layout of the repository

| Folder | Content |
|---|---|
| blocks/ | One SPICE subcircuit per block; `spillway.spice` is the analog top and `supervisor.spice` the same without the load switch |
| layout/ | The klayout.db script that draws bor_core, its picture script and the script that trims its extracted netlist for the benches |
| rtl/ | The trim search in SystemVerilog and its d_cosim wrapper |
| flow/ | OpenROAD flow configuration, constraints and slack script of the trim logic |
| benches/ | Sign-off benches (decks and their measurement scripts); `blocks/` holds block benches, `logic/` the trim logic benches |
| spillway/ | Measurement and ngspice helpers used by the benches |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
| tests/ | pytest tests of the measurement code; `faults/` holds the planted faults |
