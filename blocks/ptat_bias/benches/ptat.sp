bias and temperature cell: supply power at the corner, vbg and vptat at 27 C, vptat over temperature
vsup vdd 0 {vdd}
xdut vbg vptat vdd 0 ptat_bias

* the core also has a zero-current operating point, so every analysis starts near the running one
.nodeset v(xdut.pg)={vdd - 0.75} v(xdut.pc)={vdd - 1.7} v(xdut.b)=0.65 v(vbg)=1.03 v(vptat)=0.55
+ v(xdut.e2)=0.055 v(xdut.x)=0
* the local slope is taken over 5 C steps of about 10 mV, so each point is solved to far below that;
* KLU, because the default sparse solver took 78 s against 3 s with KLU on the extracted cell
.options reltol=1e-6 vntol=1e-10 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let power = -i(vsup) * v(vdd) * 1e6
let vbg_corner = v(vbg)
echo "power_uw = $&power"
echo "vbg_corner_v = $&vbg_corner"

option temp=27
op
let supply = -i(vsup) * 1e6
let vbg_27 = v(vbg)
let vptat_27 = v(vptat)
let dvbe = v(xdut.e2) * 1000
echo "vbg_v = $&vbg_27"
echo "vptat_v = $&vptat_27"
echo "supply_27_ua = $&supply"
echo "dvbe_27_mv = $&dvbe"

dc temp -40 125 5
wrdata sweep.txt v(vptat)
.endc
.end
