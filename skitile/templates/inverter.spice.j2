* {{ cell.name }}: inverter of {{ cell.n.name }} and {{ cell.p.name }}
* rendered by skitile from inverter.spice.j2
.subckt {{ cell.name }} A Y VIN GND
XN Y A GND GND {{ cell.n.name }}
XP Y A VIN VIN {{ cell.p.name }}
.ends
