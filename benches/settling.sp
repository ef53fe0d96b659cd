* settling bench: charge of capstack_power after a 10 mV step, through switch_n16 and from an ideal source
.param vdd=1.8
.param low={vdd/3} step=10m

* array charged through the switch, which conducts as S3, S6 and S8 do (source near VOUT, gate at VIN)
vdrive drive 0 pwl(0 {low} 1n {low} 1.001n {low+step})
vgate gate 0 {vdd}
xswitch top gate drive 0 switch_n16
xarray top 0 0 capstack_power

* array driven straight from the step
vdirect direct 0 pwl(0 {low} 1n {low} 1.001n {low+step})
xdirect direct 0 0 capstack_power

* Integrate each source's current on 1 F from a node held at 0 V at the operating point, so v() reads pC.
bcharge 0 charge i={-1e12}*i(vdrive)
ccharge charge 0 1
bcharge_direct 0 charge_direct i={-1e12}*i(vdirect)
ccharge_direct charge_direct 0 1
.ic v(charge)=0 v(charge_direct)=0

* KLU gives the same times within 3 ps in less than half the run time.
.options klu
.tran 10p 300n

* Read each final charge at the end, and the last time that the charge crossed 99.9 % of it after the step at 1 ns.
* A charge that still moves by a tenth of that band over the last 30 ns has no final value, so no figure is printed.
.control
run
meas tran final_pc find v(charge) at=300n
meas tran late_pc find v(charge) at=270n
meas tran final_direct_pc find v(charge_direct) at=300n
meas tran late_direct_pc find v(charge_direct) at=270n
let threshold = 0.999 * final_pc
let threshold_direct = 0.999 * final_direct_pc
meas tran settled when v(charge)=$&threshold cross=last
meas tran settled_direct when v(charge_direct)=$&threshold_direct cross=last
let settling = (settled - 1n) * 1e9
let settling_direct = (settled_direct - 1n) * 1e9
let drift = abs(final_pc - late_pc) / final_pc
let drift_direct = abs(final_direct_pc - late_direct_pc) / final_direct_pc

if drift < 1e-4
  echo "settling_ns = $&settling"
else
  echo "the charge through the switch still moves by $&drift of its final value over the last 30 ns"
end
if drift_direct < 1e-4
  echo "settling_direct_ns = $&settling_direct"
else
  echo "the charge from the ideal source still moves by $&drift_direct of its final value over the last 30 ns"
end
.endc
.end
