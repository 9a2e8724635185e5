bias and temperature cell: vptat after a vdd ramp from 0 V, against the operating point of the running cell
.param ramp=1u
.csparam stop={ramp + 200u}
* steps of ramp/100 read the settling within 2.1 % of a run at 2 ns steps, and the cap of 1 us is
* there because steps of 10 us stopped 10 of 132 runs of 1 ms ramps as the core started
.csparam step={min(ramp/100, 1u)}
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xdut vbg vptat vdd 0 ptat_bias

* the running operating point is found apart from the ramp, near the running state, because the
* core also has a zero-current one; the transient starts from every node at 0 V and ignores these
.nodeset v(xdut.pg)={vdd - 0.75} v(xdut.pc)={vdd - 1.7} v(xdut.b)=0.65 v(vbg)=1.03 v(vptat)=0.55
+ v(xdut.e2)=0.055 v(xdut.x)=0
* KLU, because the default sparse solver took 18 s against 8.5 s with KLU for the 1 ms ramp at tt
.options klu
* Gear, because trapezoidal steps stopped 2 of 30 runs with a time step too small at an npn of the
* array, and read the settling at ss and -40 C as 0.83 us where Gear at 2 ns steps reads 0.68 us
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata running.txt v(vptat)
* a step argument of 10 us did not converge at the first point, so it stays at 0.1 us
tran 0.1u $&stop 0 $&step uic
wrdata startup.txt v(vptat) v(vdd)
.endc
.end
