* clock bench: the phase source from 20 starts, each run for two periods of the slowest clock that the rows allow
.param vdd=1.8

* Each output drives 30 fF of its cell's input and 150 um of 0.3 um met3 to the cell, at Magic's 12.37 aF/um2 and
* 40.99 aF/um of each edge to substrate from the kit's technology file.
.param line={30f + 150 * (0.3 * 12.37e-18 + 2 * 40.99e-18)}

* start levels; alterparam sets them before each run
.param vstart={vdd} ramp=1n
.param o0=0 o1=0 o2=0 o3=0 o4=0 q0=0 q1=0 q0d=0 q1d=0

vvin vin 0 pwl(0 {vstart} {ramp} {vdd})
xps vin 0 out0 out1 out2 out3 phase_source
cline0 out0 0 {line}
cline1 out1 0 {line}
cline2 out2 0 {line}
cline3 out3 0 {line}

* The transient's operating point holds these nets at the start's levels, and lets go of them at once.
.ic v(xps.o0)={o0} v(xps.o1)={o1} v(xps.o2)={o2} v(xps.o3)={o3} v(xps.o4)={o4}
.ic v(xps.q0)={q0} v(xps.q1)={q1} v(xps.q0d)={q0d} v(xps.q1d)={q1d}

.control
* An op analysis ignores .ic, so the DC start holds every forced net at its own operating point. Control variables
* keep the levels, because vectors stay behind in the op's plot. Where Newton's iterations, gmin stepping and source
* stepping all fail on the ring's loop of 15 inverters, ngspice takes the last point of a transient op from VIN at its
* full level; its default 10 us of that costs minutes at -40 C, so it runs for 100 ns in steps of 1 ns.
optran 1 1 1 1n 100n 0
op
let found_o0 = v(xps.o0)
let found_o1 = v(xps.o1)
let found_o2 = v(xps.o2)
let found_o3 = v(xps.o3)
let found_o4 = v(xps.o4)
let found_q0 = v(xps.q0)
let found_q1 = v(xps.q1)
let found_q0d = v(xps.q0d)
let found_q1d = v(xps.q1d)
let found_level = v(vin)

* Run each start for two periods of the slowest clock that the rows allow, 0.8 times the design point's 4.5 MHz, which
* tests/test_phase_source.py holds to skitile/data/design_point.toml.
let found_until = 1.05 * 2 / (0.8 * 4.5e6)
let found_ramp_until = 10u + found_until
set dc_o0 = $&found_o0
set dc_o1 = $&found_o1
set dc_o2 = $&found_o2
set dc_o3 = $&found_o3
set dc_o4 = $&found_o4
set dc_q0 = $&found_q0
set dc_q1 = $&found_q1
set dc_q0d = $&found_q0d
set dc_q1d = $&found_q1d
set level = $&found_level
set until = $&found_until
set ramp_until = $&found_ramp_until

* DC operating point
alterparam o0 = $dc_o0
alterparam o1 = $dc_o1
alterparam o2 = $dc_o2
alterparam o3 = $dc_o3
alterparam o4 = $dc_o4
alterparam q0 = $dc_q0
alterparam q1 = $dc_q1
alterparam q0d = $dc_q0d
alterparam q1d = $dc_q1d
reset
tran 1n $until
write clock_dc.raw v(out0) v(out1) v(out2) v(out3) v(xps.r0) v(xps.r2) v(vin) i(vvin)

* ring forced all high, and alternating, with the flops at their operating point
alterparam o0 = $level
alterparam o1 = $level
alterparam o2 = $level
alterparam o3 = $level
alterparam o4 = $level
reset
tran 1n $until
write clock_ring_high.raw v(out0) v(out1) v(out2) v(out3) v(xps.r0) v(xps.r2) v(vin) i(vvin)
alterparam o1 = 0
alterparam o3 = 0
reset
tran 1n $until
write clock_ring_alternating.raw v(out0) v(out1) v(out2) v(out3) v(xps.r0) v(xps.r2) v(vin) i(vvin)

* each state of Q0 Q1 Q0D Q1D, with the ring at its operating point
alterparam o0 = $dc_o0
alterparam o1 = $dc_o1
alterparam o2 = $dc_o2
alterparam o3 = $dc_o3
alterparam o4 = $dc_o4
foreach bit0 0 1
  foreach bit1 0 1
    foreach bit2 0 1
      foreach bit3 0 1
        if $bit0 > 0
          alterparam q0 = $level
        else
          alterparam q0 = 0
        end
        if $bit1 > 0
          alterparam q1 = $level
        else
          alterparam q1 = 0
        end
        if $bit2 > 0
          alterparam q0d = $level
        else
          alterparam q0d = 0
        end
        if $bit3 > 0
          alterparam q1d = $level
        else
          alterparam q1d = 0
        end
        reset
        tran 1n $until
        set name = clock_flops_{$bit0}{$bit1}{$bit2}{$bit3}.raw
        write $name v(out0) v(out1) v(out2) v(out3) v(xps.r0) v(xps.r2) v(vin) i(vvin)
      end
    end
  end
end

* VIN ramped up from 0 V in 10 us, every net starting at 0 V
alterparam vstart = 0
alterparam ramp = 10u
alterparam o0 = 0
alterparam o1 = 0
alterparam o2 = 0
alterparam o3 = 0
alterparam o4 = 0
alterparam q0 = 0
alterparam q1 = 0
alterparam q0d = 0
alterparam q1d = 0
reset
tran 1n $ramp_until
write clock_ramp.raw v(out0) v(out1) v(out2) v(out3) v(xps.r0) v(xps.r2) v(vin) i(vvin)
.endc
.end
