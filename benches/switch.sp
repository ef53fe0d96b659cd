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

.tran 1p 1n

* measure once the gates have settled
.meas tran ron_n_ohm_um find par('-drop*width_n/i(vdrain_n)') at=0.9n
.meas tran ron_p_ohm_um find par('drop*width_p/i(vdrain_p)') at=0.9n

* Integrate each gate current over the swing alone, so that no current left by the operating point counts.
.meas tran charge_n integ i(vswing_n) from=0.1n to=0.9n
.meas tran charge_p integ i(vswing_p) from=0.1n to=0.9n
.meas tran qg_n_fc_um param='-1e15*charge_n/width_n'
.meas tran qg_p_fc_um param='1e15*charge_p/width_p'
.end
