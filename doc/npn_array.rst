npn13G2 array
=============

``npn_array`` in ``glaprim/primitives/npn_array.py`` draws the 1 : 8 npn13G2 pair of the ``ptat_bias`` core as a 3 × 3 common-centroid array. Q1 is the centre unit and Q2 is the eight units around it, so the centroid of Q2 coincides with Q1 and a linear gradient across the array moves both alike. All nine units have the same shape and orientation. The array sits in a closed p+ substrate ring of thin-oxide tap diffusion, which is the ``SUB`` port.

Magic's npn13G2 generator gives GDS that the kit's DRC deck refuses, so the units are the kit's own KLayout PCell (``npn13G2`` of the ``SG13_dev`` library). ``glaprim/gds_cell.py`` draws the PCell once through ``klayout -zz`` and keeps it as a GDS file under ``build/cache/devices``. Such a ``GdsCell`` has a bounding box, terminals taken from the PCell's pin shapes and their labels, and Tcl that reads the file with ``gds readonly true`` before the parent is drawn, so Magic writes the unit's layers back unchanged. A parent places it by its origin through ``Cell.place``, as it places any other cell.

The units abut on their pSD. Every base is on one net, joined by Metal1 rows and a spine on the left. The collectors of Q1 and Q2 are apart. The Q2 collectors are joined by Metal1 rows and a spine on the right, with a Metal2 jumper from the left middle unit over the base row above it, and the Q1 collector leaves over the top row on Metal2. The Q2 emitters are joined by a Metal3 loop through the eight outer units, and the Q1 emitter rises to Metal4 and leaves to the right.

A common base with separate collectors serves the usual self-biased core, in which the PMOS mirror feeds both collectors, Q1 is diode-connected and R1 sits in the emitter of Q2. Tying both collectors to the base gives two diode-connected devices, which is how the testbench uses the array. The template ``glaprim/templates/npn_array.spice.j2`` has one kit ``npn13G2`` for Q1 and eight for Q2, each with the unit's emitter count.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``nx``
     - emitters of each unit
     - a whole number from 1 to 10
   * - ``le``
     - emitter length (µm)
     - 0.9
   * - ``we``
     - emitter width (µm)
     - 0.07
   * - ``device``
     - device name
     - ``npn13G2``
   * - ``ratio``
     - number of Q2 units per Q1 unit
     - 8
   * - ``name``
     - cell name
     - optional, ``npn_array_1_8_nxN`` otherwise

The limits of ``nx``, ``le`` and ``we`` are read from the kit's tech JSON. Note that the JSON names the 0.9 µm side ``WE`` and the 0.07 µm side ``LE``, the other way round from the PCell parameters. The kit's DRC and LVS decks accept only the 0.07 µm × 0.9 µm emitter. A bad parameter raises ``ParameterError`` naming it before any Tcl is written.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``C1``
     - Metal2
     - collector of Q1
   * - ``C2``
     - Metal1
     - collectors of Q2
   * - ``B``
     - Metal1
     - common base
   * - ``E1``
     - Metal4
     - emitter of Q1
   * - ``E2``
     - Metal3
     - emitters of Q2
   * - ``SUB``
     - Metal1
     - substrate ring

Ring closure
------------

``python3 -m glaprim.checks.rings GDS...`` reads each GDS with ``klayout.db`` and finds every primitive instance by its cell name (``row_``, ``ring_``, ``mirror_``, ``npn_array_``) that holds devices. Devices are MOS gates (GatPoly over Activ) and placed npn13G2 units. A tap ring is a merged Activ polygon that carries contacts, so the npn13G2 unit's own uncontacted Activ ring does not count. The check prints one line per instance, which says whether one closed ring holds all its devices (``closed``), a tap surrounds them with a gap (``open``) or nothing surrounds them (``missing``). It exits non-zero if any ring is open or missing, or if a file cannot be read or holds no device. ``make`` runs it on every built GDS.

The planted fault ``tests/faults/npn_ring_deleted.patch`` leaves the ring out of the generator. Sign-off rebuilds the two arrays with it and the check prints ``npn_array_1_8_nx1: ring missing, 0 of 9 devices in a closed ring``.

Results
-------

Two arrays are signed off in ``signoff/primitives.toml``: ``npn_array_1_8_nx1`` (23.8 µm × 23.6 µm) and ``npn_array_1_8_nx2`` (29.4 µm × 23.6 µm). Both are clean in DRC, LVS and extraction. The testbench ``benches/primitives/npn_array.sp`` ties every base and collector to ``vdd`` and draws 0.28 µA from each of ``E1`` and ``E2``, which is about the core current of ``ptat_bias`` at 27 °C. ΔVBE is V(E2) − V(E1). Each temperature has its own row, with limits set before the first run from 2 % under to 5 % over kT/q ln 8.

The figures below are from ``signoff run signoff/primitives.toml`` on the extracted netlists, run by ``.ci/run`` on a clean clone at commit c206d49. Every row was met.

.. list-table::
   :header-rows: 1

   * - cell
     - temperature
     - kT/q ln 8
     - limits
     - tt
     - ss_hot corner
     - ff_cold corner
   * - ``npn_array_1_8_nx1``
     - −40 °C
     - 41.78 mV
     - 40.94 to 43.87 mV
     - 42.280 mV
     - 42.284 mV
     - 42.276 mV
   * - ``npn_array_1_8_nx1``
     - 27 °C
     - 53.78 mV
     - 52.71 to 56.47 mV
     - 55.045 mV
     - 55.050 mV
     - 55.041 mV
   * - ``npn_array_1_8_nx1``
     - 125 °C
     - 71.35 mV
     - 69.92 to 74.91 mV
     - 74.216 mV
     - 74.223 mV
     - 74.211 mV
   * - ``npn_array_1_8_nx2``
     - −40 °C
     - 41.78 mV
     - 40.94 to 43.87 mV
     - 42.276 mV
     - 42.280 mV
     - 42.274 mV
   * - ``npn_array_1_8_nx2``
     - 27 °C
     - 53.78 mV
     - 52.71 to 56.47 mV
     - 55.042 mV
     - 55.047 mV
     - 55.038 mV
   * - ``npn_array_1_8_nx2``
     - 125 °C
     - 71.35 mV
     - 69.92 to 74.91 mV
     - 74.214 mV
     - 74.220 mV
     - 74.209 mV

Each row runs at all three corners with the temperature set by the row, so only the HBT model corner differs between the columns. It moves ΔVBE by less than 0.02 mV.

At tt and 27 °C ΔVBE is 55.04 mV, which is 2.34 % over kT/q ln 8 (53.78 mV) and misses the 2 % agreement that was asked for. Two terms of the kit's VBIC model account for it. The forward emission coefficient ``nf`` = 1.018 scales the whole figure, and the reverse Early voltage ``ver`` = 5.3 V lowers the collector current of Q1, whose VBE (631.6 mV) is the higher one, by a factor of 1 − VBE/VER. Equal currents then need

   ΔVBE = nf · kT/q · (ln 8 + ΔVBE / (VER − VBE)) = 55.06 mV,

within 0.04 % of the simulated 55.04 mV. ``tests/test_npn_array.py`` runs the testbench on the schematic at tt and holds ΔVBE to this hand figure within 2 %. The gap to plain kT/q ln 8 is listed in ``signoff/pending`` as test:npn_dvbe_kt_ln8. The excess over kT/q ln 8 grows to 4.0 % at 125 °C, and no hand figure has been worked out there.
