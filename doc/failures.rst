Design failures
===============

Each note gives what went wrong, why, and what fixed it.

Input went negative near 40 GHz in the first core cut
   With a 1 pF bypass under RE the emitter stayed capacitive up to the
   Le-CE resonance near 27 GHz, and Q1's collector-base capacitance against
   an inductive interstage added more negative resistance. S11 reached
   +0.1 dB at 40 GHz and K fell to -0.14. CE was raised to 3.75 pF (7.5 pF since, see below), which
   puts the resonance near 13 GHz (by hand) where the stabilising feeds act, and
   rppd resistors across Ls (1.2 kohm) and Lc (0.9 kohm) lower the Q near
   45 GHz. The figures come from ngspice S-parameter runs of the core at tt,
   outside the project's benches.

B1 touched zero at 1 GHz
   Cout opens at low frequency, so the output reflected fully and B1 read
   0.000 in the same S-parameter runs. A 1.5 kohm rppd from rf_out to ground
   terminated the port there (B1 at least 0.23 in that cut's CI run) and cost
   about 0.1 dB at 60 GHz in the S-parameter runs of the core. It is 2.5 kohm
   since the gain retune, which leaves B1 near 0.14.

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

No operating point with the bias reference in place
   Once the reference fed vb1, Newton's method, gmin stepping and source
   stepping all failed in the ``rf`` and ``headroom`` decks at every corner,
   and ngspice's own fallback, a transient operating point, stopped with
   "timestep too small" at a Q1 finger, which voids the run. The same decks
   with ideal currents in place of the reference converged in one second,
   and so did the core with its self-heating turned off, in copies of the
   ``rf`` deck at tt. A larger gmin helped once and failed again as soon as
   four ammeters were added, so it was dropped. The decks now take every
   operating point from ``optran``, a supply ramp that powers the circuit up
   through the reference's start-up as a part would. ngspice forgets
   ``optran`` at ``reset``, so it is given again after each one. A 100 ns
   ramp held to 400 ns still failed at fast_cold and 85 C (``headroom``), with
   the upper core device's emitter left floating while the reference was
   off. A 500 ns ramp held to 1 us with Gear integration passed that point
   and failed at the stored-code point of the same corner, and so did the
   same ramp with rshunt or a larger gmin. Steps of at most 1 ns passed that
   point and failed at the next search. With the bond wires' inductance
   left out, every point of that copy passed, so the ringing of the bond
   wires against the on-chip decoupling during the ramp was the cause. The
   DC searches now run with the bond wires shortened (``headroom`` and
   ``settle`` keep only their resistance), and ``rf`` puts them back for its
   S-parameter and noise runs, with 1 ns steps in the ramp.

The fT knee read 0.10 V at every corner
   Under ``optran`` the ``headroom`` fixture kept its 1 H base choke and 1 F
   emitter bypass, which cannot settle in a ramp of a few hundred ns, so the
   knee search ran on a fixture far from its bias and returned the bottom of
   its range (0.10017 V) at every corner and temperature, with knee margins
   that looked better than before. The choke is now 1 uH and the bypass
   100 pF, which settle inside the ramp and still open and short the fixture
   at 20 GHz.

After optran the tester current was a tenth of its value
   The first ``rf`` run with ``optran`` ended its search on code 31 at tt with
   the core at 2.29 mA, because vref read 30 mV in place of 303 mV. ngspice
   leaves an independent current source at a tenth of its value after a
   transient operating point (seen in a copy of that deck at codes 0 and 24).
   The DC currents of the ``rf``, ``headroom`` and ``settle`` decks are now
   transconductances from a 1 V source, which put vref back at 303 mV.

The reference's mismatch was over budget
   With 2 um by 0.5 um fingers in the output mirror, sigma(ibias)/ibias was
   1.59% over 20 seeds at tt (``signoff sim`` of ``reference``), against
   1.5%. The spread of idac (1.81%) against ibias showed that the mirror's
   master carried most of it. Fingers of 4 um by 1 um, with the same
   counts and W/L, brought it to 1.07% in the same run, and start-up stayed
   at 46 ns.

DAC units sat near the knee at slow_cold
   With the unit sources mirrored straight from the reference diode, the
   lv NMOS units at slow_cold ran close to their saturation edge
   (``headroom`` at slow_cold in the DAC's working copy), because the diode's
   drain did not see the units' drain voltage. The reference diode now sits
   under a copy of a group's switch and cascode path (sr and wr).

idac rose to 1.48 V with vdd_lo absent
   With vdd_lo off the DAC's reference diode had no cascode path, and idac
   charged its node to 1.48 V, above the lv NMOS limit (``headroom`` with
   vdd_lo off in the DAC's working copy). An lv PMOS with its gate on vdd_lo
   now ties idac to the copy path while vdd_lo is absent.

A trial bit settled to only 0.36 LSB at slow_hot
   The first steering dumped each group's current straight into vdd_lo, so a
   group's source node moved when it was steered and its charge reached the
   gate node. ``settle`` read 0.36 LSB at slow_hot. The dump path now has the
   same switch and hv cascode as the path to vb1, and the residual fell to
   0.12 LSB in the same bench.

The DAC's gate node started too slowly with 8 um units
   With 8 um units, vg was still 0.74 LSB from its final value at 85 ns,
   inside the pretrim window (``trim`` at tt in the DAC's working copy).
   Units of 1.6 um by 6 um give idac less gate to charge, and vg now
   settles before the search starts.

Two mismatch runs shared one deck file
   A script that ran DAC mismatch samples in parallel outside ``signoff``
   wrote every sample's deck to one file, so samples overwrote each other
   and the spread it printed was wrong. Those figures were discarded, and
   every mismatch figure since comes from ``signoff sim --samples``, which
   gives each run its own folder.

The fast_cold input reflected fully at 6 GHz at code 0
   With one 3.75 pF plate under RE, \|S11\| reached 0.9997 at 6 GHz at
   fast_cold with code 0 and vdd_lo off, where K and B1 have almost no margin
   (S-parameter runs of the core). A second plate (CE 7.5 pF, which moves
   the Le-CE resonance near 8 GHz) brought it to 0.9944. With Cm at 33 um
   plates or smaller, K at the same point went to about -1200 near 6 GHz, so
   Cm stays at 35.5 um plates.

A retune for S21 at slow_hot broke fast_cold
   Shortening Ls and Lc to 0.8 of their values raised S21 at slow_hot but
   broke the fast_cold corner's stability in the same S-parameter runs. The
   lines were tuned again at slow_hot and fast_cold together.

A tuning deck drew code-0 current
   A scratch deck for the core tuning left out the code buffers, so the DAC
   saw no code and the core drew its code-0 current. Its figures were
   discarded, and the tuning moved to decks built on the top level with its
   buffers.

S21 followed the comparator's held state
   Two ``rf`` runs at fast_cold that differed only in optran's step size
   gave S21 of 17.89 and 18.33 dB and K of 1.42 and 1.23. Their operating
   points differed only in the comparator's latch, which holds either
   decision while the strobe is low. With vdd_lo fed through its bond wire
   alone, the buffers' and the comparator's states changed vdd_lo's
   impedance at RF, and the DAC's cascode gates on vdd_lo carried that to
   vb1. With vdd_lo ideal the two states gave 18.28 and 18.33 dB. The macro
   now decouples vdd_lo with 2.8 pF at the DAC, which left 18.27 and 18.20 dB
   with K of 1.26 and 1.29 in copies of that deck.

The reference started late at a crossing
   At ss transistors with bcs passives, 85 C and 2.25 V (the crossings run),
   the DAC's full-scale sink reached 0.5 LSB of its final value 71.5 ns after
   vcc_rf passed 2.25 V, against 60 ns. Its gate node, 610 um2 of 6 um long
   lv gates on about 110 uA, settles with a tail near 15 ns behind the mirror
   loop's. Resizing the two mirror-gate capacitors at that crossing moved the
   figure between 52 and 95 ns, not monotonically, and was not adopted. On
   the extracted macro the same crossing gave 77.0 ns, and 77.4 ns with the
   present core (``make crossings`` on commit b6f38a6). Not mended: it stands
   in the pending list with the attempts below.

Shorter DAC units loaded vb1 at slow_hot
   Unit sinks of 1.06 um by 4 um at the same W/L cut the DAC's gate area by
   56%, and the reference's start-up took 53.7 ns at the slow_bcs_hot
   crossing (``make crossings``) and at most 45 ns at the four corners
   (``signoff sim`` of the reference bench). The array was redrawn
   (DRC and LVS clean), but the CI run of commit 70fc0de then gave S21 at
   slow_hot 10.21 dB in place of 10.59 dB with the same code and core
   current, and 9.78 dB at the code stored at 2.5 V and 27 C, under the
   specification's 10 dB. K at slow_hot rose from 2.60 to 2.99, so the DAC
   damped vb1 more at vdd_lo of 1.08 V. The headroom bench also lost its
   operating point at fast_cold at -20 C. The check made before the redraw
   had run only the reference, settle and crossings benches. The 6 um units
   are back, and the start-up at that crossing stays open.

The vdd_lo decoupling shorted vdd_lo to ground
   The first macro drawing reached each decoupling capacitor's top plate
   with a via stack from Metal3 to TopMetal1 placed in the middle of the
   plate. The stack passes through Metal5, the bottom plate, and LVS of the
   macro reported vdd_lo and gnd shorted. Each plate now comes out on its
   own tab, the bottom plate to the west and the top plate to the east, and
   the vias sit on the tabs (LVS of the macro in its scratch configuration,
   then in the CI run).

Via arrays merged in the channel
   Where the core's edc port and the replica's wider edc port met one trunk,
   their two via arrays overlapped, and the kit's DRC deck reported Via3
   widths and spaces (V3.a, V3.b) at the merged cuts. A stub now gets no
   via of its own where a stub of the same net already has one on that
   trunk, because the overlapping Metal3 already joins them.

The first core buses broke the kit's current limits
   The first core drawing passed DRC and LVS with 0.3 um Metal1 collector
   buses, which carry the stage's 3 mA at up to 10 mA/um against the
   1 mA/um (Metal1) and 2 mA/um (Metal2 to Metal5) that the kit's technology
   LEF allows. The collector buses are now Metal2 and widen with the current
   they gather, the emitter buses are 0.8 um wide and fed from the middle
   of the row, and the DC risers have 3 by 3 vias. This added about 3.7 fF
   on c1 and 2.7 fF on c2 in the block's own extraction, run while it was drawn.

Single vias unbalanced the replica's resistor ratios
   An rc extraction of the first replica drawing, run outside sign-off,
   showed single vias adding about 20% to Rs and 70% to RE. Every matched
   unit end now has a four-via stack, and the RE ground ends go through the
   same kind of stack as the other units' ends, so every group carries about
   the same terminal resistance.

The headroom bench lost the DAC's nodes on the extracted macro
   The bench built its probes in a loop (``v(xdut.xmacro.xdac.w$unit)``).
   Sign-off renames probes to the extracted netlist's names only where a
   drawn cell sits at the deck's top level, and here the macro sits inside
   the top-level subcircuit, so every probe was void on the extracted macro
   and the run gave no figures. The bench now names each DAC node as the
   extracted netlist has it (``xdac_s0`` for ``xdac/s0``). These names do not
   exist in the schematic, so the bench runs on the extracted macro only.

The reference bench could no longer see the DAC's sink
   Once the DAC was inside the drawn macro, the ammeter between vb1 and the
   DAC's own vb1 pin had nowhere to go. The first replacement judged the core
   current at code 11111 within 0.5 LSB (22.5 uA), and the full sign-off run
   on the extracted macro then gave 880 ns on the 100 us ramp at fast_cold
   and 62.7 ns on the 20 ns ramp at slow_hot. The core current follows the
   supply, which on the slow ramp is still rising long after it passes
   2.25 V, so the figure measured the supply, not the start-up. The rows now
   judge the DAC's gate node idac against a gauge in the bench: two copies of
   the reference diode carry idac and 64/63 of it, and their gate voltages
   differ by 0.5 LSB of the full-scale sink (2.5 to 3.4 mV over the corners
   in ``signoff sim`` of the ``reference`` bench).

The macro's own row failed for a cell with no layout
   The first bench of the macro alone (``macro_dc``) took the lines as their
   lumped models, which made ``line`` a cell of the macro's configuration
   with no layout, and the CI run failed the row for it. The bench now joins
   the line pads through each line's DC resistance, which is all that a DC
   bench sees of a line.

CI grew past 30 minutes
   The CI runs on the extracted macro took 37 and 35 minutes on 8 cores,
   with 263 CPU minutes in the second, 165 of them in the trim bench's 102
   transients (about 97 s each against 90 s planned). The extraction gives
   every finger its own device, so the DAC alone brings 336 PSP instances
   against 60 in the schematic. Three changes were tried on trim decks. KLU
   in the transient and DC benches gained about a fifth on one trim deck run
   both ways, and was kept. A maximum step of 200 ps in place of 50 ps gave
   the same figures in the same time at fast_cold and slow_hot, three seeds
   each (``signoff sim`` of the trim bench in a copy of the project), because
   the step is set by the clock edges and the error control. Joining the
   parallel fingers of the extracted netlist (``layout/join_devices.py``) into
   47 instances cut a trim run to about 50 s with the same code and current
   at tt (``signoff sim`` of the trim bench at tt, two seeds), and is now
   the netlist that every bench of the main configuration simulates. The CI
   run of commit bb0a9a1, with the channel model's bench and the logic's
   flow added, took 15 min 54 s.

Fingers joined as one ng device lost a third of their drain admittance
   The first join wrote each group of parallel fingers as one instance with
   ng fingers and the summed width, as the schematic does. S21 from ``.sp``
   then fell by 0.22 dB at tt and K rose from 1.94 to 2.10 with the same
   operating point (``signoff sim`` of the rf bench at tt). In an ngspice
   deck run outside sign-off, a 32-finger hv NMOS written with ng=32 had 0.62
   times the 60 GHz drain admittance of its 32 extracted fingers, and that
   device hangs on vb1. The join now writes m copies of one finger, which gave
   the fingers' current and admittance to ten digits in the same deck, and
   S21, NF, S11 and K at tt within 0.005 dB and 0.003 of the unjoined netlist
   in the same rf run.

The model bench found no kit buffers
   A command bench's netlist carries only the listed cells, not the kit's
   standard cells that signoff adds to a plain deck, so the first transistor
   run of the ``model`` bench stopped at the unknown subcircuit
   ``sg13g2_buf_1``. The bench now includes the kit's standard-cell netlist
   itself. Its failure pattern also missed ngspice's "Timestep too small" by
   case, and now matches it in any case.

The flow's slack could read as a pass with no constraint applied
   OpenSTA only warns when an SDC line names no object, and then reports an
   infinite slack, which a bare reading takes as met. The flow's own final
   metrics also give one worst slack over both corners, not one for each.
   The flow script now times the routed netlist with its SPEF at each corner
   alone, stops when ``check_setup`` finds an unclocked register or an
   unconstrained endpoint, and refuses a slack above 1000 ns.

A smaller Cm left two capacitor plates floating
   The first circuit fault meant to move the model was Cm drawn 11.2 um
   square in place of 35.5 um, in the schematic and the layout script alike.
   LVS of the macro failed instead: the MIM capacitors of the core's middle
   row reach ground through each other's Metal5 bottom plates, so the
   smaller plate left its own bottom plate and that of Cb2 floating (LVS in a
   copy of the project). A fault in the drawn core would therefore be caught
   by LVS before any row saw it, so the model's fault exchanges the values of
   the lines Le and Ls in the top level, which CI caught with the model's
   gain at 5.9 to 8.3 dB.

A line-tuning deck read every line in henries
   The scratch decks that searched the line values on the extracted macro
   wrote each inductance as ``ind={lg}p``. ngspice took the parameter and
   dropped the suffix, so every line was 148 H and the first evaluation gave
   S21 of -108 dB at every corner. The decks now write ``ind={lg*1e-12}``,
   and their first point reproduced the ``rf`` bench's figures at tt,
   slow_hot and fast_cold exactly.

The extracted passband sat 6 to 10 GHz below the carrier
   The lines kept the values tuned on the schematic, while the drawn RF
   nodes carried 8.6 to 13 fF of wiring against the 2 to 5 fF estimated, so
   S21 peaked at 50.5 to 54 GHz and slow_hot gave 10.6 dB at 60 GHz and
   9.1 dB at 64 GHz (CI run of commit d6a8e13). Q2 now runs on four
   fingers at twice Q1's density, which halves its input and output
   capacitance and raises its fT, and the damping, the interstage
   capacitors and the seven lines were retuned together on the extracted
   netlist. The peaks are at 56.5 to 58.5 GHz and the least S21 from 57 to
   64 GHz is 11.1 dB at slow_hot (CI run of commit b6f38a6).

Q2 on three fingers raised the noise figure past its budget
   A first candidate with three Q2 fingers reached 13.1 dB at slow_hot,
   but its noise figure was 4.92 dB there and 3.73 dB at tt, in ``signoff
   sim`` runs of the ``rf`` bench on a scratch copy of the project. Q2's base resistance grows as its fingers
   are removed, and the share of the output noise from that base resistance
   rose from 26% to 39% (.noise contributions at 60 GHz, in scratch decks). With four fingers
   Q2's devices gave about 28% of the output noise at slow_hot, in a .noise
   run at a point of the search near the final one, and the final design
   gives 4.37 dB there (CI run of commit b6f38a6).

Noise steps taken at one point did not extrapolate
   The scratch search first bounded the noise figure with its slope at the
   starting point, from one .noise run per element at +10%. The slopes
   promised 3.97 dB at slow_hot for a point where a .noise run then gave
   4.55 dB. The largest slope was that of the output line Lo, whose effect
   on the noise figure is far from linear. The search now uses the noise correlation of
   the whole circuit at its 14 RF nodes, from ngspice's noise S-parameter
   analysis, with the lines and passives re-embedded at each step, and
   each chosen point is checked with the ``rf`` bench. That model still
   read 0.02 to 0.22 dB below the ``rf`` bench, so the bench has the last word.

An injection deck without its port sources moved S21 by 0.06 dB
   The scratch deck that measures the circuit's impedance matrix by AC
   current injection first left rf_in floating behind a 1 Gohm resistor.
   The input MIM capacitor then sat at a different DC bias from the ``rf``
   bench, where the port source holds rf_in at 0 V, and S21 at tt read 13.91
   against 13.97 dB. The deck now keeps both port sources in place and
   removes their 50 ohm afterwards, and it reproduces the bench's S21 and
   S11 at tt, slow_hot and fast_cold to 0.01 dB, and K and B1 to 0.01.

K at code 0 held the gain at slow_hot
   A point tuned with K judged only at the trimmed code gave 12.65 dB at
   slow_hot in the scratch model, but at code 0 with vdd_lo off fast_cold
   draws 4.4 mA and its K fell to 1.21 there, just over the plan's 1.2. The search now judges K at code
   0 at tt, slow_cold, fast_cold and fast_wcs_cold too, which cost about
   0.2 dB at slow_hot and left K at code 0 at fast_cold at 1.31 in the
   ``rf`` bench (CI run of commit b6f38a6).

The model bench's compression check failed at fast_cold
   With the retuned passband the model bench stopped at fast_cold: its
   swept 1 dB point was -28.213 dBm against its cubic's closed form of
   -28.430 dBm, outside the 0.1 dB it allowed (``signoff sim`` of the model
   bench on commit b6f38a6's design). The compiled model was right. The
   sweep takes its reference gain at -40 dBm, which at the highest gain is
   already compressed by a few hundredths of a dB, and it interpolates
   between 1 dB steps on a steep curve, so both moved the swept point. The
   check now reads the cubic's own gain at the swept powers through the same
   interpolation and holds the two within 0.05 dB, and a pytest case holds
   the closed form to a 1 dB drop.

The centred passband lowered the compression point
   The stretch row ip1db went from -18.7 dBm at tt and -22.0 dBm at
   fast_cold (CI run of commit bb0a9a1) to -24.0 and -28.2 dBm (CI run of
   commit b6f38a6). The gain at 60 GHz rose by 1.8 to 2.8 dB, and the output
   power at the 1 dB point fell from -6.2 to -6.5 dBm (transistor tones on
   commit d6a8e13) to -8.3 to -9.2 dBm. Not mended: the gain spread over the
   corners is held by K at code 0 at fast_cold, and the output stage was not
   retuned for compression. It stands as an unmet stretch row.

Q2's Vce passed 1.6 V on a fast supply step
   The headroom rows read Vce at DC operating points only, and no bench
   recorded a device voltage while the supplies moved. The ``supply_stress``
   bench (both rails from 0 V in 20 ns through the bond wires, then vcc_rf
   to 0 V in 10 ns, 50 ns off and back in 20 ns) gave Vce2 1.921 V on the
   ramp and 2.003 V on the return at ss transistors with wcs passives,
   2.75 V and -20 C, 1.860 V at tt, and 1.726 V at the tt corner itself
   (``signoff sim`` of that bench on commit e95db2a's design). vb2 was
   charged through the divider's 2.5 kohm into two 1.35 pF plates to gnd
   and lagged the supply by about 7 ns. Q2's collector followed vcc_rf
   while its emitter followed vb2, and after the dropout Q1 drew its full
   current at once from a vb1 that had kept its charge. The divider's plate
   in the replica block now returns to vcc_rf and is 30 um by 43 um
   (1.9 pF), so vb2 moves with a fast step by a share of it. A plate added
   from vcc_rf with both gnd plates kept (2, 4 and 6 pF) left Vce2 at 1.83,
   1.70 and 1.57 V (at 2.75 V on tt and ss transistors, -20 and 85 C).
   Moving the 30 um plate to vcc_rf gave 1.56 V. Larger
   plates on vcc_rf (35, 40, 45 and 50 um square) lowered Vce2 to 1.53,
   1.50, 1.46 and 1.42 V but raised Vce1 on the first ramp, taken before Q1
   conducts, to 1.52, 1.53, 1.54 and 1.56 V (every condition of the two
   rows, scratch runs of the extracted netlist with the plate edited). The
   plate drawn gives 1.52 V for each device at its worst (CI run of commit
   5726186).

K at code 0 moved with an unrelated plate
   The datasheet gave the least K at code 0 with vdd_lo off as 2.17 at tt
   (``rf`` bench, CI run of commit b6f38a6), above the trimmed 1.99 although
   the core then carries 3.86 mA against 3.0 mA. The same deck on commit
   e95db2a's extracted netlist read 2.17, 1.98 and 1.91 with vb2's gnd plate
   in the replica drawn 30 um by 30, 20 and 43 um, while the trimmed K read
   1.99, 1.99 and 2.06 (scratch runs of the ``rf`` deck at tt, the plate
   edited in the netlist). On the present design, with the plate at 43 um on
   vcc_rf, it reads 1.90 and the trimmed K 1.96 (``signoff sim`` of the
   ``rf`` bench at tt). The minimum moved from 59.5 to 52 GHz. No cause was
   found. The tt entry is no longer stated, and the bench's code-0 state has
   not been mended. At ss transistors with bcs passives, 85 C and 2.25 V the
   same figure read 7.66 against 3.20 trimmed (CI run of commit b6f38a6),
   which the Crossings document no longer states either.

One rf run at a crossing read 1.5 dB low and K 0.46 high
   In the CI run of commit 5726186 the ``rf`` bench at fast_wcs_cold gave
   S21 18.82 dB at 60 GHz, least K 1.684 and S11 -11.80 dB, against 20.15 dB,
   1.295 and -10.35 dB for the design before it (CI run of commit b6f38a6).
   The same deck with vb2's divider plate drawn 42 or 44 um tall instead of
   43 um gives 20.35 dB, 1.228 and -9.98 dB at both sizes, and at 30 um on
   vcc_rf or 43 um on gnd gives K 1.24 (scratch runs of that deck with the
   plate edited in the extracted netlist). At the seven other corners and
   crossings the 42 um deck stays within 0.06 dB of S21 and 0.03 of K of
   the CI run, except slow_bcs_hot (0.17 dB, 0.13). The operating points of
   the 43 um and 42 um decks agree at every RF node and differ only on
   floating nodes of the DAC and the comparator, by up to 15 mV; KLU in
   place of the default solver, a tighter pivot tolerance and a 1e12 ohm
   shunt on every node did not bring the 43 um deck to the 42 um figures,
   and Newton's method alone found no operating point. The cause is not
   found and the bench is not mended. The specification's binding limits and
   the plan's K of 1.2 hold in both readings; the stretch S11 of -10 dB from
   57 to 64 GHz does not hold in the second (note below).

The Crossings tables printed the wrong reading
   The datasheet's Crossings table, generated from the CI run of commit
   5726186, and the Crossings document's table printed that run's trimmed
   fast_wcs_cold figures of the note above, with the crossings' worst K as
   1.68 and worst S11 from 58 to 62 GHz as -11.8 dB, and ``s11_wide`` there
   as -11.47 dB with no miss mark. The prose beside them called the figures
   unverified and said that every limit held in both readings. That was
   wrong for the stretch S11: in the second reading (the scratch runs of the
   note above) S11 from 58 to 62 GHz alone is -9.98 dB, above the -10 dB
   asked from 57 to 64 GHz. Cause: the
   generator printed every figure of the run, and the doubt stood only in
   the prose. Fix: ``doc/figures.py`` withdraws those figures by name,
   prints the second reading for S21, S11 and K and marks the others not
   stated, and stops if a later run reads another figure there; the
   Crossings document prints the same and marks ``s11_wide`` a miss, which
   stands in the pending list.

The plate on vcc_rf cost K at code 0 at a crossing
   With vb2's divider plate on vcc_rf, the least K at code 0 with vdd_lo off
   at ff transistors with wcs passives, -20 C and 2.75 V went from 1.205 (CI
   run of commit b6f38a6) to 1.198 (CI run of commit 5726186), and 1.191
   with the plate 42 um tall (scratch run of that deck), under the plan's
   1.2. The plate lets vcc_rf reach vb2 and Q2's base feed at RF as well;
   whether that or the bench's spread (note above) moved the figure was not
   found. Not mended: no row judges it at the crossings, the four corners'
   row holds, and it stands in the pending list.
