* waveforms_gates: a converter cell's seven gates from pulse sources, with a resistive supply path and a ramped load
.param vdd=1.8 edge=100p period=5n tstop=16n
.param rin=50 imax=16m

* Each time is a switch's turn-on or turn-off in the first period, where its gate lies 10 % of vdd from its off rail.
.param on1=0.5n off1=3.5n on3=0.5n off3=3.5n on6=0.5n off6=3.5n on7=0.5n off7=3.5n
.param on2=4n off2=5n on4=4n off4=5n on8=4n off8=5n

* A linear edge crosses 10 % of its swing a tenth of the way along, so each pulse starts that far before its turn-on.
.subckt gate_drive vin vout
rin vin vout {rin}
vg1 g1 0 pulse({vdd} 0 {on1-0.1*edge} {edge} {edge} {off1-on1-1.8*edge} {period})
vg2 g2 0 pulse({vdd} 0 {on2-0.1*edge} {edge} {edge} {off2-on2-1.8*edge} {period})
vg3 g3 0 pulse(0 {vdd} {on3-0.1*edge} {edge} {edge} {off3-on3-1.8*edge} {period})
vg4 g4 0 pulse(0 {vdd} {on4-0.1*edge} {edge} {edge} {off4-on4-1.8*edge} {period})
vg6 g6 0 pulse(0 {vdd} {on6-0.1*edge} {edge} {edge} {off6-on6-1.8*edge} {period})
vg7 g7 0 pulse(0 {vdd} {on7-0.1*edge} {edge} {edge} {off7-on7-1.8*edge} {period})
vg8 g8 0 pulse(0 {vdd} {on8-0.1*edge} {edge} {edge} {off8-on8-1.8*edge} {period})
.ends

vvin vin 0 {vdd}
xcell vin vout gate_drive

* The load current rises linearly over the run, so the efficiency depends on the window.
vload vout load 0
iload load 0 pwl(0 0 {tstop} {imax})

* Cap the step at 20 ps to keep the trapezoidal error of the quadratic output power far below 0.01 %.
.tran 10p {tstop} 0 20p

.control
run
write cell.raw v(vin) i(vvin) v(vout) i(vload) v(xcell.g1) v(xcell.g2) v(xcell.g3) v(xcell.g4) v(xcell.g6) v(xcell.g7) v(xcell.g8)
.endc
.end
