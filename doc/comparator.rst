Trim comparator
===============

The trim comparator decides, at each rising edge of ``strobe``, whether the replica's sense voltage
(``inp``) is above the tester's reference voltage (``inn``). The successive-approximation search reads
the decision on ``out`` and keeps or drops its trial bit. The cell is a PMOS-input StrongARM latch
followed by a NAND SR latch, on the 1.08 to 1.32 V rail ``vdd_lo``, and is written by hand in
``cells/comparator.spice`` from the PDK devices ``sg13_lv_pmos`` and ``sg13_lv_nmos``.

Circuit
-------

While ``strobe`` is low, an internal inverter holds ``reset`` high. Both tail switches are off and
four small NMOS switches hold the drains of the input pair (the mid nodes) and the two latch nodes at
ground. The cell then draws only leakage, and the SR latch holds the last decision on ``out``.

When ``strobe`` rises, a weak tail switch (2 um by 0.5 um) turns on first. The input pair
(40 um by 0.5 um each) integrates its current difference onto the mid nodes while it sits near weak
inversion, which gives a high gain before the cross-coupled PMOS start to conduct. This gain is what
divides down the offset of the cross-coupled pairs. When both mid nodes reach about 0.7 V, a NAND of
``strobe`` and the two mid nodes switches and, through two inverters, drives ``boost`` low. This turns
on a second, strong tail switch, and the latch regenerates at full current. Skewed inverters on the latch nodes set or clear the SR latch.
Their threshold is well above the common-mode rise of both latch nodes, which keeps the two latch
inputs from being asserted together while both latch nodes rise.

The channel of the input pair draws about 120 fC from each input at every decision and returns it
at reset. The source networks of ``inp`` and ``inn`` differ, so they recover from this common-mode kick
at different rates and the difference appears as offset. Each input therefore also drives cancelling
PMOS whose channels empty as the input pair's channel fills. A 32 um pair is driven from the NAND by a
slow inverter (``cancel``), in step with the strong tail, and a 6 um pair by another slow inverter
from ``strobe`` (``early``), in step with the weak tail. Because the cancellers return nearly all of
the charge within each half cycle, the offset hardly depends on the filter capacitors or on the
strobe pattern. Without the cancellers the testbench reads about -1.2 mV of offset at the typical
corner.

Ports
-----

The port order is ``inp inn strobe out vdd_lo gnd``.

========== ========= ==============================================================================
Port       Direction Function
========== ========= ==============================================================================
``inp``    in        vsense from the replica through its filter, 0.18 to 0.45 V during a search
``inn``    in        vref from the tester current in Rref through the same filter, same range
``strobe`` in        comparator clock from an ``sg13g2_buf_1`` on ``vdd_lo``, low resets, rising edge decides
``out``    out       high when ``inp`` was above ``inn`` at the last rising edge, held until the next decision
``vdd_lo`` supply    1.08 to 1.32 V logic rail
``gnd``    ground    the macro's single ground
========== ========= ==============================================================================

``out`` is sized to drive one ``sg13g2_buf_1`` input. You must give it no other load without
checking the decision time again.

Testbench
---------

``benches/comparator.sp`` drives the cell as the macro does. ``strobe`` comes from a 100 MHz pulse
with 100 ps edges through one ``sg13g2_buf_1``, and ``out`` drives one ``sg13g2_buf_1``. ``inp`` is fed
from a voltage source through 808 ohm and a 1 kohm, 2 pF filter. ``inn`` is fed by a current source
into 3232 ohm with the tester's 1 Mohm and 2 pF beside it, followed by the same filter. An unloaded
copy of each network gives the undisturbed input voltage, and every figure below is referred to these
copies. The offset therefore includes the interaction of the kickback with the two filters, which is
what the trim search sees.

One ngspice run holds ``strobe`` low for 100 ns, then strobes 214 times. The input difference is
ramped from -8 mV to +8 mV in 0.1 mV per strobe, and both inputs are then moved to common modes of
0.18 V and 0.45 V with 6 mV of overdrive of each sign. A second run of the same sample sets the
input difference to the measured offset plus and minus 1 mV and times the two decisions.

=========================== ==========================================================================
Figure                      Meaning
=========================== ==========================================================================
``offset_mv``               input difference at the first strobe of the ramp that reads 1
``decision_ns``             ``strobe`` 50 % rise to ``out`` 50 % crossing, slower polarity, about 1 mV past the offset
``decision_overdrive_mv``   the smaller of the two overdrives that ``decision_ns`` was timed at
``kick_mv``                 largest deviation of ``inp`` or ``inn`` from its unloaded copy, strobes settling a common-mode step left out
``kick_residual_mv``        largest differential deviation still present at the next strobe, over the ramp
``polarity_errors``         wrong decisions at 5 mV or more, plus any common-mode check that saw less than 5 mV
``idle_ua``                 ``vdd_lo`` current of the cell with ``strobe`` held low, averaged from 50 to 95 ns
=========================== ==========================================================================

The targets are an offset sigma of at most 1.5 mV from device mismatch over 20 samples at tt, a
decision within 5 ns at every corner, no polarity error, and no current beyond leakage while
``strobe`` is low. You run the testbench from the project root, one corner at a time, with::

    signoff sim signoff/rielna.toml comparator --corner tt
    signoff sim signoff/rielna.toml comparator --corner slow_cold
    signoff sim signoff/rielna.toml comparator --corner slow_hot
    signoff sim signoff/rielna.toml comparator --corner fast_cold

Each command runs the corner itself and 20 mismatch samples at it, because the offset row of the
project's configuration asks for samples.

Results
-------

The figures below come from the schematic, with the commands above.

=========================== ======= ========= ======== =========
Figure                      tt      slow_cold slow_hot fast_cold
=========================== ======= ========= ======== =========
``offset_mv``               -0.03   -0.13     -0.13    0.07
``decision_ns``             2.21    3.04      3.31     1.56
``decision_overdrive_mv``   1.00    1.00      1.00     1.00
``kick_mv``                 19.3    14.6      14.6     26.0
``kick_residual_mv``        0.28    0.23      0.27     0.31
``polarity_errors``         0       0         0        0
``idle_ua``                 0.0023  0.00024   0.0022   0.0067
offset sigma, 20 samples    0.94    0.69      0.83     1.16
=========================== ======= ========= ======== =========

In the 20 samples at tt, ``offset_mv`` has a mean of 0.13 mV and runs from -1.73 to 1.87 mV.
``decision_ns`` stays between 2.19 and 2.23 ns, and ``polarity_errors`` is 0 in every sample. At the
other corners every sample also reads 0 ``polarity_errors``, and ``decision_ns`` stays below 3.35 ns.

Limitations
-----------

The testbench times the decision at a common mode of 0.30 V. At 0.45 V with ideal input sources the
decision at slow_hot takes about 3.6 ns, still inside the 5 ns target.

The figures come from the 2 pF filters of the testbench. Copies of the testbench with 1 pF filters
or with the strobe pattern of the search (high for 10 ns of every 30 ns) read offsets within 0.15 mV
of zero. They were run without mismatch, the 1 pF copy at all four corners and the strobe-pattern
copy at tt, and they are not part of the project.

The offset sigma is estimated from 20 samples and is uncertain by about 16 % on its own. The input
pair and the cross-coupled pairs contribute about equally to it. A weaker first tail or larger
cross-coupled pairs lower it by a few percent, at about 0.3 ns of decision time each at slow_hot.
