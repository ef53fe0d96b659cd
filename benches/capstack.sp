* capstack bench: capacitance, parasitic ratios and time constant of the capacitor stacks
.param vdd=1.8
.param low={vdd/3} high={2*vdd/3}

* bounding boxes of the two arrays in um2, as drawn
.param area_power=16594.2 area_matched=5459.17

* Capacitances are read at 100 kHz, where the wiring's resistance moves no internal node.
* The series resistance is read at 12 MHz, the fastest clock of the converter.
.param slow=100k fast=12meg

* power array with 0.6 V and 1.2 V across: TOP moves, BOT and SUB hold
vtop_low top_low 0 dc {low} ac 1
vbot_low bot_low 0 dc 0
vsub_low sub_low 0 dc 0
xlow top_low bot_low sub_low capstack_power
vtop_high top_high 0 dc {high} ac 1
vbot_high bot_high 0 dc 0
vsub_high sub_high 0 dc 0
xhigh top_high bot_high sub_high capstack_power

* power array with 0.6 V across: BOT moves, TOP and SUB hold
vtop_bot top_bot 0 dc {low}
vbot_bot bot_bot 0 dc 0 ac 1
vsub_bot sub_bot 0 dc 0
xbot top_bot bot_bot sub_bot capstack_power

* matched array, each plate moving in turn
vtop_mt top_mt 0 dc {low} ac 1
vbot_mt bot_mt 0 dc 0
vsub_mt sub_mt 0 dc 0
xmt top_mt bot_mt sub_mt capstack_matched
vtop_mb top_mb 0 dc {low}
vbot_mb bot_mb 0 dc 0 ac 1
vsub_mb sub_mb 0 dc 0
xmb top_mb bot_mb sub_mb capstack_matched

* each source's current as a voltage
hbot_low sense_bot_low 0 vbot_low 1
hbot_high sense_bot_high 0 vbot_high 1
hsub_low sense_sub_low 0 vsub_low 1
hsub_bot sense_sub_bot 0 vsub_bot 1
hbot_mt sense_bot_mt 0 vbot_mt 1
hsub_mt sense_sub_mt 0 vsub_mt 1
hsub_mb sense_sub_mb 0 vsub_mb 1
htop_low sense_top_low 0 vtop_low 1

* Batch runs save only the vectors that they can parse from a measure, so every node is saved.
.save all
.ac dec 10 {slow} {2*fast}

* currents
.meas ac i_bot_low find vi(sense_bot_low) at={slow}
.meas ac i_bot_high find vi(sense_bot_high) at={slow}
.meas ac i_sub_low find vi(sense_sub_low) at={slow}
.meas ac i_sub_bot find vi(sense_sub_bot) at={slow}
.meas ac i_bot_mt find vi(sense_bot_mt) at={slow}
.meas ac i_sub_mt find vi(sense_sub_mt) at={slow}
.meas ac i_sub_mb find vi(sense_sub_mb) at={slow}
.meas ac g_top_fast find vr(sense_top_low) at={fast}
.meas ac b_top_fast find vi(sense_top_low) at={fast}

* capacitances in pF
.meas ac c_low_pf param='abs(i_bot_low)/(6.283185*slow)*1e12'
.meas ac c_high_pf param='abs(i_bot_high)/(6.283185*slow)*1e12'
.meas ac c_top_sub_ff param='abs(i_sub_low)/(6.283185*slow)*1e15'
.meas ac c_bot_sub_pf param='abs(i_sub_bot)/(6.283185*slow)*1e12'
.meas ac c_matched_pf param='abs(i_bot_mt)/(6.283185*slow)*1e12'
.meas ac c_matched_top_sub_ff param='abs(i_sub_mt)/(6.283185*slow)*1e15'
.meas ac c_matched_bot_sub_pf param='abs(i_sub_mb)/(6.283185*slow)*1e12'

* series resistance at the fast clock, and its time constant with the array
.meas ac esr_ohm param='abs(g_top_fast)/(g_top_fast^2+b_top_fast^2)'
.meas ac tau_ns param='esr_ohm*c_low_pf*1e-3'

* figures of the rows
.meas ac density_low_ff_um2 param='c_low_pf*1000/area_power'
.meas ac density_high_ff_um2 param='c_high_pf*1000/area_power'
.meas ac alpha_bot_pct param='100*c_bot_sub_pf/c_low_pf'
.meas ac alpha_top_pct param='0.1*c_top_sub_ff/c_low_pf'
.meas ac matched_top_pct param='0.1*c_matched_top_sub_ff/c_matched_pf'
.meas ac matched_bot_pct param='100*c_matched_bot_sub_pf/c_matched_pf'
.end
