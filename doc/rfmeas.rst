RF measurements
===============

The ``rfmeas`` package turns the S-parameters and the ``.noise`` output of the ``rf`` testbench into
the figures that sign-off judges. ngspice gives neither a stability factor nor a noise figure, so these
are computed in Python with numpy. The Touchstone files are parsed by scikit-rf (version 2.3.0 was used),
and every file is also checked line by line, because scikit-rf reads a file that was cut short without
complaint.

Running the post script
-----------------------

The ``rf`` testbench runs ``python3 -m rfmeas.post`` from the project's root after each ngspice run. The
script reads three files from the run folder named by ``SIGNOFF_DIR``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Written in the deck by
   * - ``rf_trim.s2p``
     - S-parameters at the trimmed bias, 1 to 120 GHz
     - ``let Rbase=50`` and ``wrs2p`` after ``sp``
   * - ``rf_code0.s2p``
     - S-parameters at DAC code 0, 1 to 120 GHz
     - the same
   * - ``rf_noise.txt``
     - ``inoise_spectrum`` and ``onoise_spectrum``, covering 60 GHz
     - ``set wr_vecnames``, ``set wr_singlescale`` and ``wrdata``

You can also run it by hand on any folder that holds these files::

    SIGNOFF_DIR=build/rf_run python3 -m rfmeas.post

Progress lines begin with ``rfmeas:``. Each figure is printed as ``name = number``.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Band
   * - ``s21_60g_db``
     - 20 log10 \|S21\|
     - 60 GHz
   * - ``nf_60g_db``
     - noise figure for a 50 ohm source at 290 K
     - 60 GHz
   * - ``s21_57_64g_db``
     - least 20 log10 \|S21\|
     - 57 to 64 GHz
   * - ``s21_peak_db``
     - largest 20 log10 \|S21\|
     - 1 to 120 GHz
   * - ``s11_58_62g_db``
     - largest 20 log10 \|S11\|
     - 58 to 62 GHz
   * - ``s11_57_64g_db``
     - largest 20 log10 \|S11\|
     - 57 to 64 GHz
   * - ``k_min``
     - least Rollett K = (1 - \|S11\|² - \|S22\|² + \|Δ\|²) / (2 \|S12 S21\|)
     - 1 to 120 GHz
   * - ``b1_min``
     - least B1 = 1 + \|S11\|² - \|S22\|² - \|Δ\|²
     - 1 to 120 GHz
   * - ``k_min_code0``, ``b1_min_code0``
     - the same two from ``rf_code0.s2p``
     - 1 to 120 GHz

Δ is S11 S22 - S12 S21. Every figure except the noise figure is taken from ``rf_trim.s2p`` unless its
name ends in ``code0``. Each worst-case figure is followed by its frequency in GHz, under the same name
with ``_ghz`` in place of ``_db`` or added to it (``s11_58_62g_ghz``, ``k_min_ghz``), and so is the
peak (``s21_peak_ghz``). Where the worst value
occurs more than once, the lowest frequency is given.

A band includes both of its edges. The worst value is sought over the grid points inside the band and at
the two edges. An edge or a spot frequency that falls between two grid points takes the value interpolated
linearly from its neighbours, using the complex S-parameter or the noise power (the square of
``inoise_spectrum``).

Noise figure at 290 K
---------------------

The noise figure is referred to a 50 ohm source at T0 = 290 K, whatever the temperature of the run.
``inoise_spectrum`` is the noise density referred to the EMF of the input source, so the noise factor is

.. math::

   F = 1 + \frac{v_{in}^2 - 4 k T_s R}{4 k T_0 R}

with R = 50 ohm and T\ :sub:`s` the temperature at which the run's own source resistor made noise. An
ngspice port source (``portnum``) makes no noise in ``.noise``, and neither does the 50 ohm of the output
port. The whole input noise is then the circuit's own, at the circuit's temperature, and T\ :sub:`s` is
0 K. The ``rf`` testbench drives the amplifier from port sources, so the post script passes 0 K.

A deck with a plain source resistor at the run temperature passes that temperature in kelvin (358.15 K at
85 C). Its load must be noiseless (``noisy=0``), because the load's noise is not removed. Note that in
ngspice 45 a resistor's instance ``temp=`` sets its noise temperature to TNOM plus the value given, so
``temp=16.85`` makes noise at 317 K. To hold a source resistor at 290 K, give it ``dtemp`` relative to
the run temperature and pass 290 K.

A matched attenuator of loss L at temperature T reads F = 1 + (L - 1) T / T0. The half-power attenuator
of the test cases therefore reads 3.01 dB at 290 K and 3.49 dB at 85 C, which
``python3 -m pytest tests`` checks against the ngspice runs of the cases.

Failures
--------

The post script prints no figure at all unless every file was read and every figure is finite. Otherwise
it prints one line beginning with ``rfmeas: error:`` on standard error and exits with a non-zero status.

A file is rejected when it:

* is missing, empty, or not UTF-8 text,
* does not end with a newline, which is how a file cut inside its last line shows,
* holds a number that does not parse or is not finite, or a line with the wrong count of values,
* has frequencies that do not rise from point to point,
* lacks its Touchstone option line, repeats it, or gives anything but S-parameters in 50 ohm,
* is read differently by scikit-rf and by the line check,
* (noise) has a header other than ``frequency`` followed by distinct vector names that include
  ``inoise_spectrum``, or a negative density.

A figure fails when the data do not cover its frequency or band, or when its value is not finite. The
band edges may miss the first or last grid point by one part per million, because ngspice prints
frequencies to seven digits. K is not finite where S12 S21 is zero, and S11 in dB is not finite where S11
is exactly zero. A noise factor below 1 is also an error, because it means that the source's share was
taken at the wrong temperature.

Comment lines are allowed where their format allows them: lines beginning with ``!`` anywhere in a
Touchstone file, and lines beginning with ``*`` above the header of a noise file.

A Touchstone file cut exactly at the end of a line still parses. Its sweep then stops short of 120 GHz,
so ``k_min`` and ``b1_min`` fail on coverage.

Tests
-----

Install the packages and run the tests from the project's root::

    python3 -m pip install scikit-rf pytest
    python3 -m pytest tests -q

The tests need ngspice 45 on the path, because one of them reruns the case decks and compares the result
with the committed files. The post script is run as a subprocess on a temporary ``SIGNOFF_DIR``.

The cases in ``tests/cases`` are made by ``tests/cases/generate.py``, which runs each deck in an empty
folder and stamps its outputs. Run it again after you change a deck::

    python3 tests/cases/generate.py

.. list-table::
   :header-rows: 1

   * - Deck
     - Network
     - Hand values
   * - ``attenuator.sp``
     - half-power pi attenuator between port sources, noise at 290 K and at 85 C
     - K = 1.25, B1 = 0.75, NF = 3.01 dB and 3.49 dB
   * - ``attenuator_resistor.sp``
     - the same pad behind plain 50 ohm source resistors at 85 C, one at the run temperature and one held
       at 290 K
     - NF = 3.49 dB
   * - ``asym_pad.sp``
     - 20 ohm shunt at port 1, 50 ohm in series to port 2
     - S11 = -1/2, S22 = 1/8, S21 = 1/4, K = 6, B1 = 39/32
   * - ``asym_pad_swapped.sp``
     - the same pad turned around
     - K = 6, B1 = 3/4

Synthetic inputs with known answers are written by the tests themselves. They plant each worst value first
and last in its band, put a band edge between grid points, and garble or cut every input file.
