.subckt {{ name }} C1 C2 B E1 E2 SUB
XQ1 C1 B E1 SUB {{ device }} Nx={{ nx }} le={{ le }}u we={{ we }}u
{% for k in range(1, outer + 1) %}
XQ2_{{ k }} C2 B E2 SUB {{ device }} Nx={{ nx }} le={{ le }}u we={{ we }}u
{% endfor %}
.ends
