* {{ cell.name }}: two non-overlapping phases from the interleaving input, P1 while IN is high
* rendered by skitile from nonoverlap.spice.j2
.subckt {{ cell.name }} IN P1 P1B P2 P2B VIN GND
XINVERT IN INB VIN GND {{ cell.input.name }}
XNOR1 INB D2 R1 VIN GND {{ cell.nor.name }}
XNOR2 IN D1 R2 VIN GND {{ cell.nor.name }}

* buffer each phase and its complement
XBAR1 R1 P1B VIN GND {{ cell.complement.name }}
XBUF1 P1B P1 VIN GND {{ cell.buffer.name }}
XBAR2 R2 P2B VIN GND {{ cell.complement.name }}
XBUF2 P2B P2 VIN GND {{ cell.buffer.name }}

* hold the other phase off until this one has been low for the delay
{% for stage in range(cell.delay_stages) %}
XDELAY1_{{ stage + 1 }} {{ "P1" if stage == 0 else "E1_%d" % stage }} {{ "D1" if stage == cell.delay_stages - 1 else "E1_%d" % (stage + 1) }} VIN GND {{ cell.delay.name }}
{% endfor %}
{% for stage in range(cell.delay_stages) %}
XDELAY2_{{ stage + 1 }} {{ "P2" if stage == 0 else "E2_%d" % stage }} {{ "D2" if stage == cell.delay_stages - 1 else "E2_%d" % (stage + 1) }} VIN GND {{ cell.delay.name }}
{% endfor %}
.ends
