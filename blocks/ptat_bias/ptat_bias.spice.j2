.subckt ptat_bias vbg vptat vdd vss
Xarray b pc b vss e2 vss {{ array }}
Xr1 e2 {% for k in range(1, r1_segments) %}r1_{{ k }} {% endfor %}vss vss {{ r1 }}
Xr2 b {% for k in range(1, r2_segments) %}r2_{{ k }} {% endfor %}vbg vss {{ r2 }}
Xr3 vptat {% for k in range(1, r3_segments) %}r3_{{ k }} {% endfor %}vss vss {{ r3 }}
Xmirror pg n1 n3 vdd vdd {{ mirror }}
Xcascode_reference pc pc pg vdd {{ cascode }}
Xcascode_bandgap vbg pc n1 vdd {{ cascode }}
Xcascode_ptat vptat pc n3 vdd {{ cascode }}
Xstart pg x vss vss {{ start }}
Xrelease x vbg vss vss {{ release }}
Xkick vdd x vdd vdd {{ kick }}
.ends
