VOD check
=========

The VOD check compares the VOD that the ``dc`` testbench measures with the VOD that the sizing intends. The expected figure comes from a sympy model in ``blocks/lvds_tx/vod_check.py``, which reads the sizing's ``build/sizing/lvds_tx.json`` and the kit's rppd model files and never runs the simulator. The module is the ``post`` script of the ``dc`` bench in ``signoff/lvds_tx.toml``. After each run it reads the two ``vod_mv`` figures from the run's log, takes the corner from ``SIGNOFF_CORNER`` and the temperature from ``SIGNOFF_TEMP``, and prints ``vod_model_mv`` and one ``vod_check_ratio`` for each logic state. The project row ``vod_check`` holds the ratio within 0.8 to 1.2 at every corner.

Model
-----

The reference chain sets Iset = ``vbg`` / Rset, and the PMOS mirror, the NMOS mirror of ``lvds_ref`` and the stage's source mirror multiply it into the tail current. The tail current flows through the 100 Ω of the testbench in parallel with the two sense resistors of ``lvds_cmamp`` in series.

.. math::

   I_{tail} = \frac{V_{bg}}{R_{set}} \cdot \frac{2}{2} \cdot \frac{3}{1} \cdot \frac{48}{1}, \qquad
   VOD = I_{tail} \cdot \frac{100\,\Omega \cdot 2 R_{sense}}{100\,\Omega + 2 R_{sense}}

Rset is 9 rppd segments of 1 µm × 17.44 µm, and each sense resistor is 4 segments of 1 µm × 9.5 µm. Each segment follows the kit's r3_cmc model of rppd:

.. math::

   R = R_{sheet} \frac{L}{W + \Delta W} (1 + tc_1 \Delta T + tc_2 \Delta T^2) + \frac{2 R_{end}}{W} (1 + tc_{end} \Delta T)

with ΔT counted from 27 °C. The module reads the terms from the kit at every run.

.. list-table::
   :header-rows: 1

   * - term
     - value
     - source
   * - R\ :sub:`sheet`
     - 260, 286 and 234 Ω/sq (typical, wcs, bcs)
     - ``rsh_rppd`` of the kit's resistor corners
   * - ΔW
     - 12 nm
     - the rppd subcircuit's ``weff`` and the model's ``xw``
   * - R\ :sub:`end`
     - 35 Ω·µm at each end
     - ``rzspec``
   * - tc\ :sub:`1`, tc\ :sub:`2`
     - 170 ppm/K, 0.4 ppm/K²
     - ``tc1``, ``tc2``
   * - tc\ :sub:`end`
     - −950 ppm/K
     - ``tc1rc``
   * - ``vbg``
     - 1.02382 V (tt, sf, fs), 1.02759 V (ss_hot), 1.02486 V (ff_cold)
     - the ``ptat_bias`` sizing, by corner name
   * - unit ratios
     - 2 : 2, 1 : 3, 1 : 48
     - ``pmos_mirror``, ``nmos_mirror`` and ``source`` of the sizing

The model holds ``vbg`` at each corner, Rset and the sense resistors at the corner's sheet resistance and temperature, and the unit ratios of the three mirrors. It leaves out the channel-length modulation of the mirrors (each output sits at another Vds than its diode), the opamp's offset, device mismatch, the wiring resistance of the extracted netlist and the tail devices' departure from saturation. The controlled sink sets VOS and not the differential current, so it is left out as long as the common-mode loop is in range. These terms are small against the ±20 % of the row, which still catches a wrong mirror ratio, a wrong Rset or a halved tail.

Results
-------

The figures come from ``signoff run signoff/lvds_tx.toml --only spec -j 4`` at commit 58a6859, on the netlist extracted with R and C. The row ``vod_check`` is met at all five corners. The measured VOD is the same in both states to 0.01 mV, so one figure is given for each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ``vbg`` (V)
     - Rset (kΩ)
     - tail (mA)
     - load (Ω)
     - model VOD (mV)
     - measured VOD (mV)
     - ratio
   * - tt
     - 1.02382
     - 40.956
     - 3.5997
     - 99.505
     - 358.19
     - 363.94
     - 1.0160
   * - ss_hot
     - 1.02759
     - 45.839
     - 3.2281
     - 99.556
     - 321.38
     - 318.97
     - 0.9925
   * - ff_cold
     - 1.02486
     - 36.615
     - 4.0306
     - 99.448
     - 400.83
     - 416.43
     - 1.0389
   * - sf
     - 1.02382
     - 40.956
     - 3.5997
     - 99.505
     - 358.19
     - 365.51
     - 1.0204
   * - fs
     - 1.02382
     - 40.956
     - 3.5997
     - 99.505
     - 358.19
     - 362.38
     - 1.0117

The ratio lies within 0.992 to 1.039, well inside the row. The measured VOD runs above the model at every corner but ss_hot, and most at ff_cold. In the same run the ``ref`` bench gives ``ref_source`` 0.4 % above the model's 3 × Iset at tt (75.27 µA against 75.00 µA), 0.8 % above it at ff_cold (84.62 µA against 83.97 µA) and equal to it at ss_hot, so most of the rest lies in the stage, where the model leaves out the Vds difference between the 48 outputs of the tail source and their diode.

The post script runs after every mismatch sample as well, and the row does not judge those figures. Over the 40 samples at each corner the ratio spans 0.977 to 1.050 at tt, 0.959 to 1.019 at ss_hot, 0.996 to 1.079 at ff_cold, 0.981 to 1.056 at sf and 0.973 to 1.043 at fs.

Testbench time
--------------

The ``dc`` deck runs to 4.3 µs with a maximum step of 100 ns (``tran 10n 4.3u 0 100n``, Gear integration, KLU), and the ``din`` breakpoints cut the step at both edges. In the two-core CI run of commit 63538c5 each of the 205 runs took 3.8 to 8.8 s of one thread, 976 s in all, against 3083 s with the default solver and a 20 ns step in the run of commit 9fc38d4 (``doc/flow.rst``). The budget is 20 s for each run. The post script adds about 0.6 s to each run, most of it the import of sympy, 125 s over the 205 runs.

Verification
------------

``tests/test_vod_check.py`` checks the module on the sizing kept in ``tests/cases/vod_check_sizing.json``. At tt it compares the model with a hand figure written out in the test (Rset 40.956 kΩ, tail 3.5997 mA, load 99.505 Ω, VOD 358.19 mV, within 0.1 %). It simulates the Rset and sense segment shapes, and a 0.5 µm × 15 µm segment, at the five corners with the kit and holds the model's segment to each within 0.1 %. Measured figures at 0.79 and 1.21 of the model give ratios outside the row's limits and 0.81 and 1.19 inside, with the odd state first and last. A halved tail in the sizing gives a ratio of 2 and a halved VOD a ratio of 0.5, both outside. A missing log, a log without ``vod_mv`` or with only one, a value that is no number, NaN or negative, a corner missing from the limits or from the sizing (``nokit_corner``), a missing, garbled or incomplete sizing, a missing ``SIGNOFF_CORNER`` or ``SIGNOFF_DIR`` and a damaged kit model file each end the script with a message and a non-zero exit.
