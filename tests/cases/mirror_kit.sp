* mirror_kit: the two mirrors drawn from the kit's devices alone, a second simulation of bench mirror
.param vdd=1.8
.param iref=1u ratio=4 compliance=0.3

* nfet mirror, 2 reference and 8 output fingers of 2 um at L = 4 um
iin_n 0 in_n {iref}
vout_n out_n 0 {compliance}
xrn1 in_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xrn2 in_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon1 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon2 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon3 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon4 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon5 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon6 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon7 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
xon8 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4

* pfet mirror, 2 reference and 8 output fingers of 2 um at L = 2 um
vsupply supply 0 {vdd}
iin_p in_p 0 {iref}
vout_p out_p 0 {vdd-compliance}
xrp1 in_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xrp2 in_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop1 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop2 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop3 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop4 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop5 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop6 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop7 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2
xop8 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l=2

* each output current as a voltage
hout_n sense_n 0 vout_n 1
hout_p sense_p 0 vout_p 1

vscale scale 0 0
.save all
.dc vscale 0 2 1
.meas dc kit_ratio_error_n_pct find par('100*(-v(sense_n)/(ratio*iref)-1)') at=1
.meas dc kit_ratio_error_p_pct find par('100*(v(sense_p)/(ratio*iref)-1)') at=1
.end
