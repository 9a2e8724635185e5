Level shifter
=============

``lvds_shifter`` takes ``din`` from the 1.2 V core domain to two complementary 3.3 V signals, ``out`` (high while ``din`` is high) and ``out_b``. An inverter of ``sg13_lv`` devices on ``vddl`` gives ``din_b``, and a thin-oxide pass gate gives ``din_d``, a copy of ``din`` delayed as much as the inverter delays ``din_b``. Each of the two drives an ``sg13_lv_nmos`` pull-down (``pull_a`` from ``din_d``, ``pull_b`` from ``din_b``). The pull-downs sit under ``sg13_hv_nmos`` cascodes, whose drains are the nodes ``latch_a`` and ``latch_b`` of a cross-coupled ``sg13_hv_pmos`` pair. ``din`` high pulls ``latch_a`` low, and ``out`` and ``out_b`` are ``latch_a`` and ``latch_b`` inverted by thick-oxide inverters.

The cascode gates sit on ``bias``, two diode-connected ``sg13_hv_nmos`` above ground fed by a 0.5 µm / 10 µm ``sg13_hv_pmos`` from ``vdd``. With the gates on ``vddl`` the cascodes had about 0.3 V of overdrive at 1.08 V, and the extracted shifter flipped only after the 1 ns bit had ended at 125 °C. The two diodes give 1.58 to 1.88 V over the corners and crossings, which leaves an off pull-down drain at 1.12 to 1.34 V, so the thin oxide never sees more than ``vddl`` at its upper limit. The bias draws a few µA from ``vdd``.

The output inverters have a strong NMOS and a weak PMOS, so that they switch low on the latch node. A latch node falls fast through its pull-down and rises slowly through the PMOS of the pair, and the low threshold sees the slow rise early.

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
   * - ``out_b``
     - Metal4
     - ``din`` inverted, at 3.3 V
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

The pull-down is weakest with ss or sf transistors, ``vdd`` at 3.6 V and ``vddl`` at 1.08 V, at either end of temperature (DR6). The sizing runs a lone 1 ns pulse of ``din`` at those four cases, with a 3 µm / 0.4 µm PMOS in the latch and equal widths of pull-down and cascode from 12 to 28 µm. Each output carries 12 fF for the pre-driver's first stage, and each latch, stack and output node 14 fF for its wiring, the figure that the extraction of the first layout gave (13.8 fF on a latch node). Every device is simulated as the layout draws it, with the dummy that a row of an odd finger count leaves between its drain and its outer source. The chosen width is the narrowest whose slowest output crosses mid-supply within 700 ps of its ``din`` edge at all four cases.

.. list-table:: slowest output after a ``din`` edge (ps)
   :header-rows: 1

   * - pull-down and cascode (µm)
     - ss, −40 °C
     - ss, 125 °C
     - sf, −40 °C
     - sf, 125 °C
   * - 12
     - 525.8
     - 832.0
     - 572.6
     - 972.1
   * - 16
     - 490.5
     - 714.8
     - 475.2
     - 739.3
   * - 20 (chosen)
     - 488.1
     - 675.4
     - 441.7
     - 665.6
   * - 24
     - 501.2
     - 673.1
     - 438.7
     - 634.9
   * - 28
     - 519.5
     - 680.9
     - 444.0
     - 620.8

The pass gate is then scaled against the inverter at tt, for the least duty-cycle distortion (DCD, the mean delay of both outputs after the rising ``din`` edge less that after the falling edge). The extracted layout adds about −55 ps of DCD at tt, the mean of two extracted runs either side of the chosen scale (+26.7 ps against +73.7 ps in the sweep at 0.45 of the inverter, −18.8 ps against +42.1 ps at 0.55). The sweep aims at +55 ps and chooses 0.5 (+57.5 ps in the sweep).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L (µm), fingers
   * - input inverter
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 2 / 0.13, 1 and 4 / 0.13, 2
   * - pass gate
     - ``sg13_lv_nmos``, ``sg13_lv_pmos``
     - 1 / 0.13, 1 and 2 / 0.13, 1
   * - pull-downs
     - ``sg13_lv_nmos``
     - 20 / 0.13, 10 each
   * - cascodes
     - ``sg13_hv_nmos``
     - 20 / 0.45, 10 each
   * - latch pair
     - ``sg13_hv_pmos``
     - 3 / 0.4, 2 each
   * - output inverters
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - 4 / 0.45, 2 and 1.2 / 0.4, 1 each
   * - bias source
     - ``sg13_hv_pmos``
     - 0.5 / 10, 1
   * - bias diodes
     - ``sg13_hv_nmos``
     - 1 / 0.45, 1 each

Layout
------

The devices are rows of the library's ``mos_row`` in four rings. The thin-oxide NMOS rows (inverter, pass gate, pull-downs) sit in a p+ ring at the bottom left and the thin-oxide PMOS rows in an n+ well ring on ``vddl`` above them. The thick-oxide NMOS rows (cascodes, output inverters, bias diodes) sit in a thick-oxide p+ ring at the bottom right and the thick-oxide PMOS rows (latch pair, output inverters, bias source) in a well ring on ``vdd`` above them. Sources on a ring's net run straight down to it on Metal1. Between the two bands is a channel of one Metal4 track for each net, and every other terminal reaches its track on a Metal3 vertical through ``glaprim/wiring.py``, which keeps each wire at the kit's spacing. The cell measures 86.5 µm × 25.1 µm, 2,168 µm² as sign-off counts it.

Testbench
---------

The ``shifter`` bench (``blocks/lvds_tx/benches/shifter.sp``) holds ``din`` low for 2 ns, raises it for one bit of 1 ns with 50 ps edges and runs to 6 ns at a maximum step of 2 ps. Each output carries 12 fF. ngspice ``meas`` takes the mid-supply crossing of each output after each ``din`` edge, and the bench prints the four delays as ``delay_ps``, the DCD as ``dcd_ps`` and how far the rising output leads the falling one at each edge as ``lead_ps``. An output that does not flip leaves a measure without a value, which voids the run.

The project's rows in ``signoff/lvds_tx.toml`` are ``shifter_delay`` (every delay at most 1000 ps, one bit time, at the five corners), ``shifter_delay_weak`` (the same at ss_hot and sf transistors with ``vdd`` 3.6 V, ``vddl`` 1.08 V, −40 °C and 125 °C) and ``shifter_dcd`` (−30 to +30 ps at the five corners).

Results
-------

The figures are from ``signoff sim signoff/lvds_tx.toml shifter`` on the extracted netlist with R and C, at commit ddd104e.

.. list-table::
   :header-rows: 1

   * - case
     - delays (ps)
     - DCD (ps)
     - lead of the rising output (ps)
   * - tt
     - 616.9 to 708.6
     - +3.1
     - −91.7 to −33.8
   * - ss_hot
     - 794.6 to 907.2
     - +14.0
     - −112.7 to +74.8
   * - ff_cold
     - 518.4 to 602.9
     - −0.8
     - −84.5 to −52.3
   * - sf
     - 600.3 to 672.2
     - −14.0
     - −71.9 to +24.7
   * - fs
     - 635.7 to 750.6
     - +1.5
     - −114.9 to −63.9
   * - ss, −40 °C, 3.6 V, 1.08 V
     - 583.1 to 665.8
     - +16.4
     - −82.7 to +31.6
   * - ss, 125 °C, 3.6 V, 1.08 V
     - 745.2 to 910.3
     - +56.9
     - −140.6 to −75.7
   * - sf, −40 °C, 3.6 V, 1.08 V
     - 551.7 to 618.5
     - +29.5
     - −66.8 to −7.9
   * - sf, 125 °C, 3.6 V, 1.08 V
     - 745.8 to 882.4
     - +46.0
     - −115.8 to −65.4

A lone 1 ns bit flips both outputs both ways at every corner and at the four crossings, and all three rows are met. The DCD row holds at the five corners only. At the 125 °C crossings the shifter alone gives 46 to 57 ps, which the ``edge`` bench at the crossings will judge for the whole chain. On the extracted cell the falling output leads the rising one at most edges, so the overlap within each switch pair in the whole transmitter is that much shorter than the pre-driver's own (``doc/predriver.rst``). A stronger output PMOS (1.6 µm) turned the lead positive at tt (+40 to +83 ps) but raised the DCD at ss_hot to 68.7 ps, over the row, and was not kept.

The ``vdd`` current of the whole ``lvds_tx`` schematic at ff_cold, with ``din`` toggling every 2 ns (0.5 G transitions a second, as 1 Gbit/s PRBS) into 100 Ω, is 5.78 mA against the specification's 6 mA, of which 4.87 mA flows with ``din`` at rest. ``vddl`` carries 0.014 mA. The run was a deck of ``glaprim.sim`` on ``build/spice/lvds_tx.spice`` of commit ddd104e, averaged from 1.02 to 1.1 µs after 1 µs of settling.

Verification
------------

``tests/test_shifter.py`` checks the sizing's waveform reader on synthetic lone pulses: each delay read back to 1.5 ps, the sign of the DCD with slow rising and with slow falling edges, an output that never flips back (no result) and a ``din`` that is no lone pulse (an error). It checks that the chosen width is the narrowest that meets the target, that a row of odd fingers gets its dummy and one of even fingers none, the ports on metal, the four rings around every gate and no ``m=`` on a subcircuit of the project. It also runs the sizing's deck of flat devices without its wiring estimate and the ``shifter`` bench on the rendered schematic at tt, and holds the four delays to within 10 % of ngspice ``meas``.
