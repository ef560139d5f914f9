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

All figures below are from the schematic (transistors with estimated wire loads), because the
macro is not drawn yet. They were made by `signoff run signoff/rielna.toml` in a CI run (`.ci/run` on a fresh clone with an empty HOME) of these sources and
copied from its `build/signoff/rielna/spec/table.md`. Worst is over the four corners (tt, slow_cold,
slow_hot, fast_cold), both temperature ends where the row asks for them, and 20 mismatch seeds
where the row has samples.

| figure | limit | tt | worst | where |
|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 14.9 dB | 11.2 dB | slow_hot |
| S21 against the plan's budget (pending) | at least 12 dB | 14.9 dB | 11.2 dB | slow_hot |
| NF at 60 GHz, 50 ohm source at 290 K | at most 7 dB | 3.31 dB | 4.35 dB | slow_hot |
| S11, 58 to 62 GHz | at most -8 dB | -16.4 dB | -12.3 dB | fast_cold |
| S11, 57 to 64 GHz (stretch) | at most -10 dB | -14.6 dB | -10.4 dB | fast_cold |
| least K, 1 to 120 GHz, trimmed (plan: 1.2) | above 1 | 1.64 | 1.26 | fast_cold |
| least B1, 1 to 120 GHz, trimmed (plan: 0.1) | above 0 | 0.153 | 0.139 | slow_hot |
| least K and B1 at code 0, vdd_lo off | above 1, above 0 | 1.68, 0.153 | 1.29, 0.139 | fast_cold, slow_hot |
| S21, NF, S11 at the code stored at 2.5 V and 27 C | 10 dB, 7 dB, -8 dB | 14.9, 3.31, -16.4 dB | 10.8, 4.44, -12.6 dB | slow_hot, slow_hot, fast_cold |
| largest Vce of Q1 and Q2 | at most 1.6 V | 1.11 V | 1.33 V | fast_cold, 85 C |
| least Vce above the fT knee | at least 0 V | 0.65 V | 0.41 V | slow_cold, 85 C |
| largest Vce, untrimmed states | at most 1.6 V | 1.12 V | 1.33 V | fast_cold, 85 C |
| largest lv NMOS Vds in the DAC | at most 1.32 V | 0.47 V | 0.62 V | fast_cold, 85 C |
| power, both rails, after the search | at most 18 mW | 10.7 mW | | tt only |
| core current error after the search | at most 7% (aim 2.5%) | 2.8% | 3.1% | slow_hot, seed 20 |
| search length | at most 20 cycles | 18 | 18 | every run |
| core current error before the search (reported) | none | -1.2% to 5.1% | -15.0% to 19.2% | slow_hot, fast_cold |
| final code | 2 to 29 | 14 to 20 | 5 to 27 | slow_hot, fast_cold |
| trim_fail with no tester current | raised | raised | | tt only |
| core current after power cycle and trim_load | within 7% | 0.00% | | tt only |
| trim_fail, fast process at 2.75 V and 85 C | low | | low in 20 seeds | fast_cold, 85 C |
| stored code held over supply and temperature | within 7% | 1.6% to 2.1% | 3.3% | slow_cold, 85 C |
| one DAC LSB, share of 3 mA (pending) | 1.5% to 1.8% | 1.65% | 1.43% to 1.89% | slow_hot, fast_cold |
| trial bit at its strobe against its final value | within 0.5 LSB | 0.016 LSB | 0.10 LSB | slow_hot |
| reference: ibias over 2.25 to 2.75 V | at most 1% | 0.45% | 0.51% | slow_hot |
| reference: ibias over -20 to 85 C | at most 3% | 1.19% | 1.19% | tt |
| reference: mirror loop gain, T at 1 kHz and largest \|T\| | 0.05 to 0.5 | 0.328 | 0.330 | slow_hot |
| reference: start-up on a 20 ns ramp | at most 60 ns | 47.1 ns | 55.2 ns | slow_hot |
| reference: start-up on a 100 us ramp | at most 60 ns | 0 ns | 0 ns | every corner |
| reference: ibias sigma/mean, 20 seeds | at most 1.5% | 1.19% | | tt only |
| reference: own current | at most 350 uA | 263 uA | 290 uA | fast_cold |
| 60 GHz burst gain, whole circuit | at least 10 dB | 14.7 dB | 11.1 dB | slow_hot |
| output before the burst | at most -60 dBm | -128.6 dBm | -121.2 dBm | fast_cold |
| comparator offset sigma, 20 seeds | at most 1.5 mV | 0.94 mV | | tt only |
| comparator decision, 1 mV overdrive | at most 5 ns | 2.2 ns | 3.3 ns | slow_hot |
| comparator polarity errors | 0 | 0 | 0 | every corner |
| logic testbench failures | 0 | 0 | | no corner |
| logic outputs unknown after reset | 0 | 0 | | no corner |

The two planted faults, the search logic's and the reference without its start-up branch, were
both caught in the same run (the latter by the start-up row on a 100 us ramp). The same run took
28 minutes on 8 cores.

The Verilog-A model, the OpenROAD flow of the logic and the drawn macro are not built yet, so
their rows stand in `signoff/pending` with the S21 budget, the LSB window and the crossings'
misses.

## Quick start

On a machine with the tools listed below, from the repository's root:

    make setup
    make check

`make setup` installs the Python packages that the measurement code imports (scikit-rf and
pytest, from `requirements.txt`). `make check` builds the trim logic for ngspice's d_cosim,
draws the macro's GDS with KLayout, runs the pytest suite, and then runs `signoff run` on
every configuration in `signoff/`: `rielna_macro.toml` checks the drawn macro alone (DRC,
LVS, extraction and its own row), and `rielna.toml` runs every bench on the extracted macro. CI
runs the same two commands in `.ci/run`, which also installs the system packages and prints
`signoff/pending` at the end.

While designing, `make sim BENCH=rf CORNER=slow_hot` runs one bench at one corner.
`make crossings` runs each block's shortest bench at the crossings of supply, temperature and
process (see the Crossings document). It is run once by hand and not in CI.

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
| Magic and netgen | LVS and capacitance extraction of the macro, run by `signoff` |
| make, patch | the build, and the planted faults that `signoff` applies |

## Repository

| folder | contents |
|---|---|
| `cells/` | one block a file: `lna_core`, `bias_replica`, `trim_dac`, `bias_reference`, `comparator`, the macro `rielna_macro`, the top `rielna`, the lumped `line` and the estimated wire loads |
| `rtl/` | `trim_sar.sv` and the cosimulated top `trim_sar_cosim.sv` |
| `benches/` | the ngspice testbenches `rf`, `headroom`, `trim`, `settle`, `function`, `reference` and `comparator`, and the loop-gain script `reference_loop.py` with its deck |
| `rfmeas/` | Touchstone and `.noise` readers, S21, S11, K, B1 and NF at 290 K |
| `tests/` | pytest cases, the logic testbenches and the planted faults |
| `signoff/` | the sign-off configuration, its copy of the locked limits, the pending list, and the crossings configuration in `signoff/crossings/` |
| `doc/` | the design review, the design failures, and pages on the logic, the comparator and the measurements |
