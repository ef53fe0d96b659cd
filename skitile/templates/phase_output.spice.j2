* {{ cell.name }}: Y = A OR B, a NOR gate and an inverter that drives the line to a converter cell
* rendered by skitile from phase_output.spice.j2
.subckt {{ cell.name }} A B Y VIN GND
XNOR A B YB VIN GND {{ cell.nor.name }}
XDRIVE YB Y VIN GND {{ cell.drive.name }}
.ends
