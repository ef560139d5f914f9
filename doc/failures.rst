Design failures
===============

Each note gives what went wrong, why, and what fixed it.

Input went negative near 40 GHz in the first core cut
   With a 1 pF bypass under RE the emitter stayed capacitive up to the
   Le-CE resonance near 27 GHz, and Q1's collector-base capacitance against
   an inductive interstage added more negative resistance. S11 reached
   +0.1 dB at 40 GHz and K fell to -0.14. CE was raised to 3.75 pF, which
   puts the resonance near 13 GHz (by hand) where the stabilising feeds act, and
   rppd resistors across Ls (1.2 kohm) and Lc (0.9 kohm) lower the Q near
   45 GHz. The figures come from ngspice S-parameter runs of the core at tt,
   outside the project's benches.

B1 touched zero at 1 GHz
   Cout opens at low frequency, so the output reflected fully and B1 read
   0.000 in the same S-parameter runs. A 1.5 kohm rppd from rf_out to ground now terminates the port
   there (B1 at least 0.23 in the CI run) and costs about 0.1 dB at 60 GHz in
   the S-parameter runs of the core.

Tuning at the typical corner alone broke the fast and slow corners
   The first tuning gave 15.1 dB at tt but 19.6 dB with K = 0.83 at
   fast_cold and 10.6 dB at slow_hot, in S-parameter runs of the core at
   each corner with the bias set for 3 mA. The values are now tuned at tt,
   slow_hot and fast_cold together, which cost about 1 dB at tt in those runs.

The stored-code figure read zero
   The ``headroom`` bench searched "at 2.5 V and 27 C" with ``alter`` and
   ``option temp``, but every ``reset`` reloads the source values and the
   ``.temp`` line, so the search ran at the corner and the error read 0%.
   The supply is now a parameter changed with ``alterparam``, which
   survives ``reset``, and ``option temp`` is set again after each reset.

The knee search printed nothing
   Vectors made with ``let`` belong to the current plot, and every new
   analysis makes a new plot, so the bisection lost its midpoint. Values
   that must outlive an analysis are now kept in ``set`` variables.

A comparison in ``let`` wrote a file
   ``let x = a > b`` in a ``.control`` block is output redirection, not a
   comparison. In the comparator's first testbench every decision read
   inverted, because ``let decision = level > half`` wrote a file named
   ``half``. The benches use ``gt`` in ``let``.

trim_fail printed four numbers
   A ``let`` vector had the same name as a digital net of the logic, so the
   flag was read from the event data. Digital nets now start with ``dig_``.

slow_cold searched down to the rail
   With RB at 2.5 kohm the slow corner needed no sink current at all and
   searched to code 0 (``headroom``). At 2.28 kohm the nominal code was 3,
   but one of 20 seeds still ended on code 1 (``trim`` at slow_cold, run
   with ``signoff sim``). The unit sink was then widened by 20% and RB
   set to 2.09 kohm, which puts the codes of all 80 seeds between 4 and 22
   in the CI run.

A trim run took three minutes
   About 200 PSP devices (one switch and one cascode for every DAC unit,
   and buffers on static inputs) with ``reltol=1e-4`` needed 28,000 time
   points and three minutes (ngspice's ``rusage`` of one tt run). Each DAC group now shares one switch and one
   cascode above its own unit sources, the static stored-code inputs have
   no buffer, the run is 300 ns, and the transient benches use
   ``reltol=1e-3``. A run takes about 40 s (run folder times of
   ``signoff sim`` of ``trim`` at fast_cold).

The first comparator read 8 to 12 mV wrong at fast_cold
   In the whole trim loop at fast_cold (``signoff sim`` of ``trim``), seed 17
   ended 8.3% low because two decisions came out high at -7.6 mV and
   -12.4 mV, read from a copy of that run with the strobe times measured. Each strobe kicked the
   sense and reference nodes by about 13 mV, and the two nodes have
   different source networks, so the kick read as offset. A 2 pF filter in
   place of 0.94 pF halved the kick but left both decisions wrong. The
   comparator now integrates on a weak tail before a strong one
   regenerates, with cancelling devices on each input, and the filters
   stay at 2 pF. The worst trim error over 80 seeds fell to 3.2% in the CI
   run.

The comparator's SR latch started metastable
   ``.nodeset v(out)=0`` did not keep the operating point off the latch's
   metastable point (both outputs at 0.585 V with 29 uA through the latch).
   The testbench sets ``.ic v(out)=0`` instead.

The comparator's input pair doubled its offset in strong inversion
   The kit's 2 nm length mismatch is absolute, not scaled with area, so a
   pair in strong inversion read 1.35 mV of offset sigma where the same
   device near weak inversion reads 0.74 mV, in variants of the comparator
   testbench outside the project. A weak first tail keeps the
   pair near weak inversion while it integrates.

The comparator's strong tail stayed on through reset
   A NAND of the two drain nodes alone held the strong tail on and fought
   the reset switches. Strobe is now the NAND's third input.

The logic bench missed an early strobe
   Its settling check stamped ``$realtime`` in an ``always @(code or half)``
   block, and under Verilator 5.046 that time stayed at zero, so a fault
   that strobed one cycle early passed. A clocked cycle counter replaced it.

The cosimulation smoke deck printed pass while every check failed
   Its failure count was a ``let`` vector, and ``linearize`` switched plots,
   so the count vanished. Strobe edges are now counted on the raw transient
   data in one plot.

vlnggen and d_cosim fail quietly
   Given only ``.sv`` files, vlnggen writes a file named ``.so`` and exits
   with status 0 even on its own errors, and d_cosim carries on with every
   output at 0 when it cannot load its library. The build script links the
   top in as a ``.v`` file and checks for its output, and every whole-circuit
   deck measures trim_done, so a missing model fails the run.

A truncated Touchstone file was accepted
   scikit-rf read a file whose last number was cut short. ``rfmeas`` now
   checks each line itself and requires the file to end in a newline.

A resistor held at 290 K with ``temp=`` was noisy at the wrong temperature
   In ngspice 45 an instance ``temp=`` sets the resistance but not the noise
   temperature in ``.noise`` (``temp=16.85`` gave 317 K). The test case uses
   ``dtemp`` relative to the run, and the ``rf`` bench uses port sources,
   which add no noise.
