level shifter delays on a lone 1 ns pulse of din
* din is an ideal pulse at vddl levels and each output carries the pre-driver's first stage as a capacitor
.include $ROOT/build/sizing/lvds_shifter.param

vsup vdd 0 {vdd}
vlow vddl 0 {vddl}
* a lone bit after 2 ns low: 1 ns from the middle of the rising edge to the middle of the falling one
vdin din 0 pwl(0 0 2n 0 2.05n {vddl} 3.0n {vddl} 3.05n 0)
xdut din out out_b vdd vddl 0 lvds_shifter
cout out 0 {shifter_load}
coutb out_b 0 {shifter_load}

.control
set num_threads=1
tran 1p 6n 0 2p

* a latch that does not flip leaves a measure without a value, which voids the run
meas tran in_rise when v(din)={vddl/2} rise=1
meas tran in_fall when v(din)={vddl/2} fall=1
meas tran out_rise when v(out)={vdd/2} rise=1
meas tran out_fall when v(out)={vdd/2} fall=1
meas tran outb_fall when v(out_b)={vdd/2} fall=1
meas tran outb_rise when v(out_b)={vdd/2} rise=1
let up = (out_rise - in_rise) * 1e12
let up_b = (outb_fall - in_rise) * 1e12
let down = (out_fall - in_fall) * 1e12
let down_b = (outb_rise - in_fall) * 1e12
echo "delay_ps = $&up"
echo "delay_ps = $&up_b"
echo "delay_ps = $&down"
echo "delay_ps = $&down_b"
let dcd = (up + up_b - down - down_b) / 2
echo "dcd_ps = $&dcd"
* how far the rising output leads the falling one at each edge
let lead_rise = up_b - up
let lead_fall = down - down_b
echo "lead_ps = $&lead_rise"
echo "lead_ps = $&lead_fall"
.endc
.end
