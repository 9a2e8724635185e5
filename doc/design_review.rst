Design review
=============

``lvds_tx`` is a current-steering H-bridge driver whose output common mode is held by a common-mode feedback loop.
A reference chain turns ``vbg`` from ``ptat_bias`` into the tail currents and into ``vcm_ref``, and a level shifter and pre-driver bring ``din`` from the 1.2 V domain to the switch gates.
The design review of the architecture examined this plan by reading it and by short kit simulations before any design work.
It found the faults below, each shown with a failing case, and the plan was changed for each.
The coverage column names the test or run that covers each fix and, for a part not built yet, its entry in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - DR1
     - With the kit's npn13G2 model the temperature-flat ``vbg`` lies at 1.04 to 1.07 V, not 1.2 V. Sizing ``Rref`` and ``Rset`` from 1.2 V puts ``vcm_ref`` at 1.08 to 1.11 V, so VOS falls below the specification's 1.125 V at every corner.
     - high
     - ``vbg`` is sized for zero slope at the kit's flat point, and the ``lvds_tx`` sizing reads it from the ``ptat_bias`` sizing. The corner spread of ``vbg`` is carried into the VOD and VOS budgets and into the VOD check.
     - ``blocks/ptat_bias/sizing.py`` sizes R2 / R1 for zero slope at 27 °C from kit simulations and writes ``vbg`` for every corner (1.0238 V at tt, 1.0276 V at ss_hot, 1.0249 V at ff_cold). The ``lvds_tx`` sizing reads it for Rset and Rref, and the ``ref`` bench feeds it to ``lvds_ref``, whose row ``ref_vcm`` (1.20 to 1.30 V) is met at every corner, see ``doc/reference.rst``. The VOD check (``doc/vod_check.rst``) carries each corner's ``vbg``, Rset at the corner's rppd and the mirror ratios into a sympy model of VOD, and the project row ``vod_check`` holds the ``dc`` bench's VOD within 0.8 to 1.2 of it at every corner (0.992 to 1.039 on the extracted ``lvds_tx``). The cell ``ptat_bias`` is built, and on its extracted netlist ``vbg`` at each corner lies within 0.3 % of the sizing's, which moves VOS by at most 3.6 mV (``doc/ptat_bias.rst``). The ΔVBE of the core's 1 : 8 npn13G2 pair is held by the ``npn_array`` rows in ``signoff/primitives.toml`` at −40, 27 and 125 °C on the extracted array (55.04 mV at 27 °C and 0.28 µA), see ``doc/npn_array.rst``.
   * - DR2
     - A 40 µm PMOS switch with its well on ``vdd`` drops about 1.2 V at ss_hot and leaves the tail source 0.4 V instead of the 1.3 V budgeted. The source falls into triode and VOD drops to 234 to 263 mV.
     - high
     - The PMOS switches sit in their own well tied to the tail node. About 80 µm of PMOS and 40 µm of NMOS switch leave about 0.8 V on each side at ss_hot, and the larger gate charge is carried into the pre-driver and ``vdd`` rows.
     - The kit sweep at ss_hot in ``blocks/lvds_tx/sizing.py`` chooses the least switch widths that leave 0.8 V (64 µm of PMOS and 48 µm of NMOS). The ``stage`` bench on the extracted ``lvds_stage`` cell holds the row ``stage.headroom_mv`` of at least 150 mV at all five corners in ``signoff/lvds_tx.toml``, and a pytest compares the sweep's headroom with a simulation of the whole stage at ss_hot.
   * - DR3
     - The CI budget assumed 8 cores, but a runner may have only 2. With the LTRA line the cost of a transient grows with the square of its time points, so an enable bench of 10 µs at a 10 ps step would take hours per corner.
     - high
     - Every budget is stated for 2 cores. Each bench states its stop time and maximum step, and the 1 ms start-up ramp runs without the line. A fault build remakes only the cells its patch touches.
     - The wall time of every CI step is recorded in the closing note of each change, and every bench states its stop time and maximum step. ``doc/flow.rst`` gives the single-thread time of every bench and the time of each CI step on two cores (IF2). The ``eye`` bench runs 144 UI at a maximum step of 10 ps and took 236 to 266 s a run at 1 Gbit/s, and the ``edge`` bench 78 to 92 s, over their budgets of 90 s and 60 s. Both stay listed in ``signoff/pending`` as budget:eye and budget:edge with the attempts to shorten them.
   * - DR4
     - While the PMOS pair has switched and the NMOS pair has not, source and sink drive the same output and VOD stays near 0 V. A skew of 150 ps takes the ss_hot edge past 350 ps.
     - medium
     - Both pairs switch at the same instant, and make-before-break comes from overlap within each pair.
     - ``lvds_predriver`` switches both pairs from one ``din`` with overlap within each pair, and its rows in ``signoff/lvds_tx.toml`` hold the P to N skew under 20 ps at tt and a positive overlap in each pair at every corner (``doc/predriver.rst``). It is placed in ``lvds_tx`` behind the level shifter, which gives it one signal, so that no skew between two shifter outputs reaches the gates (``doc/lvds_tx.rst``, ``doc/shifter.rst``). A first shifter with two outputs led its falling output by 34 to 92 ps and held VOD near 0 V for about 100 ps at each edge of one direction (commit b5e14e3). With ``din`` at ``vddl`` through the shifter of one output, the ``edge`` bench on the extracted ``lvds_tx`` meets the rows ``rise`` and ``fall`` at all five corners, with 20 to 80 % differential edges at the termination of at most 85.5 ps and 70.7 ps against 350 ps (``doc/edge.rst``).
   * - DR5
     - A fault patch that halves the unit width shared by the mirror reference and outputs keeps the ratio at 140. The tail moves from 3.60 to 3.57 mA, VOD stays near 355 mV and the fault is never caught.
     - medium
     - The patch halves the W of the tail source's output devices only, which gives about 1.75 mA against a fixed sink near 3 mA and a VOD near 174 mV.
     - ``tests/faults/tail_source_half_width.patch`` halves the source mirror's output units and keeps its reference, and ``tests/test_transmitter.py`` checks on a patched copy that the output-to-reference ratio is half. The ``[[fault]]`` entry with ``fails = "spec:vod"`` is caught by ``signoff run signoff/lvds_tx.toml``.
   * - DR6
     - The level-shifter pull-down is weakest at ss and sf with ``vdd`` at 3.6 V and ``vddl`` at 1.08 V, which no corner covered. Only a DC bench ran there, and it shows both logic states even when the latch cannot flip.
     - medium
     - The crossing study adds ss and sf at -40 °C and 125 °C with ``vdd`` 3.6 V and ``vddl`` 1.08 V and runs the ``edge`` bench there. The ``dc`` bench reaches its states by a transient on ``din``.
     - The ``edge`` bench prints ``dcd_ps``, which the project row ``dcd`` holds to at most 30 ps at the five corners on the extracted ``lvds_tx``, now with ``din`` through the level shifter (at most 17.0 ps, ``doc/edge.rst``). The level shifter is sized by a kit sweep at these four crossings, and on its extracted cell it flips a lone 1 ns pulse at each of them within 521 to 748 ps (``doc/shifter.rst``). That bit comes out 16 to 54 ps long at the crossings, which no row holds, and ``shifter_dcd`` is met at the five corners. The ``edge`` runs at the crossings wait for study:crossings. The ``startup`` bench of ``lvds_tx``, listed as row:startup, will run its 1 ms ramp at ss, -40 °C and 3.0 V. The bias core alone already runs both its ramps there in the row ``ptat_startup_cold`` (``doc/ptat_bias.rst``).
   * - DR7
     - The common-mode loop closes inside ``lvds_tx``, and the extracted netlist has no point at which to break it. A phase-margin row on the extracted cell would have no value at any corner.
     - medium
     - The binding row is the VOS overshoot after a common-mode current step into both outputs, with the line and with bare pads. The open-loop margin becomes a design figure.
     - The amplifier ``lvds_cmamp`` is built and clean in DRC, LVS and extraction. ``blocks/lvds_tx/cmfb_loop.py`` breaks the loop at the pair's sensing gate on the rendered schematics of ``lvds_stage`` and ``lvds_cmamp``, with the test load's 50 cm LTRA line, package parts and termination on the outputs, and with bare pads. It gives 81.2° to 82.9° with the line and 102.3° to 103.6° with bare pads at all five corners, with the crossover under 490 kHz and the line's resonances 27 dB or more under 0 dB (``doc/cmfb.rst``). The binding rows ``cmfb_overshoot`` (through the test load) and ``cmfb_overshoot_pads`` (bare pads) hold the overshoot after a common-mode current step to at most 25 % on the extracted ``lvds_tx``, and are met at all five corners (worst 0.064 % and 0.172 %, both at ss_hot).
   * - DR8
     - In rppd, R1 to R3 need about 3,750 µm² of resistor body, more than the whole 60 µm × 60 µm cell. At 0.35 µA the cell draws 5.4 µW at ss_hot, over the specification's 5 µW stretch limit.
     - medium
     - R1 to R3 are drawn in rhigh. IPTAT is lowered and the bias power is budgeted at ss_hot.
     - R1 to R3 are 145 rhigh segments of 0.5 µm × 7.49 µm, with nSD and EXTBlock added by the ``klayout.db`` step, and ``ptat_bias`` measures 59.32 µm × 59.80 µm. The sizing sets IPTAT to 0.28 µA at tt, and the core needs no branch of its own for ``vbg``, so the cell draws three times IPTAT. The stretch row ``bias_power`` is met at all five corners, with 3.42 µW at ss_hot on the extracted cell (``doc/ptat_bias.rst``).

Second review of the plan
-------------------------

A second review compared the plan with the specification by reading alone, and nothing was simulated.
Each case below held for the plan as written.
The rule adopted applies to the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 34 18

   * - case
     - failing case
     - severity
     - rule
     - status
   * - 1
     - The eye rows pass when the transmitter loses bits or inverts the data. The eye script reads only the termination waveform, so a bit dropped by a slow level shifter at ss_hot reads as a good bit of the other value. An extra inverter swaps ``outp`` and ``outn`` unseen, because VOD is a magnitude and the eye is symmetric.
     - high
     - The eye script is given the sent PRBS7 bits, classes each received bit by its sent value after one fixed delay, and fails on any wrong bit. ``din`` high means ``outp`` above ``outn``.
     - ``glaprim/checks/eye.py`` reads the sent bits from the generator of the bench's ``din`` source, finds one delay, and prints ``bit_errors``, which the project row ``bit_errors`` (at most 0) holds at every corner. ``tests/test_eye.py`` counts a lost lone bit as one error and an inverted output as more than 50, and ``doc/eye.rst`` gives the figures after extraction. With ``din`` through the level shifter, after extraction no bit is wrong at any of the five corners at 1 Gbit/s, and at 1.6 Gbit/s 11 bits are lost at ss_hot, which closes the eye, and the stretch rows of its height and width are listed as missed.
   * - 2
     - The start-up row passes when the bias core never starts. A dead core leaves ``vptat`` near 0 V and VOS flat, which counts as settled to its own final value at once. The enable row has the same weakness.
     - high
     - The ``startup`` and ``enable`` rows must reach fixed targets within their time limit: ``vptat`` within 2 % of its running value at that corner, VOS within 1.125 to 1.375 V, and VOD within 250 to 450 mV.
     - The start-up rows of ``ptat_bias`` (``ptat_startup`` and ``ptat_startup_cold``) time ``vptat`` against the operating point of the running cell, found apart from the ramp, and ``glaprim/checks/settle.py`` gives a run whose running ``vptat`` lies under 0.3 V the whole run after the ramp as its figure. The planted fault ``ptat_r1_open``, a core that cannot leave zero current, fails ``ptat_startup`` (``doc/ptat_bias.rst``), and ``tests/test_settle.py`` holds a dead core to a failing figure. The ``startup`` and ``enable`` rows of ``lvds_tx`` wait for the cell placed in it and for the ``en`` pin, listed in ``signoff/pending`` as review:2.
   * - 3
     - At ss, -40 °C, ``vdd`` 3.6 V and ``vddl`` 1.08 V the crossing study runs only the ``dc`` and ``edge`` benches with 5 ns bits. A level shifter of 1.5 ns passes there, although a lone 1 ns bit is lost.
     - medium
     - The ``eye`` bench also runs at 1 Gbit/s at the four crossings with ``vdd`` 3.6 V and ``vddl`` 1.08 V, and the received bits are compared with the sent bits.
     - The ``eye`` bench and its bit comparison are built, and ``din`` swings to ``vddl`` through the level shifter (``doc/eye.rst``). At ss, 125 °C, ``vdd`` 3.6 V and ``vddl`` 1.08 V the eye is 0.912 UI wide with the ideal source and 0.869 UI with ``din`` from sg13g2_buf_2, with no wrong bit. The runs at the other three crossings wait for the crossing study and stay listed in ``signoff/pending`` as review:3.
   * - 4
     - With sense resistors of 10 kΩ and 14 kΩ the settled VOS differs between the states by 348 mV × 4/24 = 58 mV, which fails the 50 mV limit. A few ns after ``din`` flips the amplifier has hardly moved, so ``dvos`` reads near 0.
     - high
     - Each state is held for at least 2 µs and VOS is read only after it has stopped moving. The ``dc`` bench has no line, so it can use a longer maximum step.
     - The ``dc`` bench holds each state 2.1 µs and reads VOS only when it moved by less than 2 mV/µs over the last 200 ns, which the project row ``vos_settled`` holds, with a 100 ns step between the ``din`` edges (``doc/lvds_tx.rst``). The sense resistors of ``lvds_cmamp`` are one rppd string with its midpoint tapped, whose mismatch moves VOS between the states by 2.1 mV at 3 sigma by Pelgrom's law.
   * - 5
     - No bench checks that ``en`` low turns the driver off. The ``enable`` bench starts with ``en`` low and times VOS to its final value, so a driver that stays on passes in zero time, and one with only the sink left on passes as well.
     - medium
     - A project row at every corner, after ``en`` goes from high to low, limits the ``vdd`` current and the current into each output forced across the LVDS range, and checks that ``vptat`` stays valid.
     - Not built yet, listed in ``signoff/pending`` as review:5.
   * - 6
     - After a load current step VOS returns almost to where it began. Overshoot as a share of VOS passes a ringing loop, and as a share of the settled change it fails a well-damped one.
     - medium
     - ``overshoot_pct`` is the first swing past settled VOS on the opposite side divided by the initial peak, both measured from settled VOS, against the same limit.
     - ``glaprim/checks/overshoot.py`` measures it so, as the post script of the ``cmfb`` and ``cmfb_pads`` benches, and ``tests/test_overshoot.py`` holds it to the hand overshoot of second-order responses, to waveforms at 24 % and 26 %, and to ngspice ``meas`` on a simulated RLC tank. The rows ``cmfb_overshoot`` and ``cmfb_overshoot_pads`` are met at all five corners (``doc/cmfb.rst``).

Integration findings
--------------------

These faults were found by running the built transmitter, not by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - coverage
   * - IF1
     - With the level shifter placed in ``lvds_tx``, the operating point of the extracted cell was not found in 17 of the 205 ``dc`` decks of one extraction (ff_cold, fs and sf), and the failing corners changed from one extraction to the next. Newton's method from 0 V ends in NaN on this cell at every corner, schematic included, so every deck depended on gmin stepping, source stepping and the transient operating point, whose success turned on the matrix order. Two extractions of one GDS file give netlists in different orders.
     - high
     - Every bench of ``lvds_tx`` starts each net at the schematic's operating point for its first ``din`` level, written by ``blocks/lvds_tx/start.py`` at build time. A power-up start from 0 V supplies was judged on the same decks and still failed in 8 of 168. The level shifter has no second operating point, so it was not redesigned. The build writes GDS files without dates, so two builds of one commit are byte for byte equal.
     - ``doc/operating_point.rst`` gives the study. ``tests/test_start.py`` holds Newton's method from 0 V failing on ``tests/cases/newton_from_zero.sp`` at ff_cold and converging from the start file to the stepped operating point within 0.1 mV, and ``tests/test_reproducible.py`` compares two builds byte for byte. The whole sign-off runs of two separate builds found every operating point, which the closing note of the change counts. A power-up transient of the extracted cell still stops in about half of the decks, so the ``startup`` bench must mend it (row:startup in ``signoff/pending``).
   * - IF2
     - A clean clone of main at commit 16f3357 ran ``.ci/run`` in 27 min 22 s on 8 cores with 166 minutes of CPU. Held to two cores by ``taskset``, the run of commit 9fc38d4 took 73 min 45 s, past the 60-minute limit, with 3083 s of its 6856 s of ``lvds_tx`` simulation in the 205 ``dc`` runs. ``make signoff`` also built every cell a second time, and pytest built ``lvds_tx`` three times.
     - high
     - KLU and a 100 ns step between the ``din`` edges in ``dc``, KLU in ``cmfb`` and ``cmfb_pads``, one build for ``make``, ``make test`` and ``make signoff``, and fault builds that take the kept sizing and remake only the cells their patches touch. The ``eye`` and ``edge`` decks are unchanged, because the shorter runs tried moved a figure past 0.5 mV or 1 ps or saved too little (``doc/flow.rst``).
     - ``doc/flow.rst`` gives every bench's time before and after and the comparisons on one extracted deck. The two-core run of commit 63538c5 took 46 min 43 s, with 4324 s of ``lvds_tx`` simulation, those of commits e77b5ea and 3a003f5 51 min 42 s and 57 min 2 s on the same machine as it slowed down (``doc/flow.rst``). The sign-off of ``lvds_tx`` with its faults stays over its own 35 minutes (budget:signoff_lvds_tx in ``signoff/pending``). ``tests/test_reproducible.py`` holds a build on the kept sizing to the whole build byte for byte.
   * - IF3
     - The CI run of commit 076c881 failed in the fault ``cmfb_resistor_open_vos``. A layout fault fails LVS, so its extracted netlist keeps only the top cell's labels as net names, and the start files set only ``outp`` and ``outn`` there. The ``dc`` deck at ff_cold fell back on ngspice's aids, which failed, so ``vos`` had no value and the fault was not caught. The same commit passed on this machine with another extraction.
     - high
     - The top cell of ``lvds_tx`` labels every net that the start files set, the blocks' inner nets under their flat names, and none of the labels is a port.
     - ``doc/operating_point.rst`` (Layout faults). ``tests/test_transmitter.py`` checks that every net of both start files is labelled in the built top cell on metal of the label's layer. The CI run of commit d02f9b5 found all 10 ``dc`` operating points of its simulated faults by the direct iteration and caught all four faults.
   * - IF4
     - With a start-up pull-down of L = 1 µm, the 1 µs supply ramp of the extracted ``ptat_bias`` stopped with a time step too small at an npn13G2 of the array, just as the kick pulled the mirror's gate down, in up to five of its six decks as the integration method, step and tolerances were changed.
     - medium
     - The pull-down is 10 µm long, which softens the kick. The start-up of the 1 µs ramp still ends within 0.4 µs of the ramp at the five corners and 0.70 µs at ss and −40 °C (with the Gear bench of IF6).
     - ``doc/ptat_bias.rst`` (Sizing). At L = 10 µm none of sixty runs stopped, five integration settings on the twelve decks of the start-up rows, and the rows ``ptat_startup`` and ``ptat_startup_cold`` run the ramp at every corner.
   * - IF5
     - The CI run of commit 59a65d5 failed in the fault ``ptat_r1_open``. Its dead core put the running ``vptat`` of the operating point near 0.1 mV, the settle check exited with an error, and ``ptat_startup`` had no value at any corner. ``signoff`` counts a fault as caught only where a row goes from pass to fail, and a row without a value does neither.
     - high
     - A running value under the 0.3 V floor gives the whole run after the ramp, 200 µs, as the figure, with a note on stderr, as for a core that never settles. Neither can read as settled.
     - ``tests/test_settle.py`` holds operating points of 1 µV and 0.299 V to the whole run and one of 0.301 V to its own settling. ``signoff sim`` of the start-up bench on the faulted cell reads 200 µs at every corner.
   * - IF6
     - The CI run of commit 373a0fb failed in ``ptat_startup``. Its 1 µs ramp at ff_cold stopped with a time step too small at an npn13G2 of the array, so the row had no value there, and the fault ``ptat_r1_open`` was not caught because the row failed without it too. The start-up bench used the trapezoidal rule with steps of at most 0.2 µs, and none of the sixty runs of IF4, on the decks of another extraction, had stopped with it. The CI run of commit 78f3d15, with Gear at steps of a hundredth of the ramp, failed the same way in the 1 ms ramp at sf, at 388 µs, as the core started.
     - high
     - The start-up bench integrates with Gear, with steps of at most a hundredth of the ramp and at most 1 µs, and a step argument of 0.1 µs.
     - ``doc/ptat_bias.rst`` (Testbenches) gives the runs behind the settings. The bench as it stands stopped in none of its runs there, on three extractions with the ramp moved from half to one and a half times its value, and reads ``settle_us`` within 0.6 % of a Gear run at 2 ns steps at the five corners and 2.1 % over it at ss and −40 °C. The CI run of commit 8cb2fba measured both start-up rows at every corner and caught ``ptat_r1_open`` at 200 µs at every corner.
   * - IF7
     - With ``din`` from sg13g2_buf_4 the extracted ``lvds_tx`` kept 0.623 UI at ss_hot. The cascode bias dipped at every edge, and ``din`` loaded the pull-downs.
     - high
     - ``bias_hold`` and a front inverter.
     - ``eye_width_driven``, fault ``bias_hold_on_vss``.
