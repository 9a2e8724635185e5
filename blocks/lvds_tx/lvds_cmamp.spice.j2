.subckt lvds_cmamp outp outn vcm_ref ibias ref_control vdd vss
Xsense outp {% for k in range(1, sense_taps) %}sense{{ k }} {% endfor %}cm {% for k in range(sense_taps + 1, 2 * sense_taps) %}sense{{ k }} {% endfor %}outn vss {{ sense }}
Xbias ibias tail vdd vdd {{ bias }}
Xpair diode ctrl cm vcm_ref tail tail {{ pair }}
Xload diode ctrl vss vss {{ load }}
Xdrive drive ctrl degeneration vss {{ drive }}
Xmirror drive ref_control vdd vdd {{ mirror }}
Xres degeneration {% for k in range(1, degeneration) %}res{{ k }} {% endfor %}vss {% for k in range(degeneration + 1, segments) %}res{{ k }} {% endfor %}plate vss {{ resistors }}
{% for k in range(cap_units) %}
XC{{ k + 1 }} ctrl plate cap_cmim w={{ "%g" % cap_side }}u l={{ "%g" % cap_side }}u
{% endfor %}
.ends
