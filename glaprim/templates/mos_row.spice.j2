.subckt {{ name }} D G S B
XM1 D G S B {{ device }} w={{ "%.4g" % (w * fingers) }}u l={{ l }}u ng={{ fingers }}
{% for drain in dummy_drains %}
XD{{ loop.index }} {{ drain }} S S B {{ device }} w={{ w }}u l={{ l }}u ng=1
{% endfor %}
.ends
