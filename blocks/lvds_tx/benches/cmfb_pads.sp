transmitter common-mode step response into bare pads
.include $ROOT/build/sizing/lvds_ref.param

* Step size. The stage's common-mode output resistance is about 1.4 kohm, and the loop gain
* above its compensation zero is about 0.25, so with bare pads VOS first jumps by about
* 2 x 10 uA x 1.4 kohm / 1.25 = 23 mV (33 mV at ss_hot). The pair's tanh (gm/Id 10.9 /V) is then
* within about 1 % of linear, and the sink moves by 20 uA of the +-450 uA that the amplifier can
* steer, so the loop stays linear.
.param istep=10u start=100n rise=10n

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vvbg vbg 0 {vbg}
vdin din 0 0
xdut din vbg outp outn vdd vddl 0 lvds_tx

* every net starts at the schematic's operating point for the first din level, because the
* Newton step from 0 V diverges on this cell and the stepping aids after it do not always recover
.include $ROOT/build/sizing/lvds_tx_start_low.inc

* the same current into each pin, from one control voltage that the waveform keeps
vkick kick 0 pwl(0 0 {start} 0 {start + rise} 1)
gstep_p 0 outp kick 0 {istep}
gstep_n 0 outn kick 0 {istep}

cpad_p outp 0 0.5p
cpad_n outn 0 0.5p
rload outp outn 100

* KLU, because the default sparse solver spent more than half of the run factoring the extracted cell
.options method=gear klu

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
