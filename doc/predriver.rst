Pre-driver
==========

``lvds_predriver`` drives the four switch gates of ``lvds_stage`` from the level shifter's complementary outputs, ``din`` and ``din_b`` at 3.3 V. Each input feeds two paths of ``sg13_hv_nmos`` and ``sg13_hv_pmos`` inverters. The P path (``a1``, ``a2`` and a P-gate driver) has three inversions and the N path (a pass gate, ``b1`` and an N-gate driver) two, so ``din`` gives ``gp_outp`` and ``gn_outn`` and ``din_b`` gives ``gp_outn`` and ``gn_outp``. The pass gate, an NMOS with its gate on ``vdd`` beside a PMOS with its gate on ``vss``, stands in for the delay of ``a1``, so that both paths of an input switch at the same instant. ``din`` high drives ``gp_outp`` low and ``gn_outn`` high, so ``outp`` is above ``outn``.

The final drivers are skewed to give make-before-break within each pair. The P-gate drivers have a strong pull-down and a weak pull-up, so a PMOS switch turns on before its partner turns off. The N-gate drivers have a strong pull-up and a weak pull-down, so the NMOS pair overlaps in the same way. The P pair and the N pair still switch together, because the mean of the two crossings of each pair is the same for both pairs. The parity of the paths puts an early rising edge at an input onto the gate that turns a switch on, in both pairs, so a lead of the rising input adds to both overlaps and a lead of the falling input takes from both.

The generator is ``blocks/lvds_tx/predriver.py``, the template ``blocks/lvds_tx/lvds_predriver.spice.j2``, and the sizes come from ``size_predriver`` in ``blocks/lvds_tx/sizing.py`` under the key ``predriver`` of ``build/sizing/lvds_tx.json``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``din``, ``din_b``
     - Metal2
     - complementary data at 3.3 V CMOS levels from the level shifter, ``din`` high drives ``outp`` above ``outn``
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

The sizing runs at tt. A kit transient swings the gate of one switch of each kind from 0 V to ``vdd`` at the bias of the bench (drains at 1.25 V, the PMOS source and well at ``vdd`` − 1.3 V, the NMOS source at 0.9 V). The charge gives 85.3 fF for a PMOS switch (64 µm / 0.4 µm) and 70.4 fF for an NMOS switch (48 µm / 0.45 µm). A kit operating point gives the drive at ``vdd`` on the gate and half ``vdd`` on the drain, 510 µA/µm for the NMOS and 199 µA/µm for the PMOS. The width of each final device follows from C·VDD/2 = I·t, with 40 ps for the strong side and 70 ps (40 ps plus 30 ps of overlap) for the weak side. ``a2`` and ``b1`` are tapered back from their final by a fanout of 3 and ``a1`` from ``a2`` by 2, each with a P to N ratio of 2.

Three kit sweeps of the whole chain with the switch loads then set what the hand figures cannot. Each net inside the pre-driver carries 8 fF of wiring, from the extraction of the first layout (6.4 to 10.1 fF), and every device is simulated as the layout draws it, with the dummy that a row of an odd finger count leaves between its drain and its outer source. On a pass gate that dummy's gate is on the signal side, so it conducts. The first sweep scales the pass gate against ``a1`` until the two paths of ``din`` cross mid-supply together (0.55 of ``a1``, 2.8 ps apart). The second scales the weak NMOS of the N-gate drivers for the least P-to-N skew (2.0 times the hand width, 9.7 ps). The third scales their strong PMOS so that the skew plus the 19 ps that extraction adds is least (1.1 times the hand width, −16.6 ps in the sweep). The 19 ps are the extracted 7.5 ps against the sweep's −11.8 ps at the sizes of the second sweep. Widths are rounded to fingers of at most 2 µm on a 50 nm grid.

.. list-table::
   :header-rows: 1

   * - stage
     - from, to
     - NMOS W / L (µm)
     - PMOS W / L (µm)
   * - ``a1``
     - ``din``, ``a_p`` and ``din_b``, ``a_n``
     - 0.95 / 0.45, 1 finger
     - 1.9 / 0.4, 1 finger
   * - pass gate
     - ``din``, ``d_p`` and ``din_b``, ``d_n``
     - 0.5 / 0.45, 1 finger
     - 1.05 / 0.4, 1 finger
   * - ``a2``
     - ``a_p``, ``pdrive_p`` and ``a_n``, ``pdrive_n``
     - 1.9 / 0.45, 1 finger
     - 3.8 / 0.4, 2 fingers
   * - ``b1``
     - ``d_p``, ``ndrive_p`` and ``d_n``, ``ndrive_n``
     - 1.95 / 0.45, 1 finger
     - 3.9 / 0.4, 2 fingers
   * - P-gate drivers
     - ``pdrive_p``, ``gp_outp`` and ``pdrive_n``, ``gp_outn``
     - 6.8 / 0.45, 4 fingers (hand 6.9)
     - 10.2 / 0.4, 6 fingers (hand 10.1)
   * - N-gate drivers
     - ``ndrive_n``, ``gn_outp`` and ``ndrive_p``, ``gn_outn``
     - 6.6 / 0.45, 4 fingers (hand 3.26)
     - 16.2 / 0.4, 9 fingers (hand 14.6)

Layout
------

Each stage is a column with its NMOS row in the lower band and its PMOS row above, the six stages of ``din`` at the left and the six of ``din_b`` at the right. All NMOS rows sit in one p+ ring on ``vss`` and all PMOS rows in one n+ well ring on ``vdd``, with their source bars tied straight down to the ring. Gates and drains of a column are joined by Metal3 verticals, and the nets between stages run on Metal2 tracks in the channel between the two rings, the two inputs' nets side by side on shared levels. The input ports are the Metal2 tracks of ``din`` and ``din_b``, and the gate outputs are the Metal3 verticals themselves. The cell measures 88.3 µm × 17.2 µm.

Testbench
---------

The ``predriver`` bench (``blocks/lvds_tx/benches/predriver.sp``) drives ``din`` and ``din_b`` with ideal complementary square waves of 5 ns bits and 50 ps edges from 1 ns and runs to 30.5 ns at a maximum step of 2 ps, which gives three rising and three falling edges. Each gate is loaded by one kit switch of the sizing's size at the bias used for the sizing. The waveforms go to ``gates.txt``, and ``blocks/lvds_tx/edges.py`` runs after the deck.

The script takes the 50 % crossings of ``din`` and of the four gates. The instant of a pair is the mean of its two gate crossings, and the skew is the P instant minus the N instant. ``skew_ps`` is the largest magnitude over all edges. The overlap of a pair is the time from the crossing of the gate that turns its switch on to that of the gate that turns the other switch off, so a positive figure means both switches of the pair conduct. It is printed for every edge. A gate that crosses other than once after a din edge, or the wrong way, a missing column or a value that is no number ends the script with an error. ``idd_bench_ma`` is the mean ``vdd`` current over two whole periods. The bench toggles 0.2 G times a second, so ``idd_ma`` scales it by 2.5 to the 0.5 G transitions a second of 1 Gbit/s PRBS.

Results
-------

The figures are from ``signoff sim signoff/lvds_tx.toml predriver`` on the extracted netlist with wire resistance and capacitance, at commit ddd104e.

.. list-table::
   :header-rows: 1

   * - corner
     - skew (ps)
     - P overlap (ps)
     - N overlap (ps)
     - ``vdd`` current at the bench (mA)
     - at 0.5 G transitions/s (mA)
   * - tt
     - 3.3
     - 46.5 to 46.7
     - 66.4 to 66.7
     - 0.217
     - 0.542
   * - ss_hot
     - 5.5
     - 66.2 to 66.4
     - 77.7 to 78.0
     - 0.187
     - 0.466
   * - ff_cold
     - 3.7
     - 34.6 to 34.7
     - 51.8 to 51.9
     - 0.255
     - 0.638
   * - sf
     - 2.6
     - 34.9 to 35.1
     - 62.5 to 62.8
     - 0.217
     - 0.541
   * - fs
     - 5.3
     - 58.7 to 58.9
     - 71.0 to 71.2
     - 0.218
     - 0.544

The project's rows are ``predriver_skew`` (at most 20 ps, at tt), ``predriver_overlap_p`` and ``predriver_overlap_n`` (above 0 ps at every edge), and ``predriver_idd`` and ``predriver_idd_rated`` (at most 1.4 mA each), all met at every corner. With ideal inputs both edges give the same figures. In ``lvds_tx`` the level shifter's falling output leads its rising one by 34 to 92 ps at tt on the extracted cell (``doc/shifter.rst``), which the parity of the paths takes from both overlaps.

Verification
------------

``tests/test_edges.py`` checks the script on synthetic edges of known skew in both orders, a skew of 20.5 ps and an overlap of −1 ps past the limits, a worst edge in the middle of the run, and a missing column, a gate that stops switching, a swapped pair and a file with a NaN, which must all fail. ``tests/test_predriver.py`` builds the cell and checks its ports on metal, the four gate outputs on Metal2 or above, both rings closed around every gate and no ``m=`` on a subcircuit of the project. It holds the sizing's own check to the planned skew, and runs the bench on the schematic at tt with ngspice ``meas`` on the first rising and falling edge, which must agree with the script within 0.2 ps.
