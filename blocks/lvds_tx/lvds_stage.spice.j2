.subckt lvds_stage outp outn gp_outp gp_outn gn_outp gn_outn ref_source ref_fixed ref_control tail_p tail_n vdd vss
Xsource ref_source tail_p vdd vdd {{ source }}
Xswitch_p0 outp gp_outp tail_p tail_p {{ switch_p }}
Xswitch_p1 outn gp_outn tail_p tail_p {{ switch_p }}
Xswitch_n0 outp gn_outp tail_n vss {{ switch_n }}
Xswitch_n1 outn gn_outn tail_n vss {{ switch_n }}
Xfixed ref_fixed tail_n vss vss {{ fixed }}
Xcontrol ref_control tail_n vss vss {{ control }}
.ends
