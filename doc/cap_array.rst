Capacitor array
===============

``cap_array`` in ``glaprim/primitives/cap_array.py`` draws an array of ``cap_cmim`` units from Magic's generator on a square grid. The units of each group are placed point-symmetric about the centre of the core, so every group has its centroid at the same point. A ring of dummy units surrounds the core. Every bottom plate (Metal5) is on the shared net ``B``, and the top plate (TopMetal1) of each group is joined on its own net ``T1``, ``T2``, and so on.

The core is filled row by row. The first half of its positions is shared out among the groups by pairs of units, with each group's pairs spread evenly, and each pair's second unit is placed at the mirror position through the centre. A group with an odd unit count takes the centre unit, so at most one group can be odd. The dummies' top plates are tied to the bottom plate, because a floating top plate would be left at no defined potential. Each dummy has a TopMetal1 tab that leaves its plate downwards to a TopVia1 on the Metal5 strap below it, so the dummies are shorted capacitors in both the layout and the netlist, and LVS matches them as such.

The bottom plates are joined by a Metal5 strap down the centre of each column into a Metal5 bar under the array, which is the port ``B``. Over each core column, every group present in that column has a TopMetal2 bus. The first bus lies over the edge of the units' TopMetal1 plates and the others follow it into the gap beside the column. Each unit has a TopVia2 on its own group's bus, and a TopMetal1 stub reaches out from the plate to buses that lie beside it. The buses run up to one TopMetal1 joiner per group above the array, where the group's port is labelled on a tab beside the vias. The columns of the right half are routed to the right as mirror images of the left half, and where the pattern maps groups onto each other in that mirror (both sign-off cells), those groups have the same wiring to the bottom plate. The joiners are kept Magic's extraction halo (8 µm) above the dummies' plates. Closer joiners would each see a different part of the bottom plate, which gave a systematic ratio error of up to 1.4 % in the first runs.

The template ``glaprim/templates/cap_array.spice.j2`` has one ``cap_cmim`` instance per unit, top plate first, with the dummies as ``D1``, ``D2``, and so on between ``B`` and ``B``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``groups``
     - units of each group, in port order
     - at least one group, whole numbers of at least 1, at most one odd count
   * - ``w``, ``l``
     - MIM width and length of a unit (µm), ``l`` equal to ``w`` unless given
     - at least the larger of the kit's MIM.a width (1.14 µm) and the generator's own minimum side (2 µm), and the kit's MIM.f area
   * - ``pitch``
     - unit pitch in both directions (µm)
     - at least ``minimum_pitch(groups, w, l, columns)``, the least pitch for the bus count of the fullest column; the least pitch when omitted
   * - ``columns``
     - columns of the core
     - must divide the total unit count; by default the smallest divisor at or above its square root
   * - ``name``
     - cell name
     - optional, made from the parameters otherwise

The generator's minimum side is read from its defaults in ``ihp-sg13g2-cap.tcl``, because the generator widens a smaller unit without an error and the layout would then differ from the netlist. The least pitch is taken from the kit's TopMetal1, TopMetal2, TopVia2, MIM and Metal5 spacing rules applied to the unit as generated and to its buses and dummy tab. A bad parameter raises ``ParameterError`` naming it before any Tcl is written.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``T1``, ``T2``, ...
     - TopMetal1
     - top plates of the groups, in the order of ``groups``
   * - ``B``
     - Metal5
     - shared bottom plate and the dummies

The bottom plate lies nearer the substrate, so it should go to the quieter or low-impedance node of the circuit.

Matching
--------

The kit's mismatch model scales each unit's capacitance by a factor drawn with a sigma of 1 % / √(wl/µm²). By Pelgrom's law a ratio of groups of n\ :sub:`1` and n\ :sub:`2` units has a relative sigma of that value times √(1/n\ :sub:`1` + 1/n\ :sub:`2`). This is 0.177 % for 4 against 4 units of 4 × 4 µm and 0.167 % for 2 against 2 units of 6 × 6 µm. The ratio rows have a limit of ±1 % at three sigma, set before their first run. Three sigma of the estimate is about half of that limit, and the rest covers the sampling error of 40 samples (about 11 % of sigma) and a systematic difference between the groups' wiring.

Hand figure
-----------

A unit's capacitance at tt is 1.5 fF/µm² × wl + 0.04 fF/µm × 2(w + l), from ``cap_carea`` in ``cornerCAP.lib`` and ``CJSW`` of ``cmim_core`` in ``capacitors_mod.lib``. A group of four 4 × 4 µm units is 4 × (24 + 0.64) = 98.56 fF. The schematic netlist gives 98.56 fF for both groups of ``cap_cmim_w4_l4_g4_4`` at tt, and ``tests/test_cap_array.py`` checks it against the hand figure within 5 %. The extracted netlist gives 103.00 fF, which is 4.5 % more. Most of the difference is the fringe of the TopMetal1 plates to the Metal5 around each MIM, which the kit leaves to extraction.

Results
-------

Two cells are signed off in ``signoff/primitives.toml``, each with a bench that drives one group at a time with an AC source on its top plate and holds the other top plates at AC ground. The bottom plate is held at ground through a 0 V source, whose current gives the group's capacitance to the bottom plate alone, without the top-plate wiring to the substrate. The capacitance rows allow the kit's ±10 % of area capacitance over the corners, 1 % below and 3 % above the hand figure.

.. list-table::
   :header-rows: 1

   * - cell
     - groups, unit
     - pitch
     - area
   * - ``cap_cmim_w4_l4_g4_4``
     - 4, 4 units of 4 × 4 µm on 2 × 4, in a ring of 16 dummies
     - 8 µm
     - 2052.5 µm²
   * - ``cap_cmim_w6_l6_g2_4_2``
     - 2, 4, 2 units of 6 × 6 µm on 2 × 4, in a ring of 16 dummies
     - 10 µm
     - 3257.5 µm²

The figures below are from ``signoff run signoff/primitives.toml`` on the extracted netlists, run by ``.ci/run`` on a clean clone at commit c206d49. DRC, LVS and extraction were clean for both cells.

.. list-table::
   :header-rows: 1

   * - row
     - limit (fF)
     - tt
     - ss_hot
     - ff_cold
     - status
   * - ``cap_w4_c1`` (``T1``)
     - 87.7 to 111.4
     - 103.00
     - 112.64
     - 93.38
     - missed at ss_hot
   * - ``cap_w4_c2`` (``T2``)
     - 87.7 to 111.4
     - 103.00
     - 112.64
     - 93.38
     - missed at ss_hot
   * - ``cap_w6_c1`` (``T1``)
     - 97.8 to 124.2
     - 112.57
     - 123.41
     - 101.75
     - met
   * - ``cap_w6_c2`` (``T2``)
     - 195.7 to 248.4
     - 224.96
     - 246.65
     - 203.32
     - met
   * - ``cap_w6_c3`` (``T3``)
     - 97.8 to 124.2
     - 112.57
     - 123.41
     - 101.75
     - met

.. list-table::
   :header-rows: 1

   * - row
     - ratio
     - sigma, estimate
     - sigma, simulated
     - mean
     - mean ± 3 sigma
     - status
   * - ``cap_w4_mismatch``
     - ``T1`` / ``T2``
     - 0.177 %
     - 0.153 %
     - −0.004 %
     - −0.46 to +0.46 %
     - met
   * - ``cap_w6_mismatch``
     - ``T1`` / ``T3``
     - 0.167 %
     - 0.179 %
     - +0.010 %
     - −0.53 to +0.55 %
     - met

The mismatch rows use 40 fixed-seed samples at tt. The nominal ratio error is zero at every corner for both cells. The two capacitance rows of the 4 µm cell miss at ss_hot by 1.1 %, because the plate fringe of small units is about 4.5 % of their capacitance, more than the 3 % that the limit allows for wiring. The misses stand in ``signoff/pending`` with that reason. At 6 µm the fringe is 2.4 %, and every row is met.
