Level shifter
=============

``lvds_shifter`` takes ``din`` from the 1.2 V core domain to one 3.3 V signal, ``out``, high while ``din`` is high. The pre-driver makes the complement itself, from its inverter and its pass gate of equal delay (``doc/predriver.rst``), so no skew between two shifter outputs can reach the switch gates.

The input stage and the latch are those of the first shifter. An inverter of ``sg13_lv`` devices on ``vddl`` gives ``din_b``, and a thin-oxide pass gate gives ``din_d``, a copy of ``din`` delayed about as much. Each drives an ``sg13_lv_nmos`` pull-down (``pull_a`` from ``din_d``, ``pull_b`` from ``din_b``) under an ``sg13_hv_nmos`` cascode, whose drains are the nodes ``latch_a`` and ``latch_b`` of a cross-coupled ``sg13_hv_pmos`` pair. ``din`` high pulls ``latch_a`` low. The cascode gates sit on ``bias``, two diode-connected ``sg13_hv_nmos`` above ground fed by a 0.5 µm / 10 µm ``sg13_hv_pmos`` from ``vdd``, so that an off thin-oxide drain stays under ``vddl``.

A latch node falls fast through its pull-down and rises slowly, once the other node has fallen, through the PMOS of the pair. The first shifter buffered each node to an output, so each output had one fast and one slow edge, and the falling output led the rising one by 34 to 92 ps on the extracted cell at tt. The output stage here takes each data edge from the fast fall of one latch node.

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
     - data input at ``vddl`` levels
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

The pull-down is weakest with ss or sf transistors, ``vdd`` at 3.6 V and ``vddl`` at 1.08 V, at either end of temperature (DR6). The sizing runs a lone 1 ns pulse of ``din`` at those four cases, with a 3 µm / 0.4 µm PMOS in the latch and equal widths of pull-down and cascode from 12 to 28 µm. ``out`` carries 12 fF for the pre-driver's first stage. The latch, stack and output nodes carry 12 to 25 fF and the output stage's nets 4 to 14 fF for their wiring, the figures that the extraction of a first layout gave. Every device is simulated as the layout draws it, with the dummy that a row of an odd finger count leaves between its drain and its outer source. The chosen width is the narrowest whose slower ``out`` edge crosses mid-supply within 850 ps of its ``din`` edge at all four cases.

.. list-table:: slower ``out`` edge after a ``din`` edge in the sizing (ps)
   :header-rows: 1

   * - pull-down and cascode (µm)
     - ss, −40 °C
     - ss, 125 °C
     - sf, −40 °C
     - sf, 125 °C
   * - 12
     - 609.6
     - 1016.7
     - 670.6
     - 1182.4
   * - 16
     - 534.6
     - 845.4
     - 541.9
     - 909.2
   * - 20 (chosen)
     - 498.4
     - 755.9
     - 480.2
     - 769.0
   * - 24
     - 479.0
     - 702.9
     - 446.1
     - 686.3
   * - 28
     - 468.1
     - 669.3
     - 425.6
     - 633.5

The input pass gate is then scaled against the input inverter at tt. The shifter's distortion here is the delay of ``out`` after the rising ``din`` edge less that after the falling edge. The pre-driver, the stage and their wiring lengthen a high bit by about 18 ps at tt, so the sweep aims the shifter's extracted distortion at +18 ps. Extraction adds −69 ps against the sweep at the chosen scale (+12.4 ps extracted against +81.1 ps, taken while ``slow`` still had a 1.5 µm NMOS), and the sweep chooses 0.4 of the inverter, +81.5 ps in the sweep.

The widths of the output stage were chosen from extracted runs of the cell, not by a sweep of the sizing. Its inverters and nands are balanced, and ``sense_b`` has the stronger PMOS because it drives the pass gate and the output nand's input behind it.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (µm), fingers
   * - input inverter
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 4 / 0.13, 2 and 8 / 0.13, 4
   * - input pass gate
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 1.6 / 0.13, 1 and 3.2 / 0.13, 2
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

The devices are rows of the library's ``mos_row`` in four rings. The thin-oxide NMOS rows (inverter, pass gate, pull-downs) sit in a p+ ring at the bottom left and the thin-oxide PMOS rows in an n+ well ring on ``vddl`` above them. The thick-oxide NMOS rows sit in a thick-oxide p+ ring at the bottom right and the thick-oxide PMOS rows in a well ring on ``vdd`` above them. The cascodes, bias devices and latch pair come first. The output stage follows in columns, each an NMOS row under its PMOS row with their gate stacks in the middle, so that the two gate verticals of an inverter meet on one track. Between the two bands is a channel of one Metal4 track for each net, with the nets of NMOS rows alone lowest and ``vdd`` under ``vss`` in the middle, so that the rail gates of the pass gates reach them without crossing. Every other terminal reaches its track on a Metal3 vertical through ``glaprim/wiring.py``. The cell measures 140.2 µm × 32.5 µm.

Testbench
---------

The ``shifter`` bench (``blocks/lvds_tx/benches/shifter.sp``) holds ``din`` low for 2 ns, raises it for one bit of 1 ns with 50 ps edges and runs to 6 ns at a maximum step of 2 ps. ``out`` carries 12 fF. ngspice ``meas`` takes the mid-supply crossing of ``out`` after each ``din`` edge, and the bench prints the two delays as ``delay_ps`` and their difference as ``dcd_ps``. An output that does not flip leaves a measure without a value, which voids the run.

The project's rows in ``signoff/lvds_tx.toml`` are ``shifter_delay`` (every delay at most 1000 ps, one bit time, at the five corners), ``shifter_delay_weak`` (the same at ss_hot and sf transistors with ``vdd`` 3.6 V, ``vddl`` 1.08 V, −40 °C and 125 °C) and ``shifter_dcd`` (−30 to +30 ps at the five corners).

Results
-------

The figures are from ``signoff run signoff/lvds_tx.toml`` on the extracted netlist with R and C, on the design of commit eb342a8 before its benches of ``lvds_tx`` got their last start values, which the ``shifter`` bench does not use.

.. list-table::
   :header-rows: 1

   * - case
     - delay after rising ``din`` (ps)
     - delay after falling ``din`` (ps)
     - distortion (ps)
   * - tt
     - 680.9
     - 669.5
     - +11.4
   * - ss_hot
     - 877.0
     - 594.9
     - +282.1
   * - ff_cold
     - 623.7
     - 625.0
     - −1.3
   * - sf
     - 662.8
     - 657.1
     - +5.7
   * - fs
     - 702.9
     - 681.6
     - +21.3
   * - ss, −40 °C, 3.6 V, 1.08 V
     - 602.0
     - 540.5
     - +61.5
   * - ss, 125 °C, 3.6 V, 1.08 V
     - 860.6
     - 688.5
     - +172.1
   * - sf, −40 °C, 3.6 V, 1.08 V
     - 627.1
     - 590.7
     - +36.4
   * - sf, 125 °C, 3.6 V, 1.08 V
     - 936.2
     - 765.4
     - +170.8

A lone 1 ns bit flips ``out`` both ways within 1000 ps at every corner and crossing, so ``shifter_delay`` and ``shifter_delay_weak`` are met. ``shifter_dcd`` is met at four corners and misses at ss_hot, where the bit comes out 282 ps short. There the latch node ``latch_b`` rises 890 ps after the rising ``din`` edge, so it has not finished when the falling edge comes 1 ns later, and from that lower level it falls through the threshold of ``sense_b`` early. The same holds at the 125 °C crossings. After a long bit the two delays differ by 22 ps or less at every corner (the ``edge`` bench, ``doc/edge.rst``). In a deck of single and long bits at ss_hot, not kept, the delays after a ``din`` edge spread from 630 to 877 ps, and the eye at 1 Gbit/s keeps 0.711 UI (``doc/eye.rst``). A faster release needs a stronger latch PMOS, which the pull-down must then overcome. In a kit sweep at ss_hot a 4.5 µm PMOS over 30 µm stacks released ``latch_b`` 12 % sooner (409 against 465 ps after ``latch_a`` fell), and on the extracted cell a 4.5 µm PMOS over 28 µm stacks slowed the delays at tt, ff_cold, sf and fs by 30 to 70 ps, so neither was kept. The miss is listed in ``signoff/pending``.

The first shifter with two outputs (commit b5e14e3) met all three rows alone, with its distortion, the mean of both outputs, within ±14 ps at the corners. It failed in ``lvds_tx``, because its outputs did not switch together (``doc/edge.rst``).

Operating point
---------------

Every node of the shifter is set by ``din`` at DC. With ``din`` low the pull-down ``pull_b`` holds ``latch_b`` low and ``latch_a`` is pulled to ``vdd``, and the output stage is combinational from the two latch nodes, so ``out`` follows. The only node held by leakage is the stack node of the pull-down that is off (``stack_a`` with ``din`` low, at about 1.2 V). Started from the operating point of the opposite ``din`` level, the extracted ``lvds_tx`` converged in 15 of 20 decks, every one to the state that ``din`` sets, and did not converge in the other 5 (``doc/operating_point.rst``). The benches of ``lvds_tx`` start from the schematic's operating point for that reason, not from a set latch.

While ``vdd`` rises through 0.7 to 1.4 V and ``vddl`` is still below the thin-oxide threshold, the latch is undecided and the gates of the output stage sit near their thresholds. A power-up transient of the extracted ``lvds_tx`` stops there in about half of the decks, and in none of 30 with the output stage taken out and the pre-driver input held at 0 V. No sign-off bench powers up yet, and the ``startup`` bench must mend this first.

Verification
------------

``tests/test_shifter.py`` checks the sizing's waveform reader on synthetic lone pulses: both delays read back to 1.5 ps, the sign of the distortion with a slow rising and with a slow falling edge, an output that never flips back (no result) and a ``din`` that is no lone pulse (an error). It checks the choice of the pass gate nearest the aim with the values in both orders, that every output stage device has a column, that the chosen width is the narrowest that meets the target, that a row of odd fingers gets its dummy and one of even fingers none, the ports on metal, the four rings around every gate and no ``m=`` on a subcircuit of the project. It also runs the sizing's deck of flat devices without its wiring estimate and the ``shifter`` bench on the rendered schematic at tt, and holds the two delays to within 10 % of ngspice ``meas``.
