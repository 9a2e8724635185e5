transmitter eye with PRBS7 from a core buffer on vddl, through the 50 cm line, at the 100 ohm termination
* vbg is an ideal source at the ptat_bias sizing's value for the corner, as in the dc bench
.include $ROOT/build/sizing/lvds_ref.param
.include $ROOT/blocks/lvds_tx/benches/test_load.sp
* signoff drops this line and brings the kit's cells itself; other runs find the file on the
* sourcepath that the kit's .spiceinit sets
.include sg13g2_stdcell.spice

* the generated source drives the buffer's input, so the PRBS7 bits have one source
.subckt prbs7_source din
.include $ROOT/blocks/lvds_tx/benches/prbs7_din.inc
.ends

.param bitrate=1e9
.param din_edge=60p
.param din_high={vddl}
.param drive=4
* 16 bits of lead-in, 127 of pattern and one more, because the line delays the last bit past 143 UI
.csparam rate={bitrate}
.csparam stop={144 / bitrate}

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vdriver vdriver 0 {vddl}
vvbg vbg 0 {vbg}

xpattern pattern prbs7_source
.if (drive == 2)
xdriver din pattern vdriver 0 sg13g2_buf_2
.elseif (drive == 4)
xdriver din pattern vdriver 0 sg13g2_buf_4
.elseif (drive == 8)
xdriver din pattern vdriver 0 sg13g2_buf_8
.elseif (drive == 16)
xdriver din pattern vdriver 0 sg13g2_buf_16
.else
* ngspice stops at the unknown function, so another drive fails the run instead of leaving din open
bdriver din 0 v=no_buffer_for_drive(drive)
.endif
cwire din 0 10f

xdut din vbg outp outn vdd vddl 0 lvds_tx
xload outp outn rxp rxn test_load

* KLU, because with the default sparse solver the extracted cell and the line ran 2 to 4 times
* slower and gave the same figures
.options klu
* every net starts at the schematic's operating point for the first din level, because the
* Newton step from 0 V diverges on this cell and the stepping aids after it do not always recover
.include $ROOT/build/sizing/lvds_tx_start_high.inc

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
