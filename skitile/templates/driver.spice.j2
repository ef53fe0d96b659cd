* {{ cell.name }}: break-before-make driver of a {{ cell.switch_kind }} switch, dead-time device {{ cell.dead.name }}
* rendered by skitile from driver.spice.j2
.subckt {{ cell.name }} IN OUT VIN GND
XFIRST IN X VIN GND {{ cell.first.name }}
{% if cell.switch_kind == "nfet_01v8" %}
* delay the rise, which turns the switch on
XDOWN OUT X GND GND {{ cell.pull_down.name }}
XUP ON X VIN VIN {{ cell.pull_up.name }}
XDEAD OUT GND ON VIN {{ cell.dead.name }}
{% else %}
* delay the fall, which turns the switch on
XUP OUT X VIN VIN {{ cell.pull_up.name }}
XDOWN ON X GND GND {{ cell.pull_down.name }}
XDEAD OUT VIN ON GND {{ cell.dead.name }}
{% endif %}
.ends
