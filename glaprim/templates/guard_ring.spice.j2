.subckt {{ name }} {% for port in ports %}{{ port }} {% endfor %}{{ net }}
{% if inner %}
Xinner {% for port in ports %}{{ port }} {% endfor %}{{ net }} {{ inner }}
{% endif %}
.ends
