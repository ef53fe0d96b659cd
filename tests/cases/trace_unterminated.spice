* trace_unterminated: the last subcircuit has no .ends
.subckt sw_n D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM2 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends

.subckt top A Y VIN GND
XN Y A GND GND sw_n
