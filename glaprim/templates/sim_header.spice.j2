.lib cornerMOShv.lib mos_{{ corner.process }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerHBT.lib hbt_{{ corner.hbt }}
.lib cornerRES.lib res_{{ corner.res }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.temp {{ corner.temp }}
.options{% for name, value in limits.items() %} {{ name }}={{ value }}{% endfor %}

.param vdd={{ corner.vdd }}
{% for name, value in corner.params.items() %}
.param {{ name }}={{ value }}
{% endfor %}
