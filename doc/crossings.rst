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
s21                        >= 10        13.24     14.38     10.02     17.67     dB
s21_budget                 >= 12        13.24     14.38     10.02     17.67     dB
                                                            (miss)
nf                         <= 7         3.13      3.84      4.98      2.23      dB
s11                        <= -8        -17.26    -16.07    -18.53    -13.27    dB
s11_wide (stretch)         <= -10       -15.72    -13.43    -16.08    -12.20    dB
k_min                      >= 1         2.000     1.991     3.146     1.232
k_budget                   >= 1.2       2.000     1.991     3.146     1.232
k_budget_code0             >= 1.2       2.027     1.975     3.092     1.221
b1_budget                  >= 0.1       0.141     0.167     0.167     0.141
b1_budget_code0            >= 0.1       0.141     0.167     0.168     0.141
s21_stored                 >= 10        13.26     14.44     9.91      17.68     dB
                                                            (miss)
nf_stored                  <= 7         3.14      3.82      4.99      2.23      dB
s11_stored                 <= -8        -17.14    -15.88    -18.16    -13.20    dB
power                      <= 18        11.72     9.80      9.81      11.68     mW
function_corners           >= 10        12.96     14.33     9.82      17.36     dB
                                                            (miss)
quiet_output               <= -60       -128.0    -124.9    -133.1    -127.9    dBm
vce_max (-20 / 85 C)       <= 1.6       1.214 /   1.031 /   1.049 /   1.236 /   V
                                        1.235     0.998     1.026     1.265
vce_max_untrimmed          <= 1.6       1.280     1.041     1.065     1.297     V
knee_margin (-20 / 85 C)   >= 0         0.859 /   0.683 /   0.582 /   0.921 /   V
                                        0.706     0.563     0.469     0.740
dac_lv_vds                 <= 1.32      0.517     0.496     0.495     0.632     V
stored_code (-20 / 85 C)   <= 7         2.66 /    0.78 /    1.77 /    1.71 /    %
                                        2.49      2.18      3.22      1.22
dac_lsb                    1.5 to 1.8   1.511     1.812     1.745     1.554     %
                                                  (miss)
trial_settle_lsb           <= 0.5       0.097     0.012     0.013     0.090     LSB
ref_supply                 <= 1         0.436     0.512     0.537     0.393     %
ref_temperature            <= 3         1.142     1.228     1.121     1.224     %
ref_loop_gain              <= 0.5       0.329     0.327     0.331     0.326
ref_startup                <= 60        54.2      28.9      53.7      54.6      ns
ref_startup_slow           <= 60        0         0         0         0         ns
ref_current                <= 350       236.6     299.0     297.3     238.4     uA
comparator_decision        <= 5         1.95      2.43      3.31      1.56      ns
comparator_polarity        <= 0         0         0         0         0
trim_missing_reference     >= 1         1         1         1         1
trim_restore               <= 7         0.015     0.003     0.001     0.003     %
========================== ============ ========= ========= ========= ========= ==========

For vce_max_untrimmed and dac_lv_vds the table gives the larger of the
figures at -20 and 85 C. Every block worked at every crossing: the reference
started, the search ended on a code inside 2 to 29, the comparator decided
with no wrong polarity, and the burst passed with gain.

The misses
----------

Four figures miss a limit at a crossing, three of them the specification's
10 dB of gain, all at slow_bcs_hot. Each stands in the pending list with its
figure.

- S21 at slow_bcs_hot: 10.02 dB trimmed, 9.91 dB at the code stored at
  2.5 V and 27 C, and 9.82 dB for the burst in the whole circuit, against
  the specification's 10 dB and the plan's 12 dB. Slow transistors at 85 C
  and the low supply give the least gain, as at slow_hot in CI (10.59 dB),
  and the fast passives detune the tanks further. The extracted wiring
  capacitance cost about 0.9 dB here against the schematic (10.91 dB). The
  gain at the slow end is held down by K at fast_cold, and the three
  recorded retunes for the S21 budget address the same limit.
- ``dac_lsb``, 1.812% at fast_hot_low, 0.012% over the plan's 1.8%: the same
  rppd spread that gives 1.43% to 1.89% over the four corners.

The bias reference's start-up at slow_bcs_hot, 77.0 ns in the first run on
the extracted macro, is now 53.7 ns, since the DAC's unit sinks were made
1.06 um by 4 um (Design failures, section The reference started late at a
crossing).
