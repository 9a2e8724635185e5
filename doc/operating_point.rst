Operating point
===============

Every bench of the extracted ``lvds_tx`` starts its operating point from the operating point of the schematic. ``blocks/lvds_tx/start.py`` runs the rendered schematic ``build/spice/lvds_tx.spice`` with the ``start`` deck (``blocks/lvds_tx/benches/start.sp``: the ``dc`` bench's sources and 100 Ω load, ``din`` held at one level) and writes the node voltages as ``.nodeset`` lines into ``build/sizing/lvds_tx_start_low.inc`` and ``build/sizing/lvds_tx_start_high.inc``. The build runs it after ``lvds_tx``, so a fault build that patches the sizing gets a start of its own.

Each file holds one set for each ``vdd`` of the corners, taken at the first corner of that ``vdd`` (ss_hot for 3.0 V, tt for 3.3 V, ff_cold for 3.6 V), and an ``.if`` on the bench's ``vdd`` picks the set. A set names ``outp``, ``outn`` and every net of ``lvds_tx`` and of its five blocks, each under its schematic name (``xdut.xshifter.latch_a``) and its flat name (``xdut.xshifter_latch_a``). ngspice warns and ignores a name the netlist lacks, so one file serves the schematic, the extracted netlist and a copy with a layout fault (see Layout faults below). The nets inside the primitives and the taps of the resistor strings have no name in the extracted netlist and start from 0 V. The taps get no nodeset on the schematic either, because KLU stopped the ``edge`` bench at a nodeset on one of them (``xcmamp.res1``). Of each net the extracted netlist splits into pieces, only the piece that keeps the net's name is set.

.. list-table::
   :header-rows: 1

   * - bench
     - start file
     - first ``din`` level
   * - ``dc``, ``edge``, ``cmfb``, ``cmfb_pads``
     - ``lvds_tx_start_low.inc``
     - low
   * - ``eye``
     - ``lvds_tx_start_high.inc``
     - high, the first bit of the lead-in

The schematic itself is solved by gmin stepping from 0 V (``.options noopiter``), and the generator fails when ngspice stops, prints an error or a value that is no number, or when the outputs disagree with ``din`` (``outp`` above ``outn`` with ``din`` high).

Why the start is needed
-----------------------

Newton's method from 0 V does not find the transmitter's operating point. On the rendered schematic alone, with gmin stepping, source stepping and the transient operating point switched off, the direct iteration ends in NaN at all five corners (``tests/cases/newton_from_zero.sp``). On ``lvds_ref`` alone it runs the reference loop's nodes off to hundreds of volts (``ndiode`` at −512 V, ``n1`` at +51 V after 100 iterations at ff_cold). The same held at ff_cold for the extracted cell with and without the level shifter. Every operating point therefore came from ngspice's aids, which run in turn after the failed direct iteration: dynamic gmin stepping, true gmin stepping, source stepping, and the transient operating point from 0 V at full supplies.

With the level shifter placed, those aids failed in 17 of the 205 ``dc`` decks of one extraction (7 at ff_cold, 8 at fs, 2 at sf). The sign-off runs of commit 16f3357, without the shifter, found all 205. Which decks failed followed no single node. On the extracted netlist of one failing deck (ff_cold, sample 4), shorting the wiring of the latch nets alone made the aids succeed, shorting the wiring of every net of the shifter made them fail again, and skipping the direct iteration made them succeed. The same skip made 12 of the first 55 decks fail, 10 of which had converged before. The outcome depends on the order and the values of the matrix, and both change from one extraction of a GDS file to the next (see below). That is why the corners that failed changed between runs of one design.

The level shifter has no second operating point. From the start of the opposite ``din`` level, 15 of 20 extracted decks converged, every one to the outputs and latch state that ``din`` sets, and 5 did not converge.

Candidates
----------

Each candidate was run as an ``op`` on the 205 ``dc`` decks that ``signoff sim signoff/lvds_tx.toml dc`` wrote at commit 257b1e8, eight at a time, with ngspice's limits by count and a time-out of 900 s as the only clock.

.. list-table::
   :header-rows: 1

   * - start
     - decks
     - failed
   * - 0 V, all of ngspice's aids (the benches as they were)
     - 205
     - 17
   * - 0 V, the direct iteration skipped (``noopiter``)
     - 55
     - 12
   * - power-up: ngspice's transient operating point with the supplies ramped over 2 µs, 8 µs at 10 ns steps (``optran 0 0 0 10n 8u 2u``)
     - 168
     - 8, 3 of them past 900 s
   * - the schematic's operating point of the same deck on every piece of every named net
     - 205
     - 0, all by the direct iteration
   * - the nominal corner's schematic operating point on the piece that keeps each net's name
     - 205
     - 0, all by the direct iteration
   * - the same, with the tt set at sf and fs
     - 82
     - 0, all by the direct iteration

The last two rows are the start in use. The extracted netlist differs from the schematic by its wiring resistance and capacitance and by mismatch, which move the nodes by millivolts to tens of millivolts, so Newton's method starts inside the region where it converges. The power-up was judged on the same decks and failed in 8, so no bench uses it.

The same ``dc`` bench with the start files found all 205 operating points by the direct iteration on a second extraction of the same design, in 7 min 15 s on eight cores, where the old start took 21 min 13 s on the first. The two runs agree at every corner within 0.005 mV for VOD and 0.02 mV for VOS, and exactly at tt (VOD 363.143 and 363.139 mV, VOS 1.25023 and 1.25069 V for ``din`` high and low).

Extraction
----------

Two extractions of one GDS file by ``signoff extract`` give different netlists. Three extractions of the ``lvds_tx`` of commit 16f3357 gave three files with different checksums and 6261, 6261 and 6258 wiring resistors. Two of commit 257b1e8 differed in 20,564 lines, with 8181 and 8187 resistors and 2067 and 2079 capacitors, and the pieces of ``vdd`` and ``vss`` carried other numbers. The netlists also differ in value, so figures of one design move a little between runs. The clean-clone CI runs of commits 4467a88 and a2f7ffb, which differ only in documents, built byte-identical GDS files of ``lvds_tx`` and gave an eye of 664.68 and 667.38 mV at tt, a rise of 86.30 and 85.12 ps at ff_cold and a ``dcd`` of 22.21 and 21.41 ps at ss_hot. Both runs found all 509 operating points of ``signoff/lvds_tx.toml`` (205 ``dc``, 10 ``eye``, 5 each of ``edge``, ``cmfb`` and ``cmfb_pads``, and the benches of the blocks), those of ``lvds_tx`` all by the direct iteration. The extraction is part of ``signoff``, so neither its order nor its values can be fixed here. The build is byte-reproducible (the GDS writers leave all dates at zero, ``tests/test_reproducible.py``), so two builds of one commit now feed the extraction the same file.

Layout faults
-------------

A layout fault fails LVS, so ``signoff`` cannot give its extracted netlist the schematic's names, and the nets keep Magic's names instead (``net_6_9_167_33__a_1380_33466``). Only the nets labelled in the top cell keep theirs. Up to and including commit 076c881 the top cell labelled its seven pins alone, so the start files set only ``outp`` and ``outn`` in a faulty copy, and its operating point came from ngspice's aids again. The CI run of 076c881 failed on this. In the fault ``cmfb_resistor_open_vos``, the ``dc`` deck at ff_cold stopped after gmin stepping, source stepping and the transient operating point, so ``vos`` had no value there and the fault counted as not caught. The CI run of the same commit on this machine caught it, with all five decks found by dynamic gmin stepping.

The top cell now labels every net that the start files set. The nets of ``lvds_tx`` itself are labelled on the port of the first block that its netlist puts on them, and each block records a place on each of its inner nets (``Cell.add_probe``) that the top cell labels under the flat name (``xcmamp_ctrl``). The labels are no ports (``Cell.add_label``), and LVS and the netlist's pins are as before. With them, the clean-clone CI run of commit d02f9b5 found all 10 operating points of the ``dc`` decks of its two simulated faults by the direct iteration, and caught all four faults. ``cmfb_resistor_open_vos`` moved VOS to between 1.397 V (ss_hot) and 1.461 V (ff_cold) with ``din`` high, above the specification's 1.375 V at every corner, and to between 1.042 V and 1.113 V with ``din`` low, under its 1.125 V. The labels lie on their own nets. In the good extraction of that run, the pieces that Magic named after each label all join the net of the label's name through the wiring resistors. Commit beb2c6d moved the labels of the nets of ``lvds_tx`` itself onto the blocks that its netlist names first, and a local ``signoff run --only lvs,pex,drc`` of it passed, with the same holding for all 55 labels.

As a measure of what the names are worth, the 205 ``dc`` decks of the good extraction of CI run C were started from the nets of ``lvds_tx`` itself alone, without the blocks' inner nets. The 18 that finished in the first 11 minutes, eight at a time, all needed dynamic gmin stepping, and the run was stopped there. With the full start, a whole ``dc`` deck, transient included, takes about 16 s of one core.

Power-up
--------

A power-up transient of the extracted transmitter stops with a time step too small while ``vdd`` passes 0.7 to 1.4 V in about half of the decks. The probe ramped ``vdd``, ``vddl`` and ``vbg`` from 0 V over 1 µs with ``din`` low and ran 1.6 µs with ``uic``, on the five corners and the first five mismatch samples of each (30 decks). Every stop names ``outp``, the first node after the sources.

.. list-table::
   :header-rows: 1

   * - netlist
     - integration, maximum step
     - stopped
   * - extracted ``lvds_tx``
     - Gear, 20 ns
     - 17 of 30
   * - extracted ``lvds_tx``
     - trapezoidal, 20 ns
     - 14 of 30
   * - extracted ``lvds_tx``
     - Gear, 5 ns
     - 6 of 30
   * - extracted ``lvds_tx`` without the level shifter (commit 16f3357)
     - Gear, 20 ns
     - 0 of 30
   * - schematic ``lvds_tx``
     - Gear, 20 ns
     - 2 of 30
   * - extracted, the shifter's output stage taken out and the pre-driver input held at 0 V
     - Gear, 20 ns
     - 0 of 30
   * - extracted, only the pass gate to ``reset`` taken out
     - Gear, 20 ns
     - 9 of 30
   * - extracted, only the two nand gates taken out
     - Gear, 20 ns
     - 4 of 30
   * - extracted, only ``watch``, ``slow`` and ``settled`` taken out
     - Gear, 20 ns
     - 10 of 30
   * - extracted, thin-oxide devices replaced by thick-oxide ones
     - Gear, 20 ns
     - 20 of 30
   * - extracted, the pre-driver input held at 0 V
     - Gear, 20 ns
     - 15 of 30

The shifter's output stage, whose gates all sit near their thresholds while the latch is undecided at low supply, is where the stops come from, and no single gate of it carries them alone. The sign-off benches do not power up, so they are not affected. The ``startup`` bench, which must, is not built yet, and the hazard is listed with it in ``signoff/pending``.

Verification
------------

``tests/test_start.py`` runs ``tests/cases/newton_from_zero.sp`` on the rendered schematic at ff_cold. Newton's method alone must stop with NaN from 0 V, and from ``lvds_tx_start_low.inc`` it must converge without gmin stepping to the outputs of the start file within 0.1 mV. ``tests/test_transmitter.py`` checks that every net of both start files is labelled in the top cell of the built ``lvds_tx`` and that each label lies on metal of its layer, and on a small cell that a probe is labelled under its flat name, moved with its instance, after the ports and with no ``port make``. Further cases check the flat and schematic names, that pins and nets inside primitives are left out, a start whose outputs disagree with ``din`` at either level, a solution with no net inside the cell or without ``outn``, and the ``.if`` thresholds with the sets given in either order.
