delta VBE of the two npn13G2 1:8 arrays
* every base and collector on vdd, so each unit is diode-connected; Q1 and the
* eight Q2 units carry the same emitter current, a density ratio of 8

vsup vdd 0 {vdd}
xnx1 vdd vdd vdd e1_nx1 e2_nx1 0 npn_array_1_8_nx1
i1_nx1 e1_nx1 0 0.28u
i2_nx1 e2_nx1 0 0.28u
xnx2 vdd vdd vdd e1_nx2 e2_nx2 0 npn_array_1_8_nx2
i1_nx2 e1_nx2 0 0.28u
i2_nx2 e2_nx2 0 0.28u
.control
set num_threads=1
op
let nx1 = (v(e2_nx1) - v(e1_nx1)) * 1000
let nx2 = (v(e2_nx2) - v(e1_nx2)) * 1000
let vbe = (v(vdd) - v(e1_nx1)) * 1000
echo "dvbe_nx1_mv = $&nx1"
echo "dvbe_nx2_mv = $&nx2"
echo "vbe_q1_nx1_mv = $&vbe"
.endc
.end
