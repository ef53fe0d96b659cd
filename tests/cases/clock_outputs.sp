* clock_outputs: a phase source's four outputs and two ring taps from pulse sources, with a resistive and a pulsed load on VIN
.param vdd=1.8 edge=1n vstart=1.8 ramp=1n tstop=600n
.param rload=300k iload=2u

* Each signal first rises through vdd/2 at its at time, falls through it its width later, and repeats each period.
.param at0=10n width0=133.33n period0=222.22n
.param at1=65.56n width1=133.33n period1=222.22n
.param at2=121.11n width2=133.33n period2=222.22n
.param at3=176.67n width3=133.33n period3=222.22n
.param atr0=10n widthr0=55.56n periodr0=111.11n
.param atr2=37.78n widthr2=55.56n periodr2=111.11n

* One extra pulse on OUT0, of height early, stands for a short cycle early in the start.
.param early=0 earlyat=160n earlywidth=30n

* A linear edge crosses half its swing halfway along, so each pulse starts half an edge before its crossing.
.subckt phase_stub vin gnd out0 out1 out2 out3
vout0 out0 early0 pulse(0 {vdd} {at0-edge/2} {edge} {edge} {width0-edge} {period0})
vearly early0 gnd pulse(0 {early} {earlyat-edge/2} {edge} {edge} {earlywidth-edge} {1})
vout1 out1 gnd pulse(0 {vdd} {at1-edge/2} {edge} {edge} {width1-edge} {period1})
vout2 out2 gnd pulse(0 {vdd} {at2-edge/2} {edge} {edge} {width2-edge} {period2})
vout3 out3 gnd pulse(0 {vdd} {at3-edge/2} {edge} {edge} {width3-edge} {period3})
vr0 r0 gnd pulse(0 {vdd} {atr0-edge/2} {edge} {edge} {widthr0-edge} {periodr0})
vr2 r2 gnd pulse(0 {vdd} {atr2-edge/2} {edge} {edge} {widthr2-edge} {periodr2})

* The supply current is vin/rload, and iload while OUT0 is high.
rload vin gnd {rload}
iload vin gnd pulse(0 {iload} {at0-edge/2} {edge} {edge} {width0-edge} {period0})
.ends

vvin vin 0 pwl(0 {vstart} {ramp} {vdd})
xps vin 0 out0 out1 out2 out3 phase_stub

.tran 0.1n {tstop} 0 1n

.control
run
write clock.raw v(out0) v(out1) v(out2) v(out3) v(xps.r0) v(xps.r2) v(vin) i(vvin)
.endc
.end
