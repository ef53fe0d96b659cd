* switch bench: on-resistance and gate charge of switch_n16 and switch_p34
.param vdd=1.8

* Each width is its cell's total width, which tests/test_switch_bench.py holds to skitile/cells.py.
.param width_n=16 width_p=34 drop=0.05

* hold the nfet on with its source at VOUT
vsource_n source_n 0 {vdd/3}
vdrain_n drain_n 0 {vdd/3+drop}
vgate_n gate_n 0 {vdd}
xn drain_n gate_n source_n 0 switch_n16

* hold the pfet on between two nodes at 2VIN/3
vsource_p source_p 0 {2*vdd/3}
vdrain_p drain_p 0 {2*vdd/3-drop}
vgate_p gate_p 0 0
xp drain_p gate_p source_p source_p switch_p34

* swing both gates over the supply in 100 ps
vsupply supply 0 {vdd}
vswing_n swing_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
vswing_p swing_p 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
xcharge_n 0 swing_n 0 0 switch_n16
xcharge_p supply swing_p supply supply switch_p34

* Integrate each gate current on 1 F, so the node reads the gate charge in fC/um.
fcharge_n charge_n 0 vswing_n {1e15/width_n}
ccharge_n charge_n 0 1
rcharge_n charge_n 0 1e12
fcharge_p 0 charge_p vswing_p {1e15/width_p}
ccharge_p charge_p 0 1
rcharge_p charge_p 0 1e12

.tran 1p 1n

* measure once the gates have settled
.meas tran ron_n_ohm_um find par('-drop*width_n/i(vdrain_n)') at=0.9n
.meas tran ron_p_ohm_um find par('drop*width_p/i(vdrain_p)') at=0.9n
.meas tran qg_n_fc_um find v(charge_n) at=0.9n
.meas tran qg_p_fc_um find v(charge_p) at=0.9n
.end
