transmitter output levels in both logic states, 100 ohm across the pins and no line
* vbg is an ideal source at the ptat_bias sizing's value for the corner, chosen by vdd in the
* parameter file, until ptat_bias is placed inside the cell
.include $ROOT/build/sizing/lvds_ref.param

.param start=100n hold=2.1u edge=100p
vsup vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvbg vbg 0 {vbg}
* din high from 0.1 us, low from 2.2 us; each state is held 2.1 us
vdin din 0 pwl(0 0 {start} 0 {start + edge} {vddl} {start + hold} {vddl} {start + hold + edge} 0)

rload outp outn 100
xdut din vbg outp outn vdd vddl 0 lvds_tx

* Gear integration, because the trapezoidal rule at a 20 ns step left VOD off by up to 8 mV and
* dvos by 6 mV against a 2 ns run; with Gear at 100 ns they agree with a Gear run at 2 ns within 0.01 mV.
* KLU, because the default sparse solver spent half of the run factoring the extracted cell.
.options method=gear klu
* every net starts at the schematic's operating point for the first din level, because the
* Newton step from 0 V diverges on this cell and the stepping aids after it do not always recover
.include $ROOT/build/sizing/lvds_tx_start_low.inc

.control
set num_threads=1
* the pwl corners are breakpoints, so the step is cut at both din edges and grows to 100 ns between them
tran 10n 4.3u 0 100n

* vos is read at the end of each state, and only counts when it moved less than the bound
* over the last 200 ns (2 mV/us, the vos_settled row)
let bound = 2
let names = 0
foreach state 1 0
  if $state = 1
    let t_read = 2.15e-6
  else
    let t_read = 4.25e-6
  end
  let t_before = t_read - 200e-9
  meas tran vp find v(outp) at=$&t_read
  meas tran vn find v(outn) at=$&t_read
  meas tran vp_before find v(outp) at=$&t_before
  meas tran vn_before find v(outn) at=$&t_before
  let signed = (vp - vn) * 1000
  let vod = abs(signed)
  let vos = (vp + vn) / 2
  let slope = abs(vos - (vp_before + vn_before) / 2) * 1000 / 0.2
  echo "vod_mv = $&vod"
  echo "signed_vod_mv_state_$state = $&signed"
  echo "vos_v = $&vos"
  echo "vos_slope_mv_us = $&slope"
  if $state = 1
    let vod_high = vod
    let vos_high = vos
  else
    let vod_low = vod
    let vos_low = vos
  end
end
let dvod = vod_high - vod_low
let dvos = (vos_high - vos_low) * 1000
echo "dvod_mv = $&dvod"
echo "dvos_mv = $&dvos"
.endc
.end
