* switch table bench: on-resistance in the converter's four bias cases, gate charge and off-state leakage per width
.param vdd=1.8
.param width_n=16 width_p=34 drop=0.05

* nfet on with its source at 0, as S4 and S7 conduct
vsource_n0 source_n0 0 0
vdrain_n0 drain_n0 0 {drop}
vgate_n gate_n 0 {vdd}
xn0 drain_n0 gate_n source_n0 0 switch_n16

* nfet on with its source at VOUT, as S3, S6 and S8 conduct
vsource_n3 source_n3 0 {vdd/3}
vdrain_n3 drain_n3 0 {vdd/3+drop}
xn3 drain_n3 gate_n source_n3 0 switch_n16

* pfet on with its source and well at VIN, as S1 conducts
vsource_p1 source_p1 0 {vdd}
vdrain_p1 drain_p1 0 {vdd-drop}
vgate_p gate_p 0 0
xp1 drain_p1 gate_p source_p1 source_p1 switch_p34

* pfet on between two nodes at 2VIN/3 with its well at its source, as S2 conducts
vsource_p2 source_p2 0 {2*vdd/3}
vdrain_p2 drain_p2 0 {2*vdd/3-drop}
xp2 drain_p2 gate_p source_p2 source_p2 switch_p34

* nfets off with VIN/3, 2VIN/3 and VIN across, source and body at 0
vgate_off_n gate_off_n 0 0
vleak_n1 leak_n1 0 {vdd/3}
vleak_n2 leak_n2 0 {2*vdd/3}
vleak_n3 leak_n3 0 {vdd}
xleak_n1 leak_n1 gate_off_n 0 0 switch_n16
xleak_n2 leak_n2 gate_off_n 0 0 switch_n16
xleak_n3 leak_n3 gate_off_n 0 0 switch_n16

* pfets off with VIN/3, 2VIN/3 and VIN across, source, well and gate at VIN
vsupply supply 0 {vdd}
vleak_p1 leak_p1 0 {2*vdd/3}
vleak_p2 leak_p2 0 {vdd/3}
vleak_p3 leak_p3 0 0
xleak_p1 leak_p1 supply supply supply switch_p34
xleak_p2 leak_p2 supply supply supply switch_p34
xleak_p3 leak_p3 supply supply supply switch_p34

* swing both gates over the supply in 100 ps
vswing_n swing_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
vswing_p swing_p 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
xcharge_n 0 swing_n 0 0 switch_n16
xcharge_p supply swing_p supply supply switch_p34

.tran 1p 1n

* on-resistance once the gates have settled
.meas tran ron_n0_ohm_um find par('-drop*width_n/i(vdrain_n0)') at=0.9n
.meas tran ron_n3_ohm_um find par('-drop*width_n/i(vdrain_n3)') at=0.9n
.meas tran ron_p1_ohm_um find par('drop*width_p/i(vdrain_p1)') at=0.9n
.meas tran ron_p2_ohm_um find par('drop*width_p/i(vdrain_p2)') at=0.9n

* Integrate each gate current over the swing alone, so that no current left by the operating point counts.
.meas tran charge_n integ i(vswing_n) from=0.1n to=0.9n
.meas tran charge_p integ i(vswing_p) from=0.1n to=0.9n
.meas tran qg_n_fc_um param='-1e15*charge_n/width_n'
.meas tran qg_p_fc_um param='1e15*charge_p/width_p'

* leakage
.meas tran leak_n_third_pa_um find par('-1e12*i(vleak_n1)/width_n') at=0.9n
.meas tran leak_n_two_thirds_pa_um find par('-1e12*i(vleak_n2)/width_n') at=0.9n
.meas tran leak_n_full_pa_um find par('-1e12*i(vleak_n3)/width_n') at=0.9n
.meas tran leak_p_third_pa_um find par('1e12*i(vleak_p1)/width_p') at=0.9n
.meas tran leak_p_two_thirds_pa_um find par('1e12*i(vleak_p2)/width_p') at=0.9n
.meas tran leak_p_full_pa_um find par('1e12*i(vleak_p3)/width_p') at=0.9n
.end
