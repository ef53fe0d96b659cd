* matched survey: gate voltage at 100 nA against L, and a 1:4 mirror's error against L, from the kit's devices alone
.param vdd=1.8 ll=1

* one finger of 4 um, diode-connected, at 100 nA
ivgs_n vgs_n 0 -100n
xvgs_n vgs_n vgs_n 0 0 sky130_fd_pr__nfet_01v8 w=4 l={ll}
ivgs_p vgs_p 0 100n
xvgs_p vgs_p vgs_p 0 0 sky130_fd_pr__pfet_01v8 w=4 l={ll}

* 1:4 mirrors of 2 um fingers, 1 uA in, OUT 0.3 V from S
iin_n 0 in_n 1u
vout_n out_n 0 0.3
xrn1 in_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xrn2 in_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon1 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon2 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon3 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon4 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon5 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon6 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon7 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
xon8 out_n in_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l={ll}
vsupply supply 0 {vdd}
iin_p in_p 0 1u
vout_p out_p 0 {vdd-0.3}
xrp1 in_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xrp2 in_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop1 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop2 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop3 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop4 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop5 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop6 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop7 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}
xop8 out_p in_p supply supply sky130_fd_pr__pfet_01v8 w=2 l={ll}

.control
foreach length 0.15 0.18 0.25 0.35 0.5 1 2 4
  alterparam ll=$length
  reset
  op
  let vgs_n = v(vgs_n)
  let vsg_p = -v(vgs_p)
  let error_n = 100*(-i(vout_n)/4u-1)
  let error_p = 100*(i(vout_p)/4u-1)
  echo "L=$length vgs_n=$&vgs_n vsg_p=$&vsg_p mirror_n_pct=$&error_n mirror_p_pct=$&error_p"
end
.endc
.end
