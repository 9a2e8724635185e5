Common-mode amplifier
=====================

``lvds_cmamp`` holds the output common mode of ``lvds_tx``. Two 10 kΩ rppd resistors from ``outp`` and ``outn`` give the common mode at their midpoint ``cm``, and a thick-oxide PMOS differential pair with an NMOS mirror load compares it with ``vcm_ref``. The amplifier output ``ctrl`` drives an NMOS device with rppd source degeneration, whose drain current is mirrored 1 : 4 by a PMOS mirror into ``ref_control``, the diode of the stage's controlled sink mirror (1 : 6). A rise of the common mode raises ``ctrl``, the current into ``ref_control`` and the controlled sink current, which pulls the common mode back. The loop is compensated at ``ctrl`` by two cap_cmim units in series with rppd.

The 25 µA bias from the reference chain flows out of ``ibias`` through a PMOS diode of 32 units, and one unit of the same mirror gives the pair a tail of 0.78 µA.

The cell is drawn by ``blocks/lvds_tx/cmfb.py`` from the library's primitives, and its template is ``blocks/lvds_tx/lvds_cmamp.spice.j2``. Both read the ``cmfb`` key of the sizing, which ``size_cmfb`` in ``blocks/lvds_tx/sizing.py`` computes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``outp``, ``outn``
     - Metal1
     - ends of the sense string, to the stage outputs
   * - ``vcm_ref``
     - Metal2
     - common-mode reference, a gate of the pair
   * - ``ibias``
     - Metal2
     - PMOS diode, 25 µA drawn out of the pin by the reference chain
   * - ``ref_control``
     - Metal2
     - output current into the diode of the controlled sink mirror
   * - ``vdd``
     - Metal4, 2 µm
     - 3.3 V supply
   * - ``vss``
     - Metal4, 2 µm
     - ground and substrate

The output is a current so that it can be tied straight to ``ref_control`` of ``lvds_stage``. It is 87.5 µA at the nominal common mode and covers 13 µA to 162 µA, the controlled reference for a mismatch of 15 % either way between tail source and sink. That range takes 3.7 mV of input at tt and 7.5 mV at ss_hot, where the current flattens near its top.

Design
------

The loop gain is the pair's transconductance times the impedance at ``ctrl``, times the transconductance G from ``ctrl`` to the sink current, times the impedance of the output common mode. That impedance is the output resistance R of the tail source and sink in parallel with the load capacitance, which is 1 pF with bare pads and 120 pF with the line (60 pF on each output). R is about 1.4 kΩ, so the line puts a pole near 1 MHz and bare pads one near 70 MHz.

The amplifier output is the dominant pole. Its crossover, gm R G / (2π C), is held to half the line pole, and the series resistor places the compensation zero on the line pole. With the line the zero cancels that pole and the loop stays of first order. With bare pads the loop gain above the zero flattens at the crossover over the zero frequency, about 0.25, so it never rises through 0 dB again before the fast poles. The same choice keeps the crossover under 1 MHz with the line.

G cannot be small, because the output must swing the whole range of the controlled sink (about 1 mA) within the 1 V or so that ``ctrl`` can move under the pair. The degeneration sets G to about 1.15 mS and makes it depend little on the corner. The pair's transconductance is kept down to 4.3 µS with a tail of 0.78 µA and 4 µm gates, so that a capacitor that Magic's generator draws in two units of 30 µm × 30 µm, its largest, is enough.

A PMOS input pair is used because its source sits about 0.9 V above a common mode of 1.25 V, which leaves the tail more than 0.7 V at ``vdd`` of 3.0 V. An NMOS pair would leave its tail about 0.3 V at ff_cold with VOS at 1.125 V, and would need a second mirror from the PMOS diode at ``ibias``.

Sizing
------

``size_cmfb`` takes the gm/Id of the pair, the load and the drive device from kit simulations at tt at their operating currents, and the output resistance of the stage's tail parts from their ``gds`` at the sizing's drain voltages. It rounds the degeneration and the zero resistor to whole segments of rppd (0.5 µm × 15 µm, 7.69 kΩ) and the capacitor to whole cap_cmim units.

.. list-table::
   :header-rows: 1

   * - part
     - device
     - size
     - operating point at tt
   * - sense resistors
     - rppd
     - one string of 8 segments of 1 µm × 9.5 µm, midpoint tap
     - 2 × 10.04 kΩ
   * - bias and tail
     - ``sg13_hv_pmos``
     - mirror 32 : 1, units of 2 × 1.2 µm / 0.5 µm
     - 25 µA, tail 0.78 µA
   * - pair
     - ``sg13_hv_pmos``
     - 4 fingers of 1.2 µm / 4 µm a side, ABBA
     - gm/Id 10.9 /V, gm 4.27 µS
   * - load
     - ``sg13_hv_nmos``
     - mirror 2 : 2, units of 2 × 1.2 µm / 4 µm
     - gm/Id 15.7 /V
   * - drive
     - ``sg13_hv_nmos``
     - 4 fingers of 2 µm / 1 µm
     - 21.9 µA, gm/Id 8.3 /V
   * - degeneration
     - rppd
     - 2 segments
     - 15.4 kΩ
   * - output mirror
     - ``sg13_hv_pmos``
     - mirror 1 : 4, units of 2 × 2 µm / 0.5 µm
     - 87.5 µA out
   * - zero resistor
     - rppd
     - 6 segments
     - 46.1 kΩ
   * - capacitor
     - cap_cmim
     - 2 units of 30 µm × 30 µm
     - 2.75 pF

The degeneration and the zero resistor are one string of 8 segments, with ``vss`` on the tap after the second segment. The capacitor's top plate is on ``ctrl`` and its bottom plate on the zero resistor.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - hand
     - simulated
   * - output resistance of the stage, common mode
     - 1.08 kΩ (tail ``gds`` alone)
     - 1.43 kΩ (whole stage schematic)
   * - G, ``ctrl`` to sink current
     - 1.15 mS
     -
   * - amplifier unity-gain frequency, gm / (2π C)
     - 248 kHz
     - 267 kHz (schematic), 261 kHz (extracted)
   * - loop crossover with the line
     - 308 kHz
     - 339 kHz
   * - line pole and zero
     - 1,227 kHz and 1,257 kHz
     -
   * - loop gain above the zero, bare pads
     - 0.25
     -
   * - input offset, one sigma
     - 3.56 mV (pair 1.47 mV, load 3.24 mV)
     - 3.45 mV

The unity-gain frequency lies 8 % above gm / (2π C) on the schematic and 5 % above it after extraction, and ``tests/test_cmamp.py`` holds the schematic within 15 % of the hand figure. The hand output resistance takes the tails' ``gds`` alone, at the drain voltages that the sizing leaves them at ss_hot. At the stage's drain voltages at tt the same deck gives 1.15 kΩ, and the switches in series with the tails account for the rest.

Layout
------

The bias mirror is placed on top, the pair and the output mirror below it, then the load and the drive device with their rings' bottoms in line, the two resistor strings, and the two capacitor units at the bottom. Each MOS primitive and each resistor string has its own tap ring. Signals run on Metal3 columns from bar to bar, ``vdd`` on Metal4 over the bias mirror's source bar and ``vss`` on Metal4 along the bottoms of the load and drive rings. The capacitor's top plates are joined on TopMetal1 and reach ``ctrl`` through a TopVia1 beside them. The cell measures 5,220 µm² and is clean in DRC, LVS and extraction.

Testbench
---------

The ``cmamp`` bench (``blocks/lvds_tx/benches/cmamp.sp``) ties ``outp`` and ``outn`` together to ``cm``, feeds ``vcm_ref`` at 1.25 V and ``ibias`` with an ideal 25 µA, and loads ``ref_control`` with one reference unit of the controlled sink mirror. A voltage source drives ``cm``. A dc sweep from 1.1 V to 1.4 V in 2 mV steps finds roughly where the output current crosses 13 µA and 162 µA, and a second sweep in 20 µV steps from 1 mV below the first crossing to 1 mV above the second finds by interpolation where it crosses 13 µA, the sink's nominal reference of 87.5 µA and 162 µA. The offset is ``cm`` minus ``vcm_ref`` at the nominal crossing, and the range figures are the shifts of ``cm`` from there to the other two. The gain and unity-gain frequency are taken from ``ctrl`` over ``cm`` in an ac sweep at the nominal crossing.

An earlier form of the bench held the output at 87.5 µA with a behavioural loop through a filter with a pole at a nanohertz. In the CI run of commit ceaf7dc one of its operating points converged only by ngspice's transient fallback, and at ff_cold ngspice had not finished after 30 minutes. Its loop had a gain of 1 kΩ from the current error to ``cm``, so an offset of 2.5 mV left the output 2.5 µA short of the reference, and the range figures were taken short of 162 µA and 13 µA by a few µA as well. The swept bench reads the offset about 0.06 mV higher and ``cmamp_range_high`` at ss_hot 5.0 mV where the loop gave 2.6 mV, because the output current flattens near 162 µA at that corner.

The offset budget follows from the 50 mV of ``dvos`` at 3 sigma, which is split evenly. The sense resistors take 25 mV. Their mismatch moves VOS by VOD / 2 times their relative difference between the two states, which the rppd mismatch terms put at 2.1 mV at 3 sigma. The amplifier takes the other 25 mV. Its offset moves VOS alike in both states, so it enters the VOS window rather than ``dvos``, and takes 25 mV of the 125 mV half-window, of which 8 mV may be systematic.

Results
-------

The figures below are from ``signoff sim signoff/lvds_tx.toml cmamp -j 8`` at commit c15728b, on the extracted netlist with wire resistance and capacitance. The mismatch rows give the mean ± 3 sigma over 40 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - ``cmamp_gain`` (dB)
     - at least 40
     - 48.73
     - 48.94
     - 48.19
     - 48.87
     - 48.57
   * - ``cmamp_ugf`` (kHz)
     - 120 to 500
     - 261.0
     - 183.8
     - 357.3
     - 264.5
     - 257.3
   * - ``cmamp_offset`` (mV)
     - ±8
     - 2.55
     - 3.04
     - 2.25
     - 2.49
     - 2.61
   * - ``cmamp_offset_mismatch`` (mV)
     - ±25
     - −7.73 to 12.96
     - −7.39 to 13.61
     - −7.73 to 12.35
     - −7.65 to 12.76
     - −7.82 to 13.17
   * - ``cmamp_range_high`` (mV)
     - 0 to 10
     - 1.56
     - 4.99
     - 1.40
     - 1.57
     - 1.57
   * - ``cmamp_range_low`` (mV)
     - −10 to 0
     - −2.17
     - −2.49
     - −2.00
     - −2.13
     - −2.22
   * - ``cmamp_range_high_mismatch`` (mV)
     - 0 to 10
     - 1.47 to 1.68
     - −1.10 to 12.03
     - 1.31 to 1.51
     - 1.47 to 1.68
     - 1.47 to 1.68
   * - ``cmamp_range_low_mismatch`` (mV)
     - −10 to 0
     - −2.35 to −2.02
     - −2.67 to −2.33
     - −2.17 to −1.86
     - −2.30 to −1.98
     - −2.40 to −2.06

Every row is met at every corner but ``cmamp_range_high_mismatch`` at ss_hot, which is listed in ``signoff/pending``. At ss_hot the output current flattens as it nears 162 µA. Over the nominal sweep it reaches 158 µA at 1.256 V, 164 µA at 1.260 V and 201 µA at 1.4 V, with ``ctrl`` at 1.84 V of the 2.08 V it reaches at the top. Of the 40 samples the shift to 162 µA lies between 2.97 mV and 11.64 mV, and four need more than 9.7 mV. The rows under mismatch were added after that sweep had shown them. A source and sink mismatch of 15 % at ss_hot would then leave VOS up to 12 mV off at 3 sigma, against the 10 mV that the row allows.

Over 40 samples the offset has a mean of 2.61 mV and a sigma of 3.45 mV at tt (2.31 to 3.11 mV and 3.35 to 3.50 mV over the corners), against a Pelgrom estimate of 3.56 mV. The mean is mostly systematic. ``ctrl`` sits at 1.23 V to drive the degenerated device while the load diode sits at 0.63 V, and 48.7 dB of gain refers the difference to the input as 2.2 mV. The cell draws 134 µA from ``vdd`` at tt, of which 25 µA is the bias and 87.5 µA the current into the stage's sink reference.

Loop margin
-----------

``blocks/lvds_tx/cmfb_loop.py`` takes the open-loop phase margin of the whole common-mode loop through ``glaprim/sim.py`` on the rendered schematics of ``lvds_stage`` and ``lvds_cmamp``. The stage's gates are static in one state, its tail references and ``vcm_ref`` are ideal, 100 Ω is placed across the outputs, and in the run below each output carried 0.5 pF for bare pads or a lumped 60 pF for the line. The study now places the test load with its LTRA line instead of the 60 pF, and its figures with the line are in the common-mode loop page. ``glaprim/loop.py`` breaks the loop at the pair's sensing gate in a copy of the amplifier's netlist: a 1 MH inductor keeps the loop closed for the operating point, and a 1 mF capacitor brings the ac test signal to the gate. The loop gain is the sense midpoint over the gate, negated. The gate's own capacitance (about 0.1 pF) leaves the midpoint, whose 5 kΩ it would put a pole on near 300 MHz. A case whose VOS is not within 1.2 to 1.3 V fails before its margin is read, and the margin is the least over every 0 dB crossing.

The table is from ``python3 -m blocks.lvds_tx.cmfb_loop --root build`` after ``.ci/run`` on a clean clone at commit b86036d. It is the first and only attempt, because every case met 45°, so the compensation was not changed.

.. list-table::
   :header-rows: 1

   * - corner
     - load
     - phase margin (°)
     - crossover (kHz)
     - VOS (V)
     - current into ``ref_control`` (µA)
   * - tt
     - bare pads
     - 103.2
     - 365.0
     - 1.2527
     - 93.0
   * - tt
     - 60 pF
     - 82.5
     - 339.0
     - 1.2527
     - 93.0
   * - ss_hot
     - bare pads
     - 102.3
     - 270.3
     - 1.2532
     - 95.9
   * - ss_hot
     - 60 pF
     - 82.6
     - 253.1
     - 1.2532
     - 95.9
   * - ff_cold
     - bare pads
     - 103.7
     - 488.1
     - 1.2523
     - 91.8
   * - ff_cold
     - 60 pF
     - 81.3
     - 446.9
     - 1.2523
     - 91.8
   * - sf
     - bare pads
     - 103.3
     - 371.1
     - 1.2528
     - 100.9
   * - sf
     - 60 pF
     - 82.3
     - 343.6
     - 1.2528
     - 100.9
   * - fs
     - bare pads
     - 103.1
     - 360.3
     - 1.2527
     - 85.0
   * - fs
     - 60 pF
     - 82.7
     - 335.4
     - 1.2527
     - 85.0

The loop has 51 dB of gain at dc and its dominant pole near 1 kHz. With bare pads the margin exceeds 90° because the crossover lies near the zero. With bare pads at tt the gain is −15 dB at 10 MHz and −25 dB where the phase passes −180° near 100 MHz. The 60 pF stand for the line only below 20 MHz, and its quarter-wave resonances from about 80 MHz fall where the loop gain with 60 pF is under −50 dB.

Verification
------------

``tests/test_cmamp.py`` builds the block and checks the ports on metal, the subcircuit header, the bounding box, that every gate lies in one of the five closed rings and that no subcircuit of the project carries ``m=``. It compares the schematic's unity-gain frequency at tt with gm / (2π C) from the sizing, and runs the loop study at tt, where both loads must give at least 45° with a crossover under 1 MHz. ``tests/test_loop.py`` holds the margin reader to the exact margin of three second-order loops, refuses a loop that never crosses 0 dB, one that starts below it and one of positive feedback, takes the least margin of two crossings in both orders, and fails on a missing, short, garbled or non-finite gain file and on a break at an instance or pin that is not there.

The transient overshoot rows of the ``cmfb`` and ``cmfb_pads`` benches on ``lvds_tx`` are described in the common-mode loop page. Not covered yet: the offset of the whole loop with mismatch in the stage.
