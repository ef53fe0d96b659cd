* switch_kit: switch_n16 and switch_p34 drawn from the kit's devices alone, a second simulation of bench switch_table
.param vdd=1.8
.param width_n=16 width_p=34 drop=0.05

* Hand the widths and drop to the control block, which cannot read a .param.
.csparam width_n={width_n} width_p={width_p} drop={drop}

* nfet on with its source at 0, 4 fingers of 4 um at L = 0.15 um
vgate_n gate_n 0 {vdd}
vdrain_n0 drain_n0 0 {drop}
xon_n0_1 drain_n0 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n0_2 drain_n0 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n0_3 drain_n0 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n0_4 drain_n0 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* nfet on with its source at vdd/3 and its body at 0
vsource_n3 source_n3 0 {vdd/3}
vdrain_n3 drain_n3 0 {vdd/3+drop}
xon_n3_1 drain_n3 gate_n source_n3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n3_2 drain_n3 gate_n source_n3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n3_3 drain_n3 gate_n source_n3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n3_4 drain_n3 gate_n source_n3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* pfet on with its source and well at vdd, 8 fingers of 4.25 um at L = 0.15 um
vsupply supply 0 {vdd}
vdrain_p1 drain_p1 0 {vdd-drop}
xon_p1_1 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_2 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_3 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_4 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_5 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_6 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_7 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p1_8 drain_p1 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15

* pfet on between two nodes at 2vdd/3, its well at its source
vsource_p2 source_p2 0 {2*vdd/3}
vdrain_p2 drain_p2 0 {2*vdd/3-drop}
xon_p2_1 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_2 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_3 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_4 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_5 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_6 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_7 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2_8 drain_p2 0 source_p2 source_p2 sky130_fd_pr__pfet_01v8 w=4.25 l=0.15

* Give each off finger the junction areas that Magic extracts from the cell, since its drain junction leaks with the channel.

* nfet off with vdd/3 across, gate, source and body at 0
vleak_n_third leak_n_third 0 {vdd/3}
xoff_n_third_1 leak_n_third 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 pd=4.33 as=0.66 ps=4.33
xoff_n_third_2 leak_n_third 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.24 pd=8.62 as=0.66 ps=4.33
xoff_n_third_3 leak_n_third 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 pd=4.33 as=0.66 ps=4.33
xoff_n_third_4 leak_n_third 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.24 pd=8.62 as=0.66 ps=4.33

* nfet off with 2vdd/3 across, gate, source and body at 0
vleak_n_two_thirds leak_n_two_thirds 0 {2*vdd/3}
xoff_n_two_thirds_1 leak_n_two_thirds 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 pd=4.33 as=0.66 ps=4.33
xoff_n_two_thirds_2 leak_n_two_thirds 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.24 pd=8.62 as=0.66 ps=4.33
xoff_n_two_thirds_3 leak_n_two_thirds 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 pd=4.33 as=0.66 ps=4.33
xoff_n_two_thirds_4 leak_n_two_thirds 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.24 pd=8.62 as=0.66 ps=4.33

* nfet off with vdd across, gate, source and body at 0
vleak_n_full leak_n_full 0 {vdd}
xoff_n_full_1 leak_n_full 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 pd=4.33 as=0.66 ps=4.33
xoff_n_full_2 leak_n_full 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.24 pd=8.62 as=0.66 ps=4.33
xoff_n_full_3 leak_n_full 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.66 pd=4.33 as=0.66 ps=4.33
xoff_n_full_4 leak_n_full 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.24 pd=8.62 as=0.66 ps=4.33

* pfet off with vdd/3 across, gate, source and well at vdd
vleak_p_third leak_p_third 0 {2*vdd/3}
xoff_p_third_1 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_third_2 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_third_3 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_third_4 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=1.3175 pd=9.12 as=0.70125 ps=4.58
xoff_p_third_5 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_third_6 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=1.3175 pd=9.12 as=0.70125 ps=4.58
xoff_p_third_7 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_third_8 leak_p_third supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58

* pfet off with 2vdd/3 across, gate, source and well at vdd
vleak_p_two_thirds leak_p_two_thirds 0 {vdd/3}
xoff_p_two_thirds_1 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_two_thirds_2 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_two_thirds_3 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_two_thirds_4 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=1.3175 pd=9.12 as=0.70125 ps=4.58
xoff_p_two_thirds_5 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_two_thirds_6 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=1.3175 pd=9.12 as=0.70125 ps=4.58
xoff_p_two_thirds_7 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_two_thirds_8 leak_p_two_thirds supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58

* pfet off with vdd across, gate, source and well at vdd
vleak_p_full leak_p_full 0 0
xoff_p_full_1 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_full_2 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_full_3 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_full_4 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=1.3175 pd=9.12 as=0.70125 ps=4.58
xoff_p_full_5 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_full_6 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=1.3175 pd=9.12 as=0.70125 ps=4.58
xoff_p_full_7 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58
xoff_p_full_8 leak_p_full supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 ad=0.70125 pd=4.58 as=0.70125 ps=4.58

* nfet gate swung from 0 to vdd in 100 ps, drain, source and body at 0
vswing_n swing_n 0 pwl(0 0 0.1n 0 0.2n {vdd})
xcharge_n_1 0 swing_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xcharge_n_2 0 swing_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xcharge_n_3 0 swing_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xcharge_n_4 0 swing_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* pfet gate swung from vdd to 0 in 100 ps, drain, source and well at vdd
vswing_p swing_p 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
xcharge_p_1 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_2 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_3 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_4 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_5 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_6 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_7 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xcharge_p_8 supply swing_p supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15

* Add each cell's gate wiring capacitance as Magic extracts it with "c", since the bare devices have none.
cwire_n swing_n 0 2.488f
cwire_p swing_p supply 4.299f

* figures per width, from the operating point and then the swing
.control
op
let kit_ron_n0_ohm_um = -drop*width_n/vdrain_n0#branch
let kit_ron_n3_ohm_um = -drop*width_n/vdrain_n3#branch
let kit_ron_p1_ohm_um = drop*width_p/vdrain_p1#branch
let kit_ron_p2_ohm_um = drop*width_p/vdrain_p2#branch
let kit_leak_n_third_pa_um = -1e12*vleak_n_third#branch/width_n
let kit_leak_n_two_thirds_pa_um = -1e12*vleak_n_two_thirds#branch/width_n
let kit_leak_n_full_pa_um = -1e12*vleak_n_full#branch/width_n
let kit_leak_p_third_pa_um = 1e12*vleak_p_third#branch/width_p
let kit_leak_p_two_thirds_pa_um = 1e12*vleak_p_two_thirds#branch/width_p
let kit_leak_p_full_pa_um = 1e12*vleak_p_full#branch/width_p
echo "kit_ron_n0_ohm_um = $&kit_ron_n0_ohm_um"
echo "kit_ron_n3_ohm_um = $&kit_ron_n3_ohm_um"
echo "kit_ron_p1_ohm_um = $&kit_ron_p1_ohm_um"
echo "kit_ron_p2_ohm_um = $&kit_ron_p2_ohm_um"
echo "kit_leak_n_third_pa_um = $&kit_leak_n_third_pa_um"
echo "kit_leak_n_two_thirds_pa_um = $&kit_leak_n_two_thirds_pa_um"
echo "kit_leak_n_full_pa_um = $&kit_leak_n_full_pa_um"
echo "kit_leak_p_third_pa_um = $&kit_leak_p_third_pa_um"
echo "kit_leak_p_two_thirds_pa_um = $&kit_leak_p_two_thirds_pa_um"
echo "kit_leak_p_full_pa_um = $&kit_leak_p_full_pa_um"

* Integrate each gate current over the swing alone, as the bench does, so that no current left by the operating point counts.
tran 1p 1n
meas tran charge_n integ i(vswing_n) from=0.1n to=0.9n
meas tran charge_p integ i(vswing_p) from=0.1n to=0.9n
let kit_qg_n_fc_um = -1e15*charge_n/width_n
let kit_qg_p_fc_um = 1e15*charge_p/width_p
echo "kit_qg_n_fc_um = $&kit_qg_n_fc_um"
echo "kit_qg_p_fc_um = $&kit_qg_p_fc_um"
.endc
.end
