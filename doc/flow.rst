Flow and CI
===========

The flow has three targets. ``make`` builds every layout, netlist and sizing record into ``build/`` and touches ``build/.built``. ``make test`` runs pytest. ``make signoff`` runs ``signoff run`` on ``signoff/primitives.toml`` and then on ``signoff/lvds_tx.toml``. ``make signoff`` depends on ``build/.built``, which depends on every file under ``glaprim/`` and ``blocks/``, so after ``make`` it builds nothing again unless a source has changed. ``.ci/run`` runs the three targets in that order and prints the time of each step.

``signoff`` runs its simulations side by side with one ngspice thread each, as many as the cores it may use. Under ``taskset -c 0,1`` it ran two at a time. With no more runs than cores, the time from a run's deck to the end of its log is the single-thread time of the run. ``python3 -m glaprim.times build/signoff/lvds_tx`` reads these times from a sign-off run's folder and prints, for each bench, the number of runs, their total, the least and greatest run and the time of the post scripts. It fails on a folder with no ``spec`` folder, on a bench without runs, on a run without its log and on a log older than its deck.

Bench times
-----------

The two runs below are ``.ci/run`` on clean clones with an empty ``HOME`` and ``CI=true``, each held to two cores by ``taskset``. The run before the changes is that of commit 9fc38d4, the run after them that of commit 63538c5. The two ran side by side for most of their length, and earlier in the first one other simulations ran on the machine's remaining six cores. Times are seconds per run of one thread, least to greatest over the corners, samples and parameter points of the sign-off, and the total of all runs of the bench. The budget is that of glaprim architecture, section Flow and CI.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - stop, maximum step, solver after the changes
     - before, per run (s)
     - before, total (s)
     - after, per run (s)
     - after, total (s)
     - budget per run (s)
   * - ``dc``
     - 205
     - 4.3 µs, 100 ns, Gear with KLU
     - 12.0 to 20.7
     - 3083
     - 3.8 to 8.8
     - 976
     - 20
   * - ``eye`` at 1 Gbit/s
     - 5
     - 144 UI, 10 ps, KLU
     - 257 to 279
     - 1337
     - 236 to 266
     - 1258
     - 90
   * - ``eye`` at 1.6 Gbit/s
     - 5
     - 144 UI, 10 ps, KLU
     - 177 to 185
     - 901
     - 158 to 168
     - 820
     - 90
   * - ``edge``
     - 5
     - 56 ns, 10 ps, KLU
     - 81 to 92
     - 436
     - 78 to 92
     - 421
     - 60
   * - ``cmfb``
     - 5
     - 5.1 µs, 5 ns, Gear with KLU
     - 48 to 62
     - 268
     - 23 to 25
     - 120
     - 60
   * - ``cmfb_pads``
     - 5
     - 5.1 µs, 5 ns, Gear with KLU
     - 31 to 40
     - 175
     - 14 to 17
     - 80
     - 60
   * - ``cmamp``
     - 205
     - operating point and ac
     - 1.5 to 3.5
     - 368
     - 1.5 to 2.7
     - 376
     -
   * - ``predriver``
     - 5
     - transient of the block
     - 21 to 27
     - 115
     - 20 to 21
     - 104
     -
   * - ``shifter``
     - 9
     - transient of the block
     - 11 to 16
     - 115
     - 11 to 14
     - 110
     -
   * - ``ref``
     - 45
     - operating point
     - 0.4 to 1.0
     - 33
     - 0.4 to 1.0
     - 32
     -
   * - ``stage``
     - 15
     - operating point
     - 1.0 to 1.8
     - 23
     - 1.1 to 1.9
     - 25
     -
   * - all of ``lvds_tx``
     - 509
     -
     -
     - 6856
     -
     - 4324
     -
   * - post scripts of ``lvds_tx``
     -
     -
     -
     - 129
     -
     - 135
     -
   * - all of ``primitives``
     - 396
     -
     - 0.1 to 5.4
     - 87
     - 0.1 to 5.1
     - 91
     -

The ``eye`` and ``edge`` runs stay over their budgets, and ``signoff/pending`` lists them as budget:eye and budget:edge. The ``dc``, ``cmfb`` and ``cmfb_pads`` runs are now inside theirs. The spec stage of ``lvds_tx`` took 3531 s before and 2270 s after, close to the total of its runs over two cores (3428 s and 2162 s), so its length follows the sum of the table.

Two of the after-run's decks were run again alone on an idle core under ``/usr/bin/time``. ``cmfb`` at tt took 21.5 s of user time against the 24 s that ``glaprim.times`` read from the run folder, and ``dc`` at ss_hot 4.2 s against 5 s. The folder's times run a little long because two runs shared the cores' caches, and they agree with the direct measurement well within a factor of 2.

The benches of ``ptat_bias`` came with commit 59a65d5, whose two-core run of ``.ci/run`` took 52 min 48 s and failed in one fault (IF5 in ``doc/design_review.rst``). In that run ``ptat`` took 2.7 to 5.4 s a run, 18 s for its five corners, against the 10 s of its budget, and ``ptat_startup`` 1.5 to 9.2 s, 63 s for its twelve runs, the 1 ms ramps being the longest. The runs of ``lvds_tx`` added up to 4954 s, and ``make signoff`` took about 2823 s. The start-up bench has integrated with Gear since the CI runs of commits 373a0fb and 78f3d15 (IF6). In the two-core run of commit 8cb2fba ``ptat_startup`` took 2.4 to 29.6 s a run, 187 s for its twelve runs, the 1 µs ramps being the longest, under the 60 s a run that the architecture gives the start-up bench of ``lvds_tx``. ``ptat`` took 13 s for its five corners. The runs of ``lvds_tx`` added up to 5141 s, ``make signoff`` took 3036 s, and the whole CI 3385 s (56 min 25 s), over the 55 minutes of the architecture.

The ``eye_driven`` bench came with commit 35a17b6 and runs twice, at ss_hot with sg13g2_buf_2 and sg13g2_buf_4 on ``din``. In the clean-clone run of ``.ci/run`` at commit e501579 on 8 cores, beside a second CI run held to two of them, its runs took 362 s each. The runs of ``lvds_tx`` added up to 8477 s there, against 5141 s in the two-core run of commit 8cb2fba, because the two CI runs shared the cores. ``make`` took 186 s, ``make test`` 342 s with 490 tests, ``make signoff`` 1570 s and the whole CI 35 min 6 s.

CI steps on two cores
---------------------

The last two columns are later runs of commits e77b5ea and 3a003f5, which changed only the documentation and ``signoff/pending`` over 63538c5. They ran alone on their two cores, with at most a few single simulations on the others, and still took longer, because the machine itself slowed down. One ``dc`` deck run alone on an idle core took 4.2 s of user time during the run of e77b5ea and 6.6 s at the end of that of 3a003f5, and the simulations of ``lvds_tx`` added up to 4324 s, 4838 s and 5387 s in the three runs after the changes. On the machine at its slowest the whole CI took 57 minutes, over the 55 minutes of the architecture and under the 60-minute limit.

.. list-table::
   :header-rows: 1

   * - step
     - budget on 2 cores
     - before, run of 9fc38d4 (s)
     - after, run of 63538c5 (s)
     - after, run of e77b5ea (s)
     - after, run of 3a003f5 (s)
   * - install
     -
     - 6
     - 5
     - 5
     - 5
   * - ``make``
     - 5 min
     - 111
     - 104
     - 114
     - 119
   * - ``make test``
     - 5 min
     - 395
     - 250
     - 281
     - 293
   * - ``make signoff``
     - 43 min
     - 3913
     - 2444
     - 2702
     - 3005
   * - of which the ``lvds_tx`` spec stage
     -
     - 3531
     - 2270
     - 2529
     - 2810
   * - of which the ``lvds_tx`` faults
     -
     - 250
     - 118
     - 108
     - 135
   * - whole CI
     - 55 min
     - 4425 (73 min 45 s)
     - 2803 (46 min 43 s)
     - 3102 (51 min 42 s)
     - 3422 (57 min 2 s)

Before the changes, ``make signoff`` built every cell a second time (about 110 s) because its target ``all`` had no file to compare with. ``signoff run signoff/primitives.toml`` alone on two cores took 57 s after the run of e77b5ea, so the sign-off of ``lvds_tx`` with its faults took about 40, 44 and 49 minutes in the three runs after the changes, over its budget of 35 minutes, and ``signoff/pending`` lists it as budget:signoff_lvds_tx. The ``eye`` runs are about half of its simulation time.

Changes
-------

Each change below keeps the figures of the sign-off table. Solver and step changes were compared on the same extracted deck, so that the comparison does not depend on the extraction.

``dc``. KLU, and a maximum step of 100 ns instead of 20 ns between the ``din`` edges, where the breakpoints still cut the step. Gear keeps the settled levels. The same extracted decks of the CI run of 9fc38d4 on 8 cores, rerun at tt, ss_hot, ff_cold, sf and fs and at three mismatch samples (tt 1, ss_hot 7, ff_cold 3), gave VOD, VOS, ΔVOD and ΔVOS within 0.01 mV of a Gear run at a 2 ns step, which itself agrees with the 20 ns run within 0.001 mV. At tt the run took 4.6 s instead of 13.5 s, of which about 2.3 s is the loading and expansion of the netlist. ``signoff sim signoff/lvds_tx.toml dc`` found all 205 operating points by the direct iteration with KLU, and its rows ``vod``, ``vos``, ``dvod`` and ``dvos`` agreed with those of the 8-core CI run within 0.005 mV.

.. list-table::
   :header-rows: 1

   * - figure at tt, same extracted deck
     - Gear, 20 ns
     - Gear with KLU, 100 ns
   * - VOD, din high (mV)
     - 363.143
     - 363.144
   * - VOD, din low (mV)
     - 363.139
     - 363.140
   * - VOS, din high (V)
     - 1.25023
     - 1.25023
   * - ΔVOS (mV)
     - −0.455
     - −0.456
   * - VOS slope, din high (mV/µs)
     - 0.040
     - 0.0375
   * - CPU time (s)
     - 13.5
     - 4.6

``cmfb`` and ``cmfb_pads``. KLU. Half of each run was the factoring of the default sparse solver. At tt the same extracted decks gave the same settled VOS, peak, opposite swing, overshoot and settling time to the last printed digit (0.003 % and 0.032 % overshoot), in 24.7 s instead of 54.6 s and 13.7 s instead of 34.8 s.

Faults. ``blocks.lvds_tx.build --keep-sizing`` takes the sizing record of the last build instead of simulating the sizing again, which takes 65 of the 89 s of a build. The faults ``cmfb_resistor_open_vos``, ``cmfb_resistor_open_lvs`` and ``metal_spacing_cut`` use it and build only ``lvds_tx`` or ``lvds_stage`` and ``lvds_tx``, the cells their patches touch. ``tail_source_half_width`` patches the sizing and sizes again. ``tests/test_reproducible.py`` holds a build with the kept sizing to the whole build byte for byte, and a missing or garbled sizing record fails the build.

``make test``. The tests of ``lvds_cmamp`` and ``lvds_ref`` each built the whole ``lvds_tx`` once more, and the other tests built it once for the session. They now share one copy of the cells that ``make`` built, since ``make test`` depends on the build, and the session fails when a source under ``glaprim/`` or ``blocks/`` is newer than ``build/.built``. The first part of this change is in the three runs above, and the copy of the build came after them.

Tried and not applied
---------------------

None of these is in the decks. All but two moved a figure past 0.5 mV or 1 ps. The looser convergence saved too little to be worth a change of the decks, and the ``edge`` step of 12.5 ps is not applied for the reason in its row. All were run on the extracted decks of the CI run of 9fc38d4 on 8 cores.

.. list-table::
   :header-rows: 1

   * - change
     - time at tt
     - what moved
   * - ``eye``, maximum step 12.5 ps
     - 77 % of the 10 ps run
     - width at ff_cold by −0.0018 UI (1.8 ps); the other corners within 0.4 mV and 0.3 ps
   * - ``eye``, maximum step 15 ps
     - 66 %
     - width at tt by +0.0015 UI
   * - ``eye``, maximum step 20 ps
     - 64 %
     - height at tt 466.4 mV instead of 667.4 mV
   * - ``eye``, maximum step 25 ps to 100 ps, with ``trtol`` of 1 to 7
     - 33 % to 62 %
     - width at tt by +0.0006 to +0.0043 UI, height by −1.27 to +0.54 mV
   * - ``eye``, looser convergence (``vntol=1e-5 abstol=1e-10``, or ``reltol=2e-3``)
     - 94 % to 100 %
     - nothing past 0.02 mV, but the Newton iterations fell by 3 % at most, because each time point needs two or three of them at any tolerance
   * - ``eye``, 8 bits of lead-in instead of 16, 136 UI
     - about 94 %
     - height at tt by +0.8 mV, width at ss_hot by −0.0091 UI, width at ff_cold and 1.6 Gbit/s by −0.034 UI
   * - ``edge``, four measured edges instead of eight
     - 65 %
     - ``dcd`` at ss_hot 21.34 ps instead of 22.58 ps, read by the script over the first four edges of the eight-edge run, because the bit lengths are still settling over the first edges
   * - ``edge``, maximum step 12.5 ps
     - 78 %
     - rise and fall at tt by +0.5 and +0.65 ps; not run at the other corners, because the same step moved the eye width at ff_cold further than at tt

A run at a 5 ps step gave 667.09 mV and 0.8433 UI at tt against 667.44 mV and 0.8432 UI at 10 ps, so the eye height of the 10 ps run carries about 0.3 mV of step error. The eye and edge figures also move between two extractions of one GDS file. In the runs of 9fc38d4 and 63538c5, whose ``eye`` and ``edge`` decks and GDS files are equal, ``eye_height_1g6`` at tt read 661.35 and 660.73 mV and ``dcd`` at ff_cold 14.26 and 13.36 ps. The two extracted netlists hold the same devices and the same resistor and capacitor values, but on 20 nets some capacitors join other pieces of the net. On ``ref_cmfb``, for one, a group of ten capacitors sits on a transistor's piece that ends in 15 Ω of wire in the netlist of 9fc38d4, and on a transistor's piece that ends in two wires of 1452.89 Ω and two of 31.30 Ω in that of 63538c5. Each netlist gives its own figure again when rerun (661.349 mV from the deck of 9fc38d4), and reversing the order of the elements of the 63538c5 netlist gave 660.729 mV again, so the difference lies in the extracted circuits and not in the simulation. It is listed in ``signoff/pending`` as repeat:extraction, and the bench changes above were compared on one extracted deck for that reason.
