Edge testbench
==============

The ``edge`` testbench measures the differential edges of ``lvds_tx`` where a receiver sees them, at the 100 Ω termination at the far end of the test load. It gives the slowest 20 to 80 % rise and fall time of the differential voltage and the duty-cycle distortion of a square wave. The deck is ``blocks/lvds_tx/benches/edge.sp`` and the measurement is ``glaprim/checks/edge.py``, which runs as the bench's post script.

Testbench
---------

``lvds_tx`` drives the test load (``blocks/lvds_tx/benches/test_load.sp``) with 50 cm of LTRA line, the package parasitics and 100 Ω between ``rxp`` and ``rxn``. ``vdd`` is the corner's supply and ``vbg`` is an ideal source at the ``ptat_bias`` sizing's value for the corner, as in the ``dc`` testbench.

``din`` is an ideal source with 50 ps edges that swings from 0 V to the parameter ``din_high``. The transient starts from the operating point with ``din`` low. Five pulses of 5 ns from 0.5 ns give two lead-in bits (1, 0) and the eight measured bits 1, 0, 1, 0, 1, 0, 1, 0, after which ``din`` stays low. The lead-in bits put the line and its reflections into the same state before the first measured edge as before every later one. The run stops at 56 ns with a maximum step of 10 ps, because the last bit reaches the termination 4.0 to 4.6 ns after ``din``, the level shifter included, and its level is read up to 4.5 ns after its edge. Before the shifter was placed the delay was 3.4 ns and the run stopped at 54 ns. The deck writes ``time``, ``v(din)``, ``v(rxp)`` and ``v(rxn)`` to ``edge.txt`` in the run folder.

``din_high`` is the corner's ``vddl``, so ``din`` enters through the level shifter. The deck solves with KLU and starts every net at the schematic's operating point with ``din`` low (``build/sizing/lvds_tx_start_low.inc``, ``doc/operating_point.rst``), because Newton's method from 0 V does not find the cell's operating point. On one extraction the old start (the outputs and the latch set) and the new one gave the same rise, fall and distortion at tt within 0.002 ps.

On the schematic at tt the 10 ps step reads the rise 0.2 ps, the fall 0.7 ps and the distortion 0.5 ps slower than a 2 ps step (62.39 against 62.15 ps, 45.24 against 44.55 ps, 9.06 against 8.59 ps). A 20 ps step reads them 1.7, 3.1 and 1.9 ps slower, and a 50 ps step 9.6, 16.1 and 4.4 ps slower. These runs used ``glaprim.sim`` on the schematic of commit fd09f7f with the deck's ``tran`` line changed, from a script that is not kept.

Measurement
-----------

The script takes the crossings of ``din`` at the middle of its range. The first two are lead-in, and the next eight are measured. The bit time T is the shortest interval between ``din`` crossings.

Each measured ``din`` edge must be followed, before the next ``din`` edge, by exactly one 0 V crossing of v(rxp) − v(rxn) in the same direction, since ``din`` high puts ``rxp`` above ``rxn``. A rise is therefore a differential edge going up after a rising ``din``. The settled level before an edge is the time-weighted mean of the differential voltage from 0.4 T to 0.1 T before its 0 V crossing, and the settled level after it is the mean from 0.6 T to 0.9 T after the crossing. The two levels must lie on opposite sides of 0 V in the direction of ``din``. Note that the lossy line makes the level creep by about 20 mV over a bit, so the settled levels are means over these windows, not the final value.

The 20 % and 80 % levels lie at 20 % and 80 % of the span between the two settled levels. For a rise the script takes the first crossing of the 80 % level after 0.1 T before the 0 V crossing, and the last crossing of the 20 % level before that. A fall is timed from the 80 % level to the 20 % level in the same way. Ringing after the edge is not counted. ``rise_ps`` and ``fall_ps`` are the slowest of the four rises and of the four falls.

The eight 0 V crossings bound seven bits, alternately high and low. For every two adjacent bits the distortion is \|T_high − T_low\| / 2, and ``dcd_ps`` is the largest over the pattern. ``din`` has an exact 50 % duty cycle, so a distortion D means that the high bits last T + D and the low bits T − D.

The script fails with a message and a non-zero exit when the file is missing, empty or has a line that is no number or has the wrong number of columns, a column is missing, a value is not finite, ``din`` has fewer than ten edges, a ``din`` edge is followed by no or several 0 V crossings, the output goes the wrong way, the file ends before a settled window, or an edge does not cross its 20 % or 80 % level inside its bit.

Rows
----

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - kind
   * - ``rise``
     - ``edge.rise_ps``
     - at most 350 ps
     - specification
   * - ``fall``
     - ``edge.fall_ps``
     - at most 350 ps
     - specification
   * - ``dcd``
     - ``edge.dcd_ps``
     - at most 30 ps
     - project, written before the first run

Results
-------

With ``din`` at ``vddl`` levels through the level shifter, ``signoff sim signoff/lvds_tx.toml shifter edge eye eye_driven -j 8`` in the working tree at commit 6bf4637 gives the figures below on the extracted ``lvds_tx`` with wire resistance and capacitance. The delay runs from the first measured ``din`` edge to the 0 V crossing it causes.

.. list-table::
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - ``dcd`` (ps)
     - swing (mV)
     - delay (ns)
   * - tt
     - 75.3
     - 54.4
     - 3.7
     - ±347
     - 4.07
   * - ss_hot
     - 77.7
     - 70.3
     - 1.4
     - ±304
     - 4.53
   * - ff_cold
     - 85.7
     - 55.1
     - 12.5
     - ±398
     - 3.83
   * - sf
     - 75.7
     - 55.7
     - 17.0
     - ±349
     - 4.06
   * - fs
     - 77.2
     - 54.0
     - 3.7
     - ±346
     - 4.09

All three rows are met at every corner. A high bit is shorter than a low bit at four corners and longer at fs. The pre-driver and the stage shorten a high bit by 19 to 38 ps, and the level shifter's sizing lengthens it by about 16 ps at tt to balance them (``doc/shifter.rst``). The distortion is largest at sf, 17.0 ps, 43 % under the 30 ps limit. The level shifter moves the rise and fall by less than 20 ps, because the pre-driver still sets the slope of the switch gates. The runs took 131 to 145 s each, eight side by side on 8 cores, against the 60 s budget, which stays listed as budget:edge.

Before the level shifter was placed, the figures were those of ``signoff run signoff/lvds_tx.toml --only spec -j 3`` at commit fd09f7f, on the extracted ``lvds_tx`` with wire resistance and capacitance. The swing is the settled level after the first measured rise, and the delay runs from the first measured ``din`` edge to the 0 V crossing it causes.

.. list-table::
   :header-rows: 1

   * - corner
     - rise (ps)
     - fall (ps)
     - ``dcd`` (ps)
     - swing (mV)
     - delay (ns)
     - CPU time (s)
   * - tt
     - 100.2
     - 55.1
     - 4.2
     - ±349
     - 3.38
     - 192
   * - ss_hot
     - 97.4
     - 72.6
     - 6.8
     - ±306
     - 3.52
     - 191
   * - ff_cold
     - 104.6
     - 58.4
     - 0.7
     - ±400
     - 3.31
     - 241
   * - sf
     - 102.2
     - 55.9
     - 2.6
     - ±351
     - 3.38
     - 189
   * - fs
     - 100.2
     - 55.0
     - 11.5
     - ±348
     - 3.38
     - 184

All three rows were met at every corner. Each of the four rises and each of the four falls of a run agree within 0.2 ps. On the extracted cell the rise is about 45 ps slower than the fall at tt, while on the schematic the two are 62 and 45 ps.

The first level shifter, with two outputs into a pre-driver with two inputs, gave no figure at any corner (``signoff sim`` at commit fbacb29). After every falling ``din`` edge the differential voltage stayed within about 30 mV of 0 V for about 100 ps and crossed 0 V three times, so the script refused the edge. The shifter's falling output led its rising one by 34 to 92 ps, and the pre-driver turned that lead into skew between the P and N switch gates, the stall of DR4. The level shifter of one output above has no such skew.

The CPU times in the table are those of the single ngspice thread of each run with the default solver. The machine was shared at a load of 14 to 18 on 8 cores, so each run took about twice as long in wall time (372 to 516 s). One run takes three to four times the 60 s budget of an extracted ``edge`` run in glaprim architecture, section Flow and CI, and the overrun is listed in ``signoff/pending``. The time grows with the number of time points at the 10 ps step, 3.4 to 4.5 s of CPU time per ns of simulated time on the extracted cell. With ``.options klu`` the same extracted run at tt took 74 s of wall time against 277 s with the default solver, both at a load of about 14 on 8 cores (``signoff sim`` of the bench and a copy with KLU at commit 34e35f0), and the rise, fall and distortion agreed within 0.02 ps, so the deck now uses KLU. In the two-core CI run of commit 63538c5 each run took 78 to 92 s of one thread. Four measured edges instead of eight, and a maximum step of 12.5 ps, were tried on the extracted decks and not applied (``doc/flow.rst``). The distortion at ss_hot still grows by about 1 ps over the first edges, so the shorter pattern read it 1.2 ps low, and budget:edge stays listed.

Verification
------------

``tests/test_edge.py`` checks the script on synthetic waveforms of the bench's shape: straight and first-order edges of 80 ps, a slow and a fast rise in both orders and the same for falls, rises and falls of different times that must not be exchanged, and one late edge early and late in the pattern for the distortion. Straight edges of 349 ps and 351 ps for the rise and for the fall, and falls moved by 29 ps and 31 ps for the distortion, are judged by comparing the printed figure with the limit read from the configuration. An inverted output, a lost bit, a waveform that ends early, a missing file, an empty file, a missing column, a NaN, a garbled number and a short line must all fail. One case runs the script as the post script through ``SIGNOFF_DIR``.

The same test file runs the bench on the schematic at tt through ``glaprim.sim`` and measures the first measured rise and fall again with ngspice ``meas``, with the same windows and levels. On the schematic of commit bfba1ee ``meas`` gave 62.35 ps and 45.24 ps, and the script 62.355 ps and 45.234 ps. The test allows 0.5 ps, which catches a factor of 2 and a rise taken for a fall.

The runs at the crossings wait for the crossing study.
