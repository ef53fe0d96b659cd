* {{ cell.name }}: static master-slave flop of transmission gates, taking D when K rises
* rendered by skitile from flop.spice.j2
.subckt {{ cell.name }} D K KB Q QB VIN GND
* master, open while K is low
XT1N M1 KB D GND {{ cell.pass_n.name }}
XT1P M1 K D VIN {{ cell.pass_p.name }}
XI1 M1 M2 VIN GND {{ cell.forward.name }}
XF1 M2 M3 VIN GND {{ cell.keeper.name }}
XT2N M1 K M3 GND {{ cell.pass_n.name }}
XT2P M1 KB M3 VIN {{ cell.pass_p.name }}

* slave, open while K is high
XT3N S1 K M2 GND {{ cell.pass_n.name }}
XT3P S1 KB M2 VIN {{ cell.pass_p.name }}
XI2 S1 Q VIN GND {{ cell.forward.name }}
XF2 Q QB VIN GND {{ cell.keeper.name }}
XT4N S1 KB QB GND {{ cell.pass_n.name }}
XT4P S1 K QB VIN {{ cell.pass_p.name }}
.ends
