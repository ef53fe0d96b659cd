* {{ cell.name }}: current-starved inverter, pfet supply {{ cell.supply_p.name }} on BP, nfet supply {{ cell.supply_n.name }} on BN
* rendered by skitile from starved.spice.j2
.subckt {{ cell.name }} A Y BP BN VIN GND
XPS P BP VIN VIN {{ cell.supply_p.name }}
XPI Y A P VIN {{ cell.input_p.name }}
XNI Y A N GND {{ cell.input_n.name }}
XNS N BN GND GND {{ cell.supply_n.name }}
.ends
