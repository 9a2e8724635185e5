group capacitances of cap_cmim_w4_l4_g4_4
* each group is driven in turn with the other at ac ground, and the current of vbottom
* gives its capacitance to the bottom plate alone, without its wiring to the substrate

vt1 t1 0 dc 0 ac 1
vt2 t2 0 dc 0 ac 0
vbottom b 0 dc 0
xdut t1 t2 b cap_cmim_w4_l4_g4_4
.control
set num_threads=1
ac lin 1 1meg 1meg
let c1 = abs(imag(i(vbottom))) / (2 * pi * 1e6) * 1e15
alter vt1 acmag = 0
alter vt2 acmag = 1
ac lin 1 1meg 1meg
let c2 = abs(imag(i(vbottom))) / (2 * pi * 1e6) * 1e15
let error = (ac1.c1 / c2 - 1) * 100
echo "c1_ff = $&ac1.c1"
echo "c2_ff = $&c2"
echo "ratio_error_pct = $&error"
.endc
.end
