.subckt lvds_shifter din out vdd vddl vss
{% for device in devices %}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.body }} {{ device.row }}
{% endfor %}
.ends
