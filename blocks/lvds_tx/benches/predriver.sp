pre-driver switch gate timing and supply current
* din is an ideal square wave and the loads are kit switches at fixed bias; both belong to the bench
.include $ROOT/build/sizing/lvds_predriver.param

vsup vdd 0 {vdd}
vdin din 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
xdut din gp_outp gp_outn gn_outp gn_outn vdd 0 lvds_predriver

* switches of the stage's size, drains at the output common mode, sources at the tail levels of tt
vout out 0 1.25
vtp tail_p 0 {vdd - tail_p_drop}
vtn tail_n 0 {tail_n}
xsp0 out gp_outp tail_p tail_p sg13_hv_pmos w={w_switch_p} l={l_switch_p} ng={ng_switch_p}
xsp1 out gp_outn tail_p tail_p sg13_hv_pmos w={w_switch_p} l={l_switch_p} ng={ng_switch_p}
xsn0 out gn_outp tail_n 0 sg13_hv_nmos w={w_switch_n} l={l_switch_n} ng={ng_switch_n}
xsn1 out gn_outn tail_n 0 sg13_hv_nmos w={w_switch_n} l={l_switch_n} ng={ng_switch_n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* six din edges, 5 ns bits
tran 1p 30.5n 0 2p
wrdata gates.txt v(vdd) v(din) v(gp_outp) v(gp_outn) v(gn_outp) v(gn_outn)

* two whole periods; the bench toggles 0.2 G times a second, 1 Gbit/s PRBS about 0.5 G
meas tran supply avg i(vsup) from=0.5n to=20.5n
let bench = -supply * 1000
let rated = bench * 2.5
echo "idd_bench_ma = $&bench"
echo "idd_ma = $&rated"
.endc
.end
