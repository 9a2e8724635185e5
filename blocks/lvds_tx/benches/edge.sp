transmitter edges and duty cycle at the termination through the test load
.include $ROOT/build/sizing/lvds_ref.param
.include $ROOT/blocks/lvds_tx/benches/test_load.sp

.param din_high={vddl}
.param bit=5n

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vvbg vbg 0 {vbg}

* from the operating point at din low, lead-in bits 1 0 and the measured bits 1 0 1 0 1 0 1 0;
* five pulses, so din stays low after the last bit
vdin din 0 pulse(0 {din_high} 0.5n 50p 50p {bit - 50p} {2 * bit} 5)

xdut din vbg outp outn vdd vddl 0 lvds_tx
xload outp outn rxp rxn test_load

* KLU, because with the default sparse solver the extracted cell and the line ran 2 to 4 times
* slower and gave the same figures
.options klu
* every net starts at the schematic's operating point for the first din level, because the
* Newton step from 0 V diverges on this cell and the stepping aids after it do not always recover
.include $ROOT/build/sizing/lvds_tx_start_low.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the last bit reaches the termination about 4.3 ns after din, the level shifter included, and is
* read up to 90 % of its length
tran 10p 56n 0 10p
wrdata edge.txt v(din) v(rxp) v(rxn)
.endc
.end
