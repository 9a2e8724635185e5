resistance and tap ratio of rstring_rhigh_w0p5_l20_n6
* the string stands across the corner's supply, from T6 to T0 and the grounded ring

vtop t6 0 {vdd}
xdut 0 t1 t2 t3 t4 t5 t6 0 rstring_rhigh_w0p5_l20_n6
.control
set num_threads=1
op
let resistance = -v(t6) / i(vtop) / 1000
let error = (2 * v(t3) / v(t6) - 1) * 100
echo "resistance_kohm = $&resistance"
echo "tap_error_pct = $&error"
.endc
.end
