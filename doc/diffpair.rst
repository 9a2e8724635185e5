Differential pair
=================

``diffpair`` in ``glaprim/primitives/diffpair.py`` draws a differential pair of two equal MOS devices, A and B, as one common-centroid row inside a tap ring. A unit is one drain strip with the two gate fingers beside it, as in the current mirror, and each device has the same number of units. The units are placed in the order ABBA, repeated along the row, so the gate centroids of A and B coincide, and a dummy finger on the source is placed at each end. Source strips run down to a shared Metal1 source bar, and each drain has its own Metal2 bar across the row. The two gates are brought out on Metal2 bars above the row. The lower bar is A, and the gate fingers of B reach the upper bar on Metal1 columns that pass under it. The ring is p+ around NMOS and n+ in an n-well around PMOS, and it is the body terminal.

The template ``glaprim/templates/diffpair.spice.j2`` gives one kit device for each side, with the gate width and finger count of all its units, and the two dummies.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``device``
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``sg13_lv_nmos`` or ``sg13_lv_pmos``
     - one of the four
   * - ``w``
     - width of one finger (µm)
     - at least 1.08 µm, which holds the two drain bars
   * - ``l``
     - gate length (µm)
     - at least the kit's minimum for the device
   * - ``units``
     - units of each device
     - an even whole number of at least 2
   * - ``pattern``
     - order of the units along the row, one letter (A or B) a unit
     - optional, ABBA repeated otherwise, and it must hold ``units`` of each letter on one centroid
   * - ``name``
     - cell name
     - optional, made from the parameters otherwise

Each device has 2 ``units`` fingers. An odd number of units cannot put both centroids on one point in a row, and neither can a two-row arrangement with the same number of units in each row, so odd counts are refused. A bad parameter raises ``ParameterError`` naming it before any Tcl is written.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``DA``, ``DB``
     - Metal2
     - drains of A and B
   * - ``GA``, ``GB``
     - Metal2
     - gates of A and B
   * - ``S``
     - Metal1
     - common source
   * - ``B``
     - Metal1
     - body, the tap ring

Offset estimate
---------------

``matching.pair_estimate`` estimates the one-sigma input offset by Pelgrom's law with the kit's mismatch parameters, finger by finger as for the current mirror (its page, section Matching). A finger of w by l at a gm/Id of g has a relative current variance v, each device averages its n fingers, and the difference of the two devices is referred to the input through gm/Id:

   σ(V\ :sub:`OS`) = √(2 v / n) / g

The gm/Id is simulated with the kit at tt, on a diode-connected device of the same size at half the tail current. The threshold term makes up 99 % of v for both cells below, so the estimate is close to A\ :sub:`VT` √(2 / (n w l)) and depends little on g.

The mismatch rows judge the mean ± 3 sigma of 40 fixed-seed samples. Their limits were set from the estimate before the first mismatch run, with ``matching.three_sigma_bound``. It widens 3 sigma by the standard error of a 40-sample sigma (11 %) and adds the standard error of the mean (16 % of sigma), which gives 3.50 sigma.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers a side
     - gm/Id at 10 µA (1/V)
     - sigma, estimate
     - limit
   * - ``diffpair_hv_nmos_w2_l1_u2``
     - 4 of 2 µm × 1 µm
     - 11.32
     - 3.51 mV
     - ±12.3 mV
   * - ``diffpair_hv_pmos_w2_l0p8_u4``
     - 8 of 2 µm × 0.8 µm
     - 9.75
     - 1.80 mV
     - ±6.3 mV

Results
-------

Two pairs are cells of ``signoff/primitives.toml``. The cells measure 16.52 µm × 6.06 µm (NMOS) and 25.90 µm × 6.76 µm (PMOS), and both are clean in DRC, LVS and extraction. The benches ``benches/primitives/diffpair_nmos.sp`` and ``diffpair_pmos.sp`` feed the source with an ideal 20 µA tail and hold both drains at one voltage (2.5 V for NMOS and 2.5 V below ``vdd`` for PMOS), with the common mode of the gates 1.5 V from the rail of the source side. One DC sweep of ``GA`` over ±1 mV gives the drain current difference at zero input and its slope, so the offset and gm come from the same mismatch draw. The offset is that difference over the slope, in mV. The bench also prints the pair's gm/Id at its operating point.

The figures below are from ``signoff run signoff/primitives.toml`` on the extracted netlists, run by ``.ci/run`` on a clean clone at commit c206d49.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - status
   * - ``diffpair_nmos_offset``
     - ±0.1 mV
     - 1.9e-5 mV
     - 1.7e-5 mV
     - 2.1e-5 mV
     - met
   * - ``diffpair_pmos_offset``
     - ±0.1 mV
     - −8.7e-6 mV
     - −4.1e-7 mV
     - 1.8e-5 mV
     - met
   * - ``diffpair_nmos_mismatch``
     - ±12.3 mV
     - −9.93 to +12.69 mV
     -
     -
     - missed
   * - ``diffpair_pmos_mismatch``
     - ±6.3 mV
     - −4.64 to +4.86 mV
     -
     -
     - met

The pair's own gm/Id in the same run was 11.62, 9.15 and 13.83 /V for NMOS and 9.80, 7.98 and 11.46 /V for PMOS, at tt, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - cell
     - sigma, estimate
     - sigma, simulated
     - mean, simulated
     - simulated over estimate
   * - ``diffpair_hv_nmos_w2_l1_u2``
     - 3.51 mV
     - 3.77 mV
     - +1.38 mV
     - 1.07
   * - ``diffpair_hv_pmos_w2_l0p8_u4``
     - 1.80 mV
     - 1.58 mV
     - +0.11 mV
     - 0.88

Mean and sigma are taken from the reported mean ± 3 sigma. The NMOS sigma is 7 % above the estimate and the PMOS sigma 12 % below it, about one standard error of a 40-sample sigma (11 %) either way. The NMOS row misses by 0.39 mV because the mean of its 40 samples is +1.38 mV, 2.3 standard errors of the mean off zero, while its sigma is close to the estimate. The miss is kept with its limit and stands in ``signoff/pending``. The pair's gm/Id lies 3 % above the estimate's for NMOS, because the source of the pair sits above its body, and this leaves the estimate almost unchanged since the threshold term dominates.
