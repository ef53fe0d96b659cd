* cell bench: one converter cell at a quarter of the converter's load and C_L
.param vdd=1.8

* Each value is the design point's, which tests/test_converter.py holds to skitile/data/design_point.toml.
.param freq=4.5e6 duty=0.6 load=0.125m vguess=0.57

* interleaving input, phase 1 while high
vvin vin 0 {vdd}
vclock in 0 pulse(0 {vdd} 0 100p 100p {duty/freq-100p} {1/freq})
xcell in vin vout 0 converter_cell

* C_L is one of the converter's four arrays, and the load draws through a sensing source
xload vout 0 0 capstack_load
vload vout load 0
iload load 0 {load}

* Start near the loaded steady state in phase 2, where C2T and C1T are joined. VOUT settles within one period, and the
* flying capacitors' sum within three, to 0.02 % of the input power.
.ic v(vout)={vguess} v(xcell.c1b)={vguess} v(xcell.c2b)=0 v(xcell.c1t)={(vdd+vguess)/2} v(xcell.c2t)={(vdd+vguess)/2}

.save v(in) v(vin) i(vvin) v(vout) i(vload) v(xcell.g1) v(xcell.g2) v(xcell.g3) v(xcell.g4) v(xcell.g6) v(xcell.g7) v(xcell.g8)
.tran 50p {6.1/freq}

* Measure over the three whole periods after the third, from the input's rising edges.
.control
run
meas tran window_from when v(in)=0.9 rise=4
meas tran window_to when v(in)=0.9 rise=7
let window_from_ns = window_from * 1e9
let window_to_ns = window_to * 1e9
echo "window_from_ns = $&window_from_ns"
echo "window_to_ns = $&window_to_ns"
meas tran vout_v avg v(vout) from=$&window_from to=$&window_to
let supply = -v(vin) * i(vvin)
let delivered = v(vout) * i(vload)
meas tran power_in avg supply from=$&window_from to=$&window_to
meas tran power_out avg delivered from=$&window_from to=$&window_to
meas tran vout_high max v(vout) from=$&window_from to=$&window_to
meas tran vout_low min v(vout) from=$&window_from to=$&window_to
let efficiency = 100 * power_out / power_in
let ripple = 1000 * (vout_high - vout_low)
echo "efficiency_pct = $&efficiency"
echo "ripple_mv = $&ripple"

* Compare the first and the last period, to show that the cell has settled.
let first_end = window_from + (window_to - window_from) / 3
let last_start = window_to - (window_to - window_from) / 3
meas tran vout_first avg v(vout) from=$&window_from to=$&first_end
meas tran vout_last avg v(vout) from=$&last_start to=$&window_to
let drift = 1000 * (vout_last - vout_first)
echo "vout_drift_mv = $&drift"
write cell.raw v(in) v(vin) i(vvin) v(vout) i(vload) v(xcell.g1) v(xcell.g2) v(xcell.g3) v(xcell.g4) v(xcell.g6) v(xcell.g7) v(xcell.g8)
.endc
.end
