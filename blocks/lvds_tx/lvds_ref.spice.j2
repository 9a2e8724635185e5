.subckt lvds_ref vbg vcm_ref ref_source ref_fixed ref_cmfb vdd vss
Xbias_string vss {% for k in range(1, bias_segments) %}bias{{ k }} {% endfor %}pbias vss {{ bias_string }}
Xbias pbias tail out2 vdd vdd {{ bias_mirror }}
Xpair ndiode n1 fb vbg tail tail {{ pair }}
Xload ndiode n1 vss vss {{ load }}
Xgain out2 n1 vss vss {{ gain }}
Xcompensation n1 out2 {{ compensation }}
Xfollower pgate out2 fb vss {{ follower }}
{% for row in pmos_rows %}
Xmirror{{ loop.index }} pgate {% for net in row.nets %}{{ net }} {% endfor %}vdd vdd {{ row.name }}
{% endfor %}
Xsink nfeed ref_source ref_cmfb vss vss {{ sink }}
Xstring fb {% for k in range(1, set_segments) %}set{{ k }} {% endfor %}vss {% for k in range(1, ref_segments) %}ref{{ k }} {% endfor %}vcm_ref vss {{ string }}
.ends
