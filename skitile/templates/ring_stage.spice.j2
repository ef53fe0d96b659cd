* {{ cell.name }}: one ring stage, a starved inverter whose slow ramp two faster starved inverters sharpen
* rendered by skitile from ring_stage.spice.j2
.subckt {{ cell.name }} A Y BP BN VIN GND
XMAIN A M BP BN VIN GND {{ cell.main.name }}
XSHARP M S BP BN VIN GND {{ cell.sharp.name }}
XFINAL S Y BP BN VIN GND {{ cell.final.name }}
.ends
