reference chain: reference currents, vcm_ref and the opamp's offset
* vbg comes from an ideal source at the ptat_bias sizing's value for the corner, chosen by vdd in the
* parameter file; the stage's reference diodes and the amplifier's bias diode are stand-ins of the bench
.include $ROOT/build/sizing/lvds_ref.param

vsup vdd 0 {vdd}
vvbg vbg 0 {vbg}

* tail source diode of the stage, its current drawn out by ref_source
xsource_diode source_diode source_diode vdd vdd sg13_hv_pmos w={w_source} l={l_source} ng={ng_source}
vsource source_diode ref_source 0
* fixed sink diode of the stage, fed by ref_fixed
vfixed ref_fixed fixed_diode 0
xfixed_diode fixed_diode fixed_diode 0 0 sg13_hv_nmos w={w_fixed} l={l_fixed} ng={ng_fixed}
* amplifier bias diode, its current drawn out by ref_cmfb
xcmfb_diode cmfb_diode cmfb_diode vdd vdd sg13_hv_pmos w=8u l=1u ng=4
vcmfb cmfb_diode ref_cmfb 0

xdut vbg vcm_ref ref_source ref_fixed ref_cmfb vdd 0 lvds_ref

.control
set num_threads=1
op
let source = i(vsource) * 1e6
let fixed = i(vfixed) * 1e6
let cmfb = i(vcmfb) * 1e6
let vcm = v(vcm_ref)
let offset = (v(xdut.fb) - v(vbg)) * 1000
let source_error = (source / target_source - 1) * 100
let fixed_error = (fixed / target_fixed - 1) * 100
let supply = -i(vsup) * 1e6
echo "source_ua = $&source"
echo "fixed_ua = $&fixed"
echo "cmfb_ua = $&cmfb"
echo "vcm_ref_v = $&vcm"
echo "offset_mv = $&offset"
echo "source_error_pct = $&source_error"
echo "fixed_error_pct = $&fixed_error"
echo "supply_ua = $&supply"
.endc
.end
