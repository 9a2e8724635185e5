.subckt lvds_tx din vbg outp outn vdd vddl vss
Xshifter din shifted vdd vddl vss lvds_shifter
Xpredriver shifted gp_outp gp_outn gn_outp gn_outn vdd vss lvds_predriver
Xstage outp outn gp_outp gp_outn gn_outp gn_outn ref_source ref_fixed ref_control tail_p tail_n vdd vss lvds_stage
Xref vbg vcm_ref ref_source ref_fixed ref_cmfb vdd vss lvds_ref
Xcmamp outp outn vcm_ref ref_cmfb ref_control vdd vss lvds_cmamp
.ends
