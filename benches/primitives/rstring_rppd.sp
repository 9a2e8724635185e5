resistance and tap ratio of rstring_rppd_w1_l9p5_n4
* T0 and the ring are grounded and T4 is held at 1 V, so the tap T2 sits at 0.5 V

vtop t4 0 1
xdut 0 t1 t2 t3 t4 0 rstring_rppd_w1_l9p5_n4
.control
set num_threads=1
op
let resistance = -1 / i(vtop) / 1000
let error = (v(t2) / 0.5 - 1) * 100
echo "resistance_kohm = $&resistance"
echo "tap_error_pct = $&error"
.endc
.end
