.subckt lvds_shifter din out out_b vdd vddl vss
{% for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ device.row }}
{% endfor %}
.ends
