.subckt {{ name }} R {% for net, units in outputs %}{{ net }} {% endfor %}S B
XR R R S B {{ device }} w={{ "%.4g" % (2 * w * reference_units) }}u l={{ l }}u ng={{ 2 * reference_units }}
{% for net, units in outputs %}
X{{ net }} {{ net }} R S B {{ device }} w={{ "%.4g" % (2 * w * units) }}u l={{ l }}u ng={{ 2 * units }}
{% endfor %}
XD1 S S S B {{ device }} w={{ w }}u l={{ l }}u ng=1
XD2 S S S B {{ device }} w={{ w }}u l={{ l }}u ng=1
.ends
