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

The receive rows, the burst gain, the power, the quiet output and the
supply-step Vce are from the CI run of commit 5726186, except the trimmed
``rf`` figures at fast_wcs_cold, which are withdrawn (below). The other
figures are from ``make crossings`` on commit b6f38a6, run with ``-j 6``, and
were not run again: that commit differs from this one in vb2's divider
plate, which returns to gnd there. "Miss" marks a figure outside its limit,
and "second" a second reading.

========================== ============ ========= ========= ========= ========== ==========
Row                        Limit        slow_cold fast_hot  slow_bcs  fast_wcs   Unit
                                        _high     _low      _hot      _cold
========================== ============ ========= ========= ========= ========== ==========
s21                        >= 10        15.37     16.93     11.95     20.35      dB
                                                                      (second)
s21_band                   >= 10        13.97     16.33     11.51     not stated dB
S21 peak                                56.0      59.0      58.0      not stated GHz
nf                         <= 7         3.12      3.64      4.88      not stated dB
s11                        <= -8        -14.16    -13.43    -17.79    -9.98      dB
                                                                      (second)
s11_wide (stretch)         <= -10       -13.77    -11.91    -15.77    >= -9.98   dB
                                                                      (miss)
k_min                      >= 1         2.017     1.890     3.168     1.228
                                                                      (second)
k_budget (stretch)         >= 1.2       2.017     1.890     3.168     1.228
                                                                      (second)
K at code 0                (plan 1.2)   1.970     1.794     3.129     1.198
                                                                      (miss)
b1_min                     >= 0         0.140     0.166     0.166     not stated
B1 at code 0               (plan 0.1)   0.140     0.166     0.166     0.140
s21_stored                 >= 10        15.42     16.82     11.80     20.41      dB
nf_stored                  <= 7         3.12      3.65      4.90      2.17       dB
s11_stored                 <= -8        -14.12    -13.35    -17.52    -9.95      dB
burst_gain                 >= 10        15.14     16.95     11.96     19.99      dB
power                      <= 18        11.73     9.82      9.82      11.69      mW
quiet_output               <= -60       -132.2    -129.2    -133.4    -130.1     dBm
vce_supply_steps           <= 1.6       1.524     1.276     1.330     1.503      V
vce_max                    <= 1.6       1.217     1.029     1.065     1.212      V
vce_max_untrimmed          <= 1.6       1.227     1.047     1.093     1.233      V
knee_margin                >= 0         0.857     0.531     0.431     0.945      V
dac_lv_vds                 <= 1.32      0.479     0.483     0.418     0.596      V
stored_code                <= 7         2.67      2.20      3.24      1.71       %
dac_lsb                    1.5 to 1.8   1.514     1.816     1.749     1.557      %
                                                  (miss)
trial_settle_lsb           <= 0.5       0.096     0.017     0.016     0.089      LSB
ref_supply                 <= 1         0.440     0.519     0.542     0.398      %
ref_temperature            <= 3         1.131     1.214     1.110     1.211      %
ref_loop_gain              <= 0.5       0.329     0.327     0.330     0.326
ref_startup                <= 60        57.0      46.6      77.4      58.4       ns
                                                            (miss)
ref_startup_slow           <= 60        0         0         0         0          ns
ref_current                <= 350       237.2     300.0     298.3     239.0      uA
comparator_decision        <= 5         1.95      2.43      3.31      1.56       ns
comparator_polarity        <= 0         0         0         0         0
trim code                  2 to 29      11        22        20        12
trim error                 <= 7         0.82      0.46      0.14      0.59       %
========================== ============ ========= ========= ========= ========== ==========

The headroom figures are at each crossing's own temperature, since the
configuration of the crossings asks for no second temperature. The receive
rows of CI are judged at the trimmed code, and K and B1 at code 0 are printed
by the same runs.

The trimmed ``rf`` run at fast_wcs_cold in that CI run gives S21 18.82 dB,
least K 1.684 and S11 -11.80 dB from 58 to 62 GHz, which the same deck with
vb2's divider plate drawn 1 um shorter or taller does not repeat. Its
figures are withdrawn here and in the datasheet's Crossings table (Design
failures, section One rf run at a crossing read 1.5 dB low and K 0.46 high).
The second reading is from scratch runs of that CI run's deck with the plate
edited in its netlist to 42 and 44 um tall instead of 43 um, which agree
with each other: S21 20.35 dB, least K 1.228 and S11 -9.98 dB. The
stored-code run of the same CI run gives 20.41 dB and -9.95 dB there. The
second reading took no least S21 from 57 to 64 GHz, S21 peak, NF or B1, so
those are not stated at that crossing; S11 from 57 to 64 GHz is at least the
-9.98 dB of 58 to 62 GHz. The specification's binding limits and the plan's
K of 1.2 hold in both readings, the K by 0.03 in the second; the stretch S11
of -10 dB from 57 to 64 GHz does not hold in the second (The misses, below).

Every block worked at every
crossing: the reference started, the search ended on a code inside 2 to 29
in 18 cycles, the comparator decided with no wrong polarity, and the burst
passed with gain.

The misses
----------

Three figures miss a limit of the plan at a crossing. Each stands in the
pending list with its figure. No binding limit of the specification is
missed. One stretch aim of the specification is missed too; it gates
nothing, no row judges it at the crossings, and it stands in the pending
list.

- S11 at most -10 dB from 57 to 64 GHz (``s11_wide``, stretch), at
  fast_wcs_cold: S11 from 58 to 62 GHz alone reads -9.98 dB in the second
  reading and -9.95 dB at the stored code in the CI run of commit 5726186.
  The CI run's trimmed -11.47 dB is withdrawn with that run's other
  trimmed figures there.

- K at code 0 with vdd_lo off, 1.198 at fast_wcs_cold against the plan's
  1.2 (CI run of commit 5726186; 1.205 in the CI run of commit b6f38a6, and
  1.191 in a scratch run of the same deck with vb2's plate drawn 42 um
  tall). It is printed by the crossings' ``rf`` runs and judged
  by no row there; at the four corners its row ``k_budget_code0`` holds.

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
