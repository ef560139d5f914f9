Design review
=============

The plan was reviewed once before design work, by reviewers who had no part
in it and who worked each case by hand from the kit's model cards. A second
set of cases came later from a reading of the plan and the specification,
with nothing simulated. Every case that held is listed below with the run
that now covers it. The sign-off rows named here are in
``signoff/rielna.toml`` and its locked limits.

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
       line-and-MIM tank resonant at 60 GHz. CE is 3.75 pF, which moves the
       Le-CE resonance down to about 13 GHz by hand arithmetic, and resistors across Ls and Lc
       lower the interstage and load Q near 45 GHz.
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
     - The unit sinks mirror a reference fed from vcc_rf through rppd, and
       one LSB moves the core current by 1.7% to 2.1% at slow_cold and
       3.8% to 4.0% at fast_cold (``headroom`` lsb_pct). RB (2.09 kohm)
       puts the nominal searched code at 6 to 8 at slow_cold and 22 to 24
       at fast_cold, over both temperature ends.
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
     - Held. Not fixed yet. The fix feeds RB and the DAC reference from an
       on-chip reference compensated for supply and temperature, which adds
       a block with its own start-up and stability rows, so it is a change
       of architecture that gets its own review first.
     - Own row ``stored_code`` (``headroom`` icore_stored_err_pct at most 7%
       at every corner and both temperature ends), listed as pending with
       its figure.
   * - Second review, case 2
     - A fast part trimmed at 2.75 V and 85 C needs more sink current than
       at -20 C and could end on 11111.
     - medium
     - Held for the plan's centring. The unit sink was widened by 20% and
       RB recentred, which leaves the nominal fast part at code 22 at -20 C
       and 24 at 85 C, seven codes from the rail.
     - Own row ``trim_fast_hot`` (fast_cold process at 85 C, 20 seeds, must
       end with trim_fail low), and ``headroom`` code at fast_cold at 85 C.
