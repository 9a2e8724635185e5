transmitter operating point of the schematic, the start of the extracted benches
.include $ROOT/build/sizing/lvds_ref.param

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vvbg vbg 0 {vbg}
vdin din 0 {din_level}
rload outp outn 100
xdut din vbg outp outn vdd vddl 0 lvds_tx

* gmin stepping from 0 V, because the direct Newton step from 0 V runs the reference
* loop's nodes to hundreds of volts and is singular on the sense resistors
.options noopiter

.control
set num_threads=1
op
print all
.endc
.end
