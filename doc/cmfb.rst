Common-mode loop
================

The output common mode of ``lvds_tx`` is held by a loop through ``lvds_cmamp`` and the controlled sink of ``lvds_stage``. The amplifier senses the midpoint of its two 10 kΩ resistors across ``outp`` and ``outn``, compares it with ``vcm_ref`` and steers the reference of the controlled sink, whose current pulls VOS back. The load on the loop ranges from the bare pads (0.5 pF per pin) to the 50 cm line of the test load, which looks like about 60 pF per conductor below 20 MHz and resonates above 80 MHz. The amplifier and its compensation are described in the common-mode amplifier page. This page gives the loop's margin with the line in place and its transient response to a common-mode current step, which the project rows ``cmfb_overshoot`` and ``cmfb_overshoot_pads`` judge after extraction.

Loop margin
-----------

The loop closes inside the cell, so its open-loop margin is taken on the rendered schematics of ``lvds_stage`` and ``lvds_cmamp`` by ``blocks/lvds_tx/cmfb_loop.py``, with the loop broken at the pair's sensing gate as described in the common-mode amplifier page. The stage's gates are static in one state, and its tail references and ``vcm_ref`` are ideal. Each case loads the outputs in one of two ways:

.. list-table::
   :header-rows: 1

   * - load
     - what is placed on ``outp`` and ``outn``
   * - bare
     - 0.5 pF to ground on each output, 100 Ω across them
   * - line
     - the ``test_load`` subcircuit of ``blocks/lvds_tx/benches/test_load.sp``: 250 fF and 1.5 nH at each pin, 50 cm of LTRA line per conductor, 600 fF at each far end and the 100 Ω termination across them

ngspice runs the LTRA line in ac analysis. Driven alone with 1 A at each pin, the test load gave 60.85 pF at 10 kHz and at 1 MHz (60 pF of line and 0.85 pF of pads), and the loop gain with the line shows the half-wave resonances of the open-ended common mode at 161, 324, 488 MHz and upwards. The sweep runs from 10 Hz to 2 GHz at 400 points a decade so that those peaks, a few MHz wide, are resolved. Besides the margin the study reports the highest loop gain above 20 MHz, which is the gain at the first resonance with the line.

The table is from ``python3 -m blocks.lvds_tx.cmfb_loop --root build`` after ``make`` at commit 1b1597f. It was the first attempt with the line, and every case met 45°, so the compensation was not changed.

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - phase margin (°)
     - crossover (kHz)
     - VOS (V)
     - current into ``ref_control`` (µA)
     - highest gain above 20 MHz (dB at MHz)
   * - tt
     - bare
     - 103.2
     - 365.0
     - 1.2527
     - 93.0
     - −19.6 at 20
   * - tt
     - line
     - 82.6
     - 334.9
     - 1.2527
     - 94.9
     - −28.5 at 161.6
   * - ss_hot
     - bare
     - 102.3
     - 270.2
     - 1.2532
     - 95.9
     - −21.3 at 20
   * - ss_hot
     - line
     - 82.9
     - 247.4
     - 1.2533
     - 97.2
     - −30.4 at 162.5
   * - ff_cold
     - bare
     - 103.6
     - 488.0
     - 1.2523
     - 91.8
     - −18.5 at 20
   * - ff_cold
     - line
     - 81.2
     - 442.5
     - 1.2524
     - 94.1
     - −27.2 at 160.7
   * - sf
     - bare
     - 103.3
     - 371.0
     - 1.2528
     - 100.9
     - −19.7 at 20
   * - sf
     - line
     - 82.4
     - 339.4
     - 1.2527
     - 102.8
     - −28.3 at 161.6
   * - fs
     - bare
     - 103.1
     - 360.2
     - 1.2527
     - 85.0
     - −19.5 at 20
   * - fs
     - line
     - 82.7
     - 330.5
     - 1.2526
     - 87.0
     - −28.7 at 161.6

With bare pads the loop gain falls steadily above 20 MHz, so the figure there is the gain at the edge of the window. The line gives the same margin as the lumped 60 pF that stood in for it (81.3° to 82.7°, common-mode amplifier page), because the crossover lies two decades under the first resonance. The resonances stay 27 dB or more under 0 dB. The line's series resistance (6 Ω per conductor) raises the current into ``ref_control`` by about 2 µA against bare pads, since the differential load is then 112 Ω instead of 100 Ω.

Step response
-------------

Testbenches
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - load
   * - ``cmfb``
     - ``blocks/lvds_tx/benches/cmfb.sp``
     - the test load, as in the margin study
   * - ``cmfb_pads``
     - ``blocks/lvds_tx/benches/cmfb_pads.sp``
     - 0.5 pF to ground on each pin, 100 Ω across them

Both decks hold ``din`` low and feed ``vbg`` from the ``lvds_ref.param`` value of the corner. Two bench-owned voltage-controlled current sources inject 10 µA into each pin, following a control voltage ``kick`` that rises from 0 V to 1 V in 10 ns at 100 ns. The run stops at 5.1 µs with a maximum step of 5 ns, and the line holds the step to its own 3 ns delay. ``wrdata`` writes ``kick``, ``outp`` and ``outn`` to ``cmfb.txt``, and ``glaprim/checks/overshoot.py`` runs as the bench's post script on that file.

The step size keeps the loop linear. With bare pads VOS first jumps by the step times the stage's common-mode output resistance (about 1.4 kΩ) over 1.25, the loop gain above the compensation zero being 0.25, which gives 23 mV. With the line, whose pole the zero cancels, the first peak is the step times the resistance times r^(r/(1−r)), where r = 0.28 is the crossover over the line pole, which gives 17 mV. The pair's tanh is within about 1 % of linear at 33 mV (gm/Id of 10.9 /V), and the controlled sink moves by 20 µA of the ±450 µA that the amplifier can steer.

Overshoot measurement
~~~~~~~~~~~~~~~~~~~~~

VOS is the mean of ``outp`` and ``outn``. The step instant is where ``kick`` crosses half its swing, and it must cross exactly once. Settled VOS is the time-weighted mean over the last 1 µs of the run, and VOS must move by at most 2 % of the initial peak over that stretch, or the run has not settled and the script fails. The initial peak is the greatest excursion from settled VOS after the step. ``overshoot_pct`` is the largest excursion on the other side of settled VOS between the first and the second crossing after the peak, divided by the initial peak. A response that never crosses has no overshoot. ``settle_ns`` is the time from the step to the last exit from 5 mV around settled VOS. The script fails with a message and a non-zero exit on a missing or empty file, a missing column, a value that is not finite or no number, a line with the wrong number of columns, an initial peak inside the 5 mV band, a run that ends in less than 2 µs after the step and fewer than two points in its last 1 µs.

A response that still decays through the last 1 µs crosses the mean of that stretch within it, so the script reports an overshoot of up to half the end spread even for an overdamped loop. The 2 % flatness bound keeps that error under 1 % of the peak, and the figures below are of that size.

.. list-table::
   :header-rows: 1

   * - figure
     - printed by
     - meaning
   * - ``overshoot_pct``
     - post script
     - first opposite swing over the initial peak, in %
   * - ``settle_ns``
     - post script
     - step to the last exit from ±5 mV of settled VOS
   * - ``peak_mv``, ``opposite_mv``
     - post script
     - initial peak (signed) and first opposite swing from settled VOS
   * - ``vos_settled_v``, ``end_spread_mv``
     - post script
     - settled VOS and its spread over the last 1 µs
   * - ``meas_peak_mv``, ``meas_dip_mv``, ``meas_overshoot_pct``
     - deck, ngspice ``meas``
     - greatest VOS after the step and least VOS from 20 ns after it, each against the mean of the last 1 µs, and their ratio

Results
~~~~~~~

The table is from ``signoff sim signoff/lvds_tx.toml cmfb cmfb_pads -j 3 --out build/signoff/cmfb_sim`` at commit 1b1597f, on the netlist extracted with wire resistance and capacitance. ``signoff run signoff/lvds_tx.toml --only spec -j 3`` at commit 48f85e8, which changed only comments in the decks, gave the same overshoot and settling figures at every corner, with peaks within 0.003 mV of these. Its spec group ended OPEN with 24 of 31 items passed, the seven others being rows listed in ``signoff/pending``, and took 3,123 s on 3 cores of the loaded machine. Both rows hold the overshoot to at most 25 %, a limit set before the first run, and both were met at every corner before the level shifter was placed.

With the level shifter of one output placed, both benches start every net at the schematic's operating point with ``din`` low (``doc/operating_point.rst``). The clean-clone CI run at commit 4467a88 found every operating point and met both rows at all five corners, with 0.002 to 0.062 % through the line and 0.004 to 0.171 % with bare pads. With the old start (the latch alone set) the operating point through the line failed at ff_cold and sf on the design of commit eb342a8. On one extraction the old and new start gave the same peak and overshoot at tt within 0.001 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - ``overshoot_pct`` (%)
     - peak (mV)
     - opposite swing (mV)
     - ``meas`` peak (mV)
     - ``meas`` dip (mV)
     - end spread (mV)
     - ``settle_ns``
     - CPU time (s)
   * - tt
     - line
     - 0.003
     - 16.834
     - 0.0006
     - 16.834
     - 0.001
     - 0.0026
     - 1,008.8
     - 47.6
   * - ss_hot
     - line
     - 0.064
     - 22.910
     - 0.0147
     - 22.911
     - 0.014
     - 0.0426
     - 1,538.3
     - 54.5
   * - ff_cold
     - line
     - 0.002
     - 12.935
     - 0.0002
     - 12.936
     - 0
     - 0.0005
     - 678.4
     - 54.1
   * - sf
     - line
     - 0.003
     - 16.821
     - 0.0004
     - 16.820
     - 0.001
     - 0.0022
     - 1,001.4
     - 61.9
   * - fs
     - line
     - 0.004
     - 16.851
     - 0.0007
     - 16.851
     - 0
     - 0.0030
     - 1,016.7
     - 56.5
   * - tt
     - bare
     - 0.032
     - 24.170
     - 0.0077
     - 24.170
     - 0.008
     - 0.0211
     - 892.2
     - 31.4
   * - ss_hot
     - bare
     - 0.172
     - 32.820
     - 0.0565
     - 32.819
     - 0.057
     - 0.1421
     - 1,429.6
     - 34.5
   * - ff_cold
     - bare
     - 0.004
     - 18.659
     - 0.0007
     - 18.659
     - 0
     - 0.0020
     - 558.8
     - 47.4
   * - sf
     - bare
     - 0.030
     - 24.167
     - 0.0072
     - 24.166
     - 0.008
     - 0.0198
     - 884.0
     - 36.7
   * - fs
     - bare
     - 0.034
     - 24.173
     - 0.0083
     - 24.173
     - 0.008
     - 0.0226
     - 900.8
     - 43.4

The loop is overdamped with both loads, as its margins of 81° and more predict, and VOS never swings measurably past its settled value. The overshoot figures are below the end spread and come from the settling tail inside the last microsecond. The initial peaks match the hand figures within 7 % at tt (17 mV and 23 mV), and are largest at ss_hot, where the stage's output resistance is highest and the crossover lowest, which also gives the longest settling.

The post script and ngspice's ``meas`` in the same run agree on the peak within 0.001 mV at every corner and load, and on the opposite swing within 0.001 mV, so neither a factor of 2 nor a swapped sense is possible in the script's figures.

The run length is shortened from the 20 µs at 1 ns first planned for this bench, because a time point of the extracted ``lvds_tx`` costs far more than one of the schematic. On the schematic at tt, through ``glaprim/sim.py`` with the deck's ``tran`` line as shown, the two lengths give:

.. list-table::
   :header-rows: 1

   * - load
     - run
     - time points
     - peak (mV)
     - settle (ns)
     - overshoot (%)
   * - line
     - 20 µs at 1 ns, step at 1 µs
     - 20,014
     - 16.323
     - 963.7
     - 0.000
   * - line
     - 5.1 µs, LTRA-limited 3 ns
     - 1,713
     - 16.341
     - 962.8
     - 0.001
   * - bare
     - 20 µs at 1 ns, step at 1 µs
     - 20,014
     - 21.826
     - 843.2
     - 0.000
   * - bare
     - 5.1 µs at 5 ns
     - 1,036
     - 21.971
     - 842.3
     - 0.024

The CPU times in the results table are ngspice's user time under ``/usr/bin/time``, one thread, on the deck and extracted netlist that ``signoff`` wrote for each corner, while the machine's 8 cores carried a load of about 30 from other work. Against the budget of 60 s a run, the line takes 47.6 s to 61.9 s and bare pads 31.4 s to 47.4 s. The sf run with the line lies 3 % over, under that load. A time point of the extracted cell costs about 24 ms against about 2 ms on the schematic, so 20 µs at 1 ns (20,000 points) would take about 8 minutes a run. An attempt at that length was stopped after it had used more than 6 CPU minutes at tt without finishing. Both decks now solve with KLU, which gave the same figures to the last printed digit at tt and halved each run. In the two-core CI run of commit 63538c5 a run took 23 to 25 s with the line and 14 to 17 s with bare pads (``doc/flow.rst``).

Verification
------------

``tests/test_overshoot.py`` holds the script to the hand overshoot exp(−πζ/√(1−ζ²)) of a damped sine (the response of a second-order loop to a load step) at ζ of 0.3 to 0.7 and of a classic second-order step at ζ of 0.3 and 0.5, within 0.1 %. It runs the step in both directions, a first-order decay that never crosses (no overshoot, and the settling time τ ln(20 mV / 5 mV) to 1 ns), hand-built waveforms at 24 % and 26 % either side of the 25 % row with their settling times, an end drift of 1.9 % and 2.1 % of the peak either side of the flatness bound, two opposite lobes in both orders (only the first counts) and two dips within the first lobe in both orders (the deeper counts). A missing, empty or garbled file, a missing column, a NaN or a word where a number belongs, a step inside the band, a run too short after the step, too few points at its end, a control that steps more than once and a missing ``SIGNOFF_DIR`` fail with a clear error.

The script is compared once with a second simulation. ``tests/cases/overshoot_rlc.sp`` steps 10 µA into a parallel RLC tank on 1.25 V with ζ = 0.400 and 1 MHz natural frequency, which answers exactly as a second-order loop does. The hand formula gives 25.385 %, the script 25.385 % and ngspice's ``meas`` 25.383 %, and the test holds them within 0.2 %.

``tests/test_cmamp.py`` runs the margin study at tt and checks that the line case shows its first half-wave resonance between 150 MHz and 175 MHz, under −10 dB, so that a line dropped from the deck cannot pass unseen.
