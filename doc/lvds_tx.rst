Transmitter
===========

``lvds_tx`` is the 1 Gbit/s LVDS transmitter laid out as one cell from four signed-off cells: the first pre-driver ``lvds_predriver``, the H-bridge ``lvds_stage``, the reference chain ``lvds_ref`` and the common-mode amplifier ``lvds_cmamp``. ``din`` drives the pre-driver at 3.3 V, whose four outputs switch the bridge, and ``din`` high puts ``outp`` above ``outn``. ``lvds_ref`` turns ``vbg`` into the references of the tail source (``ref_source``) and of the fixed sink part (``ref_fixed``), into the 25 µA bias of the amplifier (``ref_cmfb``) and into ``vcm_ref``. The amplifier senses ``outp`` and ``outn`` through its two 10 kΩ rppd resistors and drives the reference of the controlled sink part (``ref_control``), which closes the common-mode loop.

The generator is ``blocks/lvds_tx/transmitter.py`` and the template ``blocks/lvds_tx/lvds_tx.spice.j2``. The level shifter, the ``en`` pin and ``ptat_bias`` are not placed yet, so ``vbg`` is a pin fed by the testbenches at the ``ptat_bias`` sizing's value for the corner.

Floorplan
---------

The cell is 239.6 µm × 172.0 µm. ``lvds_ref`` spans the top. Under it, a band of 10 µm holds the Metal4 tracks that carry its outputs across. The row below has ``lvds_cmamp`` at the left edge, a supply channel of 14 µm, ``lvds_stage`` with its top aligned to the amplifier's, and ``lvds_predriver`` right of the stage with its gate straps beside the stage's gate bars. The area exceeds the 200 µm × 150 µm target, because ``lvds_ref`` alone is 239.6 µm wide.

The top-level wiring runs horizontally on Metal4 and vertically on Metal5, which none of the placed cells uses outside the capacitor arrays. The ``vdd`` and ``vss`` trunks are 3 µm of TopMetal1 in the channel, and each cell's supply bus is extended on its own layer into the channel and stacked up to the trunk. The outputs leave the bridge's Metal3 straps on 2 µm of Metal5 down to the bottom edge, and the sense wires reach them from the amplifier's resistor ends on Metal4 under the stage. ``glaprim/wiring.py`` keeps every wire and via stack at the kit's spacing from the placed cells and from other nets, and refuses a layout that does not.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - layer, edge
     - function
   * - ``din``
     - Metal4, right
     - data input at 3.3 V CMOS levels, high drives ``outp`` above ``outn``
   * - ``vbg``
     - Metal5, top
     - bandgap voltage from the testbench until ``ptat_bias`` is placed
   * - ``outp``, ``outn``
     - Metal5, bottom, 2 µm
     - LVDS outputs to the pads
   * - ``vdd``
     - TopMetal1, bottom, 3 µm
     - 3.3 V supply
   * - ``vss``
     - TopMetal1, bottom, 3 µm
     - ground and substrate

DC levels
---------

The ``dc`` testbench (``blocks/lvds_tx/benches/dc.sp``) loads the outputs with 100 Ω and drives ``din`` high at 0.1 µs and low at 2.2 µs, so each state is held 2.1 µs. VOS is read at the end of each state and counts only when it moved by less than 2 mV/µs over the last 200 ns, which the project row ``vos_settled`` holds. The testbench has no line, so the step grows to 20 ns between the ``din`` edges, where the PWL breakpoints cut it. It integrates with Gear, because the trapezoidal rule at that step left VOD off by up to 8 mV against a run at 2 ns. One extracted run at tt took 16 s on one thread with a stop time of 5.5 µs, before the stop was cut to 4.3 µs.

The figures below come from ``signoff run signoff/lvds_tx.toml``, run by ``.ci/run`` on a clean clone at commit cb48491, on the extracted netlist with R and C. ΔVOD and ΔVOS are the mean minus and plus three sigma over 40 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - corner
     - VOD, din high, low (mV)
     - VOS, din high, low (V)
     - ΔVOD (mV)
     - ΔVOS (mV)
   * - tt
     - 363.9, 363.9
     - 1.2508, 1.2513
     - -0.13 to +0.12
     - -2.83 to +1.96
   * - ss_hot
     - 319.0, 319.0
     - 1.2557, 1.2560
     - -0.16 to +0.15
     - -2.38 to +1.66
   * - ff_cold
     - 416.4, 416.4
     - 1.2520, 1.2525
     - -0.12 to +0.12
     - -3.33 to +2.30
   * - sf
     - 365.5, 365.5
     - 1.2511, 1.2516
     - -0.12 to +0.12
     - -2.85 to +1.98
   * - fs
     - 362.4, 362.4
     - 1.2506, 1.2510
     - -0.13 to +0.12
     - -2.81 to +1.95

VOD follows the tail current, and ff_cold is the highest because ``lvds_ref``'s currents run about 13 to 16 % high there (rppd at bcs and −40 °C). It stays under the 450 mV limit. VOS lies within 1.250 to 1.256 V at every corner.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - tail source at half width
     - ``tests/faults/tail_source_half_width.patch`` halves the source mirror's output units in the sizing and keeps its reference
     - ``spec:vod``
   * - one sense resistor open
     - ``tests/faults/cmfb_resistor_open.patch`` leaves out the wire from the ``outp`` resistor end to ``outp`` in the generator
     - ``spec:vos`` and ``lvs``

Each fault build remakes ``lvds_tx`` alone with ``python3 -m blocks.lvds_tx.build --only lvds_tx``.
