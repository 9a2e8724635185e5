Output stage
============

``lvds_stage`` is the H-bridge of ``lvds_tx``. Two ``sg13_hv_pmos`` switches steer the current of a PMOS tail source onto ``outp`` or ``outn``, and two ``sg13_hv_nmos`` switches return it through an NMOS tail sink. The sink is split into a fixed part of 85 % of the tail current and a controlled part that the common-mode feedback will drive, so the loop can absorb a mismatch of about 15 % between source and sink. The PMOS switches sit in their own n-well, which is tied to the tail node ``tail_p``, because a well on ``vdd`` would add back bias and about a volt of drop across the switch.

The cell is drawn by ``blocks/lvds_tx/stage.py`` from the library's primitives. The sizing in ``blocks/lvds_tx/sizing.py`` is the one parameter set that both the layout generator and the template ``blocks/lvds_tx/lvds_stage.spice.j2`` read.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``outp``, ``outn``
     - Metal3, 2 µm
     - LVDS outputs, the drains of the switches
   * - ``gp_outp``, ``gp_outn``
     - Metal1
     - gates of the PMOS switches to ``outp`` and ``outn``, low is on
   * - ``gn_outp``, ``gn_outn``
     - Metal1
     - gates of the NMOS switches to ``outp`` and ``outn``, high is on
   * - ``ref_source``
     - Metal2
     - diode of the tail source mirror, current drawn out of the pin
   * - ``ref_fixed``, ``ref_control``
     - Metal2
     - diodes of the fixed and controlled sink mirrors, current fed into the pins
   * - ``tail_p``, ``tail_n``
     - Metal3, 2 µm
     - tail nodes, the PMOS switch well is on ``tail_p``
   * - ``vdd``
     - Metal4, 2 µm
     - 3.3 V supply
   * - ``vss``
     - Metal3, 2 µm
     - ground and substrate

With ``gp_outp`` and ``gn_outn`` low and high the current flows out of ``outp`` through the load into ``outn``, so ``outp`` is above ``outn``.

Sizing
------

The tail current is 3.5 mA, which gives 350 mV across 100 Ω. The switch widths come from a kit sweep at ss_hot (``vdd`` 3.0 V, 125 °C). Each switch carries the tail current into its output level (VOS ± 175 mV), and the sweep takes the least finger count that leaves at least 0.8 V for the tail device on its side. The tail source and the fixed sink part are then swept in units of two 10 µm fingers, each part with a one-unit reference, at the Vds left by the switches. The saturation voltage is taken as the larger of the PSP model's ``vdss`` and its Vgs − Vth, and the sweep takes the least unit count where it is at most 0.3 V. The controlled part is sized to carry twice its 15 % share at the density of the fixed part.

.. list-table::
   :header-rows: 1

   * - part
     - device
     - W / L (µm)
     - fingers or units
     - at ss_hot
   * - PMOS switch (each)
     - ``sg13_hv_pmos``
     - 64 / 0.4
     - 16 fingers of 4 µm
     - 0.83 V left for the source
   * - NMOS switch (each)
     - ``sg13_hv_nmos``
     - 48 / 0.45
     - 12 fingers of 4 µm
     - 0.80 V left for the sink
   * - tail source
     - ``sg13_hv_pmos``
     - 960 / 0.4
     - 1 : 48 units, 72.9 µA reference
     - Vgs − Vth 0.299 V, ``vdss`` 0.274 V
   * - fixed sink
     - ``sg13_hv_nmos``
     - 320 / 0.45
     - 1 : 16 units, 185.9 µA reference
     - Vgs − Vth 0.292 V, ``vdss`` 0.280 V
   * - controlled sink
     - ``sg13_hv_nmos``
     - 120 / 0.45
     - 1 : 6 units, 87.5 µA reference
     - 0.525 mA nominal

A square-law fit of one tail unit through two diode points at ss_hot (50 µA and 200 µA) gives k' = 22.3 µA/V² and Vth = 0.525 V for the PMOS and k' = 71.0 µA/V² and Vth = 0.584 V for the NMOS. By the square law, 0.3 V of overdrive would need 1,397 µm of PMOS and 419 µm of NMOS, 1.5 and 1.3 times the widths that the sweep chose. The hand figure runs high because the fit's Vth lies about 60 mV below the model's own threshold at the operating point. The sweep's sizes are kept, and ``blocks/lvds_tx/sizing.py`` reports the fit beside them.

Layout
------

The tail source mirror sits on top, the two PMOS switches below it in one n+ ring on ``tail_p``, then the two NMOS switches in a p+ ring, and the fixed and controlled sink mirrors side by side at the bottom, each in its own p+ ring. Every wire that carries the tail current (``vdd``, ``tail_p``, ``outp``, ``outn``, ``tail_n`` and ``vss``) is 2 µm wide on Metal3 or Metal4. The source and drain bars of the rows are joined to these wires by rows of stacked vias, which are broken where another 2 µm wire crosses on the same metal. The cell measures 4,324 µm² (its bounding box in GDS).

Testbench
---------

The ``stage`` bench (``blocks/lvds_tx/benches/stage.sp``) drives the four gates statically to each logic state and feeds the three mirror references with ideal currents from the sizing. A behavioural stand-in for the common-mode loop sets the controlled sink's reference from the output common mode, with a gain of 100 per volt around ``vcm`` (1.25 V unless the row sets it). 100 Ω is placed across the outputs. The bench prints ``vod_mv`` in both states and ``headroom_mv``, the least Vds minus saturation voltage of the tail source and both sink parts over both states. The saturation voltage, again the larger of ``vdss`` and Vgs − Vth, is read from replicas of the tail devices in the bench, biased at the gate and drain voltages of the extracted cell, because the devices of an extracted netlist are renumbered and cannot be probed by name. Ideal sources, the stand-in and the replicas belong to the bench and never to the cell.

Results
-------

The figures below are from ``signoff run signoff/lvds_tx.toml``, run by ``.ci/run`` on a clean clone at commit ac6e573, on the extracted netlist with wire resistance and capacitance (``parasitics = "rc"``). VOD and the headroom are the signed-off figures, and the other columns are printed by the same bench runs. Both states gave the same VOD to within 0.1 mV at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - VOD (mV)
     - VOS (V)
     - tail source Vds (V)
     - sink Vds (V)
     - headroom (mV)
     - headroom, VOS 1.125 V
     - headroom, VOS 1.375 V
   * - tt
     - 357.0
     - 1.251
     - 1.290
     - 0.896
     - 642
     - 530
     - 753
   * - ss_hot
     - 348.1
     - 1.251
     - 0.818
     - 0.784
     - 490
     - 391
     - 456
   * - ff_cold
     - 366.0
     - 1.251
     - 1.710
     - 0.944
     - 711
     - 594
     - 828
   * - sf
     - 358.6
     - 1.252
     - 1.331
     - 0.889
     - 633
     - 521
     - 743
   * - fs
     - 355.5
     - 1.250
     - 1.247
     - 0.903
     - 651
     - 538
     - 763

The project's rows are ``stage_vod`` (250 to 450 mV), ``stage_headroom`` and ``stage_headroom_vos_window`` (at least 150 mV each), all met at every corner. The least headroom is 391 mV, at ss_hot with VOS held at 1.125 V, where the fixed sink part limits. VOD lies between 1 % below and 5 % above the 350 mV of an ideal 3.5 mA, because the output of the tail source runs at another Vds than its diode reference (a larger one except at ss_hot, where it is smaller).

Verification
------------

``tests/test_stage.py`` builds the cell and checks that every port label lies on metal of its layer in the top cell, that the labelled wires of the six tail nets are at least 2 µm wide, that every gate lies inside one of the five closed tap rings, and that the netlist puts no ``m=`` on a subcircuit of the project. It also compares the sweep's switch headroom with a simulation of the whole stage schematic at ss_hot (within 5 %), and the tt VOD with the hand figure of 3.5 mA × 100 Ω (within 5 %), with ``outp`` above ``outn`` in state 1. The planted fault ``tests/faults/metal_spacing_cut.patch`` moves one Metal1 jumper to 0.1 µm from its neighbour, and sign-off must report it as a DRC failure.

Not covered yet: the stage has no transient bench, its references come from ideal currents, and mismatch is not simulated. These belong to the ``lvds_tx`` rows listed in ``signoff/pending``.
