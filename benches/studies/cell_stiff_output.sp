* converter cell with its output held by a source, for the output resistance with a stiff output
.param vdd=1.8 freq=4.5e6 duty=0.6 vguess=0.57

* interleaving input, phase 1 while high
vvin vin 0 {vdd}
vclock in 0 pulse(0 {vdd} 0 100p 100p {duty/freq-100p} {1/freq})
xcell in vin vout 0 converter_cell

* Hold VOUT at two voltages in turn. The current into the source, which the cell delivers, gives the cell's
* open-circuit voltage and output resistance.
vforce vout 0 {vguess}
.ic v(xcell.c1b)={vguess} v(xcell.c2b)=0 v(xcell.c1t)={(vdd+vguess)/2} v(xcell.c2t)={(vdd+vguess)/2}
.tran 50p {8.1/freq}

* Measure over the two whole periods after the sixth.
.control
foreach level 0.56 0.58
  alter vforce dc = $level
  run
  meas tran window_from when v(in)=0.9 rise=7
  meas tran window_to when v(in)=0.9 rise=9
  meas tran current avg i(vforce) from=$&window_from to=$&window_to
  let first_end = (window_from + window_to) / 2
  meas tran first avg i(vforce) from=$&window_from to=$&first_end
  let delivered = current * 1e6
  let drift = (current - first) * 1e6
  echo "at $level V: output_ua = $&delivered, drift_ua = $&drift"
  destroy all
end
.endc
.end
