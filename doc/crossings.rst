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

All figures are from the run above, on the schematic with the estimated
wire loads, on the design committed with this document. "Miss" marks a
figure outside its limit.

========================== ============ ========= ========= ========= ========= ==========
Row                        Limit        slow_cold fast_hot  slow_bcs  fast_wcs  Unit
                                        _high     _low      _hot      _cold
========================== ============ ========= ========= ========= ========= ==========
s21                        >= 10        14.12     15.56     10.91     18.70     dB
s21_budget                 >= 12        14.12     15.56     10.91     18.70     dB
                                                            (miss)
nf                         <= 7         3.09      3.72      4.85      2.21      dB
s11                        <= -8        -15.15    -12.11    -16.66    -11.79    dB
s11_wide (stretch)         <= -10       -13.73    -10.18    -14.32    -10.82    dB
k_min                      >= 1         1.732     1.592     2.743     1.032
k_budget                   >= 1.2       1.732     1.592     2.743     1.032
                                                                      (miss)
k_budget_code0             >= 1.2       1.720     1.588     2.919     1.030
                                                                      (miss)
b1_budget                  >= 0.1       0.141     0.167     0.167     0.141
b1_budget_code0            >= 0.1       0.141     0.167     0.167     0.141
s21_stored                 >= 10        14.16     15.61     10.68     18.83     dB
nf_stored                  <= 7         3.09      3.71      4.90      2.20      dB
s11_stored                 <= -8        -15.06    -11.88    -16.35    -11.63    dB
code found / stored code                11 / 10   22 / 23   20 / 22   12 / 11
power                      <= 18        11.72     9.81      9.81      11.68     mW
function_corners           >= 10        13.85     15.43     10.71     18.48     dB
quiet_output               <= -60       -128.8    -124.0    -132.1    -127.0    dBm
vce_max (-20 / 85 C)       <= 1.6       1.214 /   1.031 /   1.049 /   1.235 /   V
                                        1.235     0.998     1.026     1.265
vce_max_untrimmed          <= 1.6       1.280     1.041     1.065     1.297     V
knee_margin (-20 / 85 C)   >= 0         0.859 /   0.683 /   0.582 /   0.921 /   V
                                        0.706     0.563     0.469     0.740
dac_lv_vds                 <= 1.32      0.518     0.483     0.418     0.634     V
stored_code (-20 / 85 C)   <= 7         2.66 /    0.78 /    1.78 /    1.71 /    %
                                        2.49      2.19      3.22      1.22
dac_lsb                    1.5 to 1.8   1.510     1.811     1.746     1.553     %
                                                  (miss)
trial_settle_lsb           <= 0.5       0.084     0.017     0.015     0.078     LSB
ref_supply                 <= 1         0.445     0.513     0.536     0.405     %
ref_temperature            <= 3         1.147     1.229     1.122     1.231     %
ref_loop_gain              <= 0.5       0.329     0.327     0.330     0.326
ref_startup                <= 60        57.2      45.3      71.5      58.7      ns
                                                            (miss)
ref_startup_slow           <= 60        0         0         0         0         ns
ref_current                <= 350       236.3     298.8     297.2     238.1     uA
comparator_decision        <= 5         1.95      2.43      3.31      1.56      ns
comparator_polarity        <= 0         0         0         0         0
trim_missing_reference     >= 1         1         1         1         1
trim_restore               <= 7         0.014     0.007     0.006     0.004
========================== ============ ========= ========= ========= ========= ==========

For vce_max_untrimmed and dac_lv_vds the table gives the larger of the
figures at -20 and 85 C. Every
block worked at every crossing: the reference started, the search ended on
a code inside 2 to 29, the comparator decided with no wrong polarity, and
the burst passed with gain.

The misses
----------

Four figures miss a limit at a crossing. None misses a limit of the
specification; each misses a limit of the plan, and each stands in the
pending list with its figure.

- ``ref_startup``, 71.5 ns at slow_bcs_hot. A transient of the reference
  bench at that corner shows ibias within 1% at 43 ns after vcc_rf passes
  2.25 V and the DAC's full-scale sink within 0.5 LSB at 72 ns. The DAC's
  gate node settles last: 610 um2 of 6 um long gates (the reference diode
  and the units) charged by about 110 uA, with a tail near 15 ns, behind the
  mirror loop's own tail near 10 ns. A sweep of the two mirror-gate
  capacitors at that corner alone moved the figure between 52 and 95 ns and
  not monotonically, so it was not adopted as a mend: it would tune one
  crossing against the lock's corners.
- ``k_budget`` and ``k_budget_code0``, 1.03 at fast_wcs_cold. Fast
  transistors with slow (higher-Q) passives at -20 C give the most gain
  (18.7 dB), and K's margin for the layout goes; K stays above the
  specification's 1, and B1 is 0.141.
- ``s21_budget``, 10.91 dB at slow_bcs_hot: slow transistors at 85 C and the
  low supply, the same cause as the miss at slow_hot in CI.
- ``dac_lsb``, 1.811% at fast_hot_low, 0.011% over the plan's 1.8%: the same
  rppd spread that the design review's hand calculation gives at fast_cold.
