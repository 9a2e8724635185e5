Current mirror
==============

``mirror`` in ``glaprim/primitives/mirror.py`` draws a current mirror as one interdigitated row of a single MOS device type inside a tap ring. A unit is one drain strip with the two gate fingers beside it, so a unit has a gate width of 2 ``w``. The reference and the outputs are whole numbers of units, spread along the row so that each net's units are evenly placed, with a dummy finger on the source at each end. Source strips run down to a Metal1 source bar, each drain net has its own Metal2 bar across the row, and the reference drain is tied to the gate bar. The ring is p+ around NMOS and n+ in an n-well around PMOS, and it is the body terminal.

The template ``glaprim/templates/mirror.spice.j2`` gives one kit device for the reference, one for each output and the two dummies, with the gate width and finger count of all units of that net.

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
     - at least 0.5 µm, and wide enough for one Metal2 bar per net
   * - ``l``
     - gate length (µm)
     - at least the kit's minimum for the device
   * - ``reference_units``
     - units of the reference
     - a whole number of at least 1
   * - ``output_units``
     - units of each output, in order
     - whole numbers of at least 1
   * - ``name``
     - cell name
     - optional, made from the parameters otherwise

The ratio of output k is ``output_units[k]`` / ``reference_units``. A bad parameter raises ``ParameterError`` naming it before any Tcl is written.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``R``
     - Metal2
     - reference drain, tied to the gates
   * - ``O1``, ``O2``, ...
     - Metal2
     - output drains
   * - ``S``
     - Metal1
     - common source
   * - ``B``
     - Metal1
     - body, the tap ring

Matching
--------

Each kit MOS model draws four independent mismatch terms for every device: a threshold shift of σ = A\ :sub:`VT` / √(WL), a mobility factor of σ = A\ :sub:`β` / √(WL), and absolute changes of W and L of 3 nm each for the thick-oxide devices. ``glaprim/matching.py`` reads these parameters from the kit's mismatch files and estimates the one-sigma error of a mirror's ratio by Pelgrom's law. The extracted netlist has one device per finger, each with its own draws, so the estimate works finger by finger. A finger of w by l at a gm/Id of g has a relative current variance of

   (g A\ :sub:`VT`)² / (wl) + A\ :sub:`β`² / (wl) + (σ\ :sub:`W` / w)² + (σ\ :sub:`L` / l)²

and a ratio of n\ :sub:`R` reference fingers and n\ :sub:`O` output fingers has that variance times (1/n\ :sub:`R` + 1/n\ :sub:`O`). The gm/Id of the reference comes from a kit simulation at tt, as the gate step of a diode-connected device between its current and 1 % more. A pytest compares it with the PSP model's own gm / Id at the same point (within 3 %), and another with a hand calculation of the variance above.

.. list-table::
   :header-rows: 1

   * - device
     - A\ :sub:`VT` (mV·µm)
     - A\ :sub:`β` (%·µm)
     - σ\ :sub:`W`, σ\ :sub:`L` (nm)
   * - ``sg13_hv_nmos``
     - 7.0
     - 0.5
     - 3, 3
   * - ``sg13_hv_pmos``
     - 4.5
     - 0.4
     - 3, 3

``matching.size_mirror`` sizes a mirror for matching. It simulates the gm/Id of every candidate unit (finger widths of 1 to 10 µm and lengths of 1 to 8 µm) at the reference current, leaves out candidates with a gm/Id under 4 /V (about 0.5 V of overdrive, which would eat the headroom of the circuit that the mirror biases), and takes the least gate area whose estimated 3-sigma error is at most 0.75 times the limit. The margin covers the sampling error of 40 samples, about 11 % of sigma. For a 1 : 4 ``sg13_hv_nmos`` mirror at 20 µA and a limit of ±2 %, it chose fingers of 5 µm by 5 µm, at a gm/Id of 4.39 /V and an estimated sigma of 0.50 %. The build writes every mirror's estimate to ``build/sizing/mirrors.json``.

Results
-------

Three mirrors are signed off in ``signoff/primitives.toml``, each with a ratio row at every corner and a mismatch row at tt. The benches feed 20 µA into ``R`` and hold each output drain at the reference drain voltage, so channel-length modulation adds no error. Every ratio row is met with an error under 1e-9 % at tt, ss_hot and ff_cold. The mismatch rows hold the ratio error within ±2 % for the mean plus and minus three sigma of 40 fixed-seed samples, a limit set before the first run.

The simulated figures below are from ``signoff run signoff/primitives.toml`` on the extracted netlists, run by ``.ci/run`` on a clean clone at commit acfe19a. Sigma and mean are taken from the reported mean ± 3 sigma.

.. list-table::
   :header-rows: 1

   * - cell
     - unit (µm), ratio
     - gate area (µm²)
     - gm/Id (1/V)
     - sigma, estimate
     - sigma, simulated
     - mean ± 3 sigma
     - row
   * - ``mirror_hv_nmos_w2_l1_r1_o4``
     - 2 × 2 / 1, 1 : 4
     - 20
     - 6.45
     - 2.55 %
     - 2.58 %
     - −7.90 to +7.56 %
     - missed
   * - ``mirror_hv_pmos_w2_l0p8_r2_o3_1``, ``O1``
     - 2 × 2 / 0.8, 2 : 3
     - 19.2
     - 5.41
     - 1.29 %
     - 1.37 %
     - −4.30 to +3.92 %
     - missed
   * - ``mirror_hv_pmos_w2_l0p8_r2_o3_1``, ``O2``
     - 2 × 2 / 0.8, 2 : 1
     - 19.2
     - 5.41
     - 1.73 %
     - 1.88 %
     - −5.90 to +5.36 %
     - missed
   * - ``mirror_hv_nmos_matched_r1_o4``
     - 2 × 5 / 5, 1 : 4
     - 250
     - 4.39
     - 0.50 %
     - 0.50 %
     - −1.55 to +1.45 %
     - met

The simulated sigma lies between 1 % and 9 % above the estimate for all four ratios, which is inside the sampling error of 40 samples. The two test mirrors are kept at their small sizes, and their misses stand in ``signoff/pending`` as cases that the estimate explains. Their units of 2 µm² per finger cannot match to 2 % at this current.

The mismatch rows run at tt, where sign-off draws its samples when a row names no corners, and the estimate is for tt too. It leaves out the threshold's dependence on the drawn width and length, through which the W and L draws act on the current a second time, and no run has checked its size separately.
