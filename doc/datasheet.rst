Datasheet
=========

Rielna is a 60 GHz receive low-noise amplifier, delivered as a hard macro for
the IHP SG13G2 SiGe BiCMOS process. It gives at least 10 dB of gain at a noise
figure below 7 dB from a 2.25 to 2.75 V RF rail, and it carries its own
production trim of the bias current.

Two npn13G2 common-emitter stages are stacked on one 3 mA bias current (a
current-reuse cascade). The lower stage (Q1) is matched to 50 ohm by its
input line and its emitter line. A MIM capacitor grounds the upper emitter
for RF, and a coupling capacitor carries the lower collector to the upper
base, so the upper device (Q2) amplifies as a second common emitter rather
than acting as a cascode. Each base is fed through a resistor in series with
a tank that resonates at 60 GHz, which keeps the amplifier stable below the
band at little cost in noise.

The bias current comes from a bandgap-referenced current source on vcc_rf.
It holds the current over supply and temperature but not over process, so
the design contains a trim loop: a replica of the stack scaled to one
eighth, a 5-bit sink DAC at the bias mirror, a StrongARM comparator and a
successive-approximation search in SystemVerilog. On the tester the search
compares the replica's sense voltage with a reference current forced into a
matched resistor. The code found there is stored off chip and loaded at
every power-up.

The drawn macro (``rielna_macro``) contains the core, the bias mirror with
the replica and the matched resistor array, and the DAC. It measures
262.8 um by 258.7 um (67,986 um2, the area that LVS reports in the CI run of
commit 5726186). The seven lines, the bias reference, the
comparator and the kit buffers between the logic and the DAC are placed
outside it, in the top level (``rielna``). The Layout document describes the
floorplan and the checks of the drawn macro.

Block diagram
-------------

The signal path is drawn below with Q1 at the bottom of the stack. Lines in
brackets are outside the macro, and the base feeds S1 and S2 each hold a
tank line (Lt1, Lt2) outside it too.

::

                               vcc_rf
                                 |
                                [Lc]
                                 |
                                 c2 --[Lo]-- Cout -- rf_out
                                 |
          vb2 -- S2 -- b2 ----- Q2
                       |         |
                       |        mid -- Cm -- gnd
                       Cc        |
                       |        [Ls]
                       |         |
                       +------- c1
                                 |
    rf_in -- Cin -- [Lg] -- b1 -- Q1
                            |    |
          vb1 -- S1 --------+   [Le]
                                 |
                                edc -- RE, CE -- gnd

The trim loop sets the current that the bias mirror at vb1 gives the stack.

::

    bias reference -- ibias --> vb1 (QD, RD) <-- sink -- trim DAC <-- idac -- bias reference
                                 |                          ^
                           replica QR1, Rs                  +-- code[4:0], half --+
                                 |                                                |
                               vsense ---+                                    trim_sar
                                         +-- comparator -- comp ----------------> |
    iref -- Rref = 4 Rs -- vref ---------+      ^                                 |
                                                +-------------- strobe -----------+

Pins
----

Macro
~~~~~

The macro's pins are those of ``cells/rielna_macro.spice``. Every line named
below must be supplied outside the macro (see Lines).

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Rail
     - Function
   * - rf_in
     - in
     - RF
     - 50 ohm input, AC-coupled by Cin (59 fF)
   * - rf_out
     - out
     - RF
     - 50 ohm output, AC-coupled by Cout (39 fF), with 2.5 kohm to gnd
   * - g1
     - analog
     - RF
     - Cin's inner end, to Lg
   * - b1
     - analog
     - RF
     - base of Q1, the far end of Lg and of the tank line Lt1
   * - t1
     - analog
     - RF
     - tank node of Q1's base feed, to Lt1
   * - e1
     - analog
     - RF
     - emitter of Q1, to Le
   * - edc
     - analog
     - RF
     - DC emitter node (RE with its bypass CE), the far end of Le
   * - c1
     - analog
     - RF
     - collector of Q1, to Ls
   * - mid
     - analog
     - RF
     - emitter of Q2, grounded for RF by Cm, the far end of Ls
   * - b2
     - analog
     - RF
     - base of Q2, the far end of Lt2
   * - t2
     - analog
     - RF
     - tank node of Q2's base feed, to Lt2
   * - c2
     - analog
     - RF
     - collector of Q2, to Lc and Lo
   * - o2
     - analog
     - RF
     - output match node, the far end of Lo
   * - vsense
     - out
     - analog
     - replica sense voltage, filtered by 1 kohm and 2 pF, to the comparator
   * - vref
     - out
     - analog
     - iref times Rref, filtered by 1 kohm and 2 pF, to the comparator
   * - iref
     - in
     - analog
     - tester's reference current into Rref (four times Rs)
   * - vb1
     - in
     - analog
     - bias mirror node, fed by ibias (495 uA at tt in the reference bench of the CI run of commit b6f38a6) from the bias
       reference
   * - idac
     - in
     - analog
     - DAC reference current (102 uA at tt in the same run). Each unit sink carries
       idac/16
   * - d4 to d0
     - in
     - vdd_lo
     - DAC code, d4 the MSB. A higher code sinks more current and lowers
       the core current
   * - dh
     - in
     - vdd_lo
     - half-unit sink, on after a search or a load
   * - vcc_rf
     - supply
     - 2.25 to 2.75 V
     - core, replica and bias mirror, with 15 pF of decoupling in the macro
   * - vdd_lo
     - supply
     - 1.08 to 1.32 V
     - DAC switches and cascode gates, with 2.8 pF of decoupling at the DAC
   * - gnd
     - ground
     -
     - one ground for every block

Lines
~~~~~

Each line is a lumped series inductance with a Q of 15 at 60 GHz, and its
series resistance is also its DC resistance. Lg, Le, Ls and Lc carry DC, and
the replica's Rs and base feeds contain copies of their resistance, so you
must keep these values when you draw the lines.

.. list-table::
   :header-rows: 1
   :widths: 12 24 18 18 28

   * - Line
     - Between
     - Inductance
     - Resistance
     - Role
   * - Lg
     - g1 and b1
     - 151.7 pH
     - 3.81 ohm
     - input match
   * - Lt1
     - t1 and b1
     - 124.4 pH
     - 3.13 ohm
     - tank of Q1's base feed
   * - Le
     - e1 and edc
     - 44.0 pH
     - 1.11 ohm
     - emitter degeneration of Q1
   * - Ls
     - c1 and mid
     - 118.7 pH
     - 2.98 ohm
     - interstage
   * - Lt2
     - t2 and b2
     - 121.7 pH
     - 3.06 ohm
     - tank of Q2's base feed
   * - Lc
     - c2 and vcc_rf
     - 88.2 pH
     - 2.22 ohm
     - collector load of Q2
   * - Lo
     - c2 and o2
     - 44.8 pH
     - 1.13 ohm
     - output match

Top level
~~~~~~~~~

The top level (``cells/rielna.spice``) adds the lines, the bias reference,
the comparator and one kit buffer (sg13g2_buf_1 on vdd_lo) on each signal
between the logic and the analog blocks.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 56

   * - Pin
     - Direction
     - Rail
     - Function
   * - rf_in, rf_out
     - in, out
     - RF
     - 50 ohm RF ports, AC-coupled
   * - vcc_rf
     - supply
     - 2.25 to 2.75 V
     - core, replica, bias mirror and bias reference
   * - vdd_lo
     - supply
     - 1.08 to 1.32 V
     - comparator, DAC switches, buffers and logic
   * - gnd
     - ground
     -
     - one ground for every block
   * - iref
     - in
     - analog
     - tester's reference current
   * - code_d4 to code_d0
     - in
     - vdd_lo
     - DAC code from the logic's code outputs
   * - half_d
     - in
     - vdd_lo
     - half-unit enable from the logic
   * - strobe_d
     - in
     - vdd_lo
     - comparator clock from the logic
   * - comp_d
     - out
     - vdd_lo
     - comparator decision to the logic, high when the core current is
       too high

Trim logic
~~~~~~~~~~

The trim logic is ``trim_sar`` in ``rtl/trim_sar.sv``. It runs on vdd_lo in
one clock domain. Its ports ``code``, ``half``, ``strobe`` and ``comp`` join
the top level's code_d, half_d, strobe_d and comp_d, and the rest are chip
pins. The Trim logic document gives its search sequence cycle by cycle.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 100 MHz trim clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - trim_start
     - in
     - a rising edge starts a search (synchronised inside)
   * - trim_load
     - in
     - a rising edge loads trim_code_in (synchronised inside)
   * - trim_code_in[4:0]
     - in
     - stored code to load
   * - comp
     - in
     - comparator decision
   * - code[4:0]
     - out
     - DAC code, read out as trim_code[4:0]. It shows the trial code during
       a search
   * - half
     - out
     - half-unit sink enable
   * - strobe
     - out
     - comparator clock, high for one cycle for each bit of a search
   * - trim_done
     - out
     - high once the code is final, after a search or a load
   * - trim_fail
     - out
     - high when a search ended on 00000 or 11111

Trim logic registers
--------------------

The logic has no register interface. Its state is held in the flip-flops
below, which ``rst_n`` sets to their reset values, and only ``code``,
``trim_done`` and ``trim_fail`` can be read on pins.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 64

   * - Register
     - Width
     - Reset
     - Function
   * - start_sync
     - 3
     - 111
     - synchroniser of trim_start. It resets high, so a trim_start that is
       already high when rst_n is released starts no search
   * - load_sync
     - 3
     - 111
     - synchroniser of trim_load, reset high for the same reason
   * - phase
     - 2
     - IDLE
     - search step: IDLE, TRIAL, SETTLE or DECIDE
   * - trial_bit
     - 5
     - 10000
     - the bit on trial, one hot
   * - code
     - 5
     - 10000
     - DAC code
   * - half
     - 1
     - 0
     - half-unit sink, set at the end of a search and by a load
   * - strobe
     - 1
     - 0
     - comparator clock, high in the DECIDE step only
   * - trim_done
     - 1
     - 0
     - code final
   * - trim_fail
     - 1
     - 0
     - search ended on a rail code, cleared by a new search or a load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Typical
   * - vcc_rf
     - 2.25 to 2.75 V
     - 2.5 V
   * - vdd_lo
     - 1.08 to 1.32 V
     - 1.2 V
   * - Temperature
     - -20 to 85 C
     - 27 C
   * - Trim clock
     - 100 MHz
     -
   * - RF source and load
     - 50 ohm
     -

The figures are verified at the four corners below, except where a row names
tt only. The headroom and stored-code rows also run at both ends of the
temperature range on each corner's process and supplies. So do the
supply-step rows, which take the largest Vce of Q1 and Q2 over a whole
transient: both rails ramped from 0 V in 20 ns, then vcc_rf dropped to 0 V in
10 ns, held off for 50 ns and ramped back in 20 ns. They run again at
2.75 V with vdd_lo at 1.32 V on tt and on ss transistors with wcs passives.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 14 14 22

   * - Corner
     - MOS
     - HBT, resistors, MIM
     - vcc_rf
     - vdd_lo
     - Temperature
   * - tt
     - tt
     - typical
     - 2.5 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 2.25 V
     - 1.08 V
     - -20 C
   * - slow_hot
     - ss
     - wcs
     - 2.25 V
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff
     - bcs
     - 2.75 V
     - 1.32 V
     - -20 C

The testbenches drive the circuit as a chip would. Each supply comes through
a bond wire of 1 nH and 0.5 ohm onto the macro's own decoupling, the RF ports
are 50 ohm, the clock and the digital inputs pass through kit buffers, and
iref is a current source with 1 Mohm and 2 pF beside it. The receive rows,
the whole circuit's burst gain and the supply-step Vce are also verified at the four crossings of
supply, temperature and process that the Crossings document gives, in a
configuration of their own (``signoff/rielna_crossings.toml``).

Electrical characteristics
--------------------------

The tables below are generated by ``doc/figures.py`` from a run of ``signoff
run`` on ``signoff/rielna.toml``, ``signoff/rielna_crossings.toml`` and
``signoff/rielna_macro.toml``, and the run is named right above them (a CI run
is ``.ci/run`` on a fresh clone). The bench column names the testbench in that
run. Worst is taken over the four corners, both temperature ends where the row
asks for them, and 20 mismatch seeds where the row has samples. In the
Crossings table it is taken over the four crossings, and the tt column is
empty. It is the value farthest on the wrong side of
the limit, and a row with a window or with no limit gives both ends. Where tt
has seeds or temperature points, the tt column gives their range. A row that
misses its limit is marked unmet.

The source column gives the netlist that made the figure. "Extracted layout"
is the macro's extracted netlist (devices and wiring capacitance, no wire
resistance) with the bias reference, the comparator, the lines and the kit
buffers around it as schematics with estimated wire loads. "Schematic" is a
bench with no drawn block in it, "model" is the Verilog-A channel model fitted
at the same corner, "RTL" is a logic simulation, "routed layout" is the trim
logic after the OpenROAD flow and "layout" is a check of the drawn macro
itself.

After a run, you regenerate the tables with ``python3 doc/figures.py LABEL``,
where LABEL names the run. It reads ``build/signoff`` unless ``--runs`` names
another folder. It stops with an error when a row of any of the three configurations has
no figure in the run, or when the run holds a row that its tables do not list.
With ``--allow-missing`` it prints a row that the run lacks as not measured
instead.

.. include:: electrical.rst

Unmet rows
~~~~~~~~~~

Every binding limit of the specification is met at the four corners and at
the four crossings. One row of the plan's own budgets is not, nor are two
stretch aims of the specification: the input compression point, and S11 from
57 to 64 GHz at one crossing.

- One DAC LSB spans 1.43% (slow_hot) to 1.90% (fast_cold) of the 3 mA
  target against the plan's 1.5% to 1.8%. The LSB is a fixed fraction of
  ibias, which follows the process spread of the rppd resistors. The kit's
  rppd spreads 1.22 : 1 between its resistor corners on its own, against the
  window's 1.2 : 1, and three recorded changes to the reference's mix left
  the spread at 1.27 : 1 or more. The searched code still stays within 2 to
  29 at every corner and seed, as the Design review document works out for
  3 sigma in its section on the centring of the code window.
- The input 1 dB compression point of the model is -24.0 dBm at tt, -22.4
  dBm at slow_cold and -28.2 dBm at fast_cold against the stretch aim of -20
  dBm, which it meets at slow_hot only (-19.7 dBm). The output power at the
  1 dB point (ip1db plus S21 less 1 dB) is -8.3 to -9.2 dBm at every corner,
  so the input point follows the gain, which is highest at fast_cold. The
  first drawn design's output compressed at -6.2 to -6.5 dBm (transistor
  tones on commit d6a8e13, run outside sign-off), and its gain at 60 GHz was
  1.8 to 2.8 dB lower (CI runs of commits d6a8e13 and b6f38a6).
- The stretch S11 of -10 dB from 57 to 64 GHz is not met at ff transistors
  with wcs passives, -20 C and 2.75 V, where S11 from 58 to 62 GHz reads
  -9.98 dB (second reading, scratch runs of the CI run of commit 5726186's
  deck) and -9.95 dB at the stored code (CI run of commit 5726186); Crossings
  document, section What the runs gave.

At the four crossings every receive row, the burst gain and the supply-step
Vce are met in the CI runs of commits 5726186 and 60f5a04, which print the
same figures (Crossings table above, generated from the second), with
the least S21 of 12.0 dB at 60 GHz and 11.5 dB from 57 to 64 GHz at ss
transistors with bcs passives, 85 C and 2.25 V. Their trimmed ``rf``
figures at ff transistors with wcs passives, -20 C and 2.75 V are withdrawn
(Figures not stated, below); the specification's binding limits and the
plan's K of 1.2 hold in both readings there. The plan's misses at the
crossings (K at code 0, and from the run of every block's bench made once
outside CI, the reference's start-up and one LSB) are in the Crossings
document, section The misses.

Figures not stated
~~~~~~~~~~~~~~~~~~

The least K at code 0 with vdd_lo off is not stated at tt. The ``rf``
bench's figure there moved with changes to the size of vb2's divider plate
that should not move it, more than the trimmed K did, so it does not tell the
circuit's K in that state (Design failures, section K at code 0 moved with an
unrelated plate, gives the runs). The worst entry, at fast_cold, is stated.

At ff transistors with wcs passives, -20 C and 2.75 V, the trimmed ``rf``
figures of the CI runs of commits 5726186 and 60f5a04 are withdrawn, since
the same deck with vb2's divider plate drawn 1 um shorter or taller reads
S21 1.5 dB higher and K 0.46 lower (scratch runs of the CI run of commit
5726186's deck; Design failures, section One rf run at a crossing read
1.5 dB low and K 0.46 high). The Crossings table gives the second reading in
their place for S21, S11 and K, and states no least S21 from 57 to 64 GHz,
NF or B1 at that crossing. The Crossings document, section What the runs
gave, gives both readings.

Channel model
~~~~~~~~~~~~~

``model/rielna_lna.va`` is a two-port behavioural model for system
simulation, compiled with OpenVAF. Its input is a noiseless r0 (50 ohm) with
a noise current that gives the fitted noise factor for a source at 290 K.
The incident wave drives a cubic, a1 x + a3 x^3, whose output feeds a
parallel RLC tank of centre f0 and quality factor q, and the tank voltage
leaves the output as the outgoing wave through a noiseless r0.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Meaning and fit
   * - a1
     - peak voltage gain of the waves, from the transistors' S21 fitted over
       50 to 70 GHz at the same corner
   * - f0, q
     - centre and quality factor of that fit
   * - a3
     - cubic term per V^2, from two 60 GHz tones of the transistor deck
       (-40 dBm, and a tone near the output's compression), scaled to the
       fitted peak
   * - noise_factor
     - the transistors' noise factor at 60 GHz, 50 ohm source at 290 K

The model's S21 stays within 0.11 dB of the extracted transistors' from
57 to 64 GHz at every corner, and within 0.11 dB at 60 GHz (model rows in
the tables above). In the CI run of commit b6f38a6 the fits gave f0 of 57.2
GHz and q of 2.71 at tt, and 55.5 to 59.1 GHz and 2.49 to 3.07 over the
corners.

Compression of the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's cubic is fitted at a -40 dBm tone and at a tone whose output
would be -5 dBm at the small-signal gain, near the output's compression, so
that its 1 dB point agrees with the transistors'. ``make compression`` checks it against a sweep of the
transistors' input power at 60 GHz, from -40 dBm and from -30 to -10 dBm in
0.5 dB steps, run on the model bench's transistor deck at tt and slow_hot.
On commit b6f38a6 it gave:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Gain at -40 dBm
     - Gain drop at -30 / -25 / -20 dBm
     - ip1db, transistors
     - ip1db, model
     - Model less transistors
   * - tt
     - 16.36 dB
     - 0.18 / 0.74 / 2.71 dB
     - -23.92 dBm
     - -24.04 dBm
     - -0.13 dB
   * - slow_hot
     - 12.44 dB
     - 0.07 / 0.24 / 0.89 dB
     - -19.56 dBm
     - -19.71 dBm
     - -0.15 dB

The sweep takes about half an hour on two cores and is not part of CI.

Curves
------

The curves below are at the trimmed code. Their data are in ``doc/data``,
whose files each name the run and the commit that made them. ``python3
doc/curves.py collect`` reads the runs and ``python3 doc/curves.py plot``
draws the figures, and ``make curves`` runs the trim case below and both
steps after ``make check``. The RF curves come from the ``rf`` runs of the
CI run of commit 5726186, which ``make check`` leaves in
``build/signoff/rielna``.

Each corner's S-parameters at the trimmed code, from 1 to 120 GHz in 0.5 GHz
steps with 50 ohm ports, are also given as a Touchstone file
(``doc/data/rielna_tt.s2p``, ``rielna_slow_cold.s2p``,
``rielna_slow_hot.s2p`` and ``rielna_fast_cold.s2p``), which ``python3
doc/curves.py collect`` writes from the same runs.

.. image:: sparameters.png

S21 and S11 from 1 to 120 GHz at the four corners, from the ``rf`` runs above
(extracted layout). The grey lines mark the 10 dB and -8 dB limits and the
band marks 58 to 62 GHz. S21 peaks at 57.5 GHz (tt), 56.5 GHz (slow_cold and
slow_hot) and 58.5 GHz (fast_cold), and its least value from 57 to 64 GHz
falls at 64 GHz at every corner.

.. image:: noise_figure.png

Noise figure for a 50 ohm source at 290 K from 55 to 65 GHz at the four
corners, from ``.noise`` in the same run (extracted layout).

.. image:: stability.png

Rollett K and B1 from 1 to 120 GHz at the four corners, from the same run
(extracted layout).

.. image:: trim_search.png

The search at tt, sampled once a clock cycle, from ``signoff sim
signoff/rielna.toml trim --corner tt --samples 0 --at wave=1 --out
build/datasheet/trim`` (extracted layout, the case with the power cycle,
whose first transient is the plain search). The supplies ramp in the first
20 ns, rst_n is released at 40 ns and trim_start rises at 100 ns. The search
ends on code 17 after 18 cycles with the core current 0.14% below 3 mA. The
band marks 7% about the target and the dots mark the five decisions.

.. image:: layout.png
   :width: 600

The drawn macro, plotted by ``make plot`` from the GDS that ``make gds``
drew at commit 36beff3.

Trim procedure
--------------

The trim sets the core current to 3 mA once, on the tester. It must run with
vcc_rf at 2.5 V and at 27 C, because the stored code is verified for a search
at those conditions. The steps follow the ``trim`` testbench.

#. Apply vcc_rf (2.25 to 2.75 V, 2.5 V for the trim) and vdd_lo (1.08 to
   1.32 V). The testbench ramps both in 20 ns.
#. Start the 100 MHz clock and hold rst_n low with trim_start and trim_load
   low. Release rst_n. The code is then 10000 with the half unit off. Because
   the synchronisers reset high, a trim_start or trim_load that is already
   high when rst_n is released is not taken for an edge.
#. Force the reference current into iref and hold it until trim_done. The
   testbenches force 94.5 uA from a source with 1 Mohm and 2 pF beside it.
   With that current the core current where vsense meets vref is within
   0.20% of 3 mA at tt and 0.30% at fast_cold (the macro_dc row in the CI
   run of commit b6f38a6). The plan
   sets the tester current at the core target over 32 (93.75 uA) less the
   offsets of the tester's impedance and the line resistance, about 93.4 uA.
   Every figure in this datasheet is for 94.5 uA. Note that an error in iref
   moves the trimmed core current by the same fraction.
#. Raise trim_start once the bias reference has settled, which takes at
   most 60 ns after vcc_rf passes 2.25 V (start-up rows). The testbench
   raises it 100 ns after the supplies start their 20 ns ramp, about 80 ns
   after vcc_rf passes 2.25 V and 60 ns after rst_n is released.
#. Wait for trim_done. It rises 18 clock cycles after the trim_start edge
   in every run (limit 20). During the search trim_code shows the trial
   codes.
#. Read trim_code[4:0] and trim_fail.
#. Reject the part when trim_fail is high or when trim_done has not risen
   20 cycles after the trim_start edge. trim_fail rises with trim_done when
   the search ends on 00000 or 11111. A missing reference current gives
   11111 (the row with no tester current), and a code on either rail means
   that the part is out of the trim range. Codes 1 and 30 raise no flag.
   Sign-off holds every searched code within 2 to 29 at every corner and
   seed, so a part that ends on 1 or 30 lies outside every verified case.
#. Store the 5-bit code in the system's non-volatile memory. The macro holds
   no memory, and rst_n returns the DAC to 10000.
#. At every power-up, apply the supplies, release rst_n with the clock
   running, drive trim_code_in[4:0] with the stored code and raise trim_load.
   Hold trim_code_in steady for at least three clock cycles after the
   trim_load edge, because the code is sampled on the third clock edge.
   trim_done then rises with the code on the DAC and the half unit on, and
   trim_fail is cleared. The code is held until rst_n, the next search or the
   next load.

On a nominal part, with no mismatch draw, a code found this way holds the
core current within 3.4% of 3 mA at every corner's supply, at -20 C and at
85 C (stored-code row in the CI run of commit b6f38a6). The held code was not
run over mismatch seeds, so the figure is not a trimmed part's accuracy in
the field. Every testbench
keeps the tester current on iref, including the power cycle with trim_load,
so operation with iref left open has not been simulated.
