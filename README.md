# spillway-guard

spillway-guard is a supervisor hard macro for the 3.3 V rail of a power-management chip on IHP SG13G2. It holds a trimmed brown-out detector with power-on reset, and a load switch of up to 60 mA that reports its own current on a pin, within 12 uA of quiescent current.

The switch also does the sensing. A 19 mm sg13_hv PMOS switch and a 1:100 replica of separate unit instances run in deep triode at the same drop, held there by a folded-cascode amplifier, and a PMOS cascode passes I_load/100 to ISENSE. A drop detector holds the cascode off while the switch drops less than about 1.7 mV, so no amplifier offset can pass sense current at no load; ISENSE reads from a few milliamps up and is specified from 15 mA. The brown-out comparator watches VDD through an rhigh divider against a current-mode bandgap, which starts from any supply ramp and after any dip through a start-up path that never switches off, and reports READY only once its output has settled. A 6-bit current DAC, set once at 27 C by an on-chip binary search, places the falling threshold at 2.90 V. Reset is never released while VDD is below the rising threshold, and the brown-out detector, reset and switch work with VDDD absent. The comparator, divider and DAC form the drawn core (bor_core), which every threshold bench simulates as extracted from its layout. A Python model of the threshold and the sense error, fitted at each corner from block simulations of the same netlists, trims 10,000 simulated dies as the logic does and predicts the code range left and the yield. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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
| CLK | input | VDDD | Trim clock, 1 MHz |
| CODE[5:0] | output | VDDD | Code found by the search, in the FUSE encoding |
| DONE | output | VDDD | Search finished |

## Trimming a die

At 27 C, force VDD to 2.896 V (2.90 V less half an LSB), apply VDDD and a 1 MHz CLK, wait at least 250 us for the DAC reference to settle, and raise TRIM. The search holds the comparator on its falling tap and keeps RESET_N low. After about 0.42 ms DONE rises. Read CODE[5:0], burn it into the fuses and lower TRIM. The DAC then takes its code from FUSE[5:0].

## After power-up

The trim DAC's reference line rises with VDD and is pulled back by its 38 nA reference alone, so at the slow cold corner it needs up to about 230 us after VDD reaches its level to settle. Until then the DAC passes too little current, and the falling threshold in force sits high by up to the code's whole share, the DAC code times the 7.4 mV LSB (about 0.24 V at mid-scale), toward reset: a supply held between 2.9 and about 3.1 V can read as a brown-out during that time. The trim bench measures every threshold after that settling, and its fast supply fall (250 mV in 15 us) gives no false BELOW pulse at any corner (design notes, bor_core).

## Results

The table below is the specification table of `signoff/spillway.toml` from a clean clone's `.ci/run` of revision b3b8703 on this machine on 2026-12-24 (8 cores, empty HOME, exit 0). Its last line was `SIGNOFF PASS spillway`; `signoff/bor_core.toml` ended `SIGNOFF PASS bor_core` in the same run. Only `SIGNOFF PASS` is signed off; every item that failed stands in `signoff/pending`. Every deck ran at the solver setting below, and every run finished; the run's last line was SIGNOFF PASS for both configurations. The stretch row of the untrimmed spread over mismatch is missed, which gates nothing. A clean clone's `.ci/run` of 69d149b on this machine on 2026-12-24 gave the same table and the same last lines.

bor_core is simulated as extracted from its layout in every row that holds it (the threshold, hysteresis, reset, quiescent, logic-supply, power-up, model and whole-circuit rows); the bandgap, reset_delay, por_logic, trim_interface and switch_sense are schematic transistors, which is why signoff words every analog status "on the schematic". The logic rows are from Verilator, Icarus and the OpenROAD flow. The model rows are the Python model's, with its parameters fitted from block simulations of the same netlists at each corner. Rows below the trim logic's are the project's own, except the stretch rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent current, VDD pin, switch on, no load | at most 12 | 6.0729 | uA | tt | 6.0729 | 6.0729 | met on the schematic |
| Falling threshold after trim at 27 C, measured at -20, 27 and 85 C | at least 2.842, at most 2.958 | 2.8829 | V | ss_hot | 2.8829 | 2.9113 | met on the schematic |
| Falling threshold after trim, fixed-seed mismatch, every die | at least 2.842, at most 2.958 | 2.8717 | V | tt sample 24 | 2.8717 | 2.9187 | met on the schematic |
| Rising minus falling threshold after trim | at least 40, at most 100 | 80.025 | mV | ss_hot | 77.084 | 80.025 | met on the schematic |
| RESET_N level while sinking 10 uA, from VDD of 1.2 V until release | at most 0.2 | 0.01625 | V | ss_hot tramp=10u | 0.00774 | 0.01625 | met on the schematic |
| Reset release after VDD crosses the rising threshold | at least 50, at most 300 | 72.57 | us | ff_cold tramp=1m | 72.57 | 200.63 | met on the schematic |
| Sense current error against I_load/100 at 60 mA | at least -10, at most 10 | 0.28598 | % | ff_hot vpin=0 | 0.038473 | 0.28598 | met on the schematic |
| Sense current error at 60 mA, mean and three sigma of mismatch | at least -10, at most 10 | 5.0322 | % | ff_cold vpin=0, 3sigma of 30 samples | -4.3249 | 5.0322 | met on the schematic |
| VDD to VOUT drop at 60 mA | at most 30 | 27.082 | mV | ss_hot vdd=3.0 | 27.082 | 27.082 | met on the schematic |
| Untrimmed threshold spread inside the code range, spare codes on the tighter side (model) | at least 1 | 17 | LSB | tt | 17 | 18 | met on the schematic |
| Whole circuit with the trim logic: power-up, trim, load, brown-out and recovery | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole circuit with the trim logic at every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase margin of the bandgap loop | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Phase margin of the sense loop over load | at least 45 | 67.85 | deg | ss_cold | 67.85 | 73.3 | met on the schematic |
| Reference within 1% of final after the supply ramp ends | at most 20 | 16.768 | us | ss_cold tramp=10u | 0 | 16.768 | met on the schematic |
| Model against transistors, trimmed falling threshold at the same code | at most 10 | 6.5424 | mV | ss_hot | 4.5683 | 6.5424 | met on the schematic |
| Trim logic self-checking and reset benches, failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Trim logic setup slack, slow and fast corners, 5% derate | at least 0 | 77.937 | ns | tt | 77.937 | 77.937 | met |
| Trim logic hold slack, slow and fast corners, 5% derate | at least 0 | 0.2218 | ns | tt | 0.2218 | 0.2218 | met |
| Trim logic routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sense current error at 15 mA | at least -25, at most 25 | -0.64311 | % | tt vpin=1.5 | -0.64311 | 0.031028 | met on the schematic (stretch) |
| Sense current error at 15 mA, mean and three sigma of mismatch | at least -25, at most 25 | 18.223 | % | ff_cold vpin=0, 3sigma of 30 samples | -17.684 | 18.223 | met on the schematic (stretch) |
| Falling threshold at fuse code 0, error against 2.90 V | at least -3, at most 3 | -1.244 | % | tt | -1.244 | -1.0136 | met on the schematic (stretch) |
| Falling threshold at fuse code 0, mean and three sigma of mismatch | at least -3, at most 3 | -3.5138 | % | tt, 3sigma of 30 samples | -3.5138 | 1.3519 | missed on the schematic (stretch) |
| Trimmed falling threshold within 2% of 2.90 V at -20, 27 and 85 C, share of 10,000 model dies | at least 99.9 | 100 | % | tt | 100 | 100 | met on the schematic |
| ISENSE at no load with the switch on, every mismatch die | at most 500 | 0.041208 | nA | tt sample 21 | 0.041127 | 0.041208 | met on the schematic |
| ISENSE overshoot on a 1 to 60 mA load step and back, share of 600 uA | at most 10 | 3.405 | % | ss_cold | 0.7325 | 3.405 | met on the schematic |
| ISENSE turning points more than 1% of 600 uA from the settled value after the load steps | at most 1 | 1 |  | tt | 0 | 1 | met on the schematic |
| Reset release after VDD crosses the rising threshold, every mismatch die at the slowest corner | at least 50, at most 300 | 212.08 | us | ss_hot phases=1 tramp=10u sample 1 | 194.23 | 212.08 | met on the schematic |
| Brown-out, reset and release with VDDD at 0 V, then VDDD rising, checkpoints missed | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Falling threshold with VDDD present against VDDD absent | at most 1 | 0.0011 | mV | ff_hot | 0.0001 | 0.0011 | met on the schematic |
| Whole macro from a 20 us power-up at the configuration's options: checkpoints missed | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| ISENSE within 10% of I_load/100 and staying there, time from EN rising into a 60 mA load | at most 100 | 85.43 | us | tt | 73.92 | 85.43 | met on the schematic |
| Reference within 1% of final after a 100 ms supply ramp | at most 20 | 0 | us | tt tramp=100m | 0 | 0 | met on the schematic |
| Largest VBG error while READY is high, from VDD of 1.2 V on the last rise | at most 1 | 0.7018 | % | ff_hot tramp=100m | 0.0859 | 0.7018 | met on the schematic |
| Reference within 1% of final after a dip to 0.1 V and a 10 ms return | at most 20 | 0 | us | tt tramp=10m | 0 | 0 | met on the schematic |
| Largest VBG error while READY is high after a dip to 0.1 V and a 10 ms return | at most 1 | 0.6738 | % | ff_hot tramp=10m | 0.0664 | 0.6738 | met on the schematic |
| Sign changes of the VBG error after a 0.3 V supply step in 1 us and back (no ringing) | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Peak gain of the bandgap loop over frequency | at most -6 | -8.797 | dB | ff_hot | -10.009 | -8.797 | met on the schematic |
| Reference within 1% of final after a 200 us dip to vdip and a 10 us return | at most 20 | 14.638 | us | ss_cold tramp=10u vdip=0.5 | 3.993 | 14.638 | met on the schematic |
| Largest VBG error while READY is high after a 200 us dip to vdip and a 10 us return | at most 1 | 0.323 | % | ff_cold tramp=10u vdip=0.5 | 0.1831 | 0.323 | met on the schematic |
| False BELOW pulses on a 250 mV fall in 15 us from 3.2 V to 2.95 V, 250 us after power-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

### CI time

Times are wall clock and CPU-minutes (user plus system time from `/usr/bin/time -v` over `.ci/run`) of clean clones with an empty HOME, one after the other on an earlier session's 8-core machine with nothing else running:

| Revision | Wall | CPU-minutes | Solver setting | Exit | Last lines |
|---|---|---|---|---|---|
| 7a2a7fe (the review's reference) | 28 min 51 s | 215.0 | reltol 5e-4, each deck's print step as its largest step | 0 | SIGNOFF PASS bor_core, SIGNOFF OPEN spillway (four rows lost runs to stops) |
| add607d (this revision) | 39 min 56 s | 290.4 | reltol 2e-4, largest step 0.5 us | 0 | SIGNOFF PASS bor_core, SIGNOFF PASS spillway |

The review measured 7a2a7fe at 205 CPU-minutes and 28 minutes on its machine; an earlier session's machine gave 117.9 and 16 minutes 50 seconds, so machines of this kind differ by nearly two to one, and only runs side by side compare. The stop-free setting costs 1.35 times the CPU of 7a2a7fe: reltol 2e-4 took 1.1 to 1.7 times reltol 5e-4 on the same decks, and the largest step adds time points where decks printed every 2 to 5 us. The reset dies' power-up alone and the bandgap decks' longer steps won back part of it. A 2-core machine as fast as this one would need about 145 minutes, more than CI's 120, and the run took 39 minutes 56 seconds on 8 cores, over the 25 that the review allows: this revision does not fit a 2-core machine. The aim of no more CPU than 7a2a7fe is not met (pending list, ci_cpu_time). Runs of earlier revisions, on other sessions' machines, are in the design notes (Benches).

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
make bor-response    # shortest supply dip that raises BOR at 10, 30 and 100 mV, tt and ss_cold, into doc/bor_response.txt
make population      # whole-macro runs at each candidate solver setting, outside CI, into doc/population.txt
make datasheet RUN=path/build/signoff NAME="run name"   # record a CI run's figures and redraw doc/datasheet.md
```

Every deck and command bench runs at the macro's one solver setting: the ngspice options `method=gear reltol=2e-4 chgtol=1e-16 abstol=1e-15` of every configuration's `[spice]`, and a largest time step of 0.5 us in every transient that holds the supervisor's edges, written `.tran TSTEP TSTOP 0 {tmax}` with `tmax` from `benches/solver.spice`. Simulate the macro at this setting in your own decks. The kit's MOS model has no voltage limiting, so an edge inside a longer step can carry Newton's iterate to kilovolts and stop ngspice with "timestep too small". The setting is the cheapest under which no run of a population of whole-macro runs stopped: every whole-macro deck of CI at every corner and three print steps, and decks that an integrator would write (a 5 ms supply ramp, ripple about the falling threshold, a fast power-down, EN toggled under load); at reltol 5e-4 with the same step, 3 of 75 of them stopped (design notes, Solver setting; `make population`, doc/population.txt).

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
| model/ | The Python model: threshold, mismatch, noise, sense, trim and yield |
| scripts/ | The fuse sweep, the BOR response sweep and the datasheet generator |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet and its plots, design review, design notes and the recorded sweeps |
| tests/ | pytest tests of the measurement code and the model; `cases/` holds their inputs, `faults/` the planted faults |
