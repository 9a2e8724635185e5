resistance and tap ratio of rstring_rppd_w1_l9p5_n4
* the string stands across the corner's supply, from T4 to T0 and the grounded ring

vtop t4 0 {vdd}
xdut 0 t1 t2 t3 t4 0 rstring_rppd_w1_l9p5_n4
.control
set num_threads=1
op
let resistance = -v(t4) / i(vtop) / 1000
let error = (2 * v(t2) / v(t4) - 1) * 100
echo "resistance_kohm = $&resistance"
echo "tap_error_pct = $&error"
.endc
.end
