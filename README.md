# spillway-guard

spillway-guard is a supervisor hard macro for the 3.3 V rail of a power-management chip on IHP SG13G2. It holds a trimmed brown-out detector with power-on reset, and a load switch of up to 60 mA that reports its own current on a pin, within 12 uA of quiescent current.

The switch also does the sensing. A 19 mm sg13_hv PMOS switch and a 1:100 replica of separate unit instances run in deep triode at the same drop, held there by a folded-cascode amplifier, and a PMOS cascode passes I_load/100 to ISENSE. The brown-out comparator watches VDD through an rhigh divider against a current-mode bandgap. A 6-bit current DAC, set once at 27 C by an on-chip binary search, places the falling threshold at 2.90 V. Reset is never released while VDD is below the rising threshold.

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

At 27 C, force VDD to 2.896 V (2.90 V less half an LSB), apply VDDD and a 1 MHz CLK, and raise TRIM. The search holds the comparator on its falling tap and keeps RESET_N low. After about 0.42 ms DONE rises. Read CODE[5:0], burn it into the fuses and lower TRIM. The DAC then takes its code from FUSE[5:0].

## Results

The table below is the specification table of one `signoff run signoff/spillway.toml`. Every figure is from schematic transistors (no block is drawn yet). Rows without a bench stand in `signoff/pending`.

RESULTS_TABLE

## Building and testing

The design tools of the `chip` machine (ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Python 3 with NumPy and pytest) and the sign-off command `signoff` are needed. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure stands in `signoff/pending`.

```
make sim     # whole circuit with the trim logic at typical, with its figures
make test    # measurement tests, then signoff run on every configuration, then the pending list
```

`make` alone compiles the trim logic for ngspice's d_cosim into `build/`. To run one bench at one corner while you work, use `signoff sim signoff/spillway.toml BENCH --corner tt`. Block benches under `benches/blocks` run with `python3 scripts/blocksim.py DECK --corner tt --blocks NAME,...`.

## Layout of the repository

| Folder | Content |
|---|---|
| blocks/ | One SPICE subcircuit per block; `spillway.spice` is the analog top |
| rtl/ | The trim search in SystemVerilog and its d_cosim wrapper |
| benches/ | Sign-off benches (decks and their measurement scripts); `blocks/` holds block benches |
| spillway/ | Measurement and ngspice helpers used by the benches |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and design notes |
| tests/ | pytest tests of the measurement code |
