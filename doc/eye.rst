Eye testbench
=============

The ``eye`` testbench (``blocks/lvds_tx/benches/eye.sp``) drives ``din`` of ``lvds_tx`` with PRBS7 and loads the outputs with the test load, 50 cm of LTRA line with the package parasitics and 100 Ω across the receiver pins. The eye script ``glaprim/checks/eye.py`` runs after each simulation as the bench's ``post`` step. It compares every received bit with the sent bit and prints the eye height, the eye width, the number of wrong bits and the mean ``vdd`` current.

Testbench
---------

``din`` carries 16 bits of lead-in and then one 127-bit period of PRBS7 (x^7 + x^6 + 1, register loaded with all ones). The lead-in repeats the last 16 bits of the period, so the stream is periodic and every received bit has the history it would have in an endless PRBS7. The bits are placed on a grid of ``1/bitrate``, so a change of ``bitrate`` moves every edge, and each edge of ``din`` takes ``din_edge``. The line delays the stream by about 3.3 ns, so the simulation runs to 144 UI to receive the last bit of the period whole.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - use
   * - ``bitrate``
     - 1e9
     - bit rate in bit/s; the stretch rows set 1.6e9
   * - ``din_edge``
     - 50 ps
     - 0 to 100 % time of each ``din`` edge
   * - ``din_high``
     - ``{vddl}``
     - high level of ``din``, which enters through the level shifter
   * - stop time
     - 144 UI
     - 16 UI of lead-in, 127 UI of pattern and 1 UI for the line delay
   * - maximum step
     - 10 ps
     -

The ``din`` source is written by ``python3 -m glaprim.checks.prbs`` into ``blocks/lvds_tx/benches/prbs7_din.inc``. Its times are expressions of ``bitrate`` and ``din_edge`` and its levels are 0 and ``din_high``. The file is committed, and a test holds it equal to the generator's output. The eye script draws its sent bits from the same generator.

``vbg`` is an ideal source at the ``ptat_bias`` sizing's value for the corner, as in the ``dc`` testbench. The bench writes ``eye.txt`` into its run folder with ``wrdata``:

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - ``time``
     - simulation time points, unchanged
   * - ``v(rxp)``, ``v(rxn)``
     - receiver pins at the termination
   * - ``v(din)``
     - the driven input
   * - ``i(vsup)``
     - current of the ``vdd`` source (negative when it delivers current)
   * - ``bitrate``
     - the deck's ``bitrate`` parameter, repeated on every line

The bit rate reaches the script only through this column, so the deck holds the one value.

Driven input
~~~~~~~~~~~~

The ``eye_driven`` testbench (``blocks/lvds_tx/benches/eye_driven.sp``) drives ``din`` from a core buffer of the kit's standard-cell library in place of the ideal source. The buffer has a supply source of its own at ``vddl``, and 10 fF of wire load ``din``. The generated PRBS7 source is placed in a subcircuit and drives the buffer's input with edges of 60 ps (``din_edge``). The parameter ``drive`` selects sg13g2_buf_2, sg13g2_buf_4, sg13g2_buf_8 or sg13g2_buf_16 (``drive`` = 2, 4, 8 or 16, default 4). Any other value stops ngspice with an error, so ``din`` cannot be left undriven. The line, the lead-in, the stop time, the step, the start values and the columns of ``eye.txt`` are those of the ``eye`` testbench, and the same eye script judges the run.

Sign-off drops the deck's include of the standard-cell netlist and supplies the buffers itself, extracted from the kit's layouts when the run is on extracted netlists. Runs outside signoff find the netlist on the sourcepath that the kit's ``.spiceinit`` sets. The eye script's check of ``v(din)`` at the middle of each bit still holds with the buffer's delay, because ``din`` crosses mid-supply 129 to 176 ps after the bit boundary in the extracted runs at ss_hot.

The rows hold the eye to the limits of the specification's eye rows, with ``drive`` at 2 and 4.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``eye_height_driven``
     - ``eye_driven.height_mv``
     - at least 200 mV
   * - ``eye_width_driven``
     - ``eye_driven.width_ui``
     - at least 0.7 UI
   * - ``bit_errors_driven``
     - ``eye_driven.bit_errors``
     - 0

The rows run at ss_hot alone, where the level shifter's delay spreads most, because each extracted run takes 5 to 6 minutes of one thread. The other corners and the crossing at ss, 125 °C, ``vdd`` 3.6 V and ``vddl`` 1.08 V were run once outside CI. The figures below come from ``signoff sim signoff/lvds_tx.toml`` of the ``eye_driven`` bench on the extracted ``lvds_tx`` in the working tree at commit 6bf4637, at ss_hot together with the ``shifter``, ``edge`` and ``eye`` benches, at the other corners with ``--corner tt,ff_cold,sf,fs --at drive=2,4``, and at the crossing with ``--corner ss_hot --at vdd=3.6 --at vddl=1.08 --at temp=125 --at drive=2,4``.

.. list-table::
   :header-rows: 1

   * - corner
     - sg13g2_buf_2 ``height_mv``
     - ``width_ui``
     - sg13g2_buf_4 ``height_mv``
     - ``width_ui``
   * - tt
     - 666.6
     - 0.930
     - 666.3
     - 0.939
   * - ss_hot
     - 586.6
     - 0.815
     - 586.7
     - 0.818
   * - ff_cold
     - 770.2
     - 0.963
     - 769.3
     - 0.963
   * - sf
     - 669.1
     - 0.931
     - 669.8
     - 0.932
   * - fs
     - 663.5
     - 0.925
     - 663.5
     - 0.940
   * - ss, 125 °C, 3.6 V, 1.08 V
     - 605.9
     - 0.869
     - 606.0
     - 0.873

No bit is wrong in any run, and every height lies within 1.5 mV of the ``eye`` testbench's at the same corner. The width is narrowest at ss_hot, 0.815 UI with sg13g2_buf_2, 16 % over the 0.7 UI limit and 0.064 UI under the 0.879 UI of the ideal source. There a kit buffer's rising output is slower than its falling one, and the level shifter's front inverter turns the slower ``din`` edge into a longer delay, so a high bit arrives shorter than from the ideal source. The two buffers give widths within 0.015 UI of each other at every corner.

Each extracted run took 367 to 369 s at ss_hot, eight runs side by side on 8 cores.

Eye script
----------

The script reads the columns above and the sent stream from ``glaprim.checks.prbs``. It first samples ``v(din)`` at the middle of each of the 143 bits and stops with an error if any bit differs from the stream, because the bench and the script would then disagree about what was sent.

The differential signal is ``v(rxp) − v(rxn)``, so a one must arrive positive (``din`` high means ``outp`` above ``outn``). The 127 compared bits are the first whole period whose received bits start at or after 16 UI. The delay from ``din`` to the receiver is found once: every delay from 0 to 16 UI in steps of UI/100 is tried, each compared bit is read by its sign at the middle of its received UI, and the delay with the most bits that agree with the sent stream is kept. Where many delays agree equally, the middle of the longest run of them is taken, which is the horizontal middle of the eye.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``bit_errors``
     - the number of the 127 compared bits whose sign at the middle of the UI differs from the sent bit, after the one delay
   * - ``height_mv``
     - at each sampling phase from 0 to 1 UI in steps of UI/100, the smallest level of a sent one minus the largest level of a sent zero, over all 127 bits; the figure is the largest of these over the phases
   * - ``width_ui``
     - 1 UI minus the peak-to-peak spread of the 0 V crossings of the differential signal within the 127 received bits, each crossing taken modulo the UI about the bit boundary
   * - ``idd_ma``
     - mean current delivered by the ``vdd`` source from 16 UI to 143 UI, while ``din`` carries the pattern, integrated over the simulation's own time points

Both the height and the width are set by the worst bit and the worst crossing of the pattern, never by a mean. A lost bit is counted in ``bit_errors``, and its level falls on the wrong side, so the height drops to 0 V or below. An inverted output agrees with the sent stream in at most about half the bits at any delay, and gives more than 50 errors. A crossing in the middle of a UI spreads the crossings over nearly a whole UI, so the width falls to about 0. If the differential signal never crosses 0 V, the width is printed as 0. A lost bit that never crosses 0 V adds no crossing, so the width need not fall with it. The printed width is an opening only where ``bit_errors`` is 0. With a wrong bit the eye is closed, and the width is then the spread of the crossings that remain.

A missing file, an empty file, a missing column, a line with a wrong field count or with a field that is no number, a NaN, a falling time, a waveform that ends before 144 UI and a ``din`` that does not carry the stream each end the script with a message on stderr and exit status 1, so the run gives no figure. Up to ten wrong bits are listed as comment lines in the run's ``post.log``.

``idd_ma`` is the current of the ``vdd`` pin alone, which carries the level shifter's output stage, the pre-driver and the bridge. The ``vddl`` pin feeds only the shifter's input stage. The Budgets table of the glaprim architecture gives the pre-driver and the level shifter together 0.7 mA at tt and 1.4 mA at ff_cold.

Tests
-----

``tests/test_eye.py`` builds piecewise-linear received waveforms whose figures are known by hand, writes them in the bench's file format where the file matters, and checks the script against them.

.. list-table::
   :header-rows: 1

   * - case
     - expected
   * - clean eye, levels ±350 mV, edges of 0.05 UI
     - 700 mV, 1.0 UI, no error, the supply current of the pattern window alone
   * - a lone one at 120 mV with its edges moved in by 0.1 UI and 0.08 UI, early (bit 22) or late (bit 130)
     - 470 mV and 0.82 UI in both places
   * - that narrow UI and a milder one (200 mV, 0.05 UI and 0.04 UI), in both orders
     - 470 mV and 0.82 UI in both orders
   * - levels ±99.5 mV and ±100.5 mV
     - 199 mV and 201 mV
   * - one boundary 0.155 UI late and another 0.155 UI early, then 0.145 UI
     - 0.69 UI and 0.71 UI
   * - the lone one at bit 22 lost
     - one error, at bit 22, and a height of 0 mV
   * - every received bit inverted
     - more than 50 errors and a negative height
   * - missing column, NaN, empty file, missing file, unparsed field, short line, falling time
     - exit status 1 with the reason on stderr
   * - ``din`` with one bit flipped, a bit rate column twice too high, a run cut at 140 UI
     - an error naming the cause

``tests/test_eye_driven.py`` renders the ``eye_driven`` testbench on the schematic at tt. Each of the four values of ``drive`` must place exactly one buffer with the transistor widths of the kit's netlist, and ``drive`` at 3 or 0 must stop ngspice. A run at 2 Gbit/s with sg13g2_buf_2 must carry the PRBS7 stream on ``din`` and give no wrong bit. The file takes about 40 s.

The script's height and width were compared once with ngspice ``meas`` on a simulated waveform. ``test_against_ngspice_meas`` runs the bench on the schematic at tt, has the script read ``eye.txt``, and loads the same run's raw file into a second ngspice session. That session measures the differential signal with ``meas ... find ... at=`` at the script's sampling instant in each of the 127 bits and every 0 V crossing with ``meas ... when ... cross=``. The smallest one minus the largest zero agrees with the script's height within 0.5 mV, every one is positive and every zero negative, and the spread of the 64 measured crossings gives the script's width within 0.002 UI.

Results
-------

Before the level shifter was placed, with ``din`` at ``vdd`` levels driving the pre-driver directly, the figures at 1 Gbit/s came from ``signoff run signoff/lvds_tx.toml --only spec -j 3`` in the working tree at commit 0ae7aac, on the extracted ``lvds_tx`` with wire resistance and capacitance. Sign-off judged the rows ``eye_height``, ``eye_width``, ``idd`` and ``bit_errors`` met at every corner, and no bit was wrong. The run ended in SIGNOFF FAIL for its spec stage because ``signoff/pending`` still listed the eye rows that it met, besides the open rows of other parts, and those eye rows have since been removed.

.. list-table::
   :header-rows: 1

   * - corner
     - ``height_mv``
     - ``width_ui``
     - ``bit_errors``
     - ``idd_ma``
     - delay (ns)
   * - tt
     - 676.2
     - 0.987
     - 0
     - 4.648
     - 3.38
   * - ss_hot
     - 593.6
     - 0.984
     - 0
     - 4.076
     - 3.52
   * - ff_cold
     - 775.0
     - 0.992
     - 0
     - 5.319
     - 3.30
   * - sf
     - 679.4
     - 0.987
     - 0
     - 4.673
     - 3.38
   * - fs
     - 673.3
     - 0.981
     - 0
     - 4.624
     - 3.38

The eye spans both logic levels, so its height is compared with twice VOD. At tt it is 93 % of twice the 363.9 mV that the ``dc`` bench gives with 100 Ω at the pins, and it follows the tail current from ss_hot to ff_cold. The script's best sampling phase lies 0.28 to 0.30 UI into the received bit at every corner. At tt the opening stays within 7 mV of its best from 0.3 to 0.7 UI, so the choice of phase hardly matters. The ``idd`` row holds with 0.7 mA to spare at ff_cold, but the level shifter's current is not in it yet.

The figures at 1.6 Gbit/s come from the same sign-off run, which runs the stretch rows ``eye_height_1g6`` and ``eye_width_1g6`` with ``bitrate = 1.6e9``. Both were met at every corner, again with no wrong bit. Earlier runs of ``signoff sim signoff/lvds_tx.toml eye --at bitrate=1.6e9`` on the same extracted netlist gave the same figures within 0.5 mV and 0.0003 UI.

.. list-table::
   :header-rows: 1

   * - corner
     - ``height_mv``
     - ``width_ui``
     - ``bit_errors``
     - ``idd_ma``
   * - tt
     - 680.8
     - 0.984
     - 0
     - 4.919
   * - ss_hot
     - 597.2
     - 0.963
     - 0
     - 4.307
   * - ff_cold
     - 779.3
     - 0.994
     - 0
     - 5.627
   * - sf
     - 684.0
     - 0.990
     - 0
     - 4.942
   * - fs
     - 677.7
     - 0.972
     - 0
     - 4.896

At 1.6 Gbit/s the eye is as high as at 1 Gbit/s and at most 0.022 UI narrower (ss_hot). The supply current rises with the toggle rate, by 0.3 mA at ff_cold.

With ``din`` at ``vddl`` levels through the level shifter, ``signoff sim signoff/lvds_tx.toml shifter edge eye eye_driven -j 8`` in the working tree at commit 6bf4637 gives the figures below on the extracted ``lvds_tx``, with ``din`` from the ideal source of 50 ps edges. All four rows are met at 1 Gbit/s at every corner, and no bit is wrong. The width is narrowest at ss_hot, 0.879 UI, 26 % over the 0.7 UI limit. ``idd`` is highest at ff_cold, 5.816 mA, 0.18 mA or 3.1 % under the limit. At ff, 125 °C, ``vdd`` 3.6 V, ``vddl`` 1.32 V and bcs passives it is 5.735 mA (``signoff sim`` of the same tree with ``--corner ff_cold --at vdd=3.6 --at vddl=1.32 --at temp=125``), and at ss, 125 °C, ``vdd`` 3.6 V and ``vddl`` 1.08 V the width is 0.912 UI with no wrong bit (``--corner ss_hot --at vdd=3.6 --at vddl=1.08 --at temp=125``).

At 1.6 Gbit/s the eye is closed at ss_hot, where 11 bits are lost and the ten that the script lists are all lone bits. The script prints a width of 0.468 UI there, the spread of the crossings that remain, and sign-off reads it as meeting the 0.01 UI limit. The table gives that width as closed, and both 1.6 Gbit/s rows, ``eye_height_1g6`` and ``eye_width_1g6``, are listed as missed at ss_hot in ``signoff/pending``. The eye at 1.6 Gbit/s is closed at ss, 125 °C, ``vdd`` 3.6 V and ``vddl`` 1.08 V as well, where 4 high bits are lost and the height is −203.2 mV.

The bench starts every net at the schematic's operating point with ``din`` high (``doc/operating_point.rst``).

.. list-table::
   :header-rows: 1

   * - corner
     - 1 Gbit/s ``height_mv``
     - ``width_ui``
     - ``bit_errors``
     - ``idd_ma``
     - 1.6 Gbit/s ``height_mv``
     - ``width_ui``
     - ``bit_errors``
   * - tt
     - 665.8
     - 0.966
     - 0
     - 5.094
     - 666.4
     - 0.816
     - 0
   * - ss_hot
     - 588.0
     - 0.879
     - 0
     - 4.473
     - −620.9
     - closed
     - 11
   * - ff_cold
     - 770.3
     - 0.982
     - 0
     - 5.816
     - 760.1
     - 0.925
     - 0
   * - sf
     - 668.8
     - 0.956
     - 0
     - 5.122
     - 669.1
     - 0.820
     - 0
   * - fs
     - 662.9
     - 0.965
     - 0
     - 5.066
     - 663.6
     - 0.779
     - 0

The eye runs took 234 to 408 s each, eight side by side on 8 cores, against the 90 s budget, which stays listed as budget:eye.

Run time
--------

The times below are the CPU seconds of each single-thread ngspice run of the sign-off run at commit 0ae7aac, before the level shifter was placed, read from the process table while they ran. The machine had 8 cores and carried other work, 15 to 32 runnable processes during the runs at 1 Gbit/s and about 15 during those at 1.6 Gbit/s, so the figures are an upper bound for an idle core. The same tt run at 1.6 Gbit/s took about 390 s under the heavier load.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 Gbit/s, 144 UI (s)
     - 1.6 Gbit/s, 144 UI (s)
   * - tt
     - about 505
     - about 296
   * - ss_hot
     - about 490
     - about 297
   * - ff_cold
     - about 505
     - about 309
   * - sf
     - 512
     - about 313
   * - fs
     - 531
     - about 295

Every run is far over the budget of 90 s on one thread, and the ten runs of a sign-off took about 68 minutes of one core with the default solver, about 34 minutes on the 2 cores of CI. The overrun is listed in ``signoff/pending`` as budget:eye. The bench has not been shortened. Two measurements show what can be gained without touching a row, and the deck now uses the first:

- The same extracted deck at tt with ``.options klu`` took 206 s of CPU under the heavier load and gave the same height, width and ``idd`` within 0.01 mV, 0.0001 UI and 0.0001 mA. A second pair of runs at commit 34e35f0 (``signoff sim`` of the bench and a copy with KLU) took 286 s against 595 s of wall time at a load of about 14 and gave the same eye within 0.01 mV. The kit's own start-up file warns that KLU does not work for every simulation, so a run that fails to converge will show as a row without a value.
- On the schematic at tt, a maximum step of 20 ps instead of 10 ps took 18 s instead of 33 s and gave 683.8 mV and 0.984 UI instead of 684.6 mV and 0.985 UI.

The pattern cannot be cut, because the specification asks for PRBS7. The schematic run takes about 33 s at tt and 1 Gbit/s, so the extracted netlist's size, not the line, sets the cost.

In the two-core CI run of commit 63538c5 each run took 236 to 266 s of one thread at 1 Gbit/s and 158 to 168 s at 1.6 Gbit/s (``doc/flow.rst``). The extracted cell holds 681 transistors, one for each finger, against about 150 in the schematic, and their evaluation, ngspice's load time, takes about two thirds of a run. Maximum steps of 12.5 to 100 ps and 8 bits of lead-in instead of 16 were run on the extracted decks and each moved a figure past 0.5 mV or 1 ps at some corner. A 20 ps step read 466 mV at tt instead of 667 mV. None is applied, and budget:eye stays listed. ``doc/flow.rst`` gives the figures of each attempt.
