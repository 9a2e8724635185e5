.subckt lvds_predriver din gp_outp gp_outn gn_outp gn_outn vdd vss
{% for stage in stages %}
{% if stage.kind == "pass" %}
Xn_{{ stage.name }} {{ stage.output }} vdd {{ stage.input }} vss {{ stage.n_row }}
Xp_{{ stage.name }} {{ stage.output }} vss {{ stage.input }} vdd {{ stage.p_row }}
{% else %}
Xn_{{ stage.name }} {{ stage.output }} {{ stage.input }} vss vss {{ stage.n_row }}
Xp_{{ stage.name }} {{ stage.output }} {{ stage.input }} vdd vdd {{ stage.p_row }}
{% endif %}
{% endfor %}
.ends
