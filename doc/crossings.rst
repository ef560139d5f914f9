Crossings
=========

The lock's four corners hold supply and temperature at each process's usual
pairing. The crossings set them against each other, and set the passives'
corner against the transistors'. They are run once by hand, outside CI, with
``make crossings``, which runs::

    signoff sim -j 8 signoff/crossings/rielna_crossings.toml \
      reference reference_loop rf headroom settle comparator function trim \
      --corner slow_cold_high,fast_hot_low,slow_bcs_hot,fast_wcs_cold \
      --samples 0 --out build/signoff/crossings

The configuration includes the sign-off configuration and adds four corners.

============== ======= ======= ====== ====== ========= ===========
Corner         MOS     HBT     R, C   Supply vdd_lo    Temperature
============== ======= ======= ====== ====== ========= ===========
slow_cold_high ss      wcs     wcs    2.75 V 1.32 V    -20 C
fast_hot_low   ff      bcs     bcs    2.25 V 1.08 V    85 C
slow_bcs_hot   ss      wcs     bcs    2.25 V 1.08 V    85 C
fast_wcs_cold  ff      bcs     wcs    2.75 V 1.32 V    -20 C
============== ======= ======= ====== ====== ========= ===========

Each bench ran once at each corner with no mismatch draw (``--samples 0``),
so the trim bench ran only its two fixed cases (the missing tester
reference and the restore after a power cycle); ``trim_error`` and the code
range over seeds were not run at the crossings. The headroom rows run at
-20 C and 85 C on each corner's process and supply, as they do in CI.

What the run gave
-----------------

All figures are from the run above on the extracted macro (the joined netlist
that ``make extract`` writes), with the bias reference, the comparator and the
lines as schematics, on the design committed with this document. "Miss" marks
a figure outside its limit. An earlier run on the schematic, before the
macro was drawn, gave 10.91 dB of S21 and 10.71 dB for the burst at
slow_bcs_hot, 71.5 ns of start-up there, and a least K of 1.032 at
fast_wcs_cold, below the plan's 1.2.

========================== ============ ========= ========= ========= ========= ==========
Row                        Limit        slow_cold fast_hot  slow_bcs  fast_wcs  Unit
                                        _high     _low      _hot      _cold
========================== ============ ========= ========= ========= ========= ==========
s21                        >= 10        13.24     14.58     10.05     17.68     dB
s21_budget                 >= 12        13.24     14.58     10.05     17.68     dB
                                                            (miss)
nf                         <= 7         3.14      3.80      4.97      2.23      dB
s11                        <= -8        -17.26    -16.06    -18.55    -13.26    dB
s11_wide (stretch)         <= -10       -15.72    -13.40    -16.10    -12.19    dB
k_min                      >= 1         2.006     1.856     3.120     1.221
k_budget                   >= 1.2       2.006     1.856     3.120     1.221
k_budget_code0             >= 1.2       1.972     1.898     3.804     1.249
b1_budget                  >= 0.1       0.141     0.167     0.167     0.141
b1_budget_code0            >= 0.1       0.141     0.167     0.166     0.141
s21_stored                 >= 10        12.99     14.41     9.90      17.75     dB
                                                            (miss)
nf_stored                  <= 7         3.20      3.83      4.99      2.22      dB
s11_stored                 <= -8        -17.28    -15.89    -18.16    -13.14    dB
power                      <= 18        11.72     9.81      9.81      11.68     mW
function_corners           >= 10        12.96     14.34     9.82      17.36     dB
                                                            (miss)
quiet_output               <= -60       -128.0    -124.8    -131.6    -128.2    dBm
vce_max (-20 / 85 C)       <= 1.6       1.214 /   1.031 /   1.049 /   1.235 /   V
                                        1.235     0.998     1.026     1.265
vce_max_untrimmed          <= 1.6       1.280     1.041     1.065     1.297     V
knee_margin (-20 / 85 C)   >= 0         0.859 /   0.683 /   0.582 /   0.921 /   V
                                        0.706     0.562     0.470     0.740
dac_lv_vds                 <= 1.32      0.518     0.483     0.418     0.634     V
stored_code (-20 / 85 C)   <= 7         2.66 /    0.78 /    1.78 /    1.71 /    %
                                        2.49      2.19      3.22      1.22
dac_lsb                    1.5 to 1.8   1.510     1.811     1.746     1.553     %
                                                  (miss)
trial_settle_lsb           <= 0.5       0.095     0.015     0.014     0.088     LSB
ref_supply                 <= 1         0.436     0.512     0.537     0.393     %
ref_temperature            <= 3         1.142     1.228     1.121     1.224     %
ref_loop_gain              <= 0.5       0.329     0.327     0.331     0.326
ref_startup                <= 60        56.4      46.3      77.0      58.4      ns
                                                            (miss)
ref_startup_slow           <= 60        0         0         0         0         ns
ref_current                <= 350       236.6     299.0     297.3     238.4     uA
comparator_decision        <= 5         1.95      2.43      3.31      1.56      ns
comparator_polarity        <= 0         0         0         0         0
trim_missing_reference     >= 1         1         1         1         1
trim_restore               <= 7         0.016     0.004     0.010     0.003     %
========================== ============ ========= ========= ========= ========= ==========

For vce_max_untrimmed and dac_lv_vds the table gives the larger of the
figures at -20 and 85 C. Every block worked at every crossing: the reference
started, the search ended on a code inside 2 to 29, the comparator decided
with no wrong polarity, and the burst passed with gain.

The misses
----------

Five figures miss a limit at a crossing, three of them the specification's
10 dB of gain, all at slow_bcs_hot. Each stands in the pending list with its
figure.

- S21 at slow_bcs_hot: 10.05 dB trimmed, 9.90 dB at the code stored at
  2.5 V and 27 C, and 9.82 dB for the burst in the whole circuit, against
  the specification's 10 dB and the plan's 12 dB. Slow transistors at 85 C
  and the low supply give the least gain, as at slow_hot in CI (10.59 dB),
  and the fast passives detune the tanks further. The extracted wiring
  capacitance cost about 0.9 dB here against the schematic (10.91 dB). The
  gain at the slow end is held down by K at fast_cold, and the three
  recorded retunes for the S21 budget address the same limit.
- ``ref_startup``, 77.0 ns at slow_bcs_hot against 60 ns. ibias settles
  within 1% well inside the limit; the DAC's gate node, 610 um2 of 6 um long
  gates charged by about 110 uA, settles last, with a tail near 15 ns
  behind the mirror loop's own tail near 10 ns. Units 4 um long brought it
  to 53.7 ns but took S21 at slow_hot under the specification's 10 dB at
  the stored code, so they were not kept (Design failures, section Shorter
  DAC units loaded vb1 at slow_hot).
- ``dac_lsb``, 1.811% at fast_hot_low, 0.011% over the plan's 1.8%: the same
  rppd spread that gives 1.43% to 1.89% over the four corners.
