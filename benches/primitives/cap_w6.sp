group capacitances of cap_cmim_w6_l6_g2_4_2
* each group is driven in turn with the others at ac ground, and the current of vbottom
* gives its capacitance to the bottom plate alone, without its wiring to the substrate

vt1 t1 0 dc 0 ac 1
vt2 t2 0 dc 0 ac 0
vt3 t3 0 dc 0 ac 0
vbottom b 0 dc 0
xdut t1 t2 t3 b cap_cmim_w6_l6_g2_4_2
.control
set num_threads=1
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vbottom))) / (2 * pi * 1e6) * 1e15
alter vt1 acmag = 0
alter vt2 acmag = 1
ac lin 1 1meg 1meg
let c2 = abs(imag(i(vbottom))) / (2 * pi * 1e6) * 1e15
alter vt2 acmag = 0
alter vt3 acmag = 1
ac lin 1 1meg 1meg
let c3 = abs(imag(i(vbottom))) / (2 * pi * 1e6) * 1e15
* the two outer groups have two units each
let error = (ac1.c1 / c3 - 1) * 100
echo "c1_ff = $&ac1.c1"
echo "c2_ff = $&ac2.c2"
echo "c3_ff = $&c3"
echo "ratio_error_pct = $&error"
.endc
.end
