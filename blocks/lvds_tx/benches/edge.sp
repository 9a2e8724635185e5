transmitter edges and duty cycle at the termination through the test load
.include $ROOT/build/sizing/lvds_ref.param
.include $ROOT/blocks/lvds_tx/benches/test_load.sp

* din is at vdd levels until the level shifter is placed, then {vddl}
.param din_high={vdd}
.param bit=5n

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vvbg vbg 0 {vbg}

* from the operating point at din low, lead-in bits 1 0 and the measured bits 1 0 1 0 1 0 1 0;
* five pulses, so din stays low after the last bit
vdin din 0 pulse(0 {din_high} 0.5n 50p 50p {bit - 50p} {2 * bit} 5)

xdut din vbg outp outn vdd 0 lvds_tx
xload outp outn rxp rxn test_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the last bit reaches the termination about 3.5 ns after din and is read up to 90 % of its length
tran 10p 54n 0 10p
wrdata edge.txt v(din) v(rxp) v(rxn)
.endc
.end
