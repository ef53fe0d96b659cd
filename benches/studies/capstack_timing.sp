* capstack timing study: the extracted power array driven by a 10 MHz square wave through a switch
.param vdd=1.8

* square wave between 0.5 V and 0.7 V through switch_n16, held on
vsquare square 0 pulse(0.5 0.7 0 0.1n 0.1n 49.9n 100n)
vgate gate 0 {vdd}
xswitch square gate top 0 switch_n16

* array with BOT and SUB at ground
vbot bot 0 0
vsub sub 0 0
xarray top bot sub capstack_power

.ic v(top)=0.6
.tran 0.1n 1u

* swing of TOP over the last period
.meas tran top_high max v(top) from=900n to=1u
.meas tran top_low min v(top) from=900n to=1u
.end
