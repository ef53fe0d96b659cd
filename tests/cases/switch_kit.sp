* switch_kit: switch_n16 and switch_p34 drawn from the kit's devices alone, a second simulation of bench switch_table
.param vdd=1.8
.param width_n=16 width_p=34 drop=0.05

* Hand the widths and drop to the control block, which cannot read a .param.
.csparam width_n={width_n} width_p={width_p} drop={drop}

* nfet on with its source at 0, 4 fingers of 4 um at L = 0.15 um
vdrain_n drain_n 0 {drop}
vgate_n gate_n 0 {vdd}
xon_n1 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n2 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n3 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xon_n4 drain_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* pfet on with its source and well at vdd, 8 fingers of 4.25 um at L = 0.15 um
vsupply supply 0 {vdd}
vdrain_p drain_p 0 {vdd-drop}
xon_p1 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p2 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p3 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p4 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p5 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p6 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p7 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xon_p8 drain_p 0 supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15

* nfet off with vdd across, gate, source and body at 0
vleak_n leak_n 0 {vdd}
xoff_n1 leak_n 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xoff_n2 leak_n 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xoff_n3 leak_n 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xoff_n4 leak_n 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* pfet off with vdd across, gate, source and well at vdd
vleak_p leak_p 0 0
xoff_p1 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p2 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p3 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p4 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p5 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p6 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p7 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15
xoff_p8 leak_p supply supply supply sky130_fd_pr__pfet_01v8 w=4.25 l=0.15

* figures of the operating point, per width
.control
op
let kit_ron_n_ohm_um = -drop*width_n/vdrain_n#branch
let kit_ron_p_ohm_um = drop*width_p/vdrain_p#branch
let kit_leak_n_pa_um = -1e12*vleak_n#branch/width_n
let kit_leak_p_pa_um = 1e12*vleak_p#branch/width_p
echo "kit_ron_n_ohm_um = $&kit_ron_n_ohm_um"
echo "kit_ron_p_ohm_um = $&kit_ron_p_ohm_um"
echo "kit_leak_n_pa_um = $&kit_leak_n_pa_um"
echo "kit_leak_p_pa_um = $&kit_leak_p_pa_um"
.endc
.end
