* {{ cell.name }}: two-input NOR of {{ cell.n.name }} and {{ cell.p.name }}, A's pfet on VIN
* rendered by skitile from nor2.spice.j2
.subckt {{ cell.name }} A B Y VIN GND
XNA Y A GND GND {{ cell.n.name }}
XNB Y B GND GND {{ cell.n.name }}
XPA MID A VIN VIN {{ cell.p.name }}
XPB Y B MID VIN {{ cell.p.name }}
.ends
