* {{ name }}: {{ kind }} switch, {{ fingers }} fingers of {{ "%g" % width }} um at L = {{ "%g" % length }} um
* rendered by skitile from switch.spice.j2
.subckt {{ name }} D G S B
{% for finger in range(1, fingers + 1) %}
XM{{ finger }} D G S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
.ends
