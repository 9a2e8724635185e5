mirror ratios of mirror_hv_pmos_w2_l0p8_r2_o3_1
* both output drains follow the reference drain, so channel-length modulation adds no error

vsup vdd 0 {vdd}
iref r 0 20u
eout1 o1 0 r 0 1
eout2 o2 0 r 0 1
xdut r o1 o2 vdd vdd mirror_hv_pmos_w2_l0p8_r2_o3_1
.control
set num_threads=1
op
let first = (i(eout1) / 20e-6 / 1.5 - 1) * 100
let second = (i(eout2) / 20e-6 / 0.5 - 1) * 100
echo "ratio_error_pct = $&first"
echo "ratio_error_pct = $&second"
* each output again under a name of its own, for the mismatch rows
echo "o1_error_pct = $&first"
echo "o2_error_pct = $&second"
.endc
.end
