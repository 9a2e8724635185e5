parallel rlc tank on 1.25 V under a current step, a loop of known damping for the overshoot script
* zeta = sqrt(L / C) / (2 R) = 1326 / 3316 = 0.4, natural frequency 1 MHz
.param istep=10u start=1u rise=10n
vbias bias 0 1.25
ltank outp bias 211.1u
rtank outp bias 1658
ctank outp 0 120p
rsame outp outn 1m
vkick kick 0 pwl(0 0 {start} 0 {start + rise} 1)
gstep_p 0 outp kick 0 {istep}
gstep_n 0 outn kick 0 {istep}
.control
set wr_singlescale
set wr_vecnames
tran 1n 20u 0 1n
wrdata cmfb.txt v(kick) v(outp) v(outn)
let vos = (v(outp) + v(outn)) / 2
meas tran vos_end avg vos from=19u to=20u
meas tran vos_high max vos from=1u to=20u
meas tran vos_low min vos from=1.02u to=20u
let meas_peak_mv = (vos_high - vos_end) * 1000
let meas_dip_mv = (vos_end - vos_low) * 1000
let meas_overshoot_pct = 100 * meas_dip_mv / meas_peak_mv
echo "meas_peak_mv = $&meas_peak_mv"
echo "meas_dip_mv = $&meas_dip_mv"
echo "meas_overshoot_pct = $&meas_overshoot_pct"
.endc
.end
