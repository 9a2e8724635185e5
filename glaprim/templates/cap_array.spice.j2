.subckt {{ name }} {% for port in ports %}{{ port }} {% endfor %}B
{% for unit, net in units %}
X{{ unit }} {{ net }} B cap_cmim w={{ w }}u l={{ l }}u
{% endfor %}
.ends
