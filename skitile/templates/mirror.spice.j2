* {{ name }}: {{ kind }} mirror of 1:{{ ratio }}, units of two {{ "%g" % width }} um fingers at L = {{ "%g" % length }} um in {{ cell.pattern }}, with a dummy finger at each end
* rendered by skitile from mirror.spice.j2
.subckt {{ name }} IN OUT S B
{% for finger in range(1, 2 * units + 1) %}
XR{{ finger }} IN IN S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
{% for finger in range(1, 2 * ratio * units + 1) %}
XO{{ finger }} OUT IN S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
{% for end in range(1, 3) %}
XD{{ end }} S S S B sky130_fd_pr__{{ kind }} w={{ "%g" % width }} l={{ "%g" % length }}
{% endfor %}
.ends
