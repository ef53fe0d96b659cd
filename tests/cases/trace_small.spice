* trace_small: two inverters, a NOR and a small capacitor array, counted by hand for the trace tests

* top, ahead of the cells it holds
.SUBCKT small IN OUT VIN GND
XI1 IN MID VIN GND inv
XI2 MID OUT VIN GND inv
XNOR IN MID NOR VIN GND nor2
XCAPS OUT GND GND caps
.ENDS small

* switches of two nfet and three pfet fingers
.subckt sw_n D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM2 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
.subckt sw_p D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8
+ w=0.56 l=0.25
XM2 D G S B sky130_fd_pr__pfet_01v8 w = 0.56 l = 0.25
XM3 D G S B
+ sky130_fd_pr__pfet_01v8
+ w=0.56 l=0.25
.ends

.subckt inv A Y VIN GND
XN Y A GND GND sw_n
XP Y A VIN VIN sw_p
.ends

.Subckt nor2 A B Y VIN GND
XNA Y A GND GND sw_n
XNB Y B GND GND sw_n
XPA MID A VIN VIN sw_p
XPB Y B MID VIN sw_p
.Ends

* two MiM units over two pfet MOS capacitors
.subckt caps TOP BOT SUB
XC0_0 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC0_1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XM0_0_0 BOT TOP BOT BOT sky130_fd_pr__pfet_01v8 w=10 l=4.42
XM0_0_1 BOT TOP BOT BOT sky130_fd_pr__pfet_01v8 w=10 l=4.42
.ends caps
