Transmitter
===========

``lvds_tx`` is the 1 Gbit/s LVDS transmitter laid out as one cell from five signed-off cells: the level shifter ``lvds_shifter``, the pre-driver ``lvds_predriver``, the H-bridge ``lvds_stage``, the reference chain ``lvds_ref`` and the common-mode amplifier ``lvds_cmamp``. ``din`` arrives at ``vddl`` levels, the level shifter turns it into the 3.3 V signal ``shifted``, and the pre-driver's four outputs switch the bridge. ``din`` high puts ``outp`` above ``outn``. ``lvds_ref`` turns ``vbg`` into the references of the tail source (``ref_source``) and of the fixed sink part (``ref_fixed``), into the 25 µA bias of the amplifier (``ref_cmfb``) and into ``vcm_ref``. The amplifier senses ``outp`` and ``outn`` through its two 10 kΩ rppd resistors and drives the reference of the controlled sink part (``ref_control``), which closes the common-mode loop.

The generator is ``blocks/lvds_tx/transmitter.py`` and the template ``blocks/lvds_tx/lvds_tx.spice.j2``. The ``en`` pin and ``ptat_bias`` are not placed yet, so ``vbg`` is a pin fed by the testbenches at the ``ptat_bias`` sizing's value for the corner.

Floorplan
---------

The cell is 339.3 µm × 172.0 µm. ``lvds_ref`` spans the top. Under it, a band of 10 µm holds the Metal4 tracks that carry its outputs across. The row below has ``lvds_cmamp`` at the left edge, a supply channel of 14 µm, ``lvds_stage`` with its top aligned to the amplifier's, and ``lvds_predriver`` right of the stage with its gate straps beside the stage's gate bars. ``lvds_shifter`` sits 4 µm under the pre-driver, left sides aligned so that it stays clear of the stage, and its output rises on Metal5 through the gap to the pre-driver's input track. Its ``din`` and ``vddl`` tracks run on Metal4 to the right edge, its ground joins the stage's ground bus and its supply the pre-driver's well ring on Metal5. The area exceeds the 200 µm × 150 µm target, because ``lvds_ref`` alone is 239.6 µm wide and the level shifter, 170.5 µm wide, reaches 99.7 µm past it.

The top-level wiring runs horizontally on Metal4 and vertically on Metal5, which none of the placed cells uses outside the capacitor arrays. The ``vdd`` and ``vss`` trunks are 3 µm of TopMetal1 in the channel, and each cell's supply bus is extended on its own layer into the channel and stacked up to the trunk. The outputs leave the bridge's Metal3 straps on 2 µm of Metal5 down to the bottom edge, and the sense wires reach them from the amplifier's resistor ends on Metal4 under the stage. ``glaprim/wiring.py`` keeps every wire and via stack at the kit's spacing from the placed cells and from other nets, and refuses a layout that does not.

Pins
----

The subcircuit's pins are, in order, ``din vbg outp outn vdd vddl vss``.

.. list-table::
   :header-rows: 1

   * - pin
     - layer, edge
     - function
   * - ``din``
     - Metal4, right
     - data input at ``vddl`` CMOS levels, high drives ``outp`` above ``outn``. It drives the level shifter's 3 µm / 6 µm thin-oxide front inverter alone, 4.5 fF at either rail at tt. The ``eye`` figures are taken with an ideal source of 50 ps edges, and the ``eye_driven`` figures with sg13g2_buf_2 or sg13g2_buf_4 on its own ``vddl`` source and 10 fF of wire (``doc/eye.rst``).
   * - ``vbg``
     - Metal5, top
     - bandgap voltage from the testbench until ``ptat_bias`` is placed
   * - ``outp``, ``outn``
     - Metal5, bottom, 2 µm
     - LVDS outputs to the pads
   * - ``vdd``
     - TopMetal1, bottom, 3 µm
     - 3.3 V supply
   * - ``vddl``
     - Metal4, right
     - 1.2 V core supply of the level shifter's input stage
   * - ``vss``
     - TopMetal1, bottom, 3 µm
     - ground and substrate

DC levels
---------

The ``dc`` testbench (``blocks/lvds_tx/benches/dc.sp``) loads the outputs with 100 Ω, feeds ``vddl`` from the corner's parameter and drives ``din`` from 0 V to ``vddl`` at 0.1 µs and back at 2.2 µs, so each state is held 2.1 µs. VOS is read at the end of each state and counts only when it moved by less than 2 mV/µs over the last 200 ns, which the project row ``vos_settled`` holds. The testbench has no line, so the step grows to 100 ns between the ``din`` edges, where the PWL breakpoints cut it. It integrates with Gear, because the trapezoidal rule at a 20 ns step left VOD off by up to 8 mV against a run at 2 ns, and it solves with KLU. Gear at 100 ns gives the figures of a Gear run at 2 ns within 0.01 mV (``doc/flow.rst``). Every net starts at the schematic's operating point with ``din`` low (``build/sizing/lvds_tx_start_low.inc``), because Newton's method from 0 V does not find this cell's operating point and ngspice's stepping aids failed in 17 of the 205 decks of one extraction (``doc/operating_point.rst``). The 205 runs of ``signoff sim signoff/lvds_tx.toml dc -j 8`` took 162 min of CPU with the old start, most of it in the failing decks, and 55 min with the new one.

The figures below come from the ``signoff run signoff/lvds_tx.toml`` of the clean-clone CI run at commit 4467a88, on the extracted netlist with R and C, with ``din`` through the level shifter. All 205 operating points were found, and ΔVOD lies within −0.12 to +0.13 mV and ΔVOS within −2.60 to +1.51 mV, mean and three sigma at the worst corner. The design of commit eb342a8 gave the same corner figures with its old start, where 27 of the 200 mismatch runs had no operating point.

.. list-table::
   :header-rows: 1

   * - corner
     - VOD, din high, low (mV)
     - VOS, din high, low (V)
   * - tt
     - 363.1, 363.1
     - 1.2502, 1.2507
   * - ss_hot
     - 318.4, 318.4
     - 1.2552, 1.2555
   * - ff_cold
     - 415.4, 415.4
     - 1.2513, 1.2518
   * - sf
     - 364.7, 364.7
     - 1.2505, 1.2510
   * - fs
     - 361.6, 361.6
     - 1.2500, 1.2504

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
     - ``lvs`` and ``spec:vos`` (two entries)

Each fault build remakes ``lvds_tx`` alone with ``python3 -m blocks.lvds_tx.build --only lvds_tx``.
