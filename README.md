# Rielna

Rielna is a 60 GHz receive low-noise amplifier, delivered as a hard macro for the IHP SG13G2
SiGe BiCMOS process. Two npn13G2 common-emitter stages are stacked on one 3 mA bias current
(a current-reuse cascade). A MIM capacitor grounds the upper emitter for RF and a coupling
capacitor carries the lower collector to the upper base, so the upper device amplifies as a
second common emitter. The bias current comes from a bandgap-referenced current source on
vcc_rf, which holds it over supply and temperature but not over process, so the macro carries a
production trim: a scaled replica of the stack, a 5-bit sink DAC at the bias mirror, a StrongARM
comparator and a successive-approximation search in SystemVerilog. A code found on the tester at
2.5 V and 27 C is stored and loaded at power-up with trim_load.

## Block diagram

```
 vcc_rf ──┬───────────────────── Lc ──┐
          │                           Q2 ── Lo ── Cout ── rf_out
 rf_in ─ Cin ─ Lg ─┬─ Q1 ── c1 ─ Cc ─ b2 ─┤
                   │   │    └─ Ls ─ mid ── Q2 emitter, Cm to ground
                   │   Le ─ RE ∥ CE
                   S1 (Rstab + 60 GHz tank)            S2 from vb2
          vb1 ─────┴── QD + RD                      vb2: divider with two diodes
           │
           ├── ibias ── bias reference on vcc_rf (ΔVBE + VBE/R, start-up) ── idac ──┐
           ├── trim DAC: 31 unit sinks and a half unit, steered to vb1 or dumped ──┘
           │     code[4:0] from the logic
           └── replica QR1 + Rs (1/8 of the core) ── vsense ─┐
                                                             comparator ── SAR logic
 iref ── Rref = 4 Rs ───────────────────────────── vref ────┘
```

The lines (Lg, Le, Ls, Lc, Lo and the two tank lines) are lumped models with a Q of 15 outside
the macro. The bias reference and the comparator also sit outside the macro, in the top level.
Everything else is the kit's devices.

## Results

The macro (core, bias and replica, DAC) is drawn and measures 262.8 um by 258.7 um
(67,986 um2, the LVS figure of `signoff/rielna_macro.toml`). Its layout, ports and checks are
in the Layout document. Every bench simulates the macro's extracted netlist (devices and wiring
capacitance, with its parallel fingers joined); the bias reference, the comparator, the kit
buffers and the lines in the same decks are schematic, with estimated wire loads on the
reference's routes. For that reason `signoff` prints "met on the schematic" for every row, and
its report lists those cells as simulated from their SPICE netlists.

The figures below come from the CI run of commit 5726186 (`.ci/run` on a fresh clone with an
empty HOME), read from its `build/signoff/rielna/spec/values.csv`,
`build/signoff/rielna_crossings/spec/values.csv`, `build/signoff/rielna_macro/spec/values.csv`
and bench logs. The datasheet gives every row of the three configurations with its source and
bench, in tables that `doc/figures.py` last generated from the CI run of commit 60f5a04. That
run gives the same figures: the generator of commit 81d4cd6 writes from it, byte for byte, the
tables that it wrote from the run of 5726186. Worst is over the four corners (tt, slow_cold,
slow_hot, fast_cold), both temperature ends where the row asks for them, and 20 mismatch seeds
where the row has samples. The crossings of supply, temperature and process are
the four corners of `signoff/rielna_crossings.toml`.

| figure | limit | tt | worst | where | source |
|---|---|---|---|---|---|
| S21 at 60 GHz (and the plan's budget) | at least 10 dB (12 dB) | 16.3 dB | 12.4 dB | slow_hot | extracted |
| least S21, 57 to 64 GHz | at least 10 dB | 15.2 dB | 11.2 dB | slow_hot | extracted |
| S21 peak | | 16.5 dB at 57.5 GHz | 56 to 58.5 GHz | over the corners | extracted |
| NF at 60 GHz, 50 ohm source at 290 K | at most 7 dB | 3.24 dB | 4.36 dB | slow_hot | extracted |
| S11, 58 to 62 GHz | at most -8 dB | -14.6 dB | -11.7 dB | fast_cold | extracted |
| least K and B1, 1 to 120 GHz, trimmed | above 1, above 0 (plan 1.2, 0.1) | 1.96, 0.152 | 1.44, 0.138 | fast_cold, slow_hot | extracted |
| least K and B1 at code 0 with vdd_lo off | above 1, above 0 (plan 1.2, 0.1) | K not stated (Datasheet, section Figures not stated), 0.152 | 1.30, 0.138 | fast_cold, slow_hot | extracted |
| S21 at 60 GHz and least S21, 57 to 64 GHz, at the crossings | at least 10 dB | | 12.0 dB, 11.5 dB | slow_bcs_hot | extracted |
| largest Vce of Q1 and Q2, DC at every state | at most 1.6 V | 1.11 to 1.15 V | 1.30 V | fast_cold, 85 C | extracted |
| largest Vce of Q1 and Q2, 20 ns power-up and vcc_rf dropout (every corner, 2.75 V on tt and ss, the crossings) | at most 1.6 V | 1.38 V (1.50 V at 2.75 V) | 1.52 V | fast_cold, -20 C; ss at 2.75 V, -20 C | extracted |
| power, both rails, after the search | at most 18 mW | 10.7 mW | | tt only | extracted |
| core current error after the search | at most 7% | 0.0% to 3.1% | 3.8% | fast_cold, seed 10 | extracted |
| search length | at most 20 cycles | 18 | 18 | every run | extracted |
| final code | 2 to 29 | 14 to 19 | 5 to 26 | slow_hot, fast_cold | extracted |
| one DAC LSB, share of 3 mA (out of reach) | 1.5% to 1.8% | 1.65% | 1.43% to 1.90% | slow_hot, fast_cold | extracted |
| 60 GHz burst gain, whole circuit | at least 10 dB | 16.2 dB | 12.2 dB (12.0 dB at the crossings) | slow_hot (slow_bcs_hot) | extracted |
| reference start-up, 20 ns ramp | at most 60 ns | 44.8 ns | 58.1 ns | slow_hot | extracted |
| model S21 against the transistors, at 60 GHz and over 57 to 64 GHz | at most 1 dB | 0.05, 0.08 dB | 0.11, 0.11 dB | fast_cold | model |
| input 1 dB compression (stretch, unmet) | at least -20 dBm | -24.1 dBm | -28.2 dBm | fast_cold | model |
| logic slack, slow and fast corner, 5% derate | at least 0 ns | 0.36, 0.09 ns | | flow's own corners | routed logic |
| violations left by the detailed router | 0 | 0 | | | routed logic |
| macro area | at most 100,000 um2 | 67,986 um2 | | | layout |

The trim logic, routed by the stock OpenROAD flow on the IHP platform at 100 MHz, is a block
of 113.7 um by 113.7 um (12,919 um2, core 5,915 um2) with 136 standard cells. The macro's own
configuration passed DRC with no errors and LVS with a match. The four planted faults were
caught: the search logic's (by its testbench), the reference without its start-up branch (by
the start-up row on a 100 us ramp), a DAC unit's drain left open in the layout (by LVS), and
the lines Le and Ls exchanged in the top level (by the model's gain, 4.3 to 6.9 dB over the
corners). The CI run took 21 min 3 s on 8 cores.

`signoff/rielna.toml` ends SIGNOFF OPEN on one row, the plan's LSB window, out of reach with
three recorded attempts in `signoff/attempts/`. `signoff/rielna_crossings.toml` and
`signoff/rielna_macro.toml` end SIGNOFF PASS. The input compression point is a stretch row and
gates nothing. It is met at slow_hot only: the output power at the 1 dB point is -8.3 to
-9.2 dBm at every corner, so the input point falls as the gain rises toward fast_cold
(Datasheet, section Unmet rows). The stretch S11 of -10 dB from 57 to 64 GHz is not met at ff
transistors with wcs passives, -20 C and 2.75 V, where S11 from 58 to 62 GHz reads -9.98 dB
(second reading, scratch runs of the CI run of commit 5726186's deck) and -9.95 dB at the
stored code (CI run of commit 5726186). The CI run's trimmed rf figures at that crossing are
withdrawn, and the Crossings document, section What the runs gave, gives the second reading.
`signoff/pending` lists both stretch misses, the misses of the run of every block's bench at the
crossings (Crossings document), which is made once outside CI, and the least K at code 0 that
the crossings' rf runs print at fast_wcs_cold (1.198 against the plan's 1.2, CI run of commit
5726186).

## Quick start

On a machine with the tools listed below, from the repository's root:

    make setup
    make check

`make setup` installs the Python packages that the project imports (numpy, scikit-rf, pytest
and matplotlib, from `requirements.txt`). `make check` builds the trim logic for ngspice's
d_cosim, compiles the channel model with OpenVAF, draws the macro's GDS with KLayout, extracts
it and joins its parallel fingers, runs the pytest suite, and then runs `signoff run` on every
configuration in `signoff/`: `rielna_macro.toml` checks the drawn macro alone (DRC, LVS,
extraction and its own rows), `rielna.toml` runs every bench on the extracted macro, the
channel model's bench and the logic's OpenROAD flow, and `rielna_crossings.toml` runs the rf,
function and supply_stress benches at the four crossings. CI runs the same two commands in
`.ci/run`, which also installs the system packages and prints `signoff/pending` at the end.

While designing, `make sim BENCH=rf CORNER=slow_hot` runs one bench at one corner, and
`make flow` takes the trim logic through the OpenROAD flow alone. After `make check`,
`make curves` runs the trim bench at tt, collects the datasheet's curve data and the Touchstone
file of each corner into `doc/data/` from the check's rf runs, and plots them; `make plot` plots
again from the committed data and the GDS. `make crossings` runs each block's shortest bench at
the crossings of supply, temperature and process (see the Crossings document), and
`make compression` sweeps the transistors' input power at 60 GHz against the channel model at tt
and slow_hot. Both are run once by hand and not in CI.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: it runs the benches at every corner and mismatch seed and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 with XSPICE | every circuit simulation, with d_cosim for the logic |
| Verilator 5 | the logic testbench and the cosimulated logic (through `ngspice vlnggen`) |
| Icarus Verilog 13 | the logic's reset test |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models and standard cells |
| Python 3.11, numpy, scikit-rf, pytest | the RF measurement code `rfmeas/` and its tests |
| KLayout 0.30 with the kit's PCells | the macro's layout (`layout/`), run as `klayout -zz` |
| Magic and netgen | LVS and capacitance extraction of the macro, run by `signoff` (also through `signoff extract` for the joined netlist) |
| OpenVAF | compiles the Verilog-A channel model `model/rielna_lna.va` for ngspice |
| OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys with `read_slang` | the trim logic from RTL to a routed block (`flow/`) |
| matplotlib | the datasheet's curves (`doc/curves.py`), outside CI |
| make, patch | the build, and the planted faults that `signoff` applies |

## Repository

| folder | contents |
|---|---|
| `cells/` | one block a file: `lna_core`, `bias_replica`, `trim_dac`, `bias_reference`, `comparator`, the macro `rielna_macro`, the top `rielna`, the lumped `line` and the estimated wire loads |
| `rtl/` | `trim_sar.sv` and the cosimulated top `trim_sar_cosim.sv` |
| `model/` | the Verilog-A channel model and its fit `fit.py` |
| `flow/` | the OpenROAD flow script of the trim logic, its settings and constraints |
| `layout/` | the KLayout scripts that draw the macro, its plot, and `join_devices.py`, which joins the extracted netlist's parallel fingers |
| `benches/` | the ngspice testbenches `rf`, `headroom`, `supply_stress`, `trim`, `settle`, `function`, `reference`, `comparator` and `macro_dc`, the loop-gain script `reference_loop.py` and the channel model's bench `model.py`, each with its decks |
| `rfmeas/` | Touchstone and `.noise` readers, S21, S11, K, B1 and NF at 290 K |
| `tests/` | pytest cases, the logic testbenches and the planted faults |
| `signoff/` | the sign-off configurations (`rielna`, `rielna_macro` and `rielna_crossings`), the copy of the locked limits, the pending list, the attempts' records, and in `signoff/crossings/` the configuration that runs every block's bench at the crossings |
| `doc/` | the datasheet with its curves and their data (`curves.py`, `data/`), the design review, the design failures, and pages on the layout, the logic, the bias reference, the comparator, the crossings and the measurements |
