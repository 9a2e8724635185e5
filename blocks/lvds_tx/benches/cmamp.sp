common-mode amplifier at its operating point, open loop
* both sense inputs are tied to cm, which a dc sweep moves to find where the output current
* crosses the controlled sink's reference and the two ends of its range. The behavioural loop
* that held the current before needed ngspice's transient fallback at one corner of a CI run and
* did not finish within 30 minutes at ff_cold, and its 1000 ohm gain left the current 2.5 uA short.
.include $ROOT/build/sizing/lvds_stage.param

vsup vdd 0 {vdd}
vref vcm_ref 0 1.25
ibias ibias 0 25u

* one reference unit of the controlled sink mirror stands in for the stage
vsense ref_control diode 0
xdiode diode diode 0 0 sg13_hv_nmos w=20u l=0.45u ng=2

* output currents sought, as voltages for meas to compare with i(vsense)
vnominal nominal 0 {iref_control}
vhigh high 0 162u
vlow low 0 13u

vcm cm 0 dc 1.25 ac 1
xdut cm cm vcm_ref ibias ref_control vdd 0 lvds_cmamp

.control
set num_threads=1
* coarse sweep over 300 mV, then 20 uV steps around the three crossings
dc vcm 1.1 1.4 2m
meas dc coarse_high when i(vsense)=v(high) cross=1
meas dc coarse_low when i(vsense)=v(low) cross=1
let start = coarse_low - 1m
let stop = coarse_high + 1m
if start > stop
  let swap = start
  let start = stop
  let stop = swap
end
dc vcm $&start $&stop 20u
meas dc cm_nominal when i(vsense)=v(nominal) cross=1
meas dc cm_high when i(vsense)=v(high) cross=1
meas dc cm_low when i(vsense)=v(low) cross=1
meas dc supply_a find i(vsup) when i(vsense)=v(nominal) cross=1
let offset = (cm_nominal - 1.25) * 1000
let supply = -supply_a * 1e6
let high = (cm_high - cm_nominal) * 1000
let low = (cm_low - cm_nominal) * 1000
echo "offset_mv = $&offset"
echo "supply_ua = $&supply"
echo "shift_high_mv = $&high"
echo "shift_low_mv = $&low"

* ac at the nominal crossing
alter vcm dc = $&cm_nominal
ac dec 20 1 100meg
let gain = db(v(xdut.ctrl) / v(cm))
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0 fall=1
let ugf = ugf_hz / 1000
echo "ugf_khz = $&ugf"
.endc
.end
