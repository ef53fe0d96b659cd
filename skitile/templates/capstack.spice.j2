{% set parts = [] %}
{% if mos %}{% set _ = parts.append("over pfet MOS capacitors") %}{% endif %}
{% if dummies %}{% set _ = parts.append("in a ring of dummies on BOT") %}{% endif %}
* {{ name }}: {{ rows }} x {{ columns }} MiM units of {{ "%g" % unit }} um{{ (", " + parts | join(", ")) if parts else "" }}
* rendered by skitile from capstack.spice.j2
.subckt {{ name }} TOP BOT SUB
{% for row in range(cell.grid_rows) %}
{% for column in range(cell.grid_columns) %}
XC{{ row }}_{{ column }} BOT {{ "BOT" if cell.is_dummy(row, column) else "TOP" }} sky130_fd_pr__cap_mim_m3_1 w={{ "%g" % unit }} l={{ "%g" % unit }}
{% endfor %}
{% endfor %}
{% if mos %}
{% for first, count in cell.stacks %}
{% for column in range(cell.grid_columns) %}
{% for side in range(2) %}
XM{{ first }}_{{ column }}_{{ side }} BOT {{ "BOT" if cell.is_dummy(first, column) else "TOP" }} BOT BOT sky130_fd_pr__pfet_01v8 w={{ "%g" % cell.mos_width(count) }} l={{ "%g" % cell.mos_length }}
{% endfor %}
{% endfor %}
{% endfor %}
{% endif %}
.ends
