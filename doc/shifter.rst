Level shifter
=============

``lvds_shifter`` takes ``din`` from the 1.2 V core domain to one 3.3 V signal, ``out``, high while ``din`` is high. The pre-driver makes the complement itself, from its inverter and its pass gate of equal delay (``doc/predriver.rst``), so no skew between two shifter outputs can reach the switch gates.

``din`` drives one small thin-oxide inverter on ``vddl``, ``front``, and nothing else. A gate that drives ``din`` therefore sees 4.5 fF at either rail at tt, not the pull-downs and the pass gate behind them. ``front`` gives ``din_b``. An inverter of ``sg13_lv`` devices turns ``din_b`` into ``din_d``, a delayed copy of ``din``, and a thin-oxide pass gate turns it into ``din_bd``, a delayed copy of ``din_b``. Each drives an ``sg13_lv_nmos`` pull-down (``pull_a`` from ``din_d``, ``pull_b`` from ``din_bd``) under an ``sg13_hv_nmos`` cascode, whose drains are the nodes ``latch_a`` and ``latch_b`` of a cross-coupled ``sg13_hv_pmos`` pair. ``din`` high pulls ``latch_a`` low.

The cascode gates sit on ``bias``, two diode-connected ``sg13_hv_nmos`` above ground fed by a 0.5 µm / 10 µm ``sg13_hv_pmos`` from ``vdd``, so that an off thin-oxide drain stays under ``vddl``. The gate and source capacitance of the 20 µm cascodes couples every latch edge into ``bias``, and the 0.5 µm / 10 µm source cannot restore it within a bit. ``bias_hold``, a thick-oxide NMOS of 120 µm² with its gate on ``bias`` and its source, drain and body on ``vss`` (about 0.52 pF), holds the node. In a study deck on the extracted cell, built once without ``bias_hold``, ``bias`` fell at tt from about 1.7 V to as low as 1.25 V at the edges and crept back over several nanoseconds, so the strength of the pull-downs, and with it every delay, depended on the bits before. With it ``bias`` stays within 1.60 V to 1.69 V.

A latch node falls fast through its pull-down and rises, once the other node has fallen, through the PMOS of the pair. The output stage takes each data edge from the fast fall of one latch node.

- ``sense_a`` and ``sense_b`` invert ``latch_a`` and ``latch_b``.
- ``set = nand(sense_a, settled)`` falls once ``latch_a`` has fallen, and ``reset``, a pass-gate copy of ``sense_b``, rises once ``latch_b`` has fallen.
- ``out = nand(reset, set)``. Each data edge passes an inverter, one more stage (the nand to ``set``, the pass gate to ``reset``) and the output nand.
- After a falling ``din`` edge ``latch_a`` is still low while ``latch_b`` falls, and ``sense_a`` is still high. ``settled`` keeps ``set`` from pulling ``out`` up again in that time. It follows ``latch_b`` through the inverter ``watch`` and the two inverters ``slow`` and ``settled``, late after ``latch_b`` falls and early after it rises. ``watch`` switches low and ``slow`` has a long weak NMOS for that.

The generator is ``blocks/lvds_tx/shifter.py``, the template ``blocks/lvds_tx/lvds_shifter.spice.j2``, and the sizes come from ``size_shifter`` in ``blocks/lvds_tx/sizing.py`` under the key ``shifter`` of ``build/sizing/lvds_tx.json``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``din``
     - Metal4
     - data input at ``vddl`` levels into the front inverter, 4.5 fF at either rail at tt
   * - ``out``
     - Metal4
     - ``din`` at 3.3 V
   * - ``vdd``
     - Metal4
     - 3.3 V supply, the thick-oxide n-well
   * - ``vddl``
     - Metal4
     - 1.2 V core supply, the thin-oxide n-well
   * - ``vss``
     - Metal4
     - ground and substrate

Every port is a Metal4 track across the whole cell.

Sizing
------

The pull-down is weakest with ss or sf transistors, ``vdd`` at 3.6 V and ``vddl`` at 1.08 V, at either end of temperature (DR6). The sizing runs a lone 1 ns pulse of ``din`` at those four cases, with a 3 µm / 0.4 µm PMOS in the latch, a pass gate of 0.4 of the inverter and equal widths of pull-down and cascode from 12 to 28 µm. ``out`` carries 12 fF for the pre-driver's first stage. The latch, stack and output nodes carry 12 to 25 fF and the output stage's nets 4 to 14 fF for their wiring, the figures that the extraction of the first layout of the shifter gave. The input nets have no wiring estimate. Every device is simulated as the layout draws it, with the dummy that a row of an odd finger count leaves between its drain and its outer source. The chosen width is the narrowest whose slower ``out`` edge crosses mid-supply within 650 ps of its ``din`` edge at all four cases.

.. list-table:: slower ``out`` edge after a ``din`` edge in the sizing (ps)
   :header-rows: 1

   * - pull-down and cascode (µm)
     - ss, −40 °C
     - ss, 125 °C
     - sf, −40 °C
     - sf, 125 °C
   * - 12
     - 519.3
     - 700.2
     - 466.8
     - 672.7
   * - 16
     - 499.9
     - 650.1
     - 431.3
     - 588.8
   * - 20 (chosen)
     - 495.8
     - 629.5
     - 417.9
     - 556.0
   * - 24
     - 497.7
     - 620.2
     - 412.5
     - 540.3
   * - 28
     - 502.5
     - 616.4
     - 411.0
     - 532.4

The input pass gate is then scaled against the input inverter at tt. The shifter's distortion here is the delay of ``out`` after the rising ``din`` edge less that after the falling edge. The pre-driver and the stage shorten a high bit of the ``edge`` bench by 19 to 38 ps over the corners (the bench's distortion with a pass gate of 0.4, less the shifter's own distortion after long bits from a study deck on the same extracted shifter), so the sweep aims the shifter's extracted distortion at −16 ps at tt, which lengthens a high bit by as much. The shifter bench on the extracted cell gave an offset against the sweep of −22.9 ps with a pass gate of 0.25, −19.3 ps with 0.3, −15.6 ps with 0.4 and −12.3 ps with 0.5, and the sizing takes −19 ps. It chooses 0.3, +5.8 ps in the sweep.

.. list-table:: distortion of a lone bit at tt in the sizing, by pass gate scale (ps)
   :header-rows: 1

   * - scale
     - 0.25
     - 0.3 (chosen)
     - 0.35
     - 0.4
     - 0.45
     - 0.5
     - 0.6
   * - distortion
     - −1.6
     - +5.8
     - +11.6
     - +16.0
     - +19.6
     - +22.6
     - +28.4

The widths of the output stage were chosen from extracted runs of the cell, not by a sweep of the sizing. Its inverters and nands are balanced, and ``sense_b`` has the stronger PMOS because it drives the pass gate and the output nand's input behind it. ``bias_hold`` was sized with a study deck that is not kept in the project: the extracted netlist of an earlier layout of the cell (a 28 µm stack, a pass gate of 0.35) with an ideal capacitor from ``bias`` to ground, driven with a lone bit and with PRBS7 from sg13g2_buf_2 and sg13g2_buf_4. 0.5, 1 and 2 pF gave lone-bit delays within 10 ps of each other at tt, ss_hot, ff_cold and the two 125 °C crossings with ``vdd`` at 3.6 V, and 0.5 pF gave the spread of the delays over PRBS7 at ss_hot within 1 ps of 2 pF. The gate of 120 µm² gives 0.52 pF at 4.35 fF/µm², the figure of an ngspice ac run of a 10 µm × 10 µm ``sg13_hv_nmos`` gate at 1.8 V and tt.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (µm), fingers
   * - front inverter
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 3 / 0.13, 2 and 6 / 0.13, 3
   * - input inverter
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 6 / 0.13, 3 and 12 / 0.13, 6
   * - input pass gate
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 1.8 / 0.13, 1 and 3.6 / 0.13, 2
   * - pull-downs
     - ``sg13_lv_nmos``
     - 20 / 0.13, 10 each
   * - cascodes
     - ``sg13_hv_nmos``
     - 20 / 0.45, 10 each
   * - latch pair
     - ``sg13_hv_pmos``
     - 3 / 0.4, 2 each
   * - bias source, bias diodes
     - ``sg13_hv_pmos``, ``sg13_hv_nmos``
     - 0.5 / 10, 1 and 1 / 0.45, 1 each
   * - ``bias_hold``
     - ``sg13_hv_nmos``
     - 20 / 6, 4
   * - ``sense_a``, ``sense_b``
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 2 / 0.45 and 3 / 0.4 (``sense_b`` 4 / 0.4), 2 each
   * - pass gate to ``reset``
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 2 / 0.45 and 4 / 0.4, 2 each
   * - ``watch``, ``slow``, ``settled``
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 2 / 0.45 and 1 / 0.4, 1 / 0.7 and 2 / 0.4, 2 / 0.45 and 1 / 0.4, 2 each
   * - ``set`` nand
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 4 / 0.45 and 4 / 0.4, 2 each
   * - ``out`` nand
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 6 / 0.45 and 6 / 0.4, 3 each

Layout
------

The devices are rows of the library's ``mos_row`` in four rings. The thin-oxide NMOS rows (input inverter, front inverter, pass gate, pull-downs) sit in a p+ ring at the bottom left and the thin-oxide PMOS rows in an n+ well ring on ``vddl`` above them. The thick-oxide NMOS rows sit in a thick-oxide p+ ring at the bottom right and the thick-oxide PMOS rows in a well ring on ``vdd`` above them. The cascodes, bias devices, ``bias_hold`` and latch pair come first. The output stage follows in columns, each an NMOS row under its PMOS row with their gate stacks in the middle, so that the two gate verticals of an inverter meet on one track. Between the two bands is a channel of one Metal4 track for each net, with the nets of NMOS rows alone lowest and ``vdd`` under ``vss`` in the middle, so that the rail gates of the pass gates reach them without crossing. Every other terminal reaches its track on a Metal3 vertical through ``glaprim/wiring.py``. The cell measures 170.5 µm × 36.4 µm, of which ``bias_hold`` takes about 26 µm of the width.

Testbench
---------

The ``shifter`` bench (``blocks/lvds_tx/benches/shifter.sp``) holds ``din`` low for 2 ns, raises it for one bit of 1 ns with 50 ps edges and runs to 6 ns at a maximum step of 2 ps. ``out`` carries 12 fF. ngspice ``meas`` takes the mid-supply crossing of ``out`` after each ``din`` edge, and the bench prints the two delays as ``delay_ps`` and their difference as ``dcd_ps``. An output that does not flip leaves a measure without a value, which voids the run.

The project's rows in ``signoff/lvds_tx.toml`` are ``shifter_delay`` (every delay at most 1000 ps, one bit time, at the five corners), ``shifter_delay_weak`` (the same at ss_hot and sf transistors with ``vdd`` 3.6 V, ``vddl`` 1.08 V, −40 °C and 125 °C) and ``shifter_dcd`` (−30 to +30 ps at the five corners). The planted fault ``bias_hold_on_vss`` wires the gate of ``bias_hold`` to ``vss`` in the layout and must fail ``shifter_dcd``. In the clean-clone CI run of commit e501579 the fault read −68.8 to +208.9 ps at the five corners, +208.9 ps at ss_hot.

The shifter's effect on the eye is judged in ``lvds_tx`` by the ``eye`` bench and by the ``eye_driven`` bench, whose ``din`` comes from a kit core buffer (``doc/eye.rst``).

Results
-------

The figures are from ``signoff sim signoff/lvds_tx.toml shifter edge eye eye_driven -j 8`` on the extracted netlists with R and C, in the working tree at commit 6bf4637. The delays run from each ``din`` edge of the lone bit to the mid-supply crossing of ``out``.

.. list-table::
   :header-rows: 1

   * - case
     - delay after rising ``din`` (ps)
     - delay after falling ``din`` (ps)
     - distortion (ps)
   * - tt
     - 530.3
     - 543.7
     - −13.5
   * - ss_hot
     - 767.0
     - 774.7
     - −7.7
   * - ff_cold
     - 419.6
     - 424.4
     - −4.9
   * - sf
     - 525.1
     - 530.0
     - −4.9
   * - fs
     - 541.1
     - 557.1
     - −16.0
   * - ss, −40 °C, 3.6 V, 1.08 V
     - 589.0
     - 643.4
     - −54.4
   * - ss, 125 °C, 3.6 V, 1.08 V
     - 720.0
     - 747.7
     - −27.7
   * - sf, −40 °C, 3.6 V, 1.08 V
     - 521.1
     - 548.8
     - −27.7
   * - sf, 125 °C, 3.6 V, 1.08 V
     - 658.5
     - 674.7
     - −16.2

All three rows are met. The slowest delay is 774.7 ps at ss_hot, 22.5 % under the 1000 ps of ``shifter_delay``, and 747.7 ps at the crossings, 25.2 % under it. The distortion lies within −16.0 and −4.9 ps at the five corners, 14 ps inside the −30 ps limit, which is 23 % of the window of ``shifter_dcd``. At the −40 °C crossings with ``vdd`` at 3.6 V a lone bit comes out 28 to 54 ps long, which no row holds. The ``edge`` bench reads a ``dcd`` of 1.4 to 17.0 ps at the termination, and the eye is 0.879 UI wide at ss_hot with the ideal source and 0.815 UI with sg13g2_buf_2 (``doc/edge.rst``, ``doc/eye.rst``).

The slowest delay is still above the 625 ps of one 1.6 Gbit/s bit that the plan set. At ss_hot the stretch eye at 1.6 Gbit/s has 11 wrong bits, and the ten that the eye script lists are all lone bits of 625 ps. The eye is closed there, and both stretch rows of the 1.6 Gbit/s eye stay listed in ``signoff/pending``.

Operating point
---------------

Every node of the shifter is set by ``din`` at DC. With ``din`` low the pull-down ``pull_b`` holds ``latch_b`` low and ``latch_a`` is pulled to ``vdd``, and the output stage is combinational from the two latch nodes, so ``out`` follows. ``bias_hold`` draws no current and adds no node. The only node held by leakage is the stack node of the pull-down that is off (``stack_a`` with ``din`` low, at about 1.1 V). The ``shifter`` bench finds its operating point from 0 V at every corner and crossing of the table above.

The benches of ``lvds_tx`` start from the schematic's operating point, not from a set latch (``doc/operating_point.rst``). That page's study of starts from the opposite ``din`` level and of a power-up from 0 V supplies was made on the shifter before ``bias_hold`` and the front inverter, and was not repeated. There the latch was undecided while ``vdd`` rose through 0.7 to 1.4 V with ``vddl`` below the thin-oxide threshold, and a power-up transient of the extracted ``lvds_tx`` stopped in about half of the decks. No sign-off bench powers up yet, and the ``startup`` bench must mend this first.

Verification
------------

``tests/test_shifter.py`` checks the sizing's waveform reader on synthetic lone pulses: both delays read back to 1.5 ps, the sign of the distortion with a slow rising and with a slow falling edge, an output that never flips back (no result) and a ``din`` that is no lone pulse (an error). It checks the choice of the pass gate nearest the aim with the values in both orders, that every output stage device has a column, that the chosen width is the narrowest that meets the target, that a row of odd fingers gets its dummy and one of even fingers none, the ports on metal, the four rings around every gate and no ``m=`` on a subcircuit of the project. It reads the rendered netlist for the front inverter as the only device on ``din``, both on its gates, and for ``bias_hold`` with its gate on ``bias`` and at least 115 µm² of gate. It also runs the sizing's deck of flat devices without its wiring estimate and the ``shifter`` bench on the rendered schematic at tt, and holds the two delays to within 10 % of ngspice ``meas``.
