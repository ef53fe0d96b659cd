# {{ cell }}: one {{ device }}, drawn by the kit's generator
# rendered by skitile from device.tcl.j2
set parameters [sky130::sky130_fd_pr__{{ device }}_defaults]
{% for key, value in parameters.items() %}
dict set parameters {{ key }} {{ value }}
{% endfor %}

load {{ cell }} -silent
box values 0 0 0 0
sky130::sky130_fd_pr__{{ device }}_draw $parameters
select top cell
gds write {{ gds }}
puts "SKITILE DONE"
quit -noprompt
