resistance and tap ratio of rstring_rhigh_w0p5_l20_n6
* T0 and the ring are grounded and T6 is held at 1 V, so the tap T3 sits at 0.5 V

vtop t6 0 1
xdut 0 t1 t2 t3 t4 t5 t6 0 rstring_rhigh_w0p5_l20_n6
.control
set num_threads=1
op
let resistance = -1 / i(vtop) / 1000
let error = (v(t3) / 0.5 - 1) * 100
echo "resistance_kohm = $&resistance"
echo "tap_error_pct = $&error"
.endc
.end
