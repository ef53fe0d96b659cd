* {{ name }}: {{ kind }} pair, {{ cell.fingers }} fingers of {{ "%g" % width }} um at L = {{ "%g" % length }} um each, in {{ cell.pattern }} with a dummy finger at each end
* rendered by skitile from pair.spice.j2
.subckt {{ name }} D1 D2 G1 G2 S B
{% for finger in range(1, cell.fingers + 1) %}
XA{{ finger }} D1 G1 S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
{% for finger in range(1, cell.fingers + 1) %}
XB{{ finger }} D2 G2 S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
{% for end in range(1, 3) %}
XD{{ end }} S S S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
.ends
