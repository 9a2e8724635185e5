.subckt {{ name }} {% for node in nodes %}{{ node }} {% endfor %}B
{% for a, b in segments %}
XR{{ loop.index }} {{ a }} {{ b }} B {{ device }} w={{ w }}u l={{ l }}u
{% endfor %}
XD1 B B B {{ device }} w={{ w }}u l={{ l }}u
XD2 B B B {{ device }} w={{ w }}u l={{ l }}u
.ends
