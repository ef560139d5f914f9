Bias reference
==============

The bias reference sets the two currents that every other block scales from:
ibias (about 495 uA at tt) into the bias mirror's diode at vb1, and idac
(about 102 uA) into the trim DAC's reference diode. It runs from vcc_rf and
sits in the top level, outside the macro. Because both outputs come from one
current I0, one DAC LSB is a fixed fraction of ibias, and a code found on the
tester at 2.5 V and 27 C keeps the core current when the part later runs at
another supply or temperature.

The currents quoted here are from the ``reference`` bench at tt in the CI run
of ``signoff run signoff/rielna.toml`` on a fresh clone (ibias 494.96 uA, idac
102.11 uA); the branch currents are the cell's design values.

Circuit
-------

The cell in ``cells/bias_reference.spice`` sums a PTAT and a CTAT current.

- A self-biased PTAT loop. An hv PMOS mirror forces equal currents into a
  stack of two diode-connected groups (QA2 on QA1, four npn13G2 each) and into
  QB, 32 npn13G2 whose bases sit on QA1's diode. The area ratio of 8 drops
  VT ln 8 (54 mV at 27 C) across R1, which sets about 21 uA. QB's collector is
  held near 0.6 V by an hv NMOS cascode.
- A CTAT current. QD, eight npn13G2 whose bases sit on the two-diode stack,
  puts one VBE across RD and carries about 52 uA.
- The sum. An NMOS mirror adds a copy of the PTAT current to QD's collector,
  and the PMOS master xm0 carries I0, about 72 uA at tt. RD against R1 sets
  the mix that cancels both the VBE slope and rppd's temperature slope.
- Outputs. 109 and 22 fingers of the master's 4 um by 1 um finger give ibias
  and idac, each under an hv PMOS cascode whose gate (vcas) hangs from a
  weak PMOS diode and a resistor to ground.
- Start-up. While the loop sits at zero current, pb is at the rail, a 200 um
  long NMOS holds node su low, and a small PMOS feeds the diode stack. Once the
  loop runs, pb turns a sensing PMOS on, su rises to the rail and the feed
  stops.

Every npn13G2 instance draws its own area spread of 10% in the kit's mismatch
model, so the PTAT pair is built from repeated instances and the output
mirror from large fingers. The reference's own current, with idac, is about
0.26 mA at tt.

Loop
----

The reference has one loop, the positive PTAT mirror loop, and no amplifier
loop. Broken at the gate of the mirror slave that feeds the diode stack, its
gain is +0.33 at low frequency and falls from there, so it cannot oscillate
and needs no phase margin. The ``reference_loop`` bench breaks the loop in a
copy of the netlist (1 TH to hold the DC point, 1 F to inject) and reports the
gain at 1 kHz and the largest magnitude up to 100 GHz.

Verification
------------

The ``reference`` bench runs the reference with its real loads (the bias and
replica cell, the core with its lines, and the DAC at full scale).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is taken
   * - ibias_ua, idac_ua
     - settled values after a 20 ns ramp of vcc_rf from 0 V
   * - startup_ns
     - time from vcc_rf passing 2.25 V until ibias stays within 1% and the
       DAC's full-scale sink within 0.5 LSB
   * - ibias_supply_pct
     - spread of ibias over supply steps of 0.1 V from 2.25 to 2.75 V
   * - ibias_temp_pct
     - largest change at -20, 0, 55 and 85 C against 27 C
   * - startup_slow_ns
     - start-up on a 100 us ramp, which injects too little current through
       the cell's capacitances to start it without the start-up branch
   * - reference_supply_ua
     - the reference's own current from vcc_rf, with idac

A planted fault (``tests/faults/reference_no_startup.patch``) leaves the
start-up PMOS's drain open. The reference then starts late on the slow ramp,
through leakage alone, and ``ref_startup_slow`` must fail. Figures for every
corner are in the README's results table.
