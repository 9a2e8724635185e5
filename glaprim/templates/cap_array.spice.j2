.subckt {{ name }} {% for port in ports %}{{ port }} {% endfor %}B
{% for unit, net in units %}
X{{ unit }} {{ net }} B cap_cmim w={{ "%g" % w }}u l={{ "%g" % l }}u
{% endfor %}
.ends
