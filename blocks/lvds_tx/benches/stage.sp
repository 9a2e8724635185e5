output stage with static gates, ideal reference currents and a common-mode stand-in
* ideal sources and the behavioural common-mode loop belong to the bench, never to the cell
.include $ROOT/build/sizing/lvds_stage.param

.param vcm=1.25
vsup vdd 0 {vdd}
vstate state 0 1

* gates: state 1 drives outp high, state 0 drives outn high
bgpp gp_outp 0 v = v(vdd) * (1 - v(state))
bgpn gp_outn 0 v = v(vdd) * v(state)
bgnp gn_outp 0 v = v(vdd) * (1 - v(state))
bgnn gn_outn 0 v = v(vdd) * v(state)

isource ref_source 0 {iref_source}
ifixed vdd ref_fixed {iref_fixed}
* stand-in for the CMFB: the controlled sink's reference follows the output common mode
bcontrol vdd ref_control i = {iref_control} * max(0, 1 + 100 * ((v(outp) + v(outn)) / 2 - {vcm}))

rload outp outn 100
xdut outp outn gp_outp gp_outn gn_outp gn_outn ref_source ref_fixed ref_control tail_p tail_n vdd 0 lvds_stage

* replicas of the tail parts at the stage's own terminal voltages give their saturation voltage,
* the larger of the model's vdss and Vgs - Vth
esg rs_g 0 ref_source 0 1
esd rs_d 0 tail_p 0 1
xrs rs_d rs_g vdd vdd sg13_hv_pmos w={w_source} l={l_source} ng={ng_source}
efg rf_g 0 ref_fixed 0 1
efd rf_d 0 tail_n 0 1
xrf rf_d rf_g 0 0 sg13_hv_nmos w={w_fixed} l={l_fixed} ng={ng_fixed}
ecg rc_g 0 ref_control 0 1
ecd rc_d 0 tail_n 0 1
xrc rc_d rc_g 0 0 sg13_hv_nmos w={w_control} l={l_control} ng={ng_control}

.control
set num_threads=1
let least = 1e6
foreach state 1 0
  alter vstate dc = $state
  op
  let signed = (v(outp) - v(outn)) * 1000
  let vod = abs(signed)
  let vos = (v(outp) + v(outn)) / 2
  echo "vod_mv = $&vod"
  echo "signed_vod_mv_state_$state = $&signed"
  echo "vos_v = $&vos"
  let source_sat = max(@n.xrs.nsg13_hv_pmos[vdss], @n.xrs.nsg13_hv_pmos[vgt])
  let fixed_sat = max(@n.xrf.nsg13_hv_nmos[vdss], @n.xrf.nsg13_hv_nmos[vgt])
  let control_sat = max(@n.xrc.nsg13_hv_nmos[vdss], @n.xrc.nsg13_hv_nmos[vgt])
  let source = (v(vdd) - v(tail_p) - source_sat) * 1000
  let fixed = (v(tail_n) - fixed_sat) * 1000
  let control = (v(tail_n) - control_sat) * 1000
  let source_vds = (v(vdd) - v(tail_p)) * 1000
  let sink_vds = v(tail_n) * 1000
  echo "source_vds_mv = $&source_vds"
  echo "sink_vds_mv = $&sink_vds"
  echo "source_headroom_mv = $&source"
  echo "fixed_headroom_mv = $&fixed"
  echo "control_headroom_mv = $&control"
  if source < least
    let least = source
  end
  if fixed < least
    let least = fixed
  end
  if control < least
    let least = control
  end
end
echo "headroom_mv = $&least"
.endc
.end
