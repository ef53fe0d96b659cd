* {{ cell.name }}: 1/3X subtraction-mode converter cell at {{ "%g" % (cell.frequency / 1e6) }} MHz
* rendered by skitile from converter_cell.spice.j2
.subckt {{ cell.name }} IN VIN VOUT GND
* flying capacitors
XC1 C1T C1B GND {{ cell.fly.name }}
XC2 C2T C2B GND {{ cell.fly.name }}

* power stage
XS1 C2T G1 VIN VIN {{ cell.switches["S1"].name }}
XS2 C1T G2 C2T C2T {{ cell.switches["S2"].name }}
XS3 C2B G3 VOUT GND {{ cell.switches["S3"].name }}
XS4 C2B G4 GND GND {{ cell.switches["S4"].name }}
* S5 belongs to the 1/4X mode and is held off
XS5 C1T GND C2B GND {{ cell.switches["S5"].name }}
XS6 C1T G6 VOUT GND {{ cell.switches["S6"].name }}
XS7 C1B G7 GND GND {{ cell.switches["S7"].name }}
XS8 C1B G8 VOUT GND {{ cell.switches["S8"].name }}

* phases and drivers
XPHASES IN P1 P1B P2 P2B VIN GND {{ cell.phases.name }}
{% for switch, phase in cell.driven %}
XD{{ switch[1:] }} {{ phase }} G{{ switch[1:] }} VIN GND {{ cell.drivers[switch].name }}
{% endfor %}
.ends
