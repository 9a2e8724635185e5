Pre-driver
==========

``lvds_predriver`` drives the four switch gates of ``lvds_stage`` from one data input ``din`` at 3.3 V, the output of the level shifter in ``lvds_tx``. It is a tapered chain of ``sg13_hv_nmos`` and ``sg13_hv_pmos`` inverters in two branches. Branch A (``a1``, ``a2``) gives ``din`` again on ``drive_a``, and branch B gives its inverse on ``drive_b`` through one inverter ``b1``. A pass gate in front of ``b1``, an NMOS with its gate on ``vdd`` beside a PMOS with its gate on ``vss``, stands in for the delay of ``a1``, so that ``drive_a`` and ``drive_b`` switch at the same instant with edges of the same slope. Each drive node feeds one P-gate driver and one N-gate driver.

The final drivers are skewed to give make-before-break within each pair. The P-gate drivers have a strong pull-down and a weak pull-up, so a PMOS switch turns on before its partner turns off. The N-gate drivers have a strong pull-up and a weak pull-down, so the NMOS pair overlaps in the same way. The P pair and the N pair still switch together, because the mean of the two crossings of each pair is the same for both pairs. ``din`` high drives ``gp_outp`` low and ``gn_outn`` high, so ``outp`` is above ``outn``.

The generator is ``blocks/lvds_tx/predriver.py``, the template ``blocks/lvds_tx/lvds_predriver.spice.j2``, and the sizes come from ``size_predriver`` in ``blocks/lvds_tx/sizing.py`` under the key ``predriver`` of ``build/sizing/lvds_tx.json``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``din``
     - Metal2
     - data input, 3.3 V CMOS levels, high drives ``outp`` above ``outn``
   * - ``gp_outp``, ``gp_outn``
     - Metal3
     - gates of the PMOS switches to ``outp`` and ``outn``, low is on
   * - ``gn_outp``, ``gn_outn``
     - Metal3
     - gates of the NMOS switches to ``outp`` and ``outn``, high is on
   * - ``vdd``
     - Metal1, bottom side of the n+ well ring
     - 3.3 V supply and the PMOS well
   * - ``vss``
     - Metal1, bottom side of the p+ ring
     - ground and substrate

Sizing
------

The sizing runs at tt. A kit transient swings the gate of one switch of each kind from 0 V to ``vdd`` at the bias of the bench (drains at 1.25 V, the PMOS source and well at ``vdd`` − 1.3 V, the NMOS source at 0.9 V). The charge gives 85.3 fF for a PMOS switch (64 µm / 0.4 µm) and 70.4 fF for an NMOS switch (48 µm / 0.45 µm). A kit operating point gives the drive at ``vdd`` on the gate and half ``vdd`` on the drain, 510 µA/µm for the NMOS and 199 µA/µm for the PMOS. The width of each final device follows from C·VDD/2 = I·t, with 40 ps for the strong side and 70 ps (40 ps plus 30 ps of overlap) for the weak side. The stages before the finals are tapered back by a fanout of 3 with a P to N ratio of 2.

Two kit sweeps of the whole chain with the switch loads then set what the hand figures cannot. The first scales the pass gate against ``a1`` until ``drive_b`` crosses mid-supply with ``drive_a`` (0.75 of ``a1``, 7 ps apart). The second scales the weak NMOS of the N-gate drivers until the P-to-N skew is least (1.4 times the hand width, 1.0 ps). Widths are rounded to fingers of at most 2 µm on a 50 nm grid.

.. list-table::
   :header-rows: 1

   * - stage
     - from, to
     - NMOS W / L (µm)
     - PMOS W / L (µm)
   * - ``a1``
     - ``din``, ``din_b``
     - 1.3 / 0.45, 1 finger
     - 2.6 / 0.4, 2 fingers
   * - pass gate
     - ``din``, ``din_d``
     - 0.95 / 0.45, 1 finger
     - 1.95 / 0.4, 1 finger
   * - ``a2``, ``b1``
     - ``din_b``, ``drive_a`` and ``din_d``, ``drive_b``
     - 3.9 / 0.45, 2 fingers
     - 7.8 / 0.4, 4 fingers
   * - P-gate drivers
     - ``drive_a``, ``gp_outp`` and ``drive_b``, ``gp_outn``
     - 6.8 / 0.45, 4 fingers (hand 6.9)
     - 10.2 / 0.4, 6 fingers (hand 10.1)
   * - N-gate drivers
     - ``drive_a``, ``gn_outp`` and ``drive_b``, ``gn_outn``
     - 4.5 / 0.45, 3 fingers (hand 3.26)
     - 14.4 / 0.4, 8 fingers (hand 14.6)

Layout
------

Each stage is a column with its NMOS row in the lower band and its PMOS row above, in the order ``a1``, pass gate, ``a2``, ``b1`` and the four finals. All NMOS rows sit in one p+ ring on ``vss`` and all PMOS rows in one n+ well ring on ``vdd``, with their source bars tied straight down to the ring. Gates and drains of a column are joined by Metal3 verticals, and the nets between stages run on Metal2 tracks in the channel between the two rings. The gate outputs are the Metal3 verticals themselves. The cell measures 67.4 µm × 17.2 µm, 1,158.6 µm² as sign-off counts it.

Testbench
---------

The ``predriver`` bench (``blocks/lvds_tx/benches/predriver.sp``) drives ``din`` with an ideal square wave of 5 ns bits and 50 ps edges from 1 ns and runs to 30.5 ns at a maximum step of 2 ps, which gives three rising and three falling edges. Each gate is loaded by one kit switch of the sizing's size at the bias used for the sizing. The waveforms go to ``gates.txt``, and ``blocks/lvds_tx/edges.py`` runs after the deck.

The script takes the 50 % crossings of ``din`` and of the four gates. The instant of a pair is the mean of its two gate crossings, and the skew is the P instant minus the N instant. ``skew_ps`` is the largest magnitude over all edges. The overlap of a pair is the time from the crossing of the gate that turns its switch on to that of the gate that turns the other switch off, so a positive figure means both switches of the pair conduct. It is printed for every edge. A gate that crosses other than once after a din edge, or the wrong way, a missing column or a value that is no number ends the script with an error. ``idd_bench_ma`` is the mean ``vdd`` current over two whole periods. The bench toggles 0.2 G times a second, so ``idd_ma`` scales it by 2.5 to the 0.5 G transitions a second of 1 Gbit/s PRBS.

Results
-------

The figures are from ``signoff run signoff/lvds_tx.toml``, run by ``.ci/run`` on a clean clone at commit b86036d, on the extracted netlist with wire resistance and capacitance. The skew row runs at tt alone, so the skew at the other corners is from ``signoff sim signoff/lvds_tx.toml predriver`` on the same extracted netlist, whose tt figures agree with the sign-off run's.

.. list-table::
   :header-rows: 1

   * - corner
     - skew (ps)
     - P overlap (ps)
     - N overlap (ps)
     - ``vdd`` current at the bench (mA)
     - at 0.5 G transitions/s (mA)
   * - tt
     - 1.1
     - 12.1 to 61.4
     - 53.0 to 102.3
     - 0.201
     - 0.502
   * - ss_hot
     - 6.4
     - 23.0 to 87.9
     - 54.4 to 119.4
     - 0.173
     - 0.432
   * - ff_cold
     - 2.6
     - 6.8 to 47.3
     - 46.5 to 86.8
     - 0.236
     - 0.589
   * - sf
     - 0.8
     - 7.3 to 53.1
     - 58.8 to 104.6
     - 0.201
     - 0.501
   * - fs
     - 2.4
     - 15.8 to 71.4
     - 46.6 to 101.8
     - 0.201
     - 0.503

The project's rows are ``predriver_skew`` (at most 20 ps, at tt), ``predriver_overlap_p`` and ``predriver_overlap_n`` (above 0 ps at every edge), and ``predriver_idd`` and ``predriver_idd_rated`` (at most 1.4 mA each), all met at every corner. The overlaps alternate between rising and falling ``din`` edges. On the extracted netlist ``drive_b`` lags ``drive_a`` by about 25 ps, against 7 ps on the schematic, because its track crosses the columns of the ``outp`` drivers. The lag adds to the P overlap at one edge and takes from it at the other, so the smallest P overlap is 6.8 ps at ff_cold. The skew does not move with it, because both pairs shift by the same half of the lag.

Verification
------------

``tests/test_edges.py`` checks the script on synthetic edges of known skew in both orders, a skew of 20.5 ps and an overlap of −1 ps past the limits, a worst edge in the middle of the run, and a missing column, a gate that stops switching, a swapped pair and a file with a NaN, which must all fail. ``tests/test_predriver.py`` builds the cell and checks its ports on metal, the four gate outputs on Metal2 or above, both rings closed around every gate and no ``m=`` on a subcircuit of the project. It also runs the bench on the schematic at tt with ngspice ``meas`` on the first rising and falling edge. ``meas`` gave −1.338 ps and −1.708 ps, and the script gave the same figures to 0.001 ps.

This is the final pre-driver. The level shifter gives one output (``doc/shifter.rst``), so the pre-driver makes the complement itself and no skew between two shifter outputs reaches the switch gates. A shifter with two outputs and a pre-driver with two inputs was built first, and on the extracted cells its falling output led the rising one by 34 to 92 ps at tt, which held VOD near 0 V for about 100 ps at every edge of one direction (commit b5e14e3).
