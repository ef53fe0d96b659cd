* {{ cell.name }}: the converter's phase source, a starved ring at {{ "%g" % (2 * cell.frequency / 1e6) }} MHz and four flops that make four interleaving signals at {{ "%g" % (cell.frequency / 1e6) }} MHz
* rendered by skitile from phase_source.spice.j2
.subckt {{ cell.name }} VIN GND OUT0 OUT1 OUT2 OUT3
* self-biased reference: the triode resistance on NR is part gated by VIN, part by VG
XMIRROR VBP VBN VIN VIN {{ cell.mirror.name }}
XPC VG VBP VIN VIN {{ cell.bias_p.name }}
XPD VBNR VBP VIN VIN {{ cell.bias_p.name }}
XNB VBN VBN GND GND {{ cell.diode.name }}
XNA VBP VBN NR GND {{ cell.multiplied.name }}
XNG VG VG GND GND {{ cell.gate_diode.name }}
XRG NR VG GND GND {{ cell.gated.name }}
{% for index in range(cell.series) %}
XRV{{ index + 1 }} {{ "NR" if index == 0 else "NR%d" % index }} VIN {{ "GND" if index == cell.series - 1 else "NR%d" % (index + 1) }} GND {{ cell.resistor.name }}
{% endfor %}
XND VBNR VBNR GND GND {{ cell.ring_diode.name }}

* start-up: SU follows VIN up and pulls VBP down until the reference's own current holds SU low
XSUP SU VIN VIN VIN {{ cell.hold_up.name }}
XSUC SU VIN SU GND {{ cell.coupling.name }}
XSUN SU VG GND GND {{ cell.release.name }}
XST VBP SU GND GND {{ cell.kick.name }}

* ring of five stages
{% for index in range(5) %}
XSTAGE{{ index }} O{{ (index + 4) % 5 }} O{{ index }} VBP VBNR VIN GND {{ cell.stage.name }}
{% endfor %}

* taps R0 and R2 with their complements
XTAP0B O0 R0B VIN GND {{ cell.tap.name }}
XTAP0 R0B R0 VIN GND {{ cell.tap.name }}
XTAP2B O2 R2B VIN GND {{ cell.tap.name }}
XTAP2 R2B R2 VIN GND {{ cell.tap.name }}

* Q0 toggles on R0's rising edges, Q1 takes Q0 on its falling edges, Q0D and Q1D follow on R2's edges
XF0 Q0B R0 R0B Q0 Q0B VIN GND {{ cell.flop.name }}
XF1 Q0 R0B R0 Q1 Q1B VIN GND {{ cell.flop.name }}
XF0D Q0 R2 R2B Q0D Q0DB VIN GND {{ cell.flop.name }}
XF1D Q1 R2B R2 Q1D Q1DB VIN GND {{ cell.flop.name }}

* interleaving outputs; NOT (Q AND QD) is drawn as QB OR QDB
XOUT0 Q0 Q0D OUT0 VIN GND {{ cell.output.name }}
XOUT1 Q1 Q1D OUT1 VIN GND {{ cell.output.name }}
XOUT2 Q0B Q0DB OUT2 VIN GND {{ cell.output.name }}
XOUT3 Q1B Q1DB OUT3 VIN GND {{ cell.output.name }}
.ends
