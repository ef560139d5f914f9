Trim logic
==========

The trim logic (``trim_sar`` in ``rtl/trim_sar.sv``) sets the 5-bit sink DAC at the bias mirror by a
successive-approximation search on the comparator's decisions. A higher code sinks more current from the
mirror and lowers the core current. The comparator reports 1 when vsense is above vref, which means that
the core current is too high, and the search then keeps the bit on trial. The search therefore ends one
LSB or less above the threshold. The half-unit sink then turns on and centres the result within half an
LSB. The logic runs from the 100 MHz trim clock on the 1.2 V logic rail, in one clock domain.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 100 MHz trim clock
   * - ``rst_n``
     - in
     - Asynchronous reset, active low
   * - ``trim_start``
     - in
     - A rising edge starts a search (asynchronous, synchronised inside)
   * - ``trim_load``
     - in
     - A rising edge loads ``trim_code_in`` (asynchronous, synchronised inside)
   * - ``trim_code_in[4:0]``
     - in
     - Stored code to load
   * - ``comp``
     - in
     - Comparator decision, 1 when the core current is too high
   * - ``code[4:0]``
     - out
     - DAC code and the ``trim_code`` pins, showing the trial code during a search
   * - ``half``
     - out
     - Half-unit sink enable
   * - ``strobe``
     - out
     - Comparator clock (low resets the comparator, a rising edge makes it decide)
   * - ``trim_done``
     - out
     - High once the code is final
   * - ``trim_fail``
     - out
     - High when a search ended on 00000 or 11111

Reset
-----

While ``rst_n`` is low the outputs take these values, and they keep them until a search or a load.

.. list-table::
   :header-rows: 1

   * - Output
     - Reset value
   * - ``code``
     - 10000
   * - ``half``, ``strobe``, ``trim_done``, ``trim_fail``
     - 0

The synchronisers of ``trim_start`` and ``trim_load`` reset high. An input that is already high when
``rst_n`` is released is therefore not taken for a rising edge, and you must lower it and raise it again
to start a search or a load.

Search sequence
---------------

Each bit from the MSB down takes three clock cycles. In the first the code shows the kept bits with the
bit on trial set, the second gives the DAC and the replica more time to settle, and in the third
``strobe`` is high. The comparator decides on the rising edge of ``strobe`` and holds its decision in its
SR latch. The logic samples ``comp`` on the clock edge that ends the strobe cycle, keeps the bit when
``comp`` is 1 and clears it when ``comp`` is 0. The table counts clock rising edges after the
``trim_start`` edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1, 2
     - ``trim_start`` passes the two synchroniser flops
   * - 3
     - ``code`` goes to 10000 with ``half``, ``trim_done`` and ``trim_fail`` low
   * - 5
     - ``strobe`` rises for bit 4
   * - 6
     - Bit 4 is decided, ``strobe`` falls and the trial for bit 3 is set
   * - 9, 12, 15
     - Bits 3, 2 and 1 are decided in the same way
   * - 18
     - Bit 0 is decided, ``half`` turns on and ``trim_done`` rises

A search therefore takes 18 clock cycles from the ``trim_start`` edge to ``trim_done``, against a limit of
20. ``strobe`` pulses exactly five times in a search and never outside one. A ``trim_start`` or
``trim_load`` edge during a search is ignored. If both edges reach the logic in the same cycle while it is
idle, the search starts and the load is dropped.

Rail flag
---------

``trim_fail`` rises with ``trim_done`` when the final code of a search is 00000 or 11111. Every decision
reads high when the reference current is missing, so such a search ends on 11111. A final code on either
rail also means that the part is out of the trim range. You should reject the part when ``trim_fail`` is
high after a search.

Loading a stored code
---------------------

A rising edge on ``trim_load`` writes ``trim_code_in`` to ``code`` with ``half`` on, raises ``trim_done``
and clears ``trim_fail``. This restores a code found in production after power-up, because ``rst_n``
always returns the DAC to 10000. The code is sampled on the third clock edge after the ``trim_load``
edge, so you must hold ``trim_code_in`` steady for at least three clock cycles after that edge. The code
then stays on the DAC until ``rst_n``, the next search or the next load.

Cosimulation model
------------------

``rtl/trim_sar_cosim.sv`` wraps ``trim_sar`` with one input vector and one output vector for ngspice's
``d_cosim``, because ``vlnggen`` reorders separate ports.

.. list-table::
   :header-rows: 1

   * - Bits
     - Signal
   * - ``din[0]``
     - ``clk``
   * - ``din[1]``
     - ``rst_n``
   * - ``din[2]``
     - ``trim_start``
   * - ``din[3]``
     - ``trim_load``
   * - ``din[4]``
     - ``comp``
   * - ``din[9:5]``
     - ``trim_code_in[4:0]``
   * - ``dout[4:0]``
     - ``code[4:0]``
   * - ``dout[5]``
     - ``half``
   * - ``dout[6]``
     - ``strobe``
   * - ``dout[7]``
     - ``trim_done``
   * - ``dout[8]``
     - ``trim_fail``

You build the shared object ``build/logic/trim_sar_cosim.so`` from the project root with::

    sh tests/logic/build_cosim.sh

``d_cosim`` fills each vector from its most significant bit, so the first node in a bracket is ``din[9]``
or ``dout[8]``. Write the instance as in the smoke test::

    atrim [tci4 tci3 tci2 tci1 tci0 comp trim_load trim_start rst_n clk]
    + [fail done strobe half code4 code3 code2 code1 code0] null trim_logic
    .model trim_logic d_cosim simulation="build/logic/trim_sar_cosim.so" delay=1e-11

A relative ``simulation`` path is taken from the working directory. When the library cannot be loaded,
ngspice prints a message naming its own library folder and runs on with every output at 0, so a deck
must check the outputs.

The model is two-state and starts with every flop at 0 (``code`` at 00000). An ``rst_n`` that is low from
the start of the run is no falling edge, so the reset values appear only at the first clock edge while
``rst_n`` is low. Keep the clock running during reset, or start ``rst_n`` high and pull it low.

After the build, the script runs ``tests/logic/cosim_smoke.sp``. Its comparator is a lookup table on the
code with a D flip-flop clocked by ``strobe``. The deck runs a search that must end on 01011, loads 00110,
resets, and runs a search with the reference missing that must end on 11111 with ``trim_fail`` high. It
checks every output bit at five times and the number of strobe pulses in four windows, and it ends with
``cosim_smoke: pass`` and status 0, or with the failed checks and status 1.

Testbenches
-----------

You run both testbenches from the project root. Each builds from the sources every time and works in
``$SIGNOFF_DIR`` when it is set.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Command
     - Build folder
     - Result line
   * - ``logic_bench`` (Verilator)
     - ``sh tests/logic/run_bench.sh``
     - ``build/logic/bench``
     - ``failures = N``
   * - ``logic_reset`` (Icarus)
     - ``sh tests/logic/run_reset.sh``
     - ``build/logic/reset``
     - ``unknown_outputs = N``

A script exits with a non-zero status when the build or the simulation fails, or when the result line is
missing. A failed check only raises the count. Both counts must be 0.

``logic_bench`` models the core current as I = I0 - LSB·code - LSB/2·half (I0 = 4200 µA, LSB = 75 µA) and
a comparator that reads 1 when I is above the threshold and changes its output 2 ns after the strobe edge.
On every strobe it checks the trial code, that ``half`` is off and that the code was set at least two
cycles earlier. Every search must take 18 cycles, at most 20, with five strobes. The cases are listed
below.

- A threshold for every final code from 0 to 31. Each search must end above the threshold by one LSB or
  less, and within half an LSB of it with the half unit on. ``trim_fail`` must be high on codes 0 and 31
  only.
- Thresholds exactly at the current of codes 1, 8, 16, 24 and 31. A tie reads low, so each search must
  end one code lower. Two more thresholds lie 0.001 µA either side of the current of code 16.
- The comparator stuck high, which must give 11111, and stuck low, which must give 00000, both with
  ``trim_fail`` high.
- A load after a failed search, which must clear ``trim_fail``.
- A second ``trim_start`` edge at cycle 6 and at cycle 14 of a search, a ``trim_load`` edge during a
  search, and ``trim_start`` and ``trim_load`` edges together. None of them may change the search.
- A search, a reset, and a load of the code read out, which must restore the code with ``half`` and
  ``trim_done`` high.
- ``trim_start`` held high through a reset, which must start no search.

``logic_reset`` holds ``rst_n`` low with the other inputs at 0, then at X, then with ``clk`` at X too, and
releases it with the inputs at 0. It counts the output bits that are X or Z at eight points (a bit that is
unknown at two points counts twice).

Planted fault
-------------

``tests/faults/logic_keep_inverted.patch`` is a deliberate test bug that inverts the keep rule. You apply
it with ``patch -p1`` in a copy of the project, and ``logic_bench`` must then report failures above 0.
