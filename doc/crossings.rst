Crossings
=========

The lock's four corners hold supply and temperature at each process's usual
pairing. The crossings set them against each other, and set the passives'
corner against the transistors'. They are the four corners of a sign-off
configuration of their own, ``signoff/rielna_crossings.toml``, which
``make check`` runs in CI. It judges the ``rf`` bench against the
specification's receive limits and the own row ``s21_band``, the
``function`` bench's burst gain, and the ``supply_stress`` bench's largest
Vce over a 20 ns power-up and a vcc_rf dropout. The plan's K budget of 1.2 is a stretch row
there. A configuration holds five corners at most, so the crossings do not
join the lock's corners.

============== ======= ======= ====== ====== ========= ===========
Corner         MOS     HBT     R, C   Supply vdd_lo    Temperature
============== ======= ======= ====== ====== ========= ===========
slow_cold_high ss      wcs     wcs    2.75 V 1.32 V    -20 C
fast_hot_low   ff      bcs     bcs    2.25 V 1.08 V    85 C
slow_bcs_hot   ss      wcs     bcs    2.25 V 1.08 V    85 C
fast_wcs_cold  ff      bcs     wcs    2.75 V 1.32 V    -20 C
============== ======= ======= ====== ====== ========= ===========

Every block's shortest bench runs at the crossings once by hand, outside CI,
with ``make crossings``::

    signoff sim -j 8 signoff/crossings/rielna_crossings.toml \
      reference reference_loop rf headroom settle comparator function \
      supply_stress trim \
      --corner slow_cold_high,fast_hot_low,slow_bcs_hot,fast_wcs_cold \
      --samples 0 --out build/signoff/crossings

That configuration includes the CI one, adds the other benches, and judges
the two rows that the crossings missed before (``ref_startup`` and
``dac_lsb``) and the comparator's decision time. The other benches' figures
are printed and read against the lock's limits below. Each bench ran once at
each crossing with no mismatch draw (``--samples 0``).

What the runs gave
------------------

The receive rows and the burst gain are from the CI run of commit b6f38a6.
The other figures are from ``make crossings`` on the same commit, run with
``-j 6``, whose receive figures are the same to the last digit. "Miss" marks
a figure outside its limit.

========================== ============ ========= ========= ========= ========= ==========
Row                        Limit        slow_cold fast_hot  slow_bcs  fast_wcs  Unit
                                        _high     _low      _hot      _cold
========================== ============ ========= ========= ========= ========= ==========
s21                        >= 10        15.32     16.92     11.93     20.15     dB
s21_band                   >= 10        13.93     16.34     11.50     18.51     dB
S21 peak                                56.5      59.0      58.5      57.0      GHz
nf                         <= 7         3.13      3.64      4.88      2.20      dB
s11                        <= -8        -14.22    -13.44    -17.77    -10.35    dB
s11_wide (stretch)         <= -10       -13.84    -11.92    -15.76    -10.10    dB
k_min                      >= 1         2.041     1.901     3.196     1.295
k_budget (stretch)         >= 1.2       2.041     1.901     3.196     1.295
K at code 0                (plan 1.2)       1.977     1.834     (not      1.205
                                                            stated)
b1_min                     >= 0         0.140     0.166     0.166     0.139
B1 at code 0               (plan 0.1)       0.140     0.166     0.157     0.140
s21_stored                 >= 10        15.42     16.72     11.78     20.40     dB
nf_stored                  <= 7         3.12      3.66      4.90      2.17      dB
s11_stored                 <= -8        -14.14    -13.46    -17.51    -9.98     dB
burst_gain                 >= 10        15.14     16.93     11.95     19.98     dB
power                      <= 18        11.73     9.82      9.82      11.69     mW
quiet_output               <= -60       -127.2    -123.7    -132.2    -128.8    dBm
vce_max                    <= 1.6       1.217     1.029     1.065     1.212     V
vce_max_untrimmed          <= 1.6       1.227     1.047     1.093     1.233     V
knee_margin                >= 0         0.857     0.531     0.431     0.945     V
dac_lv_vds                 <= 1.32      0.479     0.483     0.418     0.596     V
stored_code                <= 7         2.67      2.20      3.24      1.71      %
dac_lsb                    1.5 to 1.8   1.514     1.816     1.749     1.557     %
                                                  (miss)
trial_settle_lsb           <= 0.5       0.096     0.017     0.016     0.089     LSB
ref_supply                 <= 1         0.440     0.519     0.542     0.398     %
ref_temperature            <= 3         1.131     1.214     1.110     1.211     %
ref_loop_gain              <= 0.5       0.329     0.327     0.330     0.326
ref_startup                <= 60        57.0      46.6      77.4      58.4      ns
                                                            (miss)
ref_startup_slow           <= 60        0         0         0         0         ns
ref_current                <= 350       237.2     300.0     298.3     239.0     uA
comparator_decision        <= 5         1.95      2.43      3.31      1.56      ns
comparator_polarity        <= 0         0         0         0         0
trim code                  2 to 29      11        22        20        12
trim error                 <= 7         0.82      0.46      0.14      0.59      %
========================== ============ ========= ========= ========= ========= ==========

The headroom figures are at each crossing's own temperature, since the
configuration of the crossings asks for no second temperature. The receive
rows of CI are judged at the trimmed code, and K and B1 at code 0 are printed
by the same runs. K at code 0 is not stated at slow_bcs_hot, where the bench
read 7.66 against 3.20 trimmed: at tt its code-0 figure moved by up to 0.27
with changes that should not move it (Design failures, section K at code 0
moved with an unrelated plate). Every block worked at every
crossing: the reference started, the search ended on a code inside 2 to 29
in 18 cycles, the comparator decided with no wrong polarity, and the burst
passed with gain.

The misses
----------

Two figures miss a limit of the plan at a crossing. Each stands in the
pending list with its figure. No limit of the specification is missed.

- ``ref_startup``, 77.4 ns at slow_bcs_hot against 60 ns. The DAC's gate
  node, 610 um2 of 6 um long gates charged by about 110 uA, settles last
  (Design failures, section The reference started late at a crossing).
  Units 4 um long brought it to 53.7 ns, but in the CI run of commit
  70fc0de they took S21 at slow_hot under the specification's 10 dB at the
  stored code and the headroom bench lost its operating point at fast_cold,
  so they were not kept (Design failures, section Shorter DAC units loaded
  vb1 at slow_hot). They have not been tried on the present core.
- ``dac_lsb``, 1.816% at fast_hot_low, 0.016% over the plan's 1.8%: the same
  rppd spread that gives 1.43% to 1.90% over the four corners.
