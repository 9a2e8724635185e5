Bias and temperature cell
=========================

``ptat_bias`` is a self-biased ΔVBE core on the 1 : 8 npn13G2 array of ``npn_array``. It gives ``vbg`` near the kit's temperature-flat point for the reference chain of ``lvds_tx`` and ``vptat``, a voltage proportional to absolute temperature, for chip monitoring. It draws about 0.84 µA from ``vdd`` at tt.

Q1, the centre unit of the array, is diode-connected on the common base ``b``. The eight Q2 units share that base, and their emitters reach ``vss`` through R1. A cascoded ``sg13_hv_pmos`` mirror forces equal currents into the collectors of Q2 and into Q1, so the core settles where ΔVBE across R1 equals VT ln 8, and IPTAT = nf VT ln 8 / R1 with the model's emission coefficient nf. The mirror's reference is a diode in the Q2 branch, stacked on a diode-connected cascode whose gate ``pc`` biases the other two cascodes. The first copy of IPTAT enters ``vbg`` and flows through R2 into Q1, so ``vbg`` = VBE + IPTAT × R2 with no branch of its own. The second copy flows through R3 to ``vss`` and gives ``vptat`` = IPTAT × R3. R1, R2 and R3 are equal rhigh segments in series, so ``vptat`` depends on a ratio of counts and on VT, and the cell draws three times IPTAT.

With the mirror off the core can stay at zero current, so the cell has a start-up branch. The gate of a PMOS (``kick``) couples the start node ``x`` to ``vdd`` while the supply rises, and ``x`` turns on a long NMOS (``start``) that pulls the mirror's gate ``pg`` down. Once the core runs, ``vbg`` turns on the NMOS ``release``, which holds ``x`` at 0 V. The start-up branch then carries no current but the leakage of ``start``.

The generator is ``blocks/ptat_bias/layout.py``, the template ``blocks/ptat_bias/ptat_bias.spice.j2`` and the sizing ``blocks/ptat_bias/sizing.py``. ``python3 -m blocks.ptat_bias.build --root build``, which ``make`` runs, writes ``build/sizing/ptat_bias.json``, ``build/spice/ptat_bias.spice`` and ``build/gds/ptat_bias.gds``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``vbg``
     - Metal4
     - output, about 1.025 V, high impedance, for the gate of the reference chain's opamp
   * - ``vptat``
     - Metal4
     - output, 0.42 to 0.76 V from −40 to 125 °C, high impedance
   * - ``vdd``
     - Metal4
     - 3.3 V supply, 3.0 to 3.6 V
   * - ``vss``
     - Metal4
     - ground and substrate

Sizing
------

R1 and the ratio R2 / R1 come from kit simulations at tt, as ``doc/reference.rst`` describes, and R3 sets ``vptat`` to 0.55 V at 27 °C. The MOS sizes are set in the sizing file and written into its record with the resistor counts.

.. list-table::
   :header-rows: 1

   * - part
     - device
     - size
   * - R1, R2, R3
     - rhigh
     - 8, 57 and 80 segments of 0.5 µm × 7.49 µm (196.6 kΩ, 1.40 MΩ and 1.97 MΩ at tt)
   * - mirror, reference and two outputs
     - ``sg13_hv_pmos``
     - W = 4 µm (two fingers), L = 2 µm each
   * - cascodes
     - ``sg13_hv_pmos``
     - W = 2 µm, L = 1 µm
   * - ``kick``
     - ``sg13_hv_pmos``
     - W = 2 µm, L = 2 µm, source, drain and well on ``vdd``
   * - ``start``
     - ``sg13_hv_nmos``
     - W = 0.5 µm, L = 10 µm
   * - ``release``
     - ``sg13_hv_nmos``
     - W = 0.5 µm, L = 1 µm

``start`` is long to soften the kick. With L = 1 µm the 1 µs supply ramp of the extracted cell stopped with a time step too small in up to five of its six decks, as the integration method, step and tolerances were changed. With L = 6 µm two of sixty such runs stopped, and with L = 10 µm none of sixty (five integration settings on the twelve decks of the start-up rows). The CI run of commit 373a0fb still stopped once at L = 10 µm, at ff_cold with the trapezoidal rule, and the start-up bench now integrates with Gear (Testbenches).

Layout
------

The cell measures 59.32 µm × 59.80 µm. The array with its p+ ring sits at the upper left. Beside it a column holds, from the bottom, ``release`` and ``start`` in one p+ ring, the three cascodes and ``kick`` in one n-well ring on ``vdd``, and the mirror in its own ring. Below them runs a channel of Metal4 tracks, one a net, and under the channel lie two rows of resistor strings, R2 and R1 above R3. Every port reaches its track on a Metal3 strap. The collector of Q1 joins the base spine of the array over the top of its ring on Metal2, the cascode reference is tied as a diode on Metal2, and the sources of ``start``, ``release``, ``kick`` and the mirror reach their rings on Metal1. Pins are labelled on their tracks, and the inner nets ``pg``, ``pc``, ``n1``, ``n3``, ``x``, ``b`` and ``e2`` are labelled on theirs, so that the benches' node sets find them in the extracted netlist.

The cell is clean in the kit's DRC deck, LVS (179 devices and 4 ports) and extraction (290.9 fF of wiring) in the two-core CI run of commit 59a65d5, and ``glaprim.checks.rings`` finds every device inside a closed ring.

Testbenches
-----------

``blocks/ptat_bias/benches/ptat.sp`` finds the operating point at the corner and prints ``power_uw`` and ``vbg_corner_v``. At 27 °C it prints ``vbg_v``, ``vptat_v``, the supply current and ΔVBE across R1, and then it sweeps the temperature from −40 to 125 °C in 5 °C steps. ``glaprim/checks/linearity.py`` reads the sweep and prints ``linearity_pct``, the largest deviation of a 5 °C step's slope of ``vptat`` from the end-point slope, whatever its sign and place. The sweep is solved to a relative tolerance of 1e-6, since each step moves ``vptat`` by about 10 mV.

``blocks/ptat_bias/benches/startup.sp`` first finds the operating point of the running cell at the corner's supply, apart from the ramp, and writes ``vptat`` there. A transient then ramps ``vdd`` from 0 V in ``ramp`` (1 µs or 1 ms) from every node at 0 V. ``glaprim/checks/settle.py`` prints ``settle_us``, the time from the end of the ramp until ``vptat`` enters the band of ±2 % about its running value for the last time, and ``delay_us``, the same time from the start of the ramp. A core that is outside the band at the end of the run gets the whole run after the ramp, 200 µs, as its figure, which fails the rows. So does a run whose running value lies under 0.3 V, because then the operating point found no running core, and a dead transient would settle to that target at once. A waveform whose ``vdd`` sits at its final value from the first point, or reaches it only at the last, has no ramp to time from, and the check fails. Both benches find their operating points from node sets near the running state, because the core also has a zero-current one.

The start-up transient integrates with Gear, with steps of at most a hundredth of the ramp and at most 1 µs. Its step argument, from which ngspice takes its first step, stays at 0.1 µs, because 10 µs did not converge at the first time point. The bench used the trapezoidal rule with steps of at most 0.2 µs until the CI run of commit 373a0fb stopped at ff_cold with a time step too small at an npn13G2 of the array. Gear with steps of a hundredth of the ramp and no cap then stopped in the CI run of commit 78f3d15, in the 1 ms ramp at sf as the core started at 1.28 V (IF6 in ``doc/design_review.rst``).

The settings were tried on two extractions of one layout, that of the CI run of commit 78f3d15 and one made by ``signoff sim``, with the ramp moved in steps of a tenth from half to one and a half times its value in each of the six cases of the rows, 132 runs for each ramp and setting. In the 1 ms runs, steps of 10 µs stopped in 10 of 132 runs, at ``vdd`` of 1.25 to 1.5 V, and steps of 2 µs, 1 µs and 0.5 µs in none. In the 1 µs runs the bench stopped in none of 132. The two extractions gave the same ``settle_us`` within 2 ps in every 1 µs run, and the same ``delay_us`` within 0.1 ns in every 1 ms run at 1 µs steps. A third extraction, made by ``signoff sim`` of commit 8cb2fba, ran the bench in the same 132 cases, 66 for each ramp. None stopped, and the 1 µs ramps read ``settle_us`` of 0.319 to 0.385 µs at the five corners and 0.541 to 0.826 µs at ss and −40 °C. An earlier probe on one extraction of the layout of commit 373a0fb, with the ramp set to 0.7, 0.85, 1, 1.15 and 1.3 µs in the six 1 µs cases, stopped the trapezoidal rule in 2 of 30 runs. The table compares the 1 µs figures of that probe with a Gear run at 2 ns steps on the same decks. In the two-core CI run of commit 8cb2fba a run of a 1 µs ramp took 26.3 to 29.6 s and one of a 1 ms ramp 2.4 to 4.4 s, 187 s for the twelve runs. The trapezoidal bench took 63 s for them in the CI run of commit 59a65d5 (``doc/flow.rst``). The 1 µs runs are the long ones, because their cap of 10 ns holds for the whole 200 µs after the ramp.

.. list-table::
   :header-rows: 1

   * - case
     - Gear, 2 ns (µs)
     - bench, Gear (µs)
     - trapezoidal, 0.2 µs (µs)
   * - tt
     - 0.3765
     - 0.3747
     - 0.3783
   * - ss_hot
     - 0.3678
     - 0.3665
     - 0.3618
   * - ff_cold
     - 0.3427
     - 0.3408
     - 0.3276
   * - sf
     - 0.3774
     - 0.3757
     - 0.3772
   * - fs
     - 0.3750
     - 0.3731
     - 0.3786
   * - ss_hot, −40 °C
     - 0.6838
     - 0.6979
     - 0.8305

The bench reads at most 0.6 % under the finer run at the five corners and 2.1 % over it at ss and −40 °C. At that case the trapezoidal rule read 0.25 to 0.99 µs as the ramp went from 0.7 to 1.3 µs, where Gear fell steadily from 0.77 to 0.61 µs. The ``delay_us`` of the 1 ms ramps agrees with the trapezoidal runs within 0.02 µs.

Rows in ``signoff/lvds_tx.toml`` hold the cell at every corner:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``bias_power`` (stretch, locked)
     - ``ptat.power_uw``
     - at most 5 µW
   * - ``ptat_linearity`` (stretch, locked)
     - ``ptat.linearity_pct``
     - at most 1 %
   * - ``ptat_vbg``
     - ``ptat.vbg_corner_v``
     - 1.0136 to 1.0443 V, −1 % to +2 % about the sizing's 1.0238 V at tt, the spread that the VOD and VOS budgets carry
   * - ``ptat_startup``
     - ``ptat_startup.settle_us``
     - at most 100 µs after ramps of 1 µs and 1 ms
   * - ``ptat_startup_cold``
     - ``ptat_startup.settle_us``
     - the same at ss_hot with the temperature at −40 °C (ss transistors, wcs passives, ``vdd`` 3.0 V)

The planted fault ``tests/faults/ptat_r1_open.patch`` leaves out the strap from R1 to the emitters of Q2, so the core can only sit at zero current. Its operating point gives ``vptat`` near 0.1 mV, under the settle check's floor, so ``ptat_startup`` reads 200 µs at every corner and fails. A start-up timed against the end of its own run would have read this core as settled at once.

Results
-------

The figures are those of the two-core CI run of commit 8cb2fba on the extracted cell. The CI run of commit 59a65d5, with the trapezoidal start-up bench, gave the same figures to the digits shown except ``settle_us`` of the 1 µs ramps, 0.378, 0.362, 0.291, 0.377 and 0.379 µs at the five corners and 0.830 µs at ss and −40 °C. ``signoff sim`` of that bench on another extraction read 0.328 µs at ff_cold (repeat:extraction in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - ``power_uw`` (µW)
     - 2.777
     - 3.422
     - 2.673
     - 2.782
     - 2.773
   * - ``vbg_corner_v`` (V)
     - 1.02479
     - 1.02629
     - 1.02783
     - 1.02553
     - 1.02421
   * - ``vbg_v`` at 27 °C (V)
     - 1.0248
     - 1.0238
     - 1.0338
     - 1.0255
     - 1.0242
   * - ``vptat_v`` at 27 °C (V)
     - 0.5517
     - 0.5478
     - 0.5615
     - 0.5527
     - 0.5510
   * - supply current at 27 °C (µA)
     - 0.842
     - 0.670
     - 1.137
     - 0.843
     - 0.840
   * - ``linearity_pct`` (%)
     - 17.17
     - 11.38
     - 25.03
     - 18.95
     - 15.52
   * - ``settle_us``, 1 µs ramp (µs)
     - 0.375
     - 0.367
     - 0.341
     - 0.376
     - 0.373
   * - ``delay_us``, 1 ms ramp (µs)
     - 565
     - 615
     - 509
     - 546
     - 585

The 1 ms ramps settle before the supply reaches its final value, when ``vdd`` is 1.8 to 1.9 V, so ``settle_us`` is 0 for all of them. At ss_hot with −40 °C the 1 µs ramp settles 0.698 µs after its end and the 1 ms ramp 677 µs after its start, at 2.03 V. Every row but ``ptat_linearity`` is met.

Hand checks
-----------

At tt and 27 °C, nf = 1.018 from the kit's npn13G2 model gives nf VT ln 8 = 54.75 mV, and R1, simulated as eight segments at the core's 55.17 mV, is 196.59 kΩ. The hand IPTAT is therefore 278.5 nA. The extracted cell draws 0.8415 µA, or 280.5 nA for each of its three branches, 0.71 % over the hand figure. ΔVBE across R1 is 55.17 mV, 0.77 % above nf VT ln 8. The reverse Early term of ``doc/npn_array.rst`` gives +0.57 % of it by that page's formula, and the remaining 0.2 % was not traced. R3 at 0.55 V is 1965.9 kΩ, so IPTAT × R3 is 0.5514 V against the 0.5517 V of ``vptat`` (0.06 %). ``tests/test_ptat_bias.py`` repeats both checks on the schematic, where the current is 0.80 % over the hand figure and ``vptat`` equals IPTAT × R3 to 0.01 %, and holds each to 3 %.

The reference chain was sized for the ``vbg`` of this sizing at each corner. The cell's ``vbg`` at the corner's own temperature differs by little, and the difference moves VOD in proportion to ``vbg`` (Iset = ``vbg`` / Rset) and VOS through ``vcm_ref`` = ``vbg`` × 11 / 9.

.. list-table::
   :header-rows: 1

   * - corner
     - sizing (V)
     - cell (V)
     - difference
     - VOD
     - VOS
   * - tt
     - 1.02382
     - 1.02479
     - +0.97 mV (+0.09 %)
     - +0.09 %
     - +1.2 mV
   * - ss_hot
     - 1.02759
     - 1.02629
     - −1.30 mV (−0.13 %)
     - −0.13 %
     - −1.6 mV
   * - ff_cold
     - 1.02486
     - 1.02783
     - +2.97 mV (+0.29 %)
     - +0.29 %
     - +3.6 mV
   * - sf
     - 1.02382
     - 1.02553
     - +1.71 mV (+0.17 %)
     - +0.17 %
     - +2.1 mV
   * - fs
     - 1.02382
     - 1.02421
     - +0.39 mV (+0.04 %)
     - +0.04 %
     - +0.5 mV

On a VOD near 350 mV the largest change is 1 mV, and the largest move of VOS is 3.6 mV of its 125 mV half-window. The benches of ``lvds_tx`` still feed ``vbg`` from an ideal source at the sizing's value until the cell is placed in the transmitter.

Linearity
---------

``ptat_linearity`` misses its 1 % stretch limit at every corner, by most at ff_cold. In every sweep the worst step is the last one, from 120 to 125 °C, where the slope of ``vptat`` has risen by 11 to 25 % over the end-point slope. The sizing's ideal core, in which every branch is fed the same current from a table over temperature, gives 4.05 % at tt from the npn13G2 model alone, so the metric cannot reach 1 % without a curvature correction. Most of the rest comes from Q2. Its collector sits at ``pc``, two PMOS gate voltages under ``vdd``, and its collector-base voltage grows from 0.80 V at −40 °C to 1.31 V at 125 °C at tt as VBE and the PMOS gate voltages fall, which raises its collector current against that of the diode-connected Q1. On a schematic of the core drawn for the study, lowering ``vdd`` to 2.8, 2.5 and 2.3 V lowered that voltage and gave 9.6, 8.0 and 7.8 % against 19.4 % at 3.3 V. An NMOS cascode under Q2 that would hold its collector near its base, with its gate on ``vbg`` or on taps 50 and 45 of R2, lost the operating point of the sweep at tt and ff_cold and found the zero-current state at ss_hot, and was not kept. By hand, even ``vbg`` lies only IPTAT × R2 = 0.30 V above ``b`` at −40 °C, less than the cascode's gate voltage of about 0.6 V, so such a cascode puts Q2's collector under its base there. The runs did not show at which point of the sweep the operating point was lost. A gate one NMOS gate voltage above ``b`` would need a diode-connected NMOS in the branch of Q1, which would raise ``vbg`` by that voltage and move the input of the reference chain's opamp, sized for about 1.02 V. ``signoff/pending`` lists the row as stretch:ptat_linearity.

The sweep runs upwards from −40 °C, and it does not find the operating point on every extraction. On the extraction of the clean-clone CI run of commit 169bfe3, ngspice's stepping failed after the first point at sf, and the sweep then kept ``vptat`` 8 to 16 % high and read ``ptat_linearity`` as 354.85 %. Swept down from 125 °C, the decks of that extraction and of the one before gave the same figures within 0.1 mV. The bench is not mended yet, and ``signoff/pending`` lists it with its runs as bench:ptat_sweep.

Start-up without the kick
-------------------------

The core's loop has a gain of about 8 at small currents, where the drop across R1 is negligible, so its zero-current state is unstable, and leakage alone can start it. In a scratch copy of commit 0bcca1c with the gate of ``kick`` tied to ``vss``, the extracted cell still started at every corner at −40 °C, but the 1 µs ramp at ss_hot settled 36.4 µs after its end instead of under 1 µs. The kick therefore keeps the start-up short where leakage is weakest, and the start-up rows do not depend on leakage.
