mirror ratio of mirror_hv_nmos_matched_r1_o4
* the output drain follows the reference drain, so channel-length modulation adds no error

vsup vdd 0 {vdd}
iref vdd r 20u
eout o1 0 r 0 1
xdut r o1 0 0 mirror_hv_nmos_matched_r1_o4
.control
set num_threads=1
op
let ratio = -i(eout) / 20e-6
let error = (ratio / 4 - 1) * 100
echo "ratio_error_pct = $&error"
.endc
.end
