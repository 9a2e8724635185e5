Resistor string
===============

``resistor_string`` in ``glaprim/primitives/resistor_string.py`` draws a chain of equal straight segments of a kit poly resistor, rppd by default or rhigh. The segments stand side by side and are joined at alternate ends on Metal1, so the chain runs up the first segment, down the second and so on. Node ``Tk`` lies after k segments, which makes ``T0`` and ``Tn`` the ends of a string of n segments and every joint a tap. A dummy segment stands at each side of the row. A closed p+ substrate ring surrounds the row and is the port ``B``.

Each segment is drawn by Magic's kit generator (``magic::gencell sg13g2::rppd`` or ``sg13g2::rhigh``) with ``bar 0``, no guard ring and no vias, and placed as a subcell. The segment pitch is the larger of the poly width plus the poly space (Gat.b) and the contact metal width plus the Metal1 space (M1.b). At that pitch the pSD, SalBlock and EXTBlock of neighbouring segments overlap, so each layer is one rectangle over the whole row. The ring stays 1 µm from the poly to keep the ring's pSD apart from the resistors' pSD.

The body terminal of every segment is the substrate under it, which the ring ties to ``B``. Both ends of each dummy are strapped on Metal1 to the ring, so the dummies are shorted devices on ``B``. They carry no current and are dropped by LVS on both sides.

Layers added to the GDS
-----------------------

Magic writes rppd without EXTBlock (111/0), and rhigh without EXTBlock and without nSD (7/0). The generator records the missing rectangles with ``Cell.add_gds_shape``, and ``glaprim.magic.write_gds`` calls ``glaprim.gds.add_shapes`` after Magic has written the file. That step adds each cell's recorded shapes to the GDS cell of the same name with ``klayout.db``, so the layers stay with the string when it is placed inside a block. A missing or unreadable GDS, or a recorded cell that the GDS does not contain, raises an error.

The EXTBlock rectangle encloses the poly of the whole row by Rppd.d (rppd) or Rhi.e (rhigh). Over rhigh, the nSD rectangle encloses the poly by Rhi.c, which is exactly the pSD that Magic writes over the row, as Rhi.b requires.

Netlist
-------

The template ``glaprim/templates/resistor_string.spice.j2`` gives one kit resistor for each segment, from ``T(k-1)`` to ``Tk`` with its body on ``B``, and one for each dummy with all three terminals on ``B``. Every instance has the drawn ``w`` and ``l`` of one segment.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``width``
     - width of one segment (µm)
     - at least ``rppd_minW`` or ``rhigh_minW`` (0.5 µm), on the 5 nm grid
   * - ``length``
     - length of one segment between its contacts (µm)
     - at least ``rppd_minL`` (0.5 µm) or ``rhigh_minL`` (0.96 µm), on the 5 nm grid
   * - ``count``
     - number of segments in series, dummies not counted
     - a whole number of at least 1
   * - ``resistor``
     - ``rppd`` or ``rhigh``
     - one of the two
   * - ``name``
     - cell name
     - optional, made from the parameters otherwise

The limits are read from the kit's tech JSON through ``kit.rule``. A bad parameter raises ``ParameterError`` naming it before Magic is called.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``T0``
     - Metal1
     - first end, at the bottom contact of the first segment
   * - ``T1`` to ``Tn-1``
     - Metal1
     - taps, each on the joint between two segments
   * - ``Tn``
     - Metal1
     - last end, at the free contact of the last segment
   * - ``B``
     - Metal1
     - substrate ring, resistor bodies and dummies

Resistance
----------

The kit model (r3_cmc) gives a segment the resistance R\ :sub:`sh` l / w\ :sub:`eff` plus an end resistance of r\ :sub:`z` / w at each contact. The width offset of the tech JSON (``rppdG2_lwd`` 0.006 µm, ``rhighG2_lwd`` −0.04 µm) is applied twice, once in the subcircuit and once in the model card, so w\ :sub:`eff` is w + 0.012 µm for rppd and w − 0.08 µm for rhigh.

.. list-table::
   :header-rows: 1

   * - cell
     - R\ :sub:`sh` (Ω/sq)
     - l / w\ :sub:`eff` (sq)
     - r\ :sub:`z` / w (Ω)
     - segment (Ω)
     - string, hand (kΩ)
     - string, simulated (kΩ)
   * - ``rstring_rppd_w1_l9p5_n4``
     - 260
     - 9.5 / 1.012
     - 35
     - 2510.7
     - 10.043
     - 10.043
   * - ``rstring_rhigh_w0p5_l20_n6``
     - 1360
     - 20 / 0.42
     - 160
     - 65082
     - 390.49
     - 390.49

The simulated figures are the extracted netlists at tt (27 °C), from the run named under Results. The pytest ``test_resistance_by_hand`` repeats the comparison on the schematic and requires agreement within 5 %.

Matching
--------

The kit's mismatch model draws three terms for every segment: a sheet resistance change of σ = s\ :sub:`rsh` / √(wl), and absolute changes of width and length of σ = s\ :sub:`w` / √l and s\ :sub:`l` / √w. For rppd s\ :sub:`rsh` is 1.5 %·µm, for rhigh 5 %·µm, and s\ :sub:`w` and s\ :sub:`l` are 0.01 µm\ :sup:`1.5` for both. The end resistance has no mismatch term. A segment's relative sigma σ\ :sub:`s` is the sum of these three variances, scaled by the share of the body in the segment's resistance. The tap after k of n segments then has a ratio error of

   σ = σ\ :sub:`s` √((n − k) / (n k))

.. list-table::
   :header-rows: 1

   * - cell
     - σ\ :sub:`s`
     - tap
     - σ, estimate
     - σ, simulated
     - mean ± 3 sigma
   * - ``rstring_rppd_w1_l9p5_n4``
     - 0.574 %
     - ``T2`` of 4
     - 0.287 %
     - 0.310 %
     - −0.906 to +0.954 %
   * - ``rstring_rhigh_w0p5_l20_n6``
     - 1.725 %
     - ``T3`` of 6
     - 0.704 %
     - 0.720 %
     - −2.397 to +1.921 %

The simulated sigma is 8 % (rppd) and 2 % (rhigh) above the estimate, inside the sampling error of 40 samples. Note that the kit draws every mismatch term about one standard deviation rather than zero (``gauss(1, 1, 1)``). All segments are shifted alike, so ratios are unaffected, but the mean resistance over the samples lies above the nominal figure, at 10.071 kΩ for rppd and 395.48 kΩ for rhigh.

Results
-------

Two strings are signed off in ``signoff/primitives.toml``. Each has a bench in ``benches/primitives/`` that holds the string across the corner's supply, from ``Tn`` to ``T0`` and the grounded ring, and prints the end-to-end resistance and the error of the middle tap against n/2 segments. The limits were set before the first run. The resistance limits are the hand figures at ff_cold and at the higher of tt and ss_hot, from the kit's corner sheet resistances (rppd 234 to 286 Ω/sq, rhigh 1020 to 1700 Ω/sq) and temperature coefficients, widened by 5 %. The tap limit of ±0.1 % holds at every corner. The mismatch limits keep the estimated 3 sigma at 0.75 times the limit or less.

The figures below are from ``signoff run signoff/primitives.toml`` on the extracted netlists, run by ``.ci/run`` on a clean clone at commit c206d49. DRC, LVS and extraction pass for both cells.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
   * - ``rstring_rppd_resistance``
     - 8.55 to 11.77 kΩ
     - 10.043
     - 11.213
     - 9.000
   * - ``rstring_rppd_tap``
     - ±0.1 %
     - −0.0003
     - −0.0002
     - −0.0003
   * - ``rstring_rppd_mismatch``
     - ±1.2 %
     - −0.906 to +0.954
     -
     -
   * - ``rstring_rhigh_resistance``
     - 324.3 to 410.0 kΩ
     - 390.49
     - 387.56
     - 341.32
   * - ``rstring_rhigh_tap``
     - ±0.1 %
     - −0.0003
     - −0.0002
     - −0.0003
   * - ``rstring_rhigh_mismatch``
     - ±3.0 %
     - −2.397 to +1.921
     -
     -

Every row is met. rhigh falls by about 20 % from 27 °C to 125 °C, so its ss_hot figure lies below tt even with the high sheet resistance, and ff_cold is its low extreme.
