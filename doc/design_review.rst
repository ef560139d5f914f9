Design review
=============

The plan was reviewed once before design work, by reviewers who had no part
in it and who worked each case by hand from the kit's model cards. A second
set of cases came later from a reading of the plan and the specification,
with nothing simulated. A third review read the curves of the extracted
macro (P1 and P2). Every case that held is listed below with the run that
now covers it. The sign-off rows named here are in ``signoff/rielna.toml``
and its locked limits, and those of the crossings in
``signoff/rielna_crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covering test or run
   * - R1
     - RE with its bypass CE below Le is capacitive from a few GHz to the
       Le-CE resonance, so Q1's base (and Q2's through Cm) shows negative
       resistance and K or B1 fails near 14 GHz.
     - high
     - Each base is fed through a stabilising branch, Rstab in series with a
       line-and-MIM tank resonant at 60 GHz. CE is 7.5 pF (two plates), which
       moves the Le-CE resonance down to about 8 GHz by hand arithmetic, and
       resistors across Ls and Lc lower the interstage and load Q near 45 GHz.
     - ``rf`` k_min, b1_min (1 to 120 GHz in 0.5 GHz steps) at every
       corner, k_min_code0 and b1_min_code0, and ``function`` quiet_out_dbm
       at every corner.
   * - R2
     - ngspice gives the 50 ohm source its noise at the circuit temperature,
       so a true NF of 7.5 dB reads 6.76 dB at 85 C.
     - high
     - The ``rf`` bench uses port sources, which add no noise in
       ``.noise``, and ``rfmeas`` adds the source's share at 290 K.
     - pytest: matched 3 dB attenuator at 85 C gives 3.49 dB, through port
       sources and through a source resistor at the run temperature.
       ``rf`` nf_60g_db at slow_hot and slow_cold.
   * - R3
     - The DAC range and LSB could not cover the 1.9 : 1 bias spread, and
       slow_cold sat at code 0.
     - high
     - ibias and the DAC's reference current both come from the bias
       reference, so one LSB is a fixed fraction of the bias current, and
       the spread that the DAC must cover is the reference's spread with
       rppd (about 1.25 : 1) rather than that of a resistor from vcc_rf.
     - Own row ``trim_code_range`` (code 2 to 29 at every corner, 20 seeds),
       beside ``trim_error`` and ``pretrim_spread``.
   * - R4
     - A trimmed code could not be restored after power-up, and the reset
       code is 13% to 39% off at the slow and fast corners.
     - high
     - trim_load writes trim_code_in with the half unit on and raises
       trim_done.
     - ``logic_bench`` restore case. Own row ``trim_restore``: a power
       cycle and trim_load of the code read out, at tt.
   * - R5
     - A one-diode vb2 divider cannot hold both Vce bounds over supply and
       temperature.
     - medium
     - Two stacked diodes in the divider's lower leg (vb2 slope 0.72).
     - ``headroom`` vce_max_v, knee_margin_v, vce1_v and vce2_v at -20 C and
       85 C at every corner.
   * - R6
     - The search ends 0 to 1 LSB high, and the line resistance, tester
       impedance and DAC step errors were not budgeted.
     - medium
     - Half-unit sink after the search, Rs = 8 (RE + Le's DC resistance)
       with an explicit line copy, iref set for the known offsets, unit
       sources of 18 um2.
     - ``trim`` icore_signed_err_pct over 20 seeds at every corner, and the
       ``logic_bench`` case with the threshold on a code boundary.
   * - R7
     - With vdd_lo absent or at code 0, vb1 rises above the lv NMOS limit
       and K was checked only at the trimmed code.
     - medium
     - An hv NMOS cascode with its gate on vdd_lo above every DAC group.
     - ``headroom`` vb1_max_v, vce_max_untrimmed_v and dac_vds_max_v at
       code 0 with vdd_lo off and at 10000. ``rf`` k_min_code0 and
       b1_min_code0 at every corner.
   * - R8
     - With the tester current missing the search returns 11111 and
       trim_done, a plausible code at fast_cold.
     - medium
     - trim_fail rises when a search ends on 00000 or 11111, and the trim
       procedure rejects such a part.
     - ``logic_bench`` comparator stuck high and stuck low. Own row
       ``trim_missing_reference`` (iref = 0 at tt must raise trim_fail).
   * - Second review, case 1
     - A code trimmed at 2.5 V and 27 C and restored by trim_load does not
       hold the core current over supply and temperature, because IR =
       (vcc_rf - vb1) / RB follows the supply.
     - high
     - RB and the DAC's own reference resistor are gone. ibias and idac
       come from the bias reference, a bandgap-referenced current on
       vcc_rf, reviewed once more as R9 to R13.
     - Own row ``stored_code`` (``headroom`` icore_stored_err_pct at most 7%
       at every corner and both temperature ends), and the ``rf`` rows
       ``s21_stored``, ``nf_stored`` and ``s11_stored`` at the stored code.
   * - Second review, case 2
     - A fast part trimmed at 2.75 V and 85 C needs more sink current than
       at -20 C and could end on 11111.
     - medium
     - Held for the plan's centring. The unit sink was widened by 20% and
       centring was set again with the bias reference (R12).
     - Own row ``trim_fast_hot`` (fast_cold process at 85 C, 20 seeds, must
       end with trim_fail low), and ``headroom`` code at fast_cold at 85 C.
   * - R9
     - When the 8-unit group turns on (code 16 to 24), its units leave
       triode and release channel charge onto the DAC's gate node, so the
       core current is about 0.8 LSB short of its final value at the strobe.
     - high
     - Every group's current is steered by a switch pair to vb1 or to a dump
       path into vdd_lo with the same switch and hv cascode, so no unit
       leaves saturation and the unit drains hold still. idac is about
       100 uA into a reference diode of 16 units.
     - Own row ``trial_settle_lsb`` (``settle``: core current and vsense at
       the strobe, 20 ns after the 16 to 24 step, within 0.5 LSB of their
       values at code 24, at every corner), and ``trim_error`` over 20
       seeds at every corner.
   * - R10
     - With idac near 19 uA, the DAC's gate node is still charging when the
       search starts, so pretrim and the first trials read wrong.
     - high
     - idac is 102 uA at tt into a reference diode of 16 units, and the
       start-up row requires the DAC's full-scale current as well as ibias.
     - Own row ``ref_startup`` (``reference``: ibias within 1% and the DAC's
       full-scale sink within 0.5 LSB, at most 60 ns after vcc_rf passes
       2.25 V on a 20 ns ramp, at every corner), and ``trim`` pretrim and
       ``trim_restore``.
   * - R11
     - A 20 ns ramp starts a self-biased cell through its capacitances, so
       a start-up shown only there says nothing about a slow ramp.
     - medium
     - The start-up branch feeds the diode stack while pb sits at the rail
       and turns itself off once the loop runs. A 100 us ramp of the
       reference alone with its loads runs at every corner.
     - Own row ``ref_startup_slow`` at every corner, and the planted fault
       ``tests/faults/reference_no_startup.patch`` (start-up drain left
       open), which that row must catch.
   * - R12
     - The reference's own mismatch, amplified by the PTAT gain, could
       close the window of codes 2 to 29 at the slow and fast corners.
     - medium
     - 32 against 4 npn13G2 instances in the PTAT pair, with the PTAT
       current carrying about 30% of I0, and an output mirror of 4 um by
       1 um fingers. The centring was checked by hand for the corners and
       3 sigma below.
     - Own rows ``ref_sigma`` (sigma/mean of ibias at most 1.5% over 20
       seeds at tt) and ``trim_code_range`` (20 seeds at every corner), and
       the calculation below. The LSB window of 1.5% to 1.8% is judged by
       the own row ``dac_lsb``.
   * - R13
     - A phase-margin row has no value for a positive mirror loop, whose
       gain is below 1 at every frequency.
     - low
     - The reference has one loop, the positive PTAT mirror loop, and no
       amplifier loop, so there is no phase margin to judge. The loop is
       broken at the gate of the mirror slave that feeds the diode stack
       and judged by its sign and its largest magnitude.
     - Own rows ``ref_loop_sign`` (T at 1 kHz positive) and
       ``ref_loop_gain`` (largest abs(T) from 1 kHz to 100 GHz at most 0.5),
       from the ``reference_loop`` bench at every corner.
   * - P1
     - The extracted passband was centred 6 to 10 GHz below the carrier. S21
       peaked at 50.5 GHz (slow_hot), 52.5 GHz (tt) and 54 GHz (fast_cold),
       so slow_hot gave 10.6 dB at 60 GHz and 9.1 dB at 64 GHz, while NF was
       lowest near 61 to 64 GHz (CI run of commit d6a8e13). The RF-node
       wiring pulled the resonances down and the lines kept their schematic
       values.
     - high
     - Q2 runs on four fingers at twice Q1's density (the replica still
       copies Q1), and the damping resistors, Cin, Ct1, Cc, Ct2, Cout and the
       seven lines were tuned together on the extracted netlist, with K
       judged at code 0 too. The core was redrawn for the new Q2 row and
       the larger Cc.
     - ``rf`` s21_budget (12 dB at 60 GHz) and the own row ``s21_band``
       (least S21 from 57 to 64 GHz at least 10 dB) at every corner, beside
       nf, s11, s11_wide, k_budget and k_budget_code0. In the CI run of
       commit b6f38a6 slow_hot gives 12.4 dB at 60 GHz and 11.1 dB at
       64 GHz, and S21 peaks at 56.5 to 58.5 GHz.
   * - P2
     - ss transistors with bcs passives at 85 C and 2.25 V gave 10.05 dB
       trimmed, 9.90 dB at the stored code and 9.82 dB for the burst, against
       the specification's 10 dB (``make crossings`` on commit bad538e). The
       crossings ran once outside CI, so no row failed.
     - high
     - P1's redesign, and the four crossings run in CI as the corners of a
       configuration of their own.
     - ``signoff/rielna_crossings.toml``: ``rf`` s21, s21_band, nf, s11,
       k_min, b1_min and s21_stored, and ``function`` burst_gain, at
       slow_cold_high, fast_hot_low, slow_bcs_hot and fast_wcs_cold. In the
       CI run of commit b6f38a6 slow_bcs_hot gives 11.9 dB trimmed, 11.8 dB
       at the stored code and 11.9 dB for the burst.
   * - P3
     - At 2.75 V Q2's Vce reached 2.0 V as vcc_rf returned after a dropout
       (``signoff sim``, commit e95db2a); DC rows missed it.
     - high
     - vb2's divider plate returns to vcc_rf.
     - ``supply_stress`` rows ``vce_supply_steps`` and
       ``vce_supply_steps_high``, every corner and crossing.
   * - P4
     - Crossings tables printed a wrong fast_wcs_cold rf reading, hiding
       a stretch S11 miss.
     - medium
     - Figures withdrawn; second reading printed.
     - ``doc/figures.py`` withdrawal and its pytest cases.

Centring of the code window (R12)
---------------------------------

The window of codes 2 to 29 must hold at the slow and fast corners for
3 sigma of the mismatch that moves the searched code. Twenty seeds reach only
about 2 sigma, so the margin below was worked by hand. A mismatch that moves
the untrimmed core current by x% moves the code by x divided by the LSB in
percent of the 3 mA target. The sigmas below were taken by hand from the kit's
mismatch cards (an HBT area spread of 10% per instance, and the rppd and MOS
cards), except the reference's, which is its own row's budget.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source, sigma of the core current
     - Sigma
     - Codes, slow at 85 C (LSB 1.41%)
     - Codes, fast_cold at -20 C (LSB 1.96%)
   * - Bias reference, ibias (the ``ref_sigma`` budget)
     - 1.5%
     - 1.06
     - 0.77
   * - QD against QR1
     - 1.31% (85 C), 1.13% (-20 C)
     - 0.93
     - 0.58
   * - RD against Rref
     - 0.49%
     - 0.35
     - 0.25
   * - Comparator offset
     - 0.45% to 0.55%
     - 0.39
     - 0.28
   * - DAC units at the searched code
     -
     - under 0.07
     - under 0.07
   * - Sum of squares
     -
     - 1.51
     - 1.04

The nominal searched code (``headroom`` without mismatch) is 7 at the slow
process at 2.25 V and 85 C, and 24 at fast_cold at -20 C. The search rounds
down, so the continuous values lie between 7 and 8 and between 24 and 25.
Three sigma then reach 2.5 at the slow end, half a code inside the window,
and 28.1 at the fast end, 0.9 of a code inside it. In the CI run of commit
bb0a9a1 (extracted macro) the 20 seeds of ``trim_code_range`` gave codes 4 to
10 at slow_hot (sigma 1.61 codes) and 22 to 26 at fast_cold (sigma 1.04
codes), close to the hand figures, and 20 to 25 at fast_cold at 85 C
(``trim_fast_hot``).

The LSB itself misses the plan's window of 1.5% to 1.8% of the target at
both ends (1.43% at slow_hot and 1.89% at fast_cold, ``headroom`` lsb_pct in
the same CI run; the hand figures above used 1.41% and 1.96%). One LSB is a fixed fraction of ibias, and ibias
follows rppd's process spread, so the LSB spreads as the reference does
(about 1.39 : 1 over the corners against the window's 1.2 : 1). The window
of codes still holds, as worked above. Three changes to the reference's mix
(recorded in ``signoff/attempts``) left the spread at 1.27 : 1 or more, and
rppd alone spreads 1.22 : 1 between the kit's resistor corners, so the LSB row
is out of reach and stands in the pending list with these figures.
