transmitter common-mode step response through the line
.include $ROOT/build/sizing/lvds_ref.param
.include $ROOT/blocks/lvds_tx/benches/test_load.sp

* Step size. The stage's common-mode output resistance R is about 1.4 kohm and the line adds
* 120 pF, whose pole (1.2 MHz) the compensation zero cancels. With the crossover at r = 0.28 of
* that pole, VOS first rises by 2 x 10 uA x R x r^(r / (1 - r)) = 28 mV x 0.61 = 17 mV. The pair's
* tanh (gm/Id 10.9 /V) is then within 1 % of linear, and the sink moves by 20 uA of the +-450 uA
* that the amplifier can steer, so the loop stays linear.
.param istep=10u start=100n rise=10n

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vvbg vbg 0 {vbg}
vdin din 0 0
xdut din vbg outp outn vdd vddl 0 lvds_tx

* Start values for the operating point with din low, near those of a nominal run. With the
* level shifter's latch alone set, 27 of the 200 mismatch runs of the dc bench failed their
* operating point; with these, about a third of the ff_cold runs still do (doc/lvds_tx.rst).
* Each latch node stands on a line of its own with a plain number, because ngspice passes over a
* line whose node is absent but fails on an expression there or on a line of two.
.nodeset v(xdut.xshifter.latch_a)=3.3
.nodeset v(xdut.xshifter.latch_b)=0
.nodeset v(outp)=1.05 v(outn)=1.45 v(xdut.vcm_ref)=1.25 v(xdut.shifted)=0
.nodeset v(xdut.ref_source)=2.4 v(xdut.ref_fixed)=0.9 v(xdut.ref_cmfb)=2.6
.nodeset v(xdut.ref_control)=0.9 v(xdut.tail_p)=1.8 v(xdut.tail_n)=0.9
.nodeset v(xdut.gp_outp)=3.3 v(xdut.gn_outp)=3.3 v(xdut.gp_outn)=0 v(xdut.gn_outn)=0

* the same current into each pin, from one control voltage that the waveform keeps
vkick kick 0 pwl(0 0 {start} 0 {start + rise} 1)
gstep_p 0 outp kick 0 {istep}
gstep_n 0 outn kick 0 {istep}

xload outp outn rxp rxn test_load

.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 5 us after the step at a 5 ns step, because every time point of the extracted cell is costly
* and the loop settles within 2 us at every corner; the line holds the step to its 3 ns delay
tran 1n 5.1u 0 5n
wrdata cmfb.txt v(kick) v(outp) v(outn)

* ngspice's own extremes after the step, to compare with the post script; the low one is
* taken from 20 ns after the step so that the level before it does not count
let vos = (v(outp) + v(outn)) / 2
meas tran vos_end avg vos from=4.1u to=5.1u
meas tran vos_high max vos from=100n to=5.1u
meas tran vos_low min vos from=120n to=5.1u
let meas_peak_mv = (vos_high - vos_end) * 1000
let meas_dip_mv = (vos_end - vos_low) * 1000
let meas_overshoot_pct = 100 * meas_dip_mv / meas_peak_mv
echo "meas_peak_mv = $&meas_peak_mv"
echo "meas_dip_mv = $&meas_dip_mv"
echo "meas_overshoot_pct = $&meas_overshoot_pct"
.endc
.end
