level shifter delays on a lone 1 ns pulse of din
* din is an ideal pulse at vddl levels and out carries the pre-driver's first stage as a capacitor
.include $ROOT/build/sizing/lvds_shifter.param

vsup vdd 0 {vdd}
vlow vddl 0 {vddl}
* a lone bit after 2 ns low: 1 ns from the middle of the rising edge to the middle of the falling one
vdin din 0 pwl(0 0 2n 0 2.05n {vddl} 3.0n {vddl} 3.05n 0)
xdut din out vdd vddl 0 lvds_shifter
cout out 0 {shifter_load}

.control
set num_threads=1
tran 1p 6n 0 2p

* an output that does not flip leaves a measure without a value, which voids the run
meas tran in_rise when v(din)={vddl/2} rise=1
meas tran in_fall when v(din)={vddl/2} fall=1
meas tran out_rise when v(out)={vdd/2} rise=1
meas tran out_fall when v(out)={vdd/2} fall=1
let up = (out_rise - in_rise) * 1e12
let down = (out_fall - in_fall) * 1e12
echo "delay_ps = $&up"
echo "delay_ps = $&down"
* a positive figure shortens a high bit by that much
let dcd = up - down
echo "dcd_ps = $&dcd"
.endc
.end
