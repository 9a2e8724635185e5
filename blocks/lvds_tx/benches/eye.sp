transmitter eye with PRBS7 through the 50 cm line, at the 100 ohm termination
* vbg is an ideal source at the ptat_bias sizing's value for the corner, as in the dc bench
.include $ROOT/build/sizing/lvds_ref.param
.include $ROOT/blocks/lvds_tx/benches/test_load.sp
.include $ROOT/blocks/lvds_tx/benches/prbs7_din.inc

.param bitrate=1e9
.param din_edge=50p
* din swings to vdd until the level shifter is placed, then to vddl
.param din_high={vdd}
* 16 bits of lead-in, 127 of pattern and one more, because the line delays the last bit past 143 UI
.csparam rate={bitrate}
.csparam stop={144 / bitrate}

vsup vdd 0 {vdd}
vvbg vbg 0 {vbg}
xdut din vbg outp outn vdd 0 lvds_tx
xload outp outn rxp rxn test_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 10p

* the eye script reads the bit rate from the file, so it is never typed twice
let bitrate = time * 0 + rate
wrdata eye.txt v(rxp) v(rxn) v(din) i(vsup) bitrate
.endc
.end
