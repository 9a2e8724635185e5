common-mode amplifier at its operating point, open loop
* both sense inputs are tied to cm, an ideal dc loop holds the output current at the controlled
* sink's reference, and the ac test signal is added to cm in series
.include $ROOT/build/sizing/lvds_stage.param

vsup vdd 0 {vdd}
vref vcm_ref 0 1.25
ibias ibias 0 25u

* one reference unit of the controlled sink mirror stands in for the stage
vsense ref_control diode 0
xdiode diode diode 0 0 sg13_hv_nmos w=20u l=0.45u ng=2

vtarget target 0 {iref_control}
bloop loop 0 v = 1.25 + 1000 * (v(target) - i(vsense))
* the filter leaves the loop open above a nanohertz; a series inductor and a coupling capacitor
* of that size cost the ac solution its precision on the schematic
rhold loop hold 1e9
chold hold 0 1
vtest cm hold dc 0 ac 1

xdut cm cm vcm_ref ibias ref_control vdd 0 lvds_cmamp
* from all zeros the first Newton step finds a singular rppd node at ss_hot
.nodeset v(xdut.ctrl)=1.2

.control
set num_threads=1
op
let offset = (v(cm) - v(vcm_ref)) * 1000
let supply = -i(vsup) * 1e6
echo "offset_mv = $&offset"
echo "supply_ua = $&supply"
ac dec 20 1 100meg
let gain = db(v(xdut.ctrl) / v(cm))
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0 fall=1
let ugf = ugf_hz / 1000
echo "ugf_khz = $&ugf"

* output range: the ends of a 15 % mismatch between tail source and sink
alter vtarget dc = 162u
op
let high = (v(cm) - v(vcm_ref)) * 1000 - op1.offset
echo "shift_high_mv = $&high"
alter vtarget dc = 13u
op
let low = (v(cm) - v(vcm_ref)) * 1000 - op1.offset
echo "shift_low_mv = $&low"
.endc
.end
