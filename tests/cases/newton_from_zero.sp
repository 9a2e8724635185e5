transmitter operating point by Newton's method alone, from 0 V or from the start nodesets
.include $ROOT/build/sizing/lvds_ref.param

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vvbg vbg 0 {vbg}
vdin din 0 0
rload outp outn 100
xdut din vbg outp outn vdd vddl 0 lvds_tx

.control
set num_threads=1
* the direct Newton iteration alone: no gmin or source stepping and no transient operating point
optran 1 0 0 0 1u 0
op
print outp outn
.endc
.end
