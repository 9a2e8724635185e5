Reference chain
===============

``lvds_ref`` turns ``vbg`` from ``ptat_bias`` into the reference currents of the output stage and into ``vcm_ref`` for the common-mode amplifier. A two-stage opamp holds the source of an NMOS follower at ``vbg``, so the current Iset = ``vbg`` / Rset flows through Rset and, above the follower, through the diode of a PMOS mirror. The PMOS mirror copies Iset into Rref, which gives ``vcm_ref`` = ``vbg`` × Rref / Rset, into the fixed sink reference ``ref_fixed``, and into the diode of an NMOS mirror. The NMOS mirror sinks the tail source reference from ``ref_source`` and the amplifier's bias from ``ref_cmfb``. Rset and Rref are one rppd string whose tap between them is on ground, so ``vcm_ref`` depends on ``vbg`` and a count of equal segments only.

The cell is drawn by ``blocks/lvds_tx/reference.py`` from the library's primitives, and its template is ``blocks/lvds_tx/lvds_ref.spice.j2``. Both read the ``reference`` entry of the sizing in ``blocks/lvds_tx/sizing.py``, which takes ``vbg`` from ``blocks/ptat_bias/sizing.py``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``vbg``
     - Metal4
     - input from ``ptat_bias``, to the gate of the opamp's input pair
   * - ``vcm_ref``
     - Metal4
     - output, high impedance, for the gate of the common-mode amplifier
   * - ``ref_source``
     - Metal4
     - sinks the reference of the stage's PMOS tail source mirror
   * - ``ref_fixed``
     - Metal4
     - sources the reference of the stage's fixed NMOS sink mirror
   * - ``ref_cmfb``
     - Metal4
     - sinks ``CMFB_BIAS`` (25 µA) from the amplifier's ``ibias`` diode
   * - ``vdd``, ``vss``
     - Metal4
     - 3.3 V supply and ground

Opamp
-----

``vbg`` is near 1.02 V, so the input pair is PMOS. An NMOS pair at that input leaves about 0.3 V for its tail at ff_cold. The follower gate sits at ``vbg`` plus the follower's Vgs with body effect, about 2.1 V. A single PMOS-input stage cannot drive that node, because its output must stay below about ``vbg`` + \|Vth\| (1.7 V) to keep the input pair saturated, and a PMOS pass device in place of the follower would need its gate at ``vdd`` − Vsg, 2.2 to 2.6 V, with the same problem. The opamp therefore has a second stage, an NMOS common-source stage with a PMOS current-source load that swings to within a saturation voltage of ``vdd``. It is Miller-compensated from the second stage output to the first stage output on cap_cmim. The opamp is biased by a PMOS diode on an rhigh string (about 390 kΩ, 6 µA at tt), so it needs no start-up, and the loop has no zero-current state.

The input pair runs at a low gm (L = 4 µm) so that the compensation capacitor stays small, and the second stage runs at the current density of the first stage's load to avoid a systematic offset. The loop is closed through the follower and Rset with the follower's source on the inverting input.

Sizing
------

The ΔVBE core of ``ptat_bias`` is sized in ``blocks/ptat_bias/sizing.py`` from kit simulations at tt. Each branch of the core is fed the same current, which is updated to ΔVBE / R1 until it settles, so an ideal mirror stands for the core's own. R1, R2 and R3 are equal rhigh segments of 0.5 µm × 7.49 µm, so their ratios are counts of segments.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - ΔVBE of the 1 : 8 pair at 0.28 µA, 27 °C
     - 55.05 mV
   * - R1
     - 196.6 kΩ, 8 segments
   * - R2 / R1 for zero slope of ``vbg`` at 27 °C
     - 7.120, drawn as 57 segments (7.125)
   * - R3
     - 80 segments, ``vptat`` 0.423 to 0.743 V from −40 to 125 °C
   * - ``vbg`` at tt, sf and fs
     - 1.02382 V (IPTAT 0.280 µA)
   * - ``vbg`` at ss_hot
     - 1.02759 V (IPTAT 0.381 µA)
   * - ``vbg`` at ff_cold
     - 1.02486 V (IPTAT 0.245 µA)
   * - ``vbg`` from −40 to 125 °C at tt
     - 1.02380 to 1.02466 V

The flat point lies about 20 mV below the 1.04 to 1.07 V of the architecture, because the core runs at 0.28 µA and not 0.35 µA. The reference chain reads ``vbg`` from this sizing and never from a typed constant.

The hand sizing of the chain is in ``size_reference`` of ``blocks/lvds_tx/sizing.py``. Iset equals ``CMFB_BIAS``, so ``ref_cmfb`` is a 1 : 1 copy. The mirror ratios are the whole unit counts nearest to the stage's reference currents.

.. list-table::
   :header-rows: 1

   * - quantity
     - hand sizing
     - tt, extracted
   * - Rset
     - ``vbg`` / 25 µA = 40.95 kΩ, 9 rppd segments of 1 µm × 17.44 µm
     -
   * - Rref / Rset
     - 1.25 V / ``vbg`` = 1.2209, drawn 11 / 9 = 1.2222
     -
   * - ``vcm_ref``
     - 1.2513 V
     - 1.2489 V
   * - ``ref_cmfb``
     - 25.0 µA
     - 25.06 µA
   * - ``ref_source``
     - 3 : 1 of the NMOS mirror, 75.0 µA (+2.86 % on 72.92 µA)
     - 75.27 µA (+3.23 %)
   * - ``ref_fixed``
     - 15 : 2 of the PMOS mirror, 187.5 µA (+0.84 % on 185.94 µA)
     - 187.43 µA (+0.80 %)
   * - opamp offset
     - Pelgrom estimate 5.92 mV, mostly the load mirror at L = 2 µm
     - 2.90 mV at L = 4 µm (40 samples)

The devices are listed below (finger width W, length L).

.. list-table::
   :header-rows: 1

   * - part
     - primitive
     - size
   * - bias string
     - ``resistor_string``, rhigh
     - 6 segments of 0.5 µm × 20 µm
   * - bias mirror
     - ``mirror``, ``sg13_hv_pmos``
     - W 2 µm, L 2 µm, 1 : 1 (tail) : 2 (second stage)
   * - input pair
     - ``diffpair``, ``sg13_hv_pmos``
     - W 2 µm, L 4 µm, 2 units (ABBA)
   * - first stage load
     - ``mirror``, ``sg13_hv_nmos``
     - W 2 µm, L 4 µm, 1 : 1
   * - second stage
     - ``mos_row``, ``sg13_hv_nmos``
     - W 2 µm, L 4 µm, 8 fingers
   * - follower
     - ``mos_row``, ``sg13_hv_nmos``
     - W 2 µm, L 1 µm, 6 fingers
   * - compensation
     - ``cap_array``, cap_cmim
     - one 12 µm × 12 µm unit in a ring of eight dummies
   * - PMOS mirror
     - two ``mirror`` rows, ``sg13_hv_pmos``
     - W 2.5 µm, L 2 µm, one reference unit in each row
   * - NMOS mirror
     - ``mirror``, ``sg13_hv_nmos``
     - W 2 µm, L 4 µm, 1 : 3 (``ref_source``) : 1 (``ref_cmfb``)
   * - Rset and Rref
     - ``resistor_string``, rppd
     - 20 segments of 1 µm × 17.44 µm, tap 9 on ground

Stability
---------

The open-loop gain is taken by ``python3 -m blocks.lvds_tx.ref_loop`` on the rendered schematic, with the loop cut at the follower's gate by a 1 GH inductor and driven there through a 1 GF capacitor. The bench's stand-in loads are attached. The phase margin must be at least 45° at every corner. The figures are from the schematic at commit b86036d.

.. list-table::
   :header-rows: 1

   * - corner
     - unity gain (MHz)
     - phase margin
   * - tt
     - 9.10
     - 57.9°
   * - ss_hot
     - 5.99
     - 62.0°
   * - ff_cold
     - 14.0
     - 52.8°
   * - sf
     - 9.24
     - 57.5°
   * - fs
     - 8.96
     - 58.3°

With 10 µm units and the load at L = 2 µm the least margin was 59.8°. Lengthening the load and the second stage to L = 4 µm for the offset took it to 42.6° at ff_cold, and the 12 µm units restore it.

Layout
------

The PMOS rows (the two PMOS mirror rows, the bias mirror and the input pair) stand above a channel of Metal4 tracks, one for each net, and the NMOS rows, the two resistor strings and the capacitor array stand below it. Each port is joined to its track by a Metal3 strap with stacked vias at both ends, and straps that overlap in height keep 1 µm apart. The pins are labelled on their tracks. Every MOS primitive sits in its own ring, and the input pair's n-well ring is on its source node ``tail``. The cell measures 239.6 µm × 83.1 µm (19,920 µm²), most of it taken by the rows of the PMOS mirror and the capacitor array.

Testbench
---------

The ``ref`` bench (``blocks/lvds_tx/benches/ref.sp``) feeds ``vbg`` from an ideal source at the sizing's value for the corner, which ``blocks/lvds_tx/build.py`` writes into ``build/sizing/lvds_ref.param`` as a choice by ``vdd``. ``ref_source`` and ``ref_fixed`` drive diode-connected replicas of the stage's reference units, and ``ref_cmfb`` drives a PMOS diode that stands in for the amplifier's bias. The bench prints the three currents, ``vcm_ref``, the errors of ``ref_source`` and ``ref_fixed`` against the stage's ``source.reference_ua`` and ``sink_fixed.reference_ua``, and the offset (the follower's source ``fb`` minus ``vbg``).

Results
-------

The figures are from ``signoff run signoff/lvds_tx.toml``, run by ``.ci/run`` on a clean clone at commit b86036d, on the netlist extracted with wire resistance and capacitance. The cell is clean in DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - corner
     - ``vcm_ref`` (V)
     - ``ref_source`` (µA)
     - error
     - ``ref_fixed`` (µA)
     - error
     - ``ref_cmfb`` (µA)
   * - tt
     - 1.2489
     - 75.27
     - +3.23 %
     - 187.43
     - +0.80 %
     - 25.06
   * - ss_hot
     - 1.2534
     - 67.27
     - −7.75 %
     - 167.99
     - −9.65 %
     - 22.39
   * - ff_cold
     - 1.2501
     - 84.62
     - +16.05 %
     - 209.99
     - +12.93 %
     - 28.17
   * - sf
     - 1.2490
     - 75.26
     - +3.22 %
     - 187.45
     - +0.81 %
     - 25.06
   * - fs
     - 1.2487
     - 75.29
     - +3.25 %
     - 187.42
     - +0.80 %
     - 25.07

The rows are ``ref_vcm`` (1.20 to 1.30 V), ``ref_source`` and ``ref_fixed`` (within ±10 % of the stage's reference currents) at every corner, and ``ref_offset`` (within ±20.7 mV at 3 sigma over 40 fixed-seed samples at tt). ``ref_vcm`` and ``ref_offset`` are met. The offset has a mean of −0.53 mV and a sigma of 2.90 mV, so the 3-sigma span is −9.22 to +8.15 mV. The chain draws about 97 µA from ``vdd`` beside the ``ref_fixed`` current at tt.

``ref_source`` and ``ref_fixed`` miss at ff_cold and stand in ``signoff/pending``. Iset follows rppd. Its bcs corner (−10 %) and −40 °C (−1 %) raise Iset by 12.3 % at ff_cold, and its wcs corner with 125 °C lowers it by 10.6 % at ss_hot. The two extremes are 1.256 : 1 apart, more than the 1.10 / 0.90 = 1.222 that a ±10 % window holds, so no mirror ratio meets the rows at both corners. ``vbg`` moves by less than 0.4 % and ``vcm_ref`` by less than 0.4 %, because it depends on a resistor ratio.

Verification
------------

``tests/test_reference.py`` checks the ``vbg`` sizing's slope fit and range, the resistor counts and mirror ratios, the choice of ``vbg`` by ``vdd``, and the phase-margin reader against a two-pole loop of known margin. It builds the cell and checks its pins, that every gate lies in a closed ring and that no subcircuit of the project carries ``m=``. At tt it compares the simulated ``ref_cmfb`` current with ``vbg`` / Rset by hand (within 2 %) and ``vcm_ref`` with the hand figure (within 1 %).

Not covered yet: the cell has no ``en`` input, it is not placed in ``lvds_tx``, and the stand-ins of the bench are not the stage's and the amplifier's own cells.
